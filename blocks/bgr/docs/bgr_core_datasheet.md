# bgr: bgr_core datasheet (generated)

Written by `orvet report` from the results files listed below; edit the
kit's template (orvet/templates/datasheet.md.j2), the block's files or the results,
not this file. Every figure is held against its datasheet's limit by `orvet.judge`,
by CACE's rules; where CACE ran, its own verdict stands beside Orvet's.

## Runs behind the figures

| view | path that ran | command | commit | date | results file |
|---|---|---|---|---|---|
| schematic | CACE (CACE 2.13.0 ran (auto)) | `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` | 099da39831db4f8e042d8d9c65c9b61c4c1e6494 | 2026-12-18T00:42:20+00:00 | build/bgr/results/bgr_core_schematic.json |
| extracted | plain ngspice (CACE fallback, K2) (CACE 2.13.0 takes no supplied extracted netlist: its '-s rcx' extracts one with Magic from paths.layout, and keeps an existing <netlist>/rcx/<name>.spice only when that file is newer than the layout file) | `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` | fde94e027cbc251855c3f3971059a07baee724ff | 2026-12-18T00:47:24+00:00 | build/bgr/results/bgr_core_extracted.json |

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
ends outside the working state (VREF 0.45-0.75 V and at least 5 uA: the second stable state
of this core sits at VREF 0.14-0.35 V with both npn nearly off) is a failed sample of R6,
named with its conditions.

PSRR at 100 Hz and output noise (`tb_bgr_core_ac.sch`): a settled transient first; its node
voltages are written (`wrnodev`) and turned into `.nodeset` lines for a second deck with the
same models, seed and DC supply; `op`, then `ac` with 1 V on VDD (PSRR = -20 log10 |VREF|,
at VDD 1.08 and 1.2 V) and `noise` integrated over 0.1-10 Hz. An AC source on the ramped
supply would take its operating point at the ramp's first value (0 V) and read a PSRR about
40 dB too good; so the op's VREF must equal the transient's within 0.1 mV, else the sample
is undecided and gives no figure.

