# bgr_core: the redesign

What was changed in the core, why, and what each step gave.  The sizing script
(`blocks/bgr/sizing/bgr_core_sizing.py`) holds the equations and the analysis; the
datasheet (`bgr_core_datasheet.md`, written by `orvet report`) holds the judged figures
with the runs that made them.  Documents are cited by title and section: *CMOS Voltage
References* (the design textbook), the *Orvet specification*, the *Recipes* page.

## What the old core did

The core drawn before (commit 8a17cbb) was the resistive-divided-VBE bandgap of *CMOS
Voltage References*, Section 6.3.1: a plain PMOS mirror MP1-MP3, Q1 (one npn13G2) and
Q2 (eight) at equal currents, dividers at 0.4 VBE, a two-stage amplifier with a 4 um x 2 um
input pair and 1 um x 4 um NMOS loads, and a start-up that let go when VREF passed an
NMOS threshold.  `make datasheet` at 099da39/fde94e0 (the datasheet of that commit) gave:
R2 30.2 ppm/C at the corner sets but 222 ppm/C in the Monte Carlo set; R4 14.1 mV/V;
R5 31.6 dB; 16 of 30 samples stuck in a second state on the 1 ms ramp; untrimmed 3-sigma
of VREF 90 mV (15 %); noise 0.1-10 Hz about 500 uV rms.

The reasons, measured then: the amplifier's input offset reached VREF multiplied by about
13 ((R4/R3)(R1/R1B), Equation 6.11), and the input pair and its 4 um2 loads set most of the
spread; the mirror's output drain sat at VREF while the others sat at VBE, so the output
current moved with supply and temperature through channel-length modulation (Section 6.3.1
names it); one npn13G2 instance on the Q1 side carries the kit's 10 % per-instance area
draw alone; the start-up released inside the region where the weak state lives.

## What the new core does

`bgr_core_sizing.py` prints every figure below (`python blocks/bgr/sizing/bgr_core_sizing.py --mc 30`).

1. **Branch ratio p = 2.**  Branch C (Q1, divider as two strings in parallel, MP1/MC1 drawn
   twice MP2/MC2) carries twice branch D's current, so Q1 runs at 2 x 8 the current density
   of Q2: dVBE = VT ln 16 instead of VT ln 8.  Equation 6.10 becomes
   VREF = (R4/R1)(VBE1 + (R1/R3) VT ln 16).  Every error that reaches VREF through
   R4/R3 (amplifier offset, npn area, divider ratio) falls by ln 8 / ln 16 = 0.75, for one
   more branch current (Section 6.3.2 reaches the same end with a larger emitter ratio,
   which the specification fixes at 1:8).
2. **More npn instances.**  32 instances a side: Q1 32 x Nx=1, Q2 32 x Nx=8 (emitter area
   1:8).  The kit draws each instance's area with a 10 % sigma whatever its Nx (the
   *Recipes* page), so only the instance count averages it; Nx=8 on the Q2 side keeps the
   instance count, and the simulation time, at 64 instead of 288.
3. **Cascoded mirror.**  MC1-MC3 between the mirror and the branches, gates at vcas, which
   MPX/MNX hold one PMOS VSG plus about 0.2 V below VDD (a VDD-referenced bias, so the
   mirror devices see the same VDS whatever VDD, VREF and VBE do), with CV (cmim 10 x 10 um)
   from vcas to VDD: without it vcas, a high-impedance node shared by the three cascodes,
   rang with the core at -40 C.  The analysis's mirror error (output against branch D,
   mos_tt): 0.21 %/V over supply and 0.18 % over -40..125 C cascoded, against 0.54 %/V and
   0.60 % plain.
4. **Larger amplifier.**  Input pair 16 um x 8 um (4 fingers), NMOS loads 2 um x 25 um
   (strong inversion, gm/Id about 12 against the pair's 21, so the loads' offset is referred
   at half), second stage MN2 8 um x 25 um with MP4 at twice MP6's current; dividers at
   R2B/R2 = 25/43 = 0.58 (Equation 6.12 allows up to about 0.6 at 1.08 V and -40 C), which
   with p = 2 gives an offset gain of 6.1 instead of about 13.
