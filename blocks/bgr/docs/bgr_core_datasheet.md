# bgr: bgr_core datasheet (generated)

Written by `orvet report` from the results files listed below; edit the
kit's template (orvet/templates/datasheet.md.j2), the block's files or the results,
not this file. Every figure is held against its datasheet's limit by `orvet.judge`,
by CACE's rules; where CACE ran, its own verdict stands beside Orvet's.

## Runs behind the figures

| view | path that ran | command | commit | date | results file |
|---|---|---|---|---|---|
| schematic | CACE (CACE 2.13.0 ran (auto)) | `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` | 194cbc6e1ae60e256dd29fba3a47021dc23d816a | 2026-12-17T22:39:14+00:00 | build/bgr/results/bgr_core_schematic.json |
| extracted | plain ngspice (CACE fallback, K2) (CACE 2.13.0 takes no supplied extracted netlist: its '-s rcx' extracts one with Magic from paths.layout, and keeps an existing <netlist>/rcx/<name>.spice only when that file is newer than the layout file) | `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` | 194cbc6e1ae60e256dd29fba3a47021dc23d816a | 2026-12-17T22:41:54+00:00 | build/bgr/results/bgr_core_extracted.json |

## How the figures are measured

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

## The datasheet's limits: Orvet's verdict and CACE's

Each limit of the datasheet (minimum, typical, maximum) reduced over all runs as
CACE reduces it; values in the datasheet's unit.

| view | parameter | result | tool | limits | values | Orvet | CACE |
|---|---|---|---|---|---|---|---|
| schematic | vref | vref | ngspice | typical any (no fail) | typical 0.603959 V | measured | Pass |
| schematic | tc | vref | ngspice | typical any (no fail) | typical 0.603866 V | measured | Pass |
| schematic | tc | idd | ngspice | maximum 20 uA | maximum 13.4342 uA | pass | Pass |
| schematic | tc | tc | ngspice | maximum 60 ppm/C | maximum 13.3025 ppm/C | pass | Pass |
| extracted | vref | vref | ngspice | typical any (no fail) | typical 0.604485 V | measured | not run (plain ngspice path) |
| extracted | tc | vref | ngspice | typical any (no fail) | typical 0.604414 V | measured | not run (plain ngspice path) |
| extracted | tc | idd | ngspice | maximum 20 uA | maximum 13.4093 uA | pass | not run (plain ngspice path) |
| extracted | tc | tc | ngspice | maximum 60 ppm/C | maximum 12.4389 ppm/C | pass | not run (plain ngspice path) |

## Figures against the specification

Worst sample against each side of the limit; "worst at" names the condition
that gave it.  Verdicts: met, missed, undecided, not built.

| row | parameter | view | figure | limit | verdict | worst at | run |
|---|---|---|---|---|---|---|---|
| R1 | VREF | schematic | 0.603959 V | 0.600 V +-0.5 % | not built | mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 194cbc6e1ae6 |
| R2 | temperature coefficient | schematic | 13.3025 ppm/C | <= 60 ppm/C | met | mos_ff hbt_typ res_typ cap_typ VDD 1.2 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 194cbc6e1ae6 |
| R3 | supply current | schematic | 13.4342 uA | <= 20 uA | met | mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.2 V | CACE, `orvet run blocks/bgr/cace/bgr_core.yaml --view schematic --block blocks/bgr --path auto --jobs 6 --timeout 3000` at 194cbc6e1ae6 |
| R4 | line regulation | schematic | - | <= 3 mV/V | not built | - | - |
| R5 | PSRR | schematic | - | >= 50 dB | not built | - | - |
| R6 | start-up settling time | schematic | - | 50 us | not built | - | - |
| R1 | VREF | extracted | 0.604485 V | 0.600 V +-0.5 % | not built | mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 194cbc6e1ae6 |
| R2 | temperature coefficient | extracted | 12.4389 ppm/C | <= 60 ppm/C | met | mos_ff hbt_typ res_typ cap_typ VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 194cbc6e1ae6 |
| R3 | supply current | extracted | 13.4093 uA | <= 20 uA | met | mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.2 V | plain ngspice (CACE fallback, K2), `orvet run blocks/bgr/cace/bgr_core.yaml --view extracted --block blocks/bgr --extracted-netlist build/bgr/signoff/pex/bgr_core_rc_bench.spice --path auto --jobs 6 --timeout 3000` at 194cbc6e1ae6 |
| R4 | line regulation | extracted | - | <= 3 mV/V | not built | - | - |
| R5 | PSRR | extracted | - | >= 50 dB | not built | - | - |
| R6 | start-up settling time | extracted | - | 50 us | not built | - | - |

