# bgr_core layout

`bgr_core.py` draws the whole cell `bgr_core` with KLayout's Python API and
the kit's `SG13_dev` PCells. It writes GDS only to the folder given on the
command line, never into the repository. It draws the redesigned core of
a9070e1 with the sizes of 934532d (`blocks/bgr/xschem/bgr_core.sch`: MN2 and
MP4 8 um wide, CC 42 x 42 um): 27 MOS, 169 rppd units in ten chains,
32 + 32 npn13G2 with dummies, two cmim, and a VSS plane that joins the
npn emitters, the resistor chains' VSS ends and the NMOS rail to the VSS pin
(see "Ground").

## Run

```sh
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2   # your kit location
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
klayout -zz -rd out=build/layout/gds -r blocks/bgr/layout/bgr_core.py
#   -> build/layout/gds/bgr_core.gds  (about 4 s)
klayout -zz -rd out=build/layout/gds -rd png=blocks/bgr/docs/bgr_core_layout.png \
        -r blocks/bgr/layout/bgr_core.py
#   also writes the picture (kit layer colours, marker layers hidden)
klayout -zz -rd out=build/layout/gds -rd npn_dummies=full -r blocks/bgr/layout/bgr_core.py
#   draws the 50 dummy npn units as full npn13G2 cells (see "npn dummies")
```

If `out` is not given, the script stops with an error. It also stops with an
error if a PCell does not load (for example when `KLAYOUT_PATH` is not set),
if the router cannot find a free column for a terminal, if a net has a single
access point, or if the npn array does not hold 32 Q1 and 32 Q2 units. The
GDS is written without timestamps, so two runs give the same bytes.

Size: **249.72 um x 180.16 um** (44 990 um2).

## Checks as run (2026-12-18, KLayout 0.30.8, this machine)

`make signoff` (or `.venv/bin/python -m orvet signoff --block blocks/bgr`) runs
the same checks through the gates; these are the figures of the runs made while
the layout was drawn (`--run-dir build/lay7/so4` and after).

* **DRC**, kit full deck with the antenna rules (`--antenna`), density left out
  (`--no_density`): **0 items over 893 rule categories (31 antenna)**, 34 to 48 s
  per run, also with CC at 42 x 42 um. Runs on the way: the first draft gave V1.b (32, the two Via1 on
  each Q2 pad 0.21 apart), TM1.b/MIM.e (the cmim top-plate tab: the 30 um PCell
  insets its TopMetal1 by 0.51 um, so a tab drawn from the plate edge left a
  0.51 um gap), and, with the dummies drawn without emitter window, CntB.h1
  (4) and nSDB.e (1) inside the dummy cell (the same shapes pass in the
  active units); all fixed in the script.
