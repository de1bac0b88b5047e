"""orvet.run: which runs are failed samples (no data, an unreadable line, a zero, outside the
working state), the samples of a figure (undecided outside its valid window), the 3-sigma
spread, the harder starts' states, and the results the judge reads from them.

Everything here is built from bgr_core's datasheet with run records and CACE-shaped run
folders made by the test: nothing is simulated."""

from __future__ import annotations

import math
import re
from pathlib import Path

import pytest
import yaml

from orvet import judge as J
from orvet import run as R
from orvet.datasheet import load_datasheet

REPO = Path(__file__).resolve().parents[1]
DATASHEET = REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml"
BUILT = REPO / "blocks" / "bgr" / "built.yaml"
DEAD = "not in the working state: vref = 0.31 outside the working state 0.45..0.75"


@pytest.fixture(scope="module")
def ds():
    return load_datasheet(DATASHEET)


@pytest.fixture(scope="module")
def one_seed(ds):
    """The datasheet with one Monte Carlo seed (as CI's short form cuts it), for the cases
    that build whole results documents."""
    return ds.for_run("schematic", 1)[0]


def good_values(point, variables):
    """What a bench of bgr_core writes for a run in the working state (SI)."""
    vdd = float(point.conditions.get("vdd") or 1.2)
    vref = 0.6 + 1e-3 * (vdd - 1.2)       # 1 mV/V of line regulation
    v = {"vref": vref, "idd": 12e-6, "tsettle": 20e-6, "vref_op": vref + 1e-7,
         "op_gap": 1e-7, "psrr": 60.0, "noise": 5e-6, "ugf": 2e5, "pm": 60.0, "gm": 12.0}
    # a variable of a bench these cases do not know: any number that is not 0
    return {k: [v.get(k, 1.0)] for k in variables if k is not None}


def records(ds, pname, values=None, failure=None):
    """Run records of every run of one parameter; ``values(point)`` and ``failure(point)``
    override what a run gave."""
    out = []
    variables = ds.parameters[pname].variables
    for p in ds.expand(pname):
        vals = values(p) if values else None
        vals = vals if vals is not None else good_values(p, variables)
        why = failure(p) if failure else None
        out.append(R.RunRecord(p, {} if why else vals, why, None, vals))
    return out


def all_records(ds, **by_param):
    runs = {p: records(ds, p) for p in ds.parameters}
    runs.update(by_param)
    return runs


def results(ds, runs, form=None, view="schematic"):
    """The results document of these runs, validated by the judge as it reads it."""
    doc = R.build_results(ds, runs, view=view, ran="ngspice", reason="test",
                          command="orvet run", commit="0" * 40,
                          inputs=[{"path": "x", "sha256": "0" * 64}],
                          block={"name": "bgr", "folder": str(REPO / "blocks" / "bgr")},
                          form=form)
    return doc, J.validate_results(doc, f"{view}.json", check_inputs=False)


def cond_of(ds, pname, point):
    return R._report_conditions(ds, pname, point)


# -- run_failure: a zero, or a state outside the datasheet's working state -----------

def test_the_working_state_of_the_datasheet(ds):
    # the windows the cases below sit at the edges of
    assert ds.working_state == {"vref": (0.45, 0.75), "idd": (5e-6, None)}


INSIDE = {"vref": [0.6], "idd": [12e-6], "tsettle": [20e-6]}
AC_INSIDE = {"vref": [0.6], "idd": [12e-6], "vref_op": [0.6000001], "op_gap": [1e-7],
             "psrr": [60.0], "noise": [5e-6]}


@pytest.mark.parametrize("values", [INSIDE, AC_INSIDE], ids=["tran", "ac"])
def test_a_run_in_the_working_state_is_no_failure(ds, values):
    assert R.run_failure(values, ds.working_state) is None


@pytest.mark.parametrize("var", ["vref", "idd", "tsettle", "vref_op", "psrr", "noise"])
def test_an_exact_zero_in_any_measurement_is_a_failure(ds, var):
    values = {k: list(v) for k, v in AC_INSIDE.items()} | {"tsettle": [20e-6]}
    values[var] = [0.0]
    why = R.run_failure(values, ds.working_state)
    assert why == (f"measurement of exactly 0 ({var}): the simulation did not run to the end")


