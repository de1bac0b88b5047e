# CACE datasheet of bgr_core, the untrimmed sub-1V bandgap core (rows R1-R6 and S1-S2 of
# the *Orvet specification*).  Every limit is the specification's, written as CACE scales
# it (value and unit); tests/test_bench_vs_spec.py holds them equal, and holds the
# corner sets and temperatures below against the specification's Temperature paragraph.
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
  # A section of the model library orvet writes beside the benches (orvet/models.py):
  # one kit corner library at a corner, the other three typical; mc = process and
  # mismatch drawn together, seeded by iterations.
  corners: {display: corner set, description: "section of orvet_models.lib", typical: mos_tt}
  temperature: {display: Temperature, unit: "°C", typical: 27}
  vdd: {display: VDD, unit: V, typical: 1.2}
parameters:
  vref:
    display: VREF at 27 C, mos_tt
    description: settled VREF after the supply ramp (mean over 90-100 us)
    spec:
      vref:
        display: VREF (untrimmed)
        typical: {value: any}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
    conditions:
      corners: {enumerate: [mos_tt]}
      temperature: {enumerate: [27]}

  tc:
    display: VREF and supply current over temperature, every corner set
    description: one settled transient per (corner set, temperature); the temperature runs of each set are collated and scripts/tc_box.py gives the box-method TC
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      idd: {display: supply current, unit: uA, maximum: {value: 20}}
      tc: {display: temperature coefficient (box method), unit: ppm/C, maximum: {value: 60}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
        collate: temperature
        script: tc_box.py
        script_variables: [tc]
    conditions:
      corners: {enumerate: [mos_tt, mos_ss, mos_ff, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      temperature: {enumerate: [-40, -20, 0, 27, 50, 75, 100, 125]}

  tc_mc:
    display: VREF over a short temperature sweep, Monte Carlo
    description: process and mismatch drawn together (section mc), 30 fixed seeds; the short sweep's box-method TC per sample
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      idd: {display: supply current, unit: uA, maximum: {value: 20}}
      tc: {display: temperature coefficient (box method), unit: ppm/C, maximum: {value: 60}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
        collate: temperature
        script: tc_box.py
        script_variables: [tc]
    conditions:
      corners: {enumerate: [mc]}
      iterations: {enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]}
      temperature: {enumerate: [-40, 0, 27, 75, 125]}

  linereg:
    display: line regulation, VDD 1.08 to 1.32 V, every corner set
    description: settled VREF at VDD 1.08, 1.2 and 1.32 V, collated; scripts/line_reg.py gives the largest |dVREF/dVDD| of the two steps
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      idd: {display: supply current, unit: uA, maximum: {value: 20}}
      linereg: {display: line regulation, unit: mV/V, maximum: {value: 3}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
        collate: vdd
        script: line_reg.py
        script_variables: [linereg]
    conditions:
      corners: {enumerate: [mos_tt, mos_ss, mos_ff, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      temperature: {enumerate: [-40, 27, 125]}
      vdd: {enumerate: [1.08, 1.2, 1.32]}

  linereg_mc:
    display: line regulation, Monte Carlo
    description: as linereg, for each Monte Carlo sample
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      idd: {display: supply current, unit: uA, maximum: {value: 20}}
      linereg: {display: line regulation, unit: mV/V, maximum: {value: 3}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
        collate: vdd
        script: line_reg.py
        script_variables: [linereg]
    conditions:
      corners: {enumerate: [mc]}
      iterations: {enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]}
      temperature: {enumerate: [-40, 27, 125]}
      vdd: {enumerate: [1.08, 1.2, 1.32]}

  startup:
    display: start-up, VDD 0 to 1.2 V in 10 us, every corner
    description: time at which VREF enters and stays within 1 % of its final value (mean over 90-100 us)
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      tsettle: {display: start-up settling time, unit: us, maximum: {value: 50}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
    conditions:
      corners: {enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      temperature: {enumerate: [-40, 27, 125]}

  startup_mc:
    display: start-up, 10 us ramp, Monte Carlo
    description: as startup, for each Monte Carlo sample
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      tsettle: {display: start-up settling time, unit: us, maximum: {value: 50}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
    conditions:
      corners: {enumerate: [mc]}
      iterations: {enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]}
      temperature: {enumerate: [-40, 27, 125]}

  startup_slow:
    display: start-up, VDD 0 to 1.2 V in 1 ms (reported)
    description: a slow ramp, the state the core ends in counts for R6; its settling time is reported
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      tsettle: {display: settling time (reported), unit: us, typical: {value: any}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
    conditions:
      corners: {enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      temperature: {enumerate: [-40, 27, 125]}
      ramp: {enumerate: [1m]}
      tstop: {enumerate: [1.2m]}

  startup_slow_mc:
    display: start-up, 1 ms ramp, Monte Carlo (reported)
    description: as startup_slow, for each Monte Carlo sample
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      tsettle: {display: settling time (reported), unit: us, typical: {value: any}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
    conditions:
      corners: {enumerate: [mc]}
      iterations: {enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]}
      temperature: {enumerate: [-40, 27, 125]}
      ramp: {enumerate: [1m]}
      tstop: {enumerate: [1.2m]}

  startup_rest:
    display: start-up from rest, VDD held at 1.2 V (reported)
    description: release from rest, every node at 0 V, VDD at 1.2 V from the start (uic); the end state counts for R6
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      tsettle: {display: settling time (reported), unit: us, typical: {value: any}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
    conditions:
      corners: {enumerate: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      temperature: {enumerate: [-40, 27, 125]}
      vstart: {enumerate: [1.2]}

  startup_rest_mc:
    display: start-up from rest, Monte Carlo (reported)
    description: as startup_rest, for each Monte Carlo sample
    spec:
      vref: {display: VREF, unit: V, typical: {value: any}}
      tsettle: {display: settling time (reported), unit: us, typical: {value: any}}
    tool:
      ngspice:
        template: tb_bgr_core_tran.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, tsettle]
    conditions:
      corners: {enumerate: [mc]}
      iterations: {enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]}
      temperature: {enumerate: [-40, 27, 125]}
      vstart: {enumerate: [1.2]}

  psrr:
    display: PSRR at 100 Hz and output noise, every corner set
    description: ac and noise at an op seeded with the node voltages of a settled transient; a sample whose op VREF differs from the transient's by more than 0.1 mV is undecided
    spec:
      vref: {display: VREF (settled transient), unit: V, typical: {value: any}}
      psrr: {display: PSRR at 100 Hz, unit: dB, minimum: {value: 50}}
      op_gap: {display: VREF of the op minus the transient's, unit: V, typical: {value: any}}
      noise: {display: output noise 0.1 to 10 Hz, unit: V, typical: {value: any}}
    tool:
      ngspice:
        template: tb_bgr_core_ac.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, vref_op, op_gap, psrr, noise]
    conditions:
      corners: {enumerate: [mos_tt, mos_ss, mos_ff, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      temperature: {enumerate: [-40, 27, 125]}
      vdd: {enumerate: [1.08, 1.2]}
      frequency: {enumerate: [100], unit: Hz}

  psrr_mc:
    display: PSRR and output noise, Monte Carlo
    description: as psrr, for each Monte Carlo sample
    spec:
      vref: {display: VREF (settled transient), unit: V, typical: {value: any}}
      psrr: {display: PSRR at 100 Hz, unit: dB, minimum: {value: 50}}
      op_gap: {display: VREF of the op minus the transient's, unit: V, typical: {value: any}}
      noise: {display: output noise 0.1 to 10 Hz, unit: V, typical: {value: any}}
    tool:
      ngspice:
        template: tb_bgr_core_ac.sch
        format: ascii
        suffix: .data
        variables: [vref, idd, vref_op, op_gap, psrr, noise]
    conditions:
      corners: {enumerate: [mc]}
      iterations: {enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]}
      temperature: {enumerate: [-40, 27, 125]}
      vdd: {enumerate: [1.08, 1.2]}
      frequency: {enumerate: [100], unit: Hz}
  # No Monte Carlo form of the loop gain: its op deck holds two cores (the bench's x1 and the
  # opened copy, drawn in that order so that the transient and the op see the same sample), and
  # for some samples at 125 C that op did not converge even at gmin 2e-11, minutes per run; the
  # loop is printed only, and the design aim on phase margin is over the corner sets.
  loop:
    display: loop gain of the core (printed, gates nothing)
    description: Middlebrook double injection at the amplifier output vg, in a copy of the cell with its loop opened there (orvet.loopgain), at an op seeded from a settled transient
    spec:
      vref: {display: VREF (settled transient), unit: V, typical: {value: any}}
      op_gap: {display: VREF of the op minus the transient's, unit: V, typical: {value: any}}
      ugf: {display: unity-gain frequency, unit: Hz, typical: {value: any}}
      pm: {display: phase margin, unit: deg, typical: {value: any}}
      gm: {display: gain margin, unit: dB, typical: {value: any}}
    tool:
      ngspice:
        template: tb_bgr_core_loop.sch
        format: ascii
        suffix: .data
        variables: [vref, op_gap, ugf, pm, gm]
    conditions:
      corners: {enumerate: [mos_tt, mos_ss, mos_ff, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      temperature: {enumerate: [-40, 27, 125]}
orvet:
  corner_sets: corners
  monte_carlo: iterations
  # The working state of the core: settled VREF near 0.6 V and its current.  The core
  # drawn before the redesign had a second stable state at VREF 0.14-0.35 V with both npn
  # nearly off; a run outside these windows is a failed sample, never a figure.
  working_state:
    vref: [0.45, 0.75]
    idd: [5.0e-6, null]
  # The loop-gain bench opens the core's loop at the amplifier output in a copy of the
  # cell's netlist (orvet.loopgain): the gates of the mirror, the amplifier's tail and the
  # bias copy MP5 are its load side.
  loop_break: {net: vg, loads: [XMP1, XMP2, XMP3, XMPT, XMP5]}
  # The op check's difference may come out exactly 0; any other exact 0 is a failed run.
  may_be_zero: [op_gap]
  # The extracted view: every corner set each parameter declares (the two extremes of
  # cornerMOSlv, cornerHBT, cornerRES and cornerCAP beside mos_tt, at -40/27/125 C and the
  # TC sweep's temperatures), on the reduced extraction; no Monte Carlo.
  views:
    extracted:
      conditions: {corners: [mos_tt, mos_ss, mos_ff, mos_sf, mos_fs, hbt_bcs, hbt_wcs, res_bcs, res_wcs, cap_bcs, cap_wcs]}
      # the loop is opened at a named net of the schematic: no such net in the extracted netlist
      skip: [tc_mc, linereg_mc, startup_mc, startup_slow_mc, startup_rest_mc, psrr_mc, loop]
  results:
    vref: {row: R1, unit: V, parameter: [vref, tc_mc], variable: vref, at: {temperature: 27}}
    tc: {row: R2, unit: ppm/C, parameter: [tc, tc_mc], variable: tc, curve: vref}
    idd: {row: R3, unit: uA, parameter: [tc, linereg, tc_mc, linereg_mc], variable: idd}
    linereg: {row: R4, unit: mV/V, parameter: [linereg, linereg_mc], variable: linereg, curve: vref}
    psrr: {row: R5, unit: dB, parameter: [psrr, psrr_mc], variable: psrr, valid: {op_gap: [null, 1.0e-4]}, trace: psrr_curve.txt}
    tsettle:
      row: R6
      unit: us
      parameter: [startup, startup_mc]
      variable: tsettle
      trace: vref_trace.txt
      # a run of the harder starts that ends outside the working state fails R6
      state_from: [startup_slow, startup_rest, startup_slow_mc, startup_rest_mc]
    noise: {row: S1, unit: uVrms, parameter: [psrr, psrr_mc], variable: noise, valid: {op_gap: [null, 1.0e-4]}}
    spread: {row: S2, unit: mV, parameter: tc_mc, variable: vref, method: three_sigma, at: {temperature: 27}}
  # Every row of the specification, binding and stretch: the result above that measures
  # it, or the bench that is not built yet (those rows stand on the unmet list).
  rows:
    R1: {result: vref, note: "untrimmed VREF at 27 C (mos_tt and the Monte Carlo set); after trim not built"}
    R2: {result: tc}
    R3: {result: idd}
    R4: {result: linereg}
    R5: {result: psrr}
    R6: {result: tsettle}
    S1: {result: noise}
    S2: {result: spread}
    S3: {not_built: "area of bgr (bgr_core alone is reported by orvet signoff)"}
