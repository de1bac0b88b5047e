# bgr: bgr_core datasheet (generated)

Written by `orvet report` from the results files listed below; edit the
kit's template (orvet/templates/datasheet.md.j2), the block's files or the results,
not this file. Every figure is held against its datasheet's limit by `orvet.judge`,
by CACE's rules; where CACE ran, its own verdict stands beside Orvet's.

## Runs behind the figures

| view | path that ran | command | commit | date | results file |
|---|---|---|---|---|---|
| schematic | CACE (CACE 2.13.0 ran (auto)) | `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` | 457b6352c5040375744a8f6490033607109e3179 | 2026-12-18T13:13:07+00:00 | build/bgr/results/bgr_core_schematic.json |
| extracted | plain ngspice (CACE fallback, K2) (CACE 2.13.0 takes no supplied extracted netlist: its '-s rcx' extracts one with Magic from paths.layout, and keeps an existing <netlist>/rcx/<name>.spice only when that file is newer than the layout file) | `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` | 93beddf0d508fc8485aafd09ddc08c1a2952f703 | 2026-12-18T13:25:16+00:00 | build/bgr/results/bgr_core_extracted.json |

## How the figures are measured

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

## The datasheet's limits: Orvet's verdict and CACE's

Each limit of the datasheet (minimum, typical, maximum) reduced over all runs as
CACE reduces it; values in the datasheet's unit.

