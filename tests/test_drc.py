"""DRC gate (orvet.signoff.drc) on the sign-off test cell and the antenna test cell.

One baseline DRC run is shared by the module; the planted spacing fault is a
second run. Damaged results databases and logs are judged from copies of the
baseline run folder, without running the deck again.

The antenna rules are proved on their own cell (tests/cases/signoff/antenna_cell.py):
its committed form holds a Metal5 plate on a gate-only net one 5 nm step inside
the kit's Ant.b limit, and the same past-the-limit plate on a net with a
diffusion; it must pass. The planted copy (tests/faults/drc_antenna_past_limit.patch)
is one step past on the gate-only net and must fail naming Ant.b. The same
planted copy checked by the kit script without --antenna gives zero items, and
the gate must still fail it, because the antenna deck's results are absent.
"""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

import xml.etree.ElementTree as ET

from orvet.signoff.drc import (
    DRC_REL,
    KIT,
    RUNNER_LOG,
    antenna_deck_facts,
    build_layout,
    judge_drc_run,
    kit_environment,
    run_drc,
    run_kit_tool,
)
from tests.faultlib import patched_folder

REPO = Path(__file__).resolve().parents[1]
CASE = REPO / "tests/cases/signoff"
FAULTS = REPO / "tests/faults"
RUNS = REPO / "build/signoff/test_runs/drc"
CELL = "signoff_cell"
ANT_CELL = "antenna_cell"
# what the kit's antenna deck writes (rule_decks/antenna.drc): Ant.a and Ant.c, Ant.b and
# Ant.e on each of 7 metals, Ant.d and Ant.f on each of 6 via levels, Ant.g, Ant.h, Ant.i
N_ANTENNA_RULES = 2 + 2 * 7 + 2 * 6 + 3


@pytest.fixture(scope="module")
def baseline(signoff_cell_gds):
    result = run_drc(signoff_cell_gds, CELL, RUNS / "baseline/drc")
    print(f"baseline DRC wall time {result.wall_s:.1f} s")
    return result


def test_baseline_passes_full_deck(baseline):
    assert baseline.passed, baseline.report.read_text()
    assert baseline.counts == {}
    assert baseline.n_items == 0
    # the decks ran: the main deck's M1.b, the maximal deck's and the antenna deck's rules
    # are listed
    assert baseline.n_categories > 500
    assert baseline.n_antenna_categories == N_ANTENNA_RULES
    text = baseline.report.read_text()
    assert "DRC sign-off: PASS" in text
    assert "density and fill" in text
    assert "main + antenna + maximal" in text
    assert f"({N_ANTENNA_RULES} antenna)" in text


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


# ---- antenna rules ----------------------------------------------------------------


def test_antenna_deck_names_read_from_the_kit():
    _, pdk_root, _ = kit_environment()
    names, last = antenna_deck_facts(pdk_root)
    assert len(names) == N_ANTENNA_RULES
    assert {"Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i", "Ant.b_Metal5", "Ant.b_TopMetal2",
            "Ant.e_Metal1", "Ant.d_Via1", "Ant.f_TopVia2"} <= names
    assert last == "Executing rule Ant.i"


def _kit_rule(name: str) -> float:
    _, pdk_root, _ = kit_environment()
    rules = (pdk_root / KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/"
             "sg13g2_tech_mod.json").read_text()
    return float(re.search(rf'"{name}":\s*([0-9.]+),', rules).group(1))


def _constant(script: str, name: str) -> float:
    return float(re.search(rf"^{name} = ([0-9.]+)", script, re.M).group(1))


# Metal1 pad 0.50 x 0.75 plus three 0.40 x 0.40 pads (Metal2..Metal4) on net A
ANT_WIRING_AREA = 0.50 * 0.75 + 3 * 0.40 * 0.40


def test_antenna_plate_sits_one_step_inside_the_limit():
    # The passing side of the Ant.b limit: net A's ratio is below the kit's Ant_b by less
    # than one 5 nm step of the plate height; the fault patch adds that step.
    script = (CASE / "antenna_cell.py").read_text()
    limit = _kit_rule("Ant_b")
    assert limit == 200.0
    gate = _constant(script, "GATE_W") * _constant(script, "GATE_L")
    w, h = _constant(script, "PLATE_W"), _constant(script, "PLATE_A_H")
    inside = (ANT_WIRING_AREA + w * h) / gate
    past = (ANT_WIRING_AREA + w * (h + 0.005)) / gate
    assert limit - w * 0.005 / gate < inside < limit <= past
    patch = (FAULTS / "drc_antenna_past_limit.patch").read_text()
    assert re.search(r"^\+PLATE_A_H = 19\.915 ", patch, re.M)


