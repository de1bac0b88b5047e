# Layout generator for cell bgr_core (IHP SG13G2, SG13_dev PCells).
#
# Run (writes <out>/bgr_core.gds; nothing is written into the repository):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd out=build/layout/gds -r blocks/bgr/layout/bgr_core.py
#
# Circuit: the bgr_core schematic (9 npn13G2, 7 rppd, 17 MOS, 1 cmim); the
# device tables below hold its sizes.
# Each rppd with b bends is drawn as b+1 straight units (l=19u, b=0) in series,
# because the kit's LVS extractor does not give back the schematic l for a
# serpentine rppd (README.md, "Resistors").
#
# Wiring scheme: devices keep their local wiring on Metal1 (Metal2 only for the
# npn emitters).  Every terminal gets a via stack Metal1->Metal3 on its access
# bar, a vertical Metal3 wire to one horizontal Metal4 track per net, and a
# Via3 there.  Metal3/Metal4 carry nothing else, so verticals may cross any
# device; the only conflicts are between verticals of different nets, which the
# placer below avoids and checks.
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
    "MP1": ("pmos", "nc", "vg", "VDD", "VDD", 4.0, 4.0, 4),
    "MP2": ("pmos", "nd", "vg", "VDD", "VDD", 4.0, 4.0, 4),
    "MP3": ("pmos", "VREF", "vg", "VDD", "VDD", 4.0, 4.0, 4),
    "MPT": ("pmos", "tail", "vg", "VDD", "VDD", 1.0, 4.0, 1),
    "MPA": ("pmos", "n1", "na", "tail", "VDD", 4.0, 2.0, 2),
    "MPB": ("pmos", "x", "nb", "tail", "VDD", 4.0, 2.0, 2),
    "MNA": ("nmos", "n1", "n1", "VSS", "VSS", 1.0, 4.0, 1),
    "MNB": ("nmos", "x", "n1", "VSS", "VSS", 1.0, 4.0, 1),
    "MN2": ("nmos", "vg", "x", "VSS", "VSS", 2.0, 4.0, 2),
    "MP4": ("pmos", "vg", "nbp", "VDD", "VDD", 1.0, 4.0, 1),
    "MP5": ("pmos", "nbn", "vg", "VDD", "VDD", 1.0, 4.0, 1),
    "MN5": ("nmos", "nbn", "nbn", "VSS", "VSS", 1.0, 4.0, 1),
    "MN6": ("nmos", "nbp", "nbn", "VSS", "VSS", 1.0, 4.0, 1),
    "MP6": ("pmos", "nbp", "nbp", "VDD", "VDD", 1.0, 4.0, 1),
    "MS1": ("pmos", "ns", "VSS", "VDD", "VDD", 0.15, 10.0, 1),
    "MS3": ("nmos", "ns", "VREF", "VSS", "VSS", 2.0, 1.0, 1),
    "MS2": ("nmos", "vg", "ns", "VSS", "VSS", 0.3, 2.0, 1),
}
# resistors: name: (terminal a, terminal b, bends) ; all w=0.5u, l=19u per stripe
RES = {
    "R1A": ("nc", "na", 20), "R1B": ("na", "VSS", 13),
    "R2A": ("nd", "nb", 20), "R2B": ("nb", "VSS", 13),
    "R3": ("nd", "ne2", 4), "R4": ("VREF", "VSS", 19), "RZ": ("xc", "x", 1),
}
RES_W, RES_L = "0.5u", "19u"
RES_PITCH = 1.35         # unit pitch in a resistor row: SalBlock space 0.42 (Sal.b)
NPN_PITCH = 7.5          # the *Recipes* page: 7.0 um broke pSD.b, 7.5 um passed
# npn array: Q1 (net nc) in the centre, Q2..Q9 (net ne2) around it
NPN_GRID = [["Q2", "Q3", "Q4"], ["Q5", "Q1", "Q6"], ["Q7", "Q8", "Q9"]]
CAP = ("vg", "xc", 15.0)  # top plate, bottom plate, side (um)



def circuit_nets():
    nets = {"VSS", "nc", "ne2"} | set(CAP[:2])
    for kind, d, g, s, b, *_ in MOS.values():
        nets |= {d, g, s, b}
    for a, b, _ in RES.values():
        nets |= {a, b}
    return nets


