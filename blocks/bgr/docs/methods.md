Conditions. Every binding row is judged at mos_tt and at the two extremes of each corner
library (cornerMOSlv ss/ff, and sf/fs too for start-up; cornerHBT bcs/wcs; cornerRES
bcs/wcs; cornerCAP bcs/wcs), one library at a time with the others typical, and over the
Monte Carlo set: process and mismatch drawn together (the model library's section `mc`,
built at run time from the kit's `*_stat` and `*_mod_mismatch` files by `orvet/models.py`),
30 fixed seeds (`.option seed=<n>`, n = 1..30; CI runs the first 5). Supply current, line
regulation, PSRR and start-up are judged at -40, 27 and 125 C (the *Orvet specification*,
Temperature paragraph); the TC over a sweep of 8 temperatures per corner set and a short
sweep of 5 per Monte Carlo sample. All transients use gear integration with reltol 1e-4:
with the default 1e-3 the npn13G2 self-heating node stopped some -40 C transients
("timestep too small").

Settled VREF and supply current (`tb_bgr_core_tran.sch`): VDD ramps 0 to VDD in 10 us (all
nodes from 0 V, `uic`), VREF and the current drawn from VDD are averaged over the last
10 us of 100 us. Neither `op` nor `dc temp` is used for these: on this core a `dc temp`
sweep started from a 27 C `op` lands in the low-current state; `orvet rawsweep` prints
that gap. The temperature runs of each corner set are collated and `cace/scripts/tc_box.py`
gives the box-method TC of *CMOS Voltage References*, Section 2.1.2, with VREF at 27 C as
the nominal value; the judge recomputes it from the VREF curve and holds the worse of the
two.

Line regulation: settled VREF at VDD 1.08, 1.2 and 1.32 V; `cace/scripts/line_reg.py`
gives the largest |dVREF/dVDD| of the two steps in mV/V; the judge recomputes it from the
VREF(VDD) curve.

Start-up: the same bench; the settling time is the last time VREF crosses either edge of
the +-1 % band around its final value (10 us ramp, the R6 figure). Two harder starts are
run beside it at every corner set and Monte Carlo sample and reported: a 1 ms ramp, and
release from rest (VDD held at 1.2 V from t = 0, every node at 0 V). A run of any start that
ends outside the working state (VREF 0.45-0.75 V and at least 5 uA) is a failed sample of R6,
named with its conditions. The core drawn before the redesign (`docs/design.md`) had a second stable state at VREF
0.14-0.35 V with both npn nearly off; the present core's start-up holds until VREF/nd passes
30/43 (`docs/design.md`), and no start of the exploration's 30 samples stopped short of the
working state.

PSRR at 100 Hz and output noise (`tb_bgr_core_ac.sch`): a settled transient first, then a
second deck with the same models, seed and instance (a Monte Carlo sample draws the same
devices) and VDD a DC source carrying AC 1 V; `ac` (PSRR = -20 log10 |VREF| at 100 Hz, at VDD
1.08 and 1.2 V), then `noise` integrated over 0.1-10 Hz, on the circuit of the `ac` from its
op; where that op is not found again, on the circuit read afresh, then seeded (`.nodeset`)
with the node voltages of the `ac`'s op. Each analysis's VREF is read at its own op, from the
plot ngspice keeps of it (`keepopinfo`). The extracted netlists ask for ngspice's KLU solver,
with which ngspice 45 runs no noise analysis, so there the noise starts on the circuit read
afresh, on Sparse at pivrel 0.5 (`orvet/signoff/flow.py`, SOLVER_LINES, and the bench's
comments give the measurements behind each try). The op is a plain op. Only where it lands outside the
working state (VREF 0.45-0.75 V) or fails does the bench take the op of the same deck seeded
with the transient's node voltages (`wrnodev` turned into `.nodeset` lines; where that op
fails, once more at gmin 2e-11 S and then with one gmin step: at 125 C the npn13G2
self-heating model ran to NaN at the seeded op for some Monte Carlo samples). The seeded op
is the fallback, not the rule: on an earlier RC extraction of the core at mos_tt, -40 C,
1.08 V it came out 0.106 mV below the transient's VREF at every reltol from 1e-3 to 1e-6, where
the plain op found it within 1 uV. An AC source on the ramped supply would take its operating point at the
ramp's first value (0 V) and read a PSRR about 40 dB too good; so the VREF at the ops of `ac`
and `noise` must both equal the transient's within 0.1 mV (op_gap, the larger of the two),
else the sample is undecided and gives no figure.

Loop gain (`tb_bgr_core_loop.sch`, printed, gates nothing): the loop is opened at the
amplifier output `vg` in a copy of the cell's netlist written for the bench
(`orvet/loopgain.py`: the gates of MP1-MP3, MPT and MP5 on the load side); Middlebrook's
double injection (voltage and current) at that point, at an op seeded from a settled
transient as above; unity-gain frequency, phase and gain margins, at every corner set and
temperature. No Monte Carlo form: the op deck holds the bench's own instance of the cell
besides the opened copy, and for some samples at 125 C that op did not converge even at gmin
2e-11 S, minutes per run.

A failed sample is never a figure: a run that wrote no data, a field that is not a number,
a measurement of exactly 0 (what `meas` leaves after ngspice stopped), or a run outside the
working state fails its row. The untrimmed VREF carries no limit: the specification's band
(0.600 V +-0.5 %) is for VREF after trim over the Monte Carlo set (R1), which is not built
yet. S2 is three times the sample standard deviation of the untrimmed VREF at 27 C over the
Monte Carlo set.

The extracted view runs the same benches at mos_tt, mos_ss and mos_ff (no Monte Carlo, no
loop gain: the opened copy needs the schematic's net names) on the core after RC extraction
with KLayout-PEX (2.5D, RC; diffusion and well resistance, the substrate, the npn contact
resistance and inductance are left out; the substrate node is tied to VSS).
