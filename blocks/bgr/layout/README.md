# bgr_core layout

`bgr_core.py` draws the whole cell `bgr_core` with KLayout's Python API and
the kit's `SG13_dev` PCells. It writes GDS only to the folder given on the
command line, never into the repository.

## Run

```sh
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2   # your kit location
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
klayout -zz -rd out=build/layout/gds -r blocks/bgr/layout/bgr_core.py
#   -> build/layout/gds/bgr_core.gds  (about 6 s)
klayout -zz -rd out=build/layout/gds -rd png=blocks/bgr/docs/bgr_core_layout.png \
        -r blocks/bgr/layout/bgr_core.py
#   also writes the picture (kit layer colours, marker layers hidden)
```

If `out` is not given, the script stops with an error. It also stops with an
error if a PCell does not load (for example when `KLAYOUT_PATH` is not set) or
if the router cannot find a free column for a terminal. The GDS is written
without timestamps, so two runs give the same bytes.

Checks as they were run on this layout while it was drawn (KLayout 0.30.8; the
run times below are from those runs). `make signoff` runs the same checks through
the gates, the DRC now with the antenna rules in the same run (`--antenna`); the
figures of its last run are in the top README under "Figures".

```sh
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
  --path=build/layout/gds/bgr_core.gds --topcell=bgr_core \
  --run_dir=build/layout/drc --run_mode=deep --no_density --antenna
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
  --layout=build/layout/gds/bgr_core.gds --netlist=<schematic CDL> \
  --topcell=bgr_core --run_dir=build/layout/lvs --run_mode=deep
```

* DRC, full deck (main plus `sg13g2_maximal`, density left out because this is a block):
  0 items in the `.lyrdb` (862 rule categories); about 43 s, without `--antenna`.
  The antenna deck (`--antenna_only`) also gave 0 items, in about 6 s. With `--antenna`
  in one run (as the gate runs it): 0 items over 893 rule categories, 31 of them
  antenna rules, about 21 s (a later run on a less loaded machine).
* LVS: "Congratulations! Netlists match." against the xschem LVS netlist of
  `blocks/bgr/xschem/bgr_core.sch` as committed in c52c1f7. That netlist has
  97 rppd units, 17 MOS, 9 npn and 1 cmim. The same verdict came against a CDL
  written from the design SPICE with every rppd as series units. Each run took
  about 10 to 15 s.
* Size: 72.50 um x 100.05 um.

## What it draws

From bottom to top:

* **Resistor block**: all seven resistors as straight `rppd` units
  (w=0.5u, l=19u, b=0). Each resistor is one PCell with `NumberOfSegments` =
  b+1 and `SegmentConnection=Serial`, at a unit pitch of 1.35 um. That pitch is
  the smallest that keeps the SalBlock space rule (Sal.b, 0.42 um); at
  1.1 um the deck reported Sal.b, EXTB.b, EXTB.c and pSD.b errors.
  Top row: R1A (21 units), R2A (21), R3 (5), mirrored so that R1A and R2A
  start at the top. Bottom row: R1B (14), R2B (14), R4 (20), RZ (2).
  The matched pairs R1A/R2A and R1B/R2B lie side by side. The top row is
  shifted by half a pitch. The block has a p+ guard ring (Activ + Cont +
  Metal1 + pSD, VSS). The VSS ends of R1B, R2B and R4 go straight down onto
  that ring on Metal1.
* **npn array**: 3 x 3 `npn13G2` (Nx=1, le=0.9u, we=0.07u) at 7.5 um pitch,
  with Q1 (net nc) in the centre and Q2..Q9 (net ne2) around it. Each unit's
  collector and base are joined on Metal1 east of the emitter. The emitters
  (Metal2 in the PCell) are tied along each row by a Metal2 strap that lands
  with Via1 on the p+ guard ring (VSS) around the array.
  The ring therefore carries the emitter current. Deleting the ring also
  disconnects the emitters.
* **NMOS row** (MN5, MN6, MNA, MNB, MN2, MS3, MS2) above a Metal1 VSS rail
  over a contacted p+ tap. It is level with the top of the npn array.
* **cmim** 15 x 15 um under the NMOS row. The bottom plate (Metal5, net xc) is
  brought out north. The top plate (TopMetal1, net vg) is brought out east to
  a TopVia1 on a Metal5 island. Both go down to Metal3 through Via4 and Via3.
* **Track band**: one horizontal Metal4 track per net (16 nets).
* **PMOS rows** sharing one Metal1 VDD rail over a contacted n+ tap, all in
  one NWell. Below the rail: the mirrors MP1, MP2, MP3 side by side. Above it:
  MP5, MP6, MP4, MPT, MS1. MPA/MPB sit in their own n+ guard ring (VDD)
  inside NWell, with their sources on a common tail bar.

