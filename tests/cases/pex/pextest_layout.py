"""Draw the small RC-extraction test cell `pextest` (layout of tests/cases/pex/pextest.cdl).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout PEXTEST_GDS=out.gds klayout -zz -r pextest_layout.py

Circuit (pins VDD B VSS, internal net E):
  M1  sg13_lv_nmos w=2u l=1u ng=2, drain and gate on VDD, source on B (a source follower)
  M2  sg13_lv_pmos w=2u l=1u ng=2, source on VDD, gate and drain on B (a diode load), NWell on VDD
  T2  ntap1 on VDD (the NWell tie)
  Q1..Q3 npn13G2 Nx=1, collector and base on B, emitters joined by one Metal2 bar (net E)
  R1  rppd w=1u l=10u from E to VSS
  C1  cap_cmim 5u x 5u, top plate on B, bottom plate on VSS
  T1  ptap1 on VSS (the substrate tie)
It exists to exercise the extraction flow on every device type of the bandgap core; it is
not meant to pass DRC and was not run through it.
"""
import os

import pya

UM = 1000  # database units per micron (dbu = 1 nm)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pextest")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Metal2": (10, 0), "Via1": (19, 0), "pSD": (14, 0),
    "TopMetal1": (126, 0), "Metal5": (67, 0),
}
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


# --- three npn13G2 at a 7.5 um pitch -------------------------------------------------------
npn = pcell("npn13G2", {"Nx": 1, "Ny": 1, "le": "0.9u", "we": "0.07u"})
for x in (0.0, 7.5, 15.0):
    place(npn, x, 0.0)
# collector (Metal1 at y 1.01..1.25) and base (Metal1 at y -1.26..-1.02) bars, joined at the left: net B
box("Metal1", -5.0, 1.01, 29.0, 1.25)
box("Metal1", -5.0, -1.26, 16.0, -1.02)
box("Metal1", -5.0, -2.0, -4.5, 5.8)
# emitters (Metal2 at y -0.785..0.77) on one bar that runs on to the resistor: net E
box("Metal2", -0.925, -0.785, 21.0, 0.77)

# --- rppd from E (top end) to VSS (bottom end) ---------------------------------------------
rppd = pcell("rppd", {"w": "1u", "l": "10u", "b": 0, "ps": "0.18u", "m": 1})
place(rppd, 20.0, -10.3)          # top terminal at y -0.17..0.13, bottom at y -10.73..-10.43
for x in (20.3, 20.51):
    box("Via1", x, -0.1, x + 0.19, 0.09)

# --- VSS bar with the substrate tie --------------------------------------------------------
box("Metal1", -12.0, -12.5, 31.0, -10.43)
ptap = pcell("ptap1", {"w": "1u", "l": "1u"})
place(ptap, 0.0, -12.2)

# --- nmos source follower, two fingers: D, G on VDD, both sources on B --------------------
nmos = pcell("nmos", {"w": "2u", "l": "1u", "ng": 2, "m": 1})
place(nmos, -11.0, -1.0)          # Activ y -1..0; S Metal1 x -10.93..-10.77 and -8.17..-8.01, D x -9.55..-9.39
box("Metal1", -10.93, -2.0, -10.77, -0.9)     # first source down
box("Metal1", -8.17, -2.0, -8.01, -0.9)       # second source down
box("Metal1", -10.93, -2.0, -4.5, -1.7)       # over to the B strap
box("GatPoly", -10.66, 0.18, -8.28, 0.6)      # joins both gate fingers
box("Cont", -10.38, 0.3, -10.22, 0.46)
box("Metal1", -10.45, 0.25, -10.15, 2.6)      # gate contact up to VDD
box("Metal1", -9.55, -0.1, -9.39, 2.6)        # drain up to VDD
box("Metal1", -11.0, 2.2, -6.3, 2.8)          # VDD bar

# --- pmos diode load, two fingers: S on VDD, G and D on B, in an NWell tied to VDD ---------
pmos = pcell("pmos", {"w": "2u", "l": "1u", "ng": 2, "m": 1})
place(pmos, -11.0, 4.0)           # Activ y 4..5; S Metal1 x -10.93..-10.77 and -8.17..-8.01, D x -9.55..-9.39
box("Metal1", -10.93, 2.6, -10.77, 4.1)       # first source down to VDD
box("Metal1", -8.17, 2.6, -8.01, 4.1)         # second source down to VDD
box("GatPoly", -10.66, 5.18, -8.28, 5.6)      # joins both gate fingers
box("Cont", -9.55, 5.3, -9.39, 5.46)
box("Metal1", -9.55, 4.9, -9.39, 5.8)         # drain to the gate contact
box("Metal1", -9.55, 5.5, -4.5, 5.8)          # over to the B strap
ntap = pcell("ntap1", {"w": "1u", "l": "1u"})
place(ntap, -7.6, 4.0)            # its NWell (x -7.84..-6.36) overlaps the pmos NWell (to -7.63)
box("Metal1", -7.52, 2.6, -6.68, 4.1)         # tie down to VDD

# --- cap_cmim: bottom (Metal5) to VSS, top (TopMetal1) to B --------------------------------
cmim = pcell("cmim", {"w": "5u", "l": "5u", "m": 1})
place(cmim, 25.0, -8.0)           # Metal5 24.4..30.6 x -8.6..-2.4, TopMetal1 24.96..30.04 x -8.04..-2.96
stack_m5 = pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
stack_tm1 = pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
box("Metal5", 25.0, -11.6, 27.0, -8.0)        # bottom plate down to the VSS bar
place(stack_m5, 26.0, -11.2)
box("TopMetal1", 27.0, -3.5, 29.0, 2.0)       # top plate up to the collector bar
place(stack_tm1, 28.0, 1.13)

# --- pins ----------------------------------------------------------------------------------
pin("VDD", -10.8, 2.3, -10.4, 2.7)
pin("B", -4.95, -0.2, -4.55, 0.2)
pin("VSS", -11.5, -12.0, -11.0, -11.0)

out = os.environ.get("PEXTEST_GDS", "pextest.gds")
layout.write(out)
print(f"wrote {out}")