| view | parameter | result | tool | limits | values | Orvet | CACE |
|---|---|---|---|---|---|---|---|
| schematic | vref | vref | ngspice | typical any (no fail) | typical 0.608761 | measured | Pass |
| schematic | tc | vref | ngspice | typical any (no fail) | typical 0.608578 V | measured | Pass |
| schematic | tc | idd | ngspice | maximum 20 uA | maximum 15.2007 uA | pass | Pass |
| schematic | tc | tc | ngspice | maximum 60 ppm/C | maximum 35.1542 ppm/C | pass | Pass |
| schematic | tc_mc | vref | ngspice | typical any (no fail) | typical 0.607965 V | measured | Pass |
| schematic | tc_mc | idd | ngspice | maximum 20 uA | maximum 14.8132 uA | pass | Pass |
| schematic | tc_mc | tc | ngspice | maximum 60 ppm/C | maximum 51.0247 ppm/C | pass | Pass |
| schematic | linereg | vref | ngspice | typical any (no fail) | typical 0.60864 V | measured | Pass |
| schematic | linereg | idd | ngspice | maximum 20 uA | maximum 15.5117 uA | pass | Pass |
| schematic | linereg | linereg | ngspice | maximum 3 mV/V | maximum 2.05833 mV/V | pass | Pass |
| schematic | linereg_mc | vref | ngspice | typical any (no fail) | typical 0.607514 V | measured | Pass |
| schematic | linereg_mc | idd | ngspice | maximum 20 uA | maximum 15.1201 uA | pass | Pass |
| schematic | linereg_mc | linereg | ngspice | maximum 3 mV/V | maximum 4.125 mV/V | fail | Fail |
| schematic | startup | vref | ngspice | typical any (no fail) | typical 0.608761 V | measured | Pass |
| schematic | startup | tsettle | ngspice | maximum 50 us | maximum 13.1495 us | pass | Pass |
| schematic | startup_mc | vref | ngspice | typical any (no fail) | typical 0.607528 V | measured | Pass |
| schematic | startup_mc | tsettle | ngspice | maximum 50 us | maximum 13.1049 us | pass | Pass |
| schematic | startup_slow | vref | ngspice | typical any (no fail) | typical 0.608761 V | measured | Pass |
| schematic | startup_slow | tsettle | ngspice | typical any (no fail) | typical 707.634 us | measured | Pass |
| schematic | startup_slow_mc | vref | ngspice | typical any (no fail) | typical 0.607528 V | measured | Pass |
| schematic | startup_slow_mc | tsettle | ngspice | typical any (no fail) | typical 707.456 us | measured | Pass |
| schematic | startup_rest | vref | ngspice | typical any (no fail) | typical 0.608761 V | measured | Pass |
| schematic | startup_rest | tsettle | ngspice | typical any (no fail) | typical 4.4354 us | measured | Pass |
| schematic | startup_rest_mc | vref | ngspice | typical any (no fail) | typical 0.607528 V | measured | Pass |
| schematic | startup_rest_mc | tsettle | ngspice | typical any (no fail) | typical 4.39872 us | measured | Pass |
| schematic | psrr | vref | ngspice | typical any (no fail) | typical 0.608761 V | measured | Pass |
| schematic | psrr | psrr | ngspice | minimum 50 dB | minimum 50.0605 dB | pass | Pass |
| schematic | psrr | op_gap | ngspice | typical any (no fail) | typical 4.78834e-08 V | measured | Pass |
| schematic | psrr | noise | ngspice | typical any (no fail) | typical 8.00841e-05 V | measured | Pass |
| schematic | psrr_mc | vref | ngspice | typical any (no fail) | typical 0.607554 V | measured | Pass |
| schematic | psrr_mc | psrr | ngspice | minimum 50 dB | minimum 45.2005 dB | fail | Fail |
| schematic | psrr_mc | op_gap | ngspice | typical any (no fail) | typical 3.2342e-08 V | measured | Pass |
| schematic | psrr_mc | noise | ngspice | typical any (no fail) | typical 8.0095e-05 V | measured | Pass |
| schematic | loop | vref | ngspice | typical any (no fail) | typical 0.608761 V | measured | Pass |
| schematic | loop | op_gap | ngspice | typical any (no fail) | typical 3.01764e-08 V | measured | Pass |
| schematic | loop | ugf | ngspice | typical any (no fail) | typical 285322 Hz | measured | Pass |
| schematic | loop | pm | ngspice | typical any (no fail) | typical 76.7989 deg | measured | Pass |
| schematic | loop | gm | ngspice | typical any (no fail) | typical 27.8345 dB | measured | Pass |
| extracted | vref | vref | ngspice | typical any (no fail) | typical 0.608775 | measured | not run (plain ngspice path) |
| extracted | tc | vref | ngspice | typical any (no fail) | typical 0.608561 V | measured | not run (plain ngspice path) |
| extracted | tc | idd | ngspice | maximum 20 uA | maximum 15.193 uA | pass | not run (plain ngspice path) |
| extracted | tc | tc | ngspice | maximum 60 ppm/C | maximum 34.1653 ppm/C | pass | not run (plain ngspice path) |
| extracted | linereg | vref | ngspice | typical any (no fail) | typical 0.608657 V | measured | not run (plain ngspice path) |
| extracted | linereg | idd | ngspice | maximum 20 uA | maximum 15.5041 uA | pass | not run (plain ngspice path) |
| extracted | linereg | linereg | ngspice | maximum 3 mV/V | maximum 2.025 mV/V | pass | not run (plain ngspice path) |
| extracted | startup | vref | ngspice | typical any (no fail) | typical 0.608758 V | measured | not run (plain ngspice path) |
| extracted | startup | tsettle | ngspice | maximum 50 us | maximum 13.0199 us | pass | not run (plain ngspice path) |
| extracted | startup_slow | vref | ngspice | typical any (no fail) | typical 0.608758 V | measured | not run (plain ngspice path) |
| extracted | startup_slow | tsettle | ngspice | typical any (no fail) | typical 707.835 us | measured | not run (plain ngspice path) |
| extracted | startup_rest | vref | ngspice | typical any (no fail) | typical 0.608758 V | measured | not run (plain ngspice path) |
| extracted | startup_rest | tsettle | ngspice | typical any (no fail) | typical 4.61685 us | measured | not run (plain ngspice path) |
| extracted | psrr | vref | ngspice | typical any (no fail) | typical 0.608775 V | measured | not run (plain ngspice path) |
| extracted | psrr | psrr | ngspice | minimum 50 dB | minimum 50.1373 dB | pass | not run (plain ngspice path) |
| extracted | psrr | op_gap | ngspice | typical any (no fail) | typical 2.90685e-08 V | measured | not run (plain ngspice path) |
| extracted | psrr | noise | ngspice | typical any (no fail) | typical 8.01005e-05 V | measured | not run (plain ngspice path) |
| extracted | tc_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | linereg_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | startup_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | startup_slow_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | startup_rest_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | psrr_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | loop | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |

