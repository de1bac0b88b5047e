# Antenna test cell `antenna_cell`: two sg13_lv_nmos (W=1u L=1u), each with its
# gate brought up through a Via1..Via4 stack to a Metal5 plate.
#
#   net A (left):  the gate and nothing else; its plate sits one 5 nm grid step
#                  inside the kit's Ant.b limit (cumulative metal area over gate
#                  area below 200 on a net without a protection diode).
#   net B (right): the gate and the transistor's own drain (an n+ diffusion, so
#                  the net has a protection diode) with the plate size that is one
#                  step past the Ant.b limit on net A; its own Metal1 is larger,
#                  so its ratio is 200.428, past 200. With a diode the limit is
#                  Ant.e (20000), so it must pass. (A scratch copy of the kit's
#                  antenna deck with the Ant.e limit lowered to 100 flagged net B
#                  with has_diode 1 and ratio 200.428: the plate is connected.)
#
# It exists to prove the antenna part of the DRC gate (orvet/signoff/drc.py);
# the fault patches in tests/faults/ edit copies of this script, so the
# geometry a fault touches is kept in named constants.
#
# Run (writes the GDS given by -rd out=...):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r antenna_cell.py -rd out=build/signoff/antenna_cell.gds
#
# Area sums per net (um2; every layer of a net is one rectangle, nothing on a
# layer overlaps, so merged and drawn areas are the same):
#   gate (GatPoly over Activ)     GATE_W * GATE_L = 1.0
#   Metal1 gate pad               0.50 x 0.75  = 0.375
#   Metal2, Metal3, Metal4 pads   3 x 0.40 x 0.40 = 0.48
#   Metal5 plate                  PLATE_W x PLATE_A_H
# net A ratio = (0.855 + 10.0 * 19.910) / 1.0 = 199.955 (Ant.b: fails at >= 200);
# one 5 nm step taller (19.915) it is 200.005.

import pya

CELL = "antenna_cell"

GATE_W = 1.0  # um, nmos W (one finger)
GATE_L = 1.0  # um, nmos L
PLATE_W = 10.0  # um, Metal5 plate width (x), both nets
PLATE_A_H = 19.910  # um, net A plate height: ratio 199.955, one step inside Ant.b
PLATE_B_H = 19.915  # um, net B plate height: net A's past-the-limit size, on a net with a diode
NET_PITCH = 14.0  # um, x distance between the two structures

out_path = globals().get("out") or f"{CELL}.gds"

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)

L_ACTIV = ly.layer(1, 0)
L_GATPOLY = ly.layer(5, 0)
L_CONT = ly.layer(6, 0)
L_PSD = ly.layer(14, 0)
L_M1 = ly.layer(8, 0)
L_V1 = ly.layer(19, 0)
L_M2 = ly.layer(10, 0)
L_V2 = ly.layer(29, 0)
L_M3 = ly.layer(30, 0)
L_V3 = ly.layer(49, 0)
L_M4 = ly.layer(50, 0)
L_V4 = ly.layer(66, 0)
L_M5 = ly.layer(67, 0)


def box(lay, x0, y0, x1, y1):
    top.shapes(lay).insert(pya.DBox(x0, y0, x1, y1))


def nmos(x, y):
    cell = ly.create_cell("nmos", "SG13_dev", {"w": f"{GATE_W}u", "l": f"{GATE_L}u", "ng": 1})
    if cell is None:
        raise RuntimeError("SG13_dev PCell nmos did not load (KLAYOUT_PATH?)")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def gate_to_plate(x, y, plate_h, diode):
    """One nmos at (x, y) (active y .. y+1, gate poly x+0.34 .. x+1.34), its gate
    taken down to a contact, up a via stack to a Metal5 plate west-aligned at x."""
    nmos(x, y)
    box(L_GATPOLY, x + 0.34, y - 1.00, x + 1.34, y - 0.18)  # gate poly down to a contact pad
    box(L_CONT, x + 0.76, y - 0.88, x + 0.92, y - 0.72)
    # Metal1 gate pad, long enough to hold the via stack below the contact
    box(L_M1, x + 0.60, y - 1.40, x + 1.10, y - 0.65)
    vx, vy = x + 0.85, y - 1.175  # via stack centre
    for lay in (L_V1, L_V2, L_V3, L_V4):
        box(lay, vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)
    for lay in (L_M2, L_M3, L_M4):
        box(lay, vx - 0.20, vy - 0.20, vx + 0.20, vy + 0.20)
    # Metal5 plate over the stack: its lower edge 0.5 um below the via
    py0 = vy - 0.5
    box(L_M5, x, py0, x + PLATE_W, py0 + plate_h)
    if diode:
        # the gate net also reaches the drain (left S/D strip, x+0.07 .. x+0.23)
        # on Metal1: a protection diode on the net; the gate pad is widened to
        # the left for it, so it is counted on its own below
        box(L_M1, x + 0.07, y - 0.95, x + 0.60, y - 0.65)
        box(L_M1, x + 0.07, y - 0.65, x + 0.23, y + 0.20)


# net A: gate only, plate one step inside the limit
gate_to_plate(0.0, 0.0, PLATE_A_H, diode=False)
# net B: gate and drain, plate of the past-the-limit size
gate_to_plate(NET_PITCH, 0.0, PLATE_B_H, diode=True)

# p+ substrate tap between the two, on its own Metal1
box(L_ACTIV, 6.0, -3.0, 7.0, -2.4)
box(L_PSD, 5.85, -3.15, 7.15, -2.25)
box(L_CONT, 6.17, -2.78, 6.33, -2.62)
box(L_CONT, 6.67, -2.78, 6.83, -2.62)
box(L_M1, 6.0, -3.0, 7.0, -2.4)

ly.write(out_path)
print(f"wrote {out_path}")
