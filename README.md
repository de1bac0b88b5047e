# Orvet

A verification kit for analog blocks on the open IHP SG13G2 kit, proved on its own
design: a sub-1V current-mode bandgap reference (block `bgr`, cell `bgr_core`; 0.600 V
from 1.2 V). CACE datasheets drive xschem test benches that ngspice 45 runs; when CACE
cannot run a datasheet, the same datasheet and benches run through plain batch ngspice
and the results say which path ran. Every limit is read from the CACE datasheet and held
by CACE's own rules; where CACE ran, its own verdict is printed beside Orvet's and a
disagreement fails. One judge holds every figure against the specification (the
*Orvet specification* page) and prints one list of what is not yet met or built.

## Prerequisites

What this kind of machine brings, and what the flow was run with:

| tool | version | used for |
|---|---|---|
| ngspice | 45 | every simulation |
| xschem | 3.4.7 | netlists of benches and cells |
| KLayout | 0.30.8 (and the `klayout` Python module) | layout, DRC, LVS |
| the IHP SG13G2 kit | as installed under `$PDK_ROOT/ihp-sg13g2` | models, PCells, DRC and LVS decks |
| Python | 3.11 (`python3.11`) | the kit's venv `.venv` (numpy, scipy, pandas, pytest, jinja2, pyyaml, matplotlib, klayout, cace==2.13.0) |
| Python | 3.12 (found through pyenv, 3.12.1 here) | KLayout-PEX's venv `.venv-kpex` (klayout-pex==0.6.12) |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2` (default `/opt/pdk`); `PDK` is set
to `ihp-sg13g2` by every command (the machine default names another kit). `PYTHON_EXE`
must name a Python that imports `klayout` (the kit's DRC and LVS scripts run under it).
`JOBS` (default: all cores) sets how many simulations run at a time, one thread each.

## Set-up on a fresh machine: two commands

```sh
make datasheet   # installs what is missing, characterises bgr_core, writes its datasheet
make test        # installs what is missing, runs every test and gate (what CI runs)
```

Both create `.venv` and `.venv-kpex` when they are missing. `make datasheet` writes its
datasheet under `build/bgr/docs/`; `make docs` then refreshes the committed copy in
`blocks/bgr/docs/`. `.ci/run` installs the Debian packages it calls (make, git, patch) when
missing and runs `make test`; it passes with an empty HOME.

Other targets: `make signoff` (layout, DRC, LVS and RC extraction), `make rawsweep` (the
independent sweep against the datasheet), `make judge` / `make unmet` (the verdicts and the
unmet list from the last results). `make mc500` and `make release` stop with "not built
yet" (K6, K7). Every target takes `BLOCK=<folder>` (default `blocks/bgr`).

Time and disk of `make datasheet`: given under "Figures" with the run behind them
(`build/` holds GDS, waveforms and extraction output, never committed).

## Where each step writes its log

| step | folder (under `build/<block>/`) | what to read |
|---|---|---|
| `orvet run` | `run/<view>/` | `run.log` (command, commit, path taken), `cace/cace.stdout` and CACE's `runs/RUN_*/summary.md`, or `ngspice/parameters/<p>/run_*/ngspice.stdout` |
| results | `results/<cell>_<view>.json` | the figures, limits, CACE's verdict, input hashes; a failed run leaves `"status": "failed"` there |
| `orvet rawsweep` | `rawsweep/<view>/` | `rawsweep.json`, `<corner>/rawsweep.out` |
| `orvet signoff` | `signoff/` | `signoff_report.txt`, `signoff.json`, `drc/`, `lvs/`, `pex/` (tool logs) |
| `orvet report` | `docs/` | the generated datasheet and its TC plot |

## What the ids mean

The ids are the specification's: **R** rows of the reference (binding rows gate CI once
met), **S** stretch rows (measured and printed, gate nothing), **K** items of the kit,
**T** trim and calibration, **L** layout sign-off, **F** planted faults, **G** the gm-C
neighbour, **V** hand-over views, **X** later items, and **C1** the 30-sample Monte Carlo
set of the acceptance rule. The unmet list names each id that is not built, or built and
not met, with its figure where there is one. What is built is declared in
`blocks/bgr/built.yaml` with its evidence; rows once met are in `blocks/bgr/met_rows.yaml`
with the conditions they were met at, and a miss at one of those fails CI (a miss at a
condition judged since, such as a new corner set or the Monte Carlo set, stands on the
unmet list).

## Running your own block

A block is a folder laid out as analog IP repositories lay one out, with a `block.yaml`
that declares it (see `orvet/block.py`):