## Figures against the specification

Worst sample against each side of the limit; "worst at" names the condition
that gave it; "failed" counts the samples that failed (no data, a zero, outside
the working state), each held as a miss.  Verdicts: met, missed, undecided, not built.

| row | parameter | view | figure | limit | verdict | worst at | run | failed |
|---|---|---|---|---|---|---|---|---|
| R1 | VREF | schematic | min 0.598186 / max 0.617117 V | 0.600 V +-0.5 % | not built | min: mc 27 C VDD 1.2 V iterations=7; max: mc 27 C VDD 1.2 V iterations=24 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 31 |
| R2 | temperature coefficient | schematic | 51.0247 ppm/C | <= 60 ppm/C | met | mc VDD 1.2 V iterations=13 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 39 |
| R3 | supply current | schematic | 15.5117 uA | <= 20 uA | met | mos_tt hbt_typ res_bcs cap_typ -40 C VDD 1.32 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 573 |
| R4 | line regulation | schematic | 4.125 mV/V | <= 3 mV/V | missed | mc -40 C iterations=23 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 117 |
| R5 | PSRR | schematic | 45.2005 dB | >= 50 dB | missed | mc -40 C VDD 1.08 V 100 Hz iterations=23 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 234 |
| R6 | start-up settling time | schematic | 13.1495 us | 50 us | met | mos_tt hbt_typ res_typ cap_wcs 125 C VDD 1.2 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 123 |
| R1 | VREF | extracted | 0.608775 V | 0.600 V +-0.5 % | not built | mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508 | 0 of 1 |
| R2 | temperature coefficient | extracted | 34.1653 ppm/C | <= 60 ppm/C | met | mos_tt hbt_wcs res_typ cap_typ VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508 | 0 of 9 |
| R3 | supply current | extracted | 15.5041 uA | <= 20 uA | met | mos_tt hbt_typ res_bcs cap_typ -40 C VDD 1.32 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508 | 0 of 153 |
| R4 | line regulation | extracted | 2.025 mV/V | <= 3 mV/V | met | mos_ss hbt_typ res_typ cap_typ -40 C | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508 | 0 of 27 |
| R5 | PSRR | extracted | 50.1373 dB | >= 50 dB | met | mos_tt hbt_wcs res_typ cap_typ -40 C VDD 1.08 V 100 Hz | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508 | 0 of 54 |
| R6 | start-up settling time | extracted | 13.0199 us | 50 us | met | mos_tt hbt_typ res_typ cap_bcs 125 C VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508 | 0 of 33 |

Why not met:

- R1 [schematic]: trim (T1) and Monte Carlo set (C1) not built
- R4 [schematic]: max 4.125 mV/V at mc -40 C iterations=23 past the datasheet's limit 3 mV/V (blocks/bgr/cace/bgr_core.yaml:98 (maximum))
- R5 [schematic]: min 45.2005 dB at mc -40 C VDD 1.08 V 100 Hz iterations=23 past the datasheet's limit 50 dB (blocks/bgr/cace/bgr_core.yaml:245 (minimum))
- R1 [extracted]: trim (T1) and Monte Carlo set (C1) not built

## Stretch rows (measured and printed, gate nothing)

