VREF and the supply current at each corner and temperature come from a settled
transient: VDD ramps 0 to 1.2 V in 10 us and VREF and the current drawn from VDD are
averaged over 90-100 us (bench `tb_bgr_core_tran.sch`; the raw sweep settles for 200 us).
The temperature runs of each corner are collated and the datasheet's script
`cace/scripts/tc_box.py` gives the box-method TC of *CMOS Voltage References*,
Section 2.1.2, with VREF at 27 C as the nominal value; the judge recomputes it from the
VREF curve. Neither `op` nor `dc temp` is used: on this core a `dc temp` sweep started
from a 27 C `op` settles in the low-current state (both npn nearly off) and misses the
settled transients by hundreds of mV; `orvet rawsweep` runs both and prints that gap. The
same script re-measures VREF, TC and current independently of CACE and of the bench
(34 temperatures per corner) and CI requires its agreement with these figures.

The untrimmed VREF carries no limit in the datasheet: the specification's band
(0.600 V +-0.5 %) is for VREF after trim over the Monte Carlo set (R1), which is not
built yet; the figure is printed on the unmet list beside R1.

The extracted view runs the same bench on the core after RC extraction with
KLayout-PEX (2.5D, RC; diffusion and well resistance, the substrate, the npn contact
resistance and inductance are left out; the substrate node is tied to VSS).
