"""orvet/signoff/kpex_pruned.py against unpatched KLayout-PEX: the same bytes out.

The sign-off runs kpex through kpex_pruned.py, which replaces kpex 0.6.12's capacitance
distribution (every area clipped against the bisector of every other candidate node, three
times over) by a pruned form computed once. Its claim is that the output does not change.
Held here on two layouts of our own, each through kpex's LVS deck once and then kpex twice
(patched and unpatched) on the same LVS database:

  pextest    tests/cases/pex/pextest_layout.py: one device of each type of the core
  prunetest  tests/cases/pex/prunetest_layout.py: two npn13G2 Nx=8, more than 100 candidate
             nodes on the emitter net, where the pruning leaves most clips out

The CSV must be byte-identical, and so must the full and the reduced SPICE netlists but for
kpex's own "Date:" header line. A deliberate test bug (tests/faults/
kpex_pruned_one_bisector_early.patch, applied to a copy of kpex_pruned.py) that stops the
clipping one node early must make the comparison fail on both layouts. Another kpex version or
source must stop the patched run, naming it.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from orvet.signoff import kpex_pruned as KP
from orvet.signoff import pex as P
from tests import faultlib

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "pex"
LAYOUTS = {"pextest": (CASES / "pextest_layout.py", CASES / "pextest.cdl"),
           "prunetest": (CASES / "prunetest_layout.py", CASES / "prunetest.cdl")}
DATE_LINE = re.compile(r"^\*+\s+Date: .*$", re.MULTILINE)


def kit_env() -> dict:
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set: the kit is needed for this test")
    return dict(os.environ, PDK="ihp-sg13g2", COLUMNS="160")


def draw(script: Path, gds: Path) -> Path:
    env = dict(kit_env(), KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", PEXTEST_GDS=str(gds))
    run = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and gds.is_file(), f"drawing {script.name} failed: {run.stdout}{run.stderr}"
    return gds


def outputs(run_dir: Path, name: str, cell: str) -> dict[str, str]:
    """kpex's three outputs of one run, as text (the netlists without their Date line)."""
    found = {}
    for key, pattern in (("csv", f"*/{cell}_k25d_pex_netlist.csv"), ("spice", f"*/{cell}_k25d_pex_netlist.spice"),
                         ("reduced", f"*/{cell}_k25d_pex_netlist_reduced.spice")):
        files = sorted((run_dir / name).glob(pattern))
        assert len(files) == 1, f"{run_dir / name}: expected one {pattern}, found {files}"
        text = files[0].read_text()
        if key != "csv":
            assert len(DATE_LINE.findall(text)) == 1, f"{files[0]}: expected one Date line in kpex's header"
            text = DATE_LINE.sub("*** Date: (left out)", text)
        found[key] = text
    return found


def differences(patched: dict[str, str], plain: dict[str, str]) -> list[str]:
    """The outputs that are not identical (the comparison every case here makes)."""
    out = []
    for key in ("csv", "spice", "reduced"):
        if patched[key] != plain[key]:
            a, b = patched[key].split("\n"), plain[key].split("\n")
            first = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
            out.append(f"{key}: first difference at line {first + 1}: "
                       f"{a[first] if first < len(a) else '(end)'!r} against {b[first] if first < len(b) else '(end)'!r}")
    return out


