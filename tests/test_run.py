"""orvet.run: both run paths on a small test cell, which path ran, and every
way a run can fail (bad bench output, missing tool, time-out, CACE missing).

The cell is tests/cases/run/divider_core (an rppd resistor over a diode-
connected nmos); each run is a 20 us transient.  CACE always runs in a
subprocess: it changes the working folder and environment of its caller.
"""

from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from orvet import run as R
from orvet.datasheet import load_datasheet
from orvet.netlist import (BenchError, check_bench_netlist, stage_extracted, substitute)
from orvet.stats import box_tc

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "run"
GOOD = CASES / "divider.yaml"
TOP_KEYS = {"format", "status", "block", "block_dir", "cell", "datasheet", "view", "path",
            "path_reason", "command", "commit", "date", "inputs", "cace_summary", "figures",
            "parameters", "form", "runs"}


def _failed_marker(path: Path) -> dict:
    """A failed run leaves a marker at its results path, never figures, and the judge
    refuses it naming the file."""
    from orvet import judge as J
    d = json.loads(path.read_text())
    assert d["status"] == "failed" and d["error"] and "parameters" not in d
    with pytest.raises(J.ResultsError, match=rf"{path.name}.*did not finish"):
        J.load_results(path)
    return d


def _run(tmp, ds=GOOD, **kw):
    kw.setdefault("jobs", 2)
    kw.setdefault("timeout_s", 300)
    return R.run_datasheet(ds, run_dir=tmp, **kw)


@pytest.fixture(scope="module")
def ngspice_results(tmp_path_factory):
    d = tmp_path_factory.mktemp("ng")
    res = _run(d, path="ngspice")
    return res, d


def _no_process_under(folder: Path) -> list[str]:
    """Processes whose working folder lies under ``folder`` (none must survive)."""
    left = []
    for pid in filter(str.isdigit, os.listdir("/proc")):
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
        except OSError:
            continue
        if cwd.startswith(str(folder)):
            left.append(f"{pid} {cwd}")
    return left


def _bin_without(tmp: Path, missing: str) -> str:
    """A PATH holding only the programs a run needs, minus ``missing``."""
    b = tmp / "bin"
    b.mkdir()
    for tool in ("xschem", "ngspice", "git", "sh"):
        if tool != missing:
            os.symlink(shutil.which(tool), b / tool)
    return str(b)


# ---------------------------------------------------------------- the ngspice path

def test_ngspice_path_results_schema(ngspice_results):
    res, d = ngspice_results
    assert set(res) == TOP_KEYS
    assert res["cell"] == "divider_core" and res["block"] is None and res["view"] == "schematic"
    assert res["status"] == "ok" and res["cace_summary"] is None   # CACE did not run
    assert {Path(i["path"]).name for i in res["inputs"]} == {
        "divider.yaml", "divider_core.sch", "divider_core.sym", "tb_divider_tran.sch"}
    assert res["path"] == "ngspice" and "requested" in res["path_reason"]
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=REPO, capture_output=True,
                          text=True).stdout.strip()
    assert res["commit"] in (head, head + "-dirty")
    assert res["command"].startswith("orvet run tests/cases/run/divider.yaml --view schematic --path ngspice")
    assert json.loads((d / "results_schematic.json").read_text()) == res
    p = res["parameters"]
    assert set(p) == {"vref", "tc", "idd"}
    assert (p["vref"]["row"], p["vref"]["unit"]) == ("R1", "V")
    assert (p["tc"]["row"], p["tc"]["unit"]) == ("R2", "ppm/C")
    assert (p["idd"]["row"], p["idd"]["unit"]) == ("R3", "uA")
    assert [s["conditions"] for s in p["vref"]["samples"]] == [
        {"vdd": 1.2, "corner": "mos_tt", "temperature": 27}]
    assert len(p["tc"]["samples"]) == 2 and len(p["idd"]["samples"]) == 6


