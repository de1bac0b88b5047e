"""orvet.report: the generated datasheet, its plots (TC, PSRR against frequency, the
slowest start-up, untrimmed VREF over the Monte Carlo set), the start-up table of
every start and the loop-gain figures.

The cases in tests/cases/report are results files of format orvet-results-3 for both
views (the schematic view with a 3-seed Monte Carlo short form, the extracted view
without Monte Carlo and loop gain) and the traces their samples name."""

import copy
import json
from pathlib import Path

import pytest

from orvet import cli
from orvet import judge as J
from orvet import report as R

CASES = Path(__file__).parent / "cases" / "report"
TRACES = "tests/cases/report/traces/"
WS = "not in the working state: vref = 0.312 outside the working state 0.45..0.75"


def _case(name="results_schematic.json"):
    """A results case to edit and write elsewhere: its recorded input made absolute."""
    d = json.loads((CASES / name).read_text())
    for i in d["inputs"]:
        i["path"] = str(CASES / i["path"])
    return d


def _write(tmp_path, d, name="r.json"):
    p = tmp_path / name
    p.write_text(json.dumps(d, indent=1))
    return p


def _render_dicts(tmp_path, *docs, met="met.yaml"):
    """Render edited results cases (one per view); the markdown's text."""
    paths = [_write(tmp_path, d, f"r_{d['view']}.json") for d in docs]
    md = R.render_datasheet(J.load_all(paths), tmp_path / "docs" / "bgr_core_datasheet.md",
                            built=J.load_built(CASES / "built.yaml"),
                            met=J.load_met(CASES / met))
    return md, md.read_text()


def _render(tmp_path, names=("results_schematic.json", "results_extracted.json"),
            built="built.yaml", met="met.yaml"):
    results = J.load_all([CASES / n for n in names])
    md = R.render_datasheet(results, tmp_path / "docs" / "bgr_core_datasheet.md",
                            built=J.load_built(CASES / built), met=J.load_met(CASES / met))
    return md, md.read_text()


@pytest.fixture(scope="module")
def two_views(tmp_path_factory):
    """One render of both views, shared by the read-only checks below."""
    return _render(tmp_path_factory.mktemp("ds"))


def test_datasheet_names_path_and_run_behind_each_figure(two_views):
    md, text = two_views
    # the path that ran, per view, and the run (command and commit)
    assert "| schematic | CACE | `make datasheet` | 0123456789abcdef" in text
    assert "| extracted | plain ngspice (CACE fallback, K2) | `orvet run --view extracted` |" \
        in text
    fig = text.split("## Figures against the specification")[1].split("## Stretch")[0]
    rows = [l for l in fig.splitlines() if l.startswith("| R")]
    assert len(rows) == 12     # R1..R6 in two views
    for l in rows:
        cells = [c.strip() for c in l.strip("|").split("|")]
        if cells[3] != "-":    # every figure names its run
            assert "`" in cells[7] and "0123456789ab" in cells[7], l
    assert ("| R3 | supply current | schematic | 13.1 uA | <= 20 uA | met | mos_ff hbt_typ "
            "res_typ cap_typ 27 C VDD 1.2 V") in text
    assert "| R2 | temperature coefficient | schematic | 20.0688 ppm/C | <= 60 ppm/C | met |" \
        in text


def test_datasheet_schematic_vs_extracted_and_unmet(two_views):
    md, text = two_views
    sec = text.split("## Schematic against extracted")[1].split("## Temperature")[0]
    assert "| R3 | max | 13.1 uA | 13.4 uA | +0.3 |" in sec
    n = int(text.split("## Unmet list (")[1].split()[0])
    items = text.split("## Unmet list (")[1].splitlines()[2:]
    assert len([l for l in items if l.startswith("- ")]) == n
    assert any("R1: untrimmed VREF 0.5987..0.6031 V" in l for l in items)
    assert "*CMOS Voltage References*, Section 2.1.2" in text


def test_tc_plot_written_small_beside_the_markdown(two_views):
    md, text = two_views
    png = md.parent / "bgr_core_tc.png"
    assert png.is_file() and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 100_000
    assert "![VREF against temperature](bgr_core_tc.png)" in text


