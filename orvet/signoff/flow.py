"""Sign-off of a block's cell: layout, DRC, LVS and RC extraction, in one run folder.

Steps (each a gate that reads the tool's own verdict, see drc.py, lvs.py, pex.py), for
the cell, schematic, symbol and layout script its block.yaml declares:

1. the layout script (``klayout -zz -rd out=DIR -r SCRIPT``) writes DIR/<cell>.gds;
2. xschem writes the LVS netlist of the cell's schematic (M/Q/R/C form);
3. DRC: the kit's full KLayout deck without density/fill (block level);
4. LVS: the kit's KLayout LVS, the block checked as an instance;
5. RC extraction with KLayout-PEX, the dead-device, count and size checks, and
   ngspice-ready netlists whose ports are the symbol's (kpex's substrate node ``sub!``
   tied to the ground pin, so the benches see the same pins): ``<cell>_rc_bench.spice``
   from the reduced extraction (what the extracted view simulates) and
   ``<cell>_rc_full_bench.spice`` from the full one, beside the extraction's own files;
   both ask for ngspice's KLU solver (SOLVER_LINES says why);
6. what the extraction changes, printed in the report: the DC resistance from the ground
   pin to every device terminal on the ground net (pex.pin_resistances, on the full
   extraction), and VREF of one settled transient at mos_tt, 27 C and the block's supply
   on the schematic and on the simulated extraction (rawsweep.settled_point), with the
   shift between them.

DRC and LVS run side by side (two jobs), then the extraction.  The run writes
``signoff.json`` and ``signoff_report.txt`` in its folder; nothing in the repo.
Before anything runs, the folder's earlier outputs are removed and a report saying
the run is in progress is written; every way out of the run rewrites it, so a
report of an earlier run is never printed as this one's.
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

REPORT = "signoff_report.txt"
SUMMARY = "signoff.json"


class SignoffError(RuntimeError):
    pass


@dataclass
class Signoff:
    run_dir: Path
    cell: str = ""
    gds: Path | None = None
    cdl: Path | None = None
    drc: D.DrcResult | None = None
    lvs: L.LvsResult | None = None
    pex: P.ExtractResult | None = None
    rc_netlist: Path | None = None          # bench-ready, reduced: what the extracted view simulates
    rc_netlist_full: Path | None = None     # bench-ready, unreduced
    ground_resistance: dict | None = None   # pex.pin_resistance_summary from the ground pin
    vref_shift: dict | None = None          # settled VREF, schematic and extracted
    area_um2: float | None = None
    bbox_um: tuple[float, float] | None = None
    times_s: dict[str, float] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return (not self.problems and self.drc is not None and self.drc.passed
                and self.lvs is not None and self.lvs.passed
                and self.pex is not None and self.pex.ok and self.rc_netlist is not None
                and self.ground_resistance is not None and self.vref_shift is not None)


def build_gds(out_dir: Path, script: Path, cell: str | None = None,
              timeout_s: float = 600) -> Path:
    """Run the layout script (``klayout -zz -rd out=DIR -r SCRIPT``); it writes DIR/<cell>.gds
    (``cell`` defaults to the script's name, as a block lays out layout/<cell>.py).
    Raises SignoffError naming the script and its log when no GDS comes out."""
    script = Path(script).resolve()   # klayout runs inside out_dir
    cell = cell or script.stem
    import shutil
    env, _, _ = D.kit_environment()
    klayout = shutil.which("klayout", path=env.get("PATH"))
    if klayout is None:
        raise SignoffError("klayout is not on PATH")
    out_dir = Path(out_dir).resolve()   # klayout runs inside out_dir: a relative path would nest
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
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
        cdl = N.netlist_schematic(sch, out_dir, f"{sch.stem}.cdl", env, time.monotonic() + timeout_s,
                                  rc, subckt=True, extra_tcl="set lvs_netlist 1")
    except N.BenchError as e:
        raise SignoffError(str(e)) from e
    npn_nx_as_nx(cdl)
    return cdl


NPN_LVS_MODELS = ("npn13g2", "npn13g2l", "npn13g2v")


def npn_nx_as_nx(cdl: Path) -> None:
    """Rewrite the kit symbols' npn LVS lines in place: their lvs_format writes the emitter
    count Nx as a multiplier (``m=@Nx``), while the kit's LVS deck extracts an Nx=8 PCell as
    one device with Nx=8, so an Nx=8 instance read as m=8 of Nx=1 never matches.  Each
    ``Q... npn13G2 ... m=<n>`` line becomes ``... Nx=<n> m=1`` (the same emitter count: the
    sign-off's device count multiplies m by Nx).  A line with no readable m is an error
    naming the file and line."""
    from orvet.netlist import spice_number
    lines = cdl.read_text().split("\n")
    for no, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][:1].upper() == "Q":
            continue
        model = next((w for w in words[1:] if w.lower() in NPN_LVS_MODELS), None)
        if model is None:
            continue
        ms = [i for i, w in enumerate(words) if w.lower().startswith("m=")]
        if len(ms) != 1 or any(w.lower().startswith("nx=") for w in words):
            raise SignoffError(f"{cdl}:{no}: npn line without exactly one m= (or with an Nx= already): {line}")
        try:
            n = spice_number(words[ms[0]].split("=", 1)[1])
        except ValueError as e:
            raise SignoffError(f"{cdl}:{no}: {e}") from e
        if n != int(n) or n < 1:
            raise SignoffError(f"{cdl}:{no}: npn emitter count {n} is not a positive whole number")
        words[ms[0]] = f"Nx={int(n)} m=1"
        lines[no - 1] = " ".join(words)
    cdl.write_text("\n".join(lines))


# The deck that includes an extracted netlist solves it with ngspice's KLU.  On the
# extracted core (a ground plane of sub-ohm resistors beside devices of megaohms) ngspice's
# default Sparse 1.3 at its default pivot threshold (pivrel 1e-3) took 2.6 times as long
# for the VREF transient (10.9 s against 4.2 s, same figures to the printed digit) and its
# op did not converge at mos_tt, -40 C, 1.08 V, where KLU's op found the transient's VREF.
# ngspice 45 runs no noise analysis with KLU: a deck that runs one switches to Sparse
# (option sparse, with pivrel 0.5) before the circuit's first analysis.
SOLVER_LINES = ("* solver: KLU (see orvet/signoff/flow.py, SOLVER_LINES)\n"
                ".option klu\n")


def bench_ready_rc(rc: Path, cell: str, ports: list[str], out: Path, ground: str = "VSS") -> Path:
    """Wrap the converted extraction (ports ``ports`` + ``sub!``) in a subcircuit
    named ``cell`` with the schematic's ports only; ``sub!`` is tied to ``ground``.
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
    if ground not in ports:
        raise SignoffError(f"{rc}: ground pin {ground!r} is not a port of {cell} ({ports})")
    tie = [ground if p.lower() == "sub!" else p for p in got]
    out.write_text(
        f"* {cell} after RC extraction (KLayout-PEX, 2.5D, RC), from {rc.name}\n"
        f"* substrate (sub!) tied to {ground}: kpex models the substrate as one ideal node\n"
        + SOLVER_LINES +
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


def clear_run_dir(run_dir: Path) -> None:
    """Remove an earlier sign-off's outputs (a folder holding its report or summary, or
    an empty one); any other existing folder is refused, never emptied."""
    import shutil
    if run_dir.exists():
        if any(run_dir.iterdir()) and not ((run_dir / REPORT).is_file()
                                           or (run_dir / SUMMARY).is_file()):
            raise SignoffError(f"{run_dir}: exists and holds no {REPORT}; refusing to empty it "
                               "for a sign-off run")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)


def signoff(block, run_dir: Path | None = None, jobs: int = 2, timeout_s: float = 1800) -> Signoff:
    """Sign off ``block`` (an orvet.block.Block) in ``run_dir`` (default the block's)."""
    run_dir = Path(run_dir or block.signoff_dir).resolve()
    clear_run_dir(run_dir)
    s = Signoff(run_dir=run_dir, cell=block.cell)
    (run_dir / REPORT).write_text(f"sign-off of {block.cell}: RUNNING (not finished)\n")
    try:
        _signoff(s, block, jobs, timeout_s)
    except BaseException as e:
        s.problems.append(f"sign-off stopped: {type(e).__name__}: {e}")
        write(s)
        raise
    write(s)
    return s


def _signoff(s: Signoff, block, jobs: int, timeout_s: float) -> None:
    run_dir, cell = s.run_dir, block.cell
    t0 = time.monotonic()
    try:
        if block.layout is None:
            raise SignoffError(f"{block.file}: the block declares no layout script")
        s.gds = build_gds(run_dir / "gds", block.layout, cell, timeout_s=600)
        s.times_s["layout"] = time.monotonic() - t0
        s.cdl = lvs_netlist(block.schematic, run_dir / "netlist")
        w, h = gds_area(s.gds, cell)
        s.bbox_um, s.area_um2 = (w, h), w * h
    except (D.SignoffInputError, SignoffError) as e:
        s.problems.append(str(e))
        return

    def drc():
        return D.run_drc(s.gds, cell, run_dir / "drc", timeout_s=timeout_s)

    def lvs():
        return L.run_lvs(s.gds, cell, s.cdl, run_dir / "lvs", symbol=block.symbol,
                         timeout_s=timeout_s)

    t1 = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as ex:
        fd, fl = ex.submit(drc), ex.submit(lvs)
        s.drc, s.lvs = fd.result(), fl.result()
    s.times_s["drc_and_lvs"] = time.monotonic() - t1
    t2 = time.monotonic()
    s.pex = P.extract_rc(s.gds, cell, s.cdl, run_dir / "pex", timeout_s=timeout_s,
                         ground_pin=str(block.rawsweep.get("ground") or "VSS"))
    s.times_s["pex"] = time.monotonic() - t2
    if s.pex.ok and s.pex.netlist is not None and s.pex.reduced_netlist is not None:
        try:
            pins = L.read_symbol_pins(block.symbol)
            ground = str(block.rawsweep.get("ground") or "VSS")
            # beside the extraction's own netlists, never over them: the benches simulate the
            # reduced one; the full one stays for comparisons
            s.rc_netlist = bench_ready_rc(s.pex.reduced_netlist, cell, pins,
                                          run_dir / "pex" / f"{cell}_rc_bench.spice", ground)
            s.rc_netlist_full = bench_ready_rc(s.pex.netlist, cell, pins,
                                               run_dir / "pex" / f"{cell}_rc_full_bench.spice", ground)
        except (SignoffError, OSError) as e:
            s.problems.append(str(e))
    if s.rc_netlist is not None:
        t3 = time.monotonic()
        try:
            extraction_effect(s, block, jobs, timeout_s)
        except (P.PexError, SignoffError, OSError) as e:
            s.problems.append(f"extraction effect not measured: {e}")
        s.times_s["extraction_effect"] = time.monotonic() - t3
    for name, gate in (("DRC", s.drc), ("LVS", s.lvs)):
        if not gate.passed:
            s.problems.append(f"{name} failed: " + "; ".join(gate.reasons[:5]))
    if not s.pex.ok:
        s.problems.append("RC extraction failed: " + "; ".join(s.pex.problems[:5]))
    s.times_s["total"] = time.monotonic() - t0


def extraction_effect(s: Signoff, block, jobs: int, timeout_s: float) -> None:
    """Step 6: the ground pin's resistance to every device terminal (full extraction) and the
    VREF shift (schematic against the simulated extraction), into s.ground_resistance and
    s.vref_shift. A measurement that cannot be made raises (the sign-off then fails)."""
    from orvet import rawsweep as RS
    ground = str(block.rawsweep.get("ground") or "VSS")
    full = P.read_rc_netlist(s.pex.netlist, s.cell)
    s.ground_resistance = {"pin": ground, "groups": P.pin_resistance_summary(P.pin_resistances(full, ground))}
    try:
        target = RS.target_of(block)
        work = s.run_dir / "effect"
        with cf.ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as ex:
            sch = ex.submit(RS.settled_point, work / "schematic", target, None, timeout_s=timeout_s)
            ext = ex.submit(RS.settled_point, work / "extracted", target, s.rc_netlist, timeout_s=timeout_s)
            sch, ext = sch.result(), ext.result()
    except RS.RawSweepError as e:
        raise SignoffError(str(e)) from e
    s.vref_shift = {"corner": sch["corner"], "temperature": sch["temperature"], "vdd": target.vdd,
                    "schematic_v": sch["vref"], "extracted_v": ext["vref"],
                    "shift_mv": (ext["vref"] - sch["vref"]) * 1e3,
                    "schematic_idd_ua": sch["idd_ua"], "extracted_idd_ua": ext["idd_ua"]}


def summary(s: Signoff) -> dict:
    return {
        "cell": s.cell, "passed": s.passed, "problems": s.problems,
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
            "problems": s.pex.problems, "netlist": str(s.rc_netlist) if s.rc_netlist else None,
            "full_netlist": str(s.rc_netlist_full) if s.rc_netlist_full else None,
            "kpex_version": s.pex.kpex_version, "patch": s.pex.patch, "reduction": s.pex.reduction,
            "times_s": s.pex.times_s},
        "ground_resistance": s.ground_resistance, "vref_shift": s.vref_shift,
        "times_s": s.times_s,
    }


def write(s: Signoff) -> None:
    data = summary(s)
    (s.run_dir / SUMMARY).write_text(json.dumps(data, indent=1, default=str))
    lines = [f"sign-off of {s.cell}: {'PASS' if s.passed else 'FAIL'}"]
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
                     f"coupling C, {s.pex.n_cap_ground} C to substrate, "
                     f"{s.pex.times_s.get('kpex_extract', 0):.0f} s in kpex")
        patch, red = s.pex.patch, s.pex.reduction
        lines.append("  kpex patch: " + (f"{patch['entry']} ran (kpex {s.pex.kpex_version}, compared for "
                                         f"{patch['patched_for']}): " + ", ".join(
                                             f"{k} {v}" for k, v in patch.get("stats", {}).items())
                                         if patch.get("ran") else "did not run"))
        if red:
            lines.append(f"  simulated netlist: kpex --reduce {red['mode']} (TICER, exact at DC), then "
                         f"{red['couplings_moved']} coupling capacitors below "
                         f"{red['coupling_to_ground_f'] * 1e15:g} fF moved to ground at both ends: "
                         f"{red['full'].get('nodes')} nodes, {red['full'].get('R')} R, {red['full'].get('C')} C "
                         f"-> {red['reduced'].get('nodes')} nodes, {red['reduced'].get('R')} R, "
                         f"{red['reduced'].get('C')} C; supply-net resistance kept")
        if s.rc_netlist is not None:
            lines.append("  solver: the bench netlists ask for ngspice's KLU (.option klu); a deck that "
                         "runs noise switches to Sparse at pivrel 0.5")
        lines.append("  left out by the extraction:")
        lines += [f"    - {item}" for item in P.LEFT_OUT]
    if s.ground_resistance:
        lines.append(f"{s.ground_resistance['pin']} pin to the device terminals on its net (DC, full extraction):")
        for key, g in s.ground_resistance["groups"].items():
            lines.append(f"  {key}: {g['min']:.2f} .. {g['max']:.2f} ohm (mean {g['mean']:.2f}, {g['n']} terminals)")
    if s.vref_shift:
        v = s.vref_shift
        lines.append(f"VREF after extraction ({v['corner']}, {v['temperature']:g} C, {v['vdd']:g} V, settled "
                     f"transient): schematic {v['schematic_v']:.6f} V, extracted {v['extracted_v']:.6f} V, "
                     f"shift {v['shift_mv']:+.3f} mV; supply current {v['schematic_idd_ua']:.3f} / "
                     f"{v['extracted_idd_ua']:.3f} uA")
    if s.times_s:
        lines.append("times: " + ", ".join(f"{k} {v:.0f} s" for k, v in s.times_s.items()))
    lines += [f"problem: {p}" for p in s.problems]
    (s.run_dir / REPORT).write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    from orvet.block import BlockError, load_block

    ap = argparse.ArgumentParser(prog="orvet signoff", description=__doc__.splitlines()[0])
    ap.add_argument("--block", default=None, help="block folder (default: [tool.orvet] block "
                    "of pyproject.toml)")
    ap.add_argument("--run-dir", default=None, help="default: build/<block>/signoff")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--timeout", type=float, default=1800, help="seconds per tool run")
    args = ap.parse_args(argv)
    try:
        block = load_block(args.block)
        s = signoff(block, Path(args.run_dir) if args.run_dir else None, jobs=args.jobs,
                    timeout_s=args.timeout)
    except (BlockError, SignoffError, D.SignoffInputError) as e:
        print(f"orvet signoff: FAILED: {e}", file=sys.stderr)
        return 1
    print((s.run_dir / REPORT).read_text())
    return 0 if s.passed else 1


if __name__ == "__main__":
    sys.exit(main())
