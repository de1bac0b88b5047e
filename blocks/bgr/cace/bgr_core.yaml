# CACE datasheet of bgr_core, the untrimmed sub-1V bandgap core (rows R1-R3 of
# the specification).  Every limit is the specification's, written as CACE scales it
# (value and unit); tests/test_bench_vs_spec.py holds them equal.
# Run it with `orvet run --block blocks/bgr`:
# orvet.run gives CACE a copy with its paths moved under build/ and the bench
# copied away from bgr_core.sym (beside the DUT's own symbol, xschem would
# netlist the DUT inside the bench as well as CACE's .include of it).
name: bgr_core
description: Untrimmed sub-1V current-mode bandgap core, 0.600 V from 1.2 V (CMOS Voltage References, Section 6.3)
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: Orvet
  license: Apache-2.0
paths:
  root: ..
  schematic: xschem
  templates: xschem
  netlist: ../../build/cace/bgr_core/netlist
  runs: ../../build/cace/bgr_core/runs
pins:
  VDD: {display: VDD, description: supply, type: power, direction: inout, Vmin: 1.08, Vmax: 1.32}
  VREF: {display: VREF, description: reference voltage output, type: signal, direction: output}
  VSS: {display: VSS, description: ground, type: ground, direction: inout}
default_conditions:
  corner: {display: MOS corner, description: cornerMOSlv.lib section, typical: mos_tt}
  hbt: {display: HBT corner, description: cornerHBT.lib section, typical: hbt_typ}
  res: {display: resistor corner, description: cornerRES.lib section, typical: res_typ}
  cap: {display: capacitor corner, description: cornerCAP.lib section, typical: cap_typ}
  temperature: {display: Temperature, unit: "°C", typical: 27}
  vdd: {display: VDD, unit: V, typical: 1.2}
parameters:
  vref:
    display: VREF at 27 C, mos_tt
    description: settled VREF after the supply ramp (mean over 90-100 us)
    unit: V
    # The untrimmed VREF is measured and printed; it carries no limit: the specification's
    # band (0.600 V +-0.5 %) is for VREF after trim over the Monte Carlo set, not built yet.
    spec:
      vref:
        display: VREF (untrimmed)
        typical: {value: any}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd]
    conditions:
      corner: {enumerate: [mos_tt]}
      temperature: {enumerate: [27]}
  tc:
    display: VREF and supply current over temperature and MOS corner
    description: one settled transient per (corner, temperature); the temperature runs of each corner are collated and scripts/tc_box.py gives the box-method TC
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      idd: {display: supply current, unit: uA, maximum: {value: 20}}
      tc: {display: temperature coefficient (box method), unit: ppm/C, maximum: {value: 60}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd]
        collate: temperature
        script: tc_box.py
        script_variables: [tc]
    conditions:
      corner: {enumerate: [mos_tt, mos_ss, mos_ff]}
      temperature: {enumerate: [-40, -20, 0, 27, 50, 75, 100, 125]}
orvet:
  results:
    vref: {row: R1, unit: V, parameter: vref, variable: vref}
    tc: {row: R2, unit: ppm/C, parameter: tc, variable: tc, curve: vref}
    idd: {row: R3, unit: uA, parameter: tc, variable: idd}
  # Every row of the specification, binding and stretch: the result above that measures
  # it, or the bench that is not built yet (those rows stand on the unmet list).
  rows:
    R1: {result: vref, note: "untrimmed VREF at 27 C, mos_tt; after trim over the Monte Carlo set not built"}
    R2: {result: tc}
    R3: {result: idd}
    R4: {not_built: "line regulation bench, VDD 1.08 to 1.32 V"}
    R5: {not_built: "PSRR bench, ac at 100 Hz"}
    R6: {not_built: "start-up bench, VDD 0 to 1.2 V in 10 us, settling within 1 % by 50 us at every corner"}
    S1: {not_built: "output noise 0.1 to 10 Hz from .noise"}
    S2: {not_built: "untrimmed 3-sigma VREF spread over the Monte Carlo set"}
    S3: {not_built: "area of bgr (bgr_core alone is reported by orvet signoff)"}
