#--------------------------------------------------------------
# CACE circuit characterization file for rref_mirror, written in
# CACE 2.13.0's own conventions (datasheet format 5.2): CACE's default
# folder layout, templates under cace/templates (CACE's default, so no
# `templates` key), limits scaled by their unit, no tool-specific sections.
#--------------------------------------------------------------

name: rref_mirror
description: NMOS 1:2 current mirror with an rppd reference resistor, sinking about 110 uA from 1.2 V
PDK: ihp-sg13g2

cace_format: 5.2

authorship:
  designer: Orvet tests
  company: Orvet
  license: Apache-2.0

# Only the paths CACE has no default for: root (the datasheet sits in
# cace/), the DUT schematic folder, the netlist folder CACE writes the DUT
# netlist into, and the layout folder the klayout_drc parameter reads.
paths:
  root: ..
  schematic: xschem
  netlist: netlist
  layout: gds

pins:
  VDD:
    display: VDD
    description: supply
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  VBIAS:
    display: VBIAS
    description: gate of the mirror (drain of the diode-connected nmos)
    type: signal
    direction: output
  IOUT:
    display: IOUT
    description: current sink output
    type: signal
    direction: inout
  VSS:
    display: VSS
    description: ground
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: VDD
    description: supply voltage
    unit: V
    typical: 1.2
  corner:
    display: Corner
    description: MOS corner, a section of cornerMOSlv.lib
    typical: mos_tt
  temperature:
    display: Temperature
    description: ambient temperature
    unit: "°C"
    typical: 27

parameters:
  iout:
    display: Output current
    description: current sunk into IOUT with IOUT held at 0.6 V
    spec:
      iout:
        display: IOUT
        description: the bench writes amperes; the limits are in uA
        unit: uA
        minimum:
          value: 80
        typical:
          value: any
        maximum:
          value: 145
    tool:
      ngspice:
        template: tb_rref_mirror_op.sch
        format: ascii
        suffix: .data
        variables: [iout, null]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      temperature:
        minimum: -40
        typical: 27
        maximum: 125

  vbias:
    display: Bias voltage
    description: VBIAS, the gate-source voltage of the diode-connected nmos
    unit: mV
    spec:
      vbias:
        display: VBIAS
        minimum:
          value: 520
          fail: true
        maximum:
          value: 760
          fail: true
          calculation: maximum
          limit: below
    tool:
      ngspice:
        template: tb_rref_mirror_op.sch
        format: ascii
        suffix: .data
        variables: [null, vbias]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      temperature:
        enumerate: [-40, 0, 27, 85, 125]

  rout:
    display: Output resistance
    description: small-signal output resistance at IOUT, from a 0.4 to 1.0 V sweep
    spec:
      rout:
        display: ROUT
        unit: kΩ
        minimum:
          value: 30
    tool:
      ngspice:
        template: tb_rref_mirror_rout.sch
        variables: [rout]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      vdd:
        enumerate: [1.08, 1.2, 1.32]

  klayout_drc:
    display: KLayout DRC
    description: DRC errors of the layout gds/rref_mirror.gds on the kit's KLayout deck (no layout is kept in this folder)
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      klayout_drc:
        jobs: 1
