"""Sizing and analysis of bgr_core from the book's equations (CMOS Voltage References,
Sections 6.2 and 6.3) and the kit's matching data.

The core is the resistive-divided-VBE current-mode bandgap of Section 6.3.1 (Leung and
Mok) with one change: branch C (Q1, divider R1 drawn as p strings in parallel, each
string equal to branch D's divider R2A + R2B) carries p times branch D's current
(MP1/MC1 drawn p times MP2/MC2).  With the amplifier holding nc = nd, Q1 then runs at
p times Q2's current, so with the emitter-area ratio N = 8 of the specification the
current-density ratio is N p and Equation 6.10 becomes

    VREF = (R4 / R1) * (VBE1 + (R1 / R3) * VT * ln(N p)),      R1 = R1A + R1B = R2A + R2B

with the PTAT weight M = (R1 / R3) * ln(N p).  First-order zero TC needs
dVBE1/dT + (R1/R3) * (k/q) * ln(N p) = 0, hence

    R1 / R3 = -(dVBE1/dT) / ((k/q) * ln(N p)).

Why p = 2: the amplifier's input offset reaches VREF multiplied by (R4/R3) * (R1/R2B)
(Equation 6.11 written for this core), and the npn area mismatch by (R4/R3) VT; both
fall with R4/R3 = VREF_PTAT / (VT ln(N p)), i.e. by ln 8 / ln 16 = 0.75 at p = 2, at the
cost of one more branch current.  Section 6.3.2 reaches the same end with a larger
emitter ratio, which the specification fixes at 1:8.

dVBE1/dT is simulated for one npn13G2 unit (the kit's model, hbt_typ) carrying Q1's
per-unit PTAT current, not taken as the book's 1.39 mV/K.  The rppd values use the
kit's rppd expression: 70e-6/w + 260 * Leff / (w + 6n), Leff = (b+1) l + ...

The analysis part (``analyse``) gives, from the same equations and the kit's matching
data (read from the kit's model files, never copied): the gain from amplifier offset to
VREF, the predicted sigma of VREF from the mismatch of every device group (input pair
and load, mirror, npn instances, rppd units) and the trim step it implies for a 5-bit
trim, the mirror's current error over supply and temperature with and without the
cascode, and the start-up's release threshold against the resistive (npn-off) state and
the working state.  tests/test_sizing.py holds the drawn core against the equations and
the predicted sigma against a Monte Carlo run of the core (``monte_carlo_vref``).

Run: python blocks/bgr/sizing/bgr_core_sizing.py [--json OUT] [--mc N]
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

K_OVER_Q = 8.617333262e-5      # V/K
N_RATIO = 8                    # emitter-area ratio Q2 : Q1 (the specification's 1:8)
T0 = 300.15                    # 27 C in K
VREF_TARGET = 0.600
REPO = Path(__file__).resolve().parents[3]
SCH = REPO / "blocks" / "bgr" / "xschem" / "bgr_core.sch"


class SizingError(RuntimeError):
    pass


def rppd_ohms(w: float, l: float, b: int) -> float:
    weff = w + 6e-9
    leff = (b + 1) * l + (1.081 * weff + 0.18e-6) * b
    return 70e-6 / w + 260.0 * leff / weff


# ---- the drawn core, read from the schematic --------------------------------------------------

def _instances(sch: Path, symbol: str):
    for no, line in enumerate(sch.read_text().splitlines(), 1):
        if symbol not in line or not line.startswith("C {"):
            continue
        attrs = dict(re.findall(r"(\w+)=(\S+)", line.split("{", 2)[-1].rstrip("}")))
        yield no, attrs


def schematic_resistors(sch: Path = SCH) -> dict[str, dict]:
    """name -> {ohms, units, w, l} for every rppd instance of the schematic.  An instance
    array ``name=R1A[17:0]`` is a series chain of 18 identical units."""
    out = {}
    for no, attrs in _instances(sch, "sg13g2_pr/rppd.sym"):
        try:
            name, count = attrs["name"], 1
            m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
            if m:
                name, count = m.group(1), abs(int(m.group(2)) - int(m.group(3))) + 1
            w, l, b = float(attrs["w"]), float(attrs["l"]), int(attrs["b"])
            unit = rppd_ohms(w, l, b) / float(attrs.get("m", 1))
        except (KeyError, ValueError) as e:
            raise SizingError(f"{sch}:{no}: rppd instance without usable w/l/b ({e})")
        out[name] = {"ohms": count * unit, "units": count, "w": w, "l": l}
    need = {"R1A", "R1B", "R1A2", "R1B2", "R2A", "R2B", "R3", "R4"}
    if not need <= out.keys():
        raise SizingError(f"{sch}: resistors {sorted(need - out.keys())} not found")
    return out


def schematic_mos(sch: Path = SCH) -> dict[str, dict]:
    out = {}
    for no, attrs in _instances(sch, "sg13g2_pr/sg13_lv_"):
        try:
            out[attrs["name"]] = {"w": float(attrs["w"].rstrip("u")) * 1e-6,
                                  "l": float(attrs["l"].rstrip("u")) * 1e-6,
                                  "ng": int(attrs.get("ng", 1)), "m": int(attrs.get("m", 1)), "line": no}
        except (KeyError, ValueError) as e:
            raise SizingError(f"{sch}:{no}: MOS instance without usable w/l ({e})")
    need = {"MP1", "MP2", "MP3", "MC1", "MC2", "MC3", "MPA", "MPB", "MNA", "MNB", "MPT"}
    if not need <= out.keys():
        raise SizingError(f"{sch}: MOS {sorted(need - out.keys())} not found")
    return out


def schematic_npn(sch: Path = SCH) -> dict[str, list[int]]:
    """Q1 / Q2 -> the Nx of each instance (Q1_1 .. Q1_n, Q2_1 .. Q2_n)."""
    out: dict[str, list[int]] = {"Q1": [], "Q2": []}
    for no, attrs in _instances(sch, "sg13g2_pr/npn13G2.sym"):
        m = re.fullmatch(r"(Q[12])_\d+", attrs.get("name", ""))
        if not m:
            raise SizingError(f"{sch}:{no}: npn instance name {attrs.get('name')!r} is neither Q1_n nor Q2_n")
        try:
            out[m.group(1)].append(int(attrs["Nx"]))
        except (KeyError, ValueError) as e:
            raise SizingError(f"{sch}:{no}: npn instance without usable Nx ({e})")
    if not out["Q1"] or not out["Q2"]:
        raise SizingError(f"{sch}: no Q1_n or no Q2_n npn instances")
    return out


def _area(d: dict) -> float:
    return d["w"] * d["l"] * d["m"]


def _ratio(a: dict, b: dict) -> float:
    return (a["w"] * a["m"] / a["l"]) / (b["w"] * b["m"] / b["l"])


# ---- simulations (small decks, the kit's models) ---------------------------------------------

def _ngspice(workdir: Path, name: str, lines: list[str], timeout: int = 120) -> str:
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice not found on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SizingError(f"{spiceinit} not found (PDK_ROOT?)")
    shutil.copy(spiceinit, workdir / ".spiceinit")
    (workdir / name).write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    try:
        res = subprocess.run(["ngspice", "-b", name], cwd=workdir, env=env,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{workdir / name}: ngspice did not finish within {timeout} s")
    return res.stdout + res.stderr


def vbe_slope(i_unit_27: float, workdir: Path, temps=(-40.0, 17.0, 27.0, 37.0, 125.0)) -> dict[float, float]:
    """VBE of one npn13G2 unit (Nx=1), diode connected, fed a PTAT current equal to
    i_unit_27 at 27 C, at each temperature of temps."""
    lines = ["* VBE(T) of one npn13G2 under PTAT bias", ".lib cornerHBT.lib hbt_typ",
             "Ibias 0 c DC 1u", "XQ c c 0 0 npn13G2 Nx=1", ".control", "set num_threads=1"]
    for t in temps:
        lines += [f"option temp={t}", f"alter Ibias dc={i_unit_27 * (t + 273.15) / T0:.6e}", "op",
                  f'echo "VBE T={t} V=$&v(c)"']
    lines += [".endc", ".end"]
    out = _ngspice(workdir, "vbe.spice", lines)
    try:
        got = {float(a): float(b) for a, b in re.findall(r"VBE T=(\S+) V=(\S+)", out)}
    except ValueError:
        got = {}
    if set(got) != set(temps) or not all(math.isfinite(v) and v > 0 for v in got.values()):
        raise SizingError(f"VBE simulation gave {got}; ngspice said:\n{out[-2000:]}")
    return got


def gm_over_id(kind: str, w: float, l: float, ng: int, i_d: float, workdir: Path,
               vs: float, vb: float, vd: float) -> float:
    """gm/Id (1/V) of one sg13_lv_<kind> at drain current i_d, 27 C, mos_tt, from a
    gate sweep: d ln|Id| / dVg at the gate voltage that gives i_d."""
    sgn = 1 if kind == "nmos" else -1
    lines = [f"* gm/Id of sg13_lv_{kind}", ".lib cornerMOSlv.lib mos_tt",
             f"Vd d 0 {vd}", f"Vs s 0 {vs}", f"Vb b 0 {vb}", "Vg g 0 0",
             f"XM d g s b sg13_lv_{kind} w={w:.4g} l={l:.4g} ng={ng} m=1",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"dc Vg {vs if sgn > 0 else vs - 1.0:.4f} {vs + 1.0 if sgn > 0 else vs:.4f} 0.002",
             "wrdata idvg.txt abs(i(Vd))", ".endc", ".end"]
    out = _ngspice(workdir, "gmid.spice", lines)
    try:
        rows = [tuple(map(float, r.split()[:2])) for r in (workdir / "idvg.txt").read_text().split("\n") if r.strip()]
    except (OSError, ValueError):
        raise SizingError(f"{workdir / 'gmid.spice'}: no usable sweep; ngspice said:\n{out[-1500:]}")
    rows = sorted(rows)
    for (v1, i1), (v2, i2) in zip(rows, rows[1:]):
        if i1 > 0 and i2 > 0 and (i1 - i_d) * (i2 - i_d) <= 0 and i1 != i2:
            return abs(math.log(i2 / i1) / (v2 - v1))
    raise SizingError(f"{workdir / 'gmid.spice'}: {kind} w={w} l={l} never carries {i_d:.3g} A")


# ---- the kit's matching data -------------------------------------------------------------------

def kit_models(pdk_root=None) -> Path:
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def matching_data(pdk_root=None) -> dict:
    """Pelgrom coefficients and unit mismatch as the kit's mismatch files give them:
    MOS delvto/factuo (V um, relative um) from sg13g2_moslv_mismatch.lib, the npn's
    per-instance area sigma from sg13g2_hbt_mod_mismatch.lib (agauss(1, s, ...)), and
    rppd's relative sheet-resistance sigma (% um) from resistors_mod_mismatch.lib."""
    folder = kit_models(pdk_root)
    out = {}
    mos = folder / "sg13g2_moslv_mismatch.lib"
    try:
        text = mos.read_text(errors="replace")
    except OSError as e:
        raise SizingError(f"{mos}: {e}")
    for key in ("nmos_delvto", "nmos_factuo", "pmos_delvto", "pmos_factuo"):
        m = re.search(rf"sg13g2_lv_{key}_mm\s*=\s*([0-9.eE+-]+)", text)
        if not m:
            raise SizingError(f"{mos}: sg13g2_lv_{key}_mm not found")
        out[key] = float(m.group(1))
    hbt = folder / "sg13g2_hbt_mod_mismatch.lib"
    try:
        m = re.search(r"qarea\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)", hbt.read_text(errors="replace"))
    except OSError as e:
        raise SizingError(f"{hbt}: {e}")
    if not m:
        raise SizingError(f"{hbt}: the npn area draw (qarea = agauss(1, ...)) not found")
    out["npn_area"] = float(m.group(1))
    res = folder / "resistors_mod_mismatch.lib"
    try:
        body = res.read_text(errors="replace").split(".subckt rppd", 1)[1].split(".ends", 1)[0]
    except (OSError, IndexError) as e:
        raise SizingError(f"{res}: rppd subcircuit not found ({e})")
    m = re.search(r"smm_rsh\s*=\s*([0-9.eE+-]+)", body)
    if not m:
        raise SizingError(f"{res}: smm_rsh of rppd not found")
    out["rppd_rsh_pct_um"] = float(m.group(1))
    return out


