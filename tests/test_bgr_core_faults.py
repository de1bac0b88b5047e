"""Planted faults on bgr_core itself (specification F5-F8): the DRC and LVS gates
(orvet.signoff.drc, orvet.signoff.lvs) must catch each one on the real block.

Every fault is a patch of tests/faults/bgr_core_*.patch applied to a copy (the
layout script, the schematic, or the LVS netlist generated from the committed
schematic) under pytest's tmp_path; nothing in the repository is changed.

The clean GDS and LVS netlist are the sign-off run's (the session fixture
signoff_run of tests/conftest.py), so the block is drawn and netlisted once per
session; each damaged copy then runs once: the tool runs are started together in
a module fixture, at most two at a time (ORVET_JOBS, capped at 2), and each test
reads its own result.  The clean pair's own LVS run is the sign-off's; the W
control just inside the tolerance is the clean layout against a netlist that
differs only by that sub-tolerance W, and it must pass too.

  F7  MP1 W just past the tolerance fails, just inside passes      (schematic copies)
  F8  VDD and VREF swapped in the .subckt line fails                (netlist copy)
  F5  a short (na to nb) and an open (R3 cut from ne2) fail LVS     (layout copies)
  F6  a Metal1 gap 5 nm below M1.b fails DRC, naming M1.b only;
      a gap at the minimum in the same copy is not flagged          (layout copy)
      a Metal5 plate on the amplifier input na one 5 nm step past
      the antenna limit Ant.b fails naming Ant.b only; one step
      inside passes; in both copies the same kind of plate on n1,
      a net with a diffusion, is not flagged                        (layout copies)
      a layout script with a syntax error fails naming the line, a schematic
      with a cut instance line fails LVS                            (copies)

A schematic with one line of noise added is refused when it is netlisted:
xschem skips such a record and still writes a netlist, and orvet.netlist reads
its "SKIP RECORD" message and names the schematic line itself.
"""

from __future__ import annotations

import concurrent.futures as cf
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import pytest

from orvet.block import load_block
from orvet.signoff import flow as F
from orvet.signoff.drc import run_drc
from orvet.signoff.lvs import run_lvs
from tests.faultlib import apply_fault
from tests.test_drc import _item_values

CELL = "bgr_core"
LAYOUT = "blocks/bgr/layout/bgr_core.py"
BLOCK = load_block(Path(__file__).resolve().parents[1] / "blocks" / "bgr")
SCH = "blocks/bgr/xschem/bgr_core.sch"
SYM = "blocks/bgr/xschem/bgr_core.sym"
JOBS = max(1, min(2, int(os.environ.get("ORVET_JOBS") or os.cpu_count() or 1)))


@dataclass
class Outcome:
    """What the chain did with one damaged copy: the error that stopped it before
    the gate (with the tool log it points to), or the gate's result."""
    error: str | None = None
    log: str = ""
    result: object = None  # LvsResult or DrcResult


def _copy_and_patch(patch: str, files: list[str], folder: Path) -> Path:
    folder.mkdir(parents=True)
    return apply_fault(patch, files, folder)


def _lvs_of_layout_fault(patch: str, folder: Path, cdl: Path) -> Outcome:
    copy = _copy_and_patch(patch, [LAYOUT], folder)
    gds = F.build_gds(folder / "gds", script=copy / LAYOUT)
    return Outcome(result=run_lvs(gds, CELL, cdl, folder / "lvs", symbol=BLOCK.symbol))


def _lvs_of_schematic_fault(patch: str, folder: Path, gds: Path) -> Outcome:
    copy = _copy_and_patch(patch, [SCH, SYM], folder)
    try:
        cdl = F.lvs_netlist(copy / SCH, folder / "netlist")
    except F.SignoffError as e:
        return Outcome(error=str(e))
    return Outcome(result=run_lvs(gds, CELL, cdl, folder / "lvs", symbol=BLOCK.symbol))


def _lvs_of_netlist_fault(patch: str, folder: Path, gds: Path, cdl: Path) -> Outcome:
    # the generated netlist is not a repository file: place it in the copy, then patch
    (folder / "copy").mkdir(parents=True)
    (folder / "copy" / cdl.name).write_bytes(cdl.read_bytes())
    copy = apply_fault(patch, [], folder)
    return Outcome(result=run_lvs(gds, CELL, copy / cdl.name, folder / "lvs", symbol=BLOCK.symbol))