```yaml
name: myblock
cell: my_cell
schematic: xschem/my_cell.sch
symbol: xschem/my_cell.sym
layout: layout/my_cell.py          # klayout -zz -rd out=DIR -r SCRIPT writes DIR/my_cell.gds
datasheet: cace/my_cell.yaml       # CACE 5.2
built: built.yaml
met: met_rows.yaml
specification: ../../specification.yaml
build: ../../build
```

Then `orvet run --block blocks/myblock`, `orvet signoff --block blocks/myblock`,
`orvet judge --block blocks/myblock`, `orvet report --block blocks/myblock` (or
`make datasheet BLOCK=blocks/myblock`). The kit (`orvet/`) names no block: a test greps it.

A CACE datasheet from elsewhere, written in CACE's own conventions (default paths, no
Orvet section, parameters for other tools, units as CACE writes them), runs as it is:
`orvet run path/to/cace/cell.yaml --out r.json`, then `orvet judge --results r.json` and
`orvet report --results r.json --out cell_datasheet.md`. It is judged on its own limits;
parameters of tools Orvet does not run are listed as "not run by Orvet (tool)"; outside
a git checkout the commit reads "commit unknown (not a git checkout)".
`tests/cases/foreign/rref_mirror` is such a datasheet, of a small block of our own.

## What is here

