"""LVS gate (orvet.signoff.lvs) on the sign-off test cell.

The kit's LVS runs once per case: the baseline (shared by the module), W just
past the tolerance and just inside it on each side (above and below the drawn
1u), the port swap, a layout short and a layout open, a pin label left out and
a pin label moved into a sub-cell. Damaged netlists fail before any tool runs;
damaged logs and databases are judged from copies of the baseline run.
"""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from orvet.signoff.drc import SignoffInputError, build_layout
from orvet.signoff.lvs import (
    judge_lvs_outputs,
    read_netlist,
    read_symbol_pins,
    run_lvs,
)
from tests.faultlib import patched_folder

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests/cases/signoff"
FAULTS = REPO / "tests/faults"
RUNS = REPO / "build/signoff/test_runs/lvs"
CELL = "signoff_cell"
WRAP = CELL + "_lvs_wrap"
SYM = CASE / "signoff_cell.sym"
CDL = CASE / "signoff_cell.cdl"


@pytest.fixture(scope="module")
def baseline(signoff_cell_gds):
    result = run_lvs(signoff_cell_gds, CELL, CDL, RUNS / "baseline/lvs", symbol=SYM)
    print(f"baseline LVS wall time {result.wall_s:.1f} s")
    return result


def _kit_outputs(result):
    return result.run_dir / "kit" / f"{WRAP}.log", result.run_dir / "kit" / f"{WRAP}.lvsdb"


# ---- the baseline ---------------------------------------------------------

def test_baseline_matches(baseline):
    assert baseline.passed, baseline.report.read_text()
    assert baseline.log_verdict == "match"
    assert baseline.port_order_problems == []
    block = baseline.counts[f"{CELL} / {CELL.upper()}"]
    assert block["device"] == (4, 4)
    assert block["net"] == (4, 4)
    assert block["pin"] == (4, 4)
    wrap = baseline.counts[f"{WRAP} / {WRAP.upper()}"]
    assert wrap["subcircuit"] == (1, 1)
    assert set(baseline.labels) == {"VDD", "VIN", "VOUT", "VSS"}
    assert baseline.label_problems == []
    assert "LVS sign-off: PASS" in baseline.report.read_text()


# ---- device size at the tolerance ------------------------------------------

@pytest.fixture(scope="module")
def w_past(signoff_cell_gds):
    case = patched_folder("lvs_w_past_tolerance.patch", "tests/cases/signoff", RUNS / "w_past/src")
    result = run_lvs(signoff_cell_gds, CELL, case / "signoff_cell.cdl", RUNS / "w_past/lvs", symbol=SYM)
    print(f"W past tolerance LVS wall time {result.wall_s:.1f} s")
    return result


def test_w_just_past_tolerance_fails(w_past):
    result = w_past
    assert not result.passed
    assert result.log_verdict == "mismatch"
    device_problems = [r for r in result.reasons if " device " in r]
    assert len(device_problems) == 1  # only M1 is flagged
    assert "M1 (sg13_lv_nmos)" in device_problems[0]
    assert "W=1 vs 1.00000101" in device_problems[0]


def test_w_just_inside_tolerance_passes(signoff_cell_gds):
    case = patched_folder("lvs_w_inside_tolerance.patch", "tests/cases/signoff", RUNS / "w_inside/src")
    result = run_lvs(signoff_cell_gds, CELL, case / "signoff_cell.cdl", RUNS / "w_inside/lvs", symbol=SYM)
    print(f"W inside tolerance LVS wall time {result.wall_s:.1f} s")
    assert result.passed, result.report.read_text()


def test_w_just_below_tolerance_fails(signoff_cell_gds):
    case = patched_folder("lvs_w_below_tolerance.patch", "tests/cases/signoff", RUNS / "w_below/src")
    result = run_lvs(signoff_cell_gds, CELL, case / "signoff_cell.cdl", RUNS / "w_below/lvs", symbol=SYM)
    print(f"W below tolerance LVS wall time {result.wall_s:.1f} s")
    assert not result.passed
    assert result.log_verdict == "mismatch"
    device_problems = [r for r in result.reasons if " device " in r]
    assert len(device_problems) == 1, device_problems  # only M1 is flagged
    assert "M1 (sg13_lv_nmos)" in device_problems[0]
    assert "W=1 vs 0.99999899" in device_problems[0]