# ---- sizing -------------------------------------------------------------------------------------

def size(workdir: Path | None = None, sch: Path = SCH) -> dict:
    r = schematic_resistors(sch)
    mos = schematic_mos(sch)
    npn = schematic_npn(sch)
    r1 = r["R2A"]["ohms"] + r["R2B"]["ohms"]            # one divider string (branch D)
    r3 = r["R3"]["ohms"]
    p = _ratio(mos["MP1"], mos["MP2"])                   # branch C / branch D current
    n1, n2 = len(npn["Q1"]), len(npn["Q2"])
    area_ratio = sum(npn["Q2"]) / sum(npn["Q1"])
    vt = K_OVER_Q * T0
    ln_np = math.log(N_RATIO * p)
    i_q2 = vt * ln_np / r3                              # PTAT current of Q2 (and of R3)
    i_q1_unit = p * i_q2 / n1
    with tempfile.TemporaryDirectory() as tmp:
        vbe = vbe_slope(i_q1_unit, Path(workdir or tmp))
    vbe27 = vbe[27.0]
    slope = (vbe[37.0] - vbe[17.0]) / 20.0
    ratio_eq = -slope / (K_OVER_Q * ln_np)
    r4_eq = VREF_TARGET * r1 / (vbe27 + (r1 / r3) * vt * ln_np)
    vref_eq = (r["R4"]["ohms"] / r1) * (vbe27 + (r1 / r3) * vt * ln_np)
    return {
        "i_ptat_uA": i_q2 * 1e6, "i_ctat_uA": vbe27 / r1 * 1e6, "branch_ratio_p": p,
        "emitter_area_ratio": area_ratio, "npn_instances_Q1": n1, "npn_instances_Q2": n2,
        "vbe1_27C": vbe27, "vbe1_m40C": vbe[-40.0], "vbe1_125C": vbe[125.0],
        "dvbe_dt_mV_per_K": slope * 1e3,
        "R1_over_R3_equation": ratio_eq, "R1_over_R3_drawn": r1 / r3,
        "M_equation": ratio_eq * ln_np, "M_drawn": r1 / r3 * ln_np,
        "R4_equation_ohm": r4_eq, "R4_drawn_ohm": r["R4"]["ohms"],
        "VREF_equation_drawn": vref_eq,
        "divider_R1B_over_R1": r["R2B"]["ohms"] / r1,
        "matched_dividers": dividers_match(r),
        "matched_branches": branches_match(r, mos, p),
    }