def test_ngspice_path_figures(ngspice_results):
    p = ngspice_results[0]["parameters"]
    vref = p["vref"]["samples"][0]["value"]
    assert 0.70 < vref < 0.82  # a diode-connected 1u/1u nmos at about 45 uA
    for s in p["idd"]["samples"]:
        assert 30 < s["value"] < 60  # uA: (1.2 V - VREF) over about 10.4 kohm
    for s in p["tc"]["samples"]:
        temps = [t for t, _ in s["vref_vs_temp"]]
        assert temps == [-40, 27, 125]
        vs = [v for _, v in s["vref_vs_temp"]]
        by_hand = (max(vs) - min(vs)) / (vs[1] * 165) * 1e6
        assert s["value"] == pytest.approx(by_hand, rel=1e-12)
        assert s["value"] > 100  # the nmos VGS moves by tens of mV over 165 C
    tt = next(s for s in p["tc"]["samples"] if s["conditions"]["corner"] == "mos_tt")
    assert tt["vref_vs_temp"][1][1] == vref  # the tc run at tt/27 C is the vref run's twin


# ---------------------------------------------------------------- CACE and the path logic

def test_auto_runs_cace_with_the_same_figures(ngspice_results, tmp_path):
    res = _run(tmp_path, path="auto")
    assert res["path"] == "cace", res["path_reason"]
    assert res["parameters"] == ngspice_results[0]["parameters"]
    assert res["figures"] == ngspice_results[0]["figures"]
    # CACE's own verdict, read from its summary, for every spec result of the datasheet
    assert [(c["parameter"], c["result"], c["status"]) for c in res["cace_summary"]] == [
        ("vout", "vref", "Pass"), ("tc", "vref", "Pass"), ("tc", "idd", "Pass")]
    # CACE's exit code was read and its raw result files were used.
    log = (tmp_path / "schematic" / "run.log").read_text()
    assert "cace exit 0" in log
    assert list((tmp_path / "schematic" / "cace" / "runs").glob("RUN_*/parameters/tc/run_5/*_5.data"))


def _hide_cace(tmp_path, monkeypatch):
    shadow = tmp_path / "shadow" / "cace"
    shadow.mkdir(parents=True)
    (shadow / "__init__.py").write_text('raise ImportError("cace hidden by the test")\n')
    monkeypatch.setenv("PYTHONPATH", str(shadow.parent))


def test_cace_missing_falls_back_to_ngspice(ngspice_results, tmp_path, monkeypatch):
    _hide_cace(tmp_path, monkeypatch)
    res = _run(tmp_path / "run", path="auto")
    assert res["path"] == "ngspice"
    assert "CACE not importable" in res["path_reason"] and "hidden by the test" in res["path_reason"]
    assert res["parameters"] == ngspice_results[0]["parameters"]
    saved = json.loads((tmp_path / "run" / "results_schematic.json").read_text())
    assert saved["path"] == "ngspice"


def test_cace_missing_fails_when_cace_is_required(tmp_path, monkeypatch):
    _hide_cace(tmp_path, monkeypatch)
    with pytest.raises(R.RunError, match="CACE not importable"):
        _run(tmp_path / "run", path="cace")
    _failed_marker(tmp_path / "run" / "results_schematic.json")


# ---------------------------------------------------------------- failures

def _every_sample_failed(res: dict, why: str) -> None:
    """A run whose bench wrote no usable data: its results exist, every figure of the
    datasheet has no value, and the judge holds every one as a failure, never a pass."""
    from orvet import judge as J
    assert res["status"] == "ok"
    for f in res["figures"]:
        assert f["samples"] and all(s["value"] is None for s in f["samples"]), f["result"]
    for pname, st in res["runs"].items():
        assert st["runs"] and len(st["failed"]) == st["runs"], pname
        assert all(why in x["failure"] for x in st["failed"]), st["failed"][0]
    j = J.judge([J.validate_results(res, "mem.json", check_inputs=False)])
    assert not j.ok
    assert all(v.status == "undecided" for v in j.figures), [v.status for v in j.figures]


