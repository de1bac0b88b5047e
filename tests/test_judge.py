"""orvet.judge: verdicts at each limit, over every corner set, temperature and Monte Carlo
sample, failed and undecided samples, removed/garbled input, met record, views, CLI, and
planted judge bugs (tests/faults/judge_*.patch) that these cases catch."""

import copy
import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from orvet import cli
from orvet import judge as J
from orvet import spec as S
from orvet.provenance import sha256
from tests.faultlib import apply_fault

CASES = Path(__file__).parent / "cases" / "judge"
COMMIT = "0123456789abcdef0123456789abcdef01234567"


# -- helpers ------------------------------------------------------------------

INPUTS = [{"path": str(CASES / "run_inputs.txt"), "sha256": sha256(CASES / "run_inputs.txt")}]


def header(view="schematic", path="cace"):
    return {"format": J.FORMAT, "status": "ok", "block": "bgr", "block_dir": "blocks/bgr",
            "cell": "bgr_core", "view": view, "path": path, "command": "make datasheet",
            "commit": COMMIT, "date": "2025-01-01T00:00:00Z", "inputs": INPUTS,
            "cace_summary": [] if path == "cace" else None, "figures": [], "parameters": {}}


def spec_limits(row_id):
    """The limits a datasheet equal to the specification gives a row, in its unit."""
    row = S.ROW_BY_ID[row_id]
    entries = []
    if row.lo is not None:
        entries.append({"entry": "minimum", "calculation": "minimum", "limit": "above",
                        "value": row.lo, "unit": row.unit, "line": 1})
    if row.hi is not None:
        entries.append({"entry": "maximum", "calculation": "maximum", "limit": "below",
                        "value": row.hi, "unit": row.unit, "line": 1})
    return {"lo": row.lo, "hi": row.hi, "entries": entries}


def sample(value, **cond):
    return {"conditions": cond, "value": value}


def section_conditions(section):
    """What a run at one corner-set section records (orvet.models CONDITIONS): that
    library at the section, the other three typical."""
    c = {"corner": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ"}
    key = {"mos": "corner", "hbt": "hbt", "res": "res", "cap": "cap"}[section.split("_")[0]]
    c[key] = section
    return c


def at(section, **more):
    """The conditions of a run at one corner-set section, with ``more`` (temperature, vdd)."""
    return section_conditions(section) | more


def tc_curve(tc, temps, v27=0.6):
    """A linear VREF(T) over ``temps`` whose box-method TC is exactly ``tc``."""
    return [[t, v27 * (1 + tc * 1e-6 * (t - 27))] for t in temps]


def tc_sample(section, tc, v27=0.6):
    """A run at one corner-set section whose linear VREF(T) has box-method TC ``tc``."""
    temps = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
    return {"conditions": section_conditions(section), "value": tc,
            "vref_vs_temp": tc_curve(tc, temps, v27)}


def doc(row_id, samples, view="schematic", name=None, form=None):
    d = header(view)
    row = S.ROW_BY_ID[row_id]
    d["parameters"][name or row_id.lower()] = {"row": row_id, "unit": row.unit,
                                               "samples": samples,
                                               "limits": spec_limits(row_id)}
    if form is not None:
        d["form"] = form
    return d


def multi_doc(samples_by_row, view="schematic"):
    """One results document holding several rows."""
    d = header(view)
    for rid, samples in samples_by_row.items():
        d["parameters"][rid.lower()] = doc(rid, samples)["parameters"][rid.lower()]
    return d


def res(d, name="mem.json", JM=J):
    return JM.validate_results(d, name)


def built(rows, items=None, views=("schematic",), JM=J):
    """A declaration: rows map to one list of sets for both views, or to {view: [sets]}."""
    per_view = {k: ({vw: tuple(v) for vw in S.VIEWS} if isinstance(v, (list, tuple))
                    else {vw: tuple(s) for vw, s in v.items()}) for k, v in rows.items()}
    return JM.Built(Path("test-built.yaml"), tuple(views), {}, dict(items or {}), per_view, {})


def verdict(d, rows, items=None, met=(), row=None, view="schematic", JM=J):
    j = JM.judge([res(d, JM=JM)], built(rows, items, JM=JM), list(met))
    rid = row or next(iter(rows))
    return j.verdict(rid, view), j


def r1_samples(edge=None, at=0):
    # R1's own set is the Monte Carlo set at 27 C after trim: 30 seeds of corner mc
    out = [sample(0.600, corner="mc", temperature=27, trim_code=16, iterations=i)
           for i in range(1, S.MC_RUNS + 1)]
    if edge is not None:
        out[at]["value"] = edge
    return out


def r6_samples(edge=None, at=0):
    out = []
    for need in S.ROW_BY_ID["R6"].own.needs:
        out.append(sample(20.0, **dict(need.match)))
    if edge is not None:
        out[at]["value"] = edge
    return out


TRIM_BUILT = {"T1": "test", "C1": "test"}

# The *Orvet specification*, Temperature paragraph: R3-R6 are judged at these
# temperatures at every corner set and Monte Carlo sample.
TEMPS = (-40, 27, 125)
# Every condition set a binding row of bgr_core is built to be judged over (its built.yaml).
FULL_SETS = ["own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP", "montecarlo"]
# The corner-set sections the benches of bgr_core run (its datasheet); start-up (R6)
# runs every MOS corner.
SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "hbt_bcs", "hbt_wcs", "res_bcs", "res_wcs",
            "cap_bcs", "cap_wcs")
SECTIONS_R6 = SECTIONS[:3] + ("mos_sf", "mos_fs") + SECTIONS[3:]
SEEDS = 30
INSIDE = {"R3": 10.0, "R4": 1.0, "R5": 70.0, "R6": 20.0}
PAST = {"R3": 20.001, "R4": 3.001, "R5": 49.999, "R6": 50.001}
JUST_INSIDE = {"R3": 19.999, "R4": 2.999, "R5": 50.001, "R6": 49.999}
FAILURE = "not in the working state: vref = 0.31 outside the working state 0.45..0.75"


def vdd_curve(lr, sign=1):
    """VREF at 1.08, 1.2 and 1.32 V whose steepest step is ``lr`` mV/V (the first step half
    as steep); ``sign`` -1 gives the falling curve of the same |slope|."""
    v2 = 0.6 + sign * 0.5 * lr * 1e-3 * 0.12
    return [[1.08, 0.6], [1.2, v2], [1.32, v2 + sign * lr * 1e-3 * 0.12]]


def row_sample(rid, value, **cond):
    """A sample of R3-R6 with the conditions its bench records (R5's row names 100 Hz; R4's
    VDD is swept, its curve goes with the sample)."""
    c = dict(cond)
    if rid in ("R3", "R5", "R6"):
        c.setdefault("vdd", 1.2)
    if rid == "R5":
        c.setdefault("frequency", 100)
    s = {"conditions": c, "value": value}
    if rid == "R4":
        s["vref_vs_vdd"] = vdd_curve(value)
    return s


def corner_samples(rid, value=None):
    secs = SECTIONS_R6 if rid == "R6" else SECTIONS
    return [row_sample(rid, INSIDE[rid] if value is None else value,
                       **section_conditions(s), temperature=t) for s in secs for t in TEMPS]


def mc_samples(rid, seeds=SEEDS, value=None):
    return [row_sample(rid, INSIDE[rid] if value is None else value, corner="mc",
                       iterations=k, temperature=t) for t in TEMPS for k in range(1, seeds + 1)]


def place(group, at):
    return {"first": 0, "middle": len(group) // 2, "last": len(group) - 1}[at]


def load_planted(name, tmp_path, monkeypatch):
    """orvet/judge.py with tests/faults/<name> applied, from a copy (the package's other
    modules are the real ones)."""
    root = apply_fault(name, ["orvet/judge.py"], tmp_path)
    mod_name = "orvet.judge_planted_" + re.sub(r"\W", "_", name)
    spec = importlib.util.spec_from_file_location(mod_name, root / "orvet" / "judge.py")
    mod = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, mod_name, mod)   # dataclasses look their module up there
    spec.loader.exec_module(mod)
    return mod


# -- limits: just past each side fails, just inside passes, in both orders -------

LIMIT_CASES = [
    # row, edge value, status
    ("R1", 0.59699, "missed"), ("R1", 0.59701, "met"), ("R1", 0.597, "met"),
    ("R1", 0.60301, "missed"), ("R1", 0.60299, "met"), ("R1", 0.603, "met"),
    ("R3", 20.001, "missed"), ("R3", 19.999, "met"), ("R3", 20.0, "met"),
    ("R4", 3.001, "missed"), ("R4", 2.999, "met"),
    ("R5", 49.999, "missed"), ("R5", 50.001, "met"), ("R5", 50.0, "met"),
    ("R6", 50.001, "missed"), ("R6", 49.999, "met"),
]


