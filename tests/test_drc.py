"""DRC gate (orvet.signoff.drc) on the sign-off test cell.

One baseline DRC run is shared by the module; the planted spacing fault is a
second run. Damaged results databases and logs are judged from copies of the
baseline run folder, without running the deck again.
"""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from orvet.signoff.drc import build_layout, judge_drc_run, kit_environment, run_drc
from tests.faultlib import patched_folder

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests/cases/signoff"
FAULTS = REPO / "tests/faults"
RUNS = REPO / "build/signoff/test_runs/drc"
CELL = "signoff_cell"


@pytest.fixture(scope="module")
def baseline(signoff_cell_gds):
    result = run_drc(signoff_cell_gds, CELL, RUNS / "baseline/drc")
    print(f"baseline DRC wall time {result.wall_s:.1f} s")
    return result


def test_baseline_passes_full_deck(baseline):
    assert baseline.passed, baseline.report.read_text()
    assert baseline.counts == {}
    assert baseline.n_items == 0
    # both decks ran: the main deck's M1.b and the maximal deck's rules are listed
    assert baseline.n_categories > 500
    text = baseline.report.read_text()
    assert "DRC sign-off: PASS" in text
    assert "density and fill" in text


def test_baseline_probe_sits_at_the_rule_minimum():
    # The passing side of the spacing limit: the baseline probe gap equals M1.b.
    script = (CASE / "signoff_cell.py").read_text()
    assert re.search(r"^M1_PROBE_GAP = 0\.180$", script, re.M)
    _, pdk_root, _ = kit_environment()
    rules = (pdk_root / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/"
             "sg13g2_tech_mod.json").read_text()
    assert re.search(r'"M1_b":\s*0\.18,', rules)


def test_spacing_cut_fails_and_names_the_rule(baseline):
    case = patched_folder("drc_m1_spacing.patch", "tests/cases/signoff", RUNS / "m1_spacing/src")
    gds = build_layout(case / "signoff_cell.py", RUNS / "m1_spacing/signoff_cell.gds")
    result = run_drc(gds, CELL, RUNS / "m1_spacing/drc")
    print(f"spacing fault DRC wall time {result.wall_s:.1f} s")
    assert not result.passed
    assert result.counts == {"M1.b": 1}  # the one planted item, nothing else
    text = result.report.read_text()
    assert "DRC sign-off: FAIL" in text
    assert "M1.b: 1" in text


def _copy_run(baseline, name: str) -> Path:
    dest = RUNS / name
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(baseline.run_dir, dest)
    return dest


def _judge(baseline, run_dir: Path):
    _, pdk_root, _ = kit_environment()
    return judge_drc_run(run_dir, baseline.gds, CELL, pdk_root)


def test_copied_baseline_judges_clean(baseline):
    # the judge on an undamaged copy: the damaged copies below differ only by the damage
    db, reasons = _judge(baseline, _copy_run(baseline, "copy_clean"))
    assert db is not None and reasons == []


def test_missing_lyrdb_fails(baseline):
    run_dir = _copy_run(baseline, "no_lyrdb")
    baseline_db = run_dir / baseline.lyrdb.name
    baseline_db.unlink()
    db, reasons = _judge(baseline, run_dir)
    assert db is None
    assert any("results database missing" in r for r in reasons)


def test_truncated_lyrdb_fails(baseline):
    run_dir = _copy_run(baseline, "cut_lyrdb")
    path = run_dir / baseline.lyrdb.name
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    db, reasons = _judge(baseline, run_dir)
    assert db is None
    assert any("not valid XML" in r for r in reasons)


def test_lyrdb_without_category_list_fails(baseline):
    run_dir = _copy_run(baseline, "no_categories")
    path = run_dir / baseline.lyrdb.name
    text = path.read_text()
    cut = re.sub(r"<categories>.*</categories>\s*(?=<cells>)", "", text, count=1, flags=re.S)
    assert cut != text
    path.write_text(cut)
    db, reasons = _judge(baseline, run_dir)
    assert db is None
    assert any("no <categories> list" in r for r in reasons)


def test_unfinished_deck_log_fails(baseline):
    run_dir = _copy_run(baseline, "main_unfinished")
    log = run_dir / f"{CELL}_{CELL}_main.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(ln for ln in lines if "completed in" not in ln) + "\n")
    _, reasons = _judge(baseline, run_dir)
    assert any("did not finish" in r for r in reasons)


def test_timeout_fails(signoff_cell_gds):
    result = run_drc(signoff_cell_gds, CELL, RUNS / "timeout", timeout_s=1)
    assert not result.passed
    assert any("timed out after 1 s" in r for r in result.reasons)


def test_crash_on_unreadable_layout_fails():
    bad = RUNS / "garbage/garbage.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_bytes(b"this is not a GDS stream\n" * 40)
    result = run_drc(bad, CELL, RUNS / "garbage/drc", timeout_s=120)
    assert not result.passed
    assert result.reasons


def test_missing_layout_fails():
    result = run_drc(RUNS / "nowhere/none.gds", CELL, RUNS / "missing_gds")
    assert not result.passed
    assert any("layout missing" in r for r in result.reasons)
