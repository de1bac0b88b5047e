* LVS schematic, written directly as text, of the prunetest cell (tests/cases/pex/prunetest_layout.py).
* sub! is the substrate: the kit's LVS extracts the tap (ptap1 R2) as a device between the tie's
* metal and the substrate. The npn lines carry Nx=8 m=1, the form orvet's sign-off writes.
.subckt prunetest B VSS
Q1 B B E sub! npn13G2 le=900e-9 we=70.0n Nx=8 m=1
Q2 B B E sub! npn13G2 le=900e-9 we=70.0n Nx=8 m=1
R1 E VSS 2.6k $SUB=sub! $[rppd] w=1u l=10u b=0 m=1
R2 VSS sub! ptap1 A=1p P=4u
.ends