def _edge_doc(rid, edge, at):
    """One sample at ``edge`` (the first, a middle one or the last), the rest inside."""
    if rid == "R1":
        n = S.MC_RUNS
        return doc("R1", r1_samples(edge, n // 2 if at == "mid" else at))
    if rid == "R6":
        n = len(S.ROW_BY_ID["R6"].own.needs)
        return doc("R6", r6_samples(edge, n // 2 if at == "mid" else at))
    samples = [row_sample(rid, INSIDE[rid], **section_conditions(c), temperature=t)
               for c in ("mos_tt", "mos_ss", "mos_ff") for t in TEMPS]
    i = len(samples) // 2 if at == "mid" else at
    samples[i] = row_sample(rid, edge, **samples[i]["conditions"])
    return doc(rid, samples)


def _at(samples, at):
    return samples[len(samples) // 2 if at == "mid" else at]


@pytest.mark.parametrize("at", [0, "mid", -1], ids=["edge-first", "edge-middle", "edge-last"])
@pytest.mark.parametrize("rid,edge,status", LIMIT_CASES,
                         ids=[f"{r}-{e}-{s}" for r, e, s in LIMIT_CASES])
def test_limit_edges(rid, edge, status, at):
    d = _edge_doc(rid, edge, at)
    v, j = verdict(d, {rid: ["own"]}, TRIM_BUILT if rid == "R1" else None)
    assert v.status == status, v.reason
    # the worst value reported is the edge sample, at its own condition
    row = S.ROW_BY_ID[rid]
    side = "min" if (row.lo is not None and (row.hi is None or edge < (row.lo + row.hi) / 2)) \
        else "max"
    w = next(w for w in v.worst if w.side == side)
    assert w.value == edge
    assert w.conditions == _at(d["parameters"][rid.lower()]["samples"], at)["conditions"]


@pytest.mark.parametrize("order", ["as run", "reversed"])
@pytest.mark.parametrize("at", ["first", "middle", "last"])
@pytest.mark.parametrize("group", ["corner sets", "montecarlo"])
@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("rid", ["R3", "R4", "R5", "R6"])
def test_one_condition_at_the_limit_over_every_set(rid, where, group, at, order):
    # every corner-set section and Monte Carlo seed at -40, 27 and 125 C, one of them just
    # past (or just inside) the limit at the first, a middle or the last place of its set
    corners, mc = corner_samples(rid), mc_samples(rid)
    target = corners if group == "corner sets" else mc
    i = place(target, at)
    edge = PAST[rid] if where == "past" else JUST_INSIDE[rid]
    target[i] = row_sample(rid, edge, **target[i]["conditions"])
    samples = corners + mc
    if order == "reversed":
        samples.reverse()
    v, _ = verdict(doc(rid, samples), {rid: FULL_SETS})
    assert v.status == ("missed" if where == "past" else "met"), v.reason
    (w,) = v.worst
    assert w.side == ("min" if rid == "R5" else "max")
    assert w.value == edge and w.conditions == target[i]["conditions"]
    assert v.sets_judged == tuple(FULL_SETS)


@pytest.mark.parametrize("rid,far", [("R3", 0.1), ("R4", 0.0), ("R5", 1000.0), ("R6", 0.1)])
def test_a_one_sided_row_has_no_limit_on_its_other_side(rid, far):
    corners = corner_samples(rid)
    corners[4] = row_sample(rid, far, **corners[4]["conditions"])
    v, _ = verdict(doc(rid, corners + mc_samples(rid)), {rid: FULL_SETS})
    assert v.status == "met", v.reason
    assert len(v.worst) == 1


def _psrr_one_low_case(at, order, group="corner sets"):
    """R5 over every set with one sample just under 50 dB: a lower limit, so the least
    sample is the one judged."""
    corners, mc = corner_samples("R5"), mc_samples("R5")
    target = corners if group == "corner sets" else mc
    i = place(target, at)
    target[i] = row_sample("R5", PAST["R5"], **target[i]["conditions"])
    samples = corners + mc
    return doc("R5", samples if order == "as run" else samples[::-1]), target[i]["conditions"]


@pytest.mark.parametrize("order", ["as run", "reversed"])
@pytest.mark.parametrize("at", ["first", "middle", "last"])
def test_psrr_is_a_minimum(at, order):
    # PSRR is held from below: the least sample is its figure, in both orders
    d, cond = _psrr_one_low_case(at, order)
    v, _ = verdict(d, {"R5": FULL_SETS})
    assert v.status == "missed"
    assert [(w.side, w.value, w.conditions) for w in v.worst] == [("min", 49.999, cond)]


@pytest.mark.parametrize("order", ["as run", "reversed"])
@pytest.mark.parametrize("at", ["first", "middle", "last"])
def test_planted_greatest_psrr_against_its_lower_limit_is_caught(at, order, tmp_path,
                                                                 monkeypatch):
    # tests/faults/judge_min_for_max_lower_limit.patch: the judge takes the greatest
    # sample against a lower limit.  It still meets an all-inside set, and meets the set
    # test_psrr_is_a_minimum misses: that test is what catches it.
    bad = load_planted("judge_min_for_max_lower_limit.patch", tmp_path, monkeypatch)
    good, _ = verdict(doc("R5", corner_samples("R5") + mc_samples("R5")), {"R5": FULL_SETS},
                      JM=bad)
    assert good.status == "met"
    for group in ("corner sets", "montecarlo"):
        d, _ = _psrr_one_low_case(at, order, group)
        v, _ = verdict(d, {"R5": FULL_SETS}, JM=bad)
        assert v.status == "met" and v.worst[0].value == INSIDE["R5"]


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("rid,step", [("R3", 0.1), ("R4", 0.02), ("R5", 0.1), ("R6", 0.3)])
def test_worst_monte_carlo_sample_of_unequal_inputs(rid, step, order):
    # every Monte Carlo sample its own value, all inside; the greatest (an upper limit) or
    # the least (PSRR) is the figure, named with its seed and temperature, in both orders
    mc = mc_samples(rid)
    sign = -1 if rid == "R5" else 1
    base = 60.0 if rid == "R5" else INSIDE[rid]
    mc = [row_sample(rid, base + sign * step * k, **s["conditions"]) for k, s in enumerate(mc)]
    if order == "falling":
        mc.reverse()
    worst = max(mc, key=lambda s: sign * s["value"])
    assert worst["conditions"]["iterations"] == 30 and worst["conditions"]["temperature"] == 125
    v, _ = verdict(doc(rid, corner_samples(rid) + mc), {rid: FULL_SETS})
    assert v.status == "met", v.reason
    (w,) = v.worst
    assert w.value == pytest.approx(base + sign * step * (len(mc) - 1))
    assert w.conditions == worst["conditions"]
    assert v.worst_at() == J.format_conditions(worst["conditions"])


@pytest.mark.parametrize("bad_corner", ["mos_tt", "mos_ss", "mos_ff"])
@pytest.mark.parametrize("order", ["tt-ss-ff", "ff-ss-tt"])
def test_tc_one_corner_just_past_fails(bad_corner, order):
    corners = ["mos_tt", "mos_ss", "mos_ff"]
    if order == "ff-ss-tt":
        corners.reverse()
    samples = [tc_sample(c, 60.001 if c == bad_corner else 59.999) for c in corners]
    v, _ = verdict(doc("R2", samples), {"R2": ["own"]})
    assert v.status == "missed", v.reason
    assert v.worst[0].conditions == section_conditions(bad_corner)
    assert v.worst[0].value == 60.001


def test_tc_all_corners_just_inside_met():
    samples = [tc_sample(c, 59.999) for c in ("mos_tt", "mos_ss", "mos_ff")]
    v, _ = verdict(doc("R2", samples), {"R2": ["own"]})
    assert v.status == "met", v.reason


def test_band_worst_both_sides_both_orders():
    vals = [0.5985, 0.6021, 0.6002]
    for order in (vals, vals[::-1]):
        samples = r1_samples()
        for i, x in enumerate(order):
            samples[i]["value"] = x
        v, _ = verdict(doc("R1", samples), {"R1": ["own"]}, TRIM_BUILT)
        got = {w.side: w.value for w in v.worst}
        assert got == {"min": 0.5985, "max": 0.6021}
        assert v.status == "met"
        assert v.figure_text() == "min 0.5985 / max 0.6021 V"


def test_untrimmed_vref_range_on_the_list_in_both_orders():
    s = [sample(0.5985, **at("mos_tt", temperature=27)),
         sample(0.6021, **at("mos_ss", temperature=27)),
         sample(0.6002, **at("mos_ff", temperature=27))]
    for order in (s, s[::-1]):
        j = J.judge([res(doc("R1", order, name="vref"))], built({}), [])
        assert ("R1: untrimmed VREF 0.5985..0.6021 V measured at 3 conditions; trim (T1) and "
                "Monte Carlo set (C1) not built") in [str(u) for u in j.unmet]


def test_worst_condition_named_in_both_orders():
    s = [sample(11.8, **at("mos_tt")), sample(10.9, **at("mos_ss")),
         sample(13.1, **at("mos_ff"))]
    for order in (s, s[::-1]):
        v, _ = verdict(doc("R3", order), {"R3": ["own"]})
        assert v.worst[0].value == 13.1
        assert v.worst[0].conditions == section_conditions("mos_ff")
        assert v.worst_at() == "mos_ff hbt_typ res_typ cap_typ"


@pytest.mark.parametrize("rid,name", [("S1", "noise"), ("S2", "spread")])
def test_stretch_figure_is_the_greatest_in_both_orders(rid, name):
    s = [sample(3.1, **at("mos_tt")), sample(5.2, **at("mos_ss")),
         sample(4.0, corner="mc", iterations=1)]
    for order in (s, s[::-1]):
        d = header()
        d["parameters"][name] = {"row": rid, "unit": S.ROW_BY_ID[rid].unit, "samples": order,
                                 "limits": {"lo": None, "hi": None, "entries": []}}
        v = J.judge([res(d)], built({}), []).verdict(rid)
        assert v.status == "measured"
        assert [(w.value, w.conditions) for w in v.worst] == [(5.2, at("mos_ss"))]


# -- removed and garbled input -----------------------------------------------

def test_missing_results_file_names_it(tmp_path):
    with pytest.raises(J.ResultsError, match="nothere.json.*missing"):
        J.load_results(tmp_path / "nothere.json")


def test_garbled_json_names_file_and_line():
    with pytest.raises(J.ResultsError, match=r"garbled_truncated\.json:\d+: not valid JSON"):
        J.load_results(CASES / "garbled_truncated.json")


def test_missing_section_names_file():
    with pytest.raises(J.ResultsError, match=r"no_commit_section\.json:1: .*'commit' missing"):
        J.load_results(CASES / "no_commit_section.json")


@pytest.mark.parametrize("mutate,match", [
    (lambda d: d["parameters"]["idd"].__setitem__("unit", "mA"), "printed in 'uA'"),
    (lambda d: d["parameters"]["idd"].__setitem__("row", "R9"), "not a row"),
    (lambda d: d["parameters"]["idd"]["samples"][0]["conditions"].__setitem__("corner", [1]),
     "not a scalar"),
    (lambda d: d["parameters"]["idd"]["limits"].__setitem__("hi", "20uA"),
     "not a number or null"),
    (lambda d: d["parameters"]["idd"].pop("limits"), "'limits' missing"),
    (lambda d: d.__setitem__("format", "orvet-results-1"), "this judge reads"),
    (lambda d: d.pop("inputs"), "'inputs' missing"),
    (lambda d: d.__setitem__("inputs", []), "non-empty list"),
    (lambda d: d["inputs"][0].__setitem__("sha256", "0" * 64), "stale results"),
    (lambda d: d["inputs"][0].__setitem__("path", "gone.txt"), "is gone"),
    (lambda d: d.__setitem__("status", "failed"), "did not finish"),
    (lambda d: d.__setitem__("status", "running"), "did not finish"),
    (lambda d: d.pop("cace_summary"), "CACE ran but its own verdict"),
    (lambda d: d["parameters"]["idd"]["samples"][0].__setitem__("value", "12"),
     "not a number"),
    (lambda d: d["parameters"]["idd"]["samples"][0].pop("value"), "needs 'conditions'"),
    (lambda d: d["parameters"]["idd"].__setitem__("samples", {}), "must be a list"),
    (lambda d: d.__setitem__("view", "layout"), "not one of"),
    (lambda d: d.__setitem__("path", "spectre"), "not one of"),
    (lambda d: d.__setitem__("block", ""), "non-empty string or null"),
    (lambda d: d.__setitem__("commit", ""), "non-empty string"),
    (lambda d: d.pop("parameters"), "'parameters' missing"),
    (lambda d: d["parameters"].__setitem__("idd2", copy.deepcopy(d["parameters"]["idd"])),
     "already given"),
    (lambda d: d["parameters"]["tc"]["samples"][0]["vref_vs_temp"].__setitem__(3, [1.0]),
     "not an \\[x, V\\] pair"),
    # the samples of orvet-results-3: failed, undecided, and R4's VREF(VDD) curve
    (lambda d: d["parameters"]["idd"]["samples"][1].__setitem__("failure", "no data"),
     "a failed sample carries no value"),
    (lambda d: d["parameters"]["idd"]["samples"][1].update(value=None, failure=3),
     "failure: must be a non-empty string"),
    (lambda d: d["parameters"]["idd"]["samples"][1].update(undecided=" "),
     "undecided: must be a non-empty string"),
    (lambda d: d["parameters"]["idd"]["samples"][1].update(vref_vs_vdd=0.6),
     "vref_vs_vdd: must be a list"),
    (lambda d: d["parameters"]["idd"]["samples"][1].update(vref_vs_vdd=[[1.08, 0.6], [1.2]]),
     "vref_vs_vdd\\[1\\]: .* is not an \\[x, V\\] pair"),
    (lambda d: d["parameters"]["idd"]["samples"][1].update(vref_vs_vdd=[[1.08, "0.6"]]),
     "vref_vs_vdd\\[0\\]: .* is not numeric"),
])
def test_schema_breaks_name_file_and_line(tmp_path, mutate, match):
    d = json.loads((CASES / "results_schematic.json").read_text())
    d["inputs"] = copy.deepcopy(INPUTS)   # absolute: the copy lives elsewhere
    mutate(d)
    p = tmp_path / "broken.json"
    p.write_text(json.dumps(d, indent=1))
    with pytest.raises(J.ResultsError, match=rf"broken\.json:\d+: .*{match}"):
        J.load_results(p)


def test_schema_error_line_points_at_the_sample(tmp_path):
    d = json.loads((CASES / "results_schematic.json").read_text())
    d["inputs"] = copy.deepcopy(INPUTS)
    d["parameters"]["idd"]["samples"][2]["value"] = "bad"
    p = tmp_path / "b.json"
    text = json.dumps(d, indent=1)
    p.write_text(text)
    with pytest.raises(J.ResultsError) as e:
        J.load_results(p)
    line = int(str(e.value).split(":")[1])
    # the line opens the sample's object, and its value lies inside that object
    lines = text.splitlines()
    opening = lines[line - 1]
    assert opening.strip() == "{"
    end = next(i for i in range(line, len(lines))
               if lines[i].startswith(opening.replace("{", "}")))
    assert '"value": "bad"' in "\n".join(lines[line - 1:end + 1])


def test_declared_parameter_missing_is_undecided():
    d = doc("R3", [sample(10.0, **at("mos_tt"))])
    v, _ = verdict(d, {"R2": ["own"]}, row="R2")
    assert v.status == "undecided" and "lack R2" in v.reason


def test_empty_samples_undecided():
    v, _ = verdict(doc("R3", []), {"R3": ["own"]})
    assert v.status == "undecided" and "no samples" in v.reason


@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_nan_value_undecided(bad):
    d = doc("R3", [sample(10.0, **at("mos_tt", temperature=t)) for t in TEMPS]
            + [sample(bad, **at("mos_ss", temperature=27))])
    v, _ = verdict(d, {"R3": ["own"]})
    assert v.status == "undecided" and "NaN" in v.reason
    assert "no samples" not in v.reason


def test_nan_in_file_undecided(tmp_path):
    p = tmp_path / "nan.json"
    text = json.dumps(doc("R3", [sample(10.0, **at("mos_tt", temperature=t)) for t in TEMPS]))
    p.write_text(text.replace("10.0", "NaN"))
    v = J.judge([J.load_results(p)], built({"R3": ["own"]}), []).verdict("R3")
    assert v.status == "undecided" and "NaN" in v.reason


def test_a_sample_past_the_limit_beats_nan():
    d = doc("R3", [sample(None, **at("mos_tt")), sample(25.0, **at("mos_ss"))])
    v, _ = verdict(d, {"R3": ["own"]})
    assert v.status == "missed"


def test_tc_at_two_of_three_corners_undecided():
    r = J.load_results(CASES / "tc_two_corners.json")
    v = J.judge([r], built({"R2": ["own"]}), []).verdict("R2")
    assert v.status == "undecided" and "corner=mos_ff" in v.reason


def test_tc_without_curve_undecided():
    s = [tc_sample(c, 10.0) for c in ("mos_tt", "mos_ss", "mos_ff")]
    del s[1]["vref_vs_temp"]
    v, _ = verdict(doc("R2", s), {"R2": ["own"]})
    # a corner set's sample is first held to R2's sweep of at least 8 temperatures
    assert v.status == "undecided" and "mos_ss" in v.reason
    assert "no vref_vs_temp" in v.reason or "has 0 temperatures" in v.reason


def test_tc_curve_short_of_range_undecided():
    s = [tc_sample(c, 10.0) for c in ("mos_tt", "mos_ss", "mos_ff")]
    s[2]["vref_vs_temp"] = s[2]["vref_vs_temp"][:-1]   # stops at 110 C
    v, _ = verdict(doc("R2", s), {"R2": ["own"]})
    assert v.status == "undecided" and "does not cover" in v.reason


def test_tc_value_disagreeing_with_its_curve_undecided():
    s = [tc_sample(c, 10.0) for c in ("mos_tt", "mos_ss", "mos_ff")]
    s[0]["value"] = 5.0   # reported below what its own curve gives
    v, _ = verdict(doc("R2", s), {"R2": ["own"]})
    assert v.status == "undecided" and "disagrees" in v.reason


def test_declared_corner_set_not_covered_undecided():
    d = doc("R3", [sample(10.0, **at(c, temperature=t)) for c in ("mos_tt", "mos_ss")
                   for t in TEMPS])
    v, _ = verdict(d, {"R3": ["own", "cornerMOSlv"]})
    assert v.status == "undecided" and "cornerMOSlv: no samples at corner=mos_ff" in v.reason
    d2 = doc("R3", [sample(10.0, **at(c, temperature=t)) for c in ("mos_tt", "mos_ss", "mos_ff")
                    for t in TEMPS])
    v2, _ = verdict(d2, {"R3": ["own", "cornerMOSlv"]})
    assert v2.status == "met"


def test_r1_monte_carlo_set_needs_30_seeds():
    v, _ = verdict(doc("R1", r1_samples()[:29]), {"R1": ["own"]}, TRIM_BUILT)
    assert v.status == "undecided" and "30 distinct iterations" in v.reason


def test_built_view_without_results_undecided():
    j = J.judge([], built({"R3": ["own"]}), [])
    assert j.verdict("R3").status == "undecided"


# -- not built, the unmet list -------------------------------------------------

def test_untrimmed_vref_is_a_figure_not_a_met_row():
    d = doc("R1", [sample(0.6012, **at("mos_tt", temperature=27))], name="vref")
    j = J.judge([res(d)], built({}), [])
    v = j.verdict("R1")
    assert v.status == "not built" and v.figure_inside is True
    lines = [str(u) for u in j.unmet]
    assert ("R1: untrimmed VREF 0.6012 V measured at mos_tt hbt_typ res_typ cap_typ 27 C; "
            "trim (T1) and "
            "Monte Carlo set (C1) not built") in lines


def test_r1_own_set_cannot_be_declared_before_trim_and_mc():
    with pytest.raises(J.DeclarationError, match=r"built_r1_without_trim\.yaml:\d+: .*T1"):
        J.load_built(CASES / "built_r1_without_trim.yaml")


def test_unknown_id_in_declaration_names_file_and_line():
    with pytest.raises(J.DeclarationError, match=r"built_unknown_id\.yaml:4: .*K9"):
        J.load_built(CASES / "built_unknown_id.yaml")


def test_unmet_list_holds_every_id_when_nothing_is_built():
    j = J.judge([], built({}, views=()), [])
    ids = {u.id for u in j.unmet}
    assert ids == set(S.ROW_BY_ID) | set(S.ITEM_BY_ID)
    texts = [str(u) for u in j.unmet]
    assert "R4 line regulation: bench not built" in texts
    # every binding row's acceptance sets stand on the list, R6's too (the extracted view
    # is judged over cornerMOSlv alone), R1's without the Monte Carlo set that is its own
    for rid in ("R2", "R3", "R4", "R5", "R6"):
        assert f"{rid} at cornerMOSlv/cornerHBT/cornerRES/cornerCAP/montecarlo: not built" \
            in texts
    assert "R1 at cornerMOSlv/cornerHBT/cornerRES/cornerCAP: not built" in texts
    assert all(len(t.splitlines()) == 1 for t in texts)
    assert not j.failures


def test_met_row_leaves_the_list_and_other_sets_stay():
    d = doc("R3", [sample(10.0, **at("mos_tt", temperature=t)) for t in TEMPS])
    j = J.judge([res(d)], built({"R3": ["own"]}), [])
    assert j.verdict("R3").met
    texts = [str(u) for u in j.unmet]
    assert not any(t.startswith("R3 supply current") for t in texts)
    assert "R3 at cornerMOSlv/cornerHBT/cornerRES/cornerCAP/montecarlo: not built" in texts


def test_missed_row_on_the_list_with_worst_and_condition():
    d = doc("R3", [sample(10.0, **at("mos_tt")), sample(20.5, **at("mos_ff"))])
    j = J.judge([res(d)], built({"R3": ["own"]}), [])
    line = next(str(u) for u in j.unmet if str(u).startswith("R3 supply current"))
    assert "missed" in line and "20.5" in line and "mos_ff" in line


def test_stretch_rows_printed_and_gate_nothing():
    d = header()
    d["parameters"]["noise"] = {"row": "S1", "unit": "uVrms",
                                "samples": [sample(1e6, **at("mos_tt"))],
                                "limits": {"lo": None, "hi": None, "entries": []}}
    j = J.judge([res(d)], built({}), [])
    v = j.verdict("S1")
    assert v.status == "measured" and v.worst[0].value == 1e6
    assert not j.failures
    assert not any(u.id == "S1" for u in j.unmet)
    assert "1e+06 uVrms" in J.format_table(j)


def test_committed_declarations_load():
    b = J.load_built()
    m = J.load_met()
    assert isinstance(b, J.Built) and isinstance(m, list)


# -- the met record -------------------------------------------------------------

def test_recorded_row_missed_fails():
    met = J.load_met(CASES / "met_r3_schematic.yaml")
    d = doc("R3", [sample(10.0, **at("mos_tt", temperature=27, vdd=1.2)),
                   sample(10.0, **at("mos_ss", temperature=27, vdd=1.2)),
                   sample(20.001, **at("mos_ff", temperature=27, vdd=1.2))])
    j = J.judge([res(d)], built({"R3": ["own"]}), met)
    assert j.failures and "R3 [schematic]" in j.failures[0]
    with pytest.raises(J.JudgeFailure):
        J.check(j)


def test_recorded_row_still_met_passes():
    met = J.load_met(CASES / "met_r3_schematic.yaml")
    r = J.load_results(CASES / "results_schematic.json")
    j = J.judge([r], J.load_built(CASES / "built_r2_r3.yaml"), met)
    assert j.ok, j.failures
    J.check(j)


def test_recorded_row_without_results_fails():
    met = J.load_met(CASES / "met_r3_schematic.yaml")
    d = doc("R2", [tc_sample(c, 10.0) for c in ("mos_tt", "mos_ss", "mos_ff")])
    j = J.judge([res(d)], built({"R2": ["own"], "R3": ["own"]}), met)
    assert any("R3" in f and "undecided" in f for f in j.failures)


def test_recorded_row_losing_a_condition_fails():
    met = J.load_met(CASES / "met_r3_schematic.yaml")
    # still met over its own set (tt at each temperature), but ss and ff are gone
    d = doc("R3", [sample(10.0, **at("mos_tt", temperature=t, vdd=1.2)) for t in TEMPS])
    j = J.judge([res(d)], built({"R3": ["own"]}), met)
    assert j.verdict("R3").met
    assert any("no longer judged" in f and "mos_ss" in f for f in j.failures)


def test_recorded_row_undeclared_fails():
    met = J.load_met(CASES / "met_r3_schematic.yaml")
    r = J.load_results(CASES / "results_schematic.json")
    j = J.judge([r], built({}), met)
    assert any("R3" in f and "not built" in f for f in j.failures)


def test_record_adds_met_rows_and_reloads(tmp_path, monkeypatch):
    monkeypatch.delenv("CI", raising=False)
    p = tmp_path / "met.yaml"
    p.write_text("met: []\n")
    r = J.load_results(CASES / "results_schematic.json")
    j = J.judge([r], J.load_built(CASES / "built_r2_r3.yaml"), J.load_met(p))
    entries = J.record(j, p)
    assert [(e.row, e.view) for e in entries] == [("R2", "schematic"), ("R3", "schematic")]
    again = J.load_met(p)
    assert [(e.row, e.view, e.sets) for e in again] == [(e.row, e.view, e.sets)
                                                        for e in entries]
    # R3's five samples of the case: tt at -40, 27 and 125 C, ss and ff at 27 C
    assert len(again[1].conditions) == 5
    # recording twice changes nothing
    J.record(J.judge([r], J.load_built(CASES / "built_r2_r3.yaml"), again), p)
    assert len(J.load_met(p)) == 2


def test_record_refused_under_ci(tmp_path, monkeypatch):
    monkeypatch.setenv("CI", "1")
    p = tmp_path / "met.yaml"
    p.write_text("met: []\n")
    j = J.judge([], built({}), [])
    with pytest.raises(J.DeclarationError, match="CI never records"):
        J.record(j, p)
    assert p.read_text() == "met: []\n"


def test_garbled_met_record_names_file_and_line(tmp_path):
    p = tmp_path / "met.yaml"
    p.write_text("met:\n- row: R3\n  view: schematic\n  sets: [own]\n  conditions: [\n")
    with pytest.raises(J.DeclarationError, match=r"met\.yaml:\d+: not valid YAML"):
        J.load_met(p)
    p.write_text("met:\n- row: R9\n  view: schematic\n")
    with pytest.raises(J.DeclarationError, match=r"met\.yaml:2: .*R9"):
        J.load_met(p)


# -- two views -------------------------------------------------------------------

def test_views_compared_with_shift():
    a = J.load_results(CASES / "results_schematic.json")
    b = J.load_results(CASES / "results_extracted.json")
    j = J.judge([a, b], J.load_built(CASES / "built_r2_r3.yaml"), [])
    assert j.ok, j.failures
    sh = {(s.row.id, s.side): s for s in j.shifts}
    assert sh[("R3", "max")].shift == pytest.approx(13.4 - 13.1)
    assert sh[("R3", "max")].max_abs_per_condition == pytest.approx(0.3)
    assert ("R1", "min") in sh and ("R2", "max") in sh


def test_met_at_schematic_missed_when_extracted_fails():
    a = doc("R3", [sample(19.0, **at("mos_tt", temperature=t)) for t in TEMPS])
    b = doc("R3", [sample(19.0 if t != 125 else 20.001, **at("mos_tt", temperature=t))
                   for t in TEMPS], view="extracted")
    j = J.judge([res(a, "s.json"), res(b, "e.json")], built({"R3": ["own"]}), [])
    assert j.verdict("R3", "schematic").met
    assert j.verdict("R3", "extracted").status == "missed"
    assert any("met at schematic level and missed at extracted" in f for f in j.failures)


def test_two_files_for_one_view_refused(tmp_path):
    p1, p2 = tmp_path / "a.json", tmp_path / "b.json"
    for p in (p1, p2):
        p.write_text(json.dumps(doc("R3", [sample(1.0, **at("mos_tt"))])))
    with pytest.raises(J.ResultsError, match="b.json: second results file"):
        J.load_all([p1, p2])


# -- CLI -------------------------------------------------------------------------

def _cli(argv, capsys):
    rc = cli.main(argv)
    out = capsys.readouterr()
    return rc, out.out, out.err


def test_cli_judge_prints_table_and_unmet(capsys):
    rc, out, err = _cli(["judge", "--results", str(CASES / "results_schematic.json"),
                         "--built", str(CASES / "built_r2_r3.yaml"),
                         "--met", str(CASES / "met_r3_schematic.yaml")], capsys)
    assert rc == 0, err
    head, _, tail = out.partition("UNMET LIST (")
    assert "R3" in head and "met" in head
    n = int(tail.split(" ", 1)[0])
    # the block's design aims follow the unmet list under their own heading, apart from it
    unmet, aims_heading, _ = tail.partition("DESIGN AIMS (")
    assert aims_heading, "the block declares aims: they are printed after the unmet list"
    assert len(unmet.strip().splitlines()) == n + 1


@pytest.mark.parametrize("command", ["judge", "unmet"])
def test_cli_regression_exit_1(capsys, tmp_path, command):
    # a recorded row missed: both commands print their list and exit 1
    d = json.loads((CASES / "results_schematic.json").read_text())
    d["inputs"] = copy.deepcopy(INPUTS)
    d["parameters"]["idd"]["samples"][1]["value"] = 20.001
    p = tmp_path / "r.json"
    p.write_text(json.dumps(d))
    rc, out, err = _cli([command, "--results", str(p), "--built",
                         str(CASES / "built_r2_r3.yaml"), "--met",
                         str(CASES / "met_r3_schematic.yaml")], capsys)
    assert rc == 1 and "JUDGE FAILURE: R3" in err and "UNMET LIST" in out


@pytest.mark.parametrize("case", ["garbled_truncated.json", "no_commit_section.json",
                                  "does_not_exist.json"])
def test_cli_judge_bad_results_exit_1(capsys, case):
    rc, out, err = _cli(["judge", "--results", str(CASES / case), "--built",
                         str(CASES / "built_r2_r3.yaml"), "--met",
                         str(CASES / "met_empty.yaml")], capsys)
    assert rc == 1 and case in err


def test_cli_judge_default_results_from_declaration(capsys):
    # built_r2_r3.yaml names tests/cases/judge/results_schematic.json for schematic
    rc, out, err = _cli(["judge", "--built", str(CASES / "built_r2_r3.yaml"),
                         "--met", str(CASES / "met_r3_schematic.yaml")], capsys)
    assert rc == 0, err
    assert "UNMET LIST" in out


def test_cli_unmet_prints_only_the_list(capsys):
    rc, out, err = _cli(["unmet", "--results", str(CASES / "results_schematic.json"),
                         "--built", str(CASES / "built_r2_r3.yaml"),
                         "--met", str(CASES / "met_empty.yaml")], capsys)
    lines = out.strip().splitlines()
    assert rc == 0 and lines[0].startswith("UNMET LIST (")
    assert int(lines[0].split("(")[1].split()[0]) == len(lines) - 1


def test_cli_record(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("CI", raising=False)
    met = tmp_path / "met.yaml"
    met.write_text("met: []\n")
    rc, out, err = _cli(["judge", "--record", "--results",
                         str(CASES / "results_schematic.json"), "--built",
                         str(CASES / "built_r2_r3.yaml"), "--met", str(met)], capsys)
    assert rc == 0, err
    assert [e.row for e in J.load_met(met)] == ["R2", "R3"]


def test_cli_unknown_subcommand(capsys):
    rc, out, err = _cli(["frobnicate"], capsys)
    assert rc == 2 and "unknown subcommand" in err


def test_cli_subcommand_table_is_extendable(capsys):
    cli.SUBCOMMANDS["echo-test"] = lambda argv: len(argv)
    try:
        assert cli.main(["echo-test", "a", "b"]) == 2
    finally:
        del cli.SUBCOMMANDS["echo-test"]


def test_console_entry_point_runs():
    # the installed entry point, as CI calls it
    p = subprocess.run([sys.executable, "-m", "orvet.cli", "unmet", "--built",
                        str(CASES / "built_r2_r3.yaml"), "--met",
                        str(CASES / "met_empty.yaml")],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith("UNMET LIST (")


def test_duplicate_key_names_file_and_line(tmp_path):
    p = tmp_path / "dup.json"
    text = json.dumps(doc("R3", [sample(10.0, **at("mos_tt"))]), indent=1)
    text = text.replace('"value": 10.0', '"value": 10.0, "value": 25.0')
    p.write_text(text)
    with pytest.raises(J.ResultsError, match=r"dup\.json:\d+: not valid JSON: key 'value' "
                                             r"given twice"):
        J.load_results(p)


# -- limits come from the datasheet (the one CACE holds too) ---------------------

def test_row_limit_is_the_datasheets():
    # a datasheet that tightens R3 to 10 uA: 13 uA misses it, though the
    # specification's 20 uA would pass (the test of the committed datasheet holds its
    # limits equal to the specification's: tests/test_bench_vs_spec.py)
    d = doc("R3", [sample(13.0, **at("mos_tt", temperature=t)) for t in TEMPS])
    d["parameters"]["r3"]["limits"] = {"lo": None, "hi": 10.0, "entries": [
        {"entry": "maximum", "calculation": "maximum", "limit": "below", "value": 10,
         "unit": "uA", "line": 57}]}
    v, _ = verdict(d, {"R3": ["own"]})
    assert v.status == "missed" and "datasheet's limit 10 uA" in v.reason


@pytest.mark.parametrize("rid,side", [("R3", "upper"), ("R5", "lower")])
def test_binding_row_without_a_datasheet_limit_is_undecided(rid, side):
    cond = {"R3": at("mos_tt"), "R5": at("mos_tt", frequency=100)}[rid]
    d = doc(rid, [sample(15.0 if rid == "R3" else 70.0, **cond, temperature=t) for t in TEMPS])
    d["parameters"][rid.lower()]["limits"] = {"lo": None, "hi": None, "entries": []}
    v, _ = verdict(d, {rid: ["own"]})
    assert v.status == "undecided" and f"no {side} limit" in v.reason


# -- every datasheet limit by CACE's rules, and CACE's own verdict beside --------

def fig(values, *entries, result="idd", unit="uA", parameter="tc", conds=None):
    """A datasheet figure: ``entries`` are (entry, value in ``unit``, limit kind,
    calculation, fail)."""
    from orvet.datasheet import cace_unit_to_si
    lim = [{"entry": e, "value": v, "si": None if v == "any" else cace_unit_to_si(unit, v),
            "unit": unit, "fail": fail, "calculation": calc, "limit": kind, "line": 7}
           for e, v, kind, calc, fail in entries]
    conds = conds or [section_conditions(c) for c in ("mos_tt", "mos_ss", "mos_ff")]
    return {"parameter": parameter, "result": result, "tool": "ngspice", "line": 3,
            "unit": unit, "limits": lim,
            "samples": [{"conditions": c, "value": x} for c, x in zip(conds, values)]}


MAX20 = ("maximum", 20, "below", "maximum", True)
MIN5 = ("minimum", 5, "above", "minimum", True)
FIGURE_CASES = [
    # values (SI, A), entries, Orvet's verdict
    ([10e-6, 20.001e-6, 11e-6], [MAX20], "fail"),
    ([10e-6, 19.999e-6, 11e-6], [MAX20], "pass"),
    ([10e-6, 4.999e-6, 11e-6], [MIN5], "fail"),
    ([10e-6, 5.001e-6, 11e-6], [MIN5], "pass"),
    ([10e-6, 12e-6, 11e-6], [("typical", "any", "exact", "median", False)], "measured"),
    ([10e-6, 12e-6, 11e-6], [("typical", 11, "exact", "median", True)], "pass"),
    ([10e-6, 12e-6, 11.5e-6], [("typical", 11, "exact", "median", True)], "fail"),
    ([10e-6, 30e-6, 11e-6], [("maximum", 20, "below", "average", True)], "pass"),
    ([10e-6, 50e-6, 11e-6], [("maximum", 20, "below", "average", True)], "fail"),
    ([10e-6, 30e-6, 11e-6], [("maximum", 20, "below", "maximum", False)], "measured"),
]


@pytest.mark.parametrize("at", [0, 1, 2], ids=["first", "middle", "last"])
@pytest.mark.parametrize("values,entries,status", FIGURE_CASES,
                         ids=[f"{i}-{c[2]}" for i, c in enumerate(FIGURE_CASES)])
def test_figure_verdict_by_cace_rules(values, entries, status, at):
    # the odd value moved to the first, a middle and the last place: same verdict
    vals = list(values)
    vals[1], vals[at] = vals[at], vals[1]
    v = J.figure_verdict(J._figure(fig(vals, *entries), 0, _raise))
    assert v.status == status, v.reason


def test_figure_reductions_in_both_orders():
    vals = [11e-6, 19e-6, 3e-6]
    entries = [("minimum", "any", "above", "minimum", True), MAX20]
    for order in (vals, vals[::-1]):
        v = J.figure_verdict(J._figure(fig(order, *entries), 0, _raise))
        assert v.values == {"minimum": 3e-6, "maximum": 19e-6}


@pytest.mark.parametrize("values", [[], [10e-6, None, 11e-6]])
def test_figure_without_values_is_undecided(values):
    v = J.figure_verdict(J._figure(fig(values, MAX20), 0, _raise))
    assert v.status == "undecided"


def _raise(node, where, msg):
    return J.ResultsError(f"{where}: {msg}")


@pytest.mark.parametrize("cace,value,agree", [
    ("Pass", 19e-6, True), ("Fail", 21e-6, True), ("Pass", 21e-6, False),
    ("Fail", 19e-6, False), ("Error", 19e-6, False), ("missing", 19e-6, False)])
def test_cace_verdict_against_orvets(cace, value, agree):
    d = header()
    d["figures"] = [fig([10e-6, value, 11e-6], MAX20)]
    d["cace_summary"] = [{"parameter": "tc", "result": "idd", "tool": "ngspice",
                          "status": cace, "file": "summary.md"}] if cace != "missing" else []
    j = J.judge([res(d)], built({}), [])
    failed = any("CACE says" in f for f in j.failures)
    assert failed == (not agree), j.failures


def test_figure_of_a_tool_not_run_is_listed():
    d = header()
    d["figures"] = [{"parameter": "drc", "result": None, "tool": "klayout_drc", "line": 9,
                     "not_run": "not run by Orvet (klayout_drc)"}]
    d["cace_summary"] = [{"parameter": "drc", "result": "drc_errors", "tool": "klayout_drc",
                          "status": "Skip", "file": "summary.md"}]
    j = J.judge([res(d)], built({}), [])
    assert [v.status for v in j.figures] == ["not run"] and not j.failures


def test_limited_figure_standing_for_no_row_fails_when_missed():
    d = header(path="ngspice")
    d["figures"] = [fig([10e-6, 25e-6, 11e-6], MAX20, result="ileak")]
    j = J.judge([res(d)], built({}), [])
    assert any("stands for no row" in f for f in j.failures)


def test_results_of_a_datasheet_outside_any_block_judged_on_its_limits():
    d = header(path="ngspice")
    d["block"] = d["block_dir"] = None
    d["figures"] = [fig([10e-6, 25e-6, 11e-6], MAX20), fig([1.0, 2.0, 3.0],
                                                            ("maximum", 5, "below", "maximum",
                                                             True), result="v", unit="V")]
    j = J.judge([res(d)])
    assert [v.status for v in j.figures] == ["fail", "pass"]
    assert [u.id for u in j.unmet] == ["tc.idd"] and len(j.failures) == 1
    assert j.verdicts == [] and j.built is None


@pytest.mark.parametrize("returned", [None, True, "0", 0.0])
def test_cli_subcommand_returning_no_exit_code_fails(capsys, returned):
    import types
    mod = types.ModuleType("orvet_test_returns")
    mod.main = lambda argv: returned
    sys.modules["orvet_test_returns"] = mod
    cli.SUBCOMMANDS["returns-test"] = cli.lazy("orvet_test_returns", "main")
    try:
        rc, out, err = _cli(["returns-test"], capsys)
    finally:
        del cli.SUBCOMMANDS["returns-test"], sys.modules["orvet_test_returns"]
    assert rc == 1 and "not an exit code" in err


def test_cli_unexpected_error_is_one_line_not_a_traceback(capsys):
    def boom(argv):
        raise ValueError("a fault in a subcommand")
    cli.SUBCOMMANDS["boom-test"] = boom
    try:
        rc, out, err = _cli(["boom-test"], capsys)
    finally:
        del cli.SUBCOMMANDS["boom-test"]
    assert rc == 1 and "Traceback" not in err and len(err.strip().splitlines()) == 1
    assert "a fault in a subcommand" in err


# -- a condition is only what the run recorded -----------------------------------

def test_a_condition_left_out_takes_no_default():
    # R3's typical run and its cornerHBT extremes need samples that recorded hbt; a
    # sample that left hbt out is not taken as hbt_typ, nor as anything else (hbt_wcs)
    left_out = [sample(10.0, corner="mos_tt", res="res_typ", cap="cap_typ", temperature=t)
                for t in TEMPS]
    d = doc("R3", left_out + [sample(10.0, **at(c, temperature=t))
                              for c in ("mos_ss", "mos_ff", "hbt_bcs") for t in TEMPS])
    v, _ = verdict(d, {"R3": ["own", "cornerHBT"]})
    assert v.status == "undecided", v.reason
    assert "own: no samples at corner=mos_tt, hbt=hbt_typ, res=res_typ" in v.reason
    assert "cornerHBT: no samples at corner=mos_tt, hbt=hbt_wcs, res=res_typ" in v.reason
    d["parameters"]["r3"]["samples"] += [sample(10.0, **at(c, temperature=t))
                                         for c in ("mos_tt", "hbt_wcs") for t in TEMPS]
    v, _ = verdict(d, {"R3": ["own", "cornerHBT"]})
    assert v.status == "met", v.reason
    assert J.full_conditions({"corner": "mos_tt"}) == {"corner": "mos_tt"}


def test_a_recorded_condition_must_match_exactly():
    # R2's own set needs corner=mos_ss; a sample that recorded no corner is no mos_ss
    s = [tc_sample(c, 10.0) for c in ("mos_tt", "mos_ss", "mos_ff")]
    del s[1]["conditions"]["corner"]
    v, _ = verdict(doc("R2", s), {"R2": ["own"]})
    assert v.status == "undecided" and "corner=mos_ss" in v.reason


# -- failed and undecided samples --------------------------------------------------

FAILED_AT = [("corner sets", "first"), ("corner sets", "last"), ("montecarlo", "middle"),
             ("montecarlo", "last")]


def _with_one(rid, group, at, make):
    """The full set of a row with the sample at ``at`` of ``group`` replaced by make(cond)."""
    corners, mc = corner_samples(rid), mc_samples(rid)
    target = corners if group == "corner sets" else mc
    i = place(target, at)
    cond = target[i]["conditions"]
    target[i] = make(cond)
    return doc(rid, corners + mc), cond


def _failed(cond):
    return {"conditions": cond, "value": None, "failure": FAILURE}


@pytest.mark.parametrize("group,at", FAILED_AT)
@pytest.mark.parametrize("rid", ["R3", "R4", "R5", "R6"])
def test_a_failed_sample_misses_the_row_and_is_named(rid, group, at):
    d, cond = _with_one(rid, group, at, _failed)
    v, j = verdict(d, {rid: FULL_SETS})
    assert v.status == "missed", v.reason
    assert [s.conditions for s in v.failed] == [cond]
    assert v.figure_inside is False
    # no figure from it: the worst is that of the samples that ran (R4's as recomputed from
    # its own VDD curve where that is worse, by rounding here)
    assert [w.value for w in v.worst] == pytest.approx([INSIDE[rid]], rel=1e-9)
    line = next(str(u) for u in j.unmet if str(u).startswith(f"{rid} ") and "[schematic]"
                in str(u))
    assert f": missed, 1 failed sample: {J.format_conditions(cond)} ({FAILURE})" in line


def test_a_failed_sample_is_named_with_its_conditions():
    d, cond = _with_one("R3", "corner sets", "middle", _failed)
    assert cond == section_conditions("hbt_wcs") | {"temperature": 27, "vdd": 1.2}
    j = J.judge([res(d)], built({"R3": FULL_SETS}), [])
    assert (f"R3 supply current [schematic]: missed, 1 failed sample: mos_tt hbt_wcs res_typ "
            f"cap_typ 27 C VDD 1.2 V ({FAILURE})") in [str(u) for u in j.unmet]


def test_several_failed_samples_are_counted_and_the_first_named():
    corners, mc = corner_samples("R6"), mc_samples("R6")
    for i in (3, 40, 77, 89):
        mc[i] = _failed(mc[i]["conditions"])
    v, _ = verdict(doc("R6", corners + mc), {"R6": FULL_SETS})
    assert v.status == "missed" and len(v.failed) == 4
    assert "4 failed samples: " in v.reason and "and 1 more" in v.reason
    assert J.format_conditions(mc[3]["conditions"]) in v.reason


def test_a_failed_sample_beats_an_undecided_one():
    d, _ = _with_one("R5", "montecarlo", "first", _failed)
    s = d["parameters"]["r5"]["samples"]
    s[-1]["undecided"] = "op_gap = 0.0002 outside <= 0.0001"
    v, _ = verdict(d, {"R5": FULL_SETS})
    assert v.status == "missed"


@pytest.mark.parametrize("group,at", FAILED_AT)
def test_planted_failed_samples_ignored_is_caught(group, at, tmp_path, monkeypatch):
    # tests/faults/judge_failed_samples_ignored.patch: the copy meets the set whose failed
    # sample test_a_failed_sample_misses_the_row_and_is_named misses
    bad = load_planted("judge_failed_samples_ignored.patch", tmp_path, monkeypatch)
    for rid in ("R3", "R5"):
        d, _ = _with_one(rid, group, at, _failed)
        v, _ = verdict(d, {rid: FULL_SETS}, JM=bad)
        assert v.status == "met"


UNDECIDED = "op_gap = 0.0002 outside <= 0.0001"


@pytest.mark.parametrize("value", ["just inside", "past"])
@pytest.mark.parametrize("group,at", FAILED_AT)
@pytest.mark.parametrize("rid", ["R3", "R4", "R5", "R6"])
def test_an_undecided_sample_is_never_met_nor_a_figure(rid, group, at, value):
    x = JUST_INSIDE[rid] if value == "just inside" else PAST[rid]

    def undecided(cond):
        s = row_sample(rid, x, **cond)
        s["undecided"] = UNDECIDED
        return s
    d, cond = _with_one(rid, group, at, undecided)
    v, j = verdict(d, {rid: FULL_SETS})
    assert v.status == "undecided", v.reason
    assert f"sample at {J.format_conditions(cond)} undecided: {UNDECIDED}" in v.reason
    assert [w.value for w in v.worst] == pytest.approx([INSIDE[rid]], rel=1e-9)
    assert v.figure_inside is None
    # it stands on the unmet list, undecided, with the sample's reason
    line = next(str(u) for u in j.unmet if str(u).startswith(f"{rid} ") and "[schematic]"
                in str(u))
    assert ": undecided, " in line and UNDECIDED in line


def test_a_sample_past_the_limit_beats_an_undecided_one():
    d, _ = _with_one("R3", "montecarlo", "middle",
                     lambda c: dict(row_sample("R3", 10.0, **c), undecided=UNDECIDED))
    d["parameters"]["r3"]["samples"][0]["value"] = 20.001
    v, _ = verdict(d, {"R3": FULL_SETS})
    assert v.status == "missed"


@pytest.mark.parametrize("group,at", FAILED_AT)
def test_planted_undecided_sample_judged_is_caught(group, at, tmp_path, monkeypatch):
    bad = load_planted("judge_undecided_sample_judged.patch", tmp_path, monkeypatch)

    def undecided(cond):
        return dict(row_sample("R5", JUST_INSIDE["R5"], **cond), undecided=UNDECIDED)
    d, _ = _with_one("R5", group, at, undecided)
    v, _ = verdict(d, {"R5": FULL_SETS}, JM=bad)
    assert v.status == "met" and v.worst[0].value == JUST_INSIDE["R5"]


# -- every corner set at every temperature, and the Monte Carlo set -------------------

@pytest.mark.parametrize("section,temp,setname", [
    ("mos_tt", -40, "own"), ("mos_ss", -40, "cornerMOSlv"), ("mos_ff", 125, "cornerMOSlv"),
    ("hbt_wcs", 27, "cornerHBT"), ("res_bcs", -40, "cornerRES"), ("cap_wcs", 125, "cornerCAP"),
    ("mc", -40, "montecarlo")])
@pytest.mark.parametrize("rid", ["R3", "R4", "R5", "R6"])
def test_a_missing_temperature_leaves_the_row_undecided(rid, section, temp, setname):
    def dropped(c):
        if c["temperature"] != temp:
            return False
        if section == "mc":
            return c["corner"] == "mc"
        return {k: c.get(k) for k in ("corner", "hbt", "res", "cap")} == \
            section_conditions(section)
    samples = [s for s in corner_samples(rid) + mc_samples(rid)
               if not dropped(s["conditions"])]
    assert len(samples) == len(corner_samples(rid)) + len(mc_samples(rid)) \
        - (SEEDS if section == "mc" else 1)
    v, _ = verdict(doc(rid, samples), {rid: FULL_SETS})
    assert v.status == "undecided", v.reason
    key = "corner" if section.startswith(("mos", "mc")) else section.split("_")[0]
    assert re.search(rf"{setname}: no samples at [^;]*{key}={section}[^;]*"
                     rf"temperature={float(temp)}", v.reason), v.reason


def _typical(c):
    return {k: c.get(k) for k in ("corner", "hbt", "res", "cap")} == section_conditions("mos_tt")


@pytest.mark.parametrize("stand_in", ["hbt_bcs", "hbt_wcs", "res_bcs", "cap_wcs"])
@pytest.mark.parametrize("rid", ["R3", "R4", "R5", "R6"])
def test_a_run_at_another_librarys_extreme_does_not_stand_for_the_typical_run(rid, stand_in):
    # a run at hbt_bcs records corner mos_tt too (the MOS library typical); without the run
    # at every library typical the row is undecided, over its own set alone or over all
    alone = [s for s in corner_samples(rid) if s["conditions"]["corner"] == "mos_tt"
             and s["conditions"][stand_in.split("_")[0]] == stand_in]
    assert len(alone) == len(TEMPS) and all(s["conditions"]["corner"] == "mos_tt" for s in alone)
    for samples, sets in ((alone, ["own"]),
                          ([s for s in corner_samples(rid) + mc_samples(rid)
                            if not _typical(s["conditions"])], FULL_SETS)):
        v, _ = verdict(doc(rid, samples), {rid: sets})
        assert v.status == "undecided", v.reason
        for t in TEMPS:
            assert re.search(rf"own: no samples at [^;]*corner=mos_tt, hbt=hbt_typ, res=res_typ, "
                             rf"cap=cap_typ(, [a-z]+=[^,;]+)*, temperature={float(t)}",
                             v.reason), v.reason
    # the typical run added: met (R6's own set is every corner, so it is judged on all)
    full = corner_samples(rid) + mc_samples(rid)
    v, _ = verdict(doc(rid, full), {rid: FULL_SETS})
    assert v.status == "met", v.reason
    if rid != "R6":
        typical = [s for s in corner_samples(rid) if _typical(s["conditions"])]
        v, _ = verdict(doc(rid, alone + typical), {rid: ["own"]})
        assert v.status == "met", v.reason


def _seed_at(s):
    return s["conditions"].get("iterations"), s["conditions"]["temperature"]


@pytest.mark.parametrize("seed,temp", [(1, -40), (15, 27), (30, 125)])
@pytest.mark.parametrize("rid", ["R3", "R4", "R5", "R6"])
def test_monte_carlo_set_29_of_30_seeds_at_one_temperature_undecided(rid, seed, temp):
    samples = [s for s in corner_samples(rid) + mc_samples(rid)
               if _seed_at(s) != (seed, temp)]
    v, _ = verdict(doc(rid, samples), {rid: FULL_SETS})
    assert v.status == "undecided"
    assert (f"montecarlo: no samples at 30 distinct iterations at corner=mc, "
            f"temperature={float(temp)} (have 29)") in v.reason


def test_a_seed_given_twice_counts_once():
    mc = mc_samples("R3")
    i = next(i for i, s in enumerate(mc) if s["conditions"] == {"corner": "mc", "iterations": 6,
                                                                "temperature": 27, "vdd": 1.2})
    mc[i] = row_sample("R3", 10.0, corner="mc", iterations=5, temperature=27)
    v, _ = verdict(doc("R3", corner_samples("R3") + mc), {"R3": FULL_SETS})
    assert v.status == "undecided" and "temperature=27.0 (have 29)" in v.reason


@pytest.mark.parametrize("seed,temp", [(1, -40), (30, 125)])
def test_planted_seeds_counted_over_all_temperatures_is_caught(seed, temp, tmp_path,
                                                               monkeypatch):
    bad = load_planted("judge_mc_seeds_counted_over_all_temperatures.patch", tmp_path,
                       monkeypatch)
    samples = [s for s in corner_samples("R3") + mc_samples("R3")
               if _seed_at(s) != (seed, temp)]
    v, _ = verdict(doc("R3", samples), {"R3": FULL_SETS}, JM=bad)
    assert v.status == "met"


def _short_form(seeds):
    """What a run of CI's short form records (orvet.datasheet, for_run)."""
    return {"view": "schematic", "skipped": {}, "restricted": {},
            "monte_carlo": {p: {"condition": "iterations", "seeds": seeds, "declared": 30}
                            for p in ("tc_mc", "linereg_mc", "psrr_mc", "startup_mc")}}


C1_SHORT = ("C1 Monte Carlo acceptance set [schematic]: this run is the short form, 5 of 30 "
            "seeds (the full set runs in `make datasheet`)")


@pytest.mark.parametrize("rid", ["R3", "R4", "R5", "R6"])
def test_short_form_is_judged_over_its_seeds_and_listed(rid):
    d = doc(rid, corner_samples(rid) + mc_samples(rid, seeds=5), form=_short_form(5))
    v, j = verdict(d, {rid: FULL_SETS})
    assert v.status == "met", v.reason
    assert C1_SHORT in [str(u) for u in j.unmet]
    # the same five seeds without the run's declaration are short of the set
    del d["form"]
    v, j = verdict(d, {rid: FULL_SETS})
    assert v.status == "undecided" and "30 distinct iterations" in v.reason
    assert "(have 5)" in v.reason
    assert not any(str(u).startswith("C1 ") and "short form" in str(u) for u in j.unmet)


def test_short_form_with_a_seed_missing_at_one_temperature_undecided():
    mc = [s for s in mc_samples("R5", seeds=5)
          if (s["conditions"]["iterations"], s["conditions"]["temperature"]) != (3, 125)]
    v, _ = verdict(doc("R5", corner_samples("R5") + mc, form=_short_form(5)), {"R5": FULL_SETS})
    assert v.status == "undecided"
    assert "montecarlo: no samples at 5 distinct iterations at corner=mc, temperature=125.0 " \
        "(have 4)" in v.reason


@pytest.mark.parametrize("at", ["first", "middle", "last"])
def test_short_form_sample_past_the_limit_misses(at):
    mc = mc_samples("R6", seeds=5)
    i = place(mc, at)
    mc[i] = row_sample("R6", PAST["R6"], **mc[i]["conditions"])
    v, _ = verdict(doc("R6", corner_samples("R6") + mc, form=_short_form(5)), {"R6": FULL_SETS})
    assert v.status == "missed" and v.worst[0].conditions == mc[i]["conditions"]


def test_a_full_run_lists_no_short_form():
    d = doc("R3", corner_samples("R3") + mc_samples("R3"))
    j = J.judge([res(d)], built({"R3": FULL_SETS}), [])
    assert j.verdict("R3").met
    assert not any("short form" in str(u) for u in j.unmet)


# -- R4: the line regulation of its own VREF(VDD) curve ------------------------------

def test_r4_reported_value_disagreeing_with_its_curve_undecided():
    corners = corner_samples("R4")
    corners[4]["value"] = 1.2      # its curve's steepest step is 1.0 mV/V
    v, _ = verdict(doc("R4", corners + mc_samples("R4")), {"R4": FULL_SETS})
    assert v.status == "undecided"
    assert (f"reported line regulation 1.2 at {J.format_conditions(corners[4]['conditions'])} "
            f"disagrees with 1 from its own VDD curve") in v.reason


@pytest.mark.parametrize("lr", [1.0, 2.999, 3.001])
def test_r4_falling_curve_is_the_same_figure(lr):
    # VREF falling with VDD: the same |dVREF/dVDD|, the same figure and verdict
    verdicts = []
    for sign in (1, -1):
        corners = corner_samples("R4")
        corners[7] = row_sample("R4", lr, **corners[7]["conditions"])
        corners[7]["vref_vs_vdd"] = vdd_curve(lr, sign)
        v, _ = verdict(doc("R4", corners + mc_samples("R4")), {"R4": FULL_SETS})
        verdicts.append((v.status, v.figure_text(), v.worst_at()))
    assert verdicts[0] == verdicts[1]
    assert verdicts[0][0] == ("missed" if lr > 3 else "met")


@pytest.mark.parametrize("curve,why", [
    (None, "no vref_vs_vdd curve"),
    ([[1.08, 0.6], [1.2, 0.60006]], "does not cover VDD 1.08..1.32"),
    ([[1.08, 0.6], [1.2, None], [1.32, 0.60018]], "is not a number"),
    ([[1.08, 0.6], [1.2, 0.60006], [1.2, 0.60006], [1.32, 0.60018]], "two points at one VDD"),
])
def test_r4_sample_without_a_usable_curve_undecided(curve, why):
    mc = mc_samples("R4")
    if curve is None:
        del mc[50]["vref_vs_vdd"]
    else:
        mc[50]["vref_vs_vdd"] = curve
    v, _ = verdict(doc("R4", corner_samples("R4") + mc), {"R4": FULL_SETS})
    assert v.status == "undecided" and why in v.reason
    assert J.format_conditions(mc[50]["conditions"]) in v.reason


def test_r4_points_outside_the_vdd_span_do_not_count():
    # a steep step below 1.08 V is outside the row's span
    corners = corner_samples("R4")
    corners[0]["vref_vs_vdd"] = [[0.9, 0.5]] + corners[0]["vref_vs_vdd"]
    v, _ = verdict(doc("R4", corners + mc_samples("R4")), {"R4": FULL_SETS})
    assert v.status == "met", v.reason


def test_planted_linereg_curve_unchecked_is_caught(tmp_path, monkeypatch):
    bad = load_planted("judge_linereg_curve_unchecked.patch", tmp_path, monkeypatch)
    corners = corner_samples("R4")
    corners[4]["vref_vs_vdd"] = vdd_curve(3.5)     # reported 1.0, its curve 3.5 mV/V
    v, _ = verdict(doc("R4", corners + mc_samples("R4")), {"R4": FULL_SETS}, JM=bad)
    assert v.status == "met"
    v, _ = verdict(doc("R4", corners + mc_samples("R4")), {"R4": FULL_SETS})
    assert v.status == "undecided"


def _curve_case(rid, reported, recomputed):
    """R4 over every set, or R2 over its own, with one sample (R4: a corner of
    cornerMOSlv at 125 C; R2: ss) reporting ``reported`` while its own curve gives
    ``recomputed``."""
    if rid == "R4":
        samples = corner_samples("R4") + mc_samples("R4")
        i, sets = 5, FULL_SETS
        samples[i]["vref_vs_vdd"] = vdd_curve(recomputed)
    else:
        samples = [tc_sample(c, 10.0) for c in ("mos_tt", "mos_ss", "mos_ff")]
        i, sets = 1, ["own"]
        samples[i]["vref_vs_temp"] = tc_sample("mos_ss", recomputed)["vref_vs_temp"]
    samples[i]["value"] = reported
    return doc(rid, samples), sets, samples[i]["conditions"]


CURVE_CASES = [("R4", 2.999, 3.02), ("R2", 59.9, 60.4),     # reported inside, curve past
               ("R4", 3.02, 2.999), ("R2", 60.4, 59.9)]     # reported past, curve inside


@pytest.mark.parametrize("rid,reported,recomputed", CURVE_CASES)
def test_a_figure_is_held_by_the_worse_of_its_reported_value_and_its_curves(rid, reported,
                                                                             recomputed):
    # the judge recomputes the figure from the sample's own curve; the two agree within the
    # check's tolerance, and the worse of them is held against the limit: a reported figure
    # just inside whose own curve is past the limit does not meet the row
    d, sets, cond = _curve_case(rid, reported, recomputed)
    v, _ = verdict(d, {rid: sets})
    assert v.status == "missed", v.reason
    (w,) = v.worst
    assert w.value == pytest.approx(max(reported, recomputed), rel=1e-6)
    assert w.conditions == cond and not w.inside


@pytest.mark.parametrize("rid,reported,recomputed", CURVE_CASES[:2])
def test_a_recorded_row_whose_curve_goes_past_the_limit_fails(rid, reported, recomputed):
    # the met record holds each recorded condition the same way
    inside, sets, cond = _curve_case(rid, 10.0 if rid == "R2" else 1.0,
                                     10.0 if rid == "R2" else 1.0)
    j = J.judge([res(inside)], built({rid: sets}), [])
    assert j.verdict(rid).met, j.verdict(rid).reason
    met = J.new_met_entries(j)
    d, _, _ = _curve_case(rid, reported, recomputed)
    j = J.judge([res(d)], built({rid: sets}), met)
    where = J.format_conditions(cond)
    assert any(f"at {where} past the datasheet's limit" in f for f in j.failures), j.failures


def test_planted_reported_figure_only_is_caught(tmp_path, monkeypatch):
    # tests/faults/judge_reported_figure_only.patch: the copy holds the reported figure and
    # meets the rows whose own curves are past the limit
    bad = load_planted("judge_reported_figure_only.patch", tmp_path, monkeypatch)
    for rid, reported, recomputed in CURVE_CASES[:2]:
        d, sets, _ = _curve_case(rid, reported, recomputed)
        v, _ = verdict(d, {rid: sets}, JM=bad)
        assert v.status == "met" and v.worst[0].value == reported


# -- R2: a corner set's sweep of at least 8 temperatures -----------------------------

TEMPS8 = [-40, -20, 0, 27, 50, 75, 100, 125]      # the tc bench of bgr_core
TEMPS_MC = [-40, 0, 27, 75, 125]                   # its Monte Carlo sweep


def r2_samples(corner_temps=TEMPS8, mc_temps=TEMPS_MC, tc=20.0):
    out = [{"conditions": section_conditions(s) | {"vdd": 1.2}, "value": tc,
            "vref_vs_temp": tc_curve(tc, corner_temps)} for s in SECTIONS]
    out += [{"conditions": {"corner": "mc", "iterations": k, "vdd": 1.2}, "value": tc,
             "vref_vs_temp": tc_curve(tc, mc_temps)} for k in range(1, SEEDS + 1)]
    return out


def test_r2_every_set_with_an_8_point_sweep_and_5_point_monte_carlo_met():
    v, _ = verdict(doc("R2", r2_samples()), {"R2": FULL_SETS})
    assert v.status == "met", v.reason


def test_r2_without_its_typical_sample_undecided():
    # tt is the run with every library typical: the HBT, resistor and capacitor extremes
    # also record corner mos_tt, but none of them is the typical run
    samples = [s for s in r2_samples() if s["conditions"] != section_conditions("mos_tt")
               | {"vdd": 1.2}]
    v, _ = verdict(doc("R2", samples), {"R2": FULL_SETS})
    assert v.status == "undecided", v.reason
    assert "own: no samples at corner=mos_tt" in v.reason


@pytest.mark.parametrize("at", [0, 4, 8], ids=["mos_tt", "hbt_wcs", "cap_wcs"])
def test_r2_corner_set_sweep_of_7_temperatures_undecided(at):
    samples = r2_samples()
    samples[at]["vref_vs_temp"] = tc_curve(20.0, [t for t in TEMPS8 if t != -20])
    v, _ = verdict(doc("R2", samples), {"R2": FULL_SETS})
    assert v.status == "undecided"
    assert (f"sweep at {J.format_conditions(samples[at]['conditions'])} has 7 temperatures, "
            f"fewer than 8") in v.reason


def test_r2_monte_carlo_sample_past_the_limit_on_its_short_sweep_misses():
    samples = r2_samples()
    samples[-1]["value"] = 60.001
    samples[-1]["vref_vs_temp"] = tc_curve(60.001, TEMPS_MC)
    v, _ = verdict(doc("R2", samples), {"R2": FULL_SETS})
    assert v.status == "missed" and v.worst[0].conditions["iterations"] == 30


# -- condition sets per view ---------------------------------------------------------

def test_per_view_sets_judge_each_view_over_its_own():
    b = J.load_built(CASES / "built_per_view.yaml")
    assert b.sets("R3", "schematic") == tuple(FULL_SETS)
    assert b.sets("R3", "extracted") == ("own", "cornerMOSlv")
    ext = [row_sample("R3", 10.0, **section_conditions(c), temperature=t)
           for c in ("mos_tt", "mos_ss", "mos_ff") for t in TEMPS]
    full = doc("R3", corner_samples("R3") + mc_samples("R3"))
    j = J.judge([res(full, "s.json"), res(doc("R3", ext, view="extracted"), "e.json")], b, [])
    e = j.verdict("R3", "extracted")
    assert e.status == "met" and e.sets_judged == ("own", "cornerMOSlv"), e.reason
    assert j.verdict("R3", "schematic").status == "met"
    assert not j.failures
    # the schematic view is held to every set: the extracted view's samples leave it short
    j = J.judge([res(doc("R3", ext), "s.json")], b, [])
    s = j.verdict("R3", "schematic")
    assert s.status == "undecided" and "cornerHBT: no samples at" in s.reason
    assert "montecarlo: no samples at" in s.reason


def test_per_view_sets_a_miss_in_the_extracted_view_still_fails():
    b = J.load_built(CASES / "built_per_view.yaml")
    ext = [row_sample("R3", 10.0, **section_conditions(c), temperature=t)
           for c in ("mos_tt", "mos_ss", "mos_ff") for t in TEMPS]
    ext[-1]["value"] = 20.001
    full = doc("R3", corner_samples("R3") + mc_samples("R3"))
    j = J.judge([res(full, "s.json"), res(doc("R3", ext, view="extracted"), "e.json")], b, [])
    assert j.verdict("R3", "extracted").status == "missed"
    assert any("R3 is met at schematic level and missed at extracted level" in f
               for f in j.failures)


def test_committed_per_view_sets_judge_rows_inside_in_both_views_without_failure():
    # the block's declaration (blocks/bgr/built.yaml): R3-R6 extracted over their own
    # conditions and the four corner-library sets, no Monte Carlo; every sample inside in
    # both views must give no judge failure
    b = J.load_built()
    sch, ext = {}, {}
    for rid in ("R3", "R4", "R5", "R6"):
        sch[rid] = corner_samples(rid) + mc_samples(rid)
        ext[rid] = corner_samples(rid)
    j = J.judge([res(multi_doc(sch), "s.json"), res(multi_doc(ext, "extracted"), "e.json")],
                b, [])
    for rid in ("R3", "R4", "R5", "R6"):
        assert j.verdict(rid, "schematic").met, j.verdict(rid, "schematic").reason
        e = j.verdict(rid, "extracted")
        assert e.met and e.sets_judged == b.sets(rid, "extracted"), (rid, e.reason)
        assert "montecarlo" not in e.sets_judged and "cornerCAP" in e.sets_judged
    assert j.failures == []


def _extracted_verdict(rid, ext, extracted_sets):
    """The extracted view's verdict of one row built over ``extracted_sets`` there."""
    b = J.Built(Path("test-built.yaml"), ("schematic", "extracted"), {}, {},
                {rid: {"schematic": tuple(FULL_SETS), "extracted": tuple(extracted_sets)}}, {})
    return J.judge([res(doc(rid, ext, view="extracted"), "e.json")], b, []).verdict(
        rid, "extracted")


def test_a_view_judges_a_row_over_other_sets_than_its_own():
    # the block's extracted view: R6 over cornerMOSlv alone (its own set is every corner of
    # every library), judged, not "not built"
    ext = [row_sample("R6", INSIDE["R6"], **at(c, temperature=t))
           for c in ("mos_ss", "mos_ff") for t in TEMPS]
    v = _extracted_verdict("R6", ext, ["cornerMOSlv"])
    assert v.status == "met" and v.sets_judged == ("cornerMOSlv",), v.reason
    assert "own" in v.sets_missing
    # a sample past the limit misses it, a missing one leaves it undecided
    past = copy.deepcopy(ext)
    past[4] = row_sample("R6", PAST["R6"], **past[4]["conditions"])
    v = _extracted_verdict("R6", past, ["cornerMOSlv"])
    assert v.status == "missed" and v.worst[0].conditions == past[4]["conditions"], v.reason
    v = _extracted_verdict("R6", ext[:-1], ["cornerMOSlv"])
    assert v.status == "undecided", v.reason
    assert re.search(r"cornerMOSlv: no samples at corner=mos_ff[^;]*temperature=125.0", v.reason)


def test_a_row_whose_own_set_waits_on_items_stays_not_built_over_other_sets():
    # R1's own set is the Monte Carlo set after trim: without T1 and C1 the row is not built,
    # whatever other set a view names
    ext = [sample(0.6, **at(c, temperature=27)) for c in ("mos_ss", "mos_ff")]
    v = _extracted_verdict("R1", ext, ["cornerMOSlv"])
    assert v.status == "not built" and "trim (T1) and Monte Carlo set (C1) not built" in v.reason


@pytest.mark.parametrize("text,line,match", [
    ("views: [schematic]\nrows:\n  R3:\n    schematic: [own]\n    layout: [own]\n", 4,
     "R3 needs a list of condition set names, or one per view (schematic, extracted)"),
    ("views: [schematic]\nrows:\n  R3: {}\n", 3, "R3 needs a list of condition set names, or "
     "one per view"),
    ("views: [schematic]\nrows:\n  R3: own\n", 3, "R3 needs a list of condition set names"),
    ("views: [schematic]\nrows:\n  R3:\n    schematic: own\n", 4,
     "R3 needs a list of condition set names"),
    ("views: [schematic]\nrows:\n  R3:\n    schematic: [own]\n    extracted: [own, cornerFOO]\n",
     5, "R3 has no condition set 'cornerFOO'"),
    ("views: [schematic]\nrows:\n  S1:\n    schematic: [measured]\n    extracted: [own]\n", 5,
     "stretch row S1 takes [measured] or []"),
    ("views: [schematic]\nitems: {}\nrows:\n  R1:\n    schematic: []\n    extracted: [own]\n", 6,
     "R1 set 'own' needs T1 built first"),
])
def test_malformed_per_view_declaration_names_file_and_line(tmp_path, text, line, match):
    p = tmp_path / "built.yaml"
    p.write_text(text)
    with pytest.raises(J.DeclarationError, match=rf"built\.yaml:{line}: .*{re.escape(match)}"):
        J.load_built(p)


# -- the met record and the Monte Carlo set -------------------------------------------

def test_met_record_leaves_monte_carlo_samples_to_their_set(tmp_path):
    full = doc("R3", corner_samples("R3") + mc_samples("R3"))
    j = J.judge([res(full)], built({"R3": FULL_SETS}), [])
    (e,) = J.new_met_entries(j)
    assert e.sets == tuple(FULL_SETS)
    assert len(e.conditions) == len(SECTIONS) * len(TEMPS)
    assert not any(c.get("corner") == "mc" or "iterations" in c for c in e.conditions)
    p = tmp_path / "met.yaml"
    J.write_met(p, [e])
    met = J.load_met(p)
    # CI's short form runs 5 of the 30 seeds: the recorded row is still met, nothing lost
    short = doc("R3", corner_samples("R3") + mc_samples("R3", seeds=5), form=_short_form(5))
    j = J.judge([res(short)], built({"R3": FULL_SETS}), met)
    assert j.verdict("R3").met and j.ok, j.failures
    # a short-form run that loses a recorded corner condition still fails
    lost = [s for s in short["parameters"]["r3"]["samples"]
            if s["conditions"] != section_conditions("mos_ss") | {"temperature": -40, "vdd": 1.2}]
    j = J.judge([res(doc("R3", lost, form=_short_form(5)))], built({"R3": FULL_SETS}), met)
    assert any("R3 [schematic] is recorded as met" in f and "undecided" in f for f in j.failures)
    # and one no longer declared over a recorded set fails
    j = J.judge([res(short)], built({"R3": ["own", "montecarlo"]}), met)
    assert any("no longer judged over cornerMOSlv" in f for f in j.failures), j.failures


def test_figure_miss_is_printed_in_the_limits_unit():
    # the calculated value is SI; the reason prints it in the datasheet's unit beside the limit
    v = J.figure_verdict(J._figure(fig([10e-6, 20.5e-6, 11e-6], MAX20), 0, _raise))
    assert v.status == "fail" and "maximum 20.5 not below 20 uA" in v.reason, v.reason