def test_w_just_inside_tolerance_low_passes(signoff_cell_gds):
    case = patched_folder("lvs_w_inside_tolerance_low.patch", "tests/cases/signoff",
                          RUNS / "w_inside_low/src")
    result = run_lvs(signoff_cell_gds, CELL, case / "signoff_cell.cdl", RUNS / "w_inside_low/lvs",
                     symbol=SYM)
    print(f"W inside tolerance (low side) LVS wall time {result.wall_s:.1f} s")
    assert result.passed, result.report.read_text()


# ---- pin labels ---------------------------------------------------------------

def _label_fault(patch: str, name: str):
    case = patched_folder(patch, "tests/cases/signoff", RUNS / f"{name}/src")
    gds = build_layout(case / "signoff_cell.py", RUNS / f"{name}/signoff_cell.gds")
    result = run_lvs(gds, CELL, CDL, RUNS / f"{name}/lvs", symbol=SYM)
    print(f"{name} LVS wall time {result.wall_s:.1f} s")
    return result


def test_missing_pin_label_fails_naming_the_pin():
    result = _label_fault("lvs_pin_label_missing.patch", "label_missing")
    assert not result.passed
    assert set(result.labels) == {"VDD", "VOUT", "VSS"}
    # the gate's own label check names the pin, and only that pin
    assert len(result.label_problems) == 1, result.label_problems
    assert "pin VIN of symbol" in result.label_problems[0]
    assert "no text label on a */25 layer in the top cell signoff_cell" in result.label_problems[0]
    # the kit fails it too (measured: it names the pin in the block circuit's log)
    assert result.log_verdict == "mismatch"
    assert any("No equivalent pin VIN from reference netlist" in e for e in result.log_errors)
    pin_problems = [r for r in result.reasons if " pin " in r and "LVS error" not in r
                    and r not in result.label_problems]
    assert pin_problems == [f"circuit {CELL} / {CELL.upper()}: pin layout () vs schematic VIN: "
                            "mismatch no counterpart"], pin_problems
    assert result.port_order_problems == []


def test_pin_label_only_in_a_subcell_fails_naming_the_pin():
    result = _label_fault("lvs_pin_label_in_subcell.patch", "label_in_subcell")
    assert not result.passed
    assert len(result.label_problems) == 1, result.label_problems
    assert "pin VIN of symbol" in result.label_problems[0]
    assert "found only inside sub-cell(s) vin_text" in result.label_problems[0]
    assert result.log_verdict == "mismatch"


# ---- port order -------------------------------------------------------------

def test_port_swap_fails_by_both_checks(signoff_cell_gds):
    case = patched_folder("lvs_port_swap.patch", "tests/cases/signoff", RUNS / "port_swap/src")
    result = run_lvs(signoff_cell_gds, CELL, case / "signoff_cell.cdl", RUNS / "port_swap/lvs", symbol=SYM)
    print(f"port swap LVS wall time {result.wall_s:.1f} s")
    assert not result.passed
    # check 1: the direct comparison with the symbol's pin order
    assert len(result.port_order_problems) == 1
    assert "VOUT<->VIN" in result.port_order_problems[0]
    # check 2: the wrapper LVS. Every pair matches by topology; the kit's strict
    # port check is what reports the swap, as errors in the wrapper circuit.
    assert result.log_verdict == "mismatch"
    assert any("Port mismatch 'VIN' vs. 'VOUT'" in e for e in result.log_errors)
    assert any("Port mismatch 'VOUT' vs. 'VIN'" in e for e in result.log_errors)
    block = result.counts[f"{CELL} / {CELL.upper()}"]
    assert block["device"] == (4, 4) and block["net"] == (4, 4)


