# Layout generator for cell bgr_core (IHP SG13G2, SG13_dev PCells).
#
# Run (writes <out>/bgr_core.gds; nothing is written into the repository):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd out=build/layout/gds -r blocks/bgr/layout/bgr_core.py
#
# Circuit: the bgr_core schematic (27 MOS, 169 rppd units in series chains,
# 64 npn13G2, 2 cmim); the device tables below hold its sizes.  Every rppd is a
# chain of straight units (w=1u, l=38u, b=0) drawn as one multi-segment PCell,
# because the kit's LVS extractor does not give back the schematic l of a
# serpentine rppd (README.md, "Resistors").  R2A is drawn as two chains (13 + 5
# units) so that its tap r2a_[4] (the gate of MSB) is a node of the layout.
#
# Wiring scheme: devices keep their local wiring on Metal1 (Metal2 only for the
# npn straps).  Every terminal gets a via stack Metal1->Metal3 on its access
# bar, a vertical Metal3 wire to one horizontal Metal4 track per net, and a
# Via3 there.  Metal3/Metal4 carry nothing else (except the two Metal3 columns
# of the npn array and the cmim access bars), so verticals may cross any
# device; the only conflicts are between verticals of different nets, which the
# placer below avoids and checks.  VSS is the exception: the npn emitters, the
# resistor chains' VSS ends and the NMOS rail reach the VSS pin through a wide
# Metal2 plane (Metal3 over the npn array) drawn after the router around the
# other nets' shapes (Gen.vss_plane); through the router VSS only reaches MSL's
# gate.
import os

import pya

DBU = 0.001


def nm(v):
    return int(round(v / DBU))


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Metal1.label": (8, 25), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# ----------------------------------------------------------------------------
# circuit (sizes as in the schematic blocks/bgr/xschem/bgr_core.sch)
# name: (kind, d, g, s, b, w_total, l, ng)
MOS = {
    "MP1": ("pmos", "p1", "vg", "VDD", "VDD", 32.0, 8.0, 8),
    "MP2": ("pmos", "p2", "vg", "VDD", "VDD", 16.0, 8.0, 4),
    "MP3": ("pmos", "p3", "vg", "VDD", "VDD", 16.0, 8.0, 4),
    "MC1": ("pmos", "nc", "vcas", "p1", "VDD", 16.0, 1.0, 4),
    "MC2": ("pmos", "nd", "vcas", "p2", "VDD", 8.0, 1.0, 2),
    "MC3": ("pmos", "VREF", "vcas", "p3", "VDD", 8.0, 1.0, 2),
    "MPT": ("pmos", "tail", "vg", "VDD", "VDD", 4.0, 8.0, 1),
    "MPA": ("pmos", "n1", "na", "tail", "VDD", 16.0, 8.0, 4),
    "MPB": ("pmos", "x", "nb", "tail", "VDD", 16.0, 8.0, 4),
    "MNA": ("nmos", "n1", "n1", "VSS", "VSS", 2.0, 25.0, 1),
    "MNB": ("nmos", "x", "n1", "VSS", "VSS", 2.0, 25.0, 1),
    "MN2": ("nmos", "vg", "x", "VSS", "VSS", 8.0, 25.0, 1),
    "MP4": ("pmos", "vg", "nbp", "VDD", "VDD", 8.0, 8.0, 1),
    "MP5": ("pmos", "nbn", "vg", "VDD", "VDD", 1.0, 4.0, 1),
    "MN5": ("nmos", "nbn", "nbn", "VSS", "VSS", 1.0, 4.0, 1),
    "MP6": ("pmos", "nbp", "nbp", "VDD", "VDD", 1.0, 4.0, 1),
    "MN6": ("nmos", "nbp", "nbn", "VSS", "VSS", 1.0, 4.0, 1),
    "MPX": ("pmos", "vcas", "vcas", "VDD", "VDD", 1.0, 10.0, 1),
    "MNX": ("nmos", "vcas", "nbn", "VSS", "VSS", 1.0, 4.0, 1),
    "MSL": ("pmos", "st", "VSS", "VDD", "VDD", 0.45, 20.0, 1),
    "MSA": ("pmos", "ns", "VREF", "st", "VDD", 2.0, 1.0, 1),
    "MSB": ("pmos", "nsd", "r2a_[4]", "st", "VDD", 2.0, 1.0, 1),
    "MSD": ("nmos", "nsd", "nsd", "VSS", "VSS", 2.0, 2.0, 1),
    "MSM": ("nmos", "ns", "nsd", "VSS", "VSS", 1.0, 2.0, 1),
    "MS2": ("nmos", "vg", "ns", "VSS", "VSS", 0.3, 16.0, 1),
}
# resistors: series chains of straight rppd units w=1u l=38u (schematic names in
# brackets).  name: (first terminal, last terminal, units, flip, mirror_x).
# flip: first terminal on top (mirrored at the x axis); mirror_x: the chain runs
# from east to west.  The VSS ends face the guard ring (bottom row down, top row up).
RES = {
    "R1B": ("na", "VSS", 25, True, True),          # R1B[24:0]
    "R1B2": ("na", "VSS", 25, True, False),        # R1B2[24:0]
    "RZ": ("xc", "x", 8, True, False),             # RZ[7:0]
    "R1A": ("nc", "na", 18, True, True),           # R1A[17:0]
    "R1A2": ("nc", "na", 18, True, False),         # R1A2[17:0]
    "R2AH": ("nd", "r2a_[4]", 13, False, False),   # R2A[17:5]: nd down to the tap
    "R2AL": ("r2a_[4]", "nb", 5, True, False),     # R2A[4:0]: the tap down to nb
    "R3": ("nd", "ne2", 7, False, False),          # R3[6:0]
    "R2B": ("nb", "VSS", 25, False, True),         # R2B[24:0]
    "R4": ("VREF", "VSS", 25, False, False),       # R4[24:0]
}
RES_ROWS = [["R1B", "R1B2", "RZ"],                       # bottom row
            ["R1A", "R1A2", "R2AH", "R2AL", "R3"],       # middle row (half a pitch east)
            ["R2B", "R4"]]                               # top row
RES_W, RES_L, RES_LEN = "1u", "38u", 38.0
RES_PITCH = 1.85         # unit pitch: SalBlock 1.4 wide, space 0.42 (Sal.b) plus margin
# npn array: rows from bottom to top; D = dummy (Nx=1, every terminal on VSS),
# 1 = Q1 unit (Nx=1, C=B=nc), 2 = Q2 unit (Nx=8, C=B=ne2).  Each row is
# symmetric about the array's vertical axis and holds 4 Q1 and 4 Q2, rows A and B
# alternate: Q1 and Q2 share their centroid (common centroid), and every active
# unit has a neighbour on each side.
_ROW_A = "D 1 2 1 2 2 1 2 1 D".split()
_ROW_B = "D 2 1 2 1 1 2 1 2 D".split()
_ROW_D = ["D"] * 17
NPN_ROWS = [_ROW_D] + [_ROW_A, _ROW_B] * 4 + [_ROW_D]
NPN_NX = {"D": 1, "1": 1, "2": 8}
NPN_NET = {"1": "nc", "2": "ne2"}
NPN_ROW_PITCH = 7.5      # the *Recipes* page: 7.0 um broke pSD.b, 7.5 um passed
NPN_XGAP = 0.8           # cell bbox (pSD) to cell bbox, as at 7.5 um pitch for Nx=1
NPN_STRAP_Y = {"nc": 2.3, "ne2": 3.2}   # Metal2 straps above each row (cell origin +)
# cmim: name: (top plate net, bottom plate net, side um)
# Dummies: True draws them as full npn13G2 cells (the kit's LVS then extracts
# them: they must be in the schematic); False leaves out their emitter window
# (-rd npn_dummies=full on the command line sets True).
NPN_FULL_DUMMIES = globals().get("npn_dummies") == "full"
CAPS = {"CC": ("vg", "xc", 42.0), "CV": ("vcas", "VDD", 10.0)}


