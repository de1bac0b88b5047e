"""Sizing of bgr_core from the book's equations (CMOS Voltage References, Section 6.3.1).

The core is the resistive-divided-VBE current-mode bandgap (Leung and Mok), for which
Equation 6.10 gives

    VREF = (R4 / R1) * (VBE1 + (R1 / R3) * VT * ln N),      R1 = R1A + R1B = R2A + R2B

so the PTAT weight is M = (R1 / R3) * ln N and the output is scaled by R4 / R1.
First-order zero TC needs dVBE1/dT + (R1/R3) * (k/q) * ln N = 0, hence

    R1 / R3 = -(dVBE1/dT) / ((k/q) * ln N).

dVBE1/dT is not the book's 1.39 mV/K: it is simulated here for one npn13G2 unit
(the kit's model, hbt_typ) carrying the core's own PTAT current VT ln N / R3,
which makes the slope less steep than at a fixed current.  The rppd values use the
kit's rppd expression (the `value` of its xschem symbol): 70e-6/w + 260 * Leff / (w + 6n),
Leff = (b+1) l + (1.081 (w + 6n) + 0.18u) b.

Run: python blocks/bgr/sizing/bgr_core_sizing.py [--json OUT]
It prints the weights recomputed from the equations next to the ones drawn in
blocks/bgr/xschem/bgr_core.sch; tests/test_sizing.py holds the two together.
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
N_RATIO = 8                    # emitter ratio Q2..Q9 : Q1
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


def schematic_resistors(sch: Path = SCH) -> dict[str, float]:
    """name -> ohms for every rppd instance drawn in the schematic.  An instance
    array ``name=R1A[20:0]`` is a series chain of 21 units (its pins carry the
    chain's inner nets), so its resistance is 21 times the unit's."""
    out = {}
    for no, line in enumerate(sch.read_text().splitlines(), 1):
        if "sg13g2_pr/rppd.sym" not in line:
            continue
        attrs = dict(re.findall(r"(\w+)=(\S+)", line.split("{", 2)[-1].rstrip("}")))
        try:
            name, count = attrs["name"], 1
            m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
            if m:
                name, count = m.group(1), abs(int(m.group(2)) - int(m.group(3))) + 1
            unit = rppd_ohms(float(attrs["w"]), float(attrs["l"]), int(attrs["b"])) / float(attrs.get("m", 1))
            out[name] = count * unit
        except (KeyError, ValueError) as e:
            raise SizingError(f"{sch}:{no}: rppd instance without usable w/l/b ({e})")
    need = {"R1A", "R1B", "R2A", "R2B", "R3", "R4"}
    if not need <= out.keys():
        raise SizingError(f"{sch}: resistors {sorted(need - out.keys())} not found")
    return out


def vbe_slope(i_ptat_27: float, workdir: Path) -> tuple[float, float]:
    """(VBE at 27 C, dVBE/dT at 27 C in V/K) of one npn13G2 unit, diode connected,
    fed a PTAT current equal to i_ptat_27 at 27 C.  A central difference over +-10 K."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice not found on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, workdir / ".spiceinit")
    temps = (17.0, 27.0, 37.0)
    lines = ["* VBE(T) of one npn13G2 under PTAT bias", ".lib cornerHBT.lib hbt_typ",
             "Ibias 0 c DC 1u", "XQ c c 0 0 npn13G2 Nx=1", ".control", "set num_threads=1"]
    for t in temps:
        i = i_ptat_27 * (t + 273.15) / T0
        lines += [f"option temp={t}", f"alter Ibias dc={i:.6e}", "op", f'echo "VBE T={t} V=$&v(c)"']
    lines += [".endc", ".end"]
    (workdir / "vbe.spice").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    try:
        res = subprocess.run(["ngspice", "-b", "vbe.spice"], cwd=workdir, env=env,
                             capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{workdir / 'vbe.spice'}: ngspice did not finish within 120 s")
    try:
        got = {float(a): float(b) for a, b in re.findall(r"VBE T=(\S+) V=(\S+)", res.stdout)}
    except ValueError:
        got = {}
    if set(got) != set(temps) or not all(math.isfinite(v) and v > 0 for v in got.values()):
        raise SizingError(f"VBE simulation gave {got}; ngspice said:\n{res.stdout[-2000:]}{res.stderr[-2000:]}")
    return got[27.0], (got[37.0] - got[17.0]) / 20.0


# The two dividers are drawn alike (R1 = R1A + R1B = R2A + R2B, Eq. 6.10): equal
# to a millionth of R1, which only rounding in rppd_ohms can reach.
TOL_DIVIDER_MATCH = 1e-6


def dividers_match(r: dict[str, float]) -> bool:
    r1 = r["R1A"] + r["R1B"]
    return (abs(r["R1A"] - r["R2A"]) <= TOL_DIVIDER_MATCH * r1
            and abs(r["R1B"] - r["R2B"]) <= TOL_DIVIDER_MATCH * r1)


def size(workdir: Path | None = None, sch: Path = SCH) -> dict:
    r = schematic_resistors(sch)
    r1 = r["R1A"] + r["R1B"]
    r3 = r["R3"]
    vt = K_OVER_Q * T0
    i_ptat = vt * math.log(N_RATIO) / r3
    with tempfile.TemporaryDirectory() as tmp:
        vbe, slope = vbe_slope(i_ptat, Path(workdir or tmp))
    ratio_eq = -slope / (K_OVER_Q * math.log(N_RATIO))
    r4_eq = VREF_TARGET * r1 / (vbe + (r1 / r3) * vt * math.log(N_RATIO))
    vref_eq = (r["R4"] / r1) * (vbe + (r1 / r3) * vt * math.log(N_RATIO))
    return {
        "i_ptat_uA": i_ptat * 1e6, "i_ctat_uA": vbe / r1 * 1e6, "vbe1_27C": vbe,
        "dvbe_dt_mV_per_K": slope * 1e3,
        "R1_over_R3_equation": ratio_eq, "R1_over_R3_drawn": r1 / r3,
        "M_equation": ratio_eq * math.log(N_RATIO), "M_drawn": r1 / r3 * math.log(N_RATIO),
        "R4_equation_ohm": r4_eq, "R4_drawn_ohm": r["R4"],
        "VREF_equation_drawn": vref_eq,
        "divider_R1B_over_R1": r["R1B"] / r1,
        "matched_dividers": dividers_match(r),
    }


# How far the drawn weights may sit from the first-order equations.  The drawn
# R1/R3 is 4 % below the first-order value: the box method over -40..125 C puts
# the curvature's peak mid-range, which the first-order (zero slope at 27 C)
# equation does not; 8 % still catches a resistor drawn one size wrong.
TOL_RATIO = 0.08
TOL_R4 = 0.03
# The bias of one branch: PTAT current VT ln N / R3 and CTAT current VBE1 / R1 (uA),
# each about 1 to 2 uA (R3 budget 20 uA), strictly inside these ranges.
I_PTAT_RANGE_UA = (0.5, 2.0)
I_CTAT_RANGE_UA = (1.0, 3.0)
# The amplifier inputs sit at 0.4 VBE: the headroom analysis of Section 6.2.
DIVIDER = 0.4
TOL_DIVIDER = 0.01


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
        out.append(f"divider R1B/R1 {d:.4f}, not {DIVIDER} +- {TOL_DIVIDER}")
    m = s.get("matched_dividers")
    if m is not True:
        out.append("dividers R1A/R1B and R2A/R2B differ" if m is False
                   else f"matched_dividers is not a yes/no: {m!r}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", help="write the figures to this file")
    args = ap.parse_args(argv)
    try:
        s = size()
    except SizingError as e:
        print(f"sizing FAILED: {e}", file=sys.stderr)
        return 1
    for k, v in s.items():
        print(f"{k:24s} {v:.5g}" if isinstance(v, float) else f"{k:24s} {v}")
    if args.json:
        Path(args.json).write_text(json.dumps(s, indent=1))
    problems = check(s)
    for p in problems:
        print(f"sizing MISMATCH: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