# The dividers are drawn alike: each branch-C string (R1A + R1B, R1A2 + R1B2) equals
# branch D's (R2A + R2B) part by part, to a millionth of R1 (only rounding reaches that).
TOL_DIVIDER_MATCH = 1e-6


def dividers_match(r: dict) -> bool:
    def ohm(k):
        v = r[k]
        return v["ohms"] if isinstance(v, dict) else v
    r1 = ohm("R2A") + ohm("R2B")
    pairs = [("R1A", "R2A"), ("R1B", "R2B")] + ([("R1A2", "R2A"), ("R1B2", "R2B")] if "R1A2" in r else [])
    return all(abs(ohm(a) - ohm(b)) <= TOL_DIVIDER_MATCH * r1 for a, b in pairs)


def branches_match(r: dict, mos: dict, p: float) -> bool:
    """Branch C is p times branch D: p divider strings in parallel (R1A/R1B and
    R1A2/R1B2, so p = 2), MC1 p times MC2, MP2 and MP3 alike, MC2 and MC3 alike."""
    same = lambda a, b: abs(_ratio(mos[a], mos[b]) - 1) < 1e-9 and mos[a]["l"] == mos[b]["l"]
    return (abs(p - 2) < 1e-9 and abs(_ratio(mos["MC1"], mos["MC2"]) - p) < 1e-9
            and mos["MP1"]["l"] == mos["MP2"]["l"] and mos["MC1"]["l"] == mos["MC2"]["l"]
            and same("MP2", "MP3") and same("MC2", "MC3") and "R1A2" in r and "R1B2" in r)