def _drc_of_layout_fault(patch: str, folder: Path) -> Outcome:
    copy = _copy_and_patch(patch, [LAYOUT], folder)
    gds = F.build_gds(folder / "gds", script=copy / LAYOUT)
    return Outcome(result=run_drc(gds, CELL, folder / "drc"))


def _build_broken_layout(patch: str, folder: Path) -> Outcome:
    copy = _copy_and_patch(patch, [LAYOUT], folder)
    try:
        F.build_gds(folder / "gds", script=copy / LAYOUT, timeout_s=120)
    except F.SignoffError as e:
        log = folder / "gds" / "layout.log"
        return Outcome(error=str(e), log=log.read_text(errors="replace") if log.is_file() else "")
    return Outcome()


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("bgr_core_faults")


@pytest.fixture(scope="module")
def clean(signoff_run):
    """The sign-off run's clean GDS and LVS netlist, shared by every fault."""
    if signoff_run.gds is None or signoff_run.cdl is None:
        raise RuntimeError("the sign-off run made no GDS or netlist: "
                           + "; ".join(signoff_run.problems))
    return signoff_run.gds, signoff_run.cdl


@pytest.fixture(scope="module")
def runs(work, clean):
    """Every damaged copy, each run once; the longest (DRC) starts first."""
    gds, cdl = clean
    jobs = {
        "m1_spacing": lambda: _drc_of_layout_fault("bgr_core_drc_m1_spacing.patch",
                                                   work / "m1_spacing"),
        "antenna_past": lambda: _drc_of_layout_fault("bgr_core_drc_antenna_past_limit.patch",
                                                     work / "antenna_past"),
        "antenna_inside": lambda: _drc_of_layout_fault(
            "bgr_core_drc_antenna_inside_limit.patch", work / "antenna_inside"),
        "short": lambda: _lvs_of_layout_fault("bgr_core_lvs_layout_short.patch",
                                              work / "short", cdl),
        "open": lambda: _lvs_of_layout_fault("bgr_core_lvs_layout_open.patch", work / "open", cdl),
        "w_past": lambda: _lvs_of_schematic_fault("bgr_core_lvs_w_past_tolerance.patch",
                                                  work / "w_past", gds),
        "w_inside": lambda: _lvs_of_schematic_fault("bgr_core_lvs_w_inside_tolerance.patch",
                                                    work / "w_inside", gds),
        "port_swap": lambda: _lvs_of_netlist_fault("bgr_core_lvs_port_swap.patch",
                                                   work / "port_swap", gds, cdl),
        "sch_line_cut": lambda: _lvs_of_schematic_fault("bgr_core_schematic_line_cut.patch",
                                                        work / "sch_line_cut", gds),
        "syntax": lambda: _build_broken_layout("bgr_core_layout_syntax_error.patch",
                                               work / "syntax"),
    }
    with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
        futures = {name: ex.submit(job) for name, job in jobs.items()}
        yield futures


def _outcome(runs, name: str) -> Outcome:
    out = runs[name].result()
    if out.result is not None:
        print(f"{name}: {type(out.result).__name__} wall time {out.result.wall_s:.1f} s")
        print(out.result.report.read_text())
    else:
        print(f"{name}: stopped before the gate: {out.error}\n{out.log}")
    return out


def _device_problems(result) -> list[str]:
    return [r for r in result.reasons if " device " in r]


# ---- F7: device size at the tolerance ------------------------------------------

def test_w_just_past_tolerance_fails(runs):
    r = _outcome(runs, "w_past").result
    assert r is not None and not r.passed
    assert r.log_verdict == "mismatch"
    assert r.port_order_problems == []
    dev = _device_problems(r)
    assert len(dev) == 1, dev  # only MP1 is flagged
    assert "MP1" in dev[0] and "W=32 vs 32.00003232" in dev[0], dev[0]


def test_w_just_inside_tolerance_passes(runs):
    r = _outcome(runs, "w_inside").result
    assert r is not None and r.passed, r and r.reasons
    assert r.log_verdict == "match"


# ---- F8: two ports swapped in the .subckt line ----------------------------------

