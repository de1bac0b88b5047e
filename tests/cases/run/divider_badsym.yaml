# Test datasheet for orvet.run (not a design): cell divider_core, a bench using a symbol that does not exist
name: divider_core
description: rppd over a diode-connected nmos, a small cell to exercise both run paths
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: orvet tests
paths:
  root: .
  schematic: .
  templates: .
pins:
  VDD: {description: supply, type: power, direction: inout}
  VREF: {description: output, type: signal, direction: output}
  VSS: {description: ground, type: ground, direction: inout}
default_conditions:
  corner: {display: MOS corner, typical: mos_tt}
  temperature: {display: Temperature, unit: "°C", typical: 27}
  vdd: {display: VDD, unit: V, typical: 1.2}
parameters:
  vout:
    display: VREF at 27 C, tt
    unit: V
    spec:
      vref: {display: VREF, typical: {value: any}}
    tool:
      ngspice:
        template: tb_divider_badsym.sch
        format: ascii
        suffix: .data
        variables: [vref, idd]
    conditions:
      corner: {enumerate: [mos_tt]}
      temperature: {enumerate: [27]}
  tc:
    display: VREF over temperature
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      idd: {display: supply current, unit: uA, maximum: {value: 200}}
    tool:
      ngspice:
        template: tb_divider_badsym.sch
        variables: [vref, idd]
    conditions:
      corner: {enumerate: [mos_tt, mos_ff]}
      temperature: {enumerate: [-40, 27, 125]}
orvet:
  results:
    vref: {row: R1, unit: V, parameter: vout, variable: vref}
    tc: {row: R2, unit: ppm/C, parameter: tc, variable: vref, method: tc_box, over: temperature, range: [-40, 125]}
    idd: {row: R3, unit: uA, parameter: tc, variable: idd}