Loop gain (`tb_bgr_core_loop.sch`, printed, gates nothing): the loop is opened at the
amplifier output `vg` in a copy of the cell's netlist written for the bench
(`orvet/loopgain.py`: the gates of MP1-MP3, MPT and MP5 on the load side); Middlebrook's
double injection (voltage and current) at that point, at an op seeded from a settled
transient as above; unity-gain frequency, phase and gain margins.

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
| schematic | vref | vref | ngspice | typical any (no fail) | typical 0.603959 | measured | Pass |
| schematic | tc | vref | ngspice | typical any (no fail) | typical 0.603959 V | measured | Pass |
| schematic | tc | idd | ngspice | maximum 20 uA | maximum 14.6521 uA | pass | Pass |
| schematic | tc | tc | ngspice | maximum 60 ppm/C | maximum 30.1622 ppm/C | pass | Pass |
| schematic | tc_mc | vref | ngspice | typical any (no fail) | typical 0.590487 V | measured | Pass |
| schematic | tc_mc | idd | ngspice | maximum 20 uA | maximum 14.3303 uA | pass | Pass |
| schematic | tc_mc | tc | ngspice | maximum 60 ppm/C | maximum 2276.54 ppm/C | fail | Fail |
| schematic | linereg | vref | ngspice | typical any (no fail) | typical 0.603959 V | measured | Pass |
| schematic | linereg | idd | ngspice | maximum 20 uA | maximum 14.9093 uA | pass | Pass |
| schematic | linereg | linereg | ngspice | maximum 3 mV/V | maximum 14.1167 mV/V | fail | Fail |
| schematic | linereg_mc | vref | ngspice | typical any (no fail) | typical 0.590919 V | measured | Pass |
| schematic | linereg_mc | idd | ngspice | maximum 20 uA | maximum 14.5788 uA | pass | Pass |
| schematic | linereg_mc | linereg | ngspice | maximum 3 mV/V | maximum 2262.63 mV/V | fail | Fail |
| schematic | startup | vref | ngspice | typical any (no fail) | typical 0.603959 V | measured | Pass |
| schematic | startup | tsettle | ngspice | maximum 50 us | maximum 10.5546 us | pass | Pass |
| schematic | startup_mc | vref | ngspice | typical any (no fail) | typical 0.590487 V | measured | Pass |
| schematic | startup_mc | tsettle | ngspice | maximum 50 us | maximum 10.6971 us | pass | Pass |
| schematic | startup_slow | vref | ngspice | typical any (no fail) | typical 0.603959 V | measured | Pass |
| schematic | startup_slow | tsettle | ngspice | typical any (no fail) | typical 767.831 us | measured | Pass |
| schematic | startup_slow_mc | vref | ngspice | typical any (no fail) | - | undecided | Error |
| schematic | startup_slow_mc | tsettle | ngspice | typical any (no fail) | - | undecided | Error |
| schematic | startup_rest | vref | ngspice | typical any (no fail) | typical 0.603959 V | measured | Pass |
| schematic | startup_rest | tsettle | ngspice | typical any (no fail) | typical 0.872383 us | measured | Pass |
| schematic | startup_rest_mc | vref | ngspice | typical any (no fail) | typical 0.587808 V | measured | Pass |
| schematic | startup_rest_mc | tsettle | ngspice | typical any (no fail) | typical 0.827125 us | measured | Pass |
| schematic | psrr | vref | ngspice | typical any (no fail) | typical 0.604073 V | measured | Pass |
| schematic | psrr | psrr | ngspice | minimum 50 dB | minimum 31.6334 dB | fail | Fail |
| schematic | psrr | op_gap | ngspice | typical any (no fail) | typical 2.77978e-08 V | measured | Pass |
| schematic | psrr | noise | ngspice | typical any (no fail) | typical 0.0004249 V | measured | Pass |
| schematic | psrr_mc | vref | ngspice | typical any (no fail) | typical 0.591176 V | measured | Pass |
| schematic | psrr_mc | psrr | ngspice | minimum 50 dB | minimum 21.111 dB | fail | Fail |
| schematic | psrr_mc | op_gap | ngspice | typical any (no fail) | typical 2.49808e-08 V | measured | Pass |
| schematic | psrr_mc | noise | ngspice | typical any (no fail) | typical 0.000427503 V | measured | Pass |
| schematic | loop | vref | ngspice | typical any (no fail) | typical 0.603959 V | measured | Pass |
| schematic | loop | op_gap | ngspice | typical any (no fail) | typical 1.90141e-08 V | measured | Pass |
| schematic | loop | ugf | ngspice | typical any (no fail) | typical 1.12328e+06 Hz | measured | Pass |
| schematic | loop | pm | ngspice | typical any (no fail) | typical 80.1553 deg | measured | Pass |
| schematic | loop | gm | ngspice | typical any (no fail) | typical 39.5195 dB | measured | Pass |
| schematic | loop_mc | vref | ngspice | typical any (no fail) | typical 0.607544 V | measured | Pass |
| schematic | loop_mc | op_gap | ngspice | typical any (no fail) | typical 2.78256e-08 V | measured | Pass |
| schematic | loop_mc | ugf | ngspice | typical any (no fail) | typical 1.09567e+06 Hz | measured | Pass |
| schematic | loop_mc | pm | ngspice | typical any (no fail) | typical 80.9555 deg | measured | Pass |
| schematic | loop_mc | gm | ngspice | typical any (no fail) | typical 39.3201 dB | measured | Pass |
| extracted | vref | vref | ngspice | typical any (no fail) | typical 0.604485 | measured | not run (plain ngspice path) |
| extracted | tc | vref | ngspice | typical any (no fail) | typical 0.604414 V | measured | not run (plain ngspice path) |
| extracted | tc | idd | ngspice | maximum 20 uA | maximum 13.4093 uA | pass | not run (plain ngspice path) |
| extracted | tc | tc | ngspice | maximum 60 ppm/C | maximum 12.4389 ppm/C | pass | not run (plain ngspice path) |
| extracted | linereg | vref | ngspice | typical any (no fail) | typical 0.604564 V | measured | not run (plain ngspice path) |
| extracted | linereg | idd | ngspice | maximum 20 uA | maximum 13.6594 uA | pass | not run (plain ngspice path) |
| extracted | linereg | linereg | ngspice | maximum 3 mV/V | maximum 12.8917 mV/V | fail | not run (plain ngspice path) |
| extracted | startup | vref | ngspice | typical any (no fail) | typical 0.604313 V | measured | not run (plain ngspice path) |
| extracted | startup | tsettle | ngspice | maximum 50 us | maximum 10.4644 us | pass | not run (plain ngspice path) |
| extracted | startup_slow | vref | ngspice | typical any (no fail) | typical 0.604313 V | measured | not run (plain ngspice path) |
| extracted | startup_slow | tsettle | ngspice | typical any (no fail) | typical 768.193 us | measured | not run (plain ngspice path) |
| extracted | startup_rest | vref | ngspice | typical any (no fail) | typical 0.604313 V | measured | not run (plain ngspice path) |
| extracted | startup_rest | tsettle | ngspice | typical any (no fail) | typical 1.00416 us | measured | not run (plain ngspice path) |
| extracted | psrr | vref | ngspice | typical any (no fail) | typical 0.60457 V | measured | not run (plain ngspice path) |
| extracted | psrr | psrr | ngspice | minimum 50 dB | minimum 32.8813 dB | fail | not run (plain ngspice path) |
| extracted | psrr | op_gap | ngspice | typical any (no fail) | typical 2.46519e-08 V | measured | not run (plain ngspice path) |
| extracted | psrr | noise | ngspice | typical any (no fail) | typical 0.000425089 V | measured | not run (plain ngspice path) |
| extracted | tc_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | linereg_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | startup_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | startup_slow_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | startup_rest_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | psrr_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | loop | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |
| extracted | loop_mc | - | ngspice | - | - | not run in the extracted view (orvet.views) | not run |

