"""A CACE datasheet written in CACE's own conventions, run unmodified on both paths,
judged and reported from its own limits.

The block is tests/cases/foreign/rref_mirror (an NMOS 1:2 mirror with an rppd
reference; see its README): templates under CACE's default cace/templates, no
Orvet section, a unit of degrees, limits scaled by their units (uA, mV, kohm),
and one parameter of a tool Orvet does not run (klayout_drc).  Each test runs a
copy outside any git checkout, so the commit is recorded as unknown.  Copies
with one limit moved just past the measured extreme (each side) must fail on
both Orvet's verdict and CACE's, and the copies just inside must pass.
"""

from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from orvet import cli
from orvet import judge as J
from orvet.provenance import NOT_GIT

CASE = Path(__file__).parent / "cases" / "foreign" / "rref_mirror"


def _copy(tmp: Path, edit=None) -> Path:
    dest = tmp / "rref_mirror"
    shutil.copytree(CASE, dest, ignore=shutil.ignore_patterns("runs", "netlist"))
    ds = dest / "cace" / "rref_mirror.yaml"
    if edit is not None:
        ds.write_text(edit(ds.read_text()))
    return ds


def _run(ds: Path, path: str, capsys) -> tuple[int, dict | None, Path]:
    out = ds.parent.parent / f"results_{path}.json"
    rc = cli.main(["run", str(ds), "--path", path, "--jobs", "2",
                   "--run-dir", str(ds.parent.parent / f"run_{path}"), "--out", str(out)])
    err = capsys.readouterr().err
    assert rc == 0, err
    return rc, json.loads(out.read_text()), out