def circuit_nets():
    nets = {"VSS", "nc", "ne2"}
    for top, bot, _ in CAPS.values():
        nets |= {top, bot}
    for kind, d, g, s, b, *_ in MOS.values():
        nets |= {d, g, s, b}
    for a, b, *_ in RES.values():
        nets |= {a, b}
    return nets


ROW_P1 = ["MP1", "MP2", "MP3"]                        # under the VDD rail
ROW_MC = ["MC1", "MC2", "MC3"]                        # cascodes, own source bars
ROW_P2 = ["MPT", "MP4", "MP5", "MP6", "MPX", "MSL"]   # above the VDD rail
ROW_N = ["MNA", "MNB", "MN2", "MN5", "MN6", "MNX", "MSD", "MSM", "MS2"]
PAIRS = [(["MPA", "MPB"], "tail"), (["MSA", "MSB"], "st")]   # in n+ guard rings

# wiring dimensions (um)
VSTK_W, VSTK_H = 0.29, 0.21   # Metal1 pad of the access via stack (via_m1_m3)
M3_W = 0.30                   # vertical Metal3
M3_SPACE = 0.25               # rule 0.21 plus margin
M4_W = 0.30                   # horizontal Metal4 track
TRACK_PITCH = 0.70
DEV_GAP = 1.6                 # activ-to-activ gap between neighbouring MOS
# VSS plane (Gen.vss_plane): least spacing (x, y) of the vias in its grids, um.
# leads: the Metal1 leads of the resistor chains' VSS ends (as dense as V1.b1
# allows); rail: the NMOS rail and the resistor ring's top side (Via1); array:
# Metal2 rows to the Metal3 sheet over the npn array; corner: Metal3 to Metal2
# west of the cmim (Via2).
VSS_PITCH = {"leads": (0.48, 0.48), "rail": (4.0, 0.6), "array": (10.0, 4.0), "corner": (3.0, 3.0)}
TAP_CONT_PITCH = 1.5          # contacts of rails and guard rings