## Figures against the specification

Worst sample against each side of the limit; "worst at" names the condition
that gave it; "failed" counts the samples that failed (no data, a zero, outside
the working state), each held as a miss.  Verdicts: met, missed, undecided, not built.

| row | parameter | view | figure | limit | verdict | worst at | run | failed |
|---|---|---|---|---|---|---|---|---|
| R1 | VREF | schematic | min 0.527504 / max 0.644409 V | 0.600 V +-0.5 % | not built | min: mc 27 C VDD 1.2 V iterations=10; max: mc 27 C VDD 1.2 V iterations=27 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 0 of 31 |
| R2 | temperature coefficient | schematic | 222.361 ppm/C | <= 60 ppm/C | missed | mc VDD 1.2 V iterations=3 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 1 of 39 |
| R3 | supply current | schematic | 14.9093 uA | <= 20 uA | missed | mos_tt hbt_typ res_bcs cap_typ -40 C VDD 1.32 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 5 of 573 |
| R4 | line regulation | schematic | 15.4083 mV/V | <= 3 mV/V | missed | mc -40 C iterations=27 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 3 of 117 |
| R5 | PSRR | schematic | 30.1784 dB | >= 50 dB | missed | mc -40 C VDD 1.08 V 100 Hz iterations=27 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 4 of 234 |
| R6 | start-up settling time | schematic | 10.6971 us | 50 us | missed | mc 125 C VDD 1.2 V iterations=10 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 59 of 181 |
| R1 | VREF | extracted | 0.604485 V | 0.600 V +-0.5 % | not built | mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc | 0 of 1 |
| R2 | temperature coefficient | extracted | 12.4389 ppm/C | <= 60 ppm/C | met | mos_ff hbt_typ res_typ cap_typ VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc | 0 of 3 |
| R3 | supply current | extracted | 13.6594 uA | <= 20 uA | met | mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.32 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc | 0 of 51 |
| R4 | line regulation | extracted | 12.8917 mV/V | <= 3 mV/V | missed | mos_ff hbt_typ res_typ cap_typ -40 C | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc | 0 of 9 |
| R5 | PSRR | extracted | 32.8813 dB | >= 50 dB | missed | mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.08 V 100 Hz | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc | 0 of 18 |
| R6 | start-up settling time | extracted | 10.4644 us | 50 us | met | mos_ss hbt_typ res_typ cap_typ 125 C VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc | 0 of 9 |

