"""Sign-off of bgr_core: layout, DRC, LVS and RC extraction, in one run folder.

Steps (each a gate that reads the tool's own verdict, see drc.py, lvs.py, pex.py):

1. the layout script blocks/bgr/layout/bgr_core.py writes build/.../bgr_core.gds;
2. xschem writes the LVS netlist of blocks/bgr/xschem/bgr_core.sch (M/Q/R/C form);
3. DRC: the kit's full KLayout deck without density/fill (block level);
4. LVS: the kit's KLayout LVS, the block checked as an instance;
5. RC extraction with KLayout-PEX, the dead-device, count and size checks, and an
   ngspice-ready core netlist ``bgr_core_rc.spice`` whose ports are the
   schematic's (VDD VREF VSS): kpex's substrate node ``sub!`` is tied to VSS
   there, so the benches see the same three pins.

DRC and LVS run side by side (two jobs), then the extraction.  The run writes
``signoff.json`` and ``signoff_report.txt`` in its folder; nothing in the repo.
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import drc as D
from . import lvs as L
from . import pex as P

REPO = Path(__file__).resolve().parents[2]
CELL = "bgr_core"
LAYOUT_SCRIPT = REPO / "blocks" / "bgr" / "layout" / "bgr_core.py"
SCHEMATIC = REPO / "blocks" / "bgr" / "xschem" / "bgr_core.sch"
SYMBOL = REPO / "blocks" / "bgr" / "xschem" / "bgr_core.sym"
DEFAULT_RUN_DIR = REPO / "build" / "signoff"
RC_NETLIST = "bgr_core_rc.spice"


class SignoffError(RuntimeError):
    pass


@dataclass
class Signoff:
    run_dir: Path
    gds: Path | None = None
    cdl: Path | None = None
    drc: D.DrcResult | None = None
    lvs: L.LvsResult | None = None
    pex: P.ExtractResult | None = None
    rc_netlist: Path | None = None
    area_um2: float | None = None
    bbox_um: tuple[float, float] | None = None
    times_s: dict[str, float] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return (not self.problems and self.drc is not None and self.drc.passed
                and self.lvs is not None and self.lvs.passed
                and self.pex is not None and self.pex.ok and self.rc_netlist is not None)


def build_gds(out_dir: Path, script: Path = LAYOUT_SCRIPT, timeout_s: float = 600) -> Path:
    """Run the layout script (``klayout -zz -rd out=DIR -r SCRIPT``); it writes DIR/bgr_core.gds.
    Raises SignoffError naming the script and its log when no GDS comes out."""
    import shutil
    env, _, _ = D.kit_environment()
    klayout = shutil.which("klayout", path=env.get("PATH"))
    if klayout is None:
        raise SignoffError("klayout is not on PATH")
    out_dir = Path(out_dir).resolve()   # klayout runs inside out_dir: a relative path would nest
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{CELL}.gds"
    if gds.exists():
        gds.unlink()
    log = out_dir / "layout.log"
    run = D.run_kit_tool([klayout, "-zz", "-rd", f"out={out_dir}", "-r", str(script)],
                         out_dir, env, log, timeout_s)
    if run.timed_out:
        raise SignoffError(f"{script}: layout script timed out after {timeout_s:.0f} s ({log})")
    if run.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        raise SignoffError(f"{script}: layout script failed (exit {run.returncode}, "
                           f"GDS written: {gds.is_file()}); see {log}")
    return gds


def lvs_netlist(sch: Path, out_dir: Path, timeout_s: float = 120) -> Path:
    """The xschem LVS netlist (M/Q/R/C element lines) of a block schematic."""
    from orvet import netlist as N
    env = dict(os.environ, PDK="ihp-sg13g2")
    env["PDK_ROOT"] = env.get("PDK_ROOT") or ""
    if not env["PDK_ROOT"]:
        raise SignoffError("PDK_ROOT is not set")
    env["HOME"] = str(N.xschem_home(out_dir / "xschem_home"))
    rc = N.xschemrc(env["PDK_ROOT"], env["PDK"])
    try:
        return N.netlist_schematic(sch, out_dir, f"{sch.stem}.cdl", env, time.monotonic() + timeout_s,
                                   rc, subckt=True, extra_tcl="set lvs_netlist 1")
    except N.BenchError as e:
        raise SignoffError(str(e)) from e


def bench_ready_rc(rc: Path, cell: str, ports: list[str], out: Path) -> Path:
    """Wrap the converted extraction (ports ``ports`` + ``sub!``) in a subcircuit
    named ``cell`` with the schematic's ports only; ``sub!`` is tied to VSS.
    Raises SignoffError when the extraction's port line is not the expected one."""
    text = rc.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not m:
        raise SignoffError(f"{rc}: no .subckt {cell} line")
    got = m.group(1).split()
    if got[:len(ports)] != ports or any(p.lower() != "sub!" for p in got[len(ports):]):
        raise SignoffError(f"{rc}:{text[:m.start()].count(chr(10)) + 1}: ports {got}, "
                           f"expected {ports} then sub!")
    inner = f"{cell}_rc"
    body = text[:m.start()] + f".subckt {inner} {m.group(1)}" + text[m.end():]
    tie = ["VSS" if p.lower() == "sub!" else p for p in got]
    out.write_text(
        f"* bgr_core after RC extraction (KLayout-PEX, 2.5D, RC), from {rc.name}\n"
        f"* substrate (sub!) tied to VSS: kpex models the substrate as one ideal node\n"
        f".subckt {cell} {' '.join(ports)}\n"
        f"Xrc {' '.join(tie)} {inner}\n"
        f".ends {cell}\n\n" + body)
    return out


