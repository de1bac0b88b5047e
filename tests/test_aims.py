"""orvet.aims: a block's own design aims (blocks/bgr/aims.yaml, the core's redesign), read from the
samples the judge reads and printed as margins; they gate nothing.

Each aim of the block is checked just past its bound (1 % of the bound) and just inside,
at the first, a middle and the last of several conditions, the rest inside; the worst
sample of unequal inputs in both orders; failed and undecided samples never a figure; a
garbled or missing aims file naming file and line; aims never on the unmet list and never
changing the judge's verdicts or exit code; a planted swap of min and max
(tests/faults/aims_min_max_swapped.patch) that these cases catch."""

import copy
import importlib.util
import json
import re
import sys
from pathlib import Path

import pytest

from orvet import aims as A
from orvet import cli
from orvet import judge as J
from orvet import report as R
from orvet import spec as S
from orvet.block import BlockError, load_block
from orvet.provenance import sha256
from tests.faultlib import REPO, apply_fault
from tests.test_judge import spec_limits   # the limits a datasheet equal to the specification gives a row

CASES = Path(__file__).parent / "cases" / "aims"
BLOCK = REPO / "blocks" / "bgr"
INPUTS = [{"path": str(CASES / "run_inputs.txt"), "sha256": sha256(CASES / "run_inputs.txt")}]
COMMIT = "0123456789abcdef0123456789abcdef01234567"
SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "hbt_bcs", "hbt_wcs", "res_bcs", "res_wcs",
            "cap_bcs", "cap_wcs")
TEMPS = (-40, 27, 125)
CORNER_SETS = ["own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP"]
WS = "not in the working state: vref = 0.31 outside the working state 0.45..0.75"
MEAN = 0.6   # V, the mean beside a spread sample


def bgr_aims():
    return {a.id: a for a in A.block_aims(load_block(BLOCK))}


AIMS = bgr_aims()
# every aim of the block that reads figures (A3 counts failed runs: see its own tests)
FIGURE_AIMS = ["A1", "A2", "A4", "A5", "A6", "A7", "A8"]


# -- building results ------------------------------------------------------------

