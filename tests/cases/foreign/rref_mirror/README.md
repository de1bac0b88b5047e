# rref_mirror: a foreign-convention CACE test block

A small IHP SG13G2 block with a CACE datasheet written the way CACE 2.13.0 itself
expects one (datasheet format 5.2, CACE's default folder layout), not the way Orvet
writes its own datasheets. Orvet runs it unmodified, on its CACE path and on its
plain batch-ngspice path, and judges it from the limits written here.

## The block

`xschem/rref_mirror.sch`, symbol `xschem/rref_mirror.sym`, pins `VDD VBIAS IOUT VSS`.
Kit devices only, no ideal element:

| device | kit cell | size | role |
|---|---|---|---|
| R1 | `rppd` | w=1u l=40u (about 10.4 kohm at res_typ) | reference resistor, VDD to VBIAS |
| M1 | `sg13_lv_nmos` | w=4u l=2u m=1 | diode-connected, sets VBIAS |
| M2 | `sg13_lv_nmos` | w=4u l=2u m=2 | mirror output, sinks twice the reference current into IOUT |

At VDD = 1.2 V, mos_tt, 27 C: Iref about 55 uA, VBIAS 0.624 V, IOUT 111 uA with IOUT
held at 0.6 V. The cell name is no xschem library device name, so xschem cannot pick
up a library symbol in its place.

## Folder layout (CACE's defaults)

```
cace/rref_mirror.yaml          the datasheet
cace/templates/*.sch           the benches (CACE's default templates folder: no `templates` key)
xschem/rref_mirror.sch, .sym   the DUT
```

`paths` holds only what CACE 2.13.0 has no default for: `root: ..` (CACE changes into
the datasheet's folder joined with `root`), `schematic: xschem`, `netlist: netlist`
(CACE writes the captured DUT netlist to `netlist/schematic/rref_mirror.spice` and
fails without this key) and `layout: gds` (read by the klayout_drc parameter). CACE's
own defaults cover `templates` (`cace/templates`), `scripts` and `runs` (`runs`).
A run writes `runs/` and `netlist/` here; `.gitignore` keeps them out of git.
There is no project `xschem/xschemrc`: CACE warns about that and uses the kit's.

## Parameters

| parameter | bench | what it measures | conditions | spec |
|---|---|---|---|---|
| `iout` | `tb_rref_mirror_op.sch` (op) | current sunk into IOUT with IOUT held at 0.6 V, written in A | corner mos_tt/ss/ff x temperature minimum/typical/maximum (-40, 27, 125 °C) | `iout`, unit uA: minimum 80, typical any, maximum 145 |
| `vbias` | `tb_rref_mirror_op.sch` (op) | VBIAS, written in V | corner mos_tt/ss/ff x temperature -40, 0, 27, 85, 125 °C | `vbias`, unit mV (set on the parameter, not the spec entry): minimum 520, maximum 760 with `calculation: maximum`, `limit: below`, `fail: true` written out |
| `rout` | `tb_rref_mirror_rout.sch` (dc sweep) | 0.6 V / (I(IOUT=1.0 V) - I(IOUT=0.4 V)), written in ohms | corner mos_tt/ss/ff x vdd 1.08, 1.2, 1.32 V (temperature from default_conditions, 27) | `rout`, unit kΩ: minimum 30 |
| `klayout_drc` | none | DRC items on `gds/rref_mirror.gds` from the kit's KLayout deck | none | `drc_errors`: maximum 0 |

Both benches write SI values (A, V, ohm) on one line of
`CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data`; CACE multiplies each limit by its
unit's prefix (80 uA is 80e-6, 760 mV is 0.76, 30 kΩ is 30e3) before comparing.

Range of the values CACE 2.13.0 got (run listed below), against the limits:

| result | lowest | highest | limits |
|---|---|---|---|
| iout | 95.571 uA (mos_ss, 125 °C) | 124.430 uA (mos_ff, -40 °C) | 80 to 145 uA |
| vbias | 565.664 mV (mos_ff, -40 °C) | 690.039 mV (mos_ss, 125 °C) | 520 to 760 mV |
| rout | 54.982 kΩ (mos_ff, 1.32 V) | 79.154 kΩ (mos_ss, 1.08 V) | at least 30 kΩ |

## CACE conventions this datasheet exercises

- no tool-specific section of Orvet's; `paths` without `templates` or `runs`;
- limits with an SI-prefixed `unit` (uA, mV, kΩ), the unit on the spec entry
  (`iout`, `rout`) and on the parameter (`vbias`, CACE's fallback);
- `typical: {value: any}`, and a maximum with `fail`, `calculation` and `limit` written out;
- temperature with unit `"°C"`, swept as an `enumerate` list and as
  `minimum`/`typical`/`maximum` (CACE runs those three values);
- a corner condition over cornerMOSlv.lib sections (`mos_tt`, `mos_ss`, `mos_ff`);
- a condition set only in the bench, with its default: `CACE\{vout=0.6\}`;
- a condition left to `default_conditions` (temperature in `rout`, vdd in `iout`/`vbias`);
- `variables` with `null` for an ignored column (two parameters read one bench);
- bench placeholders `CACE\{corner\}`, `CACE\{temperature\}`, `CACE\{vdd\}`,
  `CACE\{DUT_path\}`, `CACE\{simpath\}`, `CACE\{filename\}`, `CACE\{N\}`; the DUT symbol
  in the bench, which CACE copies beside each run as a primitive and pulls in by `.include`;
  `set num_threads=1` in every `.control` block; `.spiceinit` copied from the kit by CACE;
- a parameter for a tool other than ngspice (`klayout_drc`), skipped by CACE on a
  schematic run.

## Running it with CACE 2.13.0

From a copy of this folder (outside a git checkout), with `PDK_ROOT=/opt/pdk`,
`PDK=ihp-sg13g2` and a scratch `HOME` holding `.xschem`:

```
cd rref_mirror
python -m cace cace/rref_mirror.yaml -s schematic -j 2 --no-plot --no-progress-bar
```

This ran (CACE 2.13.0, ngspice 45, xschem 3.4.7) with exit code 0 in about 4 s wall
time: 33 simulations, `iout`, `vbias`, `rout` Pass, `klayout_drc` Skip.

- `-s schematic` is needed: CACE's default `-s best` turns into `rcx` because `paths`
  has `layout`, looks for `gds/rref_mirror.gds`, finds none and stops with exit code 1
  before any parameter runs; `-s layout` does the same.
- `--parameter iout vbias rout` (or `--skip-parameter klayout_drc`) runs the ngspice
  parameters alone, exit code 0.

Where CACE's verdict is read after a run (`runs/RUN_<date>_<time>/`):

- `summary.md`: one table row per spec result (`iout`, `vbias`, `rout`, `drc_errors`)
  with limits, the min/median/max values (scaled back to the unit) and a Status cell:
  `Pass ✅`, `Fail ❌`, `Error ❗`, `Skip 🟧`, `Unknown ❓` or `Cancel 🟧`. Empty cells
  hold U+200B. A row reads `Skip 🟧` both for a parameter CACE skipped and for one it
  was never asked to run. There is one status per result, not per minimum/typical/maximum.
- `parameters/<name>/run_<n>/conditions.yaml` and `<bench>_<n>.data`: the conditions
  and raw values of each simulation (`simulation_summary.csv` rounds to 3 digits).
- the console lines `Completed <display>: Pass ✅` (not written to `flow.log`).
- the exit code: 0 pass, 1 error, 2 spec failure, 3 unknown, 4 cancelled.

Behaviour seen with CACE 2.13.0 that a reader of its verdict has to allow for:

- A datasheet CACE cannot load (for example without `paths`) exits 0, with no run
  folder and no `summary.md`.
- A result of exactly 0 that fails its limit does not fail the parameter: with the
  bench changed to write iout = 0, CACE exited 0 and printed `Completed Output current:
  Pass ✅`, while the `summary.md` row said `Fail ❌` (CACE skips the failure check
  when the computed value is falsy).
- `klayout_drc` on a schematic run: `Skip 🟧`, no effect on the exit code. Run through
  CACE's Python API with netlist source `layout`: no GDS gives a TypeError traceback and
  `Error ❗`; `klayout` missing from `PATH` gives FileNotFoundError and `Error ❗`; a GDS
  holding only an empty `rref_mirror` cell gives 0 items and `Pass ✅`.