def test_the_op_check_may_be_exactly_zero_and_nothing_else(ds):
    # the op of the PSRR bench may land exactly on the transient's VREF: op_gap 0 is a
    # figure (orvet.may_be_zero); a zero in any other variable is still a failed run
    assert ds.may_be_zero == ("op_gap",)
    assert R.run_failure(dict(AC_INSIDE, op_gap=[0.0]), ds.working_state, ds.may_be_zero) is None
    why = R.run_failure(dict(AC_INSIDE, op_gap=[0.0], psrr=[0.0]), ds.working_state,
                        ds.may_be_zero)
    assert why.startswith("measurement of exactly 0 (psrr):")


@pytest.mark.parametrize("var,x,window", [
    ("vref", 0.31, "0.45..0.75"),            # the low-current state of the core
    ("vref", 0.8, "0.45..0.75"),
    ("vref", -0.1, "0.45..0.75"),
    ("idd", 4e-6, ">= 5e-06"),
    ("idd", 1e-9, ">= 5e-06"),
])
def test_a_run_outside_the_working_state_is_a_failure_naming_the_variable(ds, var, x, window):
    values = dict(INSIDE, **{var: [x]})
    assert R.run_failure(values, ds.working_state) == \
        f"not in the working state: {var} = {x:.6g} outside the working state {window}"


EDGE = 1e-9


@pytest.mark.parametrize("var,x,failed", [
    ("vref", 0.45, False), ("vref", 0.45 * (1 + EDGE), False), ("vref", 0.45 * (1 - EDGE), True),
    ("vref", 0.75, False), ("vref", 0.75 * (1 - EDGE), False), ("vref", 0.75 * (1 + EDGE), True),
    ("idd", 5e-6, False), ("idd", 5e-6 * (1 + EDGE), False), ("idd", 5e-6 * (1 - EDGE), True),
    ("idd", 1.0, False),                     # no upper side to the current's window
])
def test_working_state_edges(ds, var, x, failed):
    why = R.run_failure(dict(INSIDE, **{var: [x]}), ds.working_state)
    assert (why is not None) == failed, why
    if failed:
        assert why.startswith(f"not in the working state: {var} = ")


def test_both_variables_outside_are_both_named(ds):
    why = R.run_failure({"vref": [0.31], "idd": [1e-6], "tsettle": [20e-6]}, ds.working_state)
    assert why == ("not in the working state: vref = 0.31 outside the working state 0.45..0.75; "
                   "idd = 1e-06 outside the working state >= 5e-06")


# -- reading a CACE-shaped run folder: a bad data file is a failed sample --------------

def write_runs(ds, pname, root, line=None):
    """A CACE-shaped folder of every run of ``pname``: conditions.yaml, the bench deck and
    the one-line data file; ``line(point)`` gives the text of a data file."""
    param = ds.parameters[pname]
    stem = Path(param.template).stem
    folder = root / pname
    files = []
    for p in ds.expand(pname):
        d = folder / p.reldir
        d.mkdir(parents=True)
        (d / "conditions.yaml").write_text(yaml.safe_dump(p.conditions))
        (d / f"{stem}.spice").write_text("* bench\nx1 vdd vref 0 bgr_core\n.end\n")
        vals = good_values(p, param.variables)
        text = " ".join(f"{vals[v][0]:.9g}" for v in param.variables) + "\n"
        f = d / f"{stem}_{p.index}{param.suffix}"
        f.write_text(line(p) if line else text)
        files.append(f)
    return folder, files


def _drop_last(f):
    f.write_text(" ".join(f.read_text().split()[:-1]) + "\n")


def _garble_last(f):
    fields = f.read_text().split()
    f.write_text(" ".join(fields[:-1] + [fields[-1].replace("e", "q")]) + "\n")


def _zero_first(f):
    fields = f.read_text().split()
    f.write_text(" ".join(["0"] + fields[1:]) + "\n")


def _nan_second(f):
    fields = f.read_text().split()
    f.write_text(" ".join(fields[:1] + ["nan"] + fields[2:]) + "\n")


