"""orvet.loopgain and the loop-gain bench of bgr_core (tb_bgr_core_loop.sch).

The copy of the cell with its loop opened is checked on the real netlist (only the
named load lines change, at their connections to the net) and on the hand cases of
tests/cases/loopgain (every error names file and line).  ``margins`` is checked on
curves whose crossovers are known in closed form.  The bench runs as the plain ngspice
path runs it (placeholders filled by orvet.netlist.substitute, netlisted by xschem,
ngspice in batch); its figures are recomputed from the curve it writes, and the copy
with drive and load joined is checked to be the cell itself.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from orvet.loopgain import LoopCopyError, margins, write_loop_copy
from orvet.models import write_model_library
from orvet.netlist import (check_bench_netlist, netlist_schematic, primitive_symbol, run_tool,
                           substitute, xschem_home, xschemrc)

REPO = Path(__file__).resolve().parents[1]
XSCHEM = REPO / "blocks" / "bgr" / "xschem"
CASES = REPO / "tests" / "cases" / "loopgain"
HAND = CASES / "amp_cells.spice"
PDK = "ihp-sg13g2"
LOADS = ["XMP1", "XMP2", "XMP3", "XMPT", "XMP5"]
DRIVERS = ["XMN2", "XMP4", "XCC", "XMS2"]   # what stays on vg: the amplifier's output side


def _env(home: Path) -> dict:
    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    env["HOME"] = str(xschem_home(home))
    return env


def _rc() -> Path:
    return xschemrc(os.environ["PDK_ROOT"], PDK)


@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("cell")
    return netlist_schematic(XSCHEM / "bgr_core.sch", d, "bgr_core.spice", _env(d / "home"),
                             time.monotonic() + 120, _rc(), subckt=True)


@pytest.fixture(scope="module")
def templates(tmp_path_factory, cell_netlist) -> Path:
    """The folder the runner fills before the benches run: model library and loop copy."""
    d = tmp_path_factory.mktemp("templates")
    write_model_library(d)
    write_loop_copy(cell_netlist.read_text(), "bgr_core", "vg", LOADS, d / "bgr_core_loop.spice",
                    where=str(cell_netlist))
    return d


# ---------------------------------------------------------------- the copy

def _instances(text: str, cell: str) -> dict[str, str]:
    lines = text.splitlines()
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {cell.lower()} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return {l.split()[0]: l for l in lines[start + 1:end] if l and l[0] not in "*.+"}


def test_copy_of_bgr_core_moves_only_the_load_gates(cell_netlist, tmp_path):
    text = cell_netlist.read_text()
    out = write_loop_copy(text, "bgr_core", "vg", LOADS, tmp_path / "c.spice", where="x")
    copy = out.read_text()
    assert re.search(r"^\.subckt bgr_core_loop VDD VREF VSS vg vg_load$", copy, re.MULTILINE)
    cell, loop = _instances(text, "bgr_core"), _instances(copy, "bgr_core_loop")
    assert list(cell) == list(loop) and len(cell) > 100
    for name, line in cell.items():
        if name in LOADS:
            toks = line.split()
            assert toks[2] == "vg"            # the gate of each mirror device
            toks[2] = "vg_load"
            assert loop[name] == " ".join(toks)
        else:
            assert loop[name] == line
    for name in DRIVERS:
        assert " vg " in f" {loop[name]} "
    assert "vg_load" not in text


def _copy(tmp_path, **kw):
    args = dict(netlist_text=HAND.read_text(), cell="amp_cell", net="og",
                loads=["XMP1", "MP2", "XB", "XMT"], out_path=tmp_path / "amp_loop.spice",
                where=str(HAND))
    args.update(kw)
    return write_loop_copy(**args).read_text().splitlines()


def test_hand_case_copy(tmp_path):
    lines = _copy(tmp_path)
    assert ".subckt amp_cell_loop inp inn vout VDD VSS og og_load" in lines
    src = HAND.read_text().splitlines()
    body = src[src.index(".subckt amp_cell inp inn vout VDD VSS") + 1:]
    body = body[:body.index(".ends") + 1]
    moved = {"XMT tail og_load VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1",
             "XMP1 og_load og_load VDD VDD sg13_lv_pmos w=4u l=4u ng=4 m=1",   # both ends
             "MP2 vout og_load VDD VDD sg13_lv_pmos w=4u l=4u ng=4 m=1",        # any case
             "XB og_load  vout VDD VSS buf_cell"}                               # joined
    kept = [l for l in body if l.split()[0] not in ("XMT", "XMP1", "MP2", "XB", "+")]
    assert moved <= set(lines)
    assert all(l in lines for l in kept)
    assert not any(l.startswith(".subckt buf_cell") for l in lines)   # sub-cells are not copied
    assert len([l for l in lines if not l.startswith("*")]) == len(kept) + len(moved) + 1


def _line_of(text: str) -> int:
    return next(n for n, l in enumerate(HAND.read_text().splitlines(), 1) if l.startswith(text))


SUBCKT = ".subckt amp_cell "


@pytest.mark.parametrize("kw,line,msg", [
    (dict(cell="nocell"), None, "no .subckt nocell"),
    (dict(net="nonet"), SUBCKT, "no net nonet in .subckt amp_cell"),
    (dict(net="vout"), SUBCKT, "vout is a port of amp_cell"),
    (dict(loads=["XMP1", "XMQ"]), SUBCKT, "load instance XMQ is not in .subckt amp_cell"),
    (dict(loads=["XMP1", "XMN1"]), "XMN1 ", "load instance XMN1 is not connected to og"),
    (dict(loads=[]), SUBCKT, "the load side of og would hold nothing"),
    (dict(loads=["XMT", "XMO", "XCC", "R1", "XMP1", "MP2", "XB"]), SUBCKT,
     "nothing would drive og"),
    (dict(cell="taken_cell", loads=["R1"]), ".subckt taken_cell", "already has a net og_load"),
])
def test_hand_case_errors_name_file_and_line(tmp_path, kw, line, msg):
    where = f"{HAND}:{_line_of(line)}: " if line else f"{HAND}: "
    with pytest.raises(LoopCopyError) as e:
        _copy(tmp_path, **kw)
    assert str(e.value).startswith(where) and msg in str(e.value)
    assert not (tmp_path / "amp_loop.spice").exists()


def test_a_second_definition_and_a_missing_ends_are_named(tmp_path):
    text = HAND.read_text()
    twice = text + ".subckt amp_cell a b\nR1 og a 1\nR2 og b 1\n.ends\n"
    second = len(text.splitlines()) + 1
    with pytest.raises(ValueError, match=re.escape(f"t.spice:{second}: a second .subckt amp_cell")):
        _copy(tmp_path, netlist_text=twice, where="t.spice")
    head = text[:text.index(".subckt taken_cell")]
    cut = head[:head.rindex(".ends")]          # the file ends inside amp_cell
    with pytest.raises(ValueError, match=r"t\.spice:\d+: \.subckt amp_cell has no \.ends"):
        _copy(tmp_path, netlist_text=cut, where="t.spice")


# ---------------------------------------------------------------- margins

def _three_poles(f, a0=1000.0, poles=(1e3, 2e6, 20e6)):
    s = 1j * np.asarray(f, dtype=float)
    t = a0 + 0j
    for p in poles:
        t = t / (1 + s / p)
    return t


def test_margins_of_a_three_pole_loop():
    # crossovers found on the closed form, not on samples
    ugf = brentq(lambda f: abs(_three_poles(f)) - 1, 1e3, 1e9)
    pm = 180 + math.degrees(np.angle(_three_poles(ugf)))
    f180 = brentq(lambda f: sum(math.atan(f / p) for p in (1e3, 2e6, 20e6)) - math.pi, 1e3, 1e10)
    gm = -20 * math.log10(abs(_three_poles(f180)))
    f = np.logspace(0, 10, 501)
    got = margins(f, _three_poles(f))
    assert got[0] == pytest.approx(ugf, rel=2e-4)
    assert got[1] == pytest.approx(pm, abs=0.02)
    assert got[2] == pytest.approx(gm, abs=0.01)
    assert 45 < pm < 75 and 10 < gm < 40     # a loop with both crossovers in the sweep


def test_margins_without_a_crossover_are_nan():
    f = np.logspace(0, 10, 501)
    ugf, pm, gm = margins(f, _three_poles(f, a0=0.5))       # never above 0 dB
    assert math.isnan(ugf) and math.isnan(pm) and math.isfinite(gm)
    ugf, pm, gm = margins(f, _three_poles(f, poles=(1e3, 2e6)))   # never past -180 degrees
    assert math.isfinite(ugf) and math.isfinite(pm) and math.isnan(gm)


def test_margins_refuses_a_bad_curve():
    with pytest.raises(ValueError, match="same length"):
        margins([1, 2, 3], [1, 2])
    with pytest.raises(ValueError, match="rising"):
        margins([1, 3, 2], [1, 1, 1])


# ---------------------------------------------------------------- the bench

def run_bench(folder: Path, templates: Path, dut: Path, corners: str, temperature: float,
              iterations: int = 1, vdd: float = 1.2, edit=None) -> tuple[list[str], Path]:
    """Run tb_bgr_core_loop as orvet.run's plain ngspice path does; the data line split.
    The run folder has capitals in its path, as CACE's RUN_ folders have: ngspice
    lowercases some paths (wrnodev's)."""
    folder = folder / "RUN_loop" / "run_0"
    folder.mkdir(parents=True)
    values = {"corners": corners, "iterations": str(iterations), "temperature": str(temperature),
              "vdd": str(vdd), "templates": str(templates), "simpath": str(folder),
              "filename": "tb_bgr_core_loop", "N": "0", "DUT_path": str(dut)}
    text = (XSCHEM / "tb_bgr_core_loop.sch").read_text()
    if edit:
        text = edit(text)
    bench = folder / "tb_bgr_core_loop.sch"
    bench.write_text(substitute(text, values, {}, str(bench)))
    (folder / "bgr_core.sym").write_text(primitive_symbol((XSCHEM / "bgr_core.sym").read_text()))
    env, deadline = _env(folder / "home"), time.monotonic() + 120
    deck = netlist_schematic(bench, folder, "tb_bgr_core_loop.spice", env, deadline, _rc())
    check_bench_netlist(deck.read_text(), "bgr_core", str(deck))
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / ".spiceinit",
                    folder / ".spiceinit")
    res = run_tool(["ngspice", "-b", deck.name], folder, env, deadline, folder / "ngspice")
    assert res.returncode == 0, f"ngspice exited {res.returncode} in {folder}"
    return (folder / "tb_bgr_core_loop_0.data").read_text().split(), folder


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, templates, cell_netlist):
    return run_bench(tmp_path_factory.mktemp("tt") / "run", templates, cell_netlist, "mos_tt", 27)


