"""Independent raw sweep of a block's reference cell (specification item K4).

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
largest gap between the DC values and the settled transients: the *Recipes* page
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

CORNERS = ("mos_tt", "mos_ss", "mos_ff")
TEMPS = tuple(range(-40, 126, 5))          # 34 points, -40 .. 125 C
T_NOM = 27.0
VDD = 1.2                                  # the supply when the block names none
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


@dataclass
class Target:
    """What the raw sweep measures, from the block declaration (block.yaml ``rawsweep``):
    the cell, its schematic, the symbol's pin order and which pins carry the supply,
    the output and ground, and the supply voltage."""

    cell: str
    schematic: Path
    pins: list[str]
    supply: str
    output: str
    ground: str
    vdd: float = VDD

    def instance(self) -> str:
        node = {self.supply: "vdd", self.output: "vref", self.ground: "0"}
        return f"Xdut {' '.join(node[p] for p in self.pins)} {self.cell}"


def target_of(block) -> Target:
    """The raw sweep's target from a block; RawSweepError naming block.yaml if the
    declaration does not fit the cell's symbol."""
    from orvet.signoff.lvs import read_symbol_pins
    rs = block.rawsweep
    missing = [k for k in ("supply", "output", "ground") if not rs.get(k)]
    if missing:
        raise RawSweepError(f"{block.file}: rawsweep needs {', '.join(missing)} (pin names)")
    pins = read_symbol_pins(block.symbol)
    named = {rs["supply"], rs["output"], rs["ground"]}
    if set(pins) != named or len(named) != 3:
        raise RawSweepError(f"{block.file}: rawsweep pins {sorted(named)} are not the pins "
                            f"{pins} of {block.symbol}")
    try:
        vdd = float(rs.get("vdd", VDD))
    except (TypeError, ValueError):
        raise RawSweepError(f"{block.file}: rawsweep vdd {rs.get('vdd')!r} is not a number") from None
    return Target(block.cell, block.schematic, pins, rs["supply"], rs["output"], rs["ground"],
                  vdd)