def gds_area(gds: Path, cell: str) -> tuple[float, float]:
    """Width and height (um) of the cell's bounding box, read with the klayout module."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise SignoffError(f"{gds}: no cell {cell}")
    b = c.dbbox()
    return b.width(), b.height()


def signoff(run_dir: Path = DEFAULT_RUN_DIR, jobs: int = 2, timeout_s: float = 1800) -> Signoff:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    s = Signoff(run_dir=run_dir)
    t0 = time.monotonic()
    try:
        s.gds = build_gds(run_dir / "gds", timeout_s=600)
        s.times_s["layout"] = time.monotonic() - t0
        s.cdl = lvs_netlist(SCHEMATIC, run_dir / "netlist")
        w, h = gds_area(s.gds, CELL)
        s.bbox_um, s.area_um2 = (w, h), w * h
    except (D.SignoffInputError, SignoffError) as e:
        s.problems.append(str(e))
        return s

    def drc():
        return D.run_drc(s.gds, CELL, run_dir / "drc", timeout_s=timeout_s)

    def lvs():
        return L.run_lvs(s.gds, CELL, s.cdl, run_dir / "lvs", symbol=SYMBOL, timeout_s=timeout_s)

    t1 = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as ex:
        fd, fl = ex.submit(drc), ex.submit(lvs)
        s.drc, s.lvs = fd.result(), fl.result()
    s.times_s["drc_and_lvs"] = time.monotonic() - t1
    t2 = time.monotonic()
    s.pex = P.extract_rc(s.gds, CELL, s.cdl, run_dir / "pex", timeout_s=timeout_s)
    s.times_s["pex"] = time.monotonic() - t2
    if s.pex.ok and s.pex.netlist is not None:
        try:
            pins = L.read_symbol_pins(SYMBOL)
            s.rc_netlist = bench_ready_rc(s.pex.netlist, CELL, pins, run_dir / "pex" / RC_NETLIST)
        except (SignoffError, OSError) as e:
            s.problems.append(str(e))
    for name, gate in (("DRC", s.drc), ("LVS", s.lvs)):
        if not gate.passed:
            s.problems.append(f"{name} failed: " + "; ".join(gate.reasons[:5]))
    if not s.pex.ok:
        s.problems.append("RC extraction failed: " + "; ".join(s.pex.problems[:5]))
    s.times_s["total"] = time.monotonic() - t0
    write(s)
    return s


def summary(s: Signoff) -> dict:
    return {
        "cell": CELL, "passed": s.passed, "problems": s.problems,
        "gds": str(s.gds) if s.gds else None, "bbox_um": s.bbox_um, "area_um2": s.area_um2,
        "drc": None if s.drc is None else {
            "passed": s.drc.passed, "items": s.drc.n_items, "categories": s.drc.n_categories,
            "violations": s.drc.counts, "reasons": s.drc.reasons, "wall_s": s.drc.wall_s},
        "lvs": None if s.lvs is None else {
            "passed": s.lvs.passed, "log_verdict": s.lvs.log_verdict, "reasons": s.lvs.reasons,
            "wall_s": s.lvs.wall_s},
        "pex": None if s.pex is None else {
            "ok": s.pex.ok, "tool": f"KLayout-PEX {s.pex.kpex_version} (2.5D, RC)",
            "n_res": s.pex.n_res, "n_cap_coupling": s.pex.n_cap_coupling,
            "n_cap_ground": s.pex.n_cap_ground, "devices": s.pex.devices,
            "problems": s.pex.problems, "netlist": str(s.rc_netlist) if s.rc_netlist else None},
        "times_s": s.times_s,
    }


def write(s: Signoff) -> None:
    data = summary(s)
    (s.run_dir / "signoff.json").write_text(json.dumps(data, indent=1, default=str))
    lines = [f"sign-off of {CELL}: {'PASS' if s.passed else 'FAIL'}"]
    if s.bbox_um:
        lines.append(f"area {s.bbox_um[0]:.2f} um x {s.bbox_um[1]:.2f} um = {s.area_um2:.0f} um2")
    if s.drc:
        lines.append(f"DRC (kit full deck, no density/fill): {'PASS' if s.drc.passed else 'FAIL'}, "
                     f"{s.drc.n_items} items over {s.drc.n_categories} rules, {s.drc.wall_s:.0f} s")
    if s.lvs:
        lines.append(f"LVS (kit deck, block as an instance): {'PASS' if s.lvs.passed else 'FAIL'}, "
                     f"log: {s.lvs.log_verdict!r}, {s.lvs.wall_s:.0f} s")
    if s.pex:
        lines.append(f"RC extraction (KLayout-PEX {s.pex.kpex_version}, 2.5D, RC): "
                     f"{'PASS' if s.pex.ok else 'FAIL'}, {s.pex.n_res} R, {s.pex.n_cap_coupling} "
                     f"coupling C, {s.pex.n_cap_ground} C to substrate")
    lines += [f"problem: {p}" for p in s.problems]
    (s.run_dir / "signoff_report.txt").write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="orvet signoff", description=__doc__.splitlines()[0])
    ap.add_argument("--run-dir", default=str(DEFAULT_RUN_DIR))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--timeout", type=float, default=1800, help="seconds per tool run")
    args = ap.parse_args(argv)
    s = signoff(Path(args.run_dir), jobs=args.jobs, timeout_s=args.timeout)
    print((s.run_dir / "signoff_report.txt").read_text() if (s.run_dir / "signoff_report.txt").exists()
          else "\n".join(["sign-off FAILED"] + s.problems))
    return 0 if s.passed else 1


if __name__ == "__main__":
    sys.exit(main())