def test_port_swap_fails_by_both_checks(runs):
    r = _outcome(runs, "port_swap").result
    assert r is not None and not r.passed
    # check 1: the .subckt order against the symbol's pin order
    assert len(r.port_order_problems) == 1
    assert "VREF<->VDD" in r.port_order_problems[0] and "VDD<->VREF" in r.port_order_problems[0]
    # check 2: the wrapper LVS; the kit's strict port check reports the swap
    assert r.log_verdict == "mismatch"
    assert any("Port mismatch 'VDD' vs. 'VREF'" in e for e in r.log_errors), r.log_errors
    assert any("Port mismatch 'VREF' vs. 'VDD'" in e for e in r.log_errors), r.log_errors
    # every pair inside the block still matches: only the port order is wrong
    block = r.counts[f"{CELL} / {CELL.upper()}"]
    assert block["device"] == (37, 37) and block["net"] == (23, 23), block


# ---- F5: a short and an open in the layout --------------------------------------

_NET_PAIR = re.compile(r"net layout (\S+) vs schematic (\S+): (\w+)")


def _net_pairs(result) -> list[tuple[str, str, str]]:
    """(layout net, schematic net, status) of every unmatched net pair of the block."""
    return [m.groups() for m in map(_NET_PAIR.search, result.reasons) if m]


def test_layout_short_fails(runs):
    r = _outcome(runs, "short").result
    assert r is not None and not r.passed
    assert r.log_verdict == "mismatch"
    assert r.port_order_problems == []  # the netlist side is untouched
    # The planted short is what is caught: the layout has one net fewer, and the one
    # schematic net left without a layout counterpart is na or nb (the internal nets
    # carry no label, so KLayout names the merged net $n).
    pairs = _net_pairs(r)
    assert [s for lay, s, _ in pairs if lay == "()"] in (["NA"], ["NB"]), pairs
    assert [lay for lay, s, _ in pairs if s == "()"] == [], pairs
    assert r.counts[f"{CELL} / {CELL.upper()}"]["net"][1] == 23  # the 23 schematic nets


def test_layout_open_fails(runs):
    r = _outcome(runs, "open").result
    assert r is not None and not r.passed
    assert r.log_verdict == "mismatch"
    assert r.port_order_problems == []
    # The planted open is what is caught: the layout has one net more (R3's cut-off end),
    # which has no schematic counterpart, and the schematic net ne2 no longer matches.
    pairs = _net_pairs(r)
    assert len([lay for lay, s, _ in pairs if s == "()"]) == 1, pairs
    assert [s for lay, s, _ in pairs if lay == "()"] == [], pairs
    assert any(s == "NE2" for _, s, _ in pairs), pairs
    assert r.counts[f"{CELL} / {CELL.upper()}"]["net"][1] == 24  # 23 schematic nets + the cut-off piece


# ---- F6: a spacing cut ----------------------------------------------------------