def _deck(core_netlist: Path, corner: str, temps, target: Target) -> str:
    CELL, VDD = target.cell, target.vdd  # noqa: N806 (read as the deck's constants)
    lines = [
        f"* orvet raw sweep of {CELL}, corner {corner} (written by orvet/rawsweep.py)",
        f".lib cornerMOSlv.lib {corner}",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        f".include {core_netlist}",
        f"Vsupply vdd 0 pwl(0 0 10u {VDD})",
        target.instance(),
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
    # Its step divides every gap of the grid, so that the sweep lands on each
    # transient's temperature (-40, 27, 125 C with a step of 67 C would end at 94 C).
    lines += [
        "alter Vsupply dc=" + str(VDD),
        "option temp=27",
        "op",
        f"dc temp {temps[0]} {temps[-1]} {_dc_step(temps)}",
        "wrdata rawsweep_dc.txt v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


_LINE = re.compile(r"^RAWSWEEP T=(\S+) V=(\S+) I=(\S+)\s*$")


def _dc_step(temps) -> int:
    """The ``dc temp`` step that visits every temperature of an integer grid."""
    if any(float(t) != int(t) for t in temps) or len(temps) < 2:
        raise RawSweepError(f"the dc temp comparison needs at least two whole-degree "
                            f"temperatures, got {list(temps)}")
    return math.gcd(*(int(b) - int(a) for a, b in zip(temps, temps[1:])))


def parse_dc(path: Path, temps=None) -> dict[float, float]:
    """The ``dc temp`` comparison sweep (wrdata columns: temperature, VREF).
    The figure is reported only, but a file that is missing or empty, a line that
    is not two finite numbers, or (with ``temps``) a temperature the sweep did not
    reach is a RawSweepError naming the file: a placeholder would hide a sweep
    that did not run."""
    path = Path(path)
    if not path.is_file():
        raise RawSweepError(f"{path}: dc temp result file not found (the dc temp sweep wrote nothing)")
    dc: dict[float, float] = {}
    for no, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if not f:
            continue
        try:
            t, v = float(f[0]), float(f[1])
        except (ValueError, IndexError):
            t = v = math.nan
        if len(f) != 2 or not (math.isfinite(t) and math.isfinite(v)):
            raise RawSweepError(f"{path}:{no}: unparsed dc temp line {line.strip()!r}")
        dc[round(t, 6)] = v
    if not dc:
        raise RawSweepError(f"{path}: dc temp result file is empty")
    if temps is not None:
        missing = [float(t) for t in temps if round(float(t), 6) not in dc]
        if missing:
            raise RawSweepError(f"{path}: the dc temp sweep has no VREF at {missing} C")
    return dc


def parse_output(text: str, corner: str, temps, where: str,
                 dc_file: Path | None = None) -> CornerSweep:
    """Read the RAWSWEEP lines of one ngspice run; every temperature must be
    there exactly once with finite numbers, else RawSweepError naming the file.
    With ``dc_file``, the dc temp comparison sweep is read too (parse_dc), after
    the transients, so that a run that stopped early is reported by its output."""
    got: dict[float, tuple[float, float]] = {}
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
    dc_v = []
    if dc_file is not None:
        dc = parse_dc(dc_file, ts)
        dc_v = [dc[round(t, 6)] for t in ts]
    return CornerSweep(corner, ts, [got[t][0] for t in ts],
                       [-got[t][1] * 1e6 for t in ts], dc_v)


def _env(home: Path) -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = env.get("PDK_ROOT") or "/opt/pdk"
    env["PDK"] = "ihp-sg13g2"
    env["HOME"] = str(home)
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return env


def netlist_core(run_dir: Path, env: dict, timeout_s: float, target: Target) -> Path:
    from orvet import netlist as N
    rc = N.xschemrc(env["PDK_ROOT"], env["PDK"])
    return N.netlist_schematic(target.schematic, run_dir, f"{target.cell}.spice", env,
                               time.monotonic() + timeout_s, rc, subckt=True)


def sweep(run_dir: Path, target: Target, core_netlist: Path | None = None, corners=CORNERS,
          temps=TEMPS, jobs: int = 2, timeout_s: float = 900) -> dict[str, CornerSweep]:
    """Run the raw sweep; returns {corner: CornerSweep}.  Raises RawSweepError
    when ngspice is missing, times out, or leaves any temperature unmeasured."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise RawSweepError("ngspice not found on PATH: the raw sweep cannot run")
    env = _env(run_dir / "home")
    if core_netlist is None:
        core_netlist = netlist_core(run_dir, env, timeout_s, target)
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
        deck.write_text(_deck(core_netlist, corner, temps, target))
        # a dc temp file left by an earlier run must not stand in for this run's
        (cdir / "rawsweep_dc.txt").unlink(missing_ok=True)
        try:
            res = subprocess.run(["ngspice", "-b", deck.name], cwd=cdir, env=env,
                                 capture_output=True, text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise RawSweepError(f"{deck}: ngspice did not finish within {timeout_s} s")
        out = cdir / "rawsweep.out"
        out.write_text(res.stdout + "\n" + res.stderr)
        return parse_output(res.stdout, corner, temps, str(out), cdir / "rawsweep_dc.txt")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        found = list(ex.map(one, corners))
    return {s.corner: s for s in found}


def summary(sweeps: dict[str, CornerSweep]) -> dict:
    """The figures of each corner.  A corner read without its dc temp comparison
    is a RawSweepError: the summary never carries a placeholder for that figure."""
    out = {}
    for c, s in sweeps.items():
        gap = s.dc_gap_mv
        if gap is None:
            raise RawSweepError(f"corner {c}: no dc temp comparison figure "
                                f"({len(s.dc_vref)} dc values for {len(s.vref)} temperatures)")
        out[c] = {"tc_ppm": s.tc_ppm, "vref_27": s.vref_27, "slope_mv": s.slope_mv,
                  "idd_max_ua": max(s.idd_ua), "dc_gap_mv": gap,
                  "temps": s.temps, "vref": s.vref, "idd_ua": s.idd_ua, "dc_vref": s.dc_vref}
    return out


# --- comparison with the datasheet figures ------------------------------------------
# Tolerances: tight enough that a factor of 2, a reversed temperature axis (swapped
# sense) or a min taken for a max cannot pass, loose enough for the 8-point bench grid
# against the 34-point raw grid (a coarser grid can only narrow max - min).
TOL_VREF_V = 0.5e-3          # VREF at 27 C
TOL_CURVE_V = 0.5e-3         # VREF(T) at each bench temperature
TOL_TC_REL, TOL_TC_ABS = 0.2, 1.5     # ppm/C
TOL_IDD_REL = 0.005        # the corners' currents differ by about 2.5 %


def _finite(x, what: str, problems: list[str]) -> float | None:
    """x as a finite float; otherwise None and a problem naming what.  A NaN would
    compare false with every tolerance and so pass: it is a problem instead."""
    try:
        f = float(x)
    except (TypeError, ValueError):
        f = math.nan
    if not math.isfinite(f):
        problems.append(f"{what} is not a finite number: {x!r}")
        return None
    return f


def _raw_curve(corner: str, r: dict, problems: list[str]):
    """(temperatures, VREF) arrays of one raw corner, or None and a problem."""
    try:
        t = np.asarray(r["temps"], dtype=float)
        v = np.asarray(r["vref"], dtype=float)
    except (KeyError, TypeError, ValueError):
        problems.append(f"raw sweep at {corner}: no readable VREF(T) curve")
        return None
    if (t.ndim != 1 or t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(t))
            or not np.all(np.isfinite(v)) or not np.all(np.diff(t) > 0)):
        problems.append(f"raw sweep at {corner}: VREF(T) curve unusable ({t.size} temperatures, "
                        f"{v.size} values; needs two or more rising temperatures, each with a finite VREF)")
        return None
    return t, v


def _curve_points(corner, curve, problems: list[str]) -> list[tuple[float, float]]:
    """The finite (temperature, VREF) points of a datasheet VREF(T) curve; each point
    that is not a pair of finite numbers is a problem."""
    pts = []
    for k, point in enumerate(curve or []):
        try:
            t, v = point
        except (TypeError, ValueError):
            problems.append(f"VREF(T) at {corner}: point {k} is not a (temperature, VREF) "
                            f"pair: {point!r}")
            continue
        t = _finite(t, f"VREF(T) at {corner}, point {k}: temperature", problems)
        v = _finite(v, f"VREF(T) at {corner}, point {k}: VREF", problems)
        if t is not None and v is not None:
            pts.append((t, v))
    return pts


def compare(results: dict, raw: dict) -> list[str]:
    """Problems found comparing a results JSON (as written by orvet.run) with a
    raw-sweep summary.  Empty list = agreement.  A figure missing on either side,
    one that is not a finite number, or a datasheet temperature outside the raw
    sweep's range (interpolation would clamp it to the end point) is a problem,
    never a silent pass."""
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
    if not raw:
        problems.append("the raw sweep has no corners")
    curves = {c: _raw_curve(c, r, problems) for c, r in raw.items()}

    def raw_vref(corner: str, t: float, what: str) -> float | None:
        if curves[corner] is None:
            return None
        ts, vs = curves[corner]
        if not ts[0] <= t <= ts[-1]:
            problems.append(f"{what}: outside the raw sweep's {ts[0]:g} .. {ts[-1]:g} C")
            return None
        return float(np.interp(t, ts, vs))

    ds_tc: dict[str, float] = {}
    raw_tc: dict[str, float] = {}
    seen: set = set()
    for s in tc:
        corner = (s.get("conditions") or {}).get("corner")
        if corner not in raw:
            problems.append(f"TC at {corner}: no raw sweep for that corner")
            continue
        if corner in seen:
            problems.append(f"TC at {corner}: the datasheet gives it twice")
        seen.add(corner)
        r = raw[corner]
        a = _finite(s.get("value"), f"TC at {corner} (datasheet)", problems)
        b = _finite(r.get("tc_ppm"), f"TC at {corner} (raw sweep)", problems)
        if a is not None:
            ds_tc[corner] = a
        if b is not None:
            raw_tc[corner] = b
        if a is not None and b is not None and abs(a - b) > TOL_TC_REL * max(abs(a), abs(b)) + TOL_TC_ABS:
            problems.append(f"TC at {corner}: datasheet {a:.2f} ppm/C, raw sweep {b:.2f} ppm/C")
        pts = _curve_points(corner, s.get("vref_vs_temp"), problems)
        for t, v in pts:
            rv = raw_vref(corner, t, f"VREF at {corner}, {t} C")
            if rv is not None and abs(v - rv) > TOL_CURVE_V:
                problems.append(f"VREF at {corner}, {t} C: datasheet {v:.5f} V, raw sweep {rv:.5f} V")
        if len(pts) < 2:
            problems.append(f"TC at {corner}: datasheet gives no VREF(T) curve")
            continue
        pts.sort()
        ds_slope = (pts[-1][1] - pts[0][1]) * 1e3
        rs = _finite(r.get("slope_mv"), f"VREF(125)-VREF(-40) at {corner} (raw sweep)", problems)
        # below 0.2 mV end to end the curve is too flat for its sense to mean anything
        if rs is not None and abs(rs) > 0.2 and (ds_slope > 0) != (rs > 0):
            problems.append(f"TC sense at {corner}: datasheet VREF moves {ds_slope:+.3f} mV "
                            f"over -40..125 C, raw sweep {rs:+.3f} mV")
    missing = [c for c in raw if c not in seen]
    if tc and missing:
        problems.append(f"datasheet lacks TC at {missing}")
    if raw and set(ds_tc) == set(raw_tc) == set(raw):
        # the worst corner must be the same corner with the same figure
        ds_worst = max(ds_tc, key=ds_tc.get)
        raw_worst = max(raw_tc, key=raw_tc.get)
        if ds_worst != raw_worst and abs(ds_tc[ds_worst] - raw_tc[raw_worst]) > TOL_TC_ABS:
            problems.append(f"worst TC corner: datasheet {ds_worst} ({ds_tc[ds_worst]:.2f} ppm/C), "
                            f"raw sweep {raw_worst} ({raw_tc[raw_worst]:.2f} ppm/C)")

    for k, s in enumerate(vref):
        c = s.get("conditions") or {}
        corner = c.get("corner")
        if corner not in raw:
            problems.append(f"VREF at {corner}: no raw sweep for that corner")
            continue
        t = _finite(c.get("temperature"), f"VREF sample {k} at {corner}: temperature", problems)
        v = _finite(s.get("value"), f"VREF sample {k} at {corner} (datasheet)", problems)
        if t is None or v is None:
            continue
        rv = raw_vref(corner, t, f"VREF at {corner} {t} C")
        if rv is not None and abs(v - rv) > TOL_VREF_V:
            problems.append(f"VREF at {corner} {t} C: datasheet {v:.5f} V, raw sweep {rv:.5f} V")

    if idd and raw:
        ds = [_finite(s.get("value"), f"supply current sample {k} (datasheet)", problems)
              for k, s in enumerate(idd)]
        rw = [_finite(r.get("idd_max_ua"), f"largest supply current at {c} (raw sweep)", problems)
              for c, r in raw.items()]
        if None not in ds and None not in rw:
            ds_max, raw_max = max(ds), max(rw)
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
    Every raw point must find its datasheet figure; a missing one, one that is not
    a finite number, or one the datasheet gives twice is a problem."""
    problems: list[str] = []
    params = results.get("parameters") or {}
    curves: dict = {}
    for s in (params.get("tc") or {}).get("samples") or []:
        corner = (s.get("conditions") or {}).get("corner")
        if corner in curves:
            problems.append(f"datasheet gives two VREF(T) curves at {corner}")
        curve = curves.setdefault(corner, {})
        curve.update(_curve_points(corner, s.get("vref_vs_temp"), problems))
    idd: dict = {}
    for k, s in enumerate((params.get("idd") or {}).get("samples") or []):
        c = s.get("conditions") or {}
        t = _finite(c.get("temperature"), f"supply current sample {k}: temperature", problems)
        v = _finite(s.get("value"), f"supply current sample {k}", problems)
        if t is None or v is None:
            continue
        key = (c.get("corner"), t)
        if key in idd:
            problems.append(f"datasheet gives two supply currents at {key[0]}, {t} C")
        idd[key] = v
    if not raw:
        problems.append("the raw sweep has no points")
    for corner, r in raw.items():
        temps, vrefs, idds = r.get("temps") or [], r.get("vref") or [], r.get("idd_ua") or []
        if not temps or not len(temps) == len(vrefs) == len(idds):
            problems.append(f"raw sweep at {corner}: {len(temps)} temperatures, {len(vrefs)} VREF values, "
                            f"{len(idds)} currents")
            continue
        curve = curves.get(corner, {})
        for t, v, i in zip(temps, vrefs, idds):
            t = _finite(t, f"raw sweep at {corner}: temperature", problems)
            if t is None:
                continue
            v = _finite(v, f"raw sweep VREF at {corner}, {t} C", problems)
            i = _finite(i, f"raw sweep supply current at {corner}, {t} C", problems)
            if t not in curve:
                problems.append(f"datasheet has no VREF at {corner}, {t} C")
            elif v is not None and abs(curve[t] - v) > TOL_CURVE_V:
                problems.append(f"VREF at {corner}, {t} C: datasheet {curve[t]:.5f} V, raw sweep {v:.5f} V")
            if (corner, t) not in idd:
                problems.append(f"datasheet has no supply current at {corner}, {t} C")
            elif i is not None and abs(idd[(corner, t)] - i) > TOL_IDD_REL * max(abs(i), abs(idd[(corner, t)])):
                problems.append(f"supply current at {corner}, {t} C: datasheet {idd[(corner, t)]:.3f} uA, "
                                f"raw sweep {i:.3f} uA")
    return problems


def main(argv=None) -> int:
    from orvet.block import BlockError, load_block
    ap = argparse.ArgumentParser(prog="orvet rawsweep", description=__doc__.splitlines()[0])
    ap.add_argument("--block", default=None, help="block folder (default: [tool.orvet] block "
                    "of pyproject.toml)")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic",
                    help="extracted: sweep the block's extracted netlist at a few points "
                         "(as --points) and compare point by point")
    ap.add_argument("--run-dir", default=None,
                    help="default: build/<block>/rawsweep/<view>")
    ap.add_argument("--netlist", help="core netlist to sweep (default: netlist the schematic)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--timeout", type=float, default=900, help="seconds per ngspice run")
    ap.add_argument("--compare", nargs="?", const="", default=None, metavar="RESULTS",
                    help="compare with a results JSON (alone: the block's results of --view)")
    ap.add_argument("--points", action="store_true",
                    help="sweep only mos_tt at -40, 27, 125 C and compare point by point "
                         "(the extracted view)")
    args = ap.parse_args(argv)
    points = args.points or args.view == "extracted"
    corners, temps = (EXTRACTED_CORNERS, EXTRACTED_TEMPS) if points else (CORNERS, TEMPS)
    try:
        block = load_block(args.block)
        target = target_of(block)
        run_dir = Path(args.run_dir or block.out / "rawsweep" / args.view)
        # an earlier summary must not outlive a run that fails
        (run_dir / "rawsweep.json").unlink(missing_ok=True)
        netlist = args.netlist or (block.rc_netlist if args.view == "extracted" else None)
        if args.compare == "":
            args.compare = str(block.results_path(args.view))
        results = None
        if args.compare:
            # read before the sweep: a missing or garbled file stops it at once
            try:
                results = json.loads(Path(args.compare).read_text(encoding="utf-8"))
            except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
                raise RawSweepError(f"{args.compare}: cannot read the results to compare: "
                                    f"{e}") from None
        sw = sweep(run_dir, target, Path(netlist) if netlist else None,
                   corners=corners, temps=temps, jobs=args.jobs, timeout_s=args.timeout)
        summ = summary(sw)
    except (RawSweepError, BlockError, Exception) as e:   # any failure is a failure, never a pass
        print(f"raw sweep FAILED: {' '.join(str(e).split())}", file=sys.stderr)
        return 1
    out = run_dir / "rawsweep.json"
    out.write_text(json.dumps(summ, indent=1))
    print(f"raw sweep ({len(temps)} temperatures per corner, settled transients), {out}:")
    for c, s in summ.items():
        print(f"  {c}: VREF(27 C) {s['vref_27']:.5f} V  TC {s['tc_ppm']:.2f} ppm/C  "
              f"VREF(125)-VREF(-40) {s['slope_mv']:+.3f} mV  max IDD {s['idd_max_ua']:.3f} uA  "
              f"largest |dc temp - transient| {s['dc_gap_mv']:.3f} mV")
    if results is not None:
        problems = (compare_points if points else compare)(results, summ)
        if problems:
            print("raw sweep DISAGREES with the datasheet:")
            for p in problems:
                print("  " + p)
            return 1
        print("raw sweep agrees with the datasheet figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