def test_no_machine_paths_in_datasheet(two_views):
    md, text = two_views
    assert str(md.parent) not in text and "/tmp/" not in text
    assert "/work/" not in text and "/root/" not in text and "/home/" not in text
    assert "tests/cases/report/results_schematic.json" in text   # repo-relative


def test_single_view_says_no_shifts(tmp_path):
    md, text = _render(tmp_path, names=("results_schematic.json",))
    assert "Only the schematic view ran: no shifts to show." in text


def test_judge_failures_shown(tmp_path):
    d = _case()
    d["parameters"]["idd"]["samples"][0]["value"] = 20.5
    md, text = _render_dicts(tmp_path, d)
    assert "## Judge failures" in text and "R3 [schematic] is recorded as met" in text


@pytest.mark.parametrize("section", ["command", "commit", "path", "parameters", "view",
                                     "inputs", "figures", "format", "cell"])
def test_rendering_fails_on_results_lacking_a_section(tmp_path, section, capsys):
    d = _case()
    del d[section]
    p = tmp_path / "lacking.json"
    p.write_text(json.dumps(d, indent=1))
    out = tmp_path / "ds.md"
    rc = cli.main(["report", "--results", str(p), "--out", str(out),
                   "--built", str(CASES / "built.yaml"),
                   "--met", str(CASES / "met.yaml")])
    err = capsys.readouterr().err
    assert rc == 1 and "lacking.json" in err and repr(section) in err
    assert not out.exists()


def test_rendering_fails_without_tc_curves(tmp_path):
    (tmp_path / "ds.md").write_text("an earlier datasheet")
    d = _case()
    for s in d["parameters"]["tc"]["samples"]:
        del s["vref_vs_temp"]
    p = tmp_path / "notc.json"
    p.write_text(json.dumps(d))
    with pytest.raises(R.ReportError, match="notc.json.*TC plot cannot be drawn"):
        R.render_datasheet(J.load_all([p]), tmp_path / "ds.md",
                           built=J.load_built(CASES / "built.yaml"), met=[])
    assert not (tmp_path / "ds.md").exists()


def test_rendering_fails_without_results(tmp_path):
    with pytest.raises(R.ReportError, match="no results"):
        R.render_datasheet([], tmp_path / "ds.md", built=J.load_built(CASES / "built.yaml"),
                           met=[])


def test_cli_report_writes_datasheet(tmp_path, capsys):
    out = tmp_path / "bgr_core_datasheet.md"
    rc = cli.main(["report", "--results", str(CASES / "results_schematic.json"),
                   "--out", str(out), "--built", str(CASES / "built.yaml"),
                   "--met", str(CASES / "met.yaml")])
    assert rc == 0, capsys.readouterr().err
    assert out.is_file() and (tmp_path / "bgr_core_tc.png").is_file()


def test_datasheet_lists_every_limit_with_orvets_and_caces_verdict(tmp_path):
    d = _case()
    d["figures"] = [{"parameter": "tc", "result": "idd", "tool": "ngspice", "line": 3,
                     "unit": "uA", "limits": [{"entry": "maximum", "value": 20, "si": 2e-5,
                                               "unit": "uA", "fail": True,
                                               "calculation": "maximum", "limit": "below",
                                               "line": 57}],
                     "samples": [{"conditions": {"corner": "mos_ff"}, "value": 13.1e-6}]},
                    {"parameter": "drc", "result": None, "tool": "klayout_drc", "line": 9,
                     "not_run": "not run by Orvet (klayout_drc)"}]
    d["cace_summary"] = [{"parameter": "tc", "result": "idd", "tool": "ngspice",
                          "status": "Pass", "file": "summary.md"},
                         {"parameter": "drc", "result": "drc_errors", "tool": "klayout_drc",
                          "status": "Skip", "file": "summary.md"}]
    p = tmp_path / "r.json"
    p.write_text(json.dumps(d))
    md = R.render_datasheet(J.load_all([p]), tmp_path / "ds.md",
                            built=J.load_built(CASES / "built.yaml"), met=[])
    text = md.read_text()
    assert ("| schematic | tc | idd | ngspice | maximum 20 uA | maximum 13.1 uA | pass | Pass |"
            in text)
    assert "| schematic | drc | - | klayout_drc | - | - | not run by Orvet (klayout_drc) | Skip |" \
        in text