Why not met:

- R1 [schematic]: trim (T1) and Monte Carlo set (C1) not built
- R2 [schematic]: max 222.361 ppm/C at mc VDD 1.2 V iterations=3 past the datasheet's limit 60 ppm/C (blocks/bgr/cace/bgr_core.yaml:57 (maximum)); 1 failed sample: mc VDD 1.2 V iterations=20 (run_19/run_00: not in the working state: vref = 0.344552 outside the working state 0.45..0.75) (met at its 3 conditions recorded in met_rows.yaml at 8c5db9619a93)
- R3 [schematic]: 5 failed samples: mc -40 C VDD 1.2 V iterations=20 (not in the working state: vref = 0.344552 outside the working state 0.45..0.75); mc -40 C VDD 1.08 V iterations=3 (not in the working state: vref = 0.310412 outside the working state 0.45..0.75); mc -40 C VDD 1.08 V iterations=20 (not in the working state: vref = 0.334605 outside the working state 0.45..0.75) and 2 more (met at its 24 conditions recorded in met_rows.yaml at 8c5db9619a93)
- R4 [schematic]: max 15.4083 mV/V at mc -40 C iterations=27 past the datasheet's limit 3 mV/V (blocks/bgr/cace/bgr_core.yaml:98 (maximum)); 3 failed samples: mc -40 C iterations=3 (run_02/run_00: not in the working state: vref = 0.310412 outside the working state 0.45..0.75); mc -40 C iterations=20 (run_19/run_00: not in the working state: vref = 0.334605 outside the working state 0.45..0.75; run_19/run_01: not in the working state: vref = 0.344552 outside the working state 0.45..0.75); mc -40 C iterations=30 (run_29/run_00: not in the working state: vref = 0.308829 outside the working state 0.45..0.75)
- R5 [schematic]: min 30.1784 dB at mc -40 C VDD 1.08 V 100 Hz iterations=27 past the datasheet's limit 50 dB (blocks/bgr/cace/bgr_core.yaml:245 (minimum)); 4 failed samples: mc -40 C VDD 1.08 V 100 Hz iterations=3 (not in the working state: vref = 0.310412 outside the working state 0.45..0.75); mc -40 C VDD 1.08 V 100 Hz iterations=20 (not in the working state: vref = 0.334605 outside the working state 0.45..0.75); mc -40 C VDD 1.2 V 100 Hz iterations=20 (not in the working state: vref = 0.344552 outside the working state 0.45..0.75) and 1 more
- R6 [schematic]: 59 failed samples: mc -40 C VDD 1.2 V iterations=20 (not in the working state: vref = 0.344552 outside the working state 0.45..0.75); mc -40 C VDD 1.2 V iterations=1 (startup_slow_mc: not in the working state: vref = 0.286738 outside the working state 0.45..0.75); mc -40 C VDD 1.2 V iterations=3 (startup_slow_mc: not in the working state: vref = 0.319939 outside the working state 0.45..0.75) and 56 more
- R1 [extracted]: trim (T1) and Monte Carlo set (C1) not built
- R4 [extracted]: max 12.8917 mV/V at mos_ff hbt_typ res_typ cap_typ -40 C past the datasheet's limit 3 mV/V (blocks/bgr/cace/bgr_core.yaml:98 (maximum))
- R5 [extracted]: min 32.8813 dB at mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.08 V 100 Hz past the datasheet's limit 50 dB (blocks/bgr/cace/bgr_core.yaml:245 (minimum))

