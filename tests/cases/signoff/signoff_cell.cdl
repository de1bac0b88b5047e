* LVS netlist, written directly as text, of the sign-off test cell (tests/cases/signoff/signoff_cell.py).
* Element lines follow the kit's xschem lvs_format for each device (M/R/Q/C letters).
.subckt signoff_cell VDD VIN VOUT VSS
MM1 VOUT VIN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
RR1 VDD VOUT 0 $SUB=VSS $[rppd] w=0.5u l=2u b=0 m=1
QQ1 VDD VIN VOUT VSS npn13G2 le=900e-9 we=70.0n m=1
CC1 VOUT VSS cap_cmim w=3u l=3u m=1
.ends
