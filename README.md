# Orvet

A verification kit for analog blocks on the open IHP SG13G2 kit, proved on its own
design: a sub-1V current-mode bandgap reference (block `bgr`; 0.600 V from 1.2 V).
CACE datasheets drive xschem test benches that ngspice 45 runs; when CACE cannot run
a datasheet, the same datasheet and benches run through plain batch ngspice and the
results say which path ran. One judge holds every figure against the specification
(the *Orvet specification* page) and prints one list of what is not yet met or built.

## Set-up on a fresh machine: two commands

```sh
make datasheet   # installs what is missing, characterises bgr_core, writes its datasheet
make test        # installs what is missing, runs every test and gate (what CI runs)
```

Both create the Python 3.11 environment `.venv` (numpy, scipy, pandas, pytest, jinja2,
pyyaml, matplotlib, klayout, cace==2.13.0) and the KLayout-PEX environment `.venv-kpex`
(Python 3.12, klayout-pex==0.6.12) when they are missing, and set `PDK=ihp-sg13g2`
(the machine default names another kit). They use the tools of this kind of machine where
they lie: ngspice 45, xschem, KLayout 0.30.8 and the kit in `$PDK_ROOT/ihp-sg13g2`.
`.ci/run` installs the Debian packages it calls (make, git, patch) when missing and runs
`make test`; it passes with an empty HOME.

Other targets: `make signoff` (layout, DRC, LVS, RC extraction), `make rawsweep` (the
independent sweep against the datasheet), `make unmet` (the unmet list from the last
results). `make mc500` and `make release` stop with "not built yet" (K6, K7).

## What is here

| path | what |
|---|---|
| `blocks/bgr/xschem/` | `bgr_core.sch`/`.sym` (the untrimmed core), `tb_bgr_core_tran.sch` (the bench) |
| `blocks/bgr/cace/bgr_core.yaml` | the CACE datasheet (format 5.2) of rows R1-R3 |
| `blocks/bgr/layout/bgr_core.py` | the layout, drawn whole with klayout.db and SG13_dev PCells |
| `blocks/bgr/sizing/bgr_core_sizing.py` | PTAT/CTAT weights recomputed from the book's equations |
| `blocks/bgr/docs/` | generated datasheet (`bgr_core_datasheet.md`, TC plot), layout picture |
| `blocks/bgr/built.yaml`, `met_rows.yaml` | what is declared built; rows once met (a miss fails CI) |
| `orvet/` | the kit: `spec`, `datasheet`, `run`, `netlist`, `judge`, `stats`, `report`, `rawsweep`, `signoff/{drc,lvs,pex,flow}`, `cli` |
| `tests/` | tests; `cases/` (inputs we wrote), `fixtures/` (from elsewhere), `faults/` (deliberate test bugs, applied to copies) |

## The core, `bgr_core`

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
  holds the drawn values within 8 % (ratio) and 3 % (R4) of the equations.

## How figures are measured, and why

VREF at each corner and temperature is a settled transient: VDD ramps 0 to 1.2 V in 10 us,
VREF and the supply current are averaged over 90-100 us (the raw sweep settles for 200 us and agrees). Neither `op` nor `dc temp` is
used: on this core a `dc temp` sweep from a 27 C `op` lands in the low-current state and
differs from the settled transients by up to about 0.42 V (measured by `orvet rawsweep`,
which runs both and reports the gap; run named under "Figures"). The TC is the box method of *CMOS Voltage
References*, Section 2.1.2, with VREF(27 C) as the nominal value.

The raw sweep (`orvet/rawsweep.py`) re-measures VREF, TC and current with its own decks
(34 temperatures per corner, gear integration), independent of CACE and of the bench, and
`tests/test_bgr_core_flow.py` requires agreement with the datasheet (tolerances that a
factor of 2, a reversed temperature axis or min-for-max cannot pass).

## Sign-off

* DRC: the kit's `run_drc.py`, full deck with the extra ("maximal") rules, without density
  and fill (those belong to a finished tile); the verdict is the `.lyrdb` item count.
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

The generated datasheet `blocks/bgr/docs/bgr_core_datasheet.md` gives every figure with the
command and commit of the run that made it, and the unmet list. CI prints the same table
and list at the end of `make test`. The figures below come from `make datasheet` at commit
9bcde21 (schematic view through CACE, extracted view through plain ngspice):

| row | figure | schematic | after RC extraction | limit |
|---|---|---|---|---|
| R1 (untrimmed, not the after-trim row) | VREF, 27 C, mos_tt | 0.603959 V | 0.604485 V | 0.600 V +-0.5 % after trim |
| R2 | worst box-method TC over mos_tt/ss/ff, -40..125 C (mos_ff) | 13.30 ppm/C | 12.44 ppm/C | <= 60 ppm/C |
| R3 | largest supply current over those runs (mos_ff, -40 C) | 13.43 uA | 13.41 uA | <= 20 uA |

Same run: the raw sweep gave TC 4.85 / 3.72 / 13.30 ppm/C at mos_tt / ss / ff and a
largest gap of 413.7 / 389.2 / 419.1 mV between `dc temp` and the settled transients;
sign-off gave 0 DRC items over 862 rules, an LVS match, and 1192 R and 4171 C after
extraction; the layout is 72.50 um x 100.05 um. The sizing figures in "The core" come from
`python blocks/bgr/sizing/bgr_core_sizing.py` at the same commit.
