"""Independent raw sweep of bgr_core (specification item K4).

This module re-measures VREF, its box-method temperature coefficient and the
supply current with its own ngspice decks, written here from scratch around the
netlisted core: no CACE, no bench template, no datasheet.  It exists to catch
a wrong figure in the datasheet path (a factor of 2, a swapped edge or sense,
min taken for max), so it shares as little as possible with that path:

* the deck, the temperature loop and the measurement are written here;
* the temperature grid is finer (every 5 C from -40 to 125 C, 34 points,
  where the datasheet benches use 8 points);
* the box-method TC is computed here with numpy, not with orvet.stats.

Only the netlisting of the core schematic itself (xschem) is shared.

Method.  VREF at each temperature is the mean over the last 10 us of a
transient in which VDD ramps 0 -> 1.2 V in 10 us and the core settles for
200 us; one ngspice process per corner walks the temperatures.  For comparison
the same process also runs ``op`` and a ``dc temp`` sweep and records the
largest gap between the DC values and the settled transients: recipes.md
reports ``dc temp`` sweeps on Banba-style cores jumping between solutions, so
the datasheet uses the settled transient, and this module reports how far the
DC figure would have been off.

Integration uses ``method=gear`` and a 0.1 us step ceiling: with the default
trapezoidal rule, or with a 0.5 us ceiling, the npn13G2 self-heating node
stopped the transient ("timestep too small") during the supply ramp at mos_ss,
-40 and -35 C on this core.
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
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
CORE_SCH = REPO / "blocks" / "bgr" / "xschem" / "bgr_core.sch"
CELL = "bgr_core"
CORNERS = ("mos_tt", "mos_ss", "mos_ff")
TEMPS = tuple(range(-40, 126, 5))          # 34 points, -40 .. 125 C
T_NOM = 27.0
VDD = 1.2
T_SETTLE = 200e-6
T_AVG = 10e-6


class RawSweepError(RuntimeError):
    """The raw sweep could not produce a figure; never a pass."""


@dataclass
class CornerSweep:
    corner: str
    temps: list[float]
    vref: list[float]
    idd_ua: list[float]
    dc_vref: list[float] = field(default_factory=list)

    @property
    def tc_ppm(self) -> float:
        return box_tc_ppm(self.temps, self.vref)

    @property
    def vref_27(self) -> float:
        return float(np.interp(T_NOM, self.temps, self.vref))

    @property
    def slope_mv(self) -> float:
        """Signed VREF(125 C) - VREF(-40 C) in mV: its sign is the TC's sense."""
        return (self.vref[-1] - self.vref[0]) * 1e3

    @property
    def dc_gap_mv(self) -> float | None:
        if len(self.dc_vref) != len(self.vref):
            return None
        return float(np.max(np.abs(np.array(self.dc_vref) - np.array(self.vref)))) * 1e3