def _item_boxes(lyrdb: Path, rule: str) -> list[tuple[float, float, float, float]]:
    """Bounding boxes (um) of the items of one rule in a KLayout results database."""
    boxes = []
    for item in ET.parse(lyrdb).getroot().find("items").findall("item"):
        if item.findtext("category", "").strip().strip("'") != rule:
            continue
        nums = [float(v) for value in item.iter("value") if value.text
                for v in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", value.text)]
        xs, ys = nums[0::2], nums[1::2]
        boxes.append((min(xs), min(ys), max(xs), max(ys)))
    return boxes


def test_spacing_cut_fails_naming_only_that_rule(runs):
    r = _outcome(runs, "m1_spacing").result
    assert r is not None and not r.passed
    assert r.counts == {"M1.b": 1}, r.counts  # the one planted item, every other rule at zero
    assert r.n_categories > 800  # the full deck ran (main and maximal)
    assert "M1.b: 1" in r.report.read_text()
    # The flagged gap is the 0.175 um one (island at y 10..10.5), not the one at the minimum
    # (y 5..5.5). The edge pair spans 0.175 um across and, measured Euclidean, a little more
    # than the island's height (seen: y 9.958..10.542).
    (box,) = _item_boxes(r.lyrdb, "M1.b")
    assert abs(box[0] + 0.175) < 1e-6 and abs(box[2]) < 1e-6, box
    assert 9.9 <= box[1] <= 10.0 and 10.5 <= box[3] <= 10.6, box


# ---- F6: an antenna plate on an amplifier input -------------------------------------

# what the kit's antenna deck writes: Ant.a and Ant.c, Ant.b and Ant.e on each of 7
# metals, Ant.d and Ant.f on each of 6 via levels, Ant.g, Ant.h, Ant.i
N_ANTENNA_RULES = 2 + 2 * 7 + 2 * 6 + 3
# net na's wiring (Metal1 to Metal4 and the Metal5 strip to the plate), um2, and its gate
# area (MPA, 4 fingers of 4 um x 8 um), as the patches give them
NA_WIRING_AREA, NA_GATE_AREA = 38.2325, 128.0


def test_antenna_plate_past_limit_fails_naming_ant_b(runs):
    r = _outcome(runs, "antenna_past").result
    assert r is not None and not r.passed
    # Ant.b is cumulative: the Metal5 sum is carried to TopMetal1 and TopMetal2, layers na
    # does not use; the deck reports each of MPA's four gate fingers. Nothing else, n1's
    # plate included, is flagged.
    assert r.counts == {"Ant.b_Metal5": 4, "Ant.b_TopMetal1": 4, "Ant.b_TopMetal2": 4}, r.counts
    assert r.n_antenna_categories == N_ANTENNA_RULES
    assert "Ant.b_Metal5: 4" in r.report.read_text()
    items = _item_values(r.lyrdb, "Ant.b_Metal5")
    ratio = (NA_WIRING_AREA + 28.0 * 912.925) / NA_GATE_AREA  # 200.0010, one step past 200
    for item in items:
        assert float(item["has_diode"]) == 0, item
        assert abs(float(item["sum_m1_m5"]) - ratio) < 1e-4, item
        # an 8 um (L, along x) x 4 um (W) gate finger (MPA: W 16 um in 4 fingers, L 8 um)
        xs = [float(v) for v in re.findall(r"\(?(-?[\d.]+),", item["polygon"])]
        ys = [float(v) for v in re.findall(r",(-?[\d.]+)[;)]", item["polygon"])]
        assert abs(max(xs) - min(xs) - 8.0) < 1e-6 and abs(max(ys) - min(ys) - 4.0) < 1e-6, item
    assert len({item["polygon"] for item in items}) == 4


def test_antenna_plate_inside_limit_passes(runs):
    r = _outcome(runs, "antenna_inside").result
    assert r is not None and r.passed, r and r.reasons
    assert r.n_items == 0 and r.n_antenna_categories == N_ANTENNA_RULES
    # the copy differs from the failing one by one 5 nm step of the na plate: ratio 199.99994
    assert (NA_WIRING_AREA + 28.0 * 912.920) / NA_GATE_AREA < 200.0


# ---- garbled inputs --------------------------------------------------------------

def test_layout_script_syntax_error_fails_naming_file_and_line(runs, work):
    out = _outcome(runs, "syntax")
    assert out.error is not None, "a layout script with a syntax error produced a GDS"
    assert "bgr_core.py: layout script failed" in out.error and "GDS written: False" in out.error
    # the error names the log; the log names the line the patch broke
    script = (work / "syntax" / "copy" / LAYOUT).read_text().splitlines()
    line = script.index("def snap(v, g=0.005)") + 1
    assert "SyntaxError" in out.log and f"(bgr_core.py, line {line})" in out.log, out.log


def test_schematic_with_a_cut_line_fails(runs):
    out = _outcome(runs, "sch_line_cut")
    if out.error is not None:  # refused at netlisting
        assert "bgr_core.sch" in out.error
        return
    r = out.result
    assert not r.passed
    # xschem skipped the damaged instance (MP1), so one layout PMOS has no schematic device
    assert r.log_verdict == "mismatch"
    dev = _device_problems(r)
    assert len(dev) == 1 and re.search(r"device layout \S+ \(sg13_lv_pmos\) vs schematic \(\): "
                                       r"mismatch no counterpart", dev[0]), dev


def test_schematic_with_a_noise_line_fails(work):
    # xschem skips the line and still writes a netlist; the netlister must refuse it and
    # name the line (the patch inserts it as line 18)
    folder = work / "sch_noise_line"
    copy = _copy_and_patch("bgr_core_schematic_noise_line.patch", [SCH, SYM], folder)
    with pytest.raises(F.SignoffError, match=r"bgr_core\.sch:18: .*xschem could not read"):
        F.lvs_netlist(copy / SCH, folder / "netlist")