def _dead(f):
    fields = f.read_text().split()
    f.write_text(" ".join(["0.31"] + fields[1:]) + "\n")


CORRUPT = {
    "missing": (lambda f: f.unlink(), r"{f}: no result file \(the bench wrote no data\)"),
    "empty": (lambda f: f.write_text(""), r"{f}: result file is empty"),
    "blank lines": (lambda f: f.write_text("\n  \n"), r"{f}: result file is empty"),
    "garbled field": (_garble_last, r"{f}:1: \w+ = '[^']*q[^']*' is not a number"),
    "nan field": (_nan_second, r"{f}:1: idd = nan is not finite"),
    "a field short": (_drop_last, r"{f}:1: {n1} fields, expected {n}"),
    "a field too many": (lambda f: f.write_text(f.read_text().strip() + " 1.0\n"),
                         r"{f}:1: {n2} fields, expected {n}"),
    "a zero": (_zero_first, r"measurement of exactly 0 \(vref\)"),
    "low-current state": (_dead, r"not in the working state: vref = 0\.31"),
}
BENCHES = ["psrr", "linereg", "startup", "startup_rest", "startup_slow"]


@pytest.fixture(scope="module")
def run_folders(ds, tmp_path_factory):
    """One good CACE-shaped folder per bench, written once; a case damages one data file
    and puts it back."""
    root = tmp_path_factory.mktemp("runs")
    return {pname: write_runs(ds, pname, root) for pname in BENCHES}


# each kind of damage at a middle run; no data, and a zero, at the first and last run too
DAMAGE = [(how, "middle") for how in CORRUPT] + [(how, at) for how in ("missing", "a zero")
                                                  for at in ("first", "last")]