# ---- layout faults ----------------------------------------------------------

def test_layout_short_fails():
    case = patched_folder("lvs_layout_short.patch", "tests/cases/signoff", RUNS / "short/src")
    gds = build_layout(case / "signoff_cell.py", RUNS / "short/signoff_cell.gds")
    result = run_lvs(gds, CELL, CDL, RUNS / "short/lvs", symbol=SYM)
    print(f"short LVS wall time {result.wall_s:.1f} s")
    assert not result.passed
    assert result.log_verdict == "mismatch"
    assert result.port_order_problems == []  # the netlist side is untouched
    # the planted short is what is caught: the layout has one net VIN,VSS
    assert any("net layout VIN,VSS vs schematic ()" in r for r in result.reasons)


def test_layout_open_fails():
    case = patched_folder("lvs_layout_open.patch", "tests/cases/signoff", RUNS / "open/src")
    gds = build_layout(case / "signoff_cell.py", RUNS / "open/signoff_cell.gds")
    result = run_lvs(gds, CELL, CDL, RUNS / "open/lvs", symbol=SYM)
    print(f"open LVS wall time {result.wall_s:.1f} s")
    assert not result.passed
    assert result.log_verdict == "mismatch"
    # only the resistor whose terminal was cut off is unmatched
    device_problems = [r for r in result.reasons if " device " in r]
    assert len(device_problems) == 1 and "R1 (RPPD)" in device_problems[0]
    assert result.counts[f"{CELL} / {CELL.upper()}"]["device"] == (3, 4)


# ---- damaged or missing inputs (no tool run) --------------------------------

def test_missing_netlist_fails(signoff_cell_gds):
    result = run_lvs(signoff_cell_gds, CELL, RUNS / "nowhere/none.cdl", RUNS / "no_netlist", symbol=SYM)
    assert not result.passed
    assert any("netlist missing" in r for r in result.reasons)


def test_truncated_netlist_fails_naming_file_and_line(signoff_cell_gds):
    case = patched_folder("lvs_netlist_truncated.patch", "tests/cases/signoff", RUNS / "cdl_cut/src")
    result = run_lvs(signoff_cell_gds, CELL, case / "signoff_cell.cdl", RUNS / "cdl_cut/lvs", symbol=SYM)
    assert not result.passed
    assert any("signoff_cell.cdl:3: .subckt signoff_cell never closed" in r for r in result.reasons)


def test_garbled_netlist_fails_naming_file_and_line(signoff_cell_gds):
    case = patched_folder("lvs_netlist_garbled.patch", "tests/cases/signoff", RUNS / "cdl_garbled/src")
    result = run_lvs(signoff_cell_gds, CELL, case / "signoff_cell.cdl", RUNS / "cdl_garbled/lvs",
                     symbol=SYM)
    assert not result.passed
    assert any("signoff_cell.cdl:6: unreadable line" in r for r in result.reasons)


def test_no_reference_pin_order_fails(signoff_cell_gds):
    result = run_lvs(signoff_cell_gds, CELL, CDL, RUNS / "no_reference")
    assert not result.passed
    assert any("port swap cannot be caught" in r for r in result.reasons)


def test_timeout_fails(signoff_cell_gds):
    result = run_lvs(signoff_cell_gds, CELL, CDL, RUNS / "timeout", symbol=SYM, timeout_s=1)
    assert not result.passed
    assert any("timed out after 1 s" in r for r in result.reasons)


# ---- damaged kit outputs, judged from copies of the baseline run -------------

def _copies(baseline, name: str) -> tuple[Path, Path]:
    log, db = _kit_outputs(baseline)
    dest = RUNS / name
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    shutil.copy(log, dest / log.name)
    shutil.copy(db, dest / db.name)
    return dest / log.name, dest / db.name


def test_copied_baseline_judges_clean(baseline):
    log, db = _copies(baseline, "copy_clean")
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert verdict.log_verdict == "match" and verdict.problems == []