def test_bench_without_data_gives_failed_samples(tmp_path):
    res = _run(tmp_path, CASES / "divider_nodata.yaml", path="ngspice")
    _every_sample_failed(res, "no result file (the bench wrote no data)")


def test_bench_without_data_fails_cace(tmp_path):
    with pytest.raises(R.RunError, match="CACE exited 1"):
        _run(tmp_path, CASES / "divider_nodata.yaml", path="cace")
    _failed_marker(tmp_path / "results_schematic.json")


def test_bench_without_data_falls_back_and_fails_its_samples(tmp_path):
    res = _run(tmp_path, CASES / "divider_nodata.yaml", path="auto")
    assert res["path"] == "ngspice" and "CACE path failed: CACE exited 1" in res["path_reason"]
    _every_sample_failed(res, "no result file (the bench wrote no data)")


def test_bench_with_words_for_numbers_gives_failed_samples(tmp_path):
    res = _run(tmp_path, CASES / "divider_garbled.yaml", path="ngspice")
    _every_sample_failed(res, "vref = 'vref' is not a number")


def test_failed_run_removes_stale_results(tmp_path):
    stale = tmp_path / "results_schematic.json"
    stale.write_text('{"stale": true}')
    with pytest.raises(R.RunError):
        _run(tmp_path, CASES / "divider_nodata.yaml", path="cace")
    _failed_marker(stale)


@pytest.mark.parametrize("path,missing", [("ngspice", "ngspice"), ("ngspice", "xschem"),
                                          ("auto", "ngspice"), ("cace", "ngspice")])
def test_missing_tool_is_named(tmp_path, monkeypatch, path, missing):
    monkeypatch.setenv("PATH", _bin_without(tmp_path, missing))
    # The limit is short on purpose: CACE 2.13.0 itself hangs without ngspice.
    with pytest.raises(R.RunError, match=rf"{missing} not found on PATH"):
        _run(tmp_path / "run", path=path, timeout_s=60)
    _failed_marker(tmp_path / "run" / "results_schematic.json")


@pytest.mark.parametrize("path", ["ngspice", "cace", "auto"])
def test_time_out_fails_and_stops_the_tools(tmp_path, path):
    # the limit is on the run (a time-out is a failure, never a pass); what is checked
    # here is what it leaves: a failed marker and no process of the run
    with pytest.raises(R.RunError, match="time-out after 2 s"):
        _run(tmp_path, CASES / "divider_slow.yaml", path=path, timeout_s=2)
    _failed_marker(tmp_path / "results_schematic.json")
    assert _no_process_under(tmp_path) == []


@pytest.mark.parametrize("kw,expect", [
    ({"view": "layout"}, "view 'layout'"),
    ({"path": "spectre"}, "path 'spectre'"),
    ({"jobs": 0}, "jobs must be"),
    ({"timeout_s": 0}, "timeout must be"),
    ({"view": "extracted"}, "needs an extracted netlist"),
    ({"extracted_netlist": CASES / "divider_core_extracted.spice"}, "for the schematic view"),
])
def test_bad_arguments(tmp_path, kw, expect):
    with pytest.raises(R.RunError, match=expect):
        _run(tmp_path, **kw)


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(R.RunError, match="PDK_ROOT is not set"):
        _run(tmp_path, path="ngspice")


# ---------------------------------------------------------------- extracted view

def test_extracted_view_runs_on_ngspice_and_says_why(ngspice_results, tmp_path):
    """Same devices, ports in another order: the figures equal the schematic's,
    which also shows the ports were bound by name."""
    res = _run(tmp_path, view="extracted", extracted_netlist=CASES / "divider_core_extracted.spice")
    assert res["view"] == "extracted" and res["path"] == "ngspice"
    assert "CACE 2.13.0 takes no supplied extracted netlist" in res["path_reason"]
    assert res["parameters"] == ngspice_results[0]["parameters"]
    assert (tmp_path / "results_extracted.json").is_file()
    assert "reordered" in (tmp_path / "extracted" / "run.log").read_text()