## Stretch rows (measured and printed, gate nothing)

| row | parameter | view | figure | status | worst at | run | failed |
|---|---|---|---|---|---|---|---|
| S1 | output noise 0.1 to 10 Hz | schematic | 508.896 uVrms | undecided | mc 125 C VDD 1.2 V 100 Hz iterations=20 | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 4 of 234 |
| S2 | untrimmed 3-sigma VREF spread | schematic | 90.0129 mV | measured | mc 27 C VDD 1.2 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db | 0 of 1 |
| S3 | area | schematic | - | not built | - | - | - |
| S1 | output noise 0.1 to 10 Hz | extracted | 497.758 uVrms | measured | mos_ss hbt_typ res_typ cap_typ 125 C VDD 1.2 V 100 Hz | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc | 0 of 18 |
| S2 | untrimmed 3-sigma VREF spread | extracted | - | not built | - | - | - |
| S3 | area | extracted | - | not built | - | - | - |

Why undecided:

- S1 [schematic]: 4 failed samples: mc -40 C VDD 1.08 V 100 Hz iterations=3 (not in the working state: vref = 0.310412 outside the working state 0.45..0.75); mc -40 C VDD 1.08 V 100 Hz iterations=20 (not in the working state: vref = 0.334605 outside the working state 0.45..0.75); mc -40 C VDD 1.2 V 100 Hz iterations=20 (not in the working state: vref = 0.344552 outside the working state 0.45..0.75) and 1 more

## Schematic against extracted

| row | side | schematic | extracted | shift | largest shift at one condition |
|---|---|---|---|---|---|
| R1 | min | 0.527504 V | 0.604485 V | +0.07698 | 0.000526 |
| R1 | max | 0.644409 V | 0.604485 V | -0.03992 | 0.000526 |
| R2 | max | 222.361 ppm/C | 12.4389 ppm/C | -209.9 | 0.863617 |
| R3 | max | 14.9093 uA | 13.6594 uA | -1.25 | 0.025 |
| R4 | max | 15.4083 mV/V | 12.8917 mV/V | -2.517 | 0.0333333 |
| R5 | min | 30.1784 dB | 32.8813 dB | +2.703 | 0.1738 |
| R6 | max | 10.6971 us | 10.4644 us | -0.2327 | 0.0244 |
| S1 | max | 508.896 uVrms | 497.758 uVrms | -11.14 | 0.368 |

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

- schematic (230 samples; CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db): least 30.18 dB at mc -40 C VDD 1.08 V 100 Hz iterations=27; 46.08 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.08 V 100 Hz; 58.34 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V 100 Hz; the datasheet's limit 50 dB
- extracted (18 samples; plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc): least 32.88 dB at mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.08 V 100 Hz; 46.07 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.08 V 100 Hz; 58.51 dB at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V 100 Hz; the datasheet's limit 50 dB

## Start-up at the slowest condition

![Start-up at the slowest condition](bgr_core_startup.png)

