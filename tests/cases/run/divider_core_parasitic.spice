* Test input for orvet.run: divider_core with a 2 kohm resistor in series
* with the supply pin, standing in for wiring resistance; the extracted view
* must show it (lower VREF and supply current than the schematic).
.subckt divider_core VDD VREF VSS
Rwire VDD vdd_int 2k
XR1 vdd_int VREF VSS rppd w=1e-6 l=40e-6 m=1 b=0
XM1 VREF VREF VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
