"""Draw the RC-extraction test cell `prunetest` (layout of tests/cases/pex/prunetest.cdl).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout PEXTEST_GDS=out.gds klayout -zz -r prunetest_layout.py

Circuit (pins B VSS, internal net E):
  Q1, Q2  npn13G2 Nx=8, collector and base on B, emitters joined by one Metal2 bar (net E)
  R1      rppd w=1u l=10u from E to VSS
  T1      ptap1 on VSS (the substrate tie)
It exists for the comparison of orvet's pruned capacitance distribution with unpatched kpex
(tests/test_kpex_pruned.py): every Nx=8 cell brings its emitter up to Metal2 through 64 Via1,
each a node of E's resistor network, so a capacitance area on E has more than 100 candidate
nodes, where the pruning leaves most clips out. It is not meant to pass DRC and was not run
through it.
"""
import os

import pya

UM = 1000  # database units per micron (dbu = 1 nm)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("prunetest")

LAYERS = {"Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2": (10, 0), "Via1": (19, 0)}
layer = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(int(round(x1 * UM)), int(round(y1 * UM)),
                                           int(round(x2 * UM)), int(round(y2 * UM))))


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(int(round(x * UM)), int(round(y * UM)))))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} did not load from SG13_dev (is KLAYOUT_PATH set?)")
    return cell


def pin(net, x1, y1, x2, y2):
    """A Metal1 pin shape plus its label, the form the kit's LVS reads as a port."""
    box("Metal1.pin", x1, y1, x2, y2)
    top.shapes(layer["Metal1.text"]).insert(
        pya.Text(net, pya.Trans(int(round((x1 + x2) / 2 * UM)), int(round((y1 + y2) / 2 * UM)))))


# --- two npn13G2 Nx=8 at a 20 um pitch (each cell spans x -3.35 .. 16.3) ---------------------
npn = pcell("npn13G2", {"Nx": 8, "Ny": 1, "le": "0.9u", "we": "0.07u"})
for x in (0.0, 20.0):
    place(npn, x, 0.0)
# collector (Metal1 at y 1.02..1.46) and base (Metal1 at y -1.26..-1.02) bars, joined at the left: net B
box("Metal1", -5.0, 1.02, 34.0, 1.46)
box("Metal1", -5.0, -1.26, 34.0, -1.02)
box("Metal1", -5.0, -2.0, -4.5, 2.0)
# emitters (Metal2 at y -0.785..0.77, with the cells' 64 Via1 each) on one bar to the resistor: net E
box("Metal2", -0.925, -0.785, 38.0, 0.77)

# --- rppd from E (top end) to VSS (bottom end) ---------------------------------------------
rppd = pcell("rppd", {"w": "1u", "l": "10u", "b": 0, "ps": "0.18u", "m": 1})
place(rppd, 37.0, -10.3)          # top terminal at y -0.17..0.13, bottom at y -10.73..-10.43
for x in (37.3, 37.51):
    box("Via1", x, -0.1, x + 0.19, 0.09)

# --- VSS bar with the substrate tie --------------------------------------------------------
box("Metal1", -12.0, -12.5, 40.0, -10.43)
ptap = pcell("ptap1", {"w": "1u", "l": "1u"})
place(ptap, 0.0, -12.2)

# --- pins ----------------------------------------------------------------------------------
pin("B", -4.95, -0.2, -4.55, 0.2)
pin("VSS", -11.5, -12.0, -11.0, -11.0)

out = os.environ.get("PEXTEST_GDS", "prunetest.gds")
layout.write(out)
print(f"wrote {out}")
