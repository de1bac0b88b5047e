* Test input for orvet.run (written for the tests, not extracted by a tool):
* divider_core in the form an extractor may give it, ports in another order
* (VSS VREF VDD) and split over a continuation line.  Same devices as the
* schematic, so its results must equal the schematic view's.
.subckt divider_core VSS
+ VREF VDD
XR1 VDD VREF VSS rppd w=1e-6 l=40e-6 m=1 b=0
XM1 VREF VREF VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
