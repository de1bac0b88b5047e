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

The core on main is the one signed off before its redesign. The redesign (cascoded mirror,
branch C at twice branch D's current, 32 + 32 npn instances, larger amplifier, ratio
start-up) is on branch `issue7-redesign`, with its analysis, layout and record of steps in
`blocks/bgr/docs/design.md` there; it stays off main until its RC extraction and extracted
view fit CI's hour (the extraction of its layout did not finish within 1800 s).

The resistive-divided-VBE current-mode bandgap of *CMOS Voltage References*, Section 6.3.1
(Leung and Mok): `VREF = (R4/R1)(VBE1 + (R1/R3) VT ln 8)`, `R1 = R1A + R1B`.

* npn13G2: Q1 alone at node C, Q2..Q9 (8 separate Nx=1 units) behind R3 at node D;
  laid out as a 3x3 array with Q1 in the centre.
* Every resistor is a series chain of identical straight rppd units (w=0.5u, l=19u):
  R1A/R2A 21, R1B/R2B 14, R3 5, R4 20, RZ 2. Ratios are integers. (A serpentine rppd
  extracts another `l` in the kit's LVS than the schematic's, so bends are not used.)
* The amplifier inputs sit at 0.4 VBE (R1B/R1), so its PMOS input pair keeps headroom at
  1.08 V (Section 6.2). Two stages: PMOS pair with NMOS mirror load, NMOS common source,
  Miller cap_cmim (15u x 15u) with a series rppd; the second stage's load is biased by a
  PMOS-NMOS chain from the mirror gate.
* Start-up: a weak PMOS pull-up and an NMOS whose gate is VREF; while VREF is low (off, or
  the low-current state in which both npn are nearly off, about 0.2 V) it pulls the mirror
  gate down. Why VREF and not the bias current: in a design-time transient (a 1.32 to
  1.08 V supply step in 1 us, mos_tt, 27 C; a scratch deck, not one of the committed
  benches) a start-up that sensed the bias current left the core in the low-current
  state (VREF 0.17 V); sensing VREF, the same step recovered to 0.6048 V.
* `blocks/bgr/sizing/bgr_core_sizing.py` simulates dVBE/dT of one npn13G2 under the core's
  PTAT bias (-1.31 mV/K) and gives R1/R3 = 7.32 from the first-order condition; the core
  has 7.00 (35:5 units), tuned for the box method over -40..125 C. `tests/test_sizing.py`
  holds the drawn values within 8 % (ratio) and 3 % (R4) of the equations, the branch
  currents within their ranges and the divider at 0.4 VBE, with cases just past each side.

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
  time and its two EmWind connect lines replaced (the npn emitter). It leaves out
  diffusion and well resistance, the substrate (one ideal node, tied to VSS), the npn
  contact resistance and inductance. Every extracted device terminal must reach another
  device or a port (a floating npn emitter simulates without an error), and the device
  counts and sizes must equal the schematic's. The same benches then run on the extracted
  core; CACE 2.13.0 takes no supplied extracted netlist, so that view runs through plain
  ngspice and says so.

## Figures

The generated datasheet (committed copy `blocks/bgr/docs/bgr_core_datasheet.md`, with its
PSRR, start-up, Monte Carlo and TC plots) gives every figure with the command and commit of
the run that made it, every limit of the CACE datasheet with Orvet's verdict and CACE's,
the start-up table of every start, the loop-gain figures and the unmet list. CI prints the
same tables and list at the end of `make test` (from the 5-seed short form). The figures
below come from `make datasheet JOBS=6` then `make docs` in this checkout (`taskset -c 2-7`,
while a 2-core CI run shared the machine): 15 min 35 s wall (58 min of CPU), `build/bgr`
then held 139 MB (the 30-seed CACE run folders). The schematic view ran through CACE at
099da39 (1294 simulations, 30 seeds); the extracted view through plain ngspice at fde94e0
(a test-only commit made while the flow ran; 97 simulations at mos_tt/ss/ff).

Worst figure of each row and the condition that gave it (corner sets, and the Monte
Carlo set apart); "failed" counts samples that are no figure (a run outside the working
state, or a stopped simulation):

| row | limit | schematic, corner sets | schematic, Monte Carlo (30 seeds) | after RC extraction | verdict (sch / ext) |
|---|---|---|---|---|---|
| R1 untrimmed VREF, 27 C (after trim not built) | 0.600 V +-0.5 % after trim | 0.603959 V (mos_tt) | 0.5275 .. 0.6444 V | 0.604485 V (mos_tt) | not built |
| R2 TC, box, -40..125 C | <= 60 ppm/C | 30.16 ppm/C (hbt_wcs) | 222.4 ppm/C (seed 3), 1 failed | 12.44 ppm/C (mos_ff) | missed / met |
| R3 supply current | <= 20 uA | 14.91 uA (res_bcs, -40 C, 1.32 V) | 14.58 uA (seed 27), 5 failed | 13.66 uA (mos_ff, -40 C, 1.32 V) | missed / met |
| R4 line regulation | <= 3 mV/V | 14.12 mV/V (res_bcs, -40 C) | 15.41 mV/V (seed 27, -40 C) | 12.89 mV/V (mos_ff, -40 C) | missed / missed |
| R5 PSRR at 100 Hz | >= 50 dB | 31.63 dB (res_bcs, -40 C, 1.08 V) | 30.18 dB (seed 27, -40 C, 1.08 V) | 32.88 dB (mos_ff, -40 C, 1.08 V) | missed / missed |
| R6 start-up, 10 us ramp | 50 us | 10.56 us (cap_wcs, 125 C) | 10.70 us (seed 10, 125 C); 59 failed | 10.46 us (mos_ss, 125 C) | missed / met |
| S1 noise 0.1-10 Hz | measured | 497.4 uV rms (mos_ss, 125 C) | 508.9 uV rms (seed 20, 125 C) | 497.8 uV rms | undecided (failed samples) / measured |
| S2 untrimmed 3-sigma spread | measured | - | 90.0 mV (mean 594.0 mV, sigma 30.0 mV, n = 30) | - | measured |

Dead samples (Monte Carlo seeds with a run ending outside the working state, of 30): 10 us
ramp 1 (seed 20 at -40 C), 1 ms ramp 16 (37 runs outside the working state, and 6 runs that
ngspice stopped with "timestep too small" on the npn13G2 self-heating node), release from
rest 15; no corner run of any start is dead. PSRR is above 50 dB only at 27 C and VDD
1.2 V; the second stable state sits at VREF 0.14-0.35 V. Loop gain (printed, gates
nothing): phase margin at least 70.4 deg, gain margin at least 37.1 dB, unity-gain
frequency 0.63 to 1.71 MHz over the corner sets and seeds. Same run: the raw sweep agreed
with both views (PSRR as a 100 Hz transient 42.67 / 58.32 / 47.38 dB at -40 / 27 / 125 C,
mos_tt); sign-off gave 0 DRC items over 893 rules, an LVS match; the layout is 72.50 um x
100.05 um. The sizing figures in "The core" come from
`python blocks/bgr/sizing/bgr_core_sizing.py` at commit 9bcde21.
