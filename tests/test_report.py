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