5. **Resistors.**  Straight rppd units w=1u l=38u (about 9.9 kohm, 4 times the area of the
   old 0.5u x 19u unit at the same value): the kit's rppd mismatch falls with the square
   root of the area (a 60-seed check: 0.78 % between two 0.5 x 19 um units, 0.19 % between
   two 2 x 76 um units).
6. **Compensation.**  CC 42 x 42 um with RZ 8 units (about 79 kohm, above 1/gm of MN2, so
   the zero sits in the left half plane).  With the mirror's 4 pF of gate on vg the loop
   (Middlebrook at vg, the loop bench's method) had 15-25 deg of phase margin at CC 30 um
   and MN2/MP4 4 um; twice the second-stage current and CC 42 um give 68 deg at -40 C and
   77 deg at 27 C (mos_tt, ss and ff alike).
7. **Start-up.**  A PMOS comparator (MSA on VREF, MSB on the tap r2a_[4] of R2A, 30/43 of
   nd; tail MSL always on; NMOS load MSD/MSM 2:1 so that equal inputs, as at power-up with
   every node at 0 V, read "start") drives MS2, which pulls vg down.  It compares ratios, not
   a threshold voltage: with the npn off the core is a resistor network with VREF/nd =
   R4/R2 = 0.58, in the working state VREF/nd = VREF/VBE1 >= 0.86 (-40 C); the tap sits at
   0.70, 1.20 times the one and 1/1.24 of the other.  In the working state ns sits at VSS, so
   MS2 is off at every temperature (the first comparator drove MS2 from the NMOS pair's
   drain, which could not fall below the tail node: MS2 leaked at 125 C and VREF rose by up
   to 30 mV in some samples).  MS2 is weak (0.3 um x 16 um) so that a dip of VREF while the
   loop settles does not restart the core: with a strong MS2 the start-up and the loop made
   a relaxation oscillator at -40 C.

## The steps and what they gave

Each line is one design step, tried with a throw-away simulation harness (plain ngspice
decks of the core with the project's model library, not kept in the repository): 30 Monte
Carlo seeds (section `mc`) at -40, 27 and 125 C, VDD 1.2 V, 10 us ramp; "TC" is the box
over those three temperatures, the datasheet's own figures use 5 or 8.

| step | sigma of VREF | worst TC, 30 seeds | what else |
|---|---|---|---|
| old core | 30 mV | 222 ppm/C (datasheet) | 16 of 30 stuck on the 1 ms ramp |
| cascoded mirror, 8+64 npn, old amplifier | 23.6 mV | 198 ppm/C | line regulation -2.1..+1.8 mV/V |
| + amplifier 16x8 pair, 4x25 loads, CC 30 um | 9.6 mV | 1541 ppm/C | start-up MS2 leaking at 125 C |
| + ratio comparator start-up, CV on vcas | 10.1 mV | 90 ppm/C | no sample stuck in any start |
| + p = 2 (dVBE = VT ln 16) | 7.1 mV | 88 ppm/C | |
| + 16+128 npn | 6.1 mV | 74 ppm/C | |
| + rppd units 1u x 38u | 5.5 mV | 64 ppm/C | |
| + npn count for the centre of the Monte Carlo curves (12+96) | 5.5 mV | 49 ppm/C | -40 C settling ringing: RZ 8 units |
| Q2 as Nx=8 instances (20+20) for simulation time | 5.8 mV | 52-72 ppm/C | depends on the draw order |
| 32+32 instances | 5.8 mV | 35 ppm/C | phase margin 15-25 deg found by the loop bench |
| + MN2/MP4 x2, CC 42 um (the drawn core) | 5.8 mV | 51 ppm/C | settles in 12.4 us, no ringing |

The worst TC of 30 samples moves by several ppm/C between draws of the same design (a
change of instance count or order changes every draw): its spread, not its centre, is
what the mismatch sets.  The analysis predicts sigma(VREF) = 4.5 mV from mismatch alone
(amplifier 3.1, npn 2.5, mirror 1.8, resistors 0.9 mV); the Monte Carlo runs, process and
mismatch together, gave 5.8 mV (tests/test_sizing.py holds the two within a factor of 1.5).

## Where the redesign stands

`taskset -c 0-5 make datasheet JOBS=6` (2026-12-18): the schematic view through CACE at
457b635 (1204 simulations: every corner set, -40/27/125 C, 30 Monte Carlo seeds, three
starts), the sign-off and the extracted view (every corner set on the reduced RC extraction,
307 simulations) at 93beddf, whose product files are 457b635's; judged by `orvet judge`
(worst figure and where; the old core's in brackets, from the datasheet of 099da39):

| row / aim | schematic | after RC extraction (corner sets) | limit or aim | verdict (sch / ext) |
|---|---|---|---|---|
| R2 TC | 51.0 ppm/C (Monte Carlo seed 13); 35.2 ppm/C over the corner sets (hbt_wcs) [222.4] | 34.2 ppm/C (hbt_wcs) | <= 60 ppm/C | met / met |
| R3 supply current | 15.51 uA (res_bcs, -40 C, 1.32 V) [14.91] | 15.50 uA (res_bcs, -40 C, 1.32 V) | <= 20 uA | met / met |
| R4 line regulation | 4.13 mV/V (seed 23, -40 C); 2.06 mV/V over the corner sets (mos_ss, -40 C) [15.41] | 2.03 mV/V (mos_ss, -40 C) | <= 3 mV/V | missed / met |
| R5 PSRR 100 Hz | 45.2 dB (seed 23, -40 C, 1.08 V); 50.06 dB over the corner sets (hbt_wcs, -40 C, 1.08 V) [30.18] | 50.14 dB (hbt_wcs, -40 C, 1.08 V) | >= 50 dB | missed / met |
| R6 start-up | 13.1 us (cap_wcs, 125 C) [10.70 us, 59 failed] | 13.0 us (cap_bcs, 125 C) | 50 us | met / met, 0 failed samples in any start |
| S1 noise 0.1-10 Hz | 89.0 uV rms (seed 6, 125 C) [508.9] | 88.9 uV rms (mos_ss, 125 C) | measured | - |
| S2 3-sigma | 17.3 mV = 2.85 % [90.0 mV] | - | measured | - |
| aims | line regulation 1.5 mV/V missed (2.03 after extraction); PSRR 60 dB missed; no second state met (all starts, both views); 3-sigma 4 % met; noise 150 uV met; current 15 uA missed (15.51); TC 30 ppm/C at the corner sets missed (35.2, hbt_wcs); phase margin 45 deg met (62.8 deg, cap_bcs, -40 C) | | | |

The layout (`layout/README.md`): 249.73 um x 180.16 um, DRC 0 items on the full deck with
the antenna rules, LVS match. Its ground is a Metal2 plane from the npn emitters, the
resistor ends and the NMOS rail to the VSS pin (with Metal3 over the npn array): VSS from the
pin to the emitters 1.57-2.12 ohm in the full extraction, where the router's single-cut via
stacks and 0.3 um Metal4 track had given 135-139 ohm; VREF after extraction moves by
+0.014 mV at mos_tt, 27 C (it moved by +1.185 mV before the plane, 0.76 mV of it the drop on
VSS). The extraction runs through `orvet/signoff/kpex_pruned.py` (179 s in kpex in that run,
where unpatched kpex would clip 110 million times against 0.6 million); the benches simulate
kpex's TICER reduction with couplings below 0.1 fF moved to ground (1106 nodes, 1901 R and
3830 C from 5155 nodes, 8211 R and 17750 C), solved with ngspice's KLU.

Not done, and why:
* R4 and R5 miss in the Monte Carlo set at -40 C, 1.08 V (seed 23): the corner sets hold
  them with little margin at -40 C and 1.08 V (R5 by 0.06 dB at schematic level, 0.14 dB
  after extraction), where VBE1 is highest and the cascodes and mirror devices share the
  least headroom; the next step is the vcas margin at -40 C (MPX/MNX) and the amplifier's
  supply rejection, analysed per device at that corner.
* The extracted view runs no Monte Carlo (the judge holds its rows over the corner sets).
* The dummy npn units are drawn without their emitter window (so neither LVS deck sees
  them); drawing them whole needs 50 dummy instances in the schematic.