def test_extracted_view_uses_the_extracted_netlist(ngspice_results, tmp_path):
    res = _run(tmp_path, view="extracted", path="ngspice",
               extracted_netlist=CASES / "divider_core_parasitic.spice")
    sch = ngspice_results[0]["parameters"]
    assert res["parameters"]["vref"]["samples"][0]["value"] < sch["vref"]["samples"][0]["value"] - 0.005
    assert res["parameters"]["idd"]["samples"][0]["value"] < sch["idd"]["samples"][0]["value"]


def test_extracted_view_with_other_port_names_fails(tmp_path):
    with pytest.raises(R.RunError, match=r"ports of divider_core are \['VDD', 'VOUT', 'VSS'\]"):
        _run(tmp_path, view="extracted", path="ngspice",
             extracted_netlist=CASES / "divider_core_badports.spice")


def test_extracted_view_on_required_cace_fails(tmp_path):
    with pytest.raises(R.RunError, match="takes no supplied extracted netlist"):
        _run(tmp_path, view="extracted", path="cace",
             extracted_netlist=CASES / "divider_core_extracted.spice")


# ---------------------------------------------------------------- CLI

def test_cli_failure_exit_and_message(tmp_path, capsys):
    rc = R.main([str(CASES / "divider_nodata.yaml"), "--path", "cace", "--run-dir", str(tmp_path)])
    assert rc == 1
    assert "orvet run: FAILED:" in capsys.readouterr().err


def test_cli_says_how_many_runs_failed(tmp_path, capsys):
    """Results exist (exit 0: the judge rules on them), and the command says plainly
    that every run is a failed sample."""
    rc = R.main([str(CASES / "divider_nodata.yaml"), "--path", "ngspice", "--run-dir", str(tmp_path)])
    out = capsys.readouterr()
    assert rc == 0
    assert "7 of 7 runs are failed samples" in out.out, out.out


def test_cli_bad_datasheet_names_file_and_line(tmp_path, capsys):
    bad = REPO / "tests" / "cases" / "datasheet" / "wrong_pdk.yaml"
    assert R.main([str(bad), "--run-dir", str(tmp_path)]) == 1
    assert f"{bad}:5:" in capsys.readouterr().err


# ---------------------------------------------------------------- pieces

def test_parse_data_file(tmp_path):
    f = tmp_path / "x.data"
    with pytest.raises(R._ReadError, match="no result file"):
        R.parse_data_file(f, ["a", "b"])
    for text, expect in [("", "empty"), ("1.0\n", "1 fields, expected 2"), ("1 2 3\n", "3 fields"),
                         ("1 nan\n", "not finite"), ("1 x\n", "not a number")]:
        f.write_text(text)
        with pytest.raises(R._ReadError, match=expect):
            R.parse_data_file(f, ["a", "b"])
    f.write_text("1 2\n3 4e-6\n")
    assert R.parse_data_file(f, ["a", "b"]) == {"a": [1.0, 3.0], "b": [2.0, 4e-6]}
    assert R.parse_data_file(f, [None, "b"]) == {"b": [2.0, 4e-6]}


def test_substitute():
    text = ("v CACE\\{vdd\\} CACE\\{seed=12345\\} CACE\\{t|maximum\\}\n+ more CACE[2*3] v[0] CACE[7]"
            " CACE\\{code[1]\\}\n")
    out = substitute(text, {"vdd": "1.2", "seed": "12345", "code": "2"}, {"t": {"maximum": 125}}, "tb")
    # CACE joins a continuation line to the one before with a space.
    assert out == "v 1.2 12345 125  more 6 v[0] CACE[7] 1\n"
    with pytest.raises(BenchError, match="has no value"):
        substitute("CACE\\{x\\}", {"x": None}, {}, "tb")
    with pytest.raises(BenchError, match="neither a condition nor a reserved name"):
        substitute("CACE\\{y\\}", {}, {}, "tb")
    with pytest.raises(BenchError, match="not an arithmetic expression"):
        substitute("CACE[__import__('os')]", {}, {}, "tb")