Each MOS keeps the PCell untouched and adds some shapes around it:

* a GatPoly strap joining the gate fingers on the drain side, with one contact
  at the west end and a Metal1 gate pad. PMOS straps are covered by pSD like
  the gates;
* the drain strips are taken across the strap to a Metal1 drain bar;
* the source strips are extended to the rail (or to the tail bar).

**Wiring.** Every terminal has a Metal1 access bar (gate pad, drain bar,
resistor lane bar, npn pad, rail, ring), or a Metal3 bar for the cmim. On
that bar sits a via stack Via1/Via2, with a 0.3 x 0.5 Metal2 pad for the
minimum area. From there a vertical Metal3 line runs to the net's Metal4
track, with one Via3. Metal3 and Metal4 carry nothing else, so verticals may
cross devices. The script picks the columns so that verticals of different
nets, and their Metal2 pads, keep 0.25 um apart. Verticals of the same net
sit on one column or at least one Metal3 space apart. Columns are placed
greedily with rip-up and retry. The resulting connectivity is the one that
LVS checks.

This goes past a routing plan of Metal1/Metal2 (Metal3 if needed): the global
wiring uses Metal3 and Metal4. Metal2 holds the npn emitter straps across the
array, so Metal2 verticals could not cross the array. Metal5 and TopMetal1 are
used only by the cmim.

**Pins.** VDD and VSS are text labels on Metal1 (8/25) with pin shapes (8/2)
on the rails. VREF has the same on MP3's drain bar.

## Resistors: why straight units

The kit's LVS extractor (`rule_decks/custom_extractor.lvs`, `calc_res_params`)
does not give back the schematic `l` of a serpentine rppd. Here is what it
extracted from the kit PCell with w=0.5u, l=19u, ps=0.18u (default):

| b | extracted l | extracted ps |
|---|-------------|--------------|
| 0 | 19u | 0 |
| 1 | 19.5u | 0.18u |
| 4 | 19.915u | 0.18u |
| 13 | 20.095u | 0.18u |
| 20 | 20.13u | 0.18u |

The schematic keeps l=19u. A CDL with the bent resistors (b=20, 13, 4, 19, 1)
gave "Netlists don't match" against this layout. The kit's own issue tracker has
this as an open report on serpentine rppd extraction.

Straight units (b=0) extract as l=19u. The deck's series reduction then joins
a chain into one device on both sides (for example R1A: l=399u), so the
schematic has to hold the same units. The kit model
(`resistors_mod.lib`, res_typ, 27 C, ngspice) gives these values for a
serpentine and for b+1 units:

| resistor | bent | units | change |
|----------|------|-------|--------|
| R1A, R2A (b=20) | 210.14k | 205.56k | -2.18 % |
| R1B, R2B (b=13) | 140.02k | 137.04k | -2.13 % |
| R3 (b=4) | 49.86k | 48.94k | -1.84 % |
| R4 (b=19) | 200.12k | 195.77k | -2.18 % |
| RZ (b=1) | 19.81k | 19.58k | -1.16 % |

R4/R3 moves from 4.014 to 4.000.

## Taps

There are no `ptap1` or `ntap1` devices in this layout's extraction. The kit
deck makes a `ptap1` only where Substrate (40/0) over pwell carries a TEXT
(63/0) label `sub!`. It makes an `ntap1` only where an NWell carries a TEXT
label `well` (`general_derivations.lvs`). The rails and rings here carry no
such label: the pin labels are on 8/25. They are plain connections to the
well or the substrate. The schematic must therefore contain no tap devices.

## Schematic netlist

Netlisted with:

```sh
HOME=<scratch folder with .xschem> xschem -n -s -q -x -r \
  --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
  --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
  -o OUTDIR -N bgr_core.cdl blocks/bgr/xschem/bgr_core.sch
```

The rppd instances need a numeric `value=`. Left at the symbol's default,
xschem writes the value as the unevaluated `expr_eng( ... )` expression,
spread over several lines. The kit's SPICE reader then took that text as the
model name, and LVS failed on an earlier version of the schematic. The LVS
reader ignores the value of a poly resistor.

## Not done

* No dummy devices: no dummy npn units around the array and no dummy
  resistor units at the row ends. A dummy would be extracted as a device and
  would have to appear in the schematic too. Specification item L2 asks for
  npn dummies.
* RC extraction of this layout runs in `orvet signoff` (KLayout-PEX; see the top
  README); this file describes only the drawing and its DRC and LVS set-up.
* The resistor rows are not interdigitated. R1A/R2A and R1B/R2B are side by
  side as blocks.
