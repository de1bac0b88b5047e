"""Independent raw sweep of a block's reference cell (specification item K4).

This module re-measures the datasheet's figures with its own ngspice decks,
written here from scratch around the netlisted core: no CACE, no bench template,
no datasheet, not the kit's model library writer.  It exists to catch a wrong
figure in the datasheet path (a factor of 2, a swapped edge or sign, min taken
for max), so it shares as little as possible with that path:

* the decks, the temperature loop and every measurement are written here;
* the temperature grid of the TC is finer (every 5 C from -40 to 125 C, 34
  points, where the datasheet benches use 8 points);
* the box-method TC, the start-up time, the PSRR and the noise integral are
  computed here with numpy from the waveforms, not with orvet.stats or ``meas``;
* PSRR is a transient (a 10 mV, 100 Hz sine on VDD, the ripple at VREF fitted
  over whole periods) where the datasheet takes an AC analysis;
* the operating point for noise and PSRR comes from a second ngspice process
  whose ``.nodeset`` lines Python writes from the settled transient of the
  first, where the datasheet bench seeds its op inside one run;
* the Monte Carlo include is built here from the kit's own files.

Only the netlisting of the core schematic itself (xschem) is shared.

Method.  VREF at each temperature is the mean over the last 10 us of a
transient in which VDD ramps 0 -> 1.2 V in 10 us and the core settles for
200 us; one ngspice process per corner walks the temperatures.  For comparison
the same process also runs ``op`` and a ``dc temp`` sweep and records the
largest gap between the DC values and the settled transients: the *Recipes* page
reports ``dc temp`` sweeps on Banba-style cores jumping between solutions, so
the datasheet uses the settled transient, and this module reports how far the
DC figure would have been off.

At mos_tt, -40, 27 and 125 C ("the points") one process settles the core at
VDD 1.08, 1.2 and 1.32 V (line regulation: the signed slope of each interval),
keeps the 1.2 V waveform (start-up: the time VREF enters and stays within 1 %
of its settled value) and prints every node voltage at the end.  A second
process takes those as ``.nodeset``, runs ``op`` (its VREF must equal the
settled one within 0.1 mV), the 0.1-10 Hz output noise, an AC check at 100 Hz
and the PSRR transient.  Five Monte Carlo seeds give the untrimmed VREF at
27 C with ``.option seed=N``, as the datasheet seeds its samples.

Integration uses ``method=gear`` and a 0.1 us step ceiling: with the default
trapezoidal rule, or with a 0.5 us ceiling, the npn13G2 self-heating node
stopped the transient ("timestep too small") during the supply ramp at mos_ss,
-40 and -35 C on this core; a 5 us ceiling stopped it at mos_tt.  The PSRR
transient therefore starts from the op (no ramp) and may take 20 us steps.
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
RAMP = 10e-6                               # the supply ramp of every settled run
# The points settle for 100 us: on this core VREF averaged over 40-50 us, 90-100 us and
# 190-200 us agreed within 0.5 nV at every MOS corner, -40 and 125 C, VDD 1.08 and 1.32 V,
# and an extracted transient costs 16 to 35 s of CPU per 200 us.
T_POINT_SETTLE = 100e-6
# The points' transients resolve the start-up's ringing: on the extracted core at -40 C,
# VREF undershoots to 0.6018 V at 10.31 us with a 0.02 us step ceiling (inside the 1 %
# band, 0.5981 V; start-up 10.18 us), where the default reltol (1e-3) drew 0.5970 V, out of
# the band (start-up 10.39 us); reltol 1e-5 gives 0.6014 V and 10.18 us.
POINT_RELTOL = 1e-5

# The points: line regulation, start-up, noise and PSRR at mos_tt with the other
# libraries typical, at the three temperatures the datasheet takes them.
POINT_CORNER = "mos_tt"
POINT_TEMPS = (-40, 27, 125)
LINE_STEPS = (0.9, 1.0, 1.1)               # VDD as a share of the nominal supply: 1.08, 1.2, 1.32 V
STARTUP_BAND = 0.01                        # start-up: within 1 % of the settled VREF
PSRR_FREQ = 100.0
PSRR_AMP = 10e-3                           # the sine on VDD, V
PSRR_SETTLE_PERIODS = 1                    # dropped before the fit
PSRR_FIT_PERIODS = 3
PSRR_TMAX = 50e-6                          # 200 steps a period: 20 us gave the same dB to 1e-3
NOISE_BAND = (0.1, 10.0)                   # Hz
NOISE_TEMPS = POINT_TEMPS
OP_TOL_V = 0.1e-3                          # op VREF against the settled transient's
PSRR_SELF_TOL_DB = 0.2                     # the transient against the raw sweep's own AC check

# Monte Carlo: the first five of the datasheet's seeds, VREF at 27 C.
MC_SEEDS = (1, 2, 3, 4, 5)
MC_TEMP = 27.0
# The kit's sections whose .param lines set the process means, and the files that draw
# process (stat) and mismatch (mod_mismatch) together, in this order (the *Recipes* page).
MC_SECTIONS = (("cornerMOSlv.lib", "mos_tt_stat"), ("cornerHBT.lib", "hbt_typ_stat"),
               ("cornerRES.lib", "res_typ_stat"), ("cornerCAP.lib", "cap_typ_stat"))
MC_INCLUDES = ("sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib",
               "sg13g2_moslv_mod_mismatch.lib", "sg13g2_hbt_stat.lib",
               "sg13g2_hbt_mod_mismatch.lib", "resistors_stat.lib", "resistors_mod_mismatch.lib",
               "capacitors_stat.lib", "capacitors_mod_mismatch.lib")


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


def _corner_lines(corner: str) -> list[str]:
    """The kit's four corner libraries: the MOS library at ``corner``, the others typical."""
    return [f".lib cornerMOSlv.lib {corner}", ".lib cornerHBT.lib hbt_typ",
            ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]


def _settled_lines(t) -> list[str]:
    """The control lines of one settled transient at temperature t (a RAWSWEEP line)."""
    t_from = T_SETTLE - T_AVG
    return [
        f"option temp={t}",
        f"tran 0.2u {T_SETTLE} 0 0.1u",
        f"meas tran rs_v avg v(vref) from={t_from} to={T_SETTLE}",
        f"meas tran rs_i avg i(Vsupply) from={t_from} to={T_SETTLE}",
        f'echo "RAWSWEEP T={t} V=$&rs_v I=$&rs_i"',
        "destroy all",
    ]


def _deck(core_netlist: Path, corner: str, temps, target: Target) -> str:
    CELL, VDD = target.cell, target.vdd  # noqa: N806 (read as the deck's constants)
    lines = [
        f"* orvet raw sweep of {CELL}, corner {corner} (written by orvet/rawsweep.py)",
        *_corner_lines(corner),
        f".include {core_netlist}",
        f"Vsupply vdd 0 pwl(0 0 10u {VDD})",
        target.instance(),
        ".control",
        "set num_threads=1",
        "option method=gear",
    ]
    for t in temps:
        lines += _settled_lines(t)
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