VREF and VDD against time from the trace the start-up bench wrote
(vref_trace.txt) at the R6 sample with the
greatest settling time, with the +-1 % band of its final value (VREF averaged over
the trace's last 10 us) and its settling time.

- schematic (slowest of 122 samples; CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db): 10.7 us at mc 125 C VDD 1.2 V iterations=10, final VREF 0.5255 V
- extracted (slowest of 9 samples; plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at fde94e027cbc): 10.46 us at mos_ss hbt_typ res_typ cap_typ 125 C VDD 1.2 V, final VREF 0.6042 V

## Untrimmed VREF over the Monte Carlo set

![Untrimmed VREF over the Monte Carlo set](bgr_core_vref_hist.png)

VREF at 27 C of every Monte Carlo sample of R1 (corner mc, process and mismatch drawn
together), before trim; the lines are the S2 spread's mean and mean +-3 sigma.

- schematic (CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db): n = 30; S2 over 30 samples: mean 594.04 mV, sigma 30 mV, 3 sigma 90 mV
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
| 10 us ramp (the R6 figure) | corners | extracted | 9 | 0 | 0 | - | - |
| 10 us ramp (the R6 figure) | Monte Carlo | schematic | 90 | 1 | 0 | 1 of 30 | mc -40 C VDD 1.2 V iterations=20 |
| 10 us ramp (the R6 figure) | Monte Carlo | extracted | - | - | - | - | not run in the extracted view (orvet.views) |
| 1 ms ramp | corners | schematic | 33 | 0 | 0 | - | - |
| 1 ms ramp | corners | extracted | 9 | 0 | 0 | - | - |
| 1 ms ramp | Monte Carlo | schematic | 90 | 37 | 6 | 16 of 30 | mc -40 C VDD 1.2 V iterations=1; mc -40 C VDD 1.2 V iterations=3; mc -40 C VDD 1.2 V iterations=4 and 40 more |
| 1 ms ramp | Monte Carlo | extracted | - | - | - | - | not run in the extracted view (orvet.views) |
| release from rest (VDD held at 1.2 V) | corners | schematic | 33 | 0 | 0 | - | - |
| release from rest (VDD held at 1.2 V) | corners | extracted | 9 | 0 | 0 | - | - |
| release from rest (VDD held at 1.2 V) | Monte Carlo | schematic | 90 | 15 | 0 | 15 of 30 | mc -40 C VDD 1.2 V iterations=1; mc -40 C VDD 1.2 V iterations=3; mc -40 C VDD 1.2 V iterations=4 and 12 more |
| release from rest (VDD held at 1.2 V) | Monte Carlo | extracted | - | - | - | - | not run in the extracted view (orvet.views) |

## Loop gain (printed, gates nothing)

The figures of the datasheet's loop-gain parameters (phase margin, gain margin,
unity-gain frequency), over their corner and Monte Carlo runs; runs that failed give
no figure. These figures are printed only: no row of the specification holds them.

- schematic (loop, loop_mc: 117 runs, 2 failed; CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 099da39831db):
  - least phase margin: 70.42 deg at mc -40 C VDD 1.2 V iterations=18
  - least gain margin: 37.07 dB at mc -40 C VDD 1.2 V iterations=5
  - lowest unity-gain frequency: 629.5 kHz at mc 125 C VDD 1.2 V iterations=19
  - highest unity-gain frequency: 1.705 MHz at mc -40 C VDD 1.2 V iterations=16
- extracted: not run (its run leaves out loop, loop_mc)

## Unmet list (37 items)