@pytest.fixture(scope="module")
def both_paths(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("foreign")
    assert not (tmp / ".git").exists()
    ds = _copy(tmp)
    out = {}
    for path in ("cace", "ngspice"):
        res_file = tmp / f"results_{path}.json"
        rc = cli.main(["run", str(ds), "--path", path, "--jobs", "2",
                       "--run-dir", str(tmp / f"run_{path}"), "--out", str(res_file)])
        assert rc == 0
        out[path] = (json.loads(res_file.read_text()), res_file)
    return out


@pytest.mark.parametrize("path", ["cace", "ngspice"])
def test_runs_unmodified_on_both_paths(both_paths, path):
    res, _ = both_paths[path]
    assert res["path"] == path and res["status"] == "ok"
    assert res["commit"] == NOT_GIT
    assert res["block"] is None and res["cell"] == "rref_mirror"
    assert res["parameters"] == {}          # no Orvet section: no specification row
    figs = {(f["parameter"], f["result"]): f for f in res["figures"]}
    assert set(figs) == {("iout", "iout"), ("vbias", "vbias"), ("rout", "rout"),
                         ("klayout_drc", None)}
    assert figs[("klayout_drc", None)]["not_run"] == "not run by Orvet (klayout_drc)"
    # units as CACE writes them: the degrees condition as numbers, limits scaled to SI
    temps = {s["conditions"]["temperature"] for s in figs[("iout", "iout")]["samples"]}
    assert temps == {-40, 27, 125}
    iout_max = next(e for e in figs[("iout", "iout")]["limits"] if e["entry"] == "maximum")
    assert iout_max["si"] == pytest.approx(145e-6)
    vb_min = next(e for e in figs[("vbias", "vbias")]["limits"] if e["entry"] == "minimum")
    assert vb_min["si"] == pytest.approx(0.520) and vb_min["unit"] == "mV"
    rout_min = figs[("rout", "rout")]["limits"][0]
    assert rout_min["si"] == pytest.approx(30e3)
    assert len(figs[("iout", "iout")]["samples"]) == 9
    assert len(figs[("vbias", "vbias")]["samples"]) == 15
    assert len(figs[("rout", "rout")]["samples"]) == 9


def test_both_paths_give_the_same_figures(both_paths):
    a, b = both_paths["cace"][0], both_paths["ngspice"][0]
    assert a["figures"] == b["figures"]
    assert [c["status"] for c in a["cace_summary"]] == ["Pass", "Pass", "Pass", "Skip"]
    assert b["cace_summary"] is None


@pytest.mark.parametrize("path", ["cace", "ngspice"])
def test_judged_from_its_own_limits(both_paths, path, capsys):
    _, f = both_paths[path]
    rc = cli.main(["judge", "--results", str(f)])
    out, err = capsys.readouterr()
    assert rc == 0, err
    assert "iout.iout" in out and "not run by Orvet (klayout_drc)" in out
    assert "UNMET LIST (0 items)" in out
    j = J.judge(J.load_all([f]))
    assert [v.status for v in j.figures] == ["pass", "pass", "pass", "not run"]
    if path == "cace":
        assert all(v.agrees for v in j.figures)


@pytest.mark.parametrize("path", ["cace", "ngspice"])
def test_reported_from_its_own_limits(both_paths, tmp_path, capsys, path):
    files = [str(both_paths[path][1])]
    md = tmp_path / "rref_mirror_datasheet.md"
    rc = cli.main(["report", "--results", *files, "--out", str(md)])
    assert rc == 0, capsys.readouterr().err
    text = md.read_text()
    assert NOT_GIT in text
    cace = "Skip" if path == "cace" else "not run"
    assert ("| schematic | klayout_drc | - | klayout_drc | - | - | not run by Orvet (klayout_drc) "
            f"| {cace} |") in text
    assert ("| schematic | iout | iout | ngspice | minimum 80 uA; typical any (no fail); maximum "
            "145 uA | minimum 95.5705 uA; typical 109.625 uA; maximum 124.43 uA | pass | "
            + ("Pass |" if path == "cace" else "not run (plain ngspice path) |")) in text
    assert "| schematic | iout | iout | ngspice | minimum 80 uA; typical any (no fail); maximum 145 uA |" in text
    assert "## Figures against the specification" not in text   # no specification rows
    assert not (tmp_path / "rref_mirror_tc.png").exists()


def test_report_of_results_outside_a_block_needs_out(both_paths, capsys):
    rc = cli.main(["report", "--results", str(both_paths["cace"][1])])
    assert rc == 1 and "--out is needed" in capsys.readouterr().err


# The measured extremes (both paths above): iout 95.571 .. 124.430 uA.  A limit moved
# just past an extreme fails; just inside passes; on Orvet's verdict and CACE's alike.
EDGES = [
    ("maximum:\n          value: 145", "maximum:\n          value: 124.4", "fail"),
    ("maximum:\n          value: 145", "maximum:\n          value: 124.5", "pass"),
    ("minimum:\n          value: 80", "minimum:\n          value: 95.6", "fail"),
    ("minimum:\n          value: 80", "minimum:\n          value: 95.5", "pass"),
]


@pytest.mark.parametrize("old,new,status", EDGES,
                         ids=["max-just-past", "max-just-inside", "min-just-past",
                              "min-just-inside"])
def test_limit_edges_on_orvet_and_cace(tmp_path, capsys, old, new, status):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    ds = _copy(tmp_path, edit)
    _, res, f = _run(ds, "cace", capsys)
    j = J.judge(J.load_all([f]))
    iout = next(v for v in j.figures if v.figure.parameter == "iout")
    assert iout.status == status, iout.reason
    assert iout.cace == {"fail": "Fail", "pass": "Pass"}[status]
    assert not any("CACE says" in x for x in j.failures)
    rc = cli.main(["judge", "--results", str(f)])
    capsys.readouterr()
    assert rc == (1 if status == "fail" else 0)


def test_limit_written_with_its_unit_names_file_and_line(tmp_path, capsys):
    ds = _copy(tmp_path, lambda t: t.replace("maximum:\n          value: 145",
                                             "maximum:\n          value: 145uA", 1))
    rc = cli.main(["run", str(ds), "--path", "ngspice", "--run-dir", str(tmp_path / "r"),
                   "--out", str(tmp_path / "r.json")])
    err = capsys.readouterr().err
    assert rc == 1 and f"{ds}:" in err and "'145uA' is not a number" in err
    assert len(err.strip().splitlines()) == 1