def stats_of(run: subprocess.CompletedProcess) -> dict[str, int]:
    return P.patch_record(run.stdout + run.stderr, run.returncode, Path("(test run)"))["stats"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Each layout through kpex's LVS deck once, then kpex patched and unpatched."""
    P.ensure_kpex()
    env = kit_env()
    found = {}
    for cell, (script, schematic) in LAYOUTS.items():
        work = tmp_path_factory.mktemp(cell)
        gds = draw(script, work / f"{cell}.gds")
        deadline = time.monotonic() + 600
        _, lvsdb, _ = P.pex_lvs(gds, cell, schematic, work, deadline, env)
        runs = {}
        for name, entry in (("patched", None), ("plain", [str(P.kpex_exe())])):
            run, raw, reduced = P.run_kpex(lvsdb, cell, work, deadline, env, entry, name)
            assert run.returncode == 0 and raw and reduced, (run.stdout + run.stderr)[-2000:]
            runs[name] = run
        found[cell] = {"work": work, "lvsdb": lvsdb, "runs": runs,
                       "patched": outputs(work, "patched", cell), "plain": outputs(work, "plain", cell)}
    return found


@pytest.mark.parametrize("cell", sorted(LAYOUTS))
def test_patched_kpex_writes_the_same_bytes_as_unpatched_kpex(cases, cell):
    case = cases[cell]
    assert differences(case["patched"], case["plain"]) == []
    # the comparison had something to compare: capacitances and resistors in every output
    assert case["patched"]["csv"].count("\nC") > 10 and case["patched"]["csv"].count("\nR") > 10
    assert re.search(r"^R\S* ", case["patched"]["reduced"], re.MULTILINE)


@pytest.mark.parametrize("cell", sorted(LAYOUTS))
def test_the_patch_ran_and_the_unpatched_run_did_not(cases, cell):
    runs = cases[cell]["runs"]
    assert KP.PATCH_MARK in runs["patched"].stdout
    assert KP.PATCH_MARK not in runs["plain"].stdout + runs["plain"].stderr
    record = P.patch_record(runs["plain"].stdout + runs["plain"].stderr, 0, Path("(plain run)"))
    assert record["ran"] is False


def test_the_pruning_is_exercised_on_prunetest(cases):
    stats = stats_of(cases["prunetest"]["runs"]["patched"])
    # more than 32 candidate nodes for one area, and most of their clips left out
    assert stats["max_candidates"] > 100
    assert 0 < stats["clips"] < stats["clips_unpruned"] / 5
    assert stats_of(cases["pextest"]["runs"]["patched"])["max_candidates"] > 32


def test_a_clipping_stopped_one_bisector_early_is_caught(cases, tmp_path):
    copy = faultlib.apply_fault("kpex_pruned_one_bisector_early.patch", ["orvet/signoff/kpex_pruned.py"], tmp_path)
    entry = [str(P.kpex_python()), str(copy / "orvet/signoff/kpex_pruned.py")]
    for cell, case in cases.items():
        deadline = time.monotonic() + 600
        run, raw, reduced = P.run_kpex(case["lvsdb"], cell, case["work"], deadline, kit_env(), entry, "early")
        assert run.returncode == 0 and raw and reduced, (run.stdout + run.stderr)[-2000:]
        assert KP.PATCH_MARK in run.stdout
        found = differences(outputs(case["work"], "early", cell), case["plain"])
        assert any(d.startswith("csv:") for d in found), f"{cell}: the early stop went unseen"


def test_a_changed_output_is_a_difference(cases):
    # the comparison itself: one digit of one capacitance changed, one line dropped
    plain = cases["pextest"]["plain"]
    line = next(x for x in plain["csv"].split("\n") if x.startswith("C") and x.endswith(";"))
    value = line.split(";")[3]
    changed = dict(plain, csv=plain["csv"].replace(line, line.replace(value, value + "1"), 1))
    assert [d.split(":")[0] for d in differences(changed, plain)] == ["csv"]
    dropped = dict(plain, spice="\n".join(x for x in plain["spice"].split("\n") if not x.startswith("R")))
    assert [d.split(":")[0] for d in differences(dropped, plain)] == ["spice"]


# ---- another kpex version or source stops the patched run -----------------------------------

def test_another_kpex_version_is_refused_by_name(tmp_path):
    problems = KP.not_patchable(tmp_path, "0.6.13")
    assert any("klayout-pex 0.6.13 is installed" in p and KP.PATCHED_FOR in p for p in problems)
    # the two modules it changes are missing in an empty folder: each named
    for relative in KP.SOURCE_SHA256:
        assert any(str(tmp_path / relative) in p for p in problems)


def test_a_changed_kpex_source_is_refused_by_name(tmp_path):
    package = tmp_path / "klayout_pex"
    real = P.kpex_deck_dir().parents[3]       # .../site-packages/klayout_pex
    for relative in KP.SOURCE_SHA256:
        (package / relative).parent.mkdir(parents=True, exist_ok=True)
        (package / relative).write_bytes((real / relative).read_bytes())
    assert KP.not_patchable(package, KP.PATCHED_FOR) == []
    target = package / "rcx25/capacitance_distributor.py"
    target.write_text(target.read_text() + "\n# one more line\n")
    problems = KP.not_patchable(package, KP.PATCHED_FOR)
    assert len(problems) == 1 and str(target) in problems[0] and "sha256" in problems[0]


def test_the_entry_stops_on_another_version_and_the_sign_off_names_it(tmp_path):
    # the entry itself, in the kpex venv, with the package's version string changed in memory
    code = ("import sys; sys.path.insert(0, sys.argv[1]); import klayout_pex.version as v; "
            "v.__version__ = '0.6.13'; import kpex_pruned; sys.exit(kpex_pruned.main(['extract', '--help']))")
    run = subprocess.run([str(P.kpex_python()), "-c", code, str(P.KPEX_PRUNED.parent)], capture_output=True,
                         text=True, timeout=300, env=kit_env())
    assert run.returncode == KP.EXIT_NOT_PATCHABLE, run.stdout + run.stderr
    assert "klayout-pex 0.6.13 is installed" in run.stderr and KP.PATCH_MARK not in run.stdout
    with pytest.raises(P.PexError, match="0.6.13"):
        P.patch_record(run.stdout + run.stderr, run.returncode, tmp_path / "kpex_extract.log")


def test_a_patched_run_without_its_statistics_line_is_an_error(tmp_path):
    with pytest.raises(P.PexError, match="no statistics line"):
        P.patch_record(KP.PATCH_MARK + "\nkpex output\n", 0, tmp_path / "log")
    with pytest.raises(P.PexError, match="unreadable patch statistics"):
        P.patch_record(f"{KP.PATCH_MARK}\n{KP.STATS_PREFIX} cells=12 max_candidates=x\n", 0, tmp_path / "log")


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-v"]))