- R1: untrimmed VREF 0.527504..0.644409 V measured at 31 conditions; trim (T1) and Monte Carlo set (C1) not built
- R1 at cornerMOSlv/cornerHBT/cornerRES/cornerCAP: not built
- R2 temperature coefficient [schematic]: missed, max 222.361 ppm/C at mc VDD 1.2 V iterations=3 past the datasheet's limit 60 ppm/C (blocks/bgr/cace/bgr_core.yaml:57 (maximum)); 1 failed sample: mc VDD 1.2 V iterations=20 (run_19/run_00: not in the working state: vref = 0.344552 outside the working state 0.45..0.75) (met at its 3 conditions recorded in met_rows.yaml at 8c5db9619a93)
- R3 supply current [schematic]: missed, 5 failed samples: mc -40 C VDD 1.2 V iterations=20 (not in the working state: vref = 0.344552 outside the working state 0.45..0.75); mc -40 C VDD 1.08 V iterations=3 (not in the working state: vref = 0.310412 outside the working state 0.45..0.75); mc -40 C VDD 1.08 V iterations=20 (not in the working state: vref = 0.334605 outside the working state 0.45..0.75) and 2 more (met at its 24 conditions recorded in met_rows.yaml at 8c5db9619a93)
- R4 line regulation [schematic]: missed, max 15.4083 mV/V at mc -40 C iterations=27 past the datasheet's limit 3 mV/V (blocks/bgr/cace/bgr_core.yaml:98 (maximum)); 3 failed samples: mc -40 C iterations=3 (run_02/run_00: not in the working state: vref = 0.310412 outside the working state 0.45..0.75); mc -40 C iterations=20 (run_19/run_00: not in the working state: vref = 0.334605 outside the working state 0.45..0.75; run_19/run_01: not in the working state: vref = 0.344552 outside the working state 0.45..0.75); mc -40 C iterations=30 (run_29/run_00: not in the working state: vref = 0.308829 outside the working state 0.45..0.75)
- R4 line regulation [extracted]: missed, max 12.8917 mV/V at mos_ff hbt_typ res_typ cap_typ -40 C past the datasheet's limit 3 mV/V (blocks/bgr/cace/bgr_core.yaml:98 (maximum))
- R5 PSRR [schematic]: missed, min 30.1784 dB at mc -40 C VDD 1.08 V 100 Hz iterations=27 past the datasheet's limit 50 dB (blocks/bgr/cace/bgr_core.yaml:245 (minimum)); 4 failed samples: mc -40 C VDD 1.08 V 100 Hz iterations=3 (not in the working state: vref = 0.310412 outside the working state 0.45..0.75); mc -40 C VDD 1.08 V 100 Hz iterations=20 (not in the working state: vref = 0.334605 outside the working state 0.45..0.75); mc -40 C VDD 1.2 V 100 Hz iterations=20 (not in the working state: vref = 0.344552 outside the working state 0.45..0.75) and 1 more
- R5 PSRR [extracted]: missed, min 32.8813 dB at mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.08 V 100 Hz past the datasheet's limit 50 dB (blocks/bgr/cace/bgr_core.yaml:245 (minimum))
- R6 start-up settling time [schematic]: missed, 59 failed samples: mc -40 C VDD 1.2 V iterations=20 (not in the working state: vref = 0.344552 outside the working state 0.45..0.75); mc -40 C VDD 1.2 V iterations=1 (startup_slow_mc: not in the working state: vref = 0.286738 outside the working state 0.45..0.75); mc -40 C VDD 1.2 V iterations=3 (startup_slow_mc: not in the working state: vref = 0.319939 outside the working state 0.45..0.75) and 56 more
- K6 500-sample Monte Carlo make target: not built
- K7 release rule: not built
- T1 5-bit rppd trim: not built
- T2 calibrator: not built
- T3 post-trim yield against R1: not built
- T4 untrimmed spread inside trim range: not built
- T5 planted reversed code table fails: not built
- L1 layout of bgr: not built (bgr_core laid out whole with SG13_dev PCells (blocks/bgr/layout/bgr_core.py); the trim of bgr is not built)
- L2 common-centroid npn array, guards: not built (bgr_core: 3x3 npn13G2 array, Q1 in the centre, p+ guard ring; input pair and resistor block guarded; no dummy npn or resistor units yet)
- L3 clean full DRC: not built (bgr_core: 0 items on the full deck (tests/test_bgr_core_flow.py); bgr with trim not laid out)
- L4 LVS match: not built (bgr_core matches as an instance (tests/test_bgr_core_flow.py); bgr with trim not laid out)
- L5 binding rows hold after RC extraction: not built (after RC extraction of bgr_core (mos_tt, ss, ff at -40, 27, 125 C): R2, R3 and R6 hold, R4 and R5 are missed as at schematic level; R1 after trim not built)
- L6 guard-ring removal caught: not built
- F1 planted 1:1 emitter ratio: not built
- F2 planted open start-up path: not built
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