def test_datasheet_takes_the_blocks_methods(tmp_path):
    from orvet.block import load_block
    block = load_block(Path(__file__).parents[1] / "blocks" / "bgr")
    results = J.load_all([CASES / "results_schematic.json"])
    md = R.render_datasheet(results, tmp_path / "ds.md", built=J.load_built(
        CASES / "built.yaml"), met=[], block=block)
    text = md.read_text()
    first = block.methods.read_text().strip().splitlines()[0]
    assert first in text.split("## How the figures are measured")[1]


# ---------------------------------------------------------------- the new figures

PNG = b"\x89PNG\r\n\x1a\n"


def _param(d, row):
    return next(p for p in d["parameters"].values() if p["row"] == row)


def _tt(**k):
    return {"corner": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", **k}


def test_each_plot_written_and_named_with_its_run(two_views):
    md, text = two_views
    for name, title in (("psrr", "PSRR against frequency"),
                        ("startup", "Start-up at the slowest condition"),
                        ("vref_hist", "Untrimmed VREF over the Monte Carlo set")):
        png = md.parent / f"bgr_core_{name}.png"
        assert png.is_file() and png.read_bytes()[:8] == PNG, name
        assert png.stat().st_size < 150_000, name
        sec = text.split(f"## {title}\n")[1].split("\n## ")[0]
        assert f"![{title}](bgr_core_{name}.png)" in sec
        # which run: the path, command and commit of the view's run
        assert "- schematic (" in sec and "CACE, `make datasheet` at 0123456789ab" in sec, name
    psrr = text.split("## PSRR against frequency")[1].split("\n## ")[0]
    assert ("- schematic (5 samples; CACE, `make datasheet` at 0123456789ab): least 52.3 dB at "
            "mos_ss hbt_typ res_typ cap_typ -40 C VDD 1.08 V 100 Hz; 58.1 dB at mos_tt hbt_typ "
            "res_typ cap_typ 27 C VDD 1.2 V 100 Hz; 57.5 dB at mos_tt hbt_typ res_typ cap_typ "
            "27 C VDD 1.08 V 100 Hz; the datasheet's limit 50 dB") in psrr
    assert "- extracted (4 samples; plain ngspice" in psrr and "least 51.9 dB" in psrr
    up = text.split("## Start-up at the slowest condition")[1].split("\n## ")[0]
    assert ("31.5 us at mos_ss hbt_typ res_typ cap_typ -40 C, final VREF 0.6000 V") in up
    hist = text.split("## Untrimmed VREF over the Monte Carlo set")[1].split("\n## ")[0]
    assert ("n = 2 (1 failed samples left out); S2 over 2 samples: mean 600.90 mV, "
            "sigma 3.11 mV, 3 sigma 9.33 mV") in hist
    # the extracted view runs no Monte Carlo set: the histogram is the schematic view's
    assert ("- The extracted view runs no Monte Carlo set (its run leaves out tc_mc): the "
            "histogram is made from the schematic view only.") in hist


def test_rows_count_and_name_their_failed_samples(two_views):
    md, text = two_views
    fig = text.split("## Figures against the specification")[1].split("## Stretch")[0]
    assert ("| R6 | start-up settling time | schematic | 31.5 us | 50 us | missed | mos_ss "
            "hbt_typ res_typ cap_typ -40 C |") in fig
    assert fig.count("| 4 of 8 |") == 1 and "| 1 of 7 |" in fig     # R6, R5 schematic
    why = {l.split(":")[0]: l for l in fig.splitlines() if l.startswith("- R")}
    # named with their conditions, the first few and a count
    assert ("4 failed samples: mos_sf hbt_typ res_typ cap_typ -40 C (startup_rest: "
            + WS + ")") in why["- R6 [schematic]"]
    assert why["- R6 [schematic]"].endswith("and 1 more")
    # a row not built still names its failed samples; an undecided sample gives its reason
    assert "1 failed sample: mc 27 C iterations=3 (" + WS + ")" in why["- R1 [schematic]"]
    assert ("sample at mos_ff hbt_typ res_typ cap_typ -40 C VDD 1.08 V 100 Hz undecided: "
            "op_gap = 0.00031 outside <= 0.0001") in why["- R5 [schematic]"]
    assert "1 failed sample: mc -40 C VDD 1.08 V 100 Hz iterations=2" in why["- R5 [schematic]"]
    stretch = text.split("## Stretch rows")[1].split("## Schematic against")[0]
    assert "- S2 [schematic]: sample at 27 C undecided: 1 of 3 samples failed" in stretch


def test_loop_gain_figures_printed_gating_nothing(two_views):
    md, text = two_views
    sec = text.split("## Loop gain (printed, gates nothing)")[1].split("\n## ")[0]
    assert "no row of the specification holds them" in sec
    assert "- schematic (loop, loop_mc: 36 runs, 1 failed; CACE" in sec
    assert "  - least phase margin: 48.5 deg at mos_ss hbt_typ res_typ cap_typ -40 C" in sec
    assert "  - least gain margin: 12.5 dB at mos_ff hbt_typ res_typ cap_typ 125 C" in sec
    assert "  - lowest unity-gain frequency: 41 kHz at mos_ss hbt_typ res_typ cap_typ -40 C" in sec
    assert "  - highest unity-gain frequency: 680 kHz at mc 125 C iterations=2" in sec
    # the extracted view skips the datasheet's loop parameter (loop_mc here is the
    # schematic fixture's own)
    assert "- extracted: not run (its run leaves out loop)" in sec
    # the run that ended outside the working state (res_wcs -40 C, 3 deg) gives no figure
    assert "res_wcs" not in sec and "3 deg" not in sec


def test_startup_table_of_every_start(two_views):
    md, text = two_views
    sec = text.split("## Start-up from every start")[1].split("\n## ")[0]
    rows = [l for l in sec.splitlines() if l.startswith("| ") and not l.startswith("| start")]
    assert rows == [
        "| 10 us ramp (the R6 figure) | corners | schematic | 33 | 0 | 0 | - | - |",
        "| 10 us ramp (the R6 figure) | corners | extracted | 9 | 0 | 0 | - | - |",
        "| 10 us ramp (the R6 figure) | Monte Carlo | schematic | 9 | 0 | 0 | 0 of 3 | - |",
        "| 10 us ramp (the R6 figure) | Monte Carlo | extracted | - | - | - | - | not run in "
        "the extracted view (orvet.views) |",
        "| 1 ms ramp | corners | schematic | 33 | 0 | 0 | - | - |",
        "| 1 ms ramp | corners | extracted | 9 | 0 | 0 | - | - |",
        "| 1 ms ramp | Monte Carlo | schematic | 9 | 2 | 0 | 1 of 3 | mc 27 C iterations=2; "
        "mc -40 C iterations=2 |",
        "| 1 ms ramp | Monte Carlo | extracted | - | - | - | - | not run in the extracted view "
        "(orvet.views) |",
        "| release from rest (VDD held at 1.2 V) | corners | schematic | 33 | 1 | 0 | - | "
        "mos_sf hbt_typ res_typ cap_typ -40 C |",
        "| release from rest (VDD held at 1.2 V) | corners | extracted | 9 | 1 | 0 | - | "
        "mos_ss hbt_typ res_typ cap_typ -40 C |",
        "| release from rest (VDD held at 1.2 V) | Monte Carlo | schematic | 9 | 0 | 1 | 0 of 3 "
        "| mc 125 C iterations=3 |",
        "| release from rest (VDD held at 1.2 V) | Monte Carlo | extracted | - | - | - | - | "
        "not run in the extracted view (orvet.views) |"]


def _mc_fail(seed, temperature, **start):
    return {"conditions": {"corner": "mc", "iterations": seed, "temperature": temperature,
                           **start}, "failure": WS}


def test_dead_start_table_counts_seeds_over_the_full_set(tmp_path):
    """30 seeds at three temperatures: 12 seeds dead under the 1 ms ramp (4 of them at two
    temperatures: 16 runs), none under the 10 us ramp, 5 released from rest."""
    d = _case()
    del d["form"]["monte_carlo"]          # the full set: 30 seeds, as the datasheet lists
    slow = dict(ramp="1m", tstop="1.2m")
    d["runs"].update({
        "startup_mc": {"runs": 90, "failed": []},
        "startup_slow_mc": {"runs": 90, "failed": [_mc_fail(k, 27, **slow) for k in range(1, 13)]
                            + [_mc_fail(k, -40, **slow) for k in range(1, 5)]},
        "startup_rest_mc": {"runs": 90, "failed": [_mc_fail(k, 125, vstart=1.2)
                                                   for k in (3, 9, 17, 22, 30)]}})
    md, text = _render_dicts(tmp_path, d)
    sec = text.split("## Start-up from every start")[1].split("\n## ")[0]
    assert ("| 10 us ramp (the R6 figure) | Monte Carlo | schematic | 90 | 0 | 0 | 0 of 30 | - |"
            in sec)
    assert ("| 1 ms ramp | Monte Carlo | schematic | 90 | 16 | 0 | 12 of 30 | mc 27 C "
            "iterations=1; mc 27 C iterations=2; mc 27 C iterations=3 and 13 more |") in sec
    assert ("| release from rest (VDD held at 1.2 V) | Monte Carlo | schematic | 90 | 5 | 0 | "
            "5 of 30 | mc 125 C iterations=3; mc 125 C iterations=9; mc 125 C iterations=17 and "
            "2 more |") in sec


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_least_psrr_trace_chosen_in_both_orders(tmp_path, order):
    d = _case()
    p = _param(d, "R5")
    low = {"conditions": _tt(temperature=-40, vdd=1.08, frequency=100), "value": 50.5,
           "trace": TRACES + "psrr_sch_2.txt"}
    high = {"conditions": _tt(temperature=125, vdd=1.2, frequency=100), "value": 61.0,
            "trace": TRACES + "psrr_sch_3.txt"}
    typ = {"conditions": _tt(temperature=27, vdd=1.2, frequency=100), "value": 58.1,
           "trace": TRACES + "psrr_sch_0.txt"}
    p["samples"] = [low, typ, high] if order == "as given" else [high, typ, low]
    got = R.psrr_plot(J.load_all([_write(tmp_path, d)]), tmp_path / "p.png")
    assert got[0]["worst"] == "50.5 dB at mos_tt hbt_typ res_typ cap_typ -40 C VDD 1.08 V 100 Hz"
    assert got[0]["worst_trace"].name == "psrr_sch_2.txt"
    assert (tmp_path / "p.png").read_bytes()[:8] == PNG


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_slowest_startup_chosen_in_both_orders(tmp_path, order):
    d = _case()
    p = _param(d, "R6")
    judged = [s for s in p["samples"] if "failure" not in s]
    assert [s["value"] for s in judged] == [12.0, 31.5, 8.2, 20.0]
    if order == "reversed":
        p["samples"] = judged[::-1] + [s for s in p["samples"] if "failure" in s]
    got = R.startup_plot(J.load_all([_write(tmp_path, d)]), tmp_path / "s.png")
    assert (got[0]["value"], got[0]["at"]) == ("31.5 us", "mos_ss hbt_typ res_typ cap_typ -40 C")
    assert got[0]["trace"].name == "vref_sch_1.txt"


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_loop_extremes_chosen_in_both_orders(tmp_path, order):
    from orvet.datasheet import load_datasheet
    d = _case()
    if order == "reversed":
        for f in d["figures"]:
            f["samples"].reverse()
        d["figures"].reverse()
    ds = load_datasheet(J.REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml")
    got = R.loop_figures(J.load_all([_write(tmp_path, d)]), ds)
    lines = {x["what"]: (x["value"], x["at"]) for x in got[0]["lines"]}
    assert lines == {
        "least phase margin": ("48.5 deg", "mos_ss hbt_typ res_typ cap_typ -40 C"),
        "least gain margin": ("12.5 dB", "mos_ff hbt_typ res_typ cap_typ 125 C"),
        "lowest unity-gain frequency": ("41 kHz", "mos_ss hbt_typ res_typ cap_typ -40 C"),
        "highest unity-gain frequency": ("680 kHz", "mc 125 C iterations=2")}


@pytest.mark.parametrize("row, index, name", [("R5", 2, "the least PSRR"),
                                               ("R5", 3, "a grey curve"),
                                               ("R6", 1, "the slowest start-up")])
def test_missing_trace_file_fails_naming_it(tmp_path, row, index, name):
    d = _case()
    _param(d, row)["samples"][index]["trace"] = TRACES + "gone.txt"
    out = tmp_path / "docs" / "bgr_core_datasheet.md"
    out.parent.mkdir()
    out.write_text("an earlier datasheet")
    (out.parent / "bgr_core_psrr.png").write_bytes(PNG)
    with pytest.raises(R.ReportError, match="gone.txt"):
        _render_dicts(tmp_path, d)
    # never a datasheet, nor a plot, from partial input
    assert sorted(x.name for x in out.parent.iterdir()) == []


def test_unreadable_trace_fails_naming_file_and_line(tmp_path):
    bad = tmp_path / "psrr_curve.txt"
    bad.write_text(" 1.0e-01  5.8e+01\n 1.2e-01  nan-ish\n")
    d = _case()
    _param(d, "R5")["samples"][0]["trace"] = str(bad)    # an absolute path, as a run's
    with pytest.raises(R.ReportError, match=r"psrr_curve.txt:2: not numeric"):
        _render_dicts(tmp_path, d)
    bad.write_text(" 1.0e-01  5.8e+01  3.0\n")
    with pytest.raises(R.ReportError, match=r"psrr_curve.txt:1: want 2 finite numbers"):
        _render_dicts(tmp_path, d)


def test_sample_without_trace_fails_naming_results_and_conditions(tmp_path):
    d = _case()
    del _param(d, "R6")["samples"][1]["trace"]
    with pytest.raises(R.ReportError, match=r"r_schematic.json: the start-up sample at mos_ss "
                       r"hbt_typ res_typ cap_typ -40 C names no trace file"):
        _render_dicts(tmp_path, d)


def test_psrr_limit_line_is_the_datasheets(tmp_path):
    d = _case()
    _param(d, "R5")["limits"]["lo"] = 45.0
    md, text = _render_dicts(tmp_path, d)
    assert "the datasheet's limit 45 dB" in text.split("## PSRR against frequency")[1]
    _param(d, "R5")["limits"]["lo"] = None
    with pytest.raises(R.ReportError, match=r"parameters.psrr.limits.lo is null"):
        _render_dicts(tmp_path, d)


def test_schematic_view_without_monte_carlo_samples_fails(tmp_path):
    d = _case()
    p = _param(d, "R1")
    p["samples"] = [s for s in p["samples"] if s["conditions"]["corner"] != "mc"]
    with pytest.raises(R.ReportError, match=r"r_schematic.json: parameters.vref: no Monte "
                       r"Carlo sample .* histogram cannot be drawn"):
        _render_dicts(tmp_path, d)


def test_spread_missing_beside_monte_carlo_fails(tmp_path):
    d = _case()
    del d["parameters"]["spread"]
    with pytest.raises(R.ReportError, match="no S2 spread"):
        _render_dicts(tmp_path, d)


def test_extracted_view_alone_says_no_histogram(tmp_path):
    md, text = _render_dicts(tmp_path, _case("results_extracted.json"), met="met_none.yaml")
    hist = text.split("## Untrimmed VREF over the Monte Carlo set")[1].split("\n## ")[0]
    assert "- The extracted view runs no Monte Carlo set (its run leaves out tc_mc): no histogram." \
        in hist
    assert "![" not in hist and not (md.parent / "bgr_core_vref_hist.png").exists()


def test_results_without_runs_section_fail(tmp_path):
    d = _case()
    del d["runs"]
    with pytest.raises(R.ReportError, match=r"r_schematic.json: no 'runs' section"):
        _render_dicts(tmp_path, d)


def test_no_machine_paths_from_a_run_that_records_absolute_paths(tmp_path):
    d = _case()
    d["datasheet"] = str(J.REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml")
    for s in _param(d, "R6")["samples"]:
        if "trace" in s:
            s["trace"] = str(J.REPO / s["trace"])
    _param(d, "R3")["samples"][0]["value"] = 20.5     # a reason naming the datasheet's line
    md, text = _render_dicts(tmp_path, d)
    assert "blocks/bgr/cace/bgr_core.yaml:1 (maximum)" in text
    assert str(J.REPO) not in text and str(tmp_path) not in text