| path | what |
|---|---|
| `specification.yaml` | the specification as data (ids, rows, limits, condition sets), held to the page by `tests/test_spec.py` |
| `blocks/bgr/block.yaml` | the block declaration |
| `blocks/bgr/xschem/` | `bgr_core.sch`/`.sym` (the untrimmed core); benches `tb_bgr_core_tran.sch` (settled VREF, current, start-up), `tb_bgr_core_ac.sch` (PSRR, noise), `tb_bgr_core_loop.sch` (loop gain) |
| `blocks/bgr/cace/` | the CACE datasheet (format 5.2) of rows R1-R6, S1, S2 and its scripts `scripts/tc_box.py`, `scripts/line_reg.py` |
| `blocks/bgr/layout/bgr_core.py` | the layout, drawn whole with klayout.db and SG13_dev PCells |
| `blocks/bgr/sizing/bgr_core_sizing.py` | PTAT/CTAT weights recomputed from the book's equations |
| `blocks/bgr/docs/` | how the figures are measured (`methods.md`), the committed datasheet, TC plot, layout picture |
| `blocks/bgr/built.yaml`, `met_rows.yaml` | what is declared built; rows once met (a miss fails CI) |
| `orvet/` | the kit: `block`, `spec`, `datasheet`, `run`, `models` (the model library by corner-set name), `loopgain` (a cell's netlist with its loop opened, for a loop-gain bench), `netlist`, `provenance`, `judge`, `stats`, `report`, `rawsweep`, `signoff/{drc,lvs,pex,flow}`, `cli` |
| `tests/` | tests; `cases/` (inputs we wrote), `fixtures/` (from elsewhere), `faults/` (deliberate test bugs, applied to copies) |

## The core, `bgr_core`

The resistive-divided-VBE current-mode bandgap of *CMOS Voltage References*, Section 6.3.1
(Leung and Mok), redrawn so that its rows hold over corners, temperature and
Monte Carlo; `blocks/bgr/docs/design.md` gives each change, the reason and what it gave.
`VREF = (R4/R1)(VBE1 + (R1/R3) VT ln 16)`, `R1 = R1A + R1B = R2A + R2B`.

* Branch C (Q1) carries twice branch D's current (MP1/MC1 twice MP2/MC2, its divider two
  strings of branch D's in parallel): Q1 runs at 2 x 8 the current density of Q2, so every
  error that reaches VREF through R4/R3 falls by ln 8 / ln 16.
* npn13G2: Q1 32 instances of Nx=1, Q2 32 instances of Nx=8 (emitter area 1:8, the
  specification's ratio); the kit draws each instance's area with a 10 % sigma whatever its
  Nx, so the instance count averages it. Laid out common-centroid in a ring of dummies.
* PMOS mirror MP1-MP3 (16u x 8u per unit) cascoded by MC1-MC3, gates at vcas, held by
  MPX/MNX one PMOS VSG plus about 0.2 V below VDD and by a cmim to VDD: the mirror devices
  see the same VDS whatever VREF and VBE do.
* Every resistor is a series chain of identical straight rppd units (w=1u, l=38u):
  R1A/R1A2/R2A 18, R1B/R1B2/R2B 25, R3 7, R4 25, RZ 8; a tap of R2A (r2a_[4], 30/43 of nd)
  feeds the start-up. (A serpentine rppd extracts another `l` in the kit's LVS than the
  schematic's, so bends are not used.)
* The amplifier inputs sit at 25/43 of VBE1, so its PMOS input pair (16u x 8u) keeps
  headroom at 1.08 V (Section 6.2). Two stages: PMOS pair with NMOS mirror load (2u x 25u,
  strong inversion), NMOS common source (8u x 25u) with a PMOS load biased from a copy of
  the core current, Miller cap_cmim 42u x 42u with 8 rppd units in series (phase margin
  68 deg at -40 C by the loop bench's method).
* Start-up: a PMOS comparator weighs VREF against the R2A tap and pulls the mirror gate down
  while VREF/nd is below 30/43: the npn-off state has VREF/nd = 25/43, the working state at
  least 0.86. In the working state its output sits at VSS, so it takes no current from the
  loop at any temperature.
* `blocks/bgr/sizing/bgr_core_sizing.py` simulates dVBE/dT of one npn13G2 at Q1's per-unit
  PTAT bias and gives R1/R3 from the first-order condition; the drawn ratio (43:7) sits
  below it, set for the box method over -40..125 C and the centre of the Monte Carlo
  curves. Its analysis gives the offset gain (6.1), the predicted sigma of VREF from the
  kit's matching data per device group, the 5-bit trim step, the mirror's error over supply
  and temperature with and without the cascode, and the start-up's ratio margins.
  `tests/test_sizing.py` holds the drawn values to the equations with cases just past each
  tolerance, and the predicted sigma within a factor of 1.5 of a 30-seed Monte Carlo run.

## How figures are measured, and why

The block's own account is `blocks/bgr/docs/methods.md` (it is printed in the generated
datasheet). In short: every binding row at mos_tt and the two extremes of each corner
library (one at a time, the others typical), supply current, line regulation, PSRR and
start-up at -40, 27 and 125 C, and 30 fixed Monte Carlo seeds with process and mismatch
drawn together (`orvet/models.py` builds that model section from the kit's `*_stat` and
`*_mod_mismatch` files at run time; CI runs the first 5 seeds, `make datasheet` all 30).
VREF and the supply current come from settled transients, never `op` or `dc temp` (on
this core a `dc temp` sweep from a 27 C `op` lands in the low-current state; the raw
sweep measures that gap). PSRR and noise are taken at an `op` seeded with `.nodeset`
lines written from a settled transient and checked against it (within 0.1 mV, else the
sample is undecided): an AC source on the ramped supply would take its op at 0 V. Start-up
is judged on the 10 us ramp; a 1 ms ramp and a release from rest run beside it, and a run
of any start that ends outside the working state (VREF 0.45-0.75 V, at least 5 uA) fails
R6, named. A run that wrote no data, an unparsed field or a measurement of exactly 0 (what
ngspice's `meas` leaves after a stopped run) is a failed sample, never a figure.

The raw sweep (`orvet/rawsweep.py`) re-measures with its own decks and its own Monte Carlo
include, independent of CACE, of the benches and of `orvet/models.py`: VREF, TC and
current over 34 temperatures at mos_tt/ss/ff; at mos_tt, -40/27/125 C, line regulation,
start-up time, PSRR as a transient (a 10 mV, 100 Hz sine on VDD), 0.1-10 Hz noise at an op
it seeds itself; and the untrimmed VREF of Monte Carlo seeds 1-5.
`tests/test_bgr_core_flow.py` requires its agreement with the datasheet (PSRR within 1 dB;
each tolerance is one a factor of 2, a swapped sign or min-for-max cannot pass).

## Sign-off

* DRC: the kit's `run_drc.py`, full deck with the extra ("maximal") rules and the antenna
  rules (`--antenna`), without density and fill (those belong to a finished tile); the
  verdict is the `.lyrdb` item count, with every antenna category present.
* LVS: the kit's `run_lvs.py --run_mode=deep`; the verdict is the log line and the `.lvsdb`
  cross-reference, never the exit code. The block is checked as an instance inside a
  wrapper cell, because the kit matches a top cell's ports by name (a swap in the
  `.subckt` line passes a plain run); the port order is also compared with the symbol.
* RC extraction: KLayout-PEX 0.6.12 (2.5D, `--mode RC`) with the kit deck copied at run
  time and its two EmWind connect lines replaced (the npn emitter). kpex runs through
  `orvet/signoff/kpex_pruned.py`, which replaces kpex's capacitance distribution (each
  area clipped against the bisector of every other candidate node, computed three times:
  about an hour on this core, 85 million clips) by clips in order of distance that stop
  where no farther node can cut the cell, computed once (about 100 s, 0.6 million
  clips); `tests/test_kpex_pruned.py` holds its CSV and netlists byte-identical to
  unpatched kpex on two layouts of our own, and the entry refuses any other kpex version
  or source until that comparison is run again. The benches simulate a reduced netlist:
  kpex's own TICER (`--reduce ticer`, exact at DC), then every coupling capacitor below
  0.1 fF moved to ground at both ends (`tests/test_pex_reduced.py` holds its figures to
  the full netlist's); the supply nets keep their resistance. The bench netlists ask for
  ngspice's KLU solver (`.option klu`: 2.6 times as fast as the default Sparse 1.3 on the
  extracted core, and its op converges where Sparse's did not; the noise analysis, which
  ngspice 45 does not run with KLU, runs on Sparse there, at pivrel 0.5).
  The extraction leaves out
  diffusion and well resistance, the substrate (one ideal node, tied to VSS), the npn
  contact resistance and inductance. Every extracted device terminal must reach another
  device or a port (a floating npn emitter simulates without an error), and the device
  counts and sizes must equal the schematic's, in the full and the reduced netlist. The
  report prints what the extraction changes: the DC resistance from the ground pin to
  every device terminal on its net, and VREF of a settled transient (mos_tt, 27 C) on the
  schematic and on the extraction, with the shift. The same benches then run on the
  extracted core at every corner set; CACE 2.13.0 takes no supplied extracted netlist, so
  that view runs through plain ngspice and says so.

## Figures

The generated datasheet (committed copy `blocks/bgr/docs/bgr_core_datasheet.md`, with its
PSRR, start-up, Monte Carlo and TC plots) gives every figure with the command and commit of
the run that made it, every limit of the CACE datasheet with Orvet's verdict and CACE's,
the start-up table of every start, the loop-gain figures and the unmet list. CI prints the
same tables and list at the end of `make test` (from the 5-seed short form). The figures
below come from `taskset -c 0-5 make datasheet JOBS=6` then `make docs` in this checkout
(2026-12-18, while a 2-core test run shared the machine): 28 min wall (101 min of CPU),
`build/bgr` then held 197 MB. The schematic view ran through CACE at 457b635 (1204
simulations, 30 seeds, 12 min 54 s); the sign-off (239 s, of it 179 s in kpex) and the
extracted view (plain ngspice, 307 simulations at every corner set, 6 min) at 93beddf,
whose product files are those of 457b635. Both raw sweeps agreed with the datasheet.

Worst figure of each row and the condition that gave it; "corner sets" are the row's own
conditions and the four corner-library sets (MOS, HBT, resistor, capacitor extremes), at
-40, 27 and 125 C:

| row | limit | schematic, corner sets | schematic, Monte Carlo (30 seeds) | after RC extraction, corner sets | verdict (sch / ext) |
|---|---|---|---|---|---|
| R1 untrimmed VREF, 27 C (after trim not built) | 0.600 V +-0.5 % after trim | 0.608761 V (mos_tt) | 0.598186 .. 0.617117 V (seeds 7, 24) | 0.608775 V (mos_tt) | not built |
| R2 TC, box, -40..125 C | <= 60 ppm/C | 35.15 ppm/C (hbt_wcs) | 51.02 ppm/C (seed 13) | 34.17 ppm/C (hbt_wcs) | met / met |
| R3 supply current | <= 20 uA | 15.51 uA (res_bcs, -40 C, 1.32 V) | 15.12 uA | 15.50 uA (res_bcs, -40 C, 1.32 V) | met / met |
| R4 line regulation | <= 3 mV/V | 2.058 mV/V (mos_ss, -40 C) | 4.125 mV/V (seed 23, -40 C) | 2.025 mV/V (mos_ss, -40 C) | missed / met |
| R5 PSRR at 100 Hz | >= 50 dB | 50.06 dB (hbt_wcs, -40 C, 1.08 V) | 45.20 dB (seed 23, -40 C, 1.08 V) | 50.14 dB (hbt_wcs, -40 C, 1.08 V) | missed / met |
| R6 start-up, 10 us ramp | 50 us | 13.15 us (cap_wcs, 125 C) | 13.10 us | 13.02 us (cap_bcs, 125 C) | met / met |
| S1 noise 0.1-10 Hz | measured | - | 89.0 uV rms (seed 6, 125 C) | 88.9 uV rms (mos_ss, 125 C) | measured |
| S2 untrimmed 3-sigma spread | measured | - | 17.3 mV (2.85 % of the mean) | - | measured |

No run of any start (10 us ramp, 1 ms ramp, release from rest) at any corner set or seed
ended outside the working state, in either view. R4 and R5 miss only in the Monte Carlo set
(seed 23 at -40 C and 1.08 V); the extracted view runs no Monte Carlo. Loop gain (printed,
gates nothing): phase margin at least 62.8 deg (cap_bcs, -40 C). Sign-off: 0 DRC items over
893 rules, LVS match, 249.73 um x 180.16 um; after extraction VSS from the pin to the npn
emitters is 1.57-2.12 ohm and VREF moves by +0.014 mV (mos_tt, 27 C). The sizing figures in
"The core" come from `python blocks/bgr/sizing/bgr_core_sizing.py` at commit 9bcde21.