* **LVS**, kit `run_lvs.py` through the gate (the block as an instance), at
  aa3af79 (whose `lvs_netlist` writes the npn lines as `Nx=<n> m=1`):
  **"Congratulations! Netlists match."**, 23/23 nets, 3/3 pins, 37/37 devices
  (after the deck's series and parallel reduction), about 6 s. Before aa3af79
  the flow's netlist carried the kit symbol's form (`sg13g2_pr/npn13G2.sym`,
  `lvs_format ... le=900e-9 we=70.0n m=@Nx`): Q2 (32 x npn13G2 Nx=8) then read
  `Nx=1 m=256` against the layout's `Nx=8 m=32`, and the kit said "ERROR :
  Netlists don't match" on that pair only.
* **RC extraction** (KLayout-PEX 0.6.12 through `orvet/signoff/kpex_pruned.py`,
  2.5D, RC), with the VSS plane: **8211 R and 17750 coupling C, 102 s in kpex**
  (90319 cells, at most 2955 candidate nodes for one area, 0.59 million clips
  where unpatched kpex would make 110 million); the reduced netlist the benches
  simulate holds 1106 nodes, 1901 R and 3830 C (from 5155 nodes). VSS pin to
  the npn emitters **1.57-2.12 ohm** (64 terminals), to the resistor chains'
  VSS ends 3.26-4.24 ohm, to the NMOS sources 2.65-23.26 ohm; VREF at mos_tt,
  27 C, 1.2 V: 0.608761 V schematic, 0.608775 V extracted, **+0.014 mV**.
  Whole sign-off 159 s (`orvet signoff --block blocks/bgr --run-dir
  build/me/so --jobs 4`, on the tree committed as 787a77f). Before the plane, VSS reached the emitters through the
  router's single-cut via stacks and a 0.3 um Metal4 track: 135.34-139.23 ohm
  and a shift of +1.185 mV, with 4415 nodes, 6952 R and 14487 C (kpex 83 s).
  The earlier note here that the resistance network took 23 minutes was wrong:
  KLayout builds the network in about a second; the time went into kpex's
  capacitance distribution (clipping every area against every candidate node,
  three times over), which `kpex_pruned.py` replaces.
* **Tests** with the VSS plane (ORVET_JOBS=2, 2026-12-18):
  tests/test_bgr_core_faults.py 11 passed (264 s),
  tests/test_bgr_core_lvs_edges.py 3 passed (67 s); the layout fault patches
  were regenerated against the new script (their context lines only).

## What it draws

From bottom to top (see `blocks/bgr/docs/bgr_core_layout.png`):

* **Resistor block** (west, 117.3 x 126.9 um): ten chains of straight `rppd`
  units (w=1u, l=38u, b=0), each one PCell with `NumberOfSegments` = units and
  `SegmentConnection=Serial`, at a unit pitch of 1.85 um (SalBlock 1.4 um wide,
  Sal.b space 0.42 um). Three rows: bottom R1B, R1B2 (25 units each, VSS ends
  down onto the ring) and RZ (8); middle R1A, R1A2 (18 each), R2A as two chains
  R2A[17:5] (13 units, nd to the tap) and R2A[4:0] (5 units, tap to nb), and R3
  (7); top R2B and R4 (25 each, VSS ends up onto the ring). The middle row is
  shifted by half a pitch so that the pins of neighbouring rows alternate in
  the lane between them. Chains are flipped or run east to west so that the
  ends of the same net meet: R1A and R1A2 share one nc bar, R1B and R1B2 one
  na bar, the two R2A chains one bar on the tap r2a_[4] (the gate of MSB).
  The block has a p+ guard ring (VSS).
* **npn array** (east, 130.1 x 78.0 um): ten rows at 7.5 um pitch. Rows 2-9
  each hold, from west to east, `D 1 2 1 2 2 1 2 1 D` or `D 2 1 2 1 1 2 1 2 D`
  (alternating), where 1 is a Q1 unit (npn13G2 Nx=1, C=B=nc), 2 a Q2 unit
  (Nx=8, C=B=ne2) and D a dummy; rows 1 and 10 are 17 dummies each. Every row
  is mirror-symmetric and holds 4 Q1 and 4 Q2, so Q1 and Q2 have the same
  centroid in x and y (common centroid), and each Q1 sits between Q2 units
  and the reverse. The cells are 0.8 um apart (cell bbox, i.e. pSD, to cell
  bbox): 7.5 um pitch for Nx=1 as on the *Recipes* page and 20.45 um for the
  19.65 um wide Nx=8 cell, which passed the full deck; a smaller gap was not
  tried. Per unit, C and B are joined on Metal1 east of the last emitter.
  The emitters of a row are tied by a Metal2 strap, part of the VSS plane,
  that also lands with Via1 on the p+ guard ring (VSS) at both ends. Above each row two Metal2 straps take the
  C/B pads of the row's Q1 (nc) and Q2 (ne2) units to a Metal3 column over the
  west (nc) or east (ne2) side of the ring; the columns are the array's access
  points for the router.
* **cmim** above the array: CC 42 x 42 um (top plate TopMetal1 = vg, bottom
  plate Metal5 = xc) and CV 10 x 10 um (top vcas, bottom VDD). Each bottom
  plate is brought out north, each top plate east to a TopVia1 on a Metal5
  island; both go down to Metal3 through Via4 and Via3.
* **NMOS row** (MNA, MNB, MN2, MN5, MN6, MNX, MSD, MSM, MS2) above a Metal1
  VSS rail over a contacted p+ tap.
* **Track band**: one horizontal Metal4 track per net (23 nets).
* **PMOS area**, all in one NWell: the cascodes MC1-MC3 (sources p1-p3 on their
  own Metal1 source bars), the mirror MP1, MP2, MP3 under the VDD rail (Metal1
  over a contacted n+ tap), MPT, MP4, MP5, MP6, MPX, MSL above it, and the two
  pairs MPA/MPB (source bar tail) and MSA/MSB (source bar st), each in its own
  n+ guard ring (VDD).

Rails and guard rings are contacted at 1.5 um pitch. Contacts over taps are
not nodes of the RC extraction's network, so their pitch does not change its
size (the earlier note here said the opposite).

Each MOS keeps the PCell untouched and adds some shapes around it:

* a GatPoly strap joining the gate fingers on the drain side, with one contact
  at the west end and a Metal1 gate pad. PMOS straps are covered by pSD like
  the gates;
* the drain strips are taken across the strap to a Metal1 drain bar;
* the source strips are extended to the rail, to the pair's tail bar, or to the
  device's own source bar.

**Wiring.** Every terminal has a Metal1 access bar (gate pad, drain bar,
source bar, resistor lane bar, rail, ring), or a Metal3 bar or column (cmim,
npn array). On a Metal1 bar sits a via stack Via1/Via2, with a 0.3 x 0.5 Metal2
pad for the minimum area. From there a vertical Metal3 line runs to the net's
Metal4 track, with one Via3. Metal3 and Metal4 carry nothing else but the npn
columns, the cmim bars and the VSS plane's Metal3 (drawn after the router,
around the verticals), so verticals may cross devices. The script picks the
columns so that verticals of different nets, and their Metal2 pads, keep
0.25 um apart. Verticals of the same net sit on one column or at least one
Metal3 space apart. Columns are placed greedily with rip-up and retry. Metal5
and TopMetal1 are used only by the cmim.