def test_bench_gives_finite_margins_at_an_op_in_the_settled_state(tt_run):
    fields, _ = tt_run
    vref, op_gap, ugf, pm, gm = (float(x) for x in fields)
    assert 0.55 < vref < 0.65
    assert op_gap < 1e-6
    assert 1e5 < ugf < 1e8 and 45 < pm < 135 and 10 < gm < 80


def test_bench_figures_agree_with_its_curve(tt_run):
    fields, folder = tt_run
    head, *rows = (folder / "loop_curve.txt").read_text().splitlines()
    assert head.split() == ["frequency", "tdb", "tph"]
    f, db, ph = np.array([[float(x) for x in r.split()] for r in rows]).T
    assert f[0] == pytest.approx(1) and f[-1] == pytest.approx(1e10) and len(f) == 501
    ugf, pm, gm = margins(f, 10 ** (db / 20) * np.exp(1j * np.radians(ph)))
    assert float(fields[2]) == pytest.approx(ugf, rel=0.01)
    assert float(fields[3]) == pytest.approx(pm, abs=1.0)
    assert float(fields[4]) == pytest.approx(gm, abs=0.5)


def test_bench_op_holds_the_same_monte_carlo_draws(tmp_path, templates, cell_netlist, tt_run):
    # the second deck must draw every device as the transient's deck did: a sample
    # whose VREF sits away from the nominal one (by far more than the op's 1 uV), found
    # again by the op within 1 uV
    fields, _ = run_bench(tmp_path / "mc", templates, cell_netlist, "mc", 27, iterations=3)
    vref, op_gap = float(fields[0]), float(fields[1])
    nominal = float(tt_run[0][0])
    assert abs(vref - nominal) > 3e-4 and op_gap < 1e-6, (vref, nominal, op_gap)
    assert all(math.isfinite(float(x)) for x in fields[2:])