def test_log_cut_before_verdict_fails(baseline):
    log, db = _copies(baseline, "log_cut_half")
    text = log.read_text()
    log.write_text(text[: text.index("Congratulations")])
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert verdict.log_verdict is None
    assert any("no verdict line" in p for p in verdict.problems)


def test_log_cut_after_verdict_fails(baseline):
    log, db = _copies(baseline, "log_cut_end")
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[:-1]) + "\n")  # the closing run-time line lost
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert any("cut short" in p for p in verdict.problems)


def test_log_without_strict_port_mode_fails(baseline):
    log, db = _copies(baseline, "log_not_strict")
    text = log.read_text()
    log.write_text(text.replace("Comparison in strict port mode.", "Comparison"))
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert any("strict port mode" in p for p in verdict.problems)


def test_log_says_match_but_lvsdb_disagrees_fails(baseline, w_past):
    # baseline log (match) with the lvsdb of the W-past-tolerance run: the
    # database's device pair decides
    log, db = _copies(baseline, "log_db_disagree")
    shutil.copy(w_past.run_dir / "kit" / db.name, db)
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert verdict.log_verdict == "match"
    assert any("M1 (sg13_lv_nmos)" in p and "W=1 vs 1.00000101" in p for p in verdict.problems)


def test_missing_log_fails(baseline):
    log, db = _copies(baseline, "log_missing")
    log.unlink()
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert any("LVS log missing" in p for p in verdict.problems)


def test_truncated_lvsdb_fails(baseline):
    log, db = _copies(baseline, "lvsdb_cut")
    data = db.read_text()
    db.write_text(data[: len(data) // 2])
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert any("never closed" in p for p in verdict.problems)


def test_missing_lvsdb_fails(baseline):
    log, db = _copies(baseline, "lvsdb_missing")
    db.unlink()
    verdict = judge_lvs_outputs(log, db, CELL, WRAP)
    assert any("LVS database missing" in p for p in verdict.problems)


# ---- reading the reference pin order and the netlist ----------------------------

def test_symbol_pin_order(tmp_path):
    assert read_symbol_pins(SYM) == ["VDD", "VIN", "VOUT", "VSS"]
    numbered = tmp_path / "numbered.sym"
    numbered.write_text(
        "v {xschem version=3.4.5 file_version=1.2}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\n}\n"
        "B 5 0 0 5 5 {name=B dir=in sim_pinnumber=2}\n"
        "T {B 5 0 0 1 1 {name=FAKE}} 0 0 0 0 0.2 0.2 {}\n"
        "B 5 0 10 5 15 {name=A dir=in\nsim_pinnumber=1}\n")
    assert read_symbol_pins(numbered) == ["A", "B"]
    nopins = tmp_path / "nopins.sym"
    nopins.write_text("v {xschem version=3.4.5 file_version=1.2}\nL 4 0 0 10 10 {}\n")
    with pytest.raises(SignoffInputError, match="no pin boxes"):
        read_symbol_pins(nopins)


def test_netlist_reader_flags_black_box_and_expression(tmp_path):
    empty = tmp_path / "empty_sub.cdl"
    empty.write_text(".subckt top A B\nX1 A B inner\n.ends\n.subckt inner A B\n.ends\n")
    with pytest.raises(SignoffInputError, match=r"empty_sub.cdl:4: .subckt inner is empty"):
        read_netlist(empty)
    undefined = tmp_path / "undefined.cdl"
    undefined.write_text(".subckt top A B\nX1 A B nowhere\n.ends\n")
    with pytest.raises(SignoffInputError, match=r"undefined.cdl:2: X1 names subcircuit nowhere"):
        read_netlist(undefined)
    expr = tmp_path / "expr.cdl"
    expr.write_text(".subckt top A B\nRR1 A B expr_eng( 2 * 3 ) $SUB=B $[rppd] w=0.5u l=2u b=0 m=1\n"
                    ".ends\n")
    with pytest.raises(SignoffInputError, match=r"expr.cdl:2: RR1 carries an expression value"):
        read_netlist(expr)