Why not met:

- R1 [schematic]: trim (T1) and Monte Carlo set (C1) not built
- R4 [schematic]: bench not built
- R5 [schematic]: bench not built
- R6 [schematic]: bench not built
- R1 [extracted]: trim (T1) and Monte Carlo set (C1) not built
- R4 [extracted]: bench not built
- R5 [extracted]: bench not built
- R6 [extracted]: bench not built

## Stretch rows (measured and printed, gate nothing)

| row | parameter | view | figure | status | worst at | run |
|---|---|---|---|---|---|---|
| S1 | output noise 0.1 to 10 Hz | schematic | - | not built | - | - |
| S2 | untrimmed 3-sigma VREF spread | schematic | - | not built | - | - |
| S3 | area | schematic | - | not built | - | - |
| S1 | output noise 0.1 to 10 Hz | extracted | - | not built | - | - |
| S2 | untrimmed 3-sigma VREF spread | extracted | - | not built | - | - |
| S3 | area | extracted | - | not built | - | - |

## Schematic against extracted

| row | side | schematic | extracted | shift | largest shift at one condition |
|---|---|---|---|---|---|
| R1 | min | 0.603959 V | 0.604485 V | +0.000526 | 0.000526 |
| R2 | max | 13.3025 ppm/C | 12.4389 ppm/C | -0.8636 | 0.863617 |
| R3 | max | 13.4342 uA | 13.4093 uA | -0.0249 | 0.0249 |

## Temperature coefficient

![VREF against temperature](bgr_core_tc.png)

TC by the box method of *CMOS Voltage References*, Section 2.1.2:
(VREF max - VREF min) / ((T max - T min) * VREF nom) * 1e6 ppm/C over
-40 to 125 C, VREF nom taken at 27 C.
Solid lines: schematic; dashed: extracted.

## Unmet list (41 items)

- R1: untrimmed VREF 0.603959 V measured at mos_tt hbt_typ res_typ cap_typ 27 C VDD 1.2 V; trim (T1) and Monte Carlo set (C1) not built
- R1 at cornerMOSlv/cornerHBT/cornerRES/cornerCAP extremes: not built
- R2 at cornerHBT/cornerRES/cornerCAP extremes: not built
- R3 at cornerHBT/cornerRES/cornerCAP extremes: not built
- R4 line regulation: bench not built
- R4 at cornerMOSlv/cornerHBT/cornerRES/cornerCAP extremes: not built
- R5 PSRR: bench not built
- R5 at cornerMOSlv/cornerHBT/cornerRES/cornerCAP extremes: not built
- R6 start-up settling time: bench not built
- K4 raw-sweep agreement on TC and PSRR: not built (TC agreement built and gated (orvet/rawsweep.py, tests/test_bgr_core_flow.py); PSRR not built)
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
- L5 binding rows hold after RC extraction: not built (R2 and R3 hold after RC extraction of bgr_core; R1 and R4-R6 not built)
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
- C1 Monte Carlo acceptance set: not built
- S1 output noise 0.1 to 10 Hz: not built (stretch, gates nothing)
- S2 untrimmed 3-sigma VREF spread: not built (stretch, gates nothing)
- S3 area: not built (stretch, gates nothing)
