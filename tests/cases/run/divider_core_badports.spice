* Test input for orvet.run: divider_core with an output port named VOUT
* instead of VREF, which the extracted view must refuse.
.subckt divider_core VDD VOUT VSS
XR1 VDD VOUT VSS rppd w=1e-6 l=40e-6 m=1 b=0
XM1 VOUT VOUT VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