# How far the drawn weights may sit from the first-order equations.  The drawn R1/R3
# sits below the first-order value: the box method over -40..125 C puts the
# curvature's peak mid-range, which the first-order (zero slope at 27 C) equation
# does not, and the npn count was set (32 + 32) to centre the Monte Carlo set's
# curves; 8 % still catches a resistor drawn one unit wrong on R3 (1/7 = 14 %).
TOL_RATIO = 0.08
TOL_R4 = 0.03
# The bias of branch D: PTAT current VT ln(N p) / R3 and CTAT current VBE1 / R1 (uA),
# each about 1 to 1.5 uA (R3 budget 20 uA over four branch currents), strictly inside.
I_PTAT_RANGE_UA = (0.5, 2.0)
I_CTAT_RANGE_UA = (1.0, 3.0)
# The amplifier inputs sit at R2B/R2 x VBE1.  Equation 6.12 with VDD(min) = 1.08 V,
# VBE1(-40 C) about 0.72 V, |Vth,p| about 0.45 V (-40 C) and 2 |VDS,sat| about 0.2 V
# allows R2B/R2 up to about 0.6; the drawn 25/43 = 0.581 keeps 20 mV of that, and a
# higher ratio lowers the offset gain (R4/R3)(R1/R2B).
DIVIDER = 25 / 43
TOL_DIVIDER = 0.01
# The specification fixes the emitter-area ratio at 1:8.
AREA_RATIO = 8.0