**Pins.** VDD is a text label on Metal1 (8/25) with a pin shape (8/2) on the
VDD rail; VSS the same on Metal2 (10/25, 10/2) on the VSS plane over the NMOS
rail. VREF is on Metal1 on MC3's drain bar.

**Ground.** `Gen.vss_plane` draws, after the router, one Metal2 plane around
every shape of another net (0.3 um from it, 0.6 um where the plane is wider
than 9 um): the npn rows' emitter straps (5.6 um wide), a spine between the
resistor block and the npn array, the corner west of the cmim up to the rail,
bands over the resistor block's top and bottom rows and along its west side,
and the NMOS rail to the pin. A Metal3 sheet in strips lies over the npn array
with Via2 grids onto the straps; Metal1 fills the gap between the resistor
ring's top side and the NMOS rail and between the two guard rings. Via grids
(VSS_PITCH) are coarse where the plane is wide: every via is a node of the RC
extraction, and the simulated netlist keeps the supply's resistors. Grids about
four times denser (VSS_PITCH rail (1.0, 0.6), array (2.5, 1.0), corner (1.0,
1.0) um, on a scratch copy, `orvet signoff --block <copy> --jobs 2`, 2026-12-18)
gave the emitters 1.52-1.69 ohm and the same VREF shift (+0.015 mV) for a reduced
netlist of 1922 nodes and 5815 R (against 1106 and 1901) and 247 s in kpex: the
drop left is in the plane, not in its vias. Through the
router VSS now only reaches MSL's gate, which carries no current.

## npn dummies

The kit's LVS extracts a full npn13G2 dummy cell with every terminal on VSS
as a device: with the 50 dummies drawn as full cells, the extracted netlist
held `Q VSS VSS VSS VSS npn13G2 Nx=1 m=50` (the deck's simplify does not purge
it), and LVS failed on it. kpex's deck would extract it too, and the RC gate
counts devices by model. Full dummies therefore have to be in the schematic
(50 instances npn13G2 Nx=1 with C, B, E and the substrate on VSS); the
schematic is not this folder's, so the default draws them without their
emitter window EmWind (33/0), the layer by which both decks recognise the
device (`bjt_derivations.lvs`: the emitter pin is EmWind over Activ.mask and
nSD.block). Without it the deck checks the dummy as plain layout, so the dummy
also leaves out its base contact (nSDB.e) and gets 0.05 um of Metal1 around its
collector contact (CntB.h1), and its emitter Via1s are left out (fewer nodes in
the RC extraction). TRANS, Activ, Activ.mask, nSD.block, pSD, the collector
contact, Metal1 and Metal2 are as in the active units; C and B are tied to the
row's VSS strap. `-rd npn_dummies=full` draws them as full npn13G2 cells (for
a schematic that holds them).

## Resistors: why straight units

The kit's LVS extractor (`rule_decks/custom_extractor.lvs`, `calc_res_params`)
does not give back the schematic `l` of a serpentine rppd. On the earlier
layout of this cell (kit PCell w=0.5u, l=19u, ps=0.18u) it extracted:

| b | extracted l | extracted ps |
|---|-------------|--------------|
| 0 | 19u | 0 |
| 1 | 19.5u | 0.18u |
| 4 | 19.915u | 0.18u |
| 13 | 20.095u | 0.18u |
| 20 | 20.13u | 0.18u |

Straight units (b=0) extract with the schematic l, and the schematic now
draws every resistor as a chain of straight units (w=1u, l=38u, b=0). The
deck's series reduction joins a chain into one device on both sides, and the
two parallel strings R1A/R1A2 (and R1B/R1B2) into one; a node that reaches
anything else stays, which is why R2A is drawn as two chains that meet at its
tap r2a_[4] (the netlist's R2A[17:5] and R2A[4:0]).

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

The npn13G2 lines come out as `Q... npn13G2 le=900e-9 we=70.0n m=<Nx>` (the
kit symbol's `lvs_format`); for LVS against this layout they have to read
`Nx=<Nx> m=1`, which `orvet/signoff/flow.py` writes since aa3af79.

## Not done

* Full dummy npn cells (with emitter window) need 50 schematic instances; the
  default dummies leave the emitter window out (see "npn dummies").
* No dummy resistor units at the row ends, and the resistor rows are not
  interdigitated: R1 (two strings) and R2 lie side by side as blocks.
* The area above the cmim, east of the PMOS area, is empty.