| row | parameter | view | figure | status | worst at | run | failed |
|---|---|---|---|---|---|---|---|
| S1 | output noise 0.1 to 10 Hz | schematic | 89.0442 uVrms | measured | mc 125 C VDD 1.2 V 100 Hz iterations=6 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 234 |
| S2 | untrimmed 3-sigma VREF spread | schematic | 17.3364 mV | measured | mc 27 C VDD 1.2 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504 | 0 of 1 |
| S3 | area | schematic | - | not built | - | - | - |
| S1 | output noise 0.1 to 10 Hz | extracted | 88.8992 uVrms | measured | mos_ss hbt_typ res_typ cap_typ 125 C VDD 1.2 V 100 Hz | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508 | 0 of 54 |
| S2 | untrimmed 3-sigma VREF spread | extracted | - | not built | - | - | - |
| S3 | area | extracted | - | not built | - | - | - |


## Schematic against extracted

| row | side | schematic | extracted | shift | largest shift at one condition |
|---|---|---|---|---|---|
| R1 | min | 0.598186 V | 0.608775 V | +0.01059 | 1.4e-05 |
| R1 | max | 0.617117 V | 0.608775 V | -0.008342 | 1.4e-05 |
| R2 | max | 51.0247 ppm/C | 34.1653 ppm/C | -16.86 | 1.11254 |
| R3 | max | 15.5117 uA | 15.5041 uA | -0.0076 | 0.0112 |
| R4 | max | 4.125 mV/V | 2.025 mV/V | -2.1 | 0.0333333 |
| R5 | min | 45.2005 dB | 50.1373 dB | +4.937 | 0.1058 |
| R6 | max | 13.1495 us | 13.0199 us | -0.1296 | 1.1332 |
| S1 | max | 89.0442 uVrms | 88.8992 uVrms | -0.145 | 0.0292 |

## Temperature coefficient

![VREF against temperature](bgr_core_tc.png)

TC by the box method of *CMOS Voltage References*, Section 2.1.2:
(VREF max - VREF min) / ((T max - T min) * VREF nom) * 1e6 ppm/C over
-40 to 125 C, VREF nom taken at 27 C.
Solid lines: schematic; dashed: extracted.


## PSRR against frequency

![PSRR against frequency](bgr_core_psrr.png)