def test_bench_writes_nan_for_a_crossover_outside_the_sweep(tmp_path, templates, cell_netlist):
    # the same bench swept only to 100 Hz, where the loop gain is still above 50 dB
    def narrow(text):
        assert text.count("ac dec 50 1 10G") == 2
        return text.replace("ac dec 50 1 10G", "ac dec 50 1 100")
    fields, _ = run_bench(tmp_path / "narrow", templates, cell_netlist, "mos_tt", 27, edit=narrow)
    assert len(fields) == 5 and fields[2:] == ["nan", "nan", "nan"]
    assert float(fields[1]) < 1e-6


def test_loop_copy_closed_is_the_cell(tmp_path, templates, cell_netlist):
    # drive and load on one node, no element between them: the copy is the cell again
    lib = templates / "orvet_models.lib"
    deck = tmp_path / "closed.spice"
    deck.write_text(f"""closed loop copy beside the cell
.lib {lib} mos_tt
.include {cell_netlist}
.include {templates / 'bgr_core_loop.spice'}
Vsup vdd 0 PWL(0 0 10u 1.2)
x1 vdd vref_cell 0 bgr_core
xl vdd vref_copy 0 vg_closed vg_closed bgr_core_loop
.control
set num_threads=1
option method=gear
tran 0.1u 100u 0 0.1u uic
meas tran a avg v(vref_cell) from=90u to=100u
meas tran b avg v(vref_copy) from=90u to=100u
let gap = abs(a - b)
echo $&a $&gap > {tmp_path / 'closed.data'}
.endc
.end
""")
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech" / "ngspice" / ".spiceinit",
                    tmp_path / ".spiceinit")
    env = _env(tmp_path / "home")
    res = run_tool(["ngspice", "-b", deck.name], tmp_path, env, time.monotonic() + 120,
                   tmp_path / "ngspice")
    assert res.returncode == 0
    vref, gap = (float(x) for x in (tmp_path / "closed.data").read_text().split())
    assert 0.55 < vref < 0.65 and gap < 1e-6
