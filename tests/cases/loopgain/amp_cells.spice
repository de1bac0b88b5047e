* Hand cases of orvet.loopgain: amp_cell, a two-stage amplifier whose output og drives a
* mirror (XMP1, MP2 in the LVS form, upper-case net), the tail (XMT) and a sub-cell
* (XB, written over two lines); XMO, XCC and R1 stay on the drive side.
.subckt buf_cell a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt amp_cell inp inn vout VDD VSS
XMT tail og VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XMA n1 inp tail VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
XMB x inn tail VDD sg13_lv_pmos w=4u l=2u ng=2 m=1
XMN1 n1 n1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMN2 x n1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMO og x VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=1
XCC og x cap_cmim w=15e-6 l=15e-6 m=1
R1 og VDD 1Meg
XMP1 og og VDD VDD sg13_lv_pmos w=4u l=4u ng=4 m=1
MP2 vout OG VDD VDD sg13_lv_pmos w=4u l=4u ng=4 m=1
XB og
+ vout VDD VSS buf_cell
.ends
.subckt taken_cell a b
R1 og a 1k
R2 og_load b 1k
R3 og b 1k
.ends