def section_conditions(section):
    c = {"corner": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ"}
    key = {"mos": "corner", "hbt": "hbt", "res": "res", "cap": "cap"}[section.split("_")[0]]
    c[key] = section
    return c


def header(view="schematic"):
    return {"format": J.FORMAT, "status": "ok", "block": "bgr", "block_dir": "blocks/bgr",
            "cell": "bgr_core", "view": view, "path": "ngspice", "command": "make datasheet",
            "commit": COMMIT, "date": "2025-01-01T00:00:00Z", "inputs": INPUTS,
            "cace_summary": None, "figures": [], "parameters": {}, "runs": {}}


def vdd_curve(lr):
    """VREF at 1.08, 1.2 and 1.32 V whose steepest step is ``lr`` mV/V."""
    v2 = 0.6 + 0.5 * lr * 1e-3 * 0.12
    return [[1.08, 0.6], [1.2, v2], [1.32, v2 + lr * 1e-3 * 0.12]]


def tc_curve(tc):
    temps = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
    return [[t, 0.6 * (1 + tc * 1e-6 * (t - 27))] for t in temps]


def conditions(aim_id):
    """The conditions an aim's samples are crafted at, in run order: every corner-set
    section at each temperature (S2: its spread at each temperature; R2: one sweep per
    section)."""
    if aim_id == "A2":
        return [section_conditions(s) | {"temperature": t, "vdd": v, "frequency": 100}
                for s in SECTIONS for t in TEMPS for v in (1.08, 1.2)]
    if aim_id == "A4":
        return [{"temperature": t} for t in TEMPS]
    if aim_id == "A7":
        return [section_conditions(s) for s in SECTIONS]
    more = {"A1": {}, "A5": {"vdd": 1.2, "frequency": 100}, "A6": {"vdd": 1.2},
            "A8": {}}[aim_id]
    return [section_conditions(s) | {"temperature": t} | more for s in SECTIONS for t in TEMPS]


def row_sample(aim_id, value, cond):
    """One sample of the row an aim reads, carrying what the judge checks (R4's VDD curve,
    R2's temperature curve, S2's mean)."""
    s = {"conditions": dict(cond), "value": value}
    if aim_id == "A1":
        s["vref_vs_vdd"] = vdd_curve(value)
    if aim_id == "A7":
        s["vref_vs_temp"] = tc_curve(value)
    if aim_id == "A4":
        # the 3-sigma spread in mV whose share of the mean is ``value`` %
        s["value"] = value / 100 * MEAN * 1e3
        s.update(mean=MEAN, sigma=s["value"] / 3e3, n=30)
    return s


def put_row(d, row_id, samples):
    d["parameters"][row_id.lower()] = {"row": row_id, "unit": S.ROW_BY_ID[row_id].unit,
                                       "samples": samples, "limits": spec_limits(row_id)}


def put_loop(d, samples, failed=(), name="loop"):
    """The loop-gain parameter's phase margins (deg) as the datasheet's figure, and its
    runs with the failed ones."""
    d["figures"].append({"parameter": name, "result": "pm", "tool": "ngspice", "unit": "deg",
                         "limits": [], "samples": samples, "line": 1})
    d["runs"][name] = {"runs": len(samples), "failed": [
        {"conditions": dict(c), "failure": WS} for c in failed]}


def aim_doc(aim_id, values, conds=None, extra=()):
    """A results document with the samples an aim reads, one value per condition
    (``values`` in the aim's unit; None: a null value); ``extra``: more samples as is."""
    aim = AIMS[aim_id]
    conds = conds if conds is not None else conditions(aim_id)
    assert len(values) == len(conds)
    d = header()
    if aim.row is not None:
        put_row(d, aim.row, [row_sample(aim_id, v, c) for v, c in zip(values, conds)]
                + list(extra))
    else:
        put_loop(d, [{"conditions": dict(c), "value": v} for v, c in zip(values, conds)]
                 + list(extra))
    return d


BUILT_ROWS = {"R2": CORNER_SETS, "R3": CORNER_SETS, "R4": CORNER_SETS, "R5": CORNER_SETS,
              "S1": ["measured"], "S2": ["measured"]}


def built(rows=None, views=("schematic",)):
    rows = BUILT_ROWS if rows is None else rows
    per_view = {k: {vw: tuple(v) for vw in S.VIEWS} for k, v in rows.items()}
    return J.Built(Path("test-built.yaml"), tuple(views), {}, {}, per_view, {})


def judged(d, views=("schematic",), docs=None):
    results = [J.validate_results(x, f"mem_{x['view']}.json") for x in (docs or [d])]
    return J.judge(results, built(views=views), [])


def aim_verdict(aim_id, d, AM=A, aim=None):
    (v,) = AM.judge_aims([aim or AIMS[aim_id]], judged(d))
    return v


def inside(aim, k=0.5):
    """A value well inside the aim."""
    return aim.bound * k if aim.side == "max" else aim.bound * (1 + k)


def edge(aim, where):
    """1 % of the bound past the aim, or 1 % inside it."""
    past = where == "past"
    if aim.side == "max":
        return aim.bound * (1.01 if past else 0.99)
    return aim.bound * (0.99 if past else 1.01)


def place(n, at):
    return {"first": 0, "middle": n // 2, "last": n - 1}[at]


# -- the block's aims ----------------------------------------------------------------

def test_bgr_declares_its_aims():
    got = {k: (a.row or ",".join(a.parameters), a.variable, a.side, a.bound, a.unit)
           for k, a in AIMS.items()}
    assert got == {
        "A1": ("R4", "linereg", "max", 1.5, "mV/V"),
        "A2": ("R5", "psrr", "min", 60.0, "dB"),
        "A3": ("startup,startup_mc,startup_slow,startup_slow_mc,startup_rest,startup_rest_mc",
               "failed_runs", "max", 0.0, "samples"),
        "A4": ("S2", "vref", "max", 4.0, "%"),
        "A5": ("S1", "noise", "max", 150.0, "uVrms"),
        "A6": ("R3", "idd", "max", 15.0, "uA"),
        "A7": ("R2", "tc", "max", 30.0, "ppm/C"),
        "A8": ("loop", "pm", "min", 45.0, "deg"),
    }
    assert AIMS["A2"].where == (("vdd", (1.08, 1.2)),)
    assert AIMS["A7"].sets == tuple(CORNER_SETS) and AIMS["A4"].figure == "share_of_mean"


def test_no_aims_key_means_no_aims(tmp_path):
    blk = _block_copy(tmp_path, aims=None)
    assert load_block(blk).aims is None and A.block_aims(load_block(blk)) == []


# -- just past and just inside, at each place of several conditions --------------------

@pytest.mark.parametrize("at", ["first", "middle", "last"])
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("aim_id", FIGURE_AIMS)
def test_one_condition_at_the_aim(aim_id, where, at):
    aim = AIMS[aim_id]
    conds = conditions(aim_id)
    values = [inside(aim)] * len(conds)
    i = place(len(conds), at)
    values[i] = edge(aim, where)
    v = aim_verdict(aim_id, aim_doc(aim_id, values))
    assert v.status == ("missed" if where == "past" else "met"), v.reason
    assert v.value == pytest.approx(values[i], rel=1e-9)
    assert v.at == J.format_conditions(conds[i])
    # the margin: negative exactly when missed, 1 % of the bound either way
    assert v.margin == pytest.approx((-0.01 if where == "past" else 0.01) * aim.bound,
                                     rel=1e-6)
    assert v.n == len(conds)


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("at", ["first", "middle", "last"])
def test_failed_runs_counted_at_each_start(at, where):
    # A3: one failed run (past: the count 1 against 0) in the first, a middle or the last
    # of the start-up parameters, the others clean; inside: none failed
    aim = AIMS["A3"]
    d = header()
    i = place(len(aim.parameters), at)
    cond = section_conditions("mos_sf") | {"temperature": -40}
    for k, p in enumerate(aim.parameters):
        failed = [{"conditions": cond, "failure": WS}] if (where == "past" and k == i) else []
        d["runs"][p] = {"runs": 33, "failed": failed}
    v = aim_verdict("A3", d)
    if where == "past":
        assert v.status == "missed" and v.value == 1 and v.margin == -1
        assert f"{aim.parameters[i]}: {WS}" in v.reason
        assert J.format_conditions(cond) in v.at and v.figure_text() == "1 failed sample"
    else:
        assert v.status == "met" and v.value == 0 and v.margin == 0, v.reason
    assert v.n == 33 * len(aim.parameters)


def test_every_failed_run_named():
    d = header()
    for p in AIMS["A3"].parameters:
        d["runs"][p] = {"runs": 9, "failed": []}
    d["runs"]["startup_slow_mc"]["failed"] = [
        {"conditions": {"corner": "mc", "iterations": k, "temperature": 27}, "failure": WS}
        for k in (2, 5, 7, 11)]
    d["runs"]["startup_rest"]["failed"] = [
        {"conditions": section_conditions("mos_sf") | {"temperature": -40, "vstart": 1.2},
         "failure": "measurement of exactly 0 (tsettle): the simulation did not run to the end"}]
    v = aim_verdict("A3", d)
    assert v.status == "missed" and v.value == 5 and len(v.failed) == 5
    assert v.reason.startswith("5 failed samples: ")
    for k in (2, 5, 7, 11):   # all of them, not the first few
        assert f"iterations={k} (startup_slow_mc: {WS})" in v.reason
    assert "(startup_rest: measurement of exactly 0" in v.reason


# -- worst of unequal inputs, in both orders -------------------------------------------

@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("aim_id", FIGURE_AIMS)
def test_worst_of_unequal_inputs(aim_id, order):
    # every condition its own value, all inside: the greatest (an upper bound) or the
    # least (a lower bound) is the figure, named with its condition, in both orders
    aim = AIMS[aim_id]
    conds = conditions(aim_id)
    n = len(conds)
    lo, hi = (aim.bound * 0.2, aim.bound * 0.9) if aim.side == "max" \
        else (aim.bound * 1.1, aim.bound * 2.0)
    values = [lo + (hi - lo) * k / (n - 1) for k in range(n)]
    if order == "falling":
        values.reverse()
    v = aim_verdict(aim_id, aim_doc(aim_id, values))
    want = max(range(n), key=values.__getitem__) if aim.side == "max" \
        else min(range(n), key=values.__getitem__)
    assert v.status == "met", v.reason
    assert v.value == pytest.approx(values[want], rel=1e-9)
    assert v.at == J.format_conditions(conds[want])


# -- what an aim covers ------------------------------------------------------------------

def test_psrr_aim_reads_only_its_vdd_values():
    # A2 covers VDD 1.08 and 1.2 V only: a sample at 1.32 V far below the aim is no figure
    conds = conditions("A2")
    extra = [row_sample("A2", 10.0, section_conditions("mos_tt")
                        | {"temperature": 27, "vdd": 1.32, "frequency": 100})]
    v = aim_verdict("A2", aim_doc("A2", [70.0] * len(conds), extra=extra))
    assert v.status == "met" and v.value == 70.0, v.reason


def test_psrr_aim_undecided_without_one_of_its_vdd_values():
    conds = [c for c in conditions("A2") if c["vdd"] == 1.2]
    v = aim_verdict("A2", aim_doc("A2", [70.0] * len(conds), conds))
    assert v.status == "undecided" and "no sample at vdd = 1.08" in v.reason


def test_tc_aim_reads_the_corner_sets_not_the_monte_carlo_samples():
    conds = conditions("A7")
    mc = [row_sample("A7", 55.0, {"corner": "mc", "iterations": k}) for k in (1, 2, 3)]
    v = aim_verdict("A7", aim_doc("A7", [20.0] * len(conds), extra=mc))
    assert v.status == "met" and v.value == pytest.approx(20.0), v.reason


def test_aim_undecided_when_a_declared_set_has_no_sample():
    # R2 built over the corner sets: without the cornerRES runs the aim is undecided
    conds = [c for c in conditions("A7") if c["res"] == "res_typ"]
    v = aim_verdict("A7", aim_doc("A7", [20.0] * len(conds), conds))
    assert v.status == "undecided" and "cornerRES: no samples at" in v.reason


def test_loop_aim_reads_the_corner_runs_not_the_monte_carlo_runs():
    d = aim_doc("A8", [60.0] * len(conditions("A8")))
    put_loop(d, [{"conditions": {"corner": "mc", "iterations": 1, "temperature": 27},
                  "value": 10.0}], name="loop_mc")
    v = aim_verdict("A8", d)
    assert v.status == "met" and v.value == 60.0, v.reason


# -- failed and undecided samples are never a figure -------------------------------------

@pytest.mark.parametrize("aim_id", ["A1", "A2", "A5", "A6", "A7"])
def test_failed_sample_never_a_figure(aim_id):
    # one failed sample (no value), the rest inside: undecided, the failed one named,
    # the worst taken from the others
    aim = AIMS[aim_id]
    conds = conditions(aim_id)
    d = aim_doc(aim_id, [inside(aim)] * len(conds))
    bad = conds[len(conds) // 2]
    samples = d["parameters"][aim.row.lower()]["samples"]
    samples[len(conds) // 2] = {"conditions": dict(bad), "value": None, "failure": WS}
    v = aim_verdict(aim_id, d)
    assert v.status == "undecided", v.reason
    assert v.value == pytest.approx(inside(aim)) and v.at != J.format_conditions(bad)
    assert "1 failed sample: " + J.format_conditions(bad) in v.reason and len(v.failed) == 1


@pytest.mark.parametrize("aim_id", ["A1", "A2", "A5", "A6", "A7"])
def test_failed_sample_does_not_hide_a_miss(aim_id):
    aim = AIMS[aim_id]
    conds = conditions(aim_id)
    values = [inside(aim)] * len(conds)
    values[-1] = edge(aim, "past")
    d = aim_doc(aim_id, values)
    d["parameters"][aim.row.lower()]["samples"][0] = {"conditions": dict(conds[0]),
                                                      "value": None, "failure": WS}
    v = aim_verdict(aim_id, d)
    assert v.status == "missed" and v.value == pytest.approx(values[-1]), v.reason
    assert "1 failed sample" in v.reason


def test_undecided_sample_past_the_aim_is_no_figure():
    # a PSRR sample whose op check failed (undecided) far below the aim: not a figure
    conds = conditions("A2")
    d = aim_doc("A2", [70.0] * len(conds))
    s = d["parameters"]["r5"]["samples"][3]
    s["value"], s["undecided"] = 20.0, "op_gap = 0.002 outside [None, 0.0001]"
    v = aim_verdict("A2", d)
    assert v.status == "undecided" and v.value == 70.0, v.reason
    assert "op_gap = 0.002" in v.reason


def test_spread_with_failed_monte_carlo_samples_is_undecided():
    # S2's spread over seeds of which one failed is undecided: the aim on it too
    conds = conditions("A4")
    d = aim_doc("A4", [1.0] * len(conds))
    d["parameters"]["s2"]["samples"][1]["undecided"] = (
        "1 of 30 samples failed: iterations 3: " + WS)
    v = aim_verdict("A4", d)
    assert v.status == "undecided" and "iterations 3" in v.reason
    assert v.value == pytest.approx(1.0)


def test_failed_loop_run_is_no_figure_even_with_a_value():
    # the loop bench wrote a phase margin for a run outside the working state: that
    # figure is CACE's, never the aim's; the run is named
    conds = conditions("A8")
    d = header()
    samples = [{"conditions": dict(c), "value": 60.0} for c in conds]
    samples[5]["value"] = 5.0
    put_loop(d, samples, failed=[conds[5]])
    v = aim_verdict("A8", d)
    assert v.status == "undecided" and v.value == 60.0, v.reason
    assert f"{J.format_conditions(conds[5])} (loop: {WS})" in v.reason


def test_loop_runs_unknown_is_undecided():
    d = aim_doc("A8", [60.0] * len(conditions("A8")))
    del d["runs"]
    v = aim_verdict("A8", d)
    assert v.status == "undecided" and "no runs section" in v.reason


# -- views ---------------------------------------------------------------------------

def test_view_without_the_figure_says_not_run():
    sch = aim_doc("A8", [60.0] * len(conditions("A8")))
    ext = header("extracted")
    ext["form"] = {"view": "extracted", "skipped": {"loop": "not run in the extracted view "
                                                            "(orvet.views)"}}
    ext["figures"].append({"parameter": "loop", "result": None, "tool": "ngspice", "line": 0,
                           "not_run": "not run in the extracted view (orvet.views)"})
    j = judged(None, views=("schematic", "extracted"), docs=[sch, ext])
    vs = A.judge_aims([AIMS["A8"], AIMS["A6"]], j)
    got = {(v.aim.id, v.view): v.status for v in vs}
    assert got == {("A8", "schematic"): "met", ("A8", "extracted"): A.NOT_RUN,
                   ("A6", "schematic"): A.NOT_RUN, ("A6", "extracted"): A.NOT_RUN}
    assert "not run in the extracted view" in vs[1].reason


def test_view_without_results_file_says_not_run():
    j = judged(aim_doc("A6", [10.0] * len(conditions("A6"))), views=("schematic", "extracted"))
    vs = A.judge_aims([AIMS["A6"]], j)
    assert [(v.view, v.status) for v in vs] == [("schematic", "met"), ("extracted", A.NOT_RUN)]
    assert vs[1].reason == "no extracted results file"


# -- aims gate nothing -------------------------------------------------------------------

def _missed_everywhere():
    d = header()
    for aim_id in ("A1", "A2", "A5", "A6", "A7"):
        aim = AIMS[aim_id]
        put_row(d, aim.row, [row_sample(aim_id, edge(aim, "past"), c)
                             for c in conditions(aim_id)])
    return d


def test_aims_never_reach_the_unmet_list_nor_change_the_judgement():
    d = _missed_everywhere()
    j = judged(d)
    before = (list(map(str, j.unmet)), list(j.failures),
              [(v.row.id, v.view, v.status, v.reason) for v in j.verdicts])
    vs = A.judge_aims(list(AIMS.values()), j)
    assert {v.aim.id for v in vs if v.status == "missed"} >= {"A1", "A2", "A5", "A6", "A7"}
    after = (list(map(str, j.unmet)), list(j.failures),
             [(v.row.id, v.view, v.status, v.reason) for v in j.verdicts])
    assert after == before
    # the rows the aims read are met against the specification
    assert all(j.verdict(r).status == "met" for r in ("R2", "R3", "R4", "R5"))
    J.check(j)   # no judge failure
    text = J.format_unmet(j)
    assert "design aim" not in text.lower() and not re.search(r"\bA\d\b", text)


def _block_copy(tmp_path, aims="aims.yaml", aims_text=None, write=True):
    """A block folder whose block.yaml names the real block's files (absolute paths) and,
    with ``aims``, an aims file of its own (the block's, or ``aims_text``; none written
    without ``write``)."""
    b = load_block(BLOCK)
    folder = tmp_path / "blk"
    folder.mkdir(exist_ok=True)
    lines = [f"name: {b.name}", f"cell: {b.cell}"]
    for key in ("schematic", "symbol", "datasheet", "built", "met", "methods", "specification"):
        lines.append(f"{key}: {getattr(b, key)}")
    lines.append(f"build: {tmp_path / 'build'}")
    if aims is not None:
        lines.append(f"aims: {aims}")
        if write:
            (folder / aims).write_text(aims_text if aims_text is not None
                                       else b.aims.read_text())
    (folder / "block.yaml").write_text("\n".join(lines) + "\n")
    return folder


def _results_file(tmp_path, d, name="results_schematic.json"):
    p = tmp_path / name
    p.write_text(json.dumps(d, indent=1))
    return p


def _builtfile(tmp_path):
    p = tmp_path / "built.yaml"
    p.write_text("views: [schematic]\nrows:\n" + "".join(
        f"  {k}: [{', '.join(v)}]\n" for k, v in BUILT_ROWS.items()))
    return p


def test_missed_aims_do_not_change_the_judges_exit_code(tmp_path, capsys):
    blk = _block_copy(tmp_path)
    res = _results_file(tmp_path, _missed_everywhere())
    met = tmp_path / "met.yaml"
    met.write_text("met: []\n")
    args = ["--results", str(res), "--built", str(_builtfile(tmp_path)), "--met", str(met)]
    rc_with = cli.main(["judge", "--block", str(blk)] + args)
    out_with = capsys.readouterr().out
    (tmp_path / "plain").mkdir()
    no_aims = _block_copy(tmp_path / "plain", aims=None)
    rc_without = cli.main(["judge", "--block", str(no_aims)] + args)
    out_without = capsys.readouterr().out
    assert rc_with == rc_without == 0
    # the unmet list is the same with the aims missed as without aims; where the aims are
    # printed, they stand after it under their own heading
    unmet, _, aims_text = out_with.split("UNMET LIST (")[1].partition("\nDESIGN AIMS (")
    assert unmet.rstrip() == out_without.split("UNMET LIST (")[1].rstrip()
    assert "UNMET" not in aims_text
    assert not re.search(r"\bA\d\b", unmet) and "design aim" not in unmet.lower()


def test_format_aims_stands_apart_under_its_own_heading():
    j = judged(_missed_everywhere())
    text = A.format_aims(A.judge_aims(list(AIMS.values()), j), "blocks/bgr/aims.yaml")
    head, *rest = text.splitlines()
    assert head.startswith("DESIGN AIMS (") and "gate nothing" in head
    assert "never on the unmet list" in head and "UNMET" not in text
    table = rest[1:1 + len(AIMS)]
    assert [l.split()[0] for l in table] == list(AIMS) and rest[0].startswith("aim ")
    a6 = next(l for l in table if l.startswith("A6 "))
    assert "15.15 uA" in a6 and "<= 15 uA" in a6 and "-0.15 uA" in a6 and a6.endswith("missed")
    assert any(l.startswith("A6 [schematic]: missed, 15.15 uA at ") for l in rest)


# -- the generated datasheet -------------------------------------------------------------

def _render(tmp_path, d, aims=None, block=None):
    """The datasheet of a report case, judged over what its built.yaml declares."""
    res = J.load_all([_results_file(tmp_path, d)])
    return R.render_datasheet(res, tmp_path / "docs" / "bgr_core_datasheet.md",
                              built=J.load_built(REPO / "tests/cases/report/built.yaml"),
                              met=[], aims=aims, block=block)


def _report_doc():
    """A results case of the report tests (both views' figures, traces and runs), the
    inputs it records made absolute."""
    cases = REPO / "tests" / "cases" / "report"
    d = json.loads((cases / "results_schematic.json").read_text())
    for i in d["inputs"]:
        i["path"] = str(cases / i["path"])
    return d


def test_datasheet_prints_the_aims_table_apart_from_the_unmet_list(tmp_path):
    d = _report_doc()
    md = _render(tmp_path, d, block=load_block(BLOCK))
    text = md.read_text()
    head = "## Design aims (the block's own; they gate nothing)"
    assert text.count(head) == 1
    sec = text.split(head)[1].split("\n## ")[0]
    rows = [l for l in sec.splitlines() if re.match(r"\| A\d \|", l)]
    assert len(rows) == len(AIMS)    # one view
    a6 = next(l for l in rows if l.startswith("| A6 |"))
    assert ("| 13.1 uA | mos_ff hbt_typ res_typ cap_typ 27 C VDD 1.2 V | <= 15 uA | +1.9 uA "
            "| met |") in a6
    a3 = next(l for l in rows if l.startswith("| A3 |"))
    assert "| 4 failed samples |" in a3 and a3.endswith("| missed |")
    assert "blocks/bgr/aims.yaml" in sec
    unmet = text.split("## Unmet list (")[1]
    assert not re.search(r"\bA\d\b", unmet) and "design aim" not in unmet.lower()
    # the aims come before the unmet list, never inside it
    assert text.index(head) < text.index("## Unmet list (")


def test_datasheet_without_aims_has_no_aims_section(tmp_path):
    # a block whose block.yaml has no aims key: no aims section
    blk = load_block(_block_copy(tmp_path, aims=None))
    md = _render(tmp_path, _report_doc(), block=blk)
    assert blk.aims is None and "Design aims" not in md.read_text()


# -- bad aims files ----------------------------------------------------------------------

GOOD = """\
aims:
- id: A6
  text: supply current
  row: R3
  variable: idd
  max: 15
  unit: uA
"""

BAD_FILES = [
    # (text, line, words in the message)
    (GOOD.replace("  max: 15\n", "  max: 15\n  min: 5\n"), 2, "exactly one bound"),
    (GOOD.replace("  max: 15\n", ""), 2, "exactly one bound"),
    (GOOD.replace("max: 15", "max: fifteen"), 6, "not a finite number"),
    (GOOD.replace("row: R3", "row: R9"), 4, "'R9' is not a row of the specification"),
    (GOOD.replace("variable: idd", "variable: current"), 5, "through variable 'idd'"),
    (GOOD.replace("unit: uA", "unit: mA"), 7, "unit 'mA'"),
    (GOOD.replace("  unit: uA\n", ""), 2, "'unit' missing"),
    (GOOD.replace("row: R3", "row: S3"), 4, "measures no S3"),
    (GOOD + "  sets: [own, cornerFOO]\n", 8, "no condition set 'cornerFOO'"),
    (GOOD + "  where: {supply: [1.2]}\n", 8, "'supply' is not a condition"),
    (GOOD + "  colour: red\n", 8, "unknown key 'colour'"),
    (GOOD + "- id: A6\n  text: again\n  row: R3\n  variable: idd\n  max: 15\n  unit: uA\n",
     8, "given twice"),
    ("aims:\n- id: A8\n  text: pm\n  parameters: [loop, lop]\n  variable: pm\n  min: 45\n"
     "  unit: deg\n", 4, "'lop' is not a parameter"),
    ("aims:\n- id: A8\n  text: pm\n  parameters: [loop]\n  variable: phase\n  min: 45\n"
     "  unit: deg\n", 5, "has no result 'phase'"),
    ("aims:\n- id: A3\n  text: none\n  parameters: [startup]\n  variable: failed_runs\n"
     "  min: 0\n  unit: samples\n", 6, "takes max"),
    ("aims: []\n", 1, "non-empty list"),
    ("aim:\n- id: A1\n", 1, "unknown key 'aim'"),
    ("aims:\n- id: A1\n  id: A2\n", 3, "appears twice"),
    ("aims:\n  - id: A1\n    text: [unclosed\n", 4, "YAML syntax error"),
]


@pytest.mark.parametrize("text,line,words", BAD_FILES, ids=[c[2] for c in BAD_FILES])
def test_bad_aims_file_names_file_and_line(tmp_path, text, line, words):
    p = tmp_path / "aims.yaml"
    p.write_text(text)
    with pytest.raises(A.AimsError) as e:
        A.load_aims(p, load_block(BLOCK).datasheet)
    msg = str(e.value)
    assert msg.startswith(f"{p}:{line}:"), msg
    assert words in msg, msg


def test_good_aims_file_loads(tmp_path):
    p = tmp_path / "aims.yaml"
    p.write_text(GOOD)
    (a,) = A.load_aims(p, load_block(BLOCK).datasheet)
    assert (a.id, a.row, a.side, a.bound, a.line, a.file) == ("A6", "R3", "max", 15.0, 2, p)


@pytest.mark.parametrize("name,line,words", [
    ("garbled.yaml", 10, "YAML syntax error"),
    ("unknown_row.yaml", 6, "'R9' is not a row of the specification"),
    ("unknown_variable.yaml", 7, "has no result 'phase_margin'"),
])
def test_case_files_fail_naming_file_and_line(name, line, words):
    with pytest.raises(A.AimsError) as e:
        A.load_aims(CASES / name, load_block(BLOCK).datasheet)
    assert str(e.value).startswith(f"{CASES / name}:{line}:") and words in str(e.value)


def test_missing_aims_file_names_the_block_declaration_and_line(tmp_path):
    blk = _block_copy(tmp_path, aims="no_such_aims.yaml", write=False)
    with pytest.raises(BlockError) as e:
        load_block(blk)
    n = (blk / "block.yaml").read_text().splitlines().index("aims: no_such_aims.yaml") + 1
    assert str(e.value).startswith(f"{blk / 'block.yaml'}:{n}: aims: file ")
    assert "no_such_aims.yaml not found" in str(e.value)
    # and read directly, the file itself is named
    with pytest.raises(A.AimsError, match=r"no_such_aims\.yaml:0: aims file missing"):
        A.load_aims(blk / "no_such_aims.yaml", load_block(BLOCK).datasheet)


def _report_cli(tmp_path, blk):
    """`orvet report` of the block copy blk on the report cases; (exit code, datasheet path)."""
    res = _results_file(tmp_path, _report_doc())
    out = tmp_path / "ds" / "bgr_core_datasheet.md"
    cases = REPO / "tests" / "cases" / "report"
    rc = cli.main(["report", "--block", str(blk), "--results", str(res), "--built",
                   str(cases / "built.yaml"), "--met", str(cases / "met.yaml"),
                   "--out", str(out)])
    return rc, out


def test_bad_aims_file_stops_the_report(tmp_path, capsys):
    blk = _block_copy(tmp_path, aims_text=(CASES / "garbled.yaml").read_text())
    rc, out = _report_cli(tmp_path, blk)
    err = capsys.readouterr().err
    assert rc == 1 and f"{blk / 'aims.yaml'}:10:" in err and "YAML syntax error" in err
    assert not out.exists()


def test_report_cli_prints_the_blocks_aims(tmp_path, capsys):
    blk = _block_copy(tmp_path)
    rc, out = _report_cli(tmp_path, blk)
    assert rc == 0, capsys.readouterr().err
    assert "## Design aims (the block's own; they gate nothing)" in out.read_text()


# -- a planted swap of min and max -------------------------------------------------------

def load_planted(name, tmp_path, monkeypatch):
    """orvet/aims.py with tests/faults/<name> applied, from a copy (the package's other
    modules are the real ones)."""
    root = apply_fault(name, ["orvet/aims.py"], tmp_path)
    mod_name = "orvet.aims_planted_" + re.sub(r"\W", "_", name)
    spec = importlib.util.spec_from_file_location(mod_name, root / "orvet" / "aims.py")
    mod = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, mod_name, mod)   # dataclasses look their module up there
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("aim_id", FIGURE_AIMS)
def test_planted_min_max_swap_is_caught(aim_id, tmp_path, monkeypatch):
    # tests/faults/aims_min_max_swapped.patch puts each aim's bound on the other side:
    # the just-inside and just-past cases of test_one_condition_at_the_aim read wrongly
    bad = load_planted("aims_min_max_swapped.patch", tmp_path, monkeypatch)
    aim = AIMS[aim_id]
    conds = conditions(aim_id)
    wrong = 0
    for where in ("past", "inside"):
        values = [inside(aim)] * len(conds)
        values[len(conds) // 2] = edge(aim, where)
        d = aim_doc(aim_id, values)
        good = aim_verdict(aim_id, copy.deepcopy(d))
        v = aim_verdict(aim_id, d, AM=bad)
        assert good.status == ("missed" if where == "past" else "met")
        wrong += (v.status != good.status) or (v.value != pytest.approx(good.value))
    assert wrong, f"the planted swap went unnoticed on {aim_id}"
    # on the planted copy the just-inside case is no longer met
    values = [inside(aim)] * len(conds)
    values[0] = edge(aim, "inside")
    assert aim_verdict(aim_id, aim_doc(aim_id, values), AM=bad).status != "met"