def check(s: dict) -> list[str]:
    """Differences between the drawn core and the book's equations beyond tolerance.
    A figure that is missing or not a finite number is a difference too."""
    out: list[str] = []

    def fig(key: str) -> float | None:
        v = s.get(key)
        try:
            f = float(v)
        except (TypeError, ValueError):
            f = math.nan
        if isinstance(v, bool) or not math.isfinite(f):
            out.append(f"{key} is not a finite number: {v!r}")
            return None
        return f

    for label, drawn, eq, tol, fmt in (("R1/R3", "R1_over_R3_drawn", "R1_over_R3_equation", TOL_RATIO, ".3f"),
                                       ("R4", "R4_drawn_ohm", "R4_equation_ohm", TOL_R4, ".0f")):
        a, b = fig(drawn), fig(eq)
        if a is None or b is None:
            continue
        if b <= 0:
            out.append(f"{label} equation {b:{fmt}} is not positive")
        elif abs(a - b) > tol * b:
            unit = " ohm" if label == "R4" else ""
            out.append(f"{label} drawn {a:{fmt}}{unit}, equation {b:{fmt}}{unit}")
    for label, key, (lo, hi) in (("PTAT", "i_ptat_uA", I_PTAT_RANGE_UA), ("CTAT", "i_ctat_uA", I_CTAT_RANGE_UA)):
        i = fig(key)
        if i is not None and not lo < i < hi:
            out.append(f"{label} current {i:.3f} uA outside {lo} .. {hi} uA")
    d = fig("divider_R1B_over_R1")
    if d is not None and abs(d - DIVIDER) > TOL_DIVIDER:
        out.append(f"divider R1B/R1 {d:.4f}, not {DIVIDER:.4f} +- {TOL_DIVIDER}")
    a = fig("emitter_area_ratio")
    if a is not None and abs(a - AREA_RATIO) > 1e-9:
        out.append(f"emitter area ratio {a:.4g}, not {AREA_RATIO:g} (the specification's 1:8)")
    for key, text in (("matched_dividers", "dividers R1A/R1B, R1A2/R1B2 and R2A/R2B differ"),
                      ("matched_branches", "branch C is not twice branch D (mirror, cascode or divider strings)")):
        m = s.get(key)
        if m is not True:
            out.append(text if m is False else f"{key} is not a yes/no: {m!r}")
    return out


# ---- analysis -----------------------------------------------------------------------------------