class Gen:
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = DBU
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell("bgr_core")
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.pcache = {}
        self.mos_cache = {}
        self.terms = []      # (net, kind, x1, y1, x2, y2, tag) kind 'm1' or 'm3'
        self.obst_m2 = []    # (net, box) Metal2 shapes other than access pads
        self.obst_m3 = []    # (net, box) fixed Metal3 (access bars, npn columns)
        self.vss_leads = []  # Metal1 leads of the resistor chains' VSS ends

    # -- primitives ---------------------------------------------------------
    def rect(self, layer, x1, y1, x2, y2, cell=None):
        c = cell or self.top
        c.shapes(self.li[layer]).insert(
            pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, layer, text, x, y):
        self.top.shapes(self.li[layer]).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcache:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                raise RuntimeError(f"PCell {name} {params} did not load (KLAYOUT_PATH?)")
            self.pcache[key] = c
        return self.pcache[key]

    def place(self, cell, x, y, mirror_y=False, parent=None):
        # mirror_y: mirror at the x axis (y -> -y) before the shift
        t = pya.Trans(pya.Trans.M0 if mirror_y else pya.Trans.R0, nm(x), nm(y))
        (parent or self.top).insert(pya.CellInstArray(cell.cell_index(), t))

    def shapes_of(self, cell, layer):
        out = set()
        for s in cell.shapes(self.li[layer]).each():
            b = s.bbox()
            out.add((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
        return sorted(out)

    def conts_in(self, x1, y1, x2, y2, cell=None, pitch=0.36):
        # a row/array of 0.16 contacts (pitch 0.36 at the least), centred in the box
        n_x = max(1, int((x2 - x1 - 0.16) / pitch + 1e-9) + 1)
        n_y = max(1, int((y2 - y1 - 0.16) / pitch + 1e-9) + 1)
        x0 = (x1 + x2) / 2 - ((n_x - 1) * pitch) / 2
        y0 = (y1 + y2) / 2 - ((n_y - 1) * pitch) / 2
        for i in range(n_x):
            for j in range(n_y):
                cx, cy = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08, cell)

    def term(self, net, kind, box, tag):
        x1, y1, x2, y2 = box
        self.terms.append((net, kind, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), tag))

    # -- MOS with local wiring ---------------------------------------------
    def mos_cell(self, name):
        """Wrapper cell: PCell + gate strap/contact, drain bar (south side),
        source strips extended north to y = yr (returned).  Local origin is the
        PCell origin; the active area spans y = 0 .. wf."""
        if name in self.mos_cache:
            return self.mos_cache[name]
        kind, d, g, s, b, w, l, ng = MOS[name]
        pc = self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        cell = self.ly.create_cell("w_" + name)
        self.place(pc, 0, 0, parent=cell)
        act = self.shapes_of(pc, "Activ")
        ax2 = max(a[2] for a in act)
        ay2 = max(a[3] for a in act)
        gates = [gp for gp in self.shapes_of(pc, "GatPoly")]
        strips = sorted({m for m in self.shapes_of(pc, "Metal1")}, key=lambda m: m[0])
        assert len(strips) == ng + 1, (name, strips)
        assert len(gates) == ng, (name, gates)
        # gate strap in GatPoly below the active, contact at the west end
        gy1, gy2 = -0.48, -0.18
        for gp in gates:
            if gp[1] > gy2:
                self.rect("GatPoly", gp[0], gy2, gp[2], gp[1], cell)
        gx_end = max(gp[2] for gp in gates)
        self.rect("GatPoly", -0.60, gy1, gx_end, gy2, cell)
        self.rect("Cont", -0.53, -0.41, -0.37, -0.25, cell)
        # gate pad: from west of the active east under the device up to the
        # first drain strip (which crosses this level on its way south)
        dstr = strips[1::2]
        gpad = (-1.05, gy1 - 0.02, dstr[0][0] - 0.22, gy2 - 0.02)
        self.rect("Metal1", *gpad, cell=cell)
        if kind == "pmos":
            # keep the whole gate strap p-doped like the gates
            self.rect("pSD", -0.80, -0.60, gx_end + 0.05, 0.0, cell)
        # drain strips down to the drain bar
        dy1, dy2 = -1.00, -0.70
        for m in dstr:
            self.rect("Metal1", m[0], dy2, m[2], m[1], cell)
        # the bar runs west under the gate pad (0.2 below it) and a little
        # east of the last drain strip: a long bar leaves the router room
        dx1, dx2 = -1.05, max(dstr[-1][2], ax2 - 0.07) + 0.15
        dbar = (dx1, dy1, dx2, dy2)
        self.rect("Metal1", *dbar, cell=cell)
        self.mos_cache[name] = (cell, dict(
            kind=kind, d=d, g=g, s=s, gpad=gpad, dbar=dbar, sstrips=strips[0::2],
            ay2=ay2, ax2=ax2, psd_top=max([p[3] for p in self.shapes_of(pc, "pSD")] + [ay2])))
        return self.mos_cache[name]

    def mos_row(self, names, x0, rail_y, side, gap=None, rail_net=None):
        """Row of MOS hanging on a supply rail.  side='below': devices under the
        rail (access bars point south); side='above': mirrored, above the rail
        (access bars point north).  rail_y is the rail edge facing the devices.
        rail_net None: no rail; each device gets its own source bar (0.4 high)
        where the rail would be, as an access bar of its source net.
        Returns (x_end, ymin, ymax) of the devices."""
        cells = [self.mos_cell(n) for n in names]
        top_ext = max(info["psd_top"] for _, info in cells)
        yr = snap(top_ext + 0.30)          # local y of the rail edge
        x = x0
        ys = []
        for n, (cell, info) in zip(names, cells):
            x += 1.05                     # room for the gate pad west of the active
            if side == "below":
                oy, sgn = rail_y - yr, 1
                self.place(cell, x, oy)
            else:
                oy, sgn = rail_y + yr, -1
                self.place(cell, x, oy, mirror_y=True)

            def gl(box):
                return (x + box[0], oy + sgn * box[1], x + box[2], oy + sgn * box[3])
            for m in info["sstrips"]:
                self.rect("Metal1", *gl((m[0], m[3], m[2], yr)))
            self.term(info["d"], "m1", gl(info["dbar"]), n + ".D")
            self.term(info["g"], "m1", gl(info["gpad"]), n + ".G")
            if rail_net is None:
                ss = info["sstrips"]
                sbar = gl((ss[0][0], yr, ss[-1][2], yr + 0.40))
                self.rect("Metal1", *sbar)
                self.term(info["s"], "m1", sbar, n + ".S")
                ys.append(oy + sgn * (yr + 0.40))
            elif info["s"] != rail_net:
                raise RuntimeError(f"{n}: source {info['s']} is not the rail net {rail_net}")
            ys += [oy + sgn * -1.0, oy + sgn * yr]
            x += info["ax2"] + (DEV_GAP if gap is None else gap)
        return x, min(ys), max(ys)

    # -- blocks -------------------------------------------------------------
    def pair_block(self, names, tail_net, x0, y0):
        """A PMOS pair inside an n+ guard ring (VDD) in NWell; sources on a
        common tail bar north of the devices.  (x0, y0) = lower-left of the ring."""
        cells = [self.mos_cell(n) for n in names]
        yr = snap(max(i["psd_top"] for _, i in cells) + 0.30)
        margin = 1.3
        ring_w = 0.6
        # device origins inside the ring
        dy = y0 + ring_w + margin + 1.0
        x = x0 + ring_w + margin
        xs = []
        for n, (cell, info) in zip(names, cells):
            if info["s"] != tail_net:
                raise RuntimeError(f"{n}: source {info['s']} is not the tail net {tail_net}")
            x += 1.05
            self.place(cell, x, dy)
            self.term(info["d"], "m1", (x + info["dbar"][0], dy + info["dbar"][1],
                                        x + info["dbar"][2], dy + info["dbar"][3]), n + ".D")
            self.term(info["g"], "m1", (x + info["gpad"][0], dy + info["gpad"][1],
                                        x + info["gpad"][2], dy + info["gpad"][3]), n + ".G")
            for m in info["sstrips"]:
                self.rect("Metal1", x + m[0], dy + m[3], x + m[2], dy + yr)
            xs.append((x, x + info["ax2"]))
            x += info["ax2"] + DEV_GAP
        tail = (xs[0][0], dy + yr, xs[-1][1], dy + yr + 0.40)
        self.rect("Metal1", *tail)
        self.term(tail_net, "m1", tail, "/".join(names) + ".S")
        x2 = xs[-1][1] + margin + ring_w
        y2 = tail[3] + margin + ring_w
        self.ring(x0, y0, x2, y2, "n")
        self.rect("NWell", x0 - 0.5, y0 - 0.5, x2 + 0.5, y2 + 0.5)
        self.term("VDD", "m1", (x0 + 0.6, y2 - 0.6, x2 - 0.6, y2), "/".join(names) + " ring")
        return x2, y2

    def npn_block(self, x0, y0):
        """npn13G2 array (NPN_ROWS) in a p+ guard ring (VSS).  Per unit, collector
        and base are joined on Metal1 east of the emitters.  Per row, a Metal2
        strap over the emitters lands with Via1 on the ring at both ends (VSS);
        above each row two Metal2 straps (nc, ne2) take the C/B pads of the
        row's Q1 and Q2 units and end on a Metal3 column over the ring (nc west,
        ne2 east).  Dummies: C/B joined to the emitter strap by a Via1.
        (x0, y0) = lower-left of the ring.  Returns the upper-right corner."""
        cells = {k: self.pcell("npn13G2", {"Nx": nx}) for k, nx in NPN_NX.items()}
        if not NPN_FULL_DUMMIES:
            cells["D"] = self.dummy_npn(cells["D"])
        ext = {}
        for k, pc in cells.items():
            bb = pc.bbox()
            ext[k] = (bb.left * DBU, bb.bottom * DBU, bb.right * DBU, bb.top * DBU)
        by1, by2 = ext["D"][1], ext["D"][3]

        def row_width(row):
            return sum(ext[k][2] - ext[k][0] for k in row) + NPN_XGAP * (len(row) - 1)
        width = max(row_width(r) for r in NPN_ROWS)
        gap, ring_w = 0.9, 0.8
        ix0 = x0 + ring_w + gap
        cy0 = y0 + ring_w + gap - by1
        nrows = len(NPN_ROWS)
        x2 = ix0 + width + gap + ring_w
        y2 = cy0 + (nrows - 1) * NPN_ROW_PITCH + by2 + gap + ring_w
        self.ring(x0, y0, x2, y2, "p", width=ring_w)
        col = {"nc": x0 + ring_w / 2, "ne2": x2 - ring_w / 2}
        strap_ys = {"nc": [], "ne2": []}
        count = {"1": 0, "2": 0}
        rows = []        # (centre y, holds C/B straps)
        for r, row in enumerate(NPN_ROWS):
            cy = cy0 + r * NPN_ROW_PITCH
            x = ix0 + (width - row_width(row)) / 2
            units = {"nc": [], "ne2": []}
            for k in row:
                ox = x - ext[k][0]
                self.place(cells[k], ox, cy)
                nx = NPN_NX[k]
                xe = ox + 1.85 * (nx - 1)          # centre of the last emitter
                # collector strip (top) joined to the base strip (bottom) east of
                # the last emitter
                ctop = 1.25 if nx == 1 else 1.46
                self.rect("Metal1", xe + 0.625, cy - 1.26, xe + 0.925, cy + ctop)
                xc = ox + 1.85 * (nx - 1) / 2      # centre of the unit
                if k == "D":
                    # dummy: C/B on the emitter Metal2 (VSS)
                    self.rect("Via1", xe + 0.68, cy - 0.095, xe + 0.87, cy + 0.095)
                else:
                    net = NPN_NET[k]
                    count[k] += 1
                    ys = cy + NPN_STRAP_Y[net]
                    hw = 0.3 if nx == 1 else 0.45
                    self.rect("Metal1", xc - hw, cy + 1.01, xc + hw, ys + 0.2)
                    vxs = [xc] if nx == 1 else [xc - 0.25, xc + 0.25]
                    for vx in vxs:
                        self.rect("Via1", vx - 0.095, ys - 0.095, vx + 0.095, ys + 0.095)
                    units[net].append(xc)
                x += ext[k][2] - ext[k][0] + NPN_XGAP
            # the emitter strap across the row (Metal2) is drawn with the VSS plane
            # (vss_plane), as wide as the C/B straps around it allow; here its Via1s
            # onto the ring at both ends
            rows.append((cy, any(units.values())))
            for xe in (x0 + ring_w / 2, x2 - ring_w / 2):
                self.rect("Via1", xe - 0.095, cy - 0.305, xe + 0.095, cy - 0.115)
                self.rect("Via1", xe - 0.095, cy + 0.115, xe + 0.095, cy + 0.305)
            # C/B straps of the row's Q1 (nc, to the west column) and Q2 (ne2, east)
            for net, xs in units.items():
                if not xs:
                    continue
                ys = cy + NPN_STRAP_Y[net]
                if net == "nc":
                    box = (col[net] - 0.2, ys - 0.2, max(xs) + 0.5, ys + 0.2)
                else:
                    box = (min(xs) - 0.5, ys - 0.2, col[net] + 0.2, ys + 0.2)
                self.rect("Metal2", *box)
                self.obst_m2.append((net, box))
                self.rect("Via2", col[net] - 0.095, ys - 0.095, col[net] + 0.095, ys + 0.095)
                strap_ys[net].append(ys)
        if count != {"1": 32, "2": 32}:
            raise RuntimeError(f"npn array holds {count} Q1/Q2 units, the schematic 32/32")
        # Metal3 columns over the ring, up past the ring; their top is the access point
        ytop = y2 + 1.0
        for net, xc in col.items():
            box = (xc - 0.2, min(strap_ys[net]) - 0.2, xc + 0.2, ytop)
            self.rect("Metal3", *box)
            self.obst_m3.append((net, box))
            self.term(net, "m3", (xc - 0.15, ytop - 0.4, xc + 0.15, ytop), f"npn {net} column")
        # VSS leaves the array through the VSS plane (vss_plane), not the router
        self.npn = dict(x0=x0, y0=y0, x2=x2, y2=y2, ring_w=ring_w, rows=rows, col=col)
        return x2, y2

    def dummy_npn(self, unit):
        """A dummy npn unit: every shape of the npn13G2 Nx=1 cell except the
        emitter window EmWind (33/0), the emitter Via1s, the base contact and the
        cell's text.  Without EmWind the kit's LVS deck (and kpex's) extracts no
        device from it (its npn13G2 is recognised by the emitter window); the
        rest of the cell (TRANS, Activ, Activ.mask, nSD.block, pSD, collector
        contact, Metal1, Metal2) is drawn as in the active units."""
        cell = self.ly.create_cell("npn13G2_dummy")

        def reg(layer):
            li = self.ly.find_layer(*layer)
            return pya.Region() if li is None else pya.Region(unit.begin_shapes_rec(li))
        # The dummy's emitter Via1s are left out too: each via is a node and a
        # resistor in the RC extraction (the dummy's Metal1 emitter pad floats;
        # its Metal2 lies under the row's VSS strap).
        # Without the emitter window the deck checks the cell as plain layout:
        # the base contact inside nSD.block breaks nSDB.e and the cell's 0.04 um
        # Metal1 end cover of its contact bars breaks CntB.h1.  The dummy
        # therefore has no base contact (its base is tied to nothing) and a
        # 0.05 um Metal1 cover around its collector contact bar.
        cont = reg((6, 0))
        cont = cont - cont.interacting(reg((7, 21)))
        for li in self.ly.layer_indexes():
            info = self.ly.get_info(li)
            key = (info.layer, info.datatype)
            if key in ((33, 0), (63, 0), (19, 0)):
                continue
            r = reg(key)
            if key == (6, 0):
                r = cont
            elif key == (8, 0):
                r = (r + cont.sized(nm(0.05))).merged()
            if not r.is_empty():
                cell.shapes(li).insert(r)
        return cell

    def res_block(self, x0, y0):
        """Rows of straight rppd chains (RES_ROWS, bottom to top) in a p+ guard
        ring (VSS).  Odd rows are shifted by half a pitch, so that the pins of two
        neighbouring rows alternate in the lane between them.  Each signal end is
        brought on Metal1 to a short horizontal bar in a lane next to its row
        (neighbouring ends of the same net share one bar), so that the router can
        choose the column of its vertical; VSS ends go straight onto the ring.
        Returns the upper-right corner of the ring."""
        ring_w = 0.6
        gap = 1.4
        row_gap = 2.6
        p = RES_PITCH
        unit = self.pcell("rppd", {"w": RES_W, "l": RES_L, "b": "0"})
        bb = unit.bbox()
        ux1, uy1, ux2, uy2 = bb.left * DBU, bb.bottom * DBU, bb.right * DBU, bb.top * DBU
        pins = self.shapes_of(unit, "Metal1.pin")
        pin_bot = [q for q in pins if q[1] < 0][0]
        pin_top = [q for q in pins if q[1] > 0][0]
        nrows = len(RES_ROWS)
        row_h = uy2 - uy1
        yb = [y0 + ring_w + gap - uy1 + k * (row_h + row_gap) for k in range(nrows)]
        lanes = ([yb[0] + uy1 - gap / 2]
                 + [yb[k] + uy2 + row_gap / 2 for k in range(nrows - 1)]
                 + [yb[-1] + uy2 + gap / 2])
        y2 = yb[-1] + uy2 + gap + ring_w
        reqs = [[] for _ in lanes]     # (centre x, pin box, net, tag)
        fixed = [[] for _ in lanes]    # VSS leads crossing a lane (x1, x2)
        xs0 = x0 + ring_w + gap - ux1
        x_ends = []
        placed = set()
        for k, row in enumerate(RES_ROWS):
            x = xs0 + (p / 2 if k % 2 else 0.0)
            for name in row:
                a, b, n, flip, mx = RES[name]
                placed.add(name)
                pc = self.pcell("rppd", {"w": RES_W, "l": RES_L, "b": "0",
                                         "NumberOfSegments": n, "SegmentConnection": "Serial",
                                         "SegmentSpacing": f"{p}u"})
                code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M0,
                        (False, True): pya.DTrans.M90, (True, True): pya.DTrans.R180}[(flip, mx)]
                t = pya.DTrans(code, x + ((n - 1) * p + 1.0 if mx else 0.0),
                               yb[k] + (RES_LEN if flip else 0.0))
                self.top.insert(pya.DCellInstArray(pc.cell_index(), t))
                lp = pin_top if n % 2 == 1 else pin_bot
                first = t * pya.DBox(*pin_bot)
                last = t * pya.DBox(lp[0] + (n - 1) * p, lp[1], lp[2] + (n - 1) * p, lp[3])
                for net, box, tag in ((a, first, name + ".a"), (b, last, name + ".b")):
                    lane = k if box.center().y < yb[k] + RES_LEN / 2 else k + 1
                    cx = box.center().x
                    if net == "VSS":
                        if lane == 0:
                            lead = (box.left, y0 + 0.1, box.right, box.top)
                        elif lane == nrows:
                            lead = (box.left, box.bottom, box.right, y2 - 0.1)
                        else:
                            raise RuntimeError(tag + ": a VSS end must face the ring")
                        self.rect("Metal1", *lead)
                        self.vss_leads.append(lead)
                        fixed[lane].append((box.left, box.right))
                    else:
                        reqs[lane].append((cx, (box.left, box.bottom, box.right, box.top), net, tag))
                x += n * p
            x_ends.append(x)
        if placed != set(RES):
            raise RuntimeError(f"resistors not placed: {sorted(set(RES) - placed)}")
        x2 = max(x_ends) - p + ux2 + gap + ring_w
        inner = (x0 + ring_w + 0.4, x2 - ring_w - 0.4)
        for lane, lst in enumerate(reqs):
            ly = lanes[lane]
            lst.sort(key=lambda r: r[0])
            groups = []
            for r in lst:
                prev = groups[-1][-1] if groups else None
                if (prev is not None and prev[2] == r[2] and r[0] - prev[0] < 2 * p + 0.01
                        and not any(prev[0] < (f1 + f2) / 2 < r[0] for f1, f2 in fixed[lane])):
                    groups[-1].append(r)
                else:
                    groups.append([r])
            for gi, grp in enumerate(groups):
                c1, c2 = grp[0][0], grp[-1][0]
                lo, hi = max(inner[0], c1 - 2.5), min(inner[1], c2 + 2.5)
                if gi > 0:
                    lo = max(lo, (groups[gi - 1][-1][0] + c1) / 2 + 0.15)
                if gi + 1 < len(groups):
                    hi = min(hi, (c2 + groups[gi + 1][0][0]) / 2 - 0.15)
                for f1, f2 in fixed[lane]:
                    if f2 < c1:
                        lo = max(lo, f2 + 0.3)
                    elif f1 > c2:
                        hi = min(hi, f1 - 0.3)
                bar = (snap(lo), snap(ly - 0.15), snap(hi), snap(ly + 0.15))
                self.rect("Metal1", *bar)
                for cx, box, net, tag in grp:
                    self.rect("Metal1", snap(cx - 0.15), min(box[1], bar[1]),
                              snap(cx + 0.15), max(box[3], bar[3]))
                self.term(grp[0][2], "m1", bar, "/".join(r[3] for r in grp))
        self.ring(x0, y0, x2, y2, "p", width=ring_w)
        # VSS leaves the block through the VSS plane (vss_plane), not the router
        self.res = dict(x0=x0, y0=y0, x2=x2, y2=y2, ring_w=ring_w, lanes=lanes)
        return x2, y2

    def cap_block(self, name, x0, y0):
        """cmim; its bottom plate (Metal5) brought out north, its top plate
        (TopMetal1) brought out east to a TopVia1 on a Metal5 island; both go
        down to a Metal3 access bar.  (x0, y0) = lower-left of the Metal5
        plate.  Returns the upper-right corner of the block."""
        top_net, bot_net, side = CAPS[name]
        pc = self.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
        bb = pc.bbox()
        ox, oy = x0 - bb.left * DBU, y0 - bb.bottom * DBU
        self.place(pc, ox, oy)
        plate_top = y0 + bb.height() * DBU
        # bottom plate tab (north)
        tx = x0 + 3.0
        self.rect("Metal5", tx - 0.5, plate_top - 0.1, tx + 0.5, plate_top + 1.7)
        self.via_m3_m5(tx, plate_top + 1.2)
        self.m3_bar(bot_net, tx, plate_top + 1.2, tx - 2.0, tx + 2.0, name + ".bot")
        # top plate tab (east): TopMetal1 to a TopVia1 on a Metal5 island
        ex = ox + side + 0.6 + 1.4
        tm = self.shapes_of(pc, "TopMetal1")
        ey = oy + max(q[3] for q in tm) - 1.5   # the tab inside the plate's TopMetal1
        # the tab starts 1 um inside the plate's own TopMetal1 (the PCell insets
        # it by 0.51 um at 30 um); a tab abutting the MIM edge breaks MIM.e
        self.rect("TopMetal1", ox + max(q[2] for q in tm) - 1.0, ey - 0.9, ex + 0.9, ey + 0.9)
        tv = self.pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1",
                                      "vn_columns": 1, "vn_rows": 1})
        self.place(tv, ex, ey)
        self.via_m3_m5(ex, ey)
        self.m3_bar(top_net, ex, ey, ex - 0.6, ex + 1.5, name + ".top")
        return ex + 1.5, plate_top + 1.7

    def rail(self, x1, x2, y1, y2, kind):
        """Supply rail: Metal1 over a contacted tap (n+ in NWell for 'n', p+ for 'p')."""
        self.rect("Metal1", x1, y1, x2, y2)
        ym = (y1 + y2) / 2
        self.rect("Activ", x1 + 0.1, ym - 0.15, x2 - 0.1, ym + 0.15)
        if kind == "p":
            self.rect("pSD", x1, ym - 0.30, x2, ym + 0.30)
        self.conts_in(x1 + 0.1 + 0.07, ym - 0.08, x2 - 0.1 - 0.07, ym + 0.08, pitch=TAP_CONT_PITCH)

    def ring(self, x1, y1, x2, y2, kind, width=0.6):
        """Closed guard ring: Activ + Cont + Metal1 (+pSD for a p+ ring); the
        box is the outer edge."""
        w = width
        sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2),
                 (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
        for sx1, sy1, sx2, sy2 in sides:
            self.rect("Metal1", sx1, sy1, sx2, sy2)
            self.rect("Activ", sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)
            if kind == "p":
                self.rect("pSD", sx1, sy1, sx2, sy2)
        c = w / 2
        # contacts: horizontal sides over the full length, vertical sides between
        self.conts_in(x1 + c - 0.08 + 0.3, y1 + c - 0.08, x2 - c + 0.08 - 0.3, y1 + c + 0.08, pitch=TAP_CONT_PITCH)
        self.conts_in(x1 + c - 0.08 + 0.3, y2 - c - 0.08, x2 - c + 0.08 - 0.3, y2 - c + 0.08, pitch=TAP_CONT_PITCH)
        self.conts_in(x1 + c - 0.08, y1 + w + 0.3, x1 + c + 0.08, y2 - w - 0.3, pitch=TAP_CONT_PITCH)
        self.conts_in(x2 - c - 0.08, y1 + w + 0.3, x2 - c + 0.08, y2 - w - 0.3, pitch=TAP_CONT_PITCH)

    def m3_bar(self, net, x, y, x1, x2, tag):
        # horizontal Metal3 access bar through (x, y): the vertical may start
        # anywhere on it
        # 0.4 high: it covers the 0.4 x 0.4 Metal3 pad of the via below it
        self.rect("Metal3", x1, y - 0.2, x2, y + 0.2)
        self.obst_m3.append((net, (x1, y - 0.2, x2, y + 0.2)))
        self.term(net, "m3", (x1, y - 0.2, x2, y + 0.2), tag)

    def via_m3_m5(self, x, y):
        # Via3 + Metal4 pad + Via4; the Metal3 end comes from the vertical,
        # the Metal5 from the shape it lands on.  Pads 0.4 x 0.4 for the
        # minimum metal area (0.144 um2).
        self.rect("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal5", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via_m1_m3(self, x, y):
        # access via stack; the Metal2 pad is 0.3 x 0.5 for the minimum area
        self.rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # -- VSS plane ----------------------------------------------------------
    def vss_plane(self, rail, rail_x2, corner_x2):
        """The core's ground: one Metal2 plane that joins the npn emitters, the
        resistor chains' VSS ends, the NMOS rail and the VSS pin (a Metal2 pin on
        it), so that the emitters reach the pin without changing layer; a Metal3
        sheet over the npn array in parallel.  Drawn after the router, around
        every shape of another net on Metal2 and Metal3.  It replaces the path VSS
        used to take through the router (single-cut via stacks and a 0.3 um Metal4
        track): the router now joins only the NMOS rail and MSL's gate, which
        carries no current.

          Metal1  fill between the resistor ring's top side and the NMOS rail, and
                  between the two guard rings (the rings, the rail and the leads of
                  the resistor ends are VSS Metal1 already)
          Metal2  the npn rows' emitter straps, as wide as the C/B straps between
                  them allow (5.6 um, 0.3 um from them), and buses: a spine between
                  the two blocks, the corner west of the cmim up to the rail, two
                  bands 1 um apart over the resistor block's top row (26 um and
                  16 um high: no band wider than the kit's 30 um without a slit) and
                  the rail to the pin, one band over its bottom row and one along its
                  west side
          Metal3  over the npn array, in strips tied together above the array's
                  ring, and over the corner west of the cmim
          Via1    arrays on the rail, on the ring's top side and on the leads of
                  the resistor ends; Via2 arrays where Metal2 and Metal3 overlap

        Each via is a node of the RC extraction, and the simulated (reduced)
        netlist keeps the supply's resistors: the via grids are coarse where the
        plane is wide (VSS_PITCH; README.md gives what denser grids gave: the
        same VREF shift for three times the resistors).

        rail: (y1, y2) of the NMOS rail, which runs from x 0 to rail_x2; corner_x2:
        the plane stays west of it (the cmim plates)."""
        R, N = self.res, self.npn
        ry1, ry2 = rail

        def reg(boxes):
            r = pya.Region()
            for b in boxes:
                r.insert(pya.Box(nm(b[0]), nm(b[1]), nm(b[2]), nm(b[3])))
            return r.merged()

        def grown(boxes, d):
            return reg([(b[0] - d, b[1] - d, b[2] + d, b[3] + d) for b in boxes])

        def cleaned(r):
            # no part narrower than 0.3 um (the cut-outs leave no slivers)
            return (r.sized(-nm(0.15)).sized(nm(0.15)) & r).merged()

        def plane(wanted, others):
            # 0.3 um from every shape of another net, 0.6 um where the plane is
            # wider than 9 um (Mn.f asks 0.6 um next to lines wider than 10 um)
            r = cleaned(reg(wanted) - grown(others, 0.3))
            wide = r.sized(-nm(4.5)).sized(nm(4.5))
            return cleaned(r - (grown(others, 0.6) & wide))

        def top_shapes(layer):
            return pya.Region(self.top.shapes(self.li[layer])).merged()

        old_vias, taken_vias = {}, {}

        def via_grid(allowed, layer, px, py, enc=0.06):
            """Via centres inside `allowed`, each via with `enc` of it around, in
            columns and rows at least px and py apart (evenly spread over each
            rectangle of the allowed area; one line along a narrow one), 0.29 um
            (V*.b1) from each other and from every via already drawn on `layer`."""
            inner = allowed.sized(-nm(enc + 0.095)).merged()
            if layer not in old_vias:
                old_vias[layer] = pya.Region(
                    self.top.begin_shapes_rec(self.li[layer])).sized(nm(0.29 + 0.095))
                taken_vias[layer] = {}
            old, taken = old_vias[layer], taken_vias[layer]
            step = nm(0.19 + 0.29)
            out = []

            def spread(a, b, p):
                n = int((b - a) // nm(p)) + 1
                if n == 1:
                    return [(a + b) // 2]
                return [a + (b - a) * k // (n - 1) for k in range(n)]
            for poly in inner.each():
                for piece in poly.decompose_trapezoids():
                    if not piece.is_box():
                        raise RuntimeError(f"VSS plane: {layer} area not Manhattan at {piece}")
                    bb = piece.bbox()
                    for x in spread(bb.left, bb.right, px):
                        for y in spread(bb.bottom, bb.top, py):
                            x, y = nm(snap(x * DBU)), nm(snap(y * DBU))
                            if not bb.contains(pya.Point(x, y)):
                                continue
                            key = (x // step, y // step)
                            near = [taken.get((key[0] + a, key[1] + b)) for a in (-1, 0, 1) for b in (-1, 0, 1)]
                            if any(q is not None and abs(q.x - x) < step and abs(q.y - y) < step for q in near):
                                continue
                            dot = pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))
                            if not dot.interacting(old).is_empty():
                                continue
                            taken[key] = pya.Point(x, y)
                            out.append(pya.Point(x, y))
            return out

        def draw_vias(layer, centres):
            h = nm(0.095)
            for c in centres:
                self.top.shapes(self.li[layer]).insert(pya.Box(c.x - h, c.y - h, c.x + h, c.y + h))

        # ---- shapes of other nets on Metal2 and Metal3, all accounted for
        pads = {n: [] for n in ("VSS", "other")}
        verts = {n: [] for n in ("VSS", "other")}
        for net, xv, yc, yt, kind, tag in self.placed:
            k = "VSS" if net == "VSS" else "other"
            if kind == "m1":
                pads[k].append((xv - 0.15, yc - 0.25, xv + 0.15, yc + 0.25))
            verts[k].append(vert_box(xv, yc, yt))
        other_m2 = [b for n, b in self.obst_m2 if n != "VSS"] + pads["other"]
        other_m3 = [b for n, b in self.obst_m3 if n != "VSS"] + verts["other"]
        for layer, known in (("Metal2", other_m2 + pads["VSS"]),
                             ("Metal3", other_m3 + verts["VSS"])):
            left = top_shapes(layer) - reg(known)
            if not left.is_empty():
                raise RuntimeError(f"VSS plane: {layer} shapes of unknown net at {left.bbox()}")
        for ci in self.top.called_cells():
            c = self.ly.cell(ci)
            if not c.shapes(self.li["Metal2"]).is_empty() and not c.name.startswith("npn13G2"):
                raise RuntimeError(f"VSS plane: cell {c.name} holds Metal2 the plane does not know")

        # ---- Metal1: rail to the resistor ring's top side, ring to ring
        m1_fill = [(R["x0"], R["y2"] - R["ring_w"], R["x2"], ry2),
                   (R["x2"] - R["ring_w"], N["y0"], N["x0"] + N["ring_w"], N["y2"])]
        for b in m1_fill:
            self.rect("Metal1", *b)
        nw = N["ring_w"]
        m1_leads = reg(self.vss_leads)
        m1_rail = reg(m1_fill[:1] + [(R["x0"], ry1, rail_x2, ry2)]) - m1_leads

        # ---- Metal2
        spine_x1 = R["x2"] - 10.0
        rows = N["rows"]
        strap = []
        for r, (cy, cb) in enumerate(rows):
            lo = cy - 3.8 if r > 0 else N["y0"] + 0.1
            if cb:
                hi = cy + 1.8
            elif r + 1 < len(rows):
                hi = rows[r + 1][0] - 3.8
            else:
                hi = N["y2"] + 2.3
            strap.append((spine_x1, lo, N["x2"] - 0.1, hi))
        buses = [
            (spine_x1, R["y0"] + 0.1, N["x0"] + nw, N["y2"] + 2.3),          # spine
            (spine_x1, N["y2"], corner_x2, ry2),                               # corner
            (R["x0"] + 0.1, ry2 - 26.0, corner_x2, ry2),                       # top bus
            (R["x0"] + 0.1, R["lanes"][-2] + 1.5, corner_x2, ry2 - 27.0),      # and below it
            (R["x0"] + 0.1, ry1, rail_x2, ry2),                                # on the rail
            (R["x0"] + 0.1, R["y0"] + 0.1, spine_x1 + 1.0, R["y0"] + 20.0),    # bottom bus
            (R["x0"] + 0.1, R["y0"] + 0.1, R["x0"] + 3.0, ry2),                # west side
        ]
        m2 = plane(strap + buses, other_m2)
        seed = reg(strap)
        via1 = []
        kept = pya.Region()
        for poly in m2.each():
            p = pya.Region(poly)
            v = (via_grid(p & m1_leads, "Via1", *VSS_PITCH["leads"])
                 + via_grid(p & m1_rail, "Via1", *VSS_PITCH["rail"]))
            if p.interacting(seed).is_empty() and len(v) < 2:
                continue      # an island the cut-outs left: not drawn
            kept.insert(poly)
            via1 += v
        self.top.shapes(self.li["Metal2"]).insert(kept)
        draw_vias("Via1", via1)
        m2 = kept

        # ---- Metal3
        ax1, ax2 = N["x0"] + nw + 0.1, N["x2"] - nw - 0.1
        n_strips = max(1, int((ax2 - ax1 + 1.0) // 21.0) + 1)
        sw = (ax2 - ax1 - (n_strips - 1) * 1.0) / n_strips
        m3_boxes = [(snap(ax1 + k * (sw + 1.0)), N["y0"] + 0.1,
                     snap(ax1 + k * (sw + 1.0) + sw), N["y2"] + 2.3) for k in range(n_strips)]
        m3_boxes += [(ax1, N["y2"], ax2, N["y2"] + 2.3),                      # strips tied at the top
                     (ax1, N["y2"], corner_x2, ry2)]                            # corner
        m3 = plane(m3_boxes, other_m3)
        array = reg([(ax1 - 1.0, N["y0"], ax2 + 1.0, N["y2"])])
        via2 = []
        kept = pya.Region()
        for poly in m3.each():
            p = pya.Region(poly) & m2
            v = (via_grid(p & array, "Via2", *VSS_PITCH["array"])
                 + via_grid(p - array, "Via2", *VSS_PITCH["corner"]))
            if len(v) < 4:
                continue
            kept.insert(poly)
            via2 += v
        self.top.shapes(self.li["Metal3"]).insert(kept)
        draw_vias("Via2", via2)
        self.vss_counts = dict(via1=len(via1), via2=len(via2))

    # -- routing ------------------------------------------------------------
    def route(self, band_y1, band_y2):
        nets = sorted({t[0] for t in self.terms})
        if set(nets) != circuit_nets():
            raise RuntimeError(f"terminals cover nets {nets}, the circuit has {sorted(circuit_nets())}")
        for n in nets:
            if sum(1 for t in self.terms if t[0] == n) < 2:
                raise RuntimeError(f"net {n} has a single access point: nothing to route")

        # track order: nets whose terminals sit higher get the higher tracks
        def mean_y(n):
            ys = [(t[3] + t[5]) / 2 for t in self.terms if t[0] == n]
            return sum(ys) / len(ys)
        order = sorted(nets, key=mean_y, reverse=True)
        need = len(order) * TRACK_PITCH
        if need > band_y2 - band_y1 + 1e-9:
            raise RuntimeError(f"track band too small: {band_y2 - band_y1:.2f} < {need:.2f}")
        track = {n: snap(band_y2 - TRACK_PITCH / 2 - i * TRACK_PITCH) for i, n in enumerate(order)}

        def overlap(a, b, sp):
            return a[0] < b[2] + sp and b[0] < a[2] + sp and a[1] < b[3] + sp and b[1] < a[3] + sp

        # candidate columns per terminal: (x, vertical box, Metal2 pad box or None)
        cands = []
        for i, (net, kind, x1, y1, x2, y2, tag) in enumerate(self.terms):
            yc = snap((y1 + y2) / 2)
            yt = track[net]
            if kind == "m1":
                lo, hi = x1 + VSTK_W / 2, x2 - VSTK_W / 2
                if y2 - y1 < VSTK_H - 1e-9:
                    raise RuntimeError(f"{tag}: access bar too low for a via stack")
            else:
                lo, hi = x1 + M3_W / 2, x2 - M3_W / 2
            if hi < lo - 1e-9:
                raise RuntimeError(f"{tag}: access bar too narrow")
            xs = []
            c = (lo + hi) / 2
            for k in range(0, 4000):
                for v in (c + k * 0.05, c - k * 0.05):
                    if lo - 1e-9 <= v <= hi + 1e-9 and snap(v) not in xs:
                        xs.append(snap(v))
                if c + k * 0.05 > hi and c - k * 0.05 < lo:
                    break
            cl = []
            for xv in xs:
                vbox = vert_box(xv, yc, yt)
                pbox = (xv - 0.15, yc - 0.25, xv + 0.15, yc + 0.25) if kind == "m1" else None
                # fixed Metal2 (npn emitters, straps) is never moved
                if pbox and any(on != net and overlap(pbox, ob, M3_SPACE) for on, ob in self.obst_m2):
                    continue
                if any(on != net and overlap(vbox, ob, M3_SPACE) for on, ob in self.obst_m3):
                    continue
                cl.append((xv, vbox, pbox))
            if not cl:
                raise RuntimeError(f"{tag}: every column blocked by fixed Metal2")
            cands.append(cl)

        # greedy placement with rip-up: a terminal that finds no free column
        # takes the column with the fewest blockers and the blockers go back
        # into the queue
        placed = {}
        queue = sorted(range(len(self.terms)), key=lambda i: len(cands[i]))
        tries = {}

        def blockers(i, cand):
            net = self.terms[i][0]
            out = []
            for j, (cj, vj, pj) in placed.items():
                if self.terms[j][0] == net:
                    # same net: one column or a full Metal3 space apart (the
                    # verticals meet at the track)
                    d = abs(cj - cand[0])
                    if 1e-6 < d < M3_W + M3_SPACE and overlap(cand[1], vj, M3_SPACE):
                        out.append(j)
                    continue
                if overlap(cand[1], vj, M3_SPACE) or (cand[2] and pj and overlap(cand[2], pj, M3_SPACE)):
                    out.append(j)
            return out

        while queue:
            i = queue.pop(0)
            best = None
            for cand in cands[i]:
                bl = blockers(i, cand)
                if not bl:
                    best = (cand, [])
                    break
                if best is None or len(bl) < len(best[1]):
                    best = (cand, bl)
            tries[i] = tries.get(i, 0) + 1
            if best[1]:
                if tries[i] > 30:
                    t = self.terms[i]
                    raise RuntimeError(f"no free Metal3 column for {t[6]} ({t[0]})")
                for j in best[1]:
                    del placed[j]
                    queue.append(j)
            placed[i] = best[0]
        placed_list = []
        for i, (xv, vbox, pbox) in placed.items():
            net, kind, x1, y1, x2, y2, tag = self.terms[i]
            placed_list.append((net, xv, snap((y1 + y2) / 2), track[net], kind, tag))
        placed = placed_list
        for net, xv, yc, yt, kind, tag in placed:
            if kind == "m1":
                self.via_m1_m3(xv, yc)
            self.rect("Metal3", *vert_box(xv, yc, yt))
            self.rect("Via3", xv - 0.095, yt - 0.095, xv + 0.095, yt + 0.095)
        for net in nets:
            xs = [p[1] for p in placed if p[0] == net]
            self.rect("Metal4", min(xs) - 0.3, track[net] - M4_W / 2, max(xs) + 0.3, track[net] + M4_W / 2)
        self.placed = placed
        self.track = track


def vert_box(x, yc, yt):
    # vertical Metal3 from the access point to the track, at least 0.6 long
    # (minimum Metal3 area) and 0.1 past both via centres
    y1, y2 = min(yc, yt) - 0.1, max(yc, yt) + 0.1
    if y2 - y1 < 0.6:
        y1, y2 = (y1 + y2) / 2 - 0.3, (y1 + y2) / 2 + 0.3
    return (x - M3_W / 2, snap(y1), x + M3_W / 2, snap(y2))


def snap(v, g=0.005):
    return round(round(v / g) * g, 4)


def build():
    g = Gen()
    # ---- lower part: resistor block (west) and npn array (east) side by side;
    # the two cmim above the array; over both the NMOS row on its VSS rail
    rx2, ry2 = g.res_block(0.0, 0.0)
    nx0 = snap(rx2 + 2.0)
    nx2, ny2 = g.npn_block(nx0, 0.0)
    cap_y = snap(ny2 + 2.5)
    cx2, cy2 = g.cap_block("CC", nx0 + 8.0, cap_y)
    vx2, vy2 = g.cap_block("CV", cx2 + 6.0, cap_y)
    if vx2 > nx2 - 4.0:
        raise RuntimeError("cmim block runs past the npn array's east column")
    lower_top = max(ry2, cy2, vy2, ny2 + 1.0)
    # NMOS row: VSS rail at the bottom, devices above it (mirrored)
    rail_n = (snap(lower_top + 1.2), snap(lower_top + 1.8))
    xn_end, n_ymin, n_ymax = g.mos_row(ROW_N, 0.5, rail_n[1], "above", gap=0.7, rail_net="VSS")
    g.rail(0.0, xn_end, rail_n[0], rail_n[1], "p")
    g.term("VSS", "m1", (0.0, rail_n[0], xn_end, rail_n[1]), "N rail")
    # ---- track band --------------------------------------------------------
    n_nets = len(circuit_nets())
    band = (snap(n_ymax + 0.6), snap(n_ymax + 0.6 + n_nets * TRACK_PITCH + 0.2))
    # ---- upper part: cascodes (own source bars), P1 row under the VDD rail,
    # P2 row and the two guarded pairs above it
    mc_infos = [g.mos_cell(n)[1] for n in ROW_MC]
    yr_mc = snap(max(i["psd_top"] for i in mc_infos) + 0.30)
    mc_line = snap(band[1] + 0.6 + 1.0 + yr_mc)
    xmc_end, mc_ymin, mc_ymax = g.mos_row(ROW_MC, 0.5, mc_line, "below")
    p_infos = [g.mos_cell(n)[1] for n in ROW_P1]
    yr1 = snap(max(i["psd_top"] for i in p_infos) + 0.30)
    rail_p0 = snap(mc_ymax + 0.8 + 1.0 + yr1)
    rail_p = (rail_p0, rail_p0 + 0.8)
    xp1_end, p1_ymin, p1_ymax = g.mos_row(ROW_P1, 0.5, rail_p[0], "below", rail_net="VDD")
    xp2_end, p2_ymin, p2_ymax = g.mos_row(ROW_P2, 0.5, rail_p[1], "above", rail_net="VDD")
    x_rail_end = max(xp1_end, xp2_end)
    g.rail(0.0, x_rail_end, rail_p[0], rail_p[1], "n")
    g.term("VDD", "m1", (0.0, rail_p[0], x_rail_end, rail_p[1]), "P rail")
    px, py_top = xp2_end + 0.5, p2_ymax
    for names, tail in PAIRS:
        px2, py2 = g.pair_block(names, tail, px, rail_p[1] + 1.2)
        px, py_top = px2 + 1.5, max(py_top, py2)
    nw_x2 = max(x_rail_end, px - 1.5) + 0.4
    g.rect("NWell", -0.3, mc_ymin - 0.4, nw_x2, py_top + 0.4)
    # ---- route ------------------------------------------------------------
    g.route(*band)
    # ---- VSS plane: west of the cmim plates ------------------------------
    g.vss_plane(rail_n, xn_end, snap(nx0 + 8.0 - 0.4))
    # ---- pins: labels with pin shapes; VDD on the rail (Metal1), VSS on the
    # VSS plane over the NMOS rail (Metal2), VREF on MC3's drain bar (Metal1)
    for net, box, layer in (("VDD", (0.2, rail_p[0], 2.2, rail_p[1]), "Metal1"),
                            ("VSS", (0.2, rail_n[0], 2.2, rail_n[1]), "Metal2")):
        g.rect(layer + ".pin", *box)
        g.label(layer + ".label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    vref = [t for t in g.terms if t[0] == "VREF" and t[6] == "MC3.D"][0]
    g.rect("Metal1.pin", vref[2], vref[3], vref[4], vref[5])
    g.label("Metal1.label", "VREF", (vref[2] + vref[4]) / 2, (vref[3] + vref[5]) / 2)
    return g


def main():
    # klayout -rd out=DIR defines the global variable "out"
    out = globals().get("out")
    if not out:
        raise RuntimeError("bgr_core.py: give the output folder with -rd out=DIR")
    os.makedirs(out, exist_ok=True)
    g = build()
    path = os.path.join(out, "bgr_core.gds")
    opt = pya.SaveLayoutOptions()
    opt.gds2_write_timestamps = False     # same input, same bytes
    g.ly.write(path, opt)
    bb = g.top.bbox()
    print(f"bgr_core: wrote {path}; bbox {bb.width() * DBU:.2f} x {bb.height() * DBU:.2f} um; "
          f"VSS plane {g.vss_counts['via1']} Via1, {g.vss_counts['via2']} Via2")
    png = globals().get("png")
    if png:
        write_png(path, png)
        print(f"bgr_core: wrote {png}")


def write_png(gds, png, width=1250, height=900):
    """Picture of the layout with the kit's layer colours (-rd png=FILE)."""
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2", True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    # hide marker and text layers that only clutter the picture
    hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (111, 0), (1, 20), (7, 21), (26, 0)}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if (lp.source_layer, lp.source_datatype) in hidden:
            lp.visible = False
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)


main()