@dataclass
class Setup:
    """What every run of one raw sweep shares: its folder, environment, core netlist
    and the kit's ngspice set-up file."""

    run_dir: Path
    env: dict
    core: Path
    spiceinit: Path
    target: Target
    timeout_s: float

    def folder(self, name: str) -> Path:
        d = self.run_dir / name
        d.mkdir(exist_ok=True)
        shutil.copy(self.spiceinit, d / ".spiceinit")
        return d

    def ngspice(self, deck: Path, text: str) -> tuple[str, str]:
        """Write and run one deck; (stdout, the name of its log for messages)."""
        deck.write_text(text)
        try:
            res = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=self.env,
                                 capture_output=True, text=True, timeout=self.timeout_s)
        except subprocess.TimeoutExpired:
            raise RawSweepError(f"{deck}: ngspice did not finish within {self.timeout_s} s")
        out = deck.with_suffix(".out")
        out.write_text(res.stdout + "\n" + res.stderr)
        return res.stdout, str(out)


def prepare(run_dir: Path, target: Target, core_netlist: Path | None = None,
            timeout_s: float = 900) -> Setup:
    """The shared set-up of a raw sweep; RawSweepError when ngspice, the netlist or the
    kit's ngspice set-up is missing."""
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
    return Setup(run_dir, env, core_netlist, spiceinit, target, timeout_s)


def _corner_run(su: Setup, corner: str, temps) -> CornerSweep:
    cdir = su.folder(corner)
    # a dc temp file left by an earlier run must not stand in for this run's
    (cdir / "rawsweep_dc.txt").unlink(missing_ok=True)
    out, where = su.ngspice(cdir / "rawsweep.spice", _deck(su.core, corner, temps, su.target))
    return parse_output(out, corner, temps, where, cdir / "rawsweep_dc.txt")


def sweep(run_dir: Path, target: Target, core_netlist: Path | None = None, corners=CORNERS,
          temps=TEMPS, jobs: int = 2, timeout_s: float = 900) -> dict[str, CornerSweep]:
    """Run the TC part of the raw sweep; returns {corner: CornerSweep}.  Raises
    RawSweepError when ngspice is missing, times out, or leaves any temperature
    unmeasured."""
    su = prepare(run_dir, target, core_netlist, timeout_s)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        found = list(ex.map(lambda c: _corner_run(su, c, temps), corners))
    return {s.corner: s for s in found}


def settled_point(run_dir: Path, target: Target, core_netlist: Path | None = None,
                  corner: str = POINT_CORNER, temp: float = T_NOM, timeout_s: float = 900) -> dict:
    """VREF and supply current of one settled transient (the supply ramped to target.vdd in
    RAMP, averaged over the last T_AVG of T_SETTLE) at one corner and temperature, for the
    sign-off's comparison of a netlist with the schematic: {"vref": V, "idd_ua": uA}.
    A run that stops or prints no value is a RawSweepError naming its output file."""
    su = prepare(run_dir, target, core_netlist, timeout_s)
    cdir = su.folder(f"settled_{corner}_{temp:g}C")
    deck = "\n".join([
        f"* orvet settled point of {target.cell}, corner {corner}, {temp} C (written by orvet/rawsweep.py)",
        *_corner_lines(corner), f".include {su.core}", f"Vsupply vdd 0 pwl(0 0 {RAMP} {target.vdd})",
        target.instance(), ".control", "set num_threads=1", "option method=gear",
        *_settled_lines(temp), ".endc", ".end"]) + "\n"
    out, where = su.ngspice(cdir / "settled.spice", deck)
    found = parse_output(out, corner, [temp], where)
    if not found.vref[0] or not found.idd_ua[0]:
        raise RawSweepError(f"{where}: VREF {found.vref[0]} V, current {found.idd_ua[0]} uA: exactly 0, "
                            f"the transient did not run to the end")
    return {"vref": found.vref[0], "idd_ua": found.idd_ua[0], "corner": corner, "temperature": float(temp),
            "netlist": str(su.core)}


# --- the points: line regulation, start-up, op, noise and PSRR -----------------------------

_NODE_NAME = re.compile(r"[A-Za-z0-9_.]+")


def _logical(text: str) -> list[list[str]]:
    """The fields of each netlist line, continuation lines joined, comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    return [ln.split() for ln in lines]


def core_nodes(netlist: Path, cell: str, instance: str = "xdut") -> list[str]:
    """The flattened names of the nets inside ``cell`` (as instance ``instance``) and the
    subcircuits of the same netlist it instantiates, for ``.nodeset``.  Element lines of
    R, C and X are read; a net named with other characters than letters, digits, '_' and
    '.' is left out (ngspice reads ``r1a_[19]`` in an expression as an index), as the
    nodes of the kit's devices are: the op converges on them from their terminals."""
    fields = _logical(Path(netlist).read_text(encoding="utf-8", errors="replace"))
    subckts: dict[str, tuple[set, list]] = {}
    body = None
    for f in fields:
        key = f[0].lower()
        if key == ".subckt" and len(f) > 1:
            body = []
            subckts[f[1].lower()] = ({p.lower() for p in f[2:] if "=" not in p}, body)
        elif key == ".ends":
            body = None
        elif body is not None:
            body.append(f)
    if cell.lower() not in subckts:
        raise RawSweepError(f"{netlist}: no .subckt {cell}")
    out: list[str] = []
    seen: set = set()

    def walk(name: str, path: str, depth: int) -> None:
        ports, lines = subckts[name]
        for f in lines:
            kind = f[0][0].lower()
            if kind in "rc":
                nets = f[1:3]
            elif kind == "x":
                head = []
                for x in f[1:]:
                    if "=" in x:
                        break
                    head.append(x)
                if not head:
                    continue
                sub, nets = head[-1].lower(), head[:-1]
                if sub in subckts and depth < 16:
                    walk(sub, f"{path}.{f[0].lower()}", depth + 1)
            else:
                continue
            for n in nets:
                full = f"{path}.{n.lower()}"
                if n.lower() in ports or n == "0" or not _NODE_NAME.fullmatch(n) or full in seen:
                    continue
                seen.add(full)
                out.append(full)

    walk(cell.lower(), instance, 0)
    return out


def line_vdds(vdd: float) -> list[float]:
    return [round(vdd * k, 9) for k in LINE_STEPS]


def line_regulation(curve) -> tuple[list[float], float]:
    """The signed slope of each interval of a VREF(VDD) curve [[VDD, VREF], ...] in
    mV/V, and the figure: the largest |slope|."""
    slopes = [(b[1] - a[1]) / (b[0] - a[0]) * 1e3 for a, b in zip(curve, curve[1:])]
    return slopes, max(abs(x) for x in slopes)