def test_bench_netlist_must_include_not_define_the_dut():
    inst = "x1 vdd vref GND divider_core\n"
    check_bench_netlist(inst + ".include /x/divider_core.spice\n", "divider_core", "tb")
    with pytest.raises(BenchError, match="defines subcircuit divider_core itself"):
        check_bench_netlist(inst + ".subckt divider_core VDD VREF VSS\n.ends\n", "divider_core", "tb")
    with pytest.raises(BenchError, match="no instance of divider_core"):
        check_bench_netlist("x1 a b c other\n", "divider_core", "tb")


def test_stage_extracted_reorders_by_name(tmp_path):
    sch = tmp_path / "sch.spice"
    sch.write_text(".subckt c A B C\nR1 A B 1\n.ends\n")
    ext = tmp_path / "ext.spice"
    ext.write_text(".subckt c C\n+ A B w=1\nR1 A B 1\n.ends\n")
    notes = stage_extracted(ext, "c", sch, tmp_path / "out.spice")
    assert (tmp_path / "out.spice").read_text().splitlines()[0] == ".subckt c A B C w=1"
    assert notes and "reordered" in notes[0]
    ext.write_text(".subckt c A B\n.ends\n")
    with pytest.raises(BenchError, match="ports of c"):
        stage_extracted(ext, "c", sch, tmp_path / "out.spice")
    ext.write_text(".subckt c A B C\n.ends\n.subckt c A B C\n.ends\n")
    with pytest.raises(BenchError, match="2 definitions"):
        stage_extracted(ext, "c", sch, tmp_path / "out.spice")


def _records(ds, pname, values_by_temp):
    out = []
    for p in ds.expand(pname):
        t = int(p.conditions["temperature"])
        out.append(R.RunRecord(p, {"vref": [values_by_temp[t]], "idd": [12e-6]}))
    return out


def test_build_results_units_and_box_tc():
    ds = load_datasheet(GOOD)
    v = {-40: 0.6000, 27: 0.6010, 125: 0.6005}
    runs = {"vout": _records(ds, "vout", v), "tc": _records(ds, "tc", v)}
    res = R.build_results(ds, runs, view="schematic", ran="ngspice", reason="r", command="c", commit="h")
    tc = res["parameters"]["tc"]["samples"]
    assert [s["conditions"] for s in tc] == [{"vdd": 1.2, "corner": "mos_tt"},
                                            {"vdd": 1.2, "corner": "mos_ff"}]
    assert tc[0]["value"] == pytest.approx((0.6010 - 0.6000) / (0.6010 * 165) * 1e6)
    assert tc[0]["value"] == box_tc([-40, 27, 125], [0.6, 0.601, 0.6005])
    assert tc[0]["vref_vs_temp"] == [[-40, 0.6], [27, 0.601], [125, 0.6005]]
    assert all(math.isclose(s["value"], 12.0) for s in res["parameters"]["idd"]["samples"])


def test_build_results_refuses_a_short_sweep():
    ds = load_datasheet(GOOD)
    ds.results["tc"].range = (-40.0, 150.0)
    v = {-40: 0.6, 27: 0.601, 125: 0.6005}
    runs = {"vout": _records(ds, "vout", v), "tc": _records(ds, "tc", v)}
    with pytest.raises(R.RunError, match="does not cover"):
        R.build_results(ds, runs, view="schematic", ran="ngspice", reason="r", command="c", commit="h")


def test_bench_with_a_missing_symbol_fails(tmp_path):
    with pytest.raises(R.RunError, match=r"xschem marks \['no_such_source'\] IS MISSING"):
        _run(tmp_path, CASES / "divider_badsym.yaml", path="ngspice")


# ---------------------------------------------------------------- outputs and seeds