PSRR (dB) of VREF against frequency from the traces the PSRR bench wrote for each
sample of R5 (psrr_curve.txt; grey: every judged
sample, red: the least PSRR, other colours: mos_tt 27 C; a dot at each one's figure at
its frequency; dotted: the datasheet's limit). Solid lines: schematic; dashed: extracted.

- schematic (234 samples; CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504): least 45.2 dB at mc -40 C VDD 1.08 V 100 Hz iterations=23; 53.53 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.08 V 100 Hz; 53.35 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V 100 Hz; the datasheet's limit 50 dB
- extracted (54 samples; plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508): least 50.14 dB at mos_tt hbt_wcs res_typ cap_typ -40 C VDD 1.08 V 100 Hz; 53.6 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.08 V 100 Hz; 53.4 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V 100 Hz; the datasheet's limit 50 dB

## Start-up at the slowest condition

![Start-up at the slowest condition](bgr_core_startup.png)

VREF and VDD against time from the trace the start-up bench wrote
(vref_trace.txt) at the R6 sample with the
greatest settling time, with the +-1 % band of its final value (VREF averaged over
the trace's last 10 us) and its settling time.

- schematic (slowest of 123 samples; CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504): 13.15 us at mos_tt hbt_typ res_typ cap_wcs 125 C VDD 1.2 V, final VREF 0.6089 V
- extracted (slowest of 33 samples; plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 93beddf0d508): 13.02 us at mos_tt hbt_typ res_typ cap_bcs 125 C VDD 1.2 V, final VREF 0.6089 V

## Untrimmed VREF over the Monte Carlo set

![Untrimmed VREF over the Monte Carlo set](bgr_core_vref_hist.png)

VREF at 27 C of every Monte Carlo sample of R1 (corner mc, process and mismatch drawn
together), before trim; the lines are the S2 spread's mean and mean +-3 sigma.

- schematic (CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504): n = 30; S2 over 30 samples: mean 608.49 mV, sigma 5.78 mV, 3 sigma 17.3 mV
- The extracted view runs no Monte Carlo set (its run leaves out tc_mc): the histogram is made from the schematic view only.

## Start-up from every start

Runs of each start, corner runs and Monte Carlo runs apart: the start marked "the R6
figure" gives R6's figure; the runs of the other starts give no figure, but a run of
any start that ends outside the datasheet's working state fails R6.
"Seeds dead": Monte Carlo samples with a run (at any temperature) ending outside the
working state.

| start | runs of | view | runs | outside the working state | other failed runs | seeds dead | first failed runs |
|---|---|---|---|---|---|---|---|
| 10 us ramp (the R6 figure) | corners | schematic | 33 | 0 | 0 | - | - |
| 10 us ramp (the R6 figure) | corners | extracted | 33 | 0 | 0 | - | - |
| 10 us ramp (the R6 figure) | Monte Carlo | schematic | 90 | 0 | 0 | 0 of 30 | - |
| 10 us ramp (the R6 figure) | Monte Carlo | extracted | - | - | - | - | not run in the extracted view (orvet.views) |
| 1 ms ramp | corners | schematic | 33 | 0 | 0 | - | - |
| 1 ms ramp | corners | extracted | 33 | 0 | 0 | - | - |
| 1 ms ramp | Monte Carlo | schematic | 90 | 0 | 0 | 0 of 30 | - |
| 1 ms ramp | Monte Carlo | extracted | - | - | - | - | not run in the extracted view (orvet.views) |
| release from rest (VDD held at 1.2 V) | corners | schematic | 33 | 0 | 0 | - | - |
| release from rest (VDD held at 1.2 V) | corners | extracted | 33 | 0 | 0 | - | - |
| release from rest (VDD held at 1.2 V) | Monte Carlo | schematic | 90 | 0 | 0 | 0 of 30 | - |
| release from rest (VDD held at 1.2 V) | Monte Carlo | extracted | - | - | - | - | not run in the extracted view (orvet.views) |

## Loop gain (printed, gates nothing)

The figures of the datasheet's loop-gain parameters (phase margin, gain margin,
unity-gain frequency), over their corner and Monte Carlo runs; runs that failed give
no figure. These figures are printed only: no row of the specification holds them.

- schematic (loop: 27 runs, 0 failed; CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 457b6352c504):
  - least phase margin: 62.76 deg at mos_tt hbt_typ res_typ cap_bcs -40 C VDD 1.2 V
  - least gain margin: 26.59 dB at mos_ff hbt_typ res_typ cap_typ 125 C VDD 1.2 V
  - lowest unity-gain frequency: 201 kHz at mos_tt hbt_typ res_typ cap_wcs 125 C VDD 1.2 V
  - highest unity-gain frequency: 386 kHz at mos_tt hbt_typ res_typ cap_bcs -40 C VDD 1.2 V
- extracted: not run (its run leaves out loop)

## Design aims (the block's own; they gate nothing)

The design's own aims (blocks/bgr/aims.yaml), not limits of the specification: they never
stand on the unmet list and never fail CI. Each is read per view from the samples the
judge reads: "worst" is the worst figure of the samples that give one, "at" the
condition that gave it; a failed or undecided sample gives no figure, and an aim over
a set with one is undecided unless missed elsewhere. The margin is signed so that a
negative margin is a missed aim (the aim minus the worst figure for an upper bound,
the worst figure minus the aim for a lower one).

| aim | what | view | reads | covers | worst | at | aim | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| A1 | line regulation at every condition R4 is judged at | schematic | R4 (linereg) | every sample | 4.125 mV/V | mc -40 C iterations=23 | <= 1.5 mV/V | -2.625 mV/V | missed |
| A1 | line regulation at every condition R4 is judged at | extracted | R4 (linereg) | every sample | 2.025 mV/V | mos_ss hbt_typ res_typ cap_typ -40 C | <= 1.5 mV/V | -0.525 mV/V | missed |
| A2 | PSRR at 100 Hz at VDD 1.08 and 1.2 V | schematic | R5 (psrr) | vdd 1.08, 1.2 | 45.2005 dB | mc -40 C VDD 1.08 V 100 Hz iterations=23 | >= 60 dB | -14.8 dB | missed |
| A2 | PSRR at 100 Hz at VDD 1.08 and 1.2 V | extracted | R5 (psrr) | vdd 1.08, 1.2 | 50.1373 dB | mos_tt hbt_wcs res_typ cap_typ -40 C VDD 1.08 V 100 Hz | >= 60 dB | -9.863 dB | missed |
| A3 | no sample with a second stable state under any of the three starts (10 us ramp, 1 ms ramp, release from rest) | schematic | failed runs of startup, startup_mc, startup_slow, startup_slow_mc, startup_rest, startup_rest_mc | every sample | 0 failed samples | - | <= 0 samples | +0 | met |
| A3 | no sample with a second stable state under any of the three starts (10 us ramp, 1 ms ramp, release from rest) | extracted | failed runs of startup, startup_mc, startup_slow, startup_slow_mc, startup_rest, startup_rest_mc | every sample | 0 failed samples | - | <= 0 samples | +0 | met |
| A4 | untrimmed 3-sigma of VREF as a share of the mean VREF | schematic | S2 (vref, as a share of its mean) | every sample | 2.84912 % | mc 27 C VDD 1.2 V | <= 4 % | +1.151 % | met |
| A4 | untrimmed 3-sigma of VREF as a share of the mean VREF | extracted | S2 (vref, as a share of its mean) | every sample | - | - | <= 4 % | - | not run in this view |
| A5 | output noise 0.1 to 10 Hz | schematic | S1 (noise) | every sample | 89.0442 uVrms | mc 125 C VDD 1.2 V 100 Hz iterations=6 | <= 150 uVrms | +60.96 uVrms | met |
| A5 | output noise 0.1 to 10 Hz | extracted | S1 (noise) | every sample | 88.8992 uVrms | mos_ss hbt_typ res_typ cap_typ 125 C VDD 1.2 V 100 Hz | <= 150 uVrms | +61.1 uVrms | met |
| A6 | supply current | schematic | R3 (idd) | every sample | 15.5117 uA | mos_tt hbt_typ res_bcs cap_typ -40 C VDD 1.32 V | <= 15 uA | -0.5117 uA | missed |
| A6 | supply current | extracted | R3 (idd) | every sample | 15.5041 uA | mos_tt hbt_typ res_bcs cap_typ -40 C VDD 1.32 V | <= 15 uA | -0.5041 uA | missed |
| A7 | TC (box method) at every corner set (the corner sets, not the Monte Carlo samples) | schematic | R2 (tc) | sets own, cornerMOSlv, cornerHBT, cornerRES, cornerCAP | 35.1542 ppm/C | mos_tt hbt_wcs res_typ cap_typ VDD 1.2 V | <= 30 ppm/C | -5.154 ppm/C | missed |
| A7 | TC (box method) at every corner set (the corner sets, not the Monte Carlo samples) | extracted | R2 (tc) | sets own, cornerMOSlv, cornerHBT, cornerRES, cornerCAP | 34.1653 ppm/C | mos_tt hbt_wcs res_typ cap_typ VDD 1.2 V | <= 30 ppm/C | -4.165 ppm/C | missed |
| A8 | loop phase margin at every corner set (the loop-gain parameter loop, not loop_mc) | schematic | loop.pm | every sample | 62.7622 deg | mos_tt hbt_typ res_typ cap_bcs -40 C VDD 1.2 V | >= 45 deg | +17.76 deg | met |
| A8 | loop phase margin at every corner set (the loop-gain parameter loop, not loop_mc) | extracted | loop.pm | every sample | - | - | >= 45 deg | - | not run in this view |

Why not met:

- A1 [schematic]: missed, 4.125 mV/V at mc -40 C iterations=23 past the aim <= 1.5 mV/V
- A1 [extracted]: missed, 2.025 mV/V at mos_ss hbt_typ res_typ cap_typ -40 C past the aim <= 1.5 mV/V
- A2 [schematic]: missed, 45.2005 dB at mc -40 C VDD 1.08 V 100 Hz iterations=23 past the aim >= 60 dB
- A2 [extracted]: missed, 50.1373 dB at mos_tt hbt_wcs res_typ cap_typ -40 C VDD 1.08 V 100 Hz past the aim >= 60 dB
- A4 [extracted]: not run in this view, the extracted results hold no S2
- A6 [schematic]: missed, 15.5117 uA at mos_tt hbt_typ res_bcs cap_typ -40 C VDD 1.32 V past the aim <= 15 uA
- A6 [extracted]: missed, 15.5041 uA at mos_tt hbt_typ res_bcs cap_typ -40 C VDD 1.32 V past the aim <= 15 uA
- A7 [schematic]: missed, 35.1542 ppm/C at mos_tt hbt_wcs res_typ cap_typ VDD 1.2 V past the aim <= 30 ppm/C
- A7 [extracted]: missed, 34.1653 ppm/C at mos_tt hbt_wcs res_typ cap_typ VDD 1.2 V past the aim <= 30 ppm/C
- A8 [extracted]: not run in this view, loop: not run in the extracted view (orvet.views)

## Unmet list (30 items)

- R1: untrimmed VREF 0.598186..0.617117 V measured at 31 conditions; trim (T1) and Monte Carlo set (C1) not built
- R1 at cornerMOSlv/cornerHBT/cornerRES/cornerCAP: not built
- R4 line regulation [schematic]: missed, max 4.125 mV/V at mc -40 C iterations=23 past the datasheet's limit 3 mV/V (blocks/bgr/cace/bgr_core.yaml:98 (maximum))
- R5 PSRR [schematic]: missed, min 45.2005 dB at mc -40 C VDD 1.08 V 100 Hz iterations=23 past the datasheet's limit 50 dB (blocks/bgr/cace/bgr_core.yaml:245 (minimum))
- K6 500-sample Monte Carlo make target: not built
- K7 release rule: not built
- T1 5-bit rppd trim: not built
- T2 calibrator: not built
- T3 post-trim yield against R1: not built
- T4 untrimmed spread inside trim range: not built
- T5 planted reversed code table fails: not built
- L1 layout of bgr: not built (bgr_core laid out whole with SG13_dev PCells (blocks/bgr/layout/bgr_core.py); the trim of bgr is not built)
- L2 common-centroid npn array, guards: not built (bgr_core: npn array of 32 Q1 (Nx=1) and 32 Q2 (Nx=8) units in common centroid (four of each per row) with 50 dummy units around them (drawn without emitter window), p+ guard ring; resistor block of 169 straight rppd units in ten chains, p+ guard ring; input and start-up pairs each in an n+ ring; VSS plane from the emitters and resistor ends to the pin; no dummy resistor units at the row ends yet)
- L3 clean full DRC: not built (bgr_core: 0 items on the full deck (tests/test_bgr_core_flow.py); bgr with trim not laid out)
- L4 LVS match: not built (bgr_core matches as an instance (tests/test_bgr_core_flow.py); bgr with trim not laid out)
- L5 binding rows hold after RC extraction: not built (after RC extraction of bgr_core (mos_tt, ss, ff at -40, 27, 125 C): R2, R3 and R6 hold, R4 and R5 are missed as at schematic level; R1 after trim not built)
- L6 guard-ring removal caught: not built
- F3 planted shorted trim segment: not built
- F4 planted mis-sized device: not built
- G1 gm-C low-pass: not built
- G2 gm-C through the kit: not built
- G3 gm-C corner-frequency rows: not built
- G4 filter re-tune through trim code: not built
- V1 xschem symbol: not built (xschem symbol of bgr_core exists (blocks/bgr/xschem/bgr_core.sym); bgr not built)
- V2 LEF: not built
- V3 Verilog-A model: not built
- V4 generated datasheet: not built
- X1 gm-C layout: not built
- X2 switched-capacitor filters: not built
- S3 area: not built (stretch, gates nothing)