def _points_deck(core: Path, target: Target, temp: float, nodes: list[str]) -> str:
    """Settled transients at the three supplies of the line regulation, at one
    temperature; the nominal supply's run also writes VREF(t) for the start-up time
    and prints every node voltage at its last time point for the op's .nodeset."""
    t_from = T_POINT_SETTLE - T_AVG
    vdds = line_vdds(target.vdd)
    lines = [f"* orvet raw sweep of {target.cell}: settled points at {POINT_CORNER}, {temp} C "
             f"(written by orvet/rawsweep.py)", *_corner_lines(POINT_CORNER),
             f".include {core}", f"Vsupply vdd 0 pwl(0 0 {RAMP} {vdds[0]})", target.instance(),
             ".control", "set num_threads=1", "set numdgt=12",
             f"option method=gear reltol={POINT_RELTOL}", f"option temp={temp}"]
    for k, vdd in enumerate(vdds):
        lines += [f"alter @Vsupply[pwl] = [ 0 0 {RAMP} {vdd} ]",
                  f"tran 0.2u {T_POINT_SETTLE} 0 0.1u",
                  f"meas tran rp_v{k} avg v(vref) from={t_from} to={T_POINT_SETTLE}",
                  f"meas tran rp_i{k} avg i(Vsupply) from={t_from} to={T_POINT_SETTLE}",
                  f"print rp_v{k} rp_i{k}"]
        if vdd == target.vdd:
            lines += ["wrdata rawsweep_startup.txt v(vref)", "let last = length(time) - 1"]
            lines += [f"print v({n})[last]" for n in nodes]
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _op_deck(core: Path, target: Target, temp: float, nodeset: dict[str, float],
             noise: bool, ac_check: bool) -> str:
    """From an op seeded with the settled node voltages: optionally the op and the output
    noise, and an AC check at the PSRR frequency; then the PSRR transient, the sine on
    VDD from the op (no ramp; its first time point is the op).  Every analysis solves
    the op again: at 125 C on the extracted core that costs 27 s, hence the options."""
    vdd = target.vdd
    tstop = (PSRR_SETTLE_PERIODS + PSRR_FIT_PERIODS) / PSRR_FREQ
    lines = [f"* orvet raw sweep of {target.cell}: op, noise and PSRR at {POINT_CORNER}, {temp} C "
             f"(written by orvet/rawsweep.py)", *_corner_lines(POINT_CORNER),
             f".include {core}",
             f"Vsupply vdd 0 dc {vdd} ac 1 sin({vdd} {PSRR_AMP} {PSRR_FREQ} 0)",
             target.instance()]
    lines += [f".nodeset v({n})={v:.9g}" for n, v in nodeset.items()]
    # Sparse for every analysis of this deck: ngspice 45 runs no noise with KLU, which an
    # extracted netlist asks for (orvet/signoff/flow.py, SOLVER_LINES; .option klu also sets
    # the variable klu), and the solver cannot change once the circuit's matrix is set up.
    # There at pivrel 0.5, as the datasheet's AC bench does (its comments say why).
    lines += [".control", "set num_threads=1", "set numdgt=12", "option sparse",
              "if $?klu", "  option pivrel=0.5", "end", "option method=gear", f"option temp={temp}"]
    if ac_check:
        lines += [f"ac lin 1 {PSRR_FREQ} {PSRR_FREQ}", "let ac_db = vdb(vref)", "print ac_db"]
    if noise:
        lo, hi = NOISE_BAND
        lines += ["op", "let op_v = v(vref)", "print op_v",
                  f"noise v(vref) Vsupply dec 20 {lo} {hi}", "setplot noise1",
                  "wrdata rawsweep_noise.txt onoise_spectrum"]
    lines += [f"tran {PSRR_TMAX} {tstop} 0 {PSRR_TMAX}", "wrdata rawsweep_psrr.txt v(vref)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


_PRINTED = re.compile(r"^(\S+) = (\S+)$")


def parse_printed(text: str, where: str, names) -> dict[str, float]:
    """The values ngspice's ``print`` gave for ``names`` (``name = value`` lines).  A
    name printed twice or with a value that is not a finite number is a RawSweepError
    naming the file and line; a name not printed is simply absent (the caller says
    what is missing)."""
    want = {n.lower() for n in names}
    got: dict[str, float] = {}
    for no, line in enumerate(text.splitlines(), 1):
        m = _PRINTED.match(line.strip())
        if not m or m.group(1).lower() not in want:
            continue
        name = m.group(1).lower()
        try:
            v = float(m.group(2))
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            raise RawSweepError(f"{where}:{no}: unparsed value line {line.strip()!r}")
        if name in got:
            raise RawSweepError(f"{where}:{no}: {name} printed twice")
        got[name] = v
    return got


def read_columns(path: Path, what: str) -> tuple[np.ndarray, np.ndarray]:
    """The two columns of a wrdata file (scale, one vector): finite, at least two rows,
    the scale rising; else a RawSweepError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise RawSweepError(f"{path}: {what} not written (the run stopped before it)")
    rows = []
    for no, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if not f:
            continue
        try:
            x, y = float(f[0]), float(f[1])
        except (ValueError, IndexError):
            x = y = math.nan
        if len(f) != 2 or not (math.isfinite(x) and math.isfinite(y)):
            raise RawSweepError(f"{path}:{no}: unparsed {what} line {line.strip()!r}")
        rows.append((x, y))
    a = np.array(rows, dtype=float).reshape(-1, 2)
    if len(a) < 2 or not np.all(np.diff(a[:, 0]) > 0):
        raise RawSweepError(f"{path}: {what} has {len(a)} rows, needs two or more on a rising scale")
    return a[:, 0], a[:, 1]


def startup_time(t, v, final: float, band: float = STARTUP_BAND) -> float:
    """The time (s, from the start of the ramp) after which VREF stays within ``band``
    of ``final``: the last time point outside the band, interpolated to the edge it
    crosses.  A waveform that ends outside the band never settled: RawSweepError."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    lo, hi = final * (1 - band), final * (1 + band)
    outside = np.nonzero((v < lo) | (v > hi))[0]
    if outside.size == 0:
        return float(t[0])
    k = int(outside[-1])
    if k == len(v) - 1:
        raise RawSweepError(f"VREF ends at {v[-1]:.6f} V, outside {band:.0%} of {final:.6f} V: "
                            f"it never settled")
    edge = hi if v[k] > hi else lo
    return float(t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def psrr_from_wave(t, v, freq: float = PSRR_FREQ, amp: float = PSRR_AMP,
                   skip_periods: int = PSRR_SETTLE_PERIODS,
                   periods: int = PSRR_FIT_PERIODS) -> tuple[float, float]:
    """(PSRR in dB, mean VREF) from VREF(t) under a sine of ``amp`` on VDD: the time
    points of whole periods after ``skip_periods`` are fitted (least squares) with an
    offset, a drift and the sine and cosine at ``freq``; PSRR = 20 log10(amp / ripple
    amplitude), positive for rejection.  The points are fitted as they are: resampling
    them by linear interpolation would shrink the ripple (by 0.001 dB at 200 points a
    period)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    t0 = skip_periods / freq
    t1 = t0 + periods / freq
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise RawSweepError(f"the PSRR waveform covers {t[0]:g} .. {t[-1]:g} s, "
                            f"not the fit's {t0:g} .. {t1:g} s")
    keep = (t >= t0) & (t <= t1 * (1 + 1e-9))
    tk, vk = t[keep], v[keep]
    if tk.size < 20 * periods:
        raise RawSweepError(f"the PSRR waveform has {tk.size} time points over {periods} "
                            f"periods: too few to fit")
    w = 2 * np.pi * freq * tk
    a = np.column_stack([np.ones(tk.size), tk - (t0 + t1) / 2, np.sin(w), np.cos(w)])
    c = np.linalg.lstsq(a, vk, rcond=None)[0]
    ripple = float(np.hypot(c[2], c[3]))
    if not ripple > 0:
        raise RawSweepError("the PSRR fit found no ripple at VREF")
    return 20 * math.log10(amp / ripple), float(c[0])


def noise_uv_rms(f, s) -> float:
    """The rms output noise (uV) over the whole spectrum given (onoise_spectrum, V/rtHz):
    integral of s^2 df taken as s^2 f d(ln f) by the trapezoid rule, exact for 1/f noise."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.size < 2 or np.any(f <= 0):
        raise RawSweepError(f"noise spectrum of {f.size} points, or a frequency <= 0")
    return float(math.sqrt(np.trapezoid(s ** 2 * f, np.log(f)))) * 1e6


def check_op(op_v: float, settled_v: float, where: str) -> None:
    """The op (or the PSRR transient's mean) must be the settled working state."""
    if not abs(op_v - settled_v) <= OP_TOL_V:
        raise RawSweepError(f"{where}: VREF {op_v:.6f} V against the settled transient's "
                            f"{settled_v:.6f} V, more than {OP_TOL_V * 1e3:g} mV apart: "
                            f"not the working state")


def check_psrr_self(tran_db: float, ac_db: float, where: str) -> None:
    """The transient PSRR against the raw sweep's own AC check at the same op."""
    if not abs(tran_db - ac_db) <= PSRR_SELF_TOL_DB:
        raise RawSweepError(f"{where}: PSRR {tran_db:.3f} dB from the transient, {ac_db:.3f} dB "
                            f"from AC at the same op: more than {PSRR_SELF_TOL_DB:g} dB apart")


def _point_run(su: Setup, temp: float, nodes: list[str], noise: bool, ac_check: bool) -> dict:
    """Every figure of one point (POINT_CORNER, temp): two ngspice processes."""
    pdir = su.folder(f"points_{temp:g}C")
    for name in ("rawsweep_startup.txt", "rawsweep_noise.txt", "rawsweep_psrr.txt"):
        (pdir / name).unlink(missing_ok=True)     # no earlier run's file stands in
    vdds = line_vdds(su.target.vdd)
    out, where = su.ngspice(pdir / "settle.spice", _points_deck(su.core, su.target, temp, nodes))
    names = [f"rp_{q}{k}" for k in range(len(vdds)) for q in "vi"]
    got = parse_printed(out, where, names + [f"v({n})[last]" for n in nodes])
    # a transient that stopped ("timestep too small") can leave a measurement of exactly 0
    missing = [vdd for k, vdd in enumerate(vdds) if not got.get(f"rp_v{k}") or not got.get(f"rp_i{k}")]
    if missing:
        raise RawSweepError(f"{where}: no settled VREF at {missing} V, {temp} C "
                            f"(not printed, or exactly 0: the transient did not run to the end)")
    curve = [[vdd, got[f"rp_v{k}"]] for k, vdd in enumerate(vdds)]
    slopes, linereg = line_regulation(curve)
    k_nom = vdds.index(su.target.vdd)
    settled = got[f"rp_v{k_nom}"]
    idd_ua = -got[f"rp_i{k_nom}"] * 1e6
    startup = pdir / "rawsweep_startup.txt"
    t, v = read_columns(startup, "start-up waveform")
    if t[-1] < T_POINT_SETTLE * (1 - 1e-9):
        raise RawSweepError(f"{startup}: the transient stopped at {t[-1]:g} s")
    try:
        tsettle = startup_time(t, v, settled)
    except RawSweepError as e:
        raise RawSweepError(f"{startup}: {e}") from None
    nodeset = {n: got[f"v({n})[last]"] for n in nodes if f"v({n})[last]" in got}
    if "vref" not in nodeset:
        raise RawSweepError(f"{where}: no node voltages printed at the end of the "
                            f"{su.target.vdd} V run")

    out, where = su.ngspice(pdir / "op.spice",
                            _op_deck(su.core, su.target, temp, nodeset, noise, ac_check))
    got = parse_printed(out, where, ["op_v", "ac_db"])
    if noise:
        if "op_v" not in got:
            raise RawSweepError(f"{where}: no op VREF printed (the op failed)")
        # the noise is taken at this op
        check_op(got["op_v"], settled, f"{where}: the op")
    wave = pdir / "rawsweep_psrr.txt"
    t, v = read_columns(wave, "PSRR waveform")
    check_op(float(v[0]), settled, f"{wave}: the op (first time point)")
    psrr, mean = psrr_from_wave(t, v)
    check_op(mean, settled, f"{wave}: the mean of the PSRR transient")
    psrr_ac = None
    if ac_check:
        if "ac_db" not in got:
            raise RawSweepError(f"{where}: no AC figure printed (the AC check failed)")
        psrr_ac = -got["ac_db"]
        check_psrr_self(psrr, psrr_ac, where)
    noise_uv = None
    if noise:
        noise_uv = noise_uv_rms(*read_columns(pdir / "rawsweep_noise.txt", "noise spectrum"))
    return {"temperature": float(temp), "vref": settled, "idd_ua": idd_ua,
            "vref_vs_vdd": curve, "slopes_mv_v": slopes, "linereg_mv_v": linereg,
            "tsettle_us": tsettle * 1e6, "op_vref": float(v[0]),
            "psrr_db": psrr, "psrr_ac_db": psrr_ac, "noise_uv": noise_uv}


def _mc_deck(core: Path, target: Target, include: Path, seed: int, temp: float) -> str:
    t_from = T_SETTLE - T_AVG
    return "\n".join([
        f"* orvet raw sweep of {target.cell}: Monte Carlo seed {seed} (written by orvet/rawsweep.py)",
        f".include {include}", f".option seed={seed}", f".include {core}",
        f"Vsupply vdd 0 pwl(0 0 {RAMP} {target.vdd})", target.instance(),
        ".control", "set num_threads=1", "set numdgt=12", "option method=gear",
        f"option temp={temp}", f"tran 0.2u {T_SETTLE} 0 0.1u",
        f"meas tran rm_v avg v(vref) from={t_from} to={T_SETTLE}",
        f"meas tran rm_i avg i(Vsupply) from={t_from} to={T_SETTLE}",
        "print rm_v rm_i", ".endc", ".end"]) + "\n"


def mc_include(models: Path) -> str:
    """The raw sweep's own Monte Carlo include: every .param line of the kit's typical
    statistical sections (the process means; hbt_typ_stat's vbic_tf has no _norm
    suffix and ngspice stops on an undefined vbic_tf without it), then the statistical
    and mismatch model files.  A section or file the kit lacks is a RawSweepError."""
    models = Path(models)
    lines = ["* Monte Carlo include of the orvet raw sweep (written by orvet/rawsweep.py):",
             "* process and mismatch drawn together, seeded by .option seed"]
    for fname, section in MC_SECTIONS:
        path = models / fname
        try:
            text = path.read_text(encoding="utf-8", errors="replace")
        except OSError as e:
            raise RawSweepError(f"{path}: cannot read the kit's corner library: {e}") from None
        inside = found = False
        params = []
        for ln in text.splitlines():
            f = ln.split()
            if not f:
                continue
            if f[0].lower() == ".lib" and len(f) > 1 and f[1] == section:
                inside = found = True
            elif inside and f[0].lower() == ".endl":
                break
            elif inside and f[0].lower() == ".param":
                params.append(ln.strip())
        if not found or not params:
            raise RawSweepError(f"{path}: no section {section} with .param lines")
        lines += [f"* .param lines of {fname}, section {section}", *params]
    for fname in MC_INCLUDES:
        if not (models / fname).is_file():
            raise RawSweepError(f"{models / fname}: not found (the Monte Carlo include needs it)")
        lines.append(f".include {models / fname}")
    return "\n".join(lines) + "\n"


def _mc_run(su: Setup, include: Path, seed: int) -> dict:
    mdir = su.folder(f"mc_seed{seed}")
    out, where = su.ngspice(mdir / "mc.spice", _mc_deck(su.core, su.target, include, seed, MC_TEMP))
    got = parse_printed(out, where, ["rm_v", "rm_i"])
    if not got.get("rm_v") or not got.get("rm_i"):
        raise RawSweepError(f"{where}: no settled VREF for Monte Carlo seed {seed} (not printed, "
                            f"or exactly 0: the transient did not run to the end)")
    return {"seed": seed, "temperature": MC_TEMP, "vref": got["rm_v"], "idd_ua": -got["rm_i"] * 1e6}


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


# --- the whole raw sweep -------------------------------------------------------------------
# The extracted view is checked at fewer points: one extracted transient costs about
# 16 s of CPU here, so the full 34 x 3 grid would cost over 25 minutes on CI's 2 cores.
EXTRACTED_CORNERS = ("mos_tt",)
EXTRACTED_TEMPS = (-40, 27, 125)


@dataclass(frozen=True)
class Plan:
    """What one raw sweep runs.  ``points_only``: the corner sweep is taken at a few
    temperatures and compared point by point (compare_points), not as a TC."""

    corners: tuple
    temps: tuple
    point_temps: tuple
    noise_temps: tuple
    ac_check: bool
    mc_seeds: tuple
    points_only: bool


PLANS = {
    "full": Plan(CORNERS, TEMPS, POINT_TEMPS, NOISE_TEMPS, True, MC_SEEDS, False),
    # The extracted view (or --points): no Monte Carlo, as the datasheet's extracted view;
    # noise at 27 C only and no AC check, each a further op, 27 s at 125 C extracted.
    "points": Plan(EXTRACTED_CORNERS, EXTRACTED_TEMPS, POINT_TEMPS, (27,), False, (), True),
}


def raw_sweep(run_dir: Path, target: Target, core_netlist: Path | None = None,
              view: str = "schematic", plan: str | None = None, jobs: int = 2,
              timeout_s: float = 900) -> dict:
    """Run every part of the raw sweep (the TC corners, the points at mos_tt, the Monte
    Carlo seeds) on ``jobs`` ngspice processes at a time and return its summary:
    {"view", "plan", "cell", "vdd", "corners": summary(), "points": [...], "mc": [...]}.
    ``plan`` defaults to "points" for the extracted view and "full" otherwise.  Any part
    that fails is a RawSweepError (the first in the order above)."""
    plan = plan or ("points" if view == "extracted" else "full")
    if plan not in PLANS:
        raise RawSweepError(f"unknown raw sweep plan {plan!r} (one of {sorted(PLANS)})")
    pl = PLANS[plan]
    su = prepare(run_dir, target, core_netlist, timeout_s)
    nodes = ["vref"] + core_nodes(su.core, target.cell)
    include = su.run_dir / "rawsweep_mc.lib"
    include.unlink(missing_ok=True)
    if pl.mc_seeds:
        include.write_text(mc_include(Path(su.env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
                                      / "ngspice" / "models"))
    # longest first: a corner walks 34 temperatures, a point runs four transients
    tasks = ([lambda c=c: _corner_run(su, c, pl.temps) for c in pl.corners]
             + [lambda t=t: _point_run(su, t, nodes, t in pl.noise_temps, pl.ac_check)
                for t in pl.point_temps]
             + [lambda k=k: _mc_run(su, include, k) for k in pl.mc_seeds])
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futures = [ex.submit(f) for f in tasks]
        try:
            done = [f.result() for f in futures]
        except BaseException:
            for f in futures:
                f.cancel()
            raise
    nc, npt = len(pl.corners), len(pl.point_temps)
    # the temperatures at which each figure of the points was taken: what compare takes
    figures = {f.result: [float(t) for t in pl.point_temps] for f in FIGURES}
    figures["noise"] = [float(t) for t in pl.noise_temps]
    return {"view": view, "plan": plan, "cell": target.cell, "vdd": target.vdd,
            "corners": summary({s.corner: s for s in done[:nc]}),
            "points": done[nc:nc + npt], "figures": figures, "mc": done[nc + npt:]}


def report_lines(summ: dict) -> list[str]:
    """The printed summary of a raw sweep."""
    out = []
    for c, s in summ["corners"].items():
        out.append(f"  {c}: VREF(27 C) {s['vref_27']:.5f} V  TC {s['tc_ppm']:.2f} ppm/C  "
                   f"VREF(125)-VREF(-40) {s['slope_mv']:+.3f} mV  max IDD {s['idd_max_ua']:.3f} uA  "
                   f"largest |dc temp - transient| {s['dc_gap_mv']:.3f} mV")
    for p in summ["points"]:
        t = p["temperature"]
        curve = ", ".join(f"{v:.6f} V at {d:g} V" for d, v in p["vref_vs_vdd"])
        slopes = " / ".join(f"{x:+.3f}" for x in p["slopes_mv_v"])
        noise = "" if p["noise_uv"] is None else f"  noise 0.1-10 Hz {p['noise_uv']:.1f} uV rms"
        ac = "" if p["psrr_ac_db"] is None else f"; own AC {p['psrr_ac_db']:.2f} dB"
        out.append(f"  {POINT_CORNER} {t:g} C: VREF {curve}; line regulation {slopes} mV/V "
                   f"(largest {p['linereg_mv_v']:.3f})  start-up {p['tsettle_us']:.3f} us  "
                   f"PSRR 100 Hz {p['psrr_db']:.2f} dB (transient{ac}){noise}  "
                   f"op VREF - settled {(p['op_vref'] - p['vref']) * 1e6:+.1f} uV")
    if summ["mc"]:
        seeds = ", ".join(f"seed {m['seed']} {m['vref']:.5f} V" for m in summ["mc"])
        out.append(f"  Monte Carlo VREF at {MC_TEMP:g} C: {seeds}")
    return out


# --- comparison with the datasheet figures ------------------------------------------
# Tolerances: tight enough that a factor of 2, a reversed temperature axis (swapped
# sense) or a min taken for a max cannot pass, loose enough for the 8-point bench grid
# against the 34-point raw grid (a coarser grid can only narrow max - min).
TOL_VREF_V = 0.5e-3          # VREF at 27 C
TOL_CURVE_V = 0.5e-3         # VREF(T) at each bench temperature
TOL_TC_REL, TOL_TC_ABS = 0.2, 1.5     # ppm/C
TOL_IDD_REL = 0.005        # the corners' currents differ by about 2.5 %
# The points, as (absolute, share of the larger of the two figures).  Both sides settle
# the same core at the same supply, so their VREF agree to the 1 uV the datasheet
# prints; the tolerances leave room for that rounding and for the datasheet's methods
# (AC against a transient, ngspice's noise integral against the one here, its time
# steps against these), and stay below the smallest gap a fault would open on this core:
# line regulation slopes -12.8 / -5.2, -2.5 / -0.6, +5.7 / +3.6 mV/V at -40 / 27 / 125 C
# (a flipped 0.6 moves 1.2 mV/V), start-up 10.18 .. 10.50 us, PSRR 42.7 .. 58.3 dB,
# noise 379 .. 481 uV rms, Monte Carlo VREF 13 .. 50 mV from the nominal 0.604 V.  Against
# the datasheet's schematic and extracted runs the largest differences were 0.005 mV/V,
# 0.018 dB, 0.028 us (at 125 C; a 0.01 us step ceiling puts the start-up 0.017 us above
# the raw sweep's and 0.045 us above the datasheet's), 0.0001 % and 0 V.
TOL_LINE_VREF_V = 0.1e-3     # VREF at each supply of the line regulation
TOL_LINEREG = (0.1, 0.02)    # mV/V; the datasheet's 1 uV rounding moves a slope 0.02 mV/V
TOL_PSRR = (1.0, 0.0)        # dB, as the specification item asks; a factor of 2 is 6 dB
TOL_TSETTLE = (0.1, 0.0)     # us
TOL_NOISE = (0.0, 0.03)      # one spectrum, two integrals; 379 uV for 481 uV is 21 % off
TOL_MC_VREF_V = 0.5e-3       # same seed, same draws: the sample's VREF to the 1 uV printed
TYPICAL = (("hbt", "hbt_typ"), ("res", "res_typ"), ("cap", "cap_typ"))


def _num(x) -> float | None:
    try:
        f = float(x)
    except (TypeError, ValueError):
        return None
    return f if math.isfinite(f) else None


def _finite(x, what: str, problems: list[str]) -> float | None:
    """x as a finite float; otherwise None and a problem naming what.  A NaN would
    compare false with every tolerance and so pass: it is a problem instead."""
    f = _num(x)
    if f is None:
        problems.append(f"{what} is not a finite number: {x!r}")
    return f


def corner_of(cond: dict) -> str | None:
    """The MOS corner of a sample taken with the other three libraries typical, else
    None: a sample at hbt_bcs records corner mos_tt too and is no mos_tt sample.  A
    library the conditions leave out is typical (a datasheet that does not vary it)."""
    if any(cond.get(k, typ) != typ for k, typ in TYPICAL):
        return None
    c = cond.get("corner")
    return c if isinstance(c, str) else None


def _same(a, b) -> bool:
    a, b = _num(a), _num(b)
    return a is not None and b is not None and abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def _at_vdd(cond: dict, vdd) -> bool:
    """A sample at the raw sweep's supply; a sample that names none is at the
    datasheet's default supply, taken as the raw sweep's."""
    return vdd is None or "vdd" not in cond or _same(cond.get("vdd"), vdd)


def _sample_ok(s: dict, what: str, problems: list[str]) -> bool:
    """False, and a problem, for a failed or undecided datasheet sample."""
    for key, says in (("failure", "failed"), ("undecided", "is undecided")):
        if s.get(key):
            problems.append(f"{what}: the datasheet's sample {says}: {' '.join(str(s[key]).split())}")
            return False
    return True


def _datasheet_value(s: dict, what: str, problems: list[str]) -> float | None:
    """A datasheet sample's value; a failed or undecided sample, or a value that is not
    a finite number, is a problem (never a pass)."""
    if not _sample_ok(s, what, problems):
        return None
    return _finite(s.get("value"), f"{what} (datasheet)", problems)


def _samples(results: dict, name: str) -> list[dict]:
    return ((results.get("parameters") or {}).get(name) or {}).get("samples") or []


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


def _curve_points(corner, curve, problems: list[str], axis: str = "temperature",
                  name: str = "VREF(T)") -> list[tuple[float, float]]:
    """The finite (x, VREF) points of a datasheet curve; each point that is not a pair
    of finite numbers is a problem."""
    pts = []
    for k, point in enumerate(curve or []):
        try:
            x, v = point
        except (TypeError, ValueError):
            problems.append(f"{name} at {corner}: point {k} is not a ({axis}, VREF) "
                            f"pair: {point!r}")
            continue
        x = _finite(x, f"{name} at {corner}, point {k}: {axis}", problems)
        v = _finite(v, f"{name} at {corner}, point {k}: VREF", problems)
        if x is not None and v is not None:
            pts.append((x, v))
    return pts


def compare(results: dict, raw: dict, vdd: float | None = None) -> list[str]:
    """Problems found comparing a results JSON (as written by orvet.run) with the
    corner part of a raw-sweep summary ({corner: figures}).  Empty list = agreement.
    Only the datasheet's samples at the raw sweep's conditions are compared: a MOS
    corner the raw sweep ran, the other libraries typical, the raw sweep's supply
    ``vdd`` (None: any).  A figure missing on either side, a failed or undecided
    sample, one that is not a finite number, or a datasheet temperature outside the
    raw sweep's range (interpolation would clamp it to the end point) is a problem,
    never a silent pass."""
    problems: list[str] = []

    def here(s) -> bool:
        c = s.get("conditions") or {}
        return corner_of(c) in raw and _at_vdd(c, vdd)

    tc = [s for s in _samples(results, "tc") if here(s)]
    vref = [s for s in _samples(results, "vref") if here(s)]
    idd = [s for s in _samples(results, "idd") if here(s)]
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
        corner = s["conditions"]["corner"]
        if corner in seen:
            problems.append(f"TC at {corner}: the datasheet gives it twice")
        seen.add(corner)
        r = raw[corner]
        a = _datasheet_value(s, f"TC at {corner}", problems)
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

    at: set = set()
    for k, s in enumerate(vref):
        c = s["conditions"]
        corner = c["corner"]
        t = _finite(c.get("temperature"), f"VREF sample {k} at {corner}: temperature", problems)
        v = _datasheet_value(s, f"VREF sample {k} at {corner}", problems)
        if t is None:
            continue
        if (corner, t) in at:
            problems.append(f"VREF at {corner} {t} C: the datasheet gives it twice")
        at.add((corner, t))
        if v is None:
            continue
        rv = raw_vref(corner, t, f"VREF at {corner} {t} C")
        if rv is not None and abs(v - rv) > TOL_VREF_V:
            problems.append(f"VREF at {corner} {t} C: datasheet {v:.5f} V, raw sweep {rv:.5f} V")

    if idd and raw:
        ds = [_datasheet_value(s, f"supply current sample {k}", problems)
              for k, s in enumerate(idd)]
        rw = [_finite(r.get("idd_max_ua"), f"largest supply current at {c} (raw sweep)", problems)
              for c, r in raw.items()]
        if None not in ds and None not in rw:
            ds_max, raw_max = max(ds), max(rw)
            if abs(ds_max - raw_max) > TOL_IDD_REL * max(ds_max, raw_max):
                problems.append(f"largest supply current: datasheet {ds_max:.3f} uA, "
                                f"raw sweep {raw_max:.3f} uA")
    return problems


def compare_points(results: dict, raw: dict, vdd: float | None = None) -> list[str]:
    """Problems comparing a results JSON with a raw sweep taken at a few points only
    (the extracted view): VREF at every raw (corner, temperature) point against the
    datasheet's VREF(T) curve there, and the supply current at the same points, from
    the datasheet's samples at the raw sweep's conditions (as compare).  Every raw
    point must find its datasheet figure; a missing one, a failed one, one that is not
    a finite number, or one the datasheet gives twice is a problem.  The supply current
    alone may come twice with the same value: the TC and the line-regulation runs both
    measure it at the nominal supply."""
    problems: list[str] = []

    def here(s) -> bool:
        c = s.get("conditions") or {}
        return corner_of(c) in raw and _at_vdd(c, vdd)

    curves: dict = {}
    for s in _samples(results, "tc"):
        if not here(s):
            continue
        corner = s["conditions"]["corner"]
        if corner in curves:
            problems.append(f"datasheet gives two VREF(T) curves at {corner}")
        curve = curves.setdefault(corner, {})
        _sample_ok(s, f"VREF(T) at {corner}", problems)
        curve.update(_curve_points(corner, s.get("vref_vs_temp"), problems))
    idd: dict = {}
    for k, s in enumerate(_samples(results, "idd")):
        if not here(s):
            continue
        c = s["conditions"]
        t = _finite(c.get("temperature"), f"supply current sample {k}: temperature", problems)
        v = _datasheet_value(s, f"supply current sample {k}", problems)
        if t is None or v is None:
            continue
        key = (c["corner"], t)
        if key in idd and idd[key] != v:
            problems.append(f"datasheet gives two supply currents at {key[0]}, {t} C "
                            f"({idd[key]:.3f} and {v:.3f} uA)")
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


@dataclass(frozen=True)
class Figure:
    """One figure of the points: the datasheet result that holds it, the raw point's key,
    its tolerance (absolute, share of the larger) and which end of it is the worst."""

    result: str
    key: str
    label: str
    unit: str
    tol: tuple
    worst: object

    def within(self, a: float, b: float) -> bool:
        return abs(a - b) <= self.tol[0] + self.tol[1] * max(abs(a), abs(b))


FIGURES = (
    Figure("linereg", "linereg_mv_v", "line regulation", "mV/V", TOL_LINEREG, max),
    Figure("psrr", "psrr_db", "PSRR at 100 Hz", "dB", TOL_PSRR, min),
    Figure("tsettle", "tsettle_us", "start-up time", "us", TOL_TSETTLE, max),
    Figure("noise", "noise_uv", "0.1-10 Hz noise", "uV rms", TOL_NOISE, max),
)
FIGURE = {f.result: f for f in FIGURES}


def _at_point(fig: Figure, cond: dict, vdd) -> bool:
    """A datasheet sample of ``fig`` at the raw sweep's point conditions (temperature
    aside): mos_tt with the other libraries typical; the raw sweep's supply (line
    regulation: none, the supply is its curve); start-up: the 10 us ramp from 0 V; PSRR:
    the raw sweep's frequency.  A condition the sample leaves out is the datasheet's
    default, taken as the raw sweep's."""
    def at(key, value) -> bool:
        return key not in cond or _same(cond[key], value)

    if corner_of(cond) != POINT_CORNER:
        return False
    if fig.result == "linereg":
        return True
    if not _at_vdd(cond, vdd):
        return False
    if fig.result == "tsettle":
        return at("ramp", RAMP) and at("vstart", 0.0)
    if fig.result == "psrr":
        return at("frequency", PSRR_FREQ)
    return True


def _pick(results: dict, fig: Figure, vdd, problems: list[str]) -> dict:
    """{temperature: sample} of the datasheet's samples of ``fig`` at the points; a
    temperature given twice maps to None after a problem says so."""
    out: dict = {}
    for k, s in enumerate(_samples(results, fig.result)):
        c = s.get("conditions") or {}
        if not _at_point(fig, c, vdd):
            continue
        t = _finite(c.get("temperature"), f"{fig.label} sample {k}: temperature", problems)
        if t is None:
            continue
        if t in out:
            problems.append(f"{fig.label} at {POINT_CORNER}, {t:g} C: the datasheet gives it twice")
            out[t] = None
            continue
        out[t] = s
    return out


def _compare_line_curve(s: dict, p: dict, t: float, problems: list[str]) -> None:
    """The datasheet's VREF(VDD) at one temperature against the raw sweep's: VREF at
    each raw supply, and the signed slope of each interval (its sign is the sense)."""
    where = f"{POINT_CORNER}, {t:g} C"
    pts = dict((round(x, 6), v) for x, v in
               _curve_points(where, s.get("vref_vs_vdd"), problems, "VDD", "VREF(VDD)"))
    raw_pts = _curve_points(f"{where} (raw sweep)", p.get("vref_vs_vdd"), problems, "VDD", "VREF(VDD)")
    if len(raw_pts) < 2:
        problems.append(f"VREF(VDD) at {where}: the raw sweep has {len(raw_pts)} points")
        return
    ds, rw = [], []
    for vdd, rv in raw_pts:
        if round(vdd, 6) not in pts:
            problems.append(f"VREF(VDD) at {where}: the datasheet has no point at {vdd:g} V")
            return
        dv = pts[round(vdd, 6)]
        if abs(dv - rv) > TOL_LINE_VREF_V:
            problems.append(f"VREF at {where}, VDD {vdd:g} V: datasheet {dv:.6f} V, "
                            f"raw sweep {rv:.6f} V")
        ds.append((vdd, dv))
        rw.append((vdd, rv))
    fig = FIGURE["linereg"]
    for (a, da), (b, db), (_, ra), (_, rb) in zip(ds, ds[1:], rw, rw[1:]):
        dsl, rsl = (db - da) / (b - a) * 1e3, (rb - ra) / (b - a) * 1e3
        if not fig.within(dsl, rsl):
            problems.append(f"line regulation at {where}, {a:g} to {b:g} V: datasheet slope "
                            f"{dsl:+.3f} mV/V, raw sweep {rsl:+.3f} mV/V")


def _worst_check(fig: Figure, ds: dict, rw: dict, problems: list[str]) -> None:
    """The datasheet's worst figure over the temperatures must be the raw sweep's:
    the same value, at the same temperature unless the raw sweep's figures at the two
    temperatures are within the tolerance of each other (a tie)."""
    dk = fig.worst(ds, key=ds.get)
    rk = fig.worst(rw, key=rw.get)
    if not fig.within(ds[dk], rw[rk]) or (dk != rk and not fig.within(rw[dk], rw[rk])):
        problems.append(f"worst {fig.label}: datasheet {ds[dk]:.3f} {fig.unit} at {dk:g} C, "
                        f"raw sweep {rw[rk]:.3f} {fig.unit} at {rk:g} C")


def compare_mos_tt_points(results: dict, raw: dict) -> list[str]:
    """Problems comparing the datasheet's line regulation, PSRR, start-up time and
    noise with the raw sweep's points ("points"), each figure at the temperatures the
    raw sweep took it ("figures").  Every one needs the datasheet's sample at the same
    temperature; a missing, failed, undecided or doubled sample, or a figure that is
    not a finite number, is a problem.  Besides each figure, the line regulation's
    curve (VREF at each supply, the signed slope of each interval) and each figure's
    worst over the temperatures are compared."""
    problems: list[str] = []
    vdd = _num(raw.get("vdd"))
    points: dict = {}
    for k, p in enumerate(raw.get("points") or []):
        t = _finite(p.get("temperature"), f"raw sweep point {k}: temperature", problems)
        if t is not None:
            points[t] = p
    figures = raw.get("figures")
    if not points or not isinstance(figures, dict) or not figures:
        return problems + [f"the raw sweep has no points at {POINT_CORNER}, or names no figure of them"]
    problems += [f"the raw sweep names a figure the comparison does not know: {n!r}"
                 for n in figures if n not in FIGURE]
    for fig in FIGURES:
        if fig.result not in figures:
            continue
        temps = [_finite(t, f"raw sweep {fig.label}: temperature", problems)
                 for t in figures[fig.result] or []]
        temps = sorted({t for t in temps if t is not None})
        samples = _pick(results, fig, vdd, problems)
        ds, rw = {}, {}
        for t in temps:
            what = f"{fig.label} at {POINT_CORNER}, {t:g} C"
            if t not in points:
                problems.append(f"the raw sweep has no point for {what}")
                continue
            rv = _finite(points[t].get(fig.key), f"{what} (raw sweep)", problems)
            if t not in samples:
                problems.append(f"datasheet has no {what}")
                continue
            if samples[t] is None:
                continue
            dv = _datasheet_value(samples[t], what, problems)
            if dv is not None:
                ds[t] = dv
            if rv is not None:
                rw[t] = rv
            if dv is not None and rv is not None and not fig.within(dv, rv):
                problems.append(f"{what}: datasheet {dv:.3f} {fig.unit}, raw sweep {rv:.3f} {fig.unit}")
            if fig.result == "linereg":
                _compare_line_curve(samples[t], points[t], t, problems)
        if len(temps) > 1 and set(ds) == set(rw) == set(temps):
            _worst_check(fig, ds, rw, problems)
    return problems


def compare_mc(results: dict, raw: dict) -> list[str]:
    """Problems comparing the datasheet's Monte Carlo VREF samples (corner mc, the
    same seed as ``iterations``, at MC_TEMP and the raw sweep's supply) with the raw
    sweep's, seed by seed.  A seed the datasheet lacks, fails or gives twice is a
    problem."""
    problems: list[str] = []
    vdd = _num(raw.get("vdd"))
    mc = raw.get("mc") or []
    if not mc:
        return ["the raw sweep has no Monte Carlo samples"]
    ds: dict = {}
    for k, s in enumerate(_samples(results, "vref")):
        c = s.get("conditions") or {}
        if c.get("corner") != "mc" or not _same(c.get("temperature"), MC_TEMP) or not _at_vdd(c, vdd):
            continue
        seed = _finite(c.get("iterations"), f"Monte Carlo VREF sample {k}: iterations", problems)
        if seed is None:
            continue
        if seed in ds:
            problems.append(f"Monte Carlo VREF at seed {seed:g}, {MC_TEMP:g} C: the datasheet "
                            f"gives it twice")
            ds[seed] = None
            continue
        ds[seed] = s
    for m in mc:
        seed = m.get("seed")
        what = f"Monte Carlo VREF at seed {seed}, {MC_TEMP:g} C"
        rv = _finite(m.get("vref"), f"{what} (raw sweep)", problems)
        if _num(seed) not in ds:
            problems.append(f"datasheet has no {what}")
            continue
        s = ds[_num(seed)]
        if s is None:
            continue
        dv = _datasheet_value(s, what, problems)
        if dv is not None and rv is not None and abs(dv - rv) > TOL_MC_VREF_V:
            problems.append(f"{what}: datasheet {dv:.5f} V, raw sweep {rv:.5f} V")
    return problems


def compare_all(results: dict, raw: dict) -> list[str]:
    """Every comparison of a results JSON with a raw_sweep() summary, as its plan ran:
    the corners (as a TC, or point by point), the points at mos_tt and the Monte Carlo
    seeds.  Results of another view than the raw sweep's are a problem."""
    problems: list[str] = []
    if results.get("view") is not None and results.get("view") != raw.get("view"):
        problems.append(f"the results are of the {results.get('view')} view, the raw sweep "
                        f"of the {raw.get('view')} view")
    plan = PLANS.get(raw.get("plan"))
    if plan is None:
        return problems + [f"raw sweep of unknown plan {raw.get('plan')!r}"]
    vdd = _num(raw.get("vdd"))
    problems += (compare_points if plan.points_only else compare)(results, raw.get("corners") or {}, vdd)
    problems += compare_mos_tt_points(results, raw)
    if plan.mc_seeds:
        problems += compare_mc(results, raw)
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
                    help="sweep the corners only at mos_tt, -40, 27, 125 C and compare point "
                         "by point, no Monte Carlo (the extracted view's plan)")
    args = ap.parse_args(argv)
    plan = "points" if args.points or args.view == "extracted" else "full"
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
        summ = raw_sweep(run_dir, target, Path(netlist) if netlist else None, view=args.view,
                         plan=plan, jobs=args.jobs, timeout_s=args.timeout)
    except (RawSweepError, BlockError, Exception) as e:   # any failure is a failure, never a pass
        print(f"raw sweep FAILED: {' '.join(str(e).split())}", file=sys.stderr)
        return 1
    out = run_dir / "rawsweep.json"
    out.write_text(json.dumps(summ, indent=1))
    pl = PLANS[plan]
    print(f"raw sweep ({len(pl.temps)} temperatures per corner, settled transients), {out}:")
    for line in report_lines(summ):
        print(line)
    if results is not None:
        problems = compare_all(results, summ)
        if problems:
            print("raw sweep DISAGREES with the datasheet:")
            for p in problems:
                print("  " + p)
            return 1
        print("raw sweep agrees with the datasheet figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