def analyse(s: dict, workdir: Path | None = None, sch: Path = SCH, pdk_root=None) -> dict:
    """The design analysis (see the module text) from the sizing figures s."""
    r = schematic_resistors(sch)
    mos = schematic_mos(sch)
    npn = schematic_npn(sch)
    md = matching_data(pdk_root)
    vt = K_OVER_Q * T0
    p = s["branch_ratio_p"]
    r1 = r["R2A"]["ohms"] + r["R2B"]["ohms"]
    r3, r4 = r["R3"]["ohms"], r["R4"]["ohms"]
    vbe1 = s["vbe1_27C"]
    ln_np = math.log(N_RATIO * p)
    vref = s["VREF_equation_drawn"]
    vref_ptat = (r4 / r3) * vt * ln_np
    vref_ctat = (r4 / r1) * vbe1
    i_d = vbe1 / r1 + vt * ln_np / r3                  # branch D (and output) current
    i_q2 = vt * ln_np / r3
    alpha = r["R2B"]["ohms"] / r1
    gain_offset = (r4 / r3) / alpha                      # Eq. 6.11 for this core
    # bias of the amplifier: tail MPT copies branch D by its W/L ratio to MP2
    i_pair = i_d * _ratio(mos["MPT"], mos["MP2"]) / 2
    with tempfile.TemporaryDirectory() as tmp:
        wd = Path(workdir or tmp)
        pa, ld, mp = mos["MPA"], mos["MNA"], mos["MP2"]
        gmid_pair = gm_over_id("pmos", pa["w"], pa["l"], pa["ng"], i_pair, wd, vs=0.78, vb=1.2, vd=0.3)
        gmid_load = gm_over_id("nmos", ld["w"], ld["l"], ld["ng"], i_pair, wd, vs=0.0, vb=0.0, vd=0.3)
        gmid_mirror = gm_over_id("pmos", mp["w"], mp["l"], mp["ng"], i_d, wd, vs=1.2, vb=1.2, vd=0.9)
        mirror = mirror_error(mos, i_d, s, wd)

    um2 = 1e12
    def dvt(kind, d):          # sigma of the VT difference of a pair of devices d
        return md[f"{kind}_delvto"] * math.sqrt(2 / (_area(d) * um2))

    def dbeta(kind, d):
        return md[f"{kind}_factuo"] * math.sqrt(2 / (_area(d) * um2))
    # amplifier input offset: pair VT and beta, load VT and beta referred by gm_n/gm_p
    vos_pair = math.hypot(dvt("pmos", pa), dbeta("pmos", pa) / gmid_pair)
    vos_load = (gmid_load / gmid_pair) * math.hypot(dvt("nmos", ld), dbeta("nmos", ld) / gmid_load)
    sig_amp = gain_offset * math.hypot(vos_pair, vos_load)
    # mirror: MP3 against MP2 scales VREF; MP1 against MP2 moves Q1's current (its
    # share of branch C: i_d / i_q2) and so dVBE
    d_i32 = math.hypot(gmid_mirror * dvt("pmos", mp), dbeta("pmos", mp))
    mp1 = mos["MP1"]
    d_vt12 = md["pmos_delvto"] * math.sqrt(1 / (_area(mp) * um2) + 1 / (_area(mp1) * um2))
    d_b12 = md["pmos_factuo"] * math.sqrt(1 / (_area(mp) * um2) + 1 / (_area(mp1) * um2))
    d_i12 = math.hypot(gmid_mirror * d_vt12, d_b12)
    sig_mirror = math.hypot(vref * d_i32, (r4 / r3) * vt * d_i12 * i_d / i_q2)
    # npn: each instance's area drawn apart (whatever its Nx); VBE1 enters twice
    sa = md["npn_area"]
    d1, d2 = sa / math.sqrt(len(npn["Q1"])), sa / math.sqrt(len(npn["Q2"]))
    sig_npn = vt * math.hypot((r4 / r1 + r4 / r3) * d1, (r4 / r3) * d2)
    # rppd: relative sigma of one unit, smm_rsh (% um) over sqrt(W L)
    u = r["R3"]
    su = md["rppd_rsh_pct_um"] / 100 / math.sqrt(u["w"] * u["l"] * um2)
    def chain(name):
        return su / math.sqrt(r[name]["units"])
    def divider_eps(a, b):
        return (1 - alpha) * math.hypot(chain(a), chain(b))
    eps_c = math.hypot(divider_eps("R1A", "R1B"), divider_eps("R1A2", "R1B2")) / 2   # two strings
    eps_d = divider_eps("R2A", "R2B")
    sig_div = (r4 / r3) * vbe1 * math.hypot(eps_c, eps_d)
    sig_r43 = vref_ptat * math.hypot(chain("R4"), chain("R3"))
    sig_r42 = vref_ctat * math.hypot(chain("R4"), math.hypot(chain("R2A"), chain("R2B")) / 2)
    sig_res = math.sqrt(sig_div ** 2 + sig_r43 ** 2 + sig_r42 ** 2)
    sig_total = math.sqrt(sig_amp ** 2 + sig_mirror ** 2 + sig_npn ** 2 + sig_res ** 2)
    # 5-bit trim: the range covers the nominal offset from 0.600 V and +-3 sigma
    half_range = abs(vref - VREF_TARGET) + 3 * sig_total
    step = 2 * half_range / 31
    # start-up: release when VREF rises past the tap of R2A (ratio f of nd)
    tap_units = r["R2B"]["units"] + r["R2A"]["units"] - 13
    f_tap = tap_units / (r["R2A"]["units"] + r["R2B"]["units"])
    resistive = r4 / r1                                   # VREF/nd with the npn off (I3 = I2)
    working = {t: vref / s[k] for t, k in ((-40, "vbe1_m40C"), (27, "vbe1_27C"), (125, "vbe1_125C"))}
    return {
        "vref_ptat_V": vref_ptat, "vref_ctat_V": vref_ctat, "branch_D_current_uA": i_d * 1e6,
        "offset_gain": gain_offset, "npn_gain_per_VT": (r4 / r3),
        "gm_over_id_pair": gmid_pair, "gm_over_id_load": gmid_load, "gm_over_id_mirror": gmid_mirror,
        "input_offset_sigma_mV": math.hypot(vos_pair, vos_load) * 1e3,
        "sigma_vref_amplifier_mV": sig_amp * 1e3, "sigma_vref_mirror_mV": sig_mirror * 1e3,
        "sigma_vref_npn_mV": sig_npn * 1e3, "sigma_vref_resistors_mV": sig_res * 1e3,
        "sigma_vref_predicted_mV": sig_total * 1e3,
        "three_sigma_pct": 3 * sig_total / vref * 100,
        "trim_half_range_mV": half_range * 1e3, "trim_step_pct": step / vref * 100,
        "mirror_error": mirror,
        "startup_tap_ratio": f_tap, "startup_resistive_ratio": resistive,
        "startup_working_ratio": working,
        "startup_margin_weak": f_tap / resistive, "startup_margin_working": min(working.values()) / f_tap,
        "matching_data": md,
    }