@pytest.fixture(scope="module")
def antenna_cell_gds():
    return build_layout(CASE / "antenna_cell.py", RUNS / "antenna/antenna_cell.gds")


@pytest.fixture(scope="module")
def antenna_past_gds():
    case = patched_folder("drc_antenna_past_limit.patch", "tests/cases/signoff",
                          RUNS / "antenna_past/src")
    return build_layout(case / "antenna_cell.py", RUNS / "antenna_past/antenna_cell.gds")


def _item_values(lyrdb: Path, rule: str) -> list[dict[str, str]]:
    """The values of each item of one rule: {"polygon": ..., "<property>": ...}."""
    out = []
    for item in ET.parse(lyrdb).getroot().find("items").findall("item"):
        if item.findtext("category", "").strip().strip("'") != rule:
            continue
        vals = {}
        for value in item.iter("value"):
            m = re.match(r"\[#(\w+)\] float: (\S+)$", value.text or "")
            if m:
                vals[m.group(1)] = m.group(2)
            elif (value.text or "").startswith("polygon: "):
                vals["polygon"] = value.text[len("polygon: "):]
        out.append(vals)
    return out


def test_antenna_cell_inside_limit_and_diode_net_pass(antenna_cell_gds):
    result = run_drc(antenna_cell_gds, ANT_CELL, RUNS / "antenna/drc")
    print(f"antenna cell DRC wall time {result.wall_s:.1f} s")
    assert result.passed, result.report.read_text()
    assert result.n_items == 0
    assert result.n_antenna_categories == N_ANTENNA_RULES


def test_antenna_plate_past_limit_fails_naming_ant_b(antenna_past_gds):
    result = run_drc(antenna_past_gds, ANT_CELL, RUNS / "antenna_past/drc")
    print(f"antenna fault DRC wall time {result.wall_s:.1f} s")
    assert not result.passed
    # Ant.b is cumulative: the Metal5 sum is carried to TopMetal1 and TopMetal2, which the
    # net does not use, so the one net gives one item in each of the three
    assert result.counts == {"Ant.b_Metal5": 1, "Ant.b_TopMetal1": 1, "Ant.b_TopMetal2": 1}
    text = result.report.read_text()
    assert "DRC sign-off: FAIL" in text
    assert "Ant.b_Metal5: 1" in text
    # The item is net A's gate (the left nmos, gate poly x 0.34..1.34 over the active
    # y 0..1), without a diode, at the ratio the patch sets: (0.855 + 10 * 19.915) / 1.
    (item,) = _item_values(result.lyrdb, "Ant.b_Metal5")
    assert item["polygon"] == "(0.34,0;0.34,1;1.34,1;1.34,0)", item
    assert float(item["has_diode"]) == 0
    assert abs(float(item["sum_m1_m5"]) - (ANT_WIRING_AREA + 10.0 * 19.915)) < 1e-6, item


def test_run_without_antenna_deck_fails(antenna_past_gds):
    # The kit script without --antenna on the planted copy: zero items in its database
    # (the false pass this gate exists to prevent), and the gate must fail it.
    run_dir = RUNS / "antenna_past_no_antenna"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    env, pdk_root, py = kit_environment()
    cmd = [py, str(pdk_root / KIT / DRC_REL / "run_drc.py"), f"--path={antenna_past_gds}",
           f"--topcell={ANT_CELL}", f"--run_dir={run_dir}", "--run_mode=deep", "--no_density",
           "--mp=1"]
    run = run_kit_tool(cmd, run_dir, env, run_dir / RUNNER_LOG, 600)
    assert run.returncode == 0 and not run.timed_out  # the kit script itself saw no violation
    db, reasons = judge_drc_run(run_dir, antenna_past_gds, ANT_CELL, pdk_root)
    assert db is not None and db.n_items == 0
    assert any("the antenna deck did not run" in r for r in reasons), reasons
    assert any("Completed running Antenna checks." in r for r in reasons), reasons
    assert any(f"{N_ANTENNA_RULES} rules of the antenna deck absent" in r for r in reasons), reasons