@pytest.mark.parametrize("how,at", DAMAGE)
@pytest.mark.parametrize("pname", BENCHES)
def test_a_bad_data_file_of_each_new_bench_is_a_failed_sample(ds, run_folders, pname, how, at):
    folder, files = run_folders[pname]
    i = {"first": 0, "middle": len(files) // 2, "last": len(files) - 1}[at]
    corrupt, pattern = CORRUPT[how]
    good = files[i].read_text()
    corrupt(files[i])
    try:
        recs = R.read_parameter_runs(ds, pname, folder)  # never raises for a bad data file
    finally:
        files[i].write_text(good)
    assert len(recs) == len(files)
    n = len([v for v in ds.parameters[pname].variables if v is not None])
    want = pattern.format(f=re.escape(str(files[i])), n=n, n1=n - 1, n2=n + 1)
    assert re.search(want, recs[i].failure or ""), recs[i].failure
    assert recs[i].values == {}                           # never a figure
    assert all(r.failure is None and r.values for k, r in enumerate(recs) if k != i)


def test_a_run_that_stopped_says_where_ngspice_stopped(ds, tmp_path):
    folder, files = write_runs(ds, "startup", tmp_path)
    files[3].unlink()
    (files[3].parent / "ngspice.stderr").write_text(
        "Warning: something\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n")
    _zero_first(files[5])
    (files[5].parent / "ngspice.stdout").write_text("tran aborted: Timestep too small\n")
    recs = R.read_parameter_runs(ds, "startup", folder)
    assert "no result file" in recs[3].failure and "Timestep too small" in recs[3].failure
    assert recs[5].failure.startswith("measurement of exactly 0 (vref)")
    assert "(ngspice: tran aborted: Timestep too small)" in recs[5].failure


def test_a_run_folder_that_does_not_match_the_datasheet_is_an_error(ds, tmp_path):
    # a missing run folder or conditions that are not the datasheet's are no failed
    # sample: the results cannot be read at all
    folder, files = write_runs(ds, "psrr", tmp_path)
    cfile = files[0].parent / "conditions.yaml"
    cfile.write_text(yaml.safe_dump(yaml.safe_load(cfile.read_text()) | {"corners": "mos_ff"}))
    with pytest.raises(R._ReadError, match=r"conditions\.yaml: corners = 'mos_ff'"):
        R.read_parameter_runs(ds, "psrr", folder)


def test_an_op_gap_of_zero_read_from_its_data_file_is_a_figure(ds, run_folders):
    folder, files = run_folders["psrr"]
    good = files[2].read_text()
    fields = good.split()
    fields[3] = "0"                  # op_gap: vref idd vref_op op_gap psrr noise
    files[2].write_text(" ".join(fields) + "\n")
    try:
        recs = R.read_parameter_runs(ds, "psrr", folder)
    finally:
        files[2].write_text(good)
    assert recs[2].failure is None and recs[2].values["op_gap"] == [0.0]


# -- the failed sample reaches the judge with its conditions ----------------------------

@pytest.mark.parametrize("how", ["missing", "garbled field", "a field short", "low-current state"])
@pytest.mark.parametrize("pname,row,result", [
    ("psrr", "R5", "psrr"), ("linereg", "R4", "linereg"), ("startup", "R6", "tsettle"),
    ("startup_rest", "R6", "tsettle"), ("startup_slow", "R6", "tsettle")])
def test_a_bad_data_file_misses_its_row_named_with_its_conditions(one_seed, run_folders, pname,
                                                                  row, result, how):
    ds = one_seed        # the benches read here have no Monte Carlo seed to cut
    folder, files = run_folders[pname]
    i = len(files) // 2
    good = files[i].read_text()
    CORRUPT[how][0](files[i])
    try:
        recs = R.read_parameter_runs(ds, pname, folder)
    finally:
        files[i].write_text(good)
    doc, res = results(ds, all_records(ds, **{pname: recs}))
    point = ds.expand(pname)[i]
    cond = cond_of(ds, pname, point)
    failed = [s for s in doc["parameters"][result]["samples"] if s.get("failure")]
    assert len(failed) == 1 and failed[0]["value"] is None
    if pname == "linereg":
        # the collated set of the run (its VDD steps) is the failed sample
        assert failed[0]["conditions"] == {k: v for k, v in cond.items() if k != "vdd"}
        assert str(point.reldir) in failed[0]["failure"]
    else:
        assert failed[0]["conditions"] == cond
    v = J.judge_row(J.S.ROW_BY_ID[row], "schematic", res, J.load_built(BUILT))
    assert v.status == "missed", v.reason
    assert J.format_conditions(failed[0]["conditions"]) in v.reason
    # the run's folder records it too
    assert doc["runs"][pname]["failed"] == [{"conditions": cond, "failure": recs[i].failure}]


# -- _row_samples: a run outside its figure's valid window is undecided -----------------

def _psrr_record(ds, op_gap, index=0):
    p = ds.expand("psrr")[index]
    vals = good_values(p, ds.parameters["psrr"].variables)
    vals["op_gap"] = [op_gap]
    return R.RunRecord(p, vals, None, None, vals)


@pytest.mark.parametrize("op_gap,undecided", [
    (0.2e-3, True), (0.05e-3, False), (0.0001, False), (0.0001 * (1 + EDGE), True),
    (0.0001 * (1 - EDGE), False), (1e-9, False)])
@pytest.mark.parametrize("result", ["psrr", "noise"])
def test_a_run_outside_the_valid_window_is_undecided(ds, result, op_gap, undecided):
    r = ds.results[result]
    assert r.valid == {"op_gap": (None, 1e-4)}       # the op check of the PSRR bench: 0.1 mV
    (s,) = R._row_samples(ds, r, "psrr", [_psrr_record(ds, op_gap)], [])
    assert s["value"] == pytest.approx(60.0 if result == "psrr" else 5.0)
    assert ("undecided" in s) == undecided
    if undecided:
        assert s["undecided"] == f"op_gap = {op_gap:.6g} outside <= 0.0001"
    assert "failure" not in s


def test_row_samples_in_the_result_unit_with_failed_runs_kept(ds):
    recs = records(ds, "startup")[:3]
    recs[1] = R.RunRecord(recs[1].point, {}, DEAD, None, {"vref": [0.31], "idd": [1e-6],
                                                           "tsettle": [20e-6]})
    out = R._row_samples(ds, ds.results["tsettle"], "startup", recs, [])
    assert [s["value"] for s in out] == [pytest.approx(20.0), None, pytest.approx(20.0)]
    assert out[1] == {"conditions": cond_of(ds, "startup", recs[1].point), "value": None,
                      "failure": DEAD}


def test_row_samples_keep_only_the_runs_at_the_results_conditions(ds):
    # R1's VREF is taken at 27 C: the tc_mc runs at other temperatures give none
    recs = records(ds, "tc_mc")
    out = R._row_samples(ds, ds.results["vref"], "tc_mc", recs, [])
    assert len(out) == len([r for r in recs if str(r.point.conditions["temperature"]) == "27"])
    assert {s["conditions"]["temperature"] for s in out} == {27}


# -- _three_sigma_samples: 3 x the sample standard deviation over the seeds -------------

def _mc_records(ds, vref_by_seed, other=0.5):
    """tc_mc runs of the first len(vref_by_seed) seeds: VREF at 27 C from the table, at the
    other temperatures ``other`` (which the 27 C spread must not see)."""
    short, _ = ds.for_run("schematic", len(vref_by_seed))

    def vals(p):
        t = str(p.conditions["temperature"])
        v = vref_by_seed[int(p.conditions["iterations"]) - 1] if t == "27" else other
        return {"vref": [v], "idd": [12e-6], "tsettle": [20e-6]}
    return short, records(short, "tc_mc", vals)


@pytest.mark.parametrize("order", ["as run", "reversed"])
@pytest.mark.parametrize("vrefs,mean,sigma", [
    # mean 0.601, squares 16 + 1 + 25 (uV^2 x 1e-6) over n - 1 = 2: sigma = sqrt(21) mV
    ([0.597, 0.600, 0.606], 0.601, math.sqrt(21e-6)),
    ([0.606, 0.597, 0.600], 0.601, math.sqrt(21e-6)),
    # four seeds: mean 0.603, squares 9 + 1 + 4 + 16 over n - 1 = 3: sigma = sqrt(10) mV
    ([0.607, 0.601, 0.604, 0.600], 0.603, math.sqrt(10e-6)),
])
def test_three_sigma_of_unequal_inputs_in_both_orders(ds, order, vrefs, mean, sigma):
    short, recs = _mc_records(ds, vrefs)
    if order == "reversed":
        recs = recs[::-1]
    (s,) = R._three_sigma_samples(short, short.results["spread"], "tc_mc", recs)
    assert s["n"] == len(vrefs)
    assert s["mean"] == pytest.approx(mean, abs=1e-12)
    assert s["sigma"] == pytest.approx(sigma, rel=1e-9)
    assert s["value"] == pytest.approx(3 * sigma * 1e3, rel=1e-9)     # in mV
    assert s["conditions"]["temperature"] == 27 and "iterations" not in s["conditions"]
    assert "undecided" not in s


def test_three_sigma_with_a_failed_seed_is_undecided_and_printed(ds):
    short, recs = _mc_records(ds, [0.597, 0.600, 0.606])
    k = next(i for i, r in enumerate(recs) if str(r.point.conditions["temperature"]) == "27"
             and str(r.point.conditions["iterations"]) == "2")
    recs[k] = R.RunRecord(recs[k].point, {}, DEAD, None, None)
    (s,) = R._three_sigma_samples(short, short.results["spread"], "tc_mc", recs)
    # the two seeds left, 0.597 and 0.606 V: sigma = 9 mV / sqrt(2)
    assert s["n"] == 2 and s["value"] == pytest.approx(3 * 9.0 / math.sqrt(2))
    assert s["undecided"] == f"1 of 3 samples failed: iterations 2: {DEAD}"


def test_three_sigma_of_one_seed_is_undecided(ds):
    short, recs = _mc_records(ds, [0.6])
    (s,) = R._three_sigma_samples(short, short.results["spread"], "tc_mc", recs)
    assert s["value"] is None and s["n"] == 1 and s["undecided"] == "fewer than two samples"


# -- _state_failures: a harder start that ends outside the working state fails R6 --------

def test_state_failures_add_only_the_failed_runs_of_the_harder_starts(ds):
    r = ds.results["tsettle"]
    assert r.state_from == ("startup_slow", "startup_rest", "startup_slow_mc", "startup_rest_mc")
    bad_slow, bad_rest = {4, 20}, {0}
    runs = {
        "startup_slow": records(ds, "startup_slow",
                                failure=lambda p: DEAD if p.index in bad_slow else None),
        "startup_rest": records(ds, "startup_rest",
                                failure=lambda p: DEAD if p.index in bad_rest else None),
        # a failed run of a bench that is not a harder start adds nothing here
        "psrr": records(ds, "psrr", failure=lambda p: DEAD),
    }
    out = R._state_failures(ds, r, runs)
    want = [{"conditions": cond_of(ds, pname, p), "value": None,
             "failure": f"{pname}: {DEAD}"}
            for pname, bad in (("startup_slow", bad_slow), ("startup_rest", bad_rest))
            for p in ds.expand(pname) if p.index in bad]
    assert out == want
    assert out[0]["conditions"]["ramp"] == "1m" and out[2]["conditions"]["vstart"] == 1.2
    runs = {p: records(ds, p) for p in r.state_from}
    assert R._state_failures(ds, r, runs) == []


def test_a_harder_start_in_another_state_misses_r6(one_seed):
    ds = one_seed
    recs = records(ds, "startup_rest", failure=lambda p: DEAD if p.index == 7 else None)
    _, res = results(ds, all_records(ds, startup_rest=recs))
    v = J.judge_row(J.S.ROW_BY_ID["R6"], "schematic", res, J.load_built(BUILT))
    assert v.status == "missed"
    p = ds.expand("startup_rest")[7]
    assert f"{J.format_conditions(cond_of(ds, 'startup_rest', p))} (startup_rest: {DEAD})" \
        in v.reason


# -- the results of every bench, as the judge reads them --------------------------------

@pytest.fixture(scope="module")
def clean_short_run(ds):
    """Every run of CI's short form (2 seeds) in the working state and inside every limit."""
    short, form = ds.for_run("schematic", 2)
    return results(short, all_records(short), form=form)


@pytest.mark.parametrize("row", ["R2", "R3", "R4", "R5", "R6"])
def test_results_of_every_bench_meet_each_built_row(clean_short_run, row):
    _, res = clean_short_run
    j = J.judge([res], J.load_built(BUILT), [])
    v = j.verdict(row, "schematic")
    assert v.status == "met", v.reason
    assert v.sets_judged == ("own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP",
                             "montecarlo")


def test_short_form_run_is_on_the_unmet_list(clean_short_run):
    doc, res = clean_short_run
    assert {v["seeds"] for v in doc["form"]["monte_carlo"].values()} == {2}
    j = J.judge([res], J.load_built(BUILT), [])
    assert any(u.id == "C1" and "the short form, 2 of 30 seeds" in str(u) for u in j.unmet)


def test_both_views_inside_every_limit_give_no_judge_failure(ds):
    # the block's datasheet and declaration, every run of both views in the working state
    # and inside every limit: the judge must not fail (a row met at schematic level is
    # held in the extracted view over the sets declared for it)
    out = []
    for view in ("schematic", "extracted"):
        short, form = ds.for_run(view, 2)
        out.append(results(short, all_records(short), form=form, view=view)[1])
    b = J.load_built(BUILT)
    j = J.judge(out, b, [])
    assert j.failures == []
    # each row is judged in the extracted view over the sets declared for it: its own
    # conditions and the four corner-library sets, no Monte Carlo
    for row in ("R2", "R3", "R4", "R5", "R6"):
        v = j.verdict(row, "extracted")
        assert v.status == "met" and v.sets_judged == b.sets(row, "extracted"), (row, v.reason)
        assert v.sets_judged == ("own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP")


def test_line_regulation_samples_carry_their_vdd_curve(clean_short_run):
    doc, _ = clean_short_run
    for s in doc["parameters"]["linereg"]["samples"]:
        assert [d for d, _ in s["vref_vs_vdd"]] == [1.08, 1.2, 1.32]
        assert s["value"] == pytest.approx(1.0, rel=1e-6)      # 1 mV/V, as written above