ROW_P1 = ["MP1", "MP2", "MP3"]
ROW_P2 = ["MP5", "MP6", "MP4", "MPT", "MS1"]
ROW_N = ["MN5", "MN6", "MNA", "MNB", "MN2", "MS3", "MS2"]
PAIR = ["MPA", "MPB"]
RES_ROW_TOP = ["R1A", "R2A", "R3"]      # drawn flipped: first terminal on top
RES_ROW_BOT = ["R1B", "R2B", "R4", "RZ"]

# wiring dimensions (um)
VSTK_W, VSTK_H = 0.29, 0.21   # Metal1 pad of the access via stack (via_m1_m3)
M3_W = 0.30                   # vertical Metal3
M3_SPACE = 0.25               # rule 0.21 plus margin
M4_W = 0.30                   # horizontal Metal4 track
TRACK_PITCH = 0.70
DEV_GAP = 1.6                 # activ-to-activ gap between neighbouring MOS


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
        self.obst_m3 = []    # (net, box) fixed Metal3 (access bars)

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

    def conts_in(self, x1, y1, x2, y2, cell=None):
        # a row/array of 0.16 contacts, pitch 0.36, centred in the box
        n_x = max(1, int((x2 - x1 - 0.16) / 0.36 + 1e-9) + 1)
        n_y = max(1, int((y2 - y1 - 0.16) / 0.36 + 1e-9) + 1)
        x0 = (x1 + x2) / 2 - ((n_x - 1) * 0.36) / 2
        y0 = (y1 + y2) / 2 - ((n_y - 1) * 0.36) / 2
        for i in range(n_x):
            for j in range(n_y):
                cx, cy = snap(x0 + i * 0.36), snap(y0 + j * 0.36)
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

    def mos_row(self, names, x0, rail_y, side, gap=None):
        """Row of MOS hanging on a supply rail.  side='below': devices under the
        rail (access bars point south); side='above': mirrored, above the rail
        (access bars point north).  rail_y is the rail edge facing the devices.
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
            if info["s"] not in ("VDD", "VSS"):
                raise RuntimeError(n + " source is not a rail net")
            ys += [oy + sgn * -1.0, oy + sgn * yr]
            x += info["ax2"] + (DEV_GAP if gap is None else gap)
        return x, min(ys), max(ys)

    def rail(self, x1, x2, y1, y2, kind):
        """Supply rail: Metal1 over a contacted tap (n+ in NWell for 'n', p+ for 'p')."""
        self.rect("Metal1", x1, y1, x2, y2)
        ym = (y1 + y2) / 2
        self.rect("Activ", x1 + 0.1, ym - 0.15, x2 - 0.1, ym + 0.15)
        if kind == "p":
            self.rect("pSD", x1, ym - 0.30, x2, ym + 0.30)
        self.conts_in(x1 + 0.1 + 0.07, ym - 0.08, x2 - 0.1 - 0.07, ym + 0.08)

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
        self.conts_in(x1 + c - 0.08 + 0.3, y1 + c - 0.08, x2 - c + 0.08 - 0.3, y1 + c + 0.08)
        self.conts_in(x1 + c - 0.08 + 0.3, y2 - c - 0.08, x2 - c + 0.08 - 0.3, y2 - c + 0.08)
        self.conts_in(x1 + c - 0.08, y1 + w + 0.3, x1 + c + 0.08, y2 - w - 0.3)
        self.conts_in(x2 - c - 0.08, y1 + w + 0.3, x2 - c + 0.08, y2 - w - 0.3)

    # -- blocks -------------------------------------------------------------
    def pair_block(self, x0, y0):
        """MPA/MPB inside an n+ guard ring (VDD) in NWell; sources on a common
        tail bar north of the devices.  (x0, y0) = lower-left of the ring."""
        cells = [self.mos_cell(n) for n in PAIR]
        yr = snap(max(i["psd_top"] for _, i in cells) + 0.30)
        margin = 1.3
        ring_w = 0.6
        # device origins inside the ring
        dy = y0 + ring_w + margin + 1.0
        x = x0 + ring_w + margin
        xs = []
        for n, (cell, info) in zip(PAIR, cells):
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
        self.term("tail", "m1", tail, "MPA/MPB.S")
        x2 = xs[-1][1] + margin + ring_w
        y2 = tail[3] + margin + ring_w
        self.ring(x0, y0, x2, y2, "n")
        self.rect("NWell", x0 - 0.5, y0 - 0.5, x2 + 0.5, y2 + 0.5)
        self.term("VDD", "m1", (x0 + 0.6, y2 - 0.6, x2 - 0.6, y2), "pair ring")
        return x2, y2

    def npn_block(self, x0, y0):
        """3x3 npn13G2 array, C and B joined on Metal1 per unit, emitters on
        Metal2 straps to a p+ guard ring (VSS).  (x0, y0) = lower-left of ring."""
        pc = self.pcell("npn13G2", {"Nx": 1})
        bb = pc.bbox()
        bx1, by1, bx2, by2 = bb.left * DBU, bb.bottom * DBU, bb.right * DBU, bb.top * DBU
        gap = 0.9           # cell bbox (its own pSD ring) to guard ring
        ring_w = 0.8
        cx0 = x0 + ring_w + gap - bx1
        cy0 = y0 + ring_w + gap - by1
        x2 = cx0 + 2 * NPN_PITCH + bx2 + gap + ring_w
        y2 = cy0 + 2 * NPN_PITCH + by2 + gap + ring_w
        self.ring(x0, y0, x2, y2, "p", width=ring_w)
        for r, row in enumerate(NPN_GRID):          # r = 0 is the top row
            cy = cy0 + (2 - r) * NPN_PITCH
            for c, q in enumerate(row):
                cx = cx0 + c * NPN_PITCH
                self.place(pc, cx, cy)
                net = "nc" if q == "Q1" else "ne2"
                # collector pin (top) joined to the base pin (bottom) east of the emitter
                self.rect("Metal1", cx + 0.625, cy - 1.26, cx + 0.925, cy + 1.25)
                pad = (cx - 0.925, cy + 1.01, cx + 0.925, cy + 1.80)
                self.rect("Metal1", *pad)
                self.term(net, "m1", (pad[0], pad[1] + 0.35, pad[2], pad[3]), q + ".CB")
            # emitter strap across the row on Metal2, onto the ring at both ends
            self.rect("Metal2", x0 + 0.1, cy - 0.35, x2 - 0.1, cy + 0.35)
            self.obst_m2.append(("VSS", (x0 + 0.1, cy - 0.35, x2 - 0.1, cy + 0.35)))
            for xe in (x0 + ring_w / 2, x2 - ring_w / 2):
                self.rect("Via1", xe - 0.095, cy - 0.305, xe + 0.095, cy - 0.115)
                self.rect("Via1", xe - 0.095, cy + 0.115, xe + 0.095, cy + 0.305)
        for r in range(3):
            for c in range(3):
                cx = cx0 + c * NPN_PITCH
                cy = cy0 + (2 - r) * NPN_PITCH
                self.obst_m2.append(("VSS", (cx - 0.925, cy - 0.785, cx + 0.925, cy + 0.77)))
        self.term("VSS", "m1", (x0, y2 - ring_w, x2, y2), "npn ring")
        return x2, y2

    def res_block(self, x0, y0):
        """Two rows of straight rppd units in a p+ guard ring (VSS).
        Bottom row unflipped (pins PLUS at the bottom), top row flipped and
        shifted by half a pitch.  Each signal end is brought on Metal1 to a
        short horizontal bar in a lane next to its row (below the bottom row,
        between the rows, above the top row) so that the router can choose
        the column of its vertical."""
        ring_w = 0.6
        gap = 1.4
        units = {}
        for nme in RES_ROW_TOP + RES_ROW_BOT:
            n = RES[nme][2] + 1
            pc = self.pcell("rppd", {"w": RES_W, "l": RES_L, "b": "0",
                                     "NumberOfSegments": n, "SegmentConnection": "Serial",
                                     "SegmentSpacing": f"{RES_PITCH}u"})
            units[nme] = (pc, n)
        pc0 = units[RES_ROW_BOT[0]][0]
        bb = pc0.bbox()
        ux1, uy1, uy2 = bb.left * DBU, bb.bottom * DBU, bb.top * DBU
        row_h = uy2 - uy1
        pins = self.shapes_of(pc0, "Metal1.pin")
        pin_bot = [p for p in pins if p[1] < 0][0]
        pin_top = [p for p in pins if p[1] > 0][0]
        row_gap = 2.6
        yb = y0 + ring_w + gap - uy1                 # PCell origin y of the bottom row
        yt = yb + row_h + row_gap + (uy2 + uy1)      # top row mirrored: y -> yt - y
        lanes = {"bot": yb + uy1 - gap / 2,          # lane centre lines
                 "mid": yb + uy2 + row_gap / 2,
                 "top": yt - uy1 + gap / 2}
        reqs = {"bot": [], "mid": [], "top": []}     # (centre x, pin box, net, tag)
        fixed = {"bot": [], "mid": [], "top": []}    # Metal1 crossing a lane (x1, x2)
        x = x0 + ring_w + gap - ux1
        xb_start = x
        for nme in RES_ROW_BOT:
            pc, n = units[nme]
            self.place(pc, x, yb)
            a, b, _ = RES[nme]
            first = (x + pin_bot[0], yb + pin_bot[1], x + pin_bot[2], yb + pin_bot[3])
            xl = x + (n - 1) * RES_PITCH
            lp = pin_top if n % 2 == 1 else pin_bot
            last = (xl + lp[0], yb + lp[1], xl + lp[2], yb + lp[3])
            for net, box, t in ((a, first, nme + ".a"), (b, last, nme + ".b")):
                lane = "bot" if box[1] < yb else "mid"
                if net == "VSS":
                    if lane != "bot":
                        raise RuntimeError(t + ": VSS end must face the ring")
                    self.rect("Metal1", box[0], y0 + 0.1, box[2], box[3])
                    fixed["bot"].append((box[0], box[2]))
                else:
                    reqs[lane].append(((box[0] + box[2]) / 2, box, net, t))
            x += n * RES_PITCH
        xb_end = x
        x = xb_start + RES_PITCH / 2
        for nme in RES_ROW_TOP:
            pc, n = units[nme]
            self.place(pc, x, yt, mirror_y=True)
            a, b, _ = RES[nme]
            first = (x + pin_bot[0], yt - pin_bot[3], x + pin_bot[2], yt - pin_bot[1])
            xl = x + (n - 1) * RES_PITCH
            lp = pin_top if n % 2 == 1 else pin_bot
            last = (xl + lp[0], yt - lp[3], xl + lp[2], yt - lp[1])
            for net, box, t in ((a, first, nme + ".a"), (b, last, nme + ".b")):
                if net == "VSS":
                    raise RuntimeError(t + ": VSS ends belong in the bottom row")
                lane = "top" if box[1] > yt else "mid"
                reqs[lane].append(((box[0] + box[2]) / 2, box, net, t))
            x += n * RES_PITCH
        xt_end = x
        x2 = max(xb_end, xt_end) + 0.5 + gap + ring_w
        y2 = yt - uy1 + gap + ring_w
        inner = (x0 + ring_w + 0.4, x2 - ring_w - 0.4)
        for lane, lst in reqs.items():
            ly = lanes[lane]
            lst.sort()
            for k, (cx, box, net, t) in enumerate(lst):
                lo, hi = max(inner[0], cx - 2.5), min(inner[1], cx + 2.5)
                if k > 0:
                    lo = max(lo, (lst[k - 1][0] + cx) / 2 + 0.15)
                if k + 1 < len(lst):
                    hi = min(hi, (lst[k + 1][0] + cx) / 2 - 0.15)
                for f1, f2 in fixed[lane]:
                    if f2 < cx:
                        lo = max(lo, f2 + 0.3)
                    else:
                        hi = min(hi, f1 - 0.3)
                bar = (snap(lo), snap(ly - 0.15), snap(hi), snap(ly + 0.15))
                self.rect("Metal1", *bar)
                self.rect("Metal1", box[0], min(box[1], bar[1]), box[2], max(box[3], bar[3]))
                self.term(net, "m1", bar, t)
        self.ring(x0, y0, x2, y2, "p", width=ring_w)
        self.term("VSS", "m1", (x0, y2 - ring_w, x2, y2), "res ring")
        return x2, y2

    def cap_block(self, x0, y0):
        """cmim; its bottom plate (Metal5) brought out north, its top plate
        (TopMetal1) brought out east to a TopVia1 on a Metal5 island; both go
        down to a Metal3 access bar.  (x0, y0) = lower-left of the Metal5
        plate.  Returns the upper-right corner of the block."""
        top_net, bot_net, side = CAP
        pc = self.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
        bb = pc.bbox()
        ox, oy = x0 - bb.left * DBU, y0 - bb.bottom * DBU
        self.place(pc, ox, oy)
        plate_top = y0 + bb.height() * DBU
        # bottom plate tab (north)
        tx = x0 + 3.0
        self.rect("Metal5", tx - 0.5, plate_top - 0.1, tx + 0.5, plate_top + 1.7)
        self.via_m3_m5(tx, plate_top + 1.2)
        self.m3_bar(bot_net, tx, plate_top + 1.2, tx - 2.0, tx + 2.0, "CC.bot")
        # top plate tab (east): TopMetal1 to a TopVia1 on a Metal5 island
        ex = ox + side + 0.6 + 1.4
        ey = plate_top - 1.5
        self.rect("TopMetal1", ox + side, ey - 0.9, ex + 0.9, ey + 0.9)
        tv = self.pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1",
                                      "vn_columns": 1, "vn_rows": 1})
        self.place(tv, ex, ey)
        self.via_m3_m5(ex, ey)
        self.m3_bar(top_net, ex, ey, ex - 0.6, ex + 1.5, "CC.top")
        return ex + 1.5, plate_top + 1.7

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
    # ---- lower part: resistor block; above it the npn array (east) and the
    # NMOS row (west, level with the top of the array) with the cmim under it
    rx2, ry2 = g.res_block(0.0, 0.0)
    npn_w = 2 * NPN_PITCH + 6.7 + 2 * (0.9 + 0.8)
    nx2, ny2 = g.npn_block(rx2 - npn_w, ry2 + 2.0)
    # NMOS row: VSS rail at the bottom, devices above it (mirrored); its
    # access bars end about 1.0 above the device origin
    n_infos = [g.mos_cell(n)[1] for n in ROW_N]
    yr_n = snap(max(i["psd_top"] for i in n_infos) + 0.30)
    rail_n = (snap(ny2 - yr_n - 1.0 - 0.6), snap(ny2 - yr_n - 1.0))
    xn_end, n_ymin, n_ymax = g.mos_row(ROW_N, 0.5, rail_n[1], "above", gap=0.7)
    g.rail(0.0, xn_end, rail_n[0], rail_n[1], "p")
    g.term("VSS", "m1", (0.0, rail_n[0], xn_end, rail_n[1]), "N rail")
    if xn_end > rx2 - npn_w - 1.0:
        raise RuntimeError(f"NMOS row runs into the npn array: {xn_end:.2f} {rx2:.2f} {npn_w:.2f}")
    cx2, cy2 = g.cap_block(2.0, ry2 + 1.5)
    if cy2 > rail_n[0] - 0.8:
        raise RuntimeError("cmim block runs into the NMOS row")
    lower_top = max(n_ymax, ny2)
    # ---- track band ------------------------------------------------------
    n_nets = len(circuit_nets())
    band = (lower_top + 0.6, lower_top + 0.6 + n_nets * TRACK_PITCH + 0.2)
    # ---- upper part: P1 row under the VDD rail, P2 row above it ------------
    p_infos = [g.mos_cell(n)[1] for n in ROW_P1]
    yr1 = snap(max(i["psd_top"] for i in p_infos) + 0.30)
    rail_p0 = snap(band[1] + 0.6 + 1.0 + yr1)
    rail_p = (rail_p0, rail_p0 + 0.8)
    xp1_end, p1_ymin, p1_ymax = g.mos_row(ROW_P1, 0.5, rail_p[0], "below")
    xp2_end, p2_ymin, p2_ymax = g.mos_row(ROW_P2, 0.5, rail_p[1], "above")
    # input pair in its own ring, east of the P2 row above the rail
    px2, py2 = g.pair_block(xp2_end + 0.5, rail_p[1] + 1.2)
    x_rail_end = max(xp1_end, xp2_end)
    g.rail(0.0, x_rail_end, rail_p[0], rail_p[1], "n")
    g.term("VDD", "m1", (0.0, rail_p[0], x_rail_end, rail_p[1]), "P rail")
    nw_x2 = max(x_rail_end, px2) + 0.4
    g.rect("NWell", -0.3, p1_ymin - 0.4, nw_x2, max(p2_ymax, py2) + 0.4)
    # ---- route ------------------------------------------------------------
    g.route(*band)
    # ---- pins: labels on Metal1 with pin shapes --------------------------
    for net, box in (("VDD", (0.2, rail_p[0], 2.2, rail_p[1])),
                     ("VSS", (0.2, rail_n[0], 2.2, rail_n[1]))):
        g.rect("Metal1.pin", *box)
        g.label("Metal1.label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    vref = [t for t in g.terms if t[0] == "VREF" and t[6] == "MP3.D"][0]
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
    print(f"bgr_core: wrote {path}; bbox {bb.width() * DBU:.2f} x {bb.height() * DBU:.2f} um")
    png = globals().get("png")
    if png:
        write_png(path, png)
        print(f"bgr_core: wrote {png}")


def write_png(gds, png, width=1000, height=1250):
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
