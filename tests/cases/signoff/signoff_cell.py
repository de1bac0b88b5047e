# Sign-off test cell `signoff_cell`: one device of each kind the bandgap uses
# (sg13_lv_nmos, rppd, npn13G2, cap_cmim), wired with metal, one substrate tap,
# pins VDD VIN VOUT VSS labelled on Metal1 (8/25) and Metal2 (10/25).
# It exists to prove the DRC and LVS gates (orvet/signoff) on a small layout
# before the real block lands; the fault patches in tests/faults/ edit copies
# of this script, so the geometry a fault touches is kept in named constants.
#
# Run (writes the GDS given by -rd out=...):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r signoff_cell.py -rd out=build/signoff/signoff_cell.gds
#
# Netlist (tests/cases/signoff/signoff_cell.cdl):
#   M1 nmos   D=VOUT G=VIN S=VSS B=VSS
#   R1 rppd   VDD - VOUT, body VSS
#   Q1 npn    C=VDD B=VIN E=VOUT S=VSS
#   C1 cmim   top=VOUT bottom=VSS
# The substrate (pwell) reaches VSS through the plain p+ tap (Activ+pSD, no
# Substrate marker, so the kit's LVS treats it as a connection, not a ptap1).

import pya

CELL = "signoff_cell"

# Metal1 spacing probe: a stub of VIN and a stub of VSS face each other end to
# end. M1.b (min. Metal1 space or notch) is 0.18 um in the kit's DRC rule
# values; the probe sits exactly at that minimum.
M1_PROBE_GAP = 0.180
M1_PROBE_X = 2.0  # left edge of both stubs, um
M1_PROBE_W = 0.30  # stub width, um (<= 0.3 keeps the wide-line rule M1.e out)
VIN_BUS_Y0 = -1.40  # bottom of the VIN Metal1 route
VSS_BUS_Y1 = -3.19  # top of the VSS Metal1 bus

out_path = globals().get("out") or f"{CELL}.gds"

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)


def layer(num, dt):
    return ly.layer(num, dt)


L_ACTIV = layer(1, 0)
L_GATPOLY = layer(5, 0)
L_CONT = layer(6, 0)
L_PSD = layer(14, 0)
L_M1 = layer(8, 0)
L_M1_PIN = layer(8, 2)
L_M1_TXT = layer(8, 25)
L_M2 = layer(10, 0)
L_M2_PIN = layer(10, 2)
L_M2_TXT = layer(10, 25)
L_M5 = layer(67, 0)
L_TM1 = layer(126, 0)


def box(lay, x0, y0, x1, y1):
    top.shapes(lay).insert(pya.DBox(x0, y0, x1, y1))


def place(pcell, params, x, y):
    cell = ly.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev PCell {pcell} did not load (KLAYOUT_PATH?)")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def pin(lay_pin, lay_txt, name, x0, y0, x1, y1):
    box(lay_pin, x0, y0, x1, y1)
    top.shapes(lay_txt).insert(pya.DText(name, pya.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def via12(x, y):
    place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2"}, x, y)


# ---- devices ---------------------------------------------------------------
# Q1 npn13G2 at the origin: C bar Metal1 (-0.925..0.925, 1.01..1.25),
# B bar Metal1 (-0.975..0.975, -1.26..-1.02), E on Metal2 (-0.925..0.925, -0.785..0.77).
place("npn13G2", {"Nx": 1}, 0.0, 0.0)
# M1 nmos, W=1u L=1u at (5.0, -0.5): S/D Metal1 strips x 5.07..5.23 (D) and
# 6.45..6.61 (S), gate poly x 5.34..6.34, y -0.68..0.68.
place("nmos", {"w": "1u", "l": "1u", "ng": 1}, 5.0, -0.5)
# R1 rppd w=0.5u l=2u at (8.5, -1.0): terminals Metal1 x 8.52..8.98,
# bottom y -1.43..-1.13 (VOUT), top y 1.13..1.43 (VDD).
place("rppd", {"w": "0.5u", "l": "2u"}, 8.5, -1.0)
# C1 cmim 3u x 3u, MIM at x 12..15, y -1.5..1.5; Metal5 plate 11.4..15.6.
place("cmim", {"w": "3u", "l": "3u"}, 12.0, -1.5)

# ---- VIN: npn base bar -> nmos gate contact ------------------------------
box(L_GATPOLY, 5.34, -1.50, 6.34, -0.68)  # gate poly extended down to a contact pad
box(L_CONT, 5.76, -1.38, 5.92, -1.22)
box(L_M1, 5.60, -1.45, 6.10, -1.15)
box(L_M1, 0.50, VIN_BUS_Y0, 6.10, -1.02)  # VIN route over the base bar
pin(L_M1_PIN, L_M1_TXT, "VIN", 1.0, VIN_BUS_Y0, 1.5, -1.02)

# ---- VSS: p+ substrate tap, nmos source, cmim bottom plate ------------------
box(L_ACTIV, 4.90, -3.80, 5.90, -3.20)
box(L_PSD, 4.75, -3.95, 6.05, -3.05)
box(L_CONT, 5.07, -3.58, 5.23, -3.42)
box(L_CONT, 5.57, -3.58, 5.73, -3.42)
box(L_M1, 1.90, -3.81, 13.85, VSS_BUS_Y1)  # VSS bus, from under the probe to the cap
box(L_M1, 6.45, -3.20, 6.61, -0.50)  # nmos source strip down to the bus
box(L_M5, 13.15, -3.81, 13.85, -2.10)  # bottom plate (Metal5) down to a via stack
place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, 13.5, -3.5)
pin(L_M1_PIN, L_M1_TXT, "VSS", 8.0, -3.81, 8.5, VSS_BUS_Y1)

# ---- Metal1 spacing probe (VIN stub above, VSS stub below) ------------------
probe_mid = -2.30
box(L_M1, M1_PROBE_X, probe_mid, M1_PROBE_X + M1_PROBE_W, VIN_BUS_Y0)
box(L_M1, M1_PROBE_X, VSS_BUS_Y1, M1_PROBE_X + M1_PROBE_W, probe_mid - M1_PROBE_GAP)

# ---- VOUT: npn emitter (Metal2) -> nmos drain, rppd bottom, cmim top --------
box(L_M2, -0.50, -0.305, 17.35, 0.305)  # VOUT Metal2 bus
box(L_M1, 4.25, -0.31, 5.23, 0.31)  # drain strip to its via
via12(4.60, 0.0)
box(L_M1, 8.52, -1.43, 10.05, -1.13)  # rppd bottom terminal to the right
box(L_M1, 9.45, -1.43, 10.05, 0.31)
via12(9.75, 0.0)
box(L_TM1, 14.00, -0.82, 17.82, 0.82)  # cmim top plate (TopMetal1) to a via stack
place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                    "vn_columns": 2, "vn_rows": 2}, 17.0, 0.0)
pin(L_M2_PIN, L_M2_TXT, "VOUT", 2.5, -0.305, 3.0, 0.305)

# ---- VDD: npn collector bar -> rppd top terminal ----------------------------
box(L_M1, -0.30, 1.01, 0.30, 4.61)
via12(0.0, 4.30)
box(L_M2, -0.35, 3.995, 9.10, 4.605)  # VDD Metal2
via12(8.75, 4.30)
box(L_M1, 8.40, 1.13, 9.10, 4.61)
pin(L_M2_PIN, L_M2_TXT, "VDD", 4.0, 3.995, 4.5, 4.605)

ly.write(out_path)
print(f"wrote {out_path}")
