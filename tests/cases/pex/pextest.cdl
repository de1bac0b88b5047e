* LVS schematic, written directly as text, of the pextest cell (tests/cases/pex/pextest_layout.py).
* sub! is the substrate and NW the pmos NWell: the kit's LVS extracts each tap (ptap1 R2, ntap1 R3)
* as a device between the tie's metal and the substrate or well.
.subckt pextest VDD B VSS
M1 VDD VDD B sub! sg13_lv_nmos w=2u l=1u ng=2 m=1
M2 B B VDD NW sg13_lv_pmos w=2u l=1u ng=2 m=1
Q1 B B E sub! npn13G2 le=900e-9 we=70.0n m=1
Q2 B B E sub! npn13G2 le=900e-9 we=70.0n m=1
Q3 B B E sub! npn13G2 le=900e-9 we=70.0n m=1
R1 E VSS 2.6k $SUB=sub! $[rppd] w=1u l=10u b=0 m=1
R2 VSS sub! ptap1 A=1p P=4u
R3 VDD NW ntap1 A=1p P=4u
C1 B VSS cap_cmim w=5u l=5u m=1
.ends