def mirror_error(mos: dict, i_d: float, s: dict, workdir: Path) -> dict:
    """I(output)/I(branch D) - 1 of the drawn mirror, cascoded and plain, with branch D's
    drain at VBE1(T) and the output's at 0.6 V, at VDD 1.08 and 1.32 V and -40/27/125 C
    (mos_tt).  The gate comes from a diode copy of MP2 fed i_d; vcas from the drawn
    MPX fed MNX's share (MN5 copies MP5, one eighth of MP2: i_d/8)."""
    mp, mc, mx = mos["MP2"], mos["MC2"], mos["MPX"]
    fmt = lambda d: f"w={d['w']:.4g} l={d['l']:.4g} ng={d['ng']}"
    temps = {-40: s["vbe1_m40C"], 27: s["vbe1_27C"], 125: s["vbe1_125C"]}
    lines = ["* mirror error of the drawn bgr_core mirror", ".lib cornerMOSlv.lib mos_tt",
             "Vdd vdd 0 1.2", f"Iref vg 0 {i_d:.4e}", f"XR vg vg vdd vdd sg13_lv_pmos {fmt(mp)}",
             f"Ix vcas 0 {i_d / 8:.4e}", f"XX vcas vcas vdd vdd sg13_lv_pmos {fmt(mx)}",
             f"XP2 p2 vg vdd vdd sg13_lv_pmos {fmt(mp)}", f"XC2 d2 vcas p2 vdd sg13_lv_pmos {fmt(mc)}",
             f"XP3 p3 vg vdd vdd sg13_lv_pmos {fmt(mp)}", f"XC3 d3 vcas p3 vdd sg13_lv_pmos {fmt(mc)}",
             "Vd2 d2 0 0.7", "Vd3 d3 0 0.6",
             f"XQ2 e2 vg vdd vdd sg13_lv_pmos {fmt(mp)}", f"XQ3 e3 vg vdd vdd sg13_lv_pmos {fmt(mp)}",
             "Ve2 e2 0 0.7", "Ve3 e3 0 0.6",
             ".control", "set num_threads=1"]
    for t, vbe in temps.items():
        lines += [f"option temp={t}", f"alter Vd2 dc={vbe:.4f}", f"alter Ve2 dc={vbe:.4f}"]
        for vdd in (1.08, 1.32):
            lines += [f"alter Vdd dc={vdd}", "op",
                      f'echo "MIR T={t} VDD={vdd} C=$&i(Vd3) $&i(Vd2) P=$&i(Ve3) $&i(Ve2)"']
    lines += [".endc", ".end"]
    out = _ngspice(workdir, "mirror.spice", lines)
    got = {}
    for t, vdd, c3, c2, p3, p2 in re.findall(r"MIR T=(\S+) VDD=(\S+) C=(\S+) (\S+) P=(\S+) (\S+)", out):
        c3, c2, p3, p2 = map(float, (c3, c2, p3, p2))
        if not all(math.isfinite(v) and v != 0 for v in (c3, c2, p3, p2)):
            raise SizingError(f"{workdir / 'mirror.spice'}: no current at T={t} VDD={vdd}")
        got[(int(float(t)), float(vdd))] = (c3 / c2 - 1, p3 / p2 - 1)
    if len(got) != 6:
        raise SizingError(f"{workdir / 'mirror.spice'}: {len(got)} of 6 operating points; ngspice said:\n{out[-1500:]}")
    res = {}
    for k, label in ((0, "cascoded"), (1, "plain")):
        err = {f"{t}C_{v}V": got[(t, v)][k] * 100 for (t, v) in sorted(got)}
        res[label] = {"error_pct": err,
                      "over_supply_pct_per_V": max(abs(got[(t, 1.32)][k] - got[(t, 1.08)][k]) / 0.24 * 100 for t in temps),
                      "over_temperature_pct": max(max(got[(t, v)][k] for t in temps) - min(got[(t, v)][k] for t in temps)
                                                  for v in (1.08, 1.32)) * 100}
    return res


# The predicted sigma (mismatch only) and a Monte Carlo run's (process and mismatch)
# agree when neither is more than SIGMA_FACTOR times the other (the redesign set out to predict
# the Monte Carlo sigma within a factor of 1.5).
SIGMA_FACTOR = 1.5