def box_tc_ppm(temps, vref) -> float:
    """(max - min) / (VREF(27 C) * (Tmax - Tmin)) * 1e6, computed here on purpose
    (not orvet.stats) so that a fault in one copy is caught by the other."""
    t = np.asarray(temps, dtype=float)
    v = np.asarray(vref, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise RawSweepError(f"cannot compute a TC from {t.size} temperatures / {v.size} values")
    order = np.argsort(t)
    t, v = t[order], v[order]
    vnom = float(np.interp(T_NOM, t, v))
    return float((v.max() - v.min()) / (vnom * (t[-1] - t[0])) * 1e6)


def _deck(core_netlist: Path, corner: str, temps) -> str:
    lines = [
        f"* orvet raw sweep of {CELL}, corner {corner} (written by orvet/rawsweep.py)",
        f".lib cornerMOSlv.lib {corner}",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        f".include {core_netlist}",
        f"Vsupply vdd 0 pwl(0 0 10u {VDD})",
        f"Xdut vdd vref 0 {CELL}",
        ".control",
        "set num_threads=1",
        "option method=gear",
    ]
    t_from = T_SETTLE - T_AVG
    for t in temps:
        lines += [
            f"option temp={t}",
            f"tran 0.2u {T_SETTLE} 0 0.1u",
            f"meas tran rs_v avg v(vref) from={t_from} to={T_SETTLE}",
            f"meas tran rs_i avg i(Vsupply) from={t_from} to={T_SETTLE}",
            f'echo "RAWSWEEP T={t} V=$&rs_v I=$&rs_i"',
            "destroy all",
        ]
    # The DC comparison: a DC temperature sweep from an op at 27 C, reported only.
    lines += [
        "alter Vsupply dc=" + str(VDD),
        "option temp=27",
        "op",
        f"dc temp {temps[0]} {temps[-1]} {temps[1] - temps[0]}",
        "wrdata rawsweep_dc.txt v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


_LINE = re.compile(r"^RAWSWEEP T=(\S+) V=(\S+) I=(\S+)\s*$")


def parse_dc(path: Path) -> dict[float, float]:
    """The ``dc temp`` comparison sweep (wrdata columns: temperature, VREF).
    A comparison only: an absent or unreadable file yields no gap figure."""
    dc: dict[float, float] = {}
    if not path.is_file():
        return dc
    for line in path.read_text().splitlines():
        f = line.split()
        try:
            dc[round(float(f[0]), 6)] = float(f[1])
        except (ValueError, IndexError):
            return {}
    return dc


def parse_output(text: str, corner: str, temps, where: str,
                 dc: dict[float, float] | None = None) -> CornerSweep:
    """Read the RAWSWEEP lines of one ngspice run; every temperature must be
    there exactly once with finite numbers, else RawSweepError naming the file."""
    got: dict[float, tuple[float, float]] = {}
    dc = dc or {}
    for no, line in enumerate(text.splitlines(), 1):
        m = _LINE.match(line.strip())
        if m:
            try:
                t, v, i = (float(x) for x in m.groups())
            except ValueError:
                raise RawSweepError(f"{where}:{no}: unparsed raw-sweep line {line.strip()!r}")
            if not (math.isfinite(v) and math.isfinite(i)):
                raise RawSweepError(f"{where}:{no}: non-finite value in {line.strip()!r}")
            if t in got:
                raise RawSweepError(f"{where}:{no}: temperature {t} reported twice")
            got[t] = (v, i)
    missing = [t for t in temps if float(t) not in got]
    if missing:
        raise RawSweepError(f"{where}: corner {corner}: no settled VREF at {missing} C")
    ts = [float(t) for t in temps]
    dc_v = [dc[round(t, 6)] for t in ts] if all(round(t, 6) in dc for t in ts) else []
    return CornerSweep(corner, ts, [got[t][0] for t in ts],
                       [-got[t][1] * 1e6 for t in ts], dc_v)


def _env(home: Path) -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = env.get("PDK_ROOT") or "/opt/pdk"
    env["PDK"] = "ihp-sg13g2"
    env["HOME"] = str(home)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return env


def netlist_core(run_dir: Path, env: dict, timeout_s: float) -> Path:
    from orvet import netlist as N
    rc = N.xschemrc(env["PDK_ROOT"], env["PDK"])
    return N.netlist_schematic(CORE_SCH, run_dir, f"{CELL}.spice", env,
                               time.monotonic() + timeout_s, rc, subckt=True)


def sweep(run_dir: Path, core_netlist: Path | None = None, corners=CORNERS, temps=TEMPS,
          jobs: int = 2, timeout_s: float = 900) -> dict[str, CornerSweep]:
    """Run the raw sweep; returns {corner: CornerSweep}.  Raises RawSweepError
    when ngspice is missing, times out, or leaves any temperature unmeasured."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise RawSweepError("ngspice not found on PATH: the raw sweep cannot run")
    env = _env(run_dir / "home")
    if core_netlist is None:
        core_netlist = netlist_core(run_dir, env, timeout_s)
    core_netlist = Path(core_netlist).resolve()
    if not core_netlist.is_file():
        raise RawSweepError(f"core netlist {core_netlist} not found")
    spiceinit = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RawSweepError(f"{spiceinit} not found: the kit's ngspice set-up is missing")

    def one(corner: str) -> CornerSweep:
        cdir = run_dir / corner
        cdir.mkdir(exist_ok=True)
        shutil.copy(spiceinit, cdir / ".spiceinit")
        deck = cdir / "rawsweep.spice"
        deck.write_text(_deck(core_netlist, corner, temps))
        try:
            res = subprocess.run(["ngspice", "-b", deck.name], cwd=cdir, env=env,
                                 capture_output=True, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise RawSweepError(f"{deck}: ngspice did not finish within {timeout_s} s")
        out = cdir / "rawsweep.out"
        out.write_text(res.stdout + "\n" + res.stderr)
        return parse_output(res.stdout, corner, temps, str(out), parse_dc(cdir / "rawsweep_dc.txt"))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        found = list(ex.map(one, corners))
    return {s.corner: s for s in found}


def summary(sweeps: dict[str, CornerSweep]) -> dict:
    return {c: {"tc_ppm": s.tc_ppm, "vref_27": s.vref_27, "slope_mv": s.slope_mv,
                "idd_max_ua": max(s.idd_ua), "dc_gap_mv": s.dc_gap_mv,
                "temps": s.temps, "vref": s.vref, "idd_ua": s.idd_ua, "dc_vref": s.dc_vref}
            for c, s in sweeps.items()}


# --- comparison with the datasheet figures ------------------------------------------
# Tolerances: tight enough that a factor of 2, a reversed temperature axis (swapped
# sense) or a min taken for a max cannot pass, loose enough for the 8-point bench grid
# against the 34-point raw grid (a coarser grid can only narrow max - min).
TOL_VREF_V = 0.5e-3          # VREF at 27 C
TOL_CURVE_V = 0.5e-3         # VREF(T) at each bench temperature
TOL_TC_REL, TOL_TC_ABS = 0.2, 1.5     # ppm/C
TOL_IDD_REL = 0.005        # the corners' currents differ by about 2.5 %


def compare(results: dict, raw: dict) -> list[str]:
    """Problems found comparing a results JSON (as written by orvet.run) with a
    raw-sweep summary.  Empty list = agreement.  A figure missing on either side
    is a problem, never a silent pass."""
    problems: list[str] = []
    params = results.get("parameters") or {}
    tc = (params.get("tc") or {}).get("samples") or []
    vref = (params.get("vref") or {}).get("samples") or []
    idd = (params.get("idd") or {}).get("samples") or []
    if not tc:
        problems.append("datasheet has no TC samples")
    if not vref:
        problems.append("datasheet has no VREF sample")
    if not idd:
        problems.append("datasheet has no supply-current samples")

    ds_tc: dict[str, float] = {}
    for s in tc:
        corner = (s.get("conditions") or {}).get("corner")
        if corner not in raw:
            problems.append(f"TC at {corner}: no raw sweep for that corner")
            continue
        r = raw[corner]
        ds_tc[corner] = float(s["value"])
        a, b = float(s["value"]), float(r["tc_ppm"])
        if abs(a - b) > TOL_TC_REL * max(abs(a), abs(b)) + TOL_TC_ABS:
            problems.append(f"TC at {corner}: datasheet {a:.2f} ppm/C, raw sweep {b:.2f} ppm/C")
        curve = s.get("vref_vs_temp") or []
        if len(curve) < 2:
            problems.append(f"TC at {corner}: datasheet gives no VREF(T) curve")
        for t, v in curve:
            rv = float(np.interp(float(t), r["temps"], r["vref"]))
            if abs(float(v) - rv) > TOL_CURVE_V:
                problems.append(f"VREF at {corner}, {t} C: datasheet {float(v):.5f} V, "
                                f"raw sweep {rv:.5f} V")
        if len(curve) >= 2:
            pts = sorted((float(t), float(v)) for t, v in curve)
            ds_slope = (pts[-1][1] - pts[0][1]) * 1e3
            if abs(r["slope_mv"]) > 0.2 and (ds_slope > 0) != (r["slope_mv"] > 0):
                problems.append(f"TC sense at {corner}: datasheet VREF moves {ds_slope:+.3f} mV "
                                f"over -40..125 C, raw sweep {r['slope_mv']:+.3f} mV")
    missing = [c for c in raw if c not in ds_tc]
    if tc and missing:
        problems.append(f"datasheet lacks TC at {missing}")
    if ds_tc and len(ds_tc) == len(raw):
        # the worst corner must be the same corner with the same figure
        ds_worst = max(ds_tc, key=ds_tc.get)
        raw_worst = max(raw, key=lambda c: raw[c]["tc_ppm"])
        if ds_worst != raw_worst and abs(ds_tc[ds_worst] - raw[raw_worst]["tc_ppm"]) > TOL_TC_ABS:
            problems.append(f"worst TC corner: datasheet {ds_worst}, raw sweep {raw_worst}")

    for s in vref:
        c = s.get("conditions") or {}
        corner = c.get("corner", "mos_tt")
        if corner not in raw:
            problems.append(f"VREF at {corner}: no raw sweep for that corner")
            continue
        t = float(c.get("temperature", T_NOM))
        rv = float(np.interp(t, raw[corner]["temps"], raw[corner]["vref"]))
        if abs(float(s["value"]) - rv) > TOL_VREF_V:
            problems.append(f"VREF at {corner} {t} C: datasheet {float(s['value']):.5f} V, "
                            f"raw sweep {rv:.5f} V")

    if idd:
        ds_max = max(float(s["value"]) for s in idd)
        raw_max = max(r["idd_max_ua"] for r in raw.values())
        if abs(ds_max - raw_max) > TOL_IDD_REL * max(ds_max, raw_max):
            problems.append(f"largest supply current: datasheet {ds_max:.3f} uA, "
                            f"raw sweep {raw_max:.3f} uA")
    return problems


# The extracted view is checked at fewer points: one extracted transient costs about
# 40 s of CPU, so the full 34 x 3 grid would cost over an hour on CI's 2 cores.
EXTRACTED_CORNERS = ("mos_tt",)
EXTRACTED_TEMPS = (-40, 27, 125)


def compare_points(results: dict, raw: dict) -> list[str]:
    """Problems comparing a results JSON with a raw sweep taken at a few points only
    (the extracted view): VREF at every raw (corner, temperature) point against the
    datasheet's VREF(T) curve there, and the supply current at the same points.
    Every raw point must find its datasheet figure; a missing one is a problem."""
    problems: list[str] = []
    params = results.get("parameters") or {}
    curves = {(s.get("conditions") or {}).get("corner"): s.get("vref_vs_temp") or []
              for s in (params.get("tc") or {}).get("samples") or []}
    idd = {((s.get("conditions") or {}).get("corner"), float((s.get("conditions") or {}).get("temperature", "nan"))):
           float(s["value"]) for s in (params.get("idd") or {}).get("samples") or []}
    if not raw:
        problems.append("the raw sweep has no points")
    for corner, r in raw.items():
        curve = {float(t): float(v) for t, v in curves.get(corner, [])}
        for t, v, i in zip(r["temps"], r["vref"], r["idd_ua"]):
            if t not in curve:
                problems.append(f"datasheet has no VREF at {corner}, {t} C")
            elif abs(curve[t] - v) > TOL_CURVE_V:
                problems.append(f"VREF at {corner}, {t} C: datasheet {curve[t]:.5f} V, raw sweep {v:.5f} V")
            if (corner, t) not in idd:
                problems.append(f"datasheet has no supply current at {corner}, {t} C")
            elif abs(idd[(corner, t)] - i) > TOL_IDD_REL * max(abs(i), abs(idd[(corner, t)])):
                problems.append(f"supply current at {corner}, {t} C: datasheet {idd[(corner, t)]:.3f} uA, "
                                f"raw sweep {i:.3f} uA")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="orvet rawsweep", description=__doc__.splitlines()[0])
    ap.add_argument("--run-dir", default=str(REPO / "build" / "rawsweep" / "schematic"))
    ap.add_argument("--netlist", help="core netlist to sweep (default: netlist the schematic)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--timeout", type=float, default=900, help="seconds per ngspice run")
    ap.add_argument("--compare", help="results JSON of the datasheet run to compare with")
    ap.add_argument("--points", action="store_true",
                    help="sweep only mos_tt at -40, 27, 125 C and compare point by point "
                         "(the extracted view)")
    args = ap.parse_args(argv)
    corners, temps = (EXTRACTED_CORNERS, EXTRACTED_TEMPS) if args.points else (CORNERS, TEMPS)
    try:
        sw = sweep(Path(args.run_dir), Path(args.netlist) if args.netlist else None,
                   corners=corners, temps=temps, jobs=args.jobs, timeout_s=args.timeout)
    except (RawSweepError, Exception) as e:   # any failure is a failure, never a pass
        print(f"raw sweep FAILED: {e}", file=sys.stderr)
        return 1
    summ = summary(sw)
    out = Path(args.run_dir) / "rawsweep.json"
    out.write_text(json.dumps(summ, indent=1))
    print(f"raw sweep ({len(temps)} temperatures per corner, settled transients), {out}:")
    for c, s in summ.items():
        gap = "n/a" if s["dc_gap_mv"] is None else f"{s['dc_gap_mv']:.3f} mV"
        print(f"  {c}: VREF(27 C) {s['vref_27']:.5f} V  TC {s['tc_ppm']:.2f} ppm/C  "
              f"VREF(125)-VREF(-40) {s['slope_mv']:+.3f} mV  max IDD {s['idd_max_ua']:.3f} uA  "
              f"largest |dc temp - transient| {gap}")
    if args.compare:
        results = json.loads(Path(args.compare).read_text())
        problems = (compare_points if args.points else compare)(results, summ)
        if problems:
            print("raw sweep DISAGREES with the datasheet:")
            for p in problems:
                print("  " + p)
            return 1
        print("raw sweep agrees with the datasheet figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
