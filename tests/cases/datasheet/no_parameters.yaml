# Damaged test datasheet for orvet.datasheet: no parameters section.
# The line the error must name carries the marker '<- error expected'.
name: divider_core  # <- error expected on this line
description: rppd over a diode-connected nmos, a small cell to exercise both run paths
PDK: ihp-sg13g2
cace_format: 5.2
authorship:
  designer: orvet tests
paths:
  root: ../run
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
orvet:
  results:
    vref: {row: R1, unit: V, parameter: vout, variable: vref}
    tc: {row: R2, unit: ppm/C, parameter: tc, variable: vref, method: tc_box, over: temperature, range: [-40, 125]}
    idd: {row: R3, unit: uA, parameter: tc, variable: idd}