@pytest.mark.parametrize("where", ["results", "run-dir"])
def test_unwritable_output_folder_stops_before_any_simulation(tmp_path, capsys, where):
    blocker = tmp_path / "a-file"
    blocker.write_text("a file where a folder should be")
    run_dir = tmp_path / "run" if where == "results" else blocker / "run"
    out = blocker / "results.json" if where == "results" else tmp_path / "r.json"
    rc = R.main([str(GOOD), "--path", "ngspice", "--run-dir", str(run_dir), "--out", str(out)])
    err = capsys.readouterr().err.strip()
    assert rc == 1 and len(err.splitlines()) == 1 and "Traceback" not in err
    assert f"{blocker}" in err and "not writable" in err
    assert not (tmp_path / "run").exists() and not (tmp_path / "r.json").exists()


def test_reserved_values_hold_no_clock(tmp_path):
    ds = load_datasheet(GOOD)
    param = ds.parameters["tc"]
    point = ds.expand("tc")[3]
    a = R.reserved_values(ds, param, point, tmp_path, "schematic", tmp_path / "d.spice", "/p")
    b = R.reserved_values(ds, param, point, tmp_path, "schematic", tmp_path / "d.spice", "/p")
    assert a == b and a["random"] == "4"
    other = R.reserved_values(ds, param, ds.expand("tc")[4], tmp_path, "schematic",
                              tmp_path / "d.spice", "/p")
    assert other["random"] != a["random"]


def test_run_module_reads_no_clock_for_a_seed():
    text = (REPO / "orvet" / "run.py").read_text()
    assert "time.time(" not in text and "import random" not in text


# ---------------------------------------------------------------- post-processing scripts

def _script_records(ds):
    v = {-40: 0.6000, 27: 0.6010, 125: 0.6005}
    return {"vout": _records(ds, "vout", v), "tc": _records(ds, "tc", v)}


def _with_script(tmp_path, body):
    """divider.yaml with the tc parameter collated over temperature and a script."""
    text = GOOD.read_text().replace("root: .\n", f"root: {CASES}\n  scripts: {tmp_path}\n")
    text = text.replace("        template: tb_divider_tran.sch\n        variables: [vref, idd]",
                        "        template: tb_divider_tran.sch\n        collate: temperature\n"
                        "        script: post.py\n        script_variables: [spread]\n"
                        "        variables: [vref, idd]")
    (tmp_path / "post.py").write_text(body)
    p = tmp_path / "ds.yaml"
    p.write_text(text)
    return load_datasheet(p)


def test_script_runs_once_per_collated_set_as_cace_calls_it(tmp_path):
    ds = _with_script(tmp_path, "def postprocess(results, conditions):\n"
                      "    assert conditions['temperature'] == [-40, 27, 125]\n"
                      "    return {'spread': [max(results['vref']) - min(results['vref'])]}\n")
    got = R.script_values(ds, "tc", _script_records(ds)["tc"])
    assert [(c["corner"], v["spread"]) for c, v, _, _ in got] == [
        ("mos_tt", [pytest.approx(0.001)]), ("mos_ff", [pytest.approx(0.001)])]
    assert all("temperature" not in c for c, _, _, _ in got)


@pytest.mark.parametrize("body,match", [
    ("def postprocess(r, c):\n    return {'spread': [float('nan')]}\n", "not finite"),
    ("def postprocess(r, c):\n    return {}\n", "no list for 'spread'"),
    ("def postprocess(r, c):\n    raise ValueError('bad')\n", "postprocess failed"),
    ("x = (\n", "cannot be loaded"),
    ("def other(r, c):\n    return {}\n", "no postprocess"),
])
def test_a_faulty_script_fails_naming_it(tmp_path, body, match):
    ds = _with_script(tmp_path, body)
    with pytest.raises(R.RunError, match=rf"post\.py.*{match}"):
        R.script_values(ds, "tc", _script_records(ds)["tc"])