def test_antenna_log_without_last_rule_fails(baseline):
    run_dir = _copy_run(baseline, "antenna_unfinished")
    log = run_dir / f"{CELL}_{CELL}_antenna.log"
    lines = log.read_text().splitlines()
    cut = [ln for ln in lines if "Executing rule Ant.i" not in ln]
    assert len(cut) == len(lines) - 1
    log.write_text("\n".join(cut) + "\n")
    _, reasons = _judge(baseline, run_dir)
    assert reasons == [f"{log}: no 'Executing rule Ant.i' line, the antenna deck did not "
                       "reach its last rule"]


def test_antenna_log_missing_fails(baseline):
    run_dir = _copy_run(baseline, "antenna_no_log")
    (run_dir / f"{CELL}_{CELL}_antenna.log").unlink()
    _, reasons = _judge(baseline, run_dir)
    assert len(reasons) == 1 and "the antenna deck did not run" in reasons[0], reasons


def test_runner_output_without_antenna_completion_fails(baseline):
    run_dir = _copy_run(baseline, "antenna_runner_unfinished")
    out = run_dir / RUNNER_LOG
    lines = out.read_text().splitlines()
    cut = [ln for ln in lines if "Completed running Antenna checks." not in ln]
    assert len(cut) == len(lines) - 1
    out.write_text("\n".join(cut) + "\n")
    _, reasons = _judge(baseline, run_dir)
    assert len(reasons) == 1 and "no 'Completed running Antenna checks.' line" in reasons[0], \
        reasons


def test_lyrdb_without_antenna_categories_fails(baseline):
    run_dir = _copy_run(baseline, "antenna_no_categories")
    path = run_dir / baseline.lyrdb.name
    tree = ET.parse(path)
    cats = tree.getroot().find("categories")
    ant = [c for c in cats.findall("category") if c.findtext("name", "").startswith("Ant.")]
    assert len(ant) == N_ANTENNA_RULES
    for c in ant:
        cats.remove(c)
    tree.write(path, encoding="utf-8", xml_declaration=True)
    db, reasons = _judge(baseline, run_dir)
    assert db is not None
    assert len(reasons) == 1, reasons
    assert f"{N_ANTENNA_RULES} rules of the antenna deck absent" in reasons[0]


def test_lyrdb_missing_one_antenna_category_fails(baseline):
    # one rule of the antenna deck absent while every other category is there
    run_dir = _copy_run(baseline, "antenna_one_category")
    path = run_dir / baseline.lyrdb.name
    tree = ET.parse(path)
    cats = tree.getroot().find("categories")
    (one,) = [c for c in cats.findall("category") if c.findtext("name") == "Ant.b_Metal5"]
    cats.remove(one)
    tree.write(path, encoding="utf-8", xml_declaration=True)
    _, reasons = _judge(baseline, run_dir)
    assert len(reasons) == 1, reasons
    assert "1 rules of the antenna deck absent (e.g. Ant.b_Metal5)" in reasons[0]


def _fake_kit(tmp_path: Path, antenna_text: str | None) -> Path:
    """A PDK root holding the kit's maximal deck and the given antenna deck text."""
    _, pdk_root, _ = kit_environment()
    decks = tmp_path / "pdk" / KIT / DRC_REL / "rule_decks"
    decks.mkdir(parents=True)
    shutil.copy(pdk_root / KIT / DRC_REL / "rule_decks/sg13g2_maximal.drc", decks)
    if antenna_text is not None:
        (decks / "antenna.drc").write_text(antenna_text)
    return tmp_path / "pdk"


def test_missing_antenna_deck_fails(baseline, tmp_path):
    db, reasons = judge_drc_run(baseline.run_dir, baseline.gds, CELL, _fake_kit(tmp_path, None))
    assert db is not None
    assert len(reasons) == 1, reasons
    assert reasons[0].startswith("antenna rules cannot be checked: ")
    assert "antenna.drc: antenna deck unreadable" in reasons[0]


def test_antenna_deck_in_an_unknown_form_fails_naming_the_line(baseline, tmp_path):
    # a rule name built from a variable the deck gives no values for
    text = ("logger.info('Executing rule Ant.a')\n"
            "x.output('Ant.a', 'a')\n"
            "y.output(\"Ant.z_#{lvl}\", 'z')\n")
    _, reasons = judge_drc_run(baseline.run_dir, baseline.gds, CELL, _fake_kit(tmp_path, text))
    assert len(reasons) == 1, reasons
    assert re.search(r"antenna\.drc:3: rule name 'Ant\.z_#\{lvl\}': no values of lvl",
                     reasons[0]), reasons