def sigma_agrees(predicted, monte_carlo, factor: float = SIGMA_FACTOR) -> bool:
    """True when both figures are positive finite numbers within factor of each other."""
    try:
        a, b = float(predicted), float(monte_carlo)
    except (TypeError, ValueError):
        return False
    if isinstance(predicted, (bool, str)) or isinstance(monte_carlo, (bool, str)):
        return False
    if not (math.isfinite(a) and math.isfinite(b) and a > 0 and b > 0):
        return False
    return max(a, b) <= factor * min(a, b)


# ---- Monte Carlo of VREF at 27 C (the figure the predicted sigma is held against) --------------

def monte_carlo_vref(seeds, workdir: Path, sch: Path = SCH, jobs: int = 2) -> list[float]:
    """Settled VREF at 27 C, 1.2 V, of each seed of the project's Monte Carlo model
    section (process and mismatch, orvet.models), from a 60 us transient after a
    10 us supply ramp.  A run that stops or settles outside 0.45..0.75 V raises."""
    sys.path.insert(0, str(REPO))
    from orvet.models import write_model_library
    from concurrent.futures import ThreadPoolExecutor
    workdir.mkdir(parents=True, exist_ok=True)
    lib = write_model_library(workdir)
    home = workdir / "xhome"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    env = dict(os.environ, HOME=str(home), PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    res = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
                          "-o", str(workdir), "-N", "bgr_core.spice", str(sch)],
                         cwd=workdir, env=env, capture_output=True, text=True, timeout=120)
    net = workdir / "bgr_core.spice"
    if not net.is_file() or ".subckt bgr_core" not in net.read_text():
        raise SizingError(f"{sch}: xschem gave no netlist:\n{res.stdout[-800:]}{res.stderr[-800:]}")

    def one(seed: int) -> float:
        d = workdir / f"seed{seed}"
        d.mkdir(exist_ok=True)
        out = _ngspice(d, "mc.spice", [
            f"* bgr_core VREF, Monte Carlo seed {seed}", f".lib {lib} mc", f".option seed={seed}",
            f".include {net}", ".temp 27", "Vsup vdd 0 PWL(0 0 10u 1.2)", "X1 vdd vref 0 bgr_core",
            ".control", "set num_threads=1", "option method=gear reltol=1e-4",
            "tran 0.1u 60u 0 0.1u uic", "meas tran vref_avg avg v(vref) from=50u to=60u",
            'echo "VREF=$&vref_avg"', ".endc", ".end"], timeout=300)
        m = re.search(r"VREF=(\S+)", out)
        try:
            v = float(m.group(1)) if m else math.nan
        except ValueError:
            v = math.nan
        if not 0.45 <= v <= 0.75:
            raise SizingError(f"{d / 'mc.spice'}: seed {seed} settled at VREF {v} (outside the working state)")
        return v

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return list(ex.map(one, list(seeds)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", help="write the figures to this file")
    ap.add_argument("--mc", type=int, default=0, help="also run N Monte Carlo seeds of VREF at 27 C")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    try:
        s = size()
        a = analyse(s)
    except SizingError as e:
        print(f"sizing FAILED: {e}", file=sys.stderr)
        return 1
    for k, v in s.items():
        print(f"{k:28s} {v:.5g}" if isinstance(v, float) else f"{k:28s} {v}")
    print("-- analysis")
    for k, v in a.items():
        print(f"{k:28s} {v:.5g}" if isinstance(v, float) else f"{k:28s} {v}")
    if args.mc:
        with tempfile.TemporaryDirectory() as tmp:
            try:
                v = monte_carlo_vref(range(1, args.mc + 1), Path(tmp), jobs=args.jobs)
            except SizingError as e:
                print(f"sizing FAILED: {e}", file=sys.stderr)
                return 1
        m = sum(v) / len(v)
        sd = math.sqrt(sum((x - m) ** 2 for x in v) / (len(v) - 1))
        a["monte_carlo"] = {"seeds": args.mc, "mean_V": m, "sigma_mV": sd * 1e3}
        print(f"monte_carlo                  {args.mc} seeds, mean {m:.4f} V, sigma {sd * 1e3:.2f} mV "
              f"(predicted {a['sigma_vref_predicted_mV']:.2f} mV)")
    if args.json:
        Path(args.json).write_text(json.dumps({"sizing": s, "analysis": a}, indent=1, default=str))
    problems = check(s)
    for p in problems:
        print(f"sizing MISMATCH: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
