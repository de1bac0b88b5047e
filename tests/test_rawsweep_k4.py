"""The raw sweep's line regulation, PSRR, start-up time, noise and Monte Carlo VREF
(specification item K4) against the datasheet: a factor of 2, a swapped sign and min
taken for max must be caught; a missing, failed, undecided or doubled datasheet
sample must fail, never pass; samples at other conditions (another corner set that
records corner mos_tt too, another supply, another start, another seed) are left
alone.

Most tests feed orvet.rawsweep's comparison and its waveform arithmetic with figures
of the size the core gives (the raw sweep's own run, see FIGURES below); the deck
pipeline runs once on ngspice with a resistor divider whose figures are known in
closed form, and the Monte Carlo include is checked against the kit and against the
datasheet's model library (same seed, same draws).  Every tolerance has, on each
side, a case 1 % of the tolerance past it that must report exactly that disagreement
and a case 1 % inside it that must report nothing.  Each "worst" the comparison takes
has a planted min-for-max bug (tests/faults/rawsweep_*.patch) applied to a copy of
orvet/rawsweep.py, and the test shows the copy passing what the real module rejects.
"""

import copy
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from orvet import models
from orvet import rawsweep as RS
from tests.test_rawsweep_compare import _load_patched, _raw, _results

EDGE = 0.01          # how far past or inside a tolerance the edge cases sit, as a share of it
TEMPS = (-40.0, 27.0, 125.0)
VDDS = (1.08, 1.2, 1.32)

# The raw sweep's own figures of bgr_core at mos_tt (schematic): VREF at 1.08 / 1.2 / 1.32 V,
# start-up time (us), PSRR at 100 Hz (dB), 0.1-10 Hz noise (uV rms).
FIGURES = {
    -40.0: ((0.605136, 0.603606, 0.602984), 10.183, 42.67, 378.7),
    27.0: ((0.604265, 0.603959, 0.603888), 10.277, 58.32, 425.2),
    125.0: ((0.603411, 0.604089, 0.604518), 10.503, 47.38, 481.2),
}
MC_VREF = {1: 0.55410, 2: 0.62149, 3: 0.59099, 4: 0.57784, 5: 0.56691}
LABEL = {f.result: f.label for f in RS.FIGURES}


def _point(t):
    curve, tsettle, psrr, noise = FIGURES[t]
    pts = [[d, v] for d, v in zip(VDDS, curve)]
    slopes, linereg = RS.line_regulation(pts)
    return {"temperature": t, "vref": curve[1], "idd_ua": 13.0, "vref_vs_vdd": pts,
            "slopes_mv_v": slopes, "linereg_mv_v": linereg, "tsettle_us": tsettle,
            "op_vref": curve[1], "psrr_db": psrr, "psrr_ac_db": psrr, "noise_uv": noise}


def raw_summary():
    """A raw-sweep summary of the full plan (its corners are left empty: the K4 points
    and the Monte Carlo seeds are compared here)."""
    return {"view": "schematic", "plan": "full", "cell": "bgr_core", "vdd": 1.2, "corners": {},
            "points": [_point(t) for t in TEMPS],
            "figures": {f.result: list(TEMPS) for f in RS.FIGURES},
            "mc": [{"seed": k, "temperature": 27.0, "vref": v, "idd_ua": 13.0}
                   for k, v in MC_VREF.items()]}


def _cond(t, corner="mos_tt", vdd=1.2, **kw):
    c = {"corner": corner, "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "temperature": t}
    if vdd is not None:
        c["vdd"] = vdd
    c.update(kw)
    return c


def results_for(raw):
    """A results JSON (orvet-results-3) that agrees with ``raw`` at the raw sweep's
    conditions, and holds far-off samples at conditions the comparison must leave
    alone: hbt_bcs (which records corner mos_tt too), PSRR and noise at 1.08 V, the
    1 ms ramp and the release from rest, Monte Carlo samples (other seeds, other
    temperatures, and the Monte Carlo line regulation)."""
    lr, ps, ts, no, vr = [], [], [], [], []
    for p in raw["points"]:
        t = p["temperature"]
        lr += [{"conditions": _cond(t, vdd=None), "value": p["linereg_mv_v"],
                "vref_vs_vdd": copy.deepcopy(p["vref_vs_vdd"])},
               {"conditions": _cond(t, vdd=None, hbt="hbt_bcs"), "value": 99.0,
                "vref_vs_vdd": [[1.08, 0.5], [1.2, 0.6], [1.32, 0.7]]},
               {"conditions": {"corner": "mc", "iterations": 1, "temperature": t}, "value": 77.0,
                "vref_vs_vdd": [[1.08, 0.5], [1.2, 0.6], [1.32, 0.7]]}]
        ps += [{"conditions": _cond(t, frequency=100), "value": p["psrr_db"]},
               {"conditions": _cond(t, frequency=1000), "value": 30.0},
               {"conditions": _cond(t, vdd=1.08), "value": 20.0},
               {"conditions": _cond(t, hbt="hbt_wcs"), "value": 10.0}]
        ts += [{"conditions": _cond(t), "value": p["tsettle_us"]},
               {"conditions": _cond(t, ramp=1e-3, tstop=1.2e-3), "value": 900.0},
               {"conditions": _cond(t, vstart=1.2), "value": 0.5},
               {"conditions": _cond(t, corner="mos_ss"), "value": 30.0}]
        no += [{"conditions": _cond(t), "value": p["noise_uv"]},
               {"conditions": _cond(t, vdd=1.08), "value": 1.0}]
    vr.append({"conditions": _cond(27), "value": raw["points"][1]["vref"]})
    for k in range(1, 31):
        v = next((m["vref"] for m in raw["mc"] if m["seed"] == k), 0.58 + 0.001 * k)
        vr += [{"conditions": {"corner": "mc", "iterations": k, "temperature": 27, "vdd": 1.2},
                "value": v},
               {"conditions": {"corner": "mc", "iterations": k, "temperature": -40, "vdd": 1.2},
                "value": v + 0.02}]
    return {"format": "orvet-results-3", "view": "schematic", "parameters": {
        "vref": {"row": "R1", "unit": "V", "samples": vr},
        "linereg": {"row": "R4", "unit": "mV/V", "samples": lr},
        "psrr": {"row": "R5", "unit": "dB", "samples": ps},
        "tsettle": {"row": "R6", "unit": "us", "samples": ts},
        "noise": {"row": "S1", "unit": "uVrms", "samples": no}}}


def sample(res, name, t):
    """The datasheet's sample of ``name`` at the raw point (mos_tt typical, t C)."""
    fig = RS.FIGURE[name]
    found = [s for s in res["parameters"][name]["samples"]
             if RS._at_point(fig, s["conditions"], 1.2) and s["conditions"]["temperature"] == t]
    assert len(found) == 1
    return found[0]


def mc_sample(res, seed):
    return next(s for s in res["parameters"]["vref"]["samples"]
                if s["conditions"].get("iterations") == seed and s["conditions"]["temperature"] == 27)


def check(res, raw):
    return RS.compare_mos_tt_points(res, raw) + RS.compare_mc(res, raw)


def _edge(b, tol, side, where):
    """A value at the edge of |a - b| <= tol[0] + tol[1] * max(|a|, |b|) on side +1 / -1
    of b, EDGE of the tolerance past it or inside it."""
    if b < 0:
        return -_edge(-b, tol, -side, where)
    edge = (b + tol[0]) / (1 - tol[1]) if side > 0 else b - tol[0] - tol[1] * b
    return edge + side * abs(edge - b) * (EDGE if where == "past" else -EDGE)


# ---- agreement, and the samples the comparison leaves alone ---------------------------------

def test_agreeing_figures_pass():
    raw = raw_summary()
    assert check(results_for(raw), raw) == []


@pytest.mark.parametrize("name", ["linereg", "psrr", "tsettle", "noise"])
def test_a_sample_at_another_corner_set_is_not_the_raw_point(name):
    # hbt_bcs and hbt_wcs record corner mos_tt too: without the typical sample the raw point
    # has no datasheet figure, whatever the other corner sets say
    raw = raw_summary()
    res = results_for(raw)
    res["parameters"][name]["samples"].remove(sample(res, name, 27.0))
    assert f"datasheet has no {LABEL[name]} at mos_tt, 27 C" in RS.compare_mos_tt_points(res, raw)


def test_start_up_takes_only_the_10_us_ramp():
    # a sample that says ramp 10 us and vstart 0 is the raw point; the 1 ms ramp and the
    # release from rest are other starts (far-off values in results_for, ignored)
    raw = raw_summary()
    res = results_for(raw)
    s = sample(res, "tsettle", 125.0)
    s["conditions"].update(ramp=1e-5, vstart=0)
    assert RS.compare_mos_tt_points(res, raw) == []
    res["parameters"]["tsettle"]["samples"].append(
        {"conditions": _cond(125.0), "value": s["value"]})
    assert RS.compare_mos_tt_points(res, raw) == [
        "start-up time at mos_tt, 125 C: the datasheet gives it twice"]


# ---- a factor of 2, a swapped sign, min for max ------------------------------------------

@pytest.mark.parametrize("t", TEMPS)
@pytest.mark.parametrize("name", ["linereg", "psrr", "tsettle", "noise"])
@pytest.mark.parametrize("fault", ["double", "half", "sign"])
def test_factor_of_two_and_sign_are_caught(name, t, fault):
    raw = raw_summary()
    res = results_for(raw)
    s = sample(res, name, t)
    s["value"] = {"double": 2, "half": 0.5, "sign": -1}[fault] * s["value"]
    assert any(p.startswith(f"{LABEL[name]} at mos_tt, {t:g} C:") for p in check(res, raw))


@pytest.mark.parametrize("t", TEMPS)
@pytest.mark.parametrize("db", [6.02, -6.02])
def test_psrr_ripple_off_by_two_is_caught(t, db):
    # a ripple amplitude off by a factor of 2 moves PSRR by 6 dB
    raw = raw_summary()
    res = results_for(raw)
    sample(res, "psrr", t)["value"] += db
    assert any(p.startswith(f"PSRR at 100 Hz at mos_tt, {t:g} C:") for p in check(res, raw))


@pytest.mark.parametrize("t", TEMPS)
def test_line_regulation_min_for_max_is_caught(t):
    # the datasheet's figure is the smaller |slope| of the two intervals
    raw = raw_summary()
    res = results_for(raw)
    p = raw["points"][TEMPS.index(t)]
    sample(res, "linereg", t)["value"] = min(abs(x) for x in p["slopes_mv_v"])
    assert any(q.startswith(f"line regulation at mos_tt, {t:g} C:") for q in check(res, raw))


@pytest.mark.parametrize("t", TEMPS)
def test_line_regulation_curve_of_swapped_sign_is_caught(t):
    # VREF(VDD) mirrored about its 1.2 V value: every slope flips sign, the figure stays
    raw = raw_summary()
    res = results_for(raw)
    s = sample(res, "linereg", t)
    mid = s["vref_vs_vdd"][1][1]
    s["vref_vs_vdd"] = [[d, 2 * mid - v] for d, v in s["vref_vs_vdd"]]
    heads = [p.split(":")[0] for p in check(res, raw)]
    # (the mirrored ends also move their VREF by 0.07 to 1.5 mV)
    assert [h for h in heads if not h.startswith("VREF at")] == [
        f"line regulation at mos_tt, {t:g} C, 1.08 to 1.2 V",
        f"line regulation at mos_tt, {t:g} C, 1.2 to 1.32 V"], heads


@pytest.mark.parametrize("t", TEMPS)
def test_line_regulation_supplies_swapped_are_caught(t):
    # the curve read against reversed supplies (1.32 V's VREF recorded at 1.08 V)
    raw = raw_summary()
    res = results_for(raw)
    s = sample(res, "linereg", t)
    vs = [v for _, v in s["vref_vs_vdd"]]
    s["vref_vs_vdd"] = [[d, v] for d, v in zip(VDDS, reversed(vs))]
    probs = check(res, raw)
    assert any(p.startswith(f"line regulation at mos_tt, {t:g} C, 1.08 to 1.2 V") for p in probs)


@pytest.mark.parametrize("fault", ["double", "sign", "seeds_swapped", "other_temperature"])
def test_monte_carlo_vref_faults_are_caught(fault):
    raw = raw_summary()
    res = results_for(raw)
    s1, s2 = mc_sample(res, 1), mc_sample(res, 2)
    nominal = raw["points"][1]["vref"]
    if fault == "double":
        s1["value"] *= 2
    elif fault == "sign":        # the sample's deviation from the nominal VREF, reversed
        s1["value"] = 2 * nominal - s1["value"]
    elif fault == "seeds_swapped":
        s1["value"], s2["value"] = s2["value"], s1["value"]
    else:                        # the -40 C sample recorded as the 27 C one
        s1["value"] += 0.02
    probs = check(res, raw)
    assert any(p.startswith("Monte Carlo VREF at seed 1, 27 C:") for p in probs), probs


# ---- missing, failed, undecided, doubled, garbled: never a pass ----------------------------

@pytest.mark.parametrize("case", ["missing", "null", "failure", "undecided", "twice", "nan", "text"])
@pytest.mark.parametrize("name", ["linereg", "psrr", "tsettle", "noise"])
def test_unusable_datasheet_sample_fails(name, case):
    raw = raw_summary()
    res = results_for(raw)
    s = sample(res, name, -40.0)
    samples = res["parameters"][name]["samples"]
    if case == "missing":
        samples.remove(s)
    elif case == "null":
        s["value"] = None
    elif case == "failure":
        s["failure"] = "measurement of exactly 0 (tsettle): the simulation did not run to the end"
    elif case == "undecided":
        s["undecided"] = "op_gap 0.0002 outside [None, 0.0001]"
    elif case == "twice":
        samples.append(copy.deepcopy(s))
    elif case == "nan":
        s["value"] = float("nan")
    else:
        s["value"] = "42.6x"
    probs = RS.compare_mos_tt_points(res, raw)
    what = f"{LABEL[name]} at mos_tt, -40 C"
    expected = {"missing": f"datasheet has no {what}",
                "null": f"{what} (datasheet) is not a finite number: None",
                "failure": f"{what}: the datasheet's sample failed: measurement of exactly 0",
                "undecided": f"{what}: the datasheet's sample is undecided: op_gap",
                "twice": f"{what}: the datasheet gives it twice",
                "nan": f"{what} (datasheet) is not a finite number: nan",
                "text": f"{what} (datasheet) is not a finite number: '42.6x'"}[case]
    assert probs and all(p.startswith(expected) for p in probs), probs


@pytest.mark.parametrize("case", ["missing", "failure", "twice", "nan", "no_iterations"])
def test_unusable_monte_carlo_sample_fails(case):
    raw = raw_summary()
    res = results_for(raw)
    s = mc_sample(res, 4)
    samples = res["parameters"]["vref"]["samples"]
    if case == "missing":
        samples.remove(s)
    elif case == "failure":
        s["failure"] = "vref 0.31 outside the working state [0.45, 0.75]"
    elif case == "twice":
        samples.append(copy.deepcopy(s))
    elif case == "nan":
        s["value"] = float("nan")
    else:
        del s["conditions"]["iterations"]
    probs = RS.compare_mc(res, raw)
    assert probs, case
    if case != "no_iterations":
        assert all("seed 4" in p for p in probs), probs
    else:
        assert any("iterations is not a finite number" in p for p in probs)
        assert "datasheet has no Monte Carlo VREF at seed 4, 27 C" in probs


@pytest.mark.parametrize("key", ["psrr_db", "tsettle_us", "noise_uv", "linereg_mv_v"])
@pytest.mark.parametrize("garble", [None, float("nan"), "x"])
def test_garbled_raw_figure_fails(key, garble):
    raw = raw_summary()
    res = results_for(raw)
    raw["points"][0][key] = garble
    assert any("(raw sweep) is not a finite number" in p for p in RS.compare_mos_tt_points(res, raw))


@pytest.mark.parametrize("what", ["no_points", "no_figures", "unknown_figure", "point_missing",
                                  "raw_curve", "ds_curve_short", "ds_curve_pair"])
def test_short_or_garbled_inputs_fail(what):
    raw = raw_summary()
    res = results_for(raw)
    if what == "no_points":
        raw["points"] = []
    elif what == "no_figures":
        del raw["figures"]
    elif what == "unknown_figure":
        raw["figures"]["loopgain"] = [27.0]
    elif what == "point_missing":
        raw["points"].pop()
    elif what == "raw_curve":
        raw["points"][1]["vref_vs_vdd"] = [[1.2, "x"]]
    elif what == "ds_curve_short":
        sample(res, "linereg", 27.0)["vref_vs_vdd"].pop()
    else:
        sample(res, "linereg", 27.0)["vref_vs_vdd"][0] = [1.08]
    assert RS.compare_mos_tt_points(res, raw)


def test_monte_carlo_without_raw_samples_fails():
    raw = raw_summary()
    res = results_for(raw)
    raw["mc"] = []
    assert RS.compare_mc(res, raw) == ["the raw sweep has no Monte Carlo samples"]


# ---- tolerance edges ------------------------------------------------------------------------

@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("name", ["linereg", "psrr", "tsettle", "noise"])
def test_figure_tolerance_edges(name, side, where):
    # at 27 C, where no edge value changes which temperature is the worst
    fig = RS.FIGURE[name]
    raw = raw_summary()
    res = results_for(raw)
    r = raw["points"][1][fig.key]
    sample(res, name, 27.0)["value"] = _edge(r, fig.tol, side, where)
    probs = check(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith(f"{fig.label} at mos_tt, 27 C:"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("interval", [0, 1])
def test_line_regulation_slope_tolerance_edges(interval, side, where):
    # one end of one interval at 27 C moved so that its slope sits at the edge; the VREF
    # moves 15 uV at most, inside the VREF tolerance, and the figure (the other interval's
    # 2.55 mV/V, or this one's) does not reach the edge of its own tolerance
    raw = raw_summary()
    res = results_for(raw)
    p = raw["points"][1]
    slope = p["slopes_mv_v"][interval]
    s = sample(res, "linereg", 27.0)
    new = _edge(slope, RS.TOL_LINEREG, side, where)
    lo, hi = VDDS[interval], VDDS[interval + 1]
    k = interval + 1 if interval == 1 else 0        # move the end not shared with the other interval
    if k == 0:
        s["vref_vs_vdd"][0][1] = s["vref_vs_vdd"][1][1] - new * 1e-3 * (hi - lo)
    else:
        s["vref_vs_vdd"][2][1] = s["vref_vs_vdd"][1][1] + new * 1e-3 * (hi - lo)
    s["value"] = RS.line_regulation(s["vref_vs_vdd"])[1]
    probs = check(res, raw)
    figure_off = not RS.FIGURE["linereg"].within(s["value"], p["linereg_mv_v"])
    if where == "past":
        assert [q.split(":")[0] for q in probs if not q.startswith("line regulation at mos_tt, 27 C:")] == \
            [f"line regulation at mos_tt, 27 C, {lo:g} to {hi:g} V"], probs
    else:
        assert probs == [] and not figure_off


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_line_regulation_vref_tolerance_edges(side, where):
    # the whole VREF(VDD) curve at 27 C shifted by the tolerance (its slopes unchanged)
    raw = raw_summary()
    res = results_for(raw)
    s = sample(res, "linereg", 27.0)
    for pt in s["vref_vs_vdd"]:
        pt[1] = _edge(pt[1], (RS.TOL_LINE_VREF_V, 0.0), side, where)
    probs = check(res, raw)
    if where == "past":
        assert [p.split(":")[0] for p in probs] == [
            f"VREF at mos_tt, 27 C, VDD {d:g} V" for d in VDDS], probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_monte_carlo_vref_tolerance_edges(side, where):
    raw = raw_summary()
    res = results_for(raw)
    mc_sample(res, 3)["value"] = _edge(MC_VREF[3], (RS.TOL_MC_VREF_V, 0.0), side, where)
    probs = check(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("Monte Carlo VREF at seed 3, 27 C:"), probs
    else:
        assert probs == []


# ---- the worst over the temperatures --------------------------------------------------------

def _worst_case(name):
    """Figures where each datasheet sample is within its tolerance of the raw sweep's, but
    the datasheet's worst sits at 27 C and the raw sweep's at 125 C, whose raw figures are
    1.5 tolerances apart; the best (at -40 C) agrees on both sides."""
    fig = RS.FIGURE[name]
    sign = 1 if fig.worst is max else -1
    base = {"linereg": 5.0, "psrr": 50.0, "tsettle": 10.3, "noise": 420.0}[name]
    d = fig.tol[0] + fig.tol[1] * base
    raw_v = {-40.0: base - sign * 10 * d, 27.0: base, 125.0: base + sign * 1.5 * d}
    ds_v = {-40.0: raw_v[-40.0], 27.0: base + sign * 0.95 * d, 125.0: base + sign * 0.9 * d}
    raw = raw_summary()
    res = results_for(raw)
    for p in raw["points"]:
        p[fig.key] = raw_v[p["temperature"]]
    for t, v in ds_v.items():
        sample(res, name, t)["value"] = v
    for t in TEMPS:
        assert fig.within(ds_v[t], raw_v[t])
    assert not fig.within(raw_v[27.0], raw_v[125.0])
    return res, raw


@pytest.mark.parametrize("name", ["linereg", "psrr", "tsettle", "noise"])
def test_worst_at_another_temperature_is_caught(name):
    res, raw = _worst_case(name)
    probs = RS.compare_mos_tt_points(res, raw)
    assert len(probs) == 1 and probs[0].startswith(f"worst {LABEL[name]}: datasheet "), probs
    assert " at 27 C, raw sweep " in probs[0] and probs[0].endswith(" at 125 C")


WORST_FAULTS = {"linereg": "rawsweep_linereg_worst_min_for_max.patch",
                "psrr": "rawsweep_psrr_worst_max_for_min.patch",
                "tsettle": "rawsweep_tsettle_worst_min_for_max.patch",
                "noise": "rawsweep_noise_worst_min_for_max.patch"}


@pytest.mark.parametrize("name", list(WORST_FAULTS))
def test_fault_worst_reversed_passes_the_wrong_worst(name, tmp_path, monkeypatch):
    bad = _load_patched(WORST_FAULTS[name], tmp_path, monkeypatch)
    raw = raw_summary()
    assert bad.compare_mos_tt_points(results_for(raw), raw) == []   # agreeing figures still pass
    res, raw = _worst_case(name)
    assert bad.compare_mos_tt_points(res, raw) == []                # and the wrong worst passes


def test_line_regulation_figure_is_the_largest_slope():
    curve = [[d, v] for d, v in zip(VDDS, FIGURES[-40.0][0])]
    slopes, figure = RS.line_regulation(curve)
    assert slopes == pytest.approx([-12.75, -5.1833], abs=1e-4)
    assert figure == pytest.approx(12.75, abs=1e-9)


def test_fault_line_regulation_figure_min_for_max(tmp_path, monkeypatch):
    # the raw figure taken as the smaller |slope|: the test above fails on the copy, and the
    # copy's raw figure disagrees with a datasheet that reports the largest
    bad = _load_patched("rawsweep_linereg_figure_min_for_max.patch", tmp_path, monkeypatch)
    curve = [[d, v] for d, v in zip(VDDS, FIGURES[-40.0][0])]
    assert bad.line_regulation(curve)[1] == pytest.approx(5.1833, abs=1e-4)


# ---- the whole comparison -------------------------------------------------------------------

def _full(raw_points):
    corners = _raw()
    raw = raw_points
    raw["corners"] = corners
    res = _results(corners)
    res["parameters"]["vref"]["samples"] += results_for(raw)["parameters"]["vref"]["samples"][1:]
    res["parameters"].update({k: v for k, v in results_for(raw)["parameters"].items() if k != "vref"})
    res["view"] = "schematic"
    return res, raw


def test_compare_all_agrees_and_runs_every_part():
    res, raw = _full(raw_summary())
    assert RS.compare_all(res, raw) == []
    # a fault in each part is reported: the TC corners, the points, the Monte Carlo seeds
    next(s for s in res["parameters"]["tc"]["samples"] if s["conditions"]["corner"] == "mos_ss")["value"] *= 2
    sample(res, "psrr", 27.0)["value"] -= 6.02
    mc_sample(res, 5)["value"] += 0.01
    probs = RS.compare_all(res, raw)
    assert [p.split(":")[0] for p in probs] == ["TC at mos_ss", "PSRR at 100 Hz at mos_tt, 27 C",
                                                "Monte Carlo VREF at seed 5, 27 C"], probs


def test_compare_all_points_plan_has_no_monte_carlo():
    res, raw = _full(raw_summary())
    raw["plan"] = "points"
    raw["mc"] = []
    raw["corners"] = {"mos_tt": {"temps": list(TEMPS), "vref": [0.6036, 0.6040, 0.6041],
                                 "idd_ua": [13.27, 13.02, 12.70]}}
    res["parameters"]["tc"]["samples"] = [{"conditions": _cond(None),
                                           "vref_vs_temp": [[-40, 0.6036], [27, 0.6040], [125, 0.6041]]}]
    res["parameters"]["idd"]["samples"] = [
        {"conditions": _cond(t), "value": i} for t, i in zip(TEMPS, [13.27, 13.02, 12.70])]
    # the supply current at 1.2 V comes from both the TC and the line-regulation runs
    res["parameters"]["idd"]["samples"].append({"conditions": _cond(27.0), "value": 13.02})
    assert RS.compare_all(res, raw) == []
    res["parameters"]["idd"]["samples"].append({"conditions": _cond(27.0), "value": 13.5})
    assert RS.compare_all(res, raw) == [
        "datasheet gives two supply currents at mos_tt, 27.0 C (13.020 and 13.500 uA)",
        "supply current at mos_tt, 27.0 C: datasheet 13.500 uA, raw sweep 13.020 uA"]


def test_compare_all_refuses_another_view_and_an_unknown_plan():
    res, raw = _full(raw_summary())
    res["view"] = "extracted"
    assert RS.compare_all(res, raw)[0] == ("the results are of the extracted view, the raw "
                                           "sweep of the schematic view")
    res["view"] = "schematic"
    raw["plan"] = "some"
    assert RS.compare_all(res, raw) == ["raw sweep of unknown plan 'some'"]


@pytest.mark.parametrize("where", ["compare", "compare_points"])
def test_tc_sample_of_another_corner_set_recording_mos_tt_is_left_alone(where):
    # hbt_bcs records corner mos_tt: it is neither a second mos_tt TC nor its curve
    raw = _raw()
    res = _results(raw)
    for s in res["parameters"]["tc"]["samples"]:
        s["conditions"].update(hbt="hbt_typ", res="res_typ", cap="cap_typ", vdd=1.2)
    far = copy.deepcopy(next(s for s in res["parameters"]["tc"]["samples"]
                             if s["conditions"]["corner"] == "mos_tt"))
    far["conditions"]["hbt"] = "hbt_bcs"
    far["value"] = 40.0
    far["vref_vs_temp"] = [[t, v + 0.01] for t, v in far["vref_vs_temp"]]
    res["parameters"]["tc"]["samples"].append(far)
    res["parameters"]["idd"]["samples"].append({"conditions": {**far["conditions"], "temperature": 27},
                                                "value": 30.0})
    if where == "compare":
        assert RS.compare(res, raw, 1.2) == []
    else:
        pts = {"mos_tt": {"temps": [27.0], "vref": [raw["mos_tt"]["vref_27"]], "idd_ua": [13.02]}}
        res["parameters"]["idd"]["samples"] = [
            {"conditions": {"corner": "mos_tt", "temperature": 27, "vdd": 1.2}, "value": 13.02},
            res["parameters"]["idd"]["samples"][-1]]
        assert RS.compare_points(res, pts, 1.2) == []


def test_compare_takes_only_the_raw_supply_for_the_largest_current():
    # line-regulation runs at 1.32 V draw more current: not the raw sweep's 1.2 V figure
    raw = _raw()
    res = _results(raw)
    res["parameters"]["idd"]["samples"].append(
        {"conditions": {"corner": "mos_ff", "temperature": 125, "vdd": 1.32}, "value": 14.0})
    assert RS.compare(res, raw, 1.2) == []
    assert RS.compare(res, raw, None)[0].startswith("largest supply current: datasheet 14.000 uA")


@pytest.mark.parametrize("case", ["failure", "undecided"])
def test_failed_tc_sample_fails(case):
    raw = _raw()
    res = _results(raw)
    res["parameters"]["tc"]["samples"][1][case] = "vref 0.3 outside the working state"
    assert any(p.startswith("TC at mos_ss: the datasheet's sample") for p in RS.compare(res, raw))


# ---- the raw sweep's own arithmetic -----------------------------------------------------------

def test_startup_time_of_a_ramp_is_where_it_enters_the_band():
    # VREF = 0.6 V * t / 10 us up to 10 us: it enters 1 % of 0.6 V at 9.9 us
    t = np.linspace(0, 100e-6, 1001)
    v = 0.6 * np.minimum(t / 10e-6, 1.0)
    assert RS.startup_time(t, v, 0.6) == pytest.approx(9.9e-6, rel=1e-9)


def test_startup_time_takes_the_last_exit_of_an_overshoot():
    # an overshoot to +3 % that decays through the upper edge at 25 us
    t = np.linspace(0, 100e-6, 10001)
    v = np.where(t < 10e-6, 0.6 * t / 10e-6, 0.6 * (1 + 0.03 * np.exp(-(t - 10e-6) / (15e-6 / math.log(3)))))
    assert RS.startup_time(t, v, 0.6) == pytest.approx(25e-6, rel=1e-4)


def test_startup_that_never_settles_fails():
    t = np.linspace(0, 100e-6, 101)
    with pytest.raises(RS.RawSweepError, match="never settled"):
        RS.startup_time(t, 0.3 * np.ones_like(t), 0.6)


@pytest.mark.parametrize("drift", [0.0, 2e-6])
def test_psrr_of_a_known_ripple(drift):
    # 10 mV on VDD, 79.4 uV at VREF (42 dB), a 90 degree phase, and a slow drift of VREF
    t = np.arange(0, 0.04 + 1e-9, 50e-6)
    amp = 10e-3 * 10 ** (-42 / 20)
    v = 0.6036 + amp * np.cos(2 * np.pi * 100 * t) + drift * t / 0.04
    db, mean = RS.psrr_from_wave(t, v)
    assert db == pytest.approx(42.0, abs=1e-3)
    assert mean == pytest.approx(0.6036 + drift * 0.025 / 0.04, abs=1e-8)


def test_psrr_waveform_too_short_fails():
    t = np.arange(0, 0.03, 50e-6)
    with pytest.raises(RS.RawSweepError, match="not the fit's"):
        RS.psrr_from_wave(t, 0.6 + 1e-5 * np.sin(2 * np.pi * 100 * t))


def test_noise_integral_of_flicker_and_white_noise():
    f = np.logspace(-1, 1, 41)
    k = 198e-6                              # V/rtHz at 1 Hz, as the core's spectrum
    assert RS.noise_uv_rms(f, k / np.sqrt(f)) == pytest.approx(k * math.sqrt(math.log(100)) * 1e6,
                                                               rel=1e-12)
    assert RS.noise_uv_rms(f, 1e-6 * np.ones_like(f)) == pytest.approx(math.sqrt(9.9), rel=1e-3)


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_op_check_edges(side, where):
    op = _edge(0.6, (RS.OP_TOL_V, 0.0), side, where)
    if where == "past":
        with pytest.raises(RS.RawSweepError, match="op.out: VREF .* not the working state"):
            RS.check_op(op, 0.6, "op.out")
    else:
        RS.check_op(op, 0.6, "op.out")


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_psrr_self_check_edges(side, where):
    tran = _edge(58.34, (RS.PSRR_SELF_TOL_DB, 0.0), side, where)
    if where == "past":
        with pytest.raises(RS.RawSweepError, match="op.out: PSRR .* more than 0.2 dB apart"):
            RS.check_psrr_self(tran, 58.34, "op.out")
    else:
        RS.check_psrr_self(tran, 58.34, "op.out")


def test_parse_printed_reads_names_and_refuses_garble():
    text = "ngspice\nrp_v0 = 6.051361e-01\nrp_i0 = -1.3e-05\nv(xdut.nc)[last] = 6.685e-01\n"
    got = RS.parse_printed(text, "settle.out", ["rp_v0", "rp_i0", "v(xdut.nc)[last]", "rp_v1"])
    assert got == {"rp_v0": 0.6051361, "rp_i0": -1.3e-05, "v(xdut.nc)[last]": 0.6685}
    with pytest.raises(RS.RawSweepError, match=r"settle.out:3: rp_v0 printed twice"):
        RS.parse_printed(text.replace("rp_i0", "rp_v0"), "settle.out", ["rp_v0"])
    with pytest.raises(RS.RawSweepError, match=r"settle.out:2: unparsed value line"):
        RS.parse_printed(text.replace("6.051361e-01", "nan"), "settle.out", ["rp_v0"])


@pytest.mark.parametrize("content,match", [
    (None, "not written"), ("", "0 rows"), (" 0 0.6\n 1e-6 x\n", r":2: unparsed"),
    (" 0 0.6\n 1e-6 0.6 0.7\n", r":2: unparsed"), (" 0 0.6\n 0 0.6\n", "rising scale")])
def test_read_columns_refuses_short_or_garbled_files(tmp_path, content, match):
    f = tmp_path / "rawsweep_psrr.txt"
    if content is not None:
        f.write_text(content)
    with pytest.raises(RS.RawSweepError, match=match):
        RS.read_columns(f, "PSRR waveform")


def test_core_nodes_flatten_the_cell(tmp_path):
    net = tmp_path / "core.spice"
    net.write_text("\n".join([
        "* a core with a nested cell", ".subckt top VDD VREF VSS", "XM1 nc vg VDD VDD sg13_lv_pmos",
        "+ w=1u l=1u", "XR1[3] nc r_[2] VSS rppd w=0.5u l=19u", "Xin VREF vg VSS inner",
        "C1 vg VSS 1p", ".ends top", ".subckt inner A B VSS", "R1 A m 1k", "R2 m B 1k",
        "XQ1 m m VSS VSS npn13G2 Nx=1", ".ends", ""]))
    assert RS.core_nodes(net, "top") == ["xdut.nc", "xdut.vg", "xdut.xin.m"]
    with pytest.raises(RS.RawSweepError, match=r"core.spice: no .subckt other"):
        RS.core_nodes(net, "other")


# ---- the Monte Carlo include ------------------------------------------------------------------

def _models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def test_mc_include_is_built_from_the_kit():
    text = RS.mc_include(_models())
    lines = text.splitlines()
    includes = [ln.split()[1].rsplit("/", 1)[1] for ln in lines if ln.startswith(".include")]
    assert includes == list(RS.MC_INCLUDES)
    params = [ln for ln in lines if ln.startswith(".param")]
    assert any("sg13g2_lv_nmos_vfbo_norm" in p for p in params)
    assert any(p.split()[1] == "vbic_tf" for p in params)         # no _norm, and needed
    assert any("rsh_rppd_norm" in p for p in params) and any("cap_carea_norm" in p for p in params)
    # every .param comes before the first .include: the draws centre on them
    assert max(i for i, ln in enumerate(lines) if ln.startswith(".param")) < \
        min(i for i, ln in enumerate(lines) if ln.startswith(".include"))


@pytest.mark.parametrize("broken", ["section", "file"])
def test_mc_include_refuses_a_kit_without_a_part(tmp_path, broken):
    kit = tmp_path / "models"
    kit.mkdir()
    for name in [f for f, _ in RS.MC_SECTIONS] + list(RS.MC_INCLUDES):
        shutil.copy(_models() / name, kit / name)
    if broken == "section":
        f = kit / "cornerHBT.lib"
        f.write_text(f.read_text().replace(".LIB hbt_typ_stat", ".LIB hbt_typ_stats"))
        match = r"cornerHBT.lib: no section hbt_typ_stat"
    else:
        (kit / "resistors_mod_mismatch.lib").unlink()
        match = r"resistors_mod_mismatch.lib: not found"
    with pytest.raises(RS.RawSweepError, match=match):
        RS.mc_include(kit)


def _ngspice_env():
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk")


def _run(folder, name, text, env):
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True,
                         text=True, timeout=120)
    got = RS.parse_printed(run.stdout, name, ["i_r", "v_q", "v_m"])
    assert len(got) == 3, run.stdout[-2000:] + run.stderr[-2000:]
    return got


def test_mc_include_draws_as_the_datasheet_library(tmp_path):
    # The same seed and the same devices in the same order draw the same values with the
    # raw sweep's include and with the datasheet's model library (section mc): the raw
    # sweep's Monte Carlo VREF can then be held against the datasheet's sample by sample.
    # Another seed draws other values.  One rppd, one MOS and one npn, each drawing
    # process and mismatch.
    env = _ngspice_env()
    shutil.copy(_models().parent / ".spiceinit", tmp_path / ".spiceinit")
    inc = tmp_path / "rawsweep_mc.lib"
    inc.write_text(RS.mc_include(_models()))
    lib = models.write_model_library(tmp_path)
    body = ["V1 a 0 1.0", "XR1 a m 0 rppd w=0.5e-6 l=19e-6 m=1 b=0",
            "XM1 m m 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1", "I1 0 q 1u", "XQ1 q q 0 0 npn13G2 Nx=1",
            ".control", "set num_threads=1", "set numdgt=12", "op", "let i_r = -i(V1)",
            "let v_q = v(q)", "let v_m = v(m)", "print i_r v_q v_m", ".endc", ".end"]
    got = {}
    for seed in (1, 2):
        got["raw", seed] = _run(tmp_path, f"raw{seed}.spice", "\n".join(
            ["* raw", f".include {inc}", f".option seed={seed}"] + body) + "\n", env)
        got["ds", seed] = _run(tmp_path, f"ds{seed}.spice", "\n".join(
            ["* datasheet", f".lib {lib} mc", f".option seed={seed}"] + body) + "\n", env)
    assert got["raw", 1] == got["ds", 1] and got["raw", 2] == got["ds", 2]
    assert all(got["raw", 1][k] != got["raw", 2][k] for k in ("i_r", "v_q", "v_m"))


# ---- the decks on ngspice: a resistor divider with known figures ------------------------------

def test_point_decks_on_a_divider(tmp_path):
    # VREF = VDD / 2 through 20 k + 20 k (one end split at m): line regulation +500 mV/V on
    # both intervals, start-up when VDD enters 1 % of 1.2 V on its 10 us ramp (9.9 us),
    # PSRR 20 log10(2), output noise the thermal noise of 10 k over 0.1-10 Hz, op = settled.
    _ngspice_env()
    net = tmp_path / "div.spice"
    net.write_text(".subckt div VDD VREF VSS\nR1a VDD m 10k\nR1b m VREF 10k\nR2 VREF VSS 20k\n"
                   ".ends div\n")
    target = RS.Target("div", net, ["VDD", "VREF", "VSS"], "VDD", "VREF", "VSS", 1.2)
    summ = RS.raw_sweep(tmp_path / "run", target, net, plan="points", jobs=2, timeout_s=120)
    assert [p["temperature"] for p in summ["points"]] == list(TEMPS)
    kt = 1.380649e-23 * (27 + 273.15)
    for p in summ["points"]:
        assert [d for d, _ in p["vref_vs_vdd"]] == list(VDDS)
        assert [v for _, v in p["vref_vs_vdd"]] == pytest.approx([d / 2 for d in VDDS], abs=1e-9)
        assert p["slopes_mv_v"] == pytest.approx([500.0, 500.0], abs=1e-4)
        assert p["tsettle_us"] == pytest.approx(9.9, abs=1e-3)
        assert p["psrr_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
        assert p["op_vref"] == pytest.approx(0.6, abs=1e-9)
    noise = {p["temperature"]: p["noise_uv"] for p in summ["points"]}
    assert noise[-40.0] is None and noise[125.0] is None
    assert noise[27.0] == pytest.approx(math.sqrt(4 * kt * 10e3 * 9.9) * 1e6, rel=2e-3)
    assert summ["figures"]["noise"] == [27.0] and summ["mc"] == []


# ---- the command end to end, ngspice replaced --------------------------------------------------

class FakeNgspice:
    """Stands in for subprocess.run of ngspice: answers each deck of the raw sweep with the
    figures of FIGURES and MC_VREF (its own parsing and arithmetic then run on them).
    ``off`` plants a different figure: {("psrr", 27.0): 50.0, ...}; ``op_shift`` moves the
    op's VREF at a temperature away from the settled one: {125.0: 2e-4}."""

    def __init__(self, write_dc=True, off=None, op_shift=None):
        self.write_dc = write_dc
        self.off = off or {}
        self.op_shift = op_shift or {}

    def fig(self, name, t):
        k = {"curve": 0, "tsettle": 1, "psrr": 2, "noise": 3}[name]
        return self.off.get((name, t), FIGURES[t][k])

    def __call__(self, cmd, cwd, **kw):
        deck = (cwd / cmd[-1]).read_text()
        lines = deck.splitlines()
        title = lines[0]
        temps = [float(ln.split("=")[1]) for ln in lines if ln.startswith("option temp=")]
        out = []
        if ", corner " in title:
            if self.write_dc:
                (cwd / "rawsweep_dc.txt").write_text("".join(f" {t:.8e}  {0.59:.8e} \n" for t in temps[:-1]))
            out = [f"RAWSWEEP T={t:g} V=0.6045 I=-1.3e-05" for t in temps[:-1]]
        elif "settled points" in title:
            t = temps[0]
            curve = self.fig("curve", t)
            for k in range(3):
                out += [f"rp_v{k} = {curve[k]!r}", f"rp_i{k} = -1.3e-05"]
            out += [f"{ln.split(' ', 1)[1]} = 0.6" for ln in lines if ln.startswith("print v(")]
            ts = np.linspace(0, 100e-6, 1001)
            v = curve[1] * np.minimum(ts / (self.fig("tsettle", t) * 1e-6 / 0.99), 1.0)
            (cwd / "rawsweep_startup.txt").write_text("".join(f" {a:.12e} {b:.12e}\n" for a, b in zip(ts, v)))
        elif "op, noise and PSRR" in title:
            t = temps[0]
            psrr, vref = self.fig("psrr", t), self.fig("curve", t)[1] + self.op_shift.get(t, 0.0)
            ts = np.arange(0, 0.04 + 1e-9, 50e-6)
            v = vref + 10e-3 * 10 ** (-psrr / 20) * np.sin(2 * np.pi * 100 * ts)
            (cwd / "rawsweep_psrr.txt").write_text("".join(f" {a:.12e} {b:.15e}\n" for a, b in zip(ts, v)))
            if "op" in lines:
                out.append(f"op_v = {vref!r}")
            if any(ln.startswith("noise ") for ln in lines):
                f = np.logspace(-1, 1, 41)
                s = self.fig("noise", t) * 1e-6 / math.sqrt(math.log(100)) / np.sqrt(f)
                (cwd / "rawsweep_noise.txt").write_text("".join(f" {a:.12e} {b:.12e}\n" for a, b in zip(f, s)))
            if any(ln.startswith("ac ") for ln in lines):
                out.append(f"ac_db = {-psrr!r}")
        elif "Monte Carlo seed" in title:
            seed = int(title.split("seed ")[1].split()[0])
            out = [f"rm_v = {MC_VREF[seed]!r}", "rm_i = -1.3e-05"]
        return subprocess.CompletedProcess(cmd, 0, "\n".join(out) + "\n", "")


def fake_run(monkeypatch, tmp_path, fake):
    monkeypatch.setattr(RS.subprocess, "run", fake)
    monkeypatch.setattr(RS.shutil, "which", lambda name: "/usr/bin/" + name)
    netlist = tmp_path / "core.spice"
    netlist.write_text("* stand-in core netlist\n.subckt bgr_core VDD VREF VSS\nR1 VDD n1 1k\n"
                       "R2 n1 VREF 1k\nR3 VREF VSS 1k\n.ends\n")
    return netlist


def _fake_results():
    """The results JSON that agrees with FakeNgspice's figures, full plan."""
    res = results_for(raw_summary())
    flat = [[t, 0.6045] for t in (-40, -20, 0, 27, 50, 75, 100, 125)]
    res["parameters"]["tc"] = {"row": "R2", "unit": "ppm/C", "samples": [
        {"conditions": _cond(None, corner=c), "value": 0.0, "vref_vs_temp": flat} for c in RS.CORNERS]}
    res["parameters"]["idd"] = {"row": "R3", "unit": "uA", "samples": [
        {"conditions": _cond(27, corner=c), "value": 13.0} for c in RS.CORNERS]}
    res["parameters"]["vref"]["samples"][0]["value"] = 0.6045
    return res


def test_rawsweep_command_prints_the_new_figures_and_agrees(tmp_path, monkeypatch, capsys):
    netlist = fake_run(monkeypatch, tmp_path, FakeNgspice())
    results = tmp_path / "results.json"
    results.write_text(json.dumps(_fake_results()))
    rc = RS.main(["--netlist", str(netlist), "--run-dir", str(tmp_path / "run"), "--jobs", "2",
                  "--compare", str(results)])
    out, err = capsys.readouterr()
    assert rc == 0, out + err
    assert "mos_tt -40 C: VREF 0.605136 V at 1.08 V" in out
    assert "line regulation -12.750 / -5.183 mV/V (largest 12.750)" in out
    assert "start-up 10.183 us  PSRR 100 Hz 42.67 dB (transient; own AC 42.67 dB)" in out
    assert "noise 0.1-10 Hz 378.7 uV rms" in out
    assert "Monte Carlo VREF at 27 C: seed 1 0.55410 V" in out
    assert out.rstrip().endswith("raw sweep agrees with the datasheet figures")
    summ = json.loads((tmp_path / "run" / "rawsweep.json").read_text())
    assert summ["plan"] == "full" and len(summ["mc"]) == 5


@pytest.mark.parametrize("off,expected", [
    ({("psrr", 125.0): 40.0}, "PSRR at 100 Hz at mos_tt, 125 C: datasheet 47.380 dB, raw sweep 40.000 dB"),
    ({("tsettle", -40.0): 20.37}, "start-up time at mos_tt, -40 C: datasheet 10.183 us, raw sweep 20.370 us"),
    ({("noise", 27.0): 850.4}, "0.1-10 Hz noise at mos_tt, 27 C: datasheet 425.200 uV rms, raw sweep 850.400 uV rms"),
])
def test_rawsweep_command_fails_naming_a_disagreeing_figure(tmp_path, monkeypatch, capsys, off, expected):
    netlist = fake_run(monkeypatch, tmp_path, FakeNgspice(off=off))
    results = tmp_path / "results.json"
    results.write_text(json.dumps(_fake_results()))
    rc = RS.main(["--netlist", str(netlist), "--run-dir", str(tmp_path / "run"), "--jobs", "2",
                  "--compare", str(results)])
    out, err = capsys.readouterr()
    assert rc == 1
    problems = out.split("raw sweep DISAGREES with the datasheet:\n")[1].splitlines()
    assert problems[0].strip() == expected, out


@pytest.mark.parametrize("fault", ["stopped", "op"])
def test_rawsweep_command_fails_naming_a_run_that_is_no_figure(tmp_path, monkeypatch, capsys, fault):
    # a transient that stopped leaves a VREF of exactly 0; an op 0.2 mV off the settled VREF
    # is not the working state: either fails the run, named, and prints no figure
    if fault == "stopped":
        fake = FakeNgspice(off={("curve", 27.0): (0.604265, 0.0, 0.603888)})
        expected = ("points_27C/settle.out: no settled VREF at [1.2] V, 27 C (not printed, or "
                    "exactly 0: the transient did not run to the end)")
    else:
        fake = FakeNgspice(op_shift={125.0: 2e-4})
        expected = ("points_125C/op.out: the op: VREF 0.604289 V against the settled transient's "
                    "0.604089 V, more than 0.1 mV apart: not the working state")
    netlist = fake_run(monkeypatch, tmp_path, fake)
    rc = RS.main(["--netlist", str(netlist), "--run-dir", str(tmp_path / "run"), "--jobs", "2"])
    out, err = capsys.readouterr()
    assert rc == 1 and out == ""
    assert err.startswith("raw sweep FAILED: ") and err.strip().endswith(expected), err
    assert not (tmp_path / "run" / "rawsweep.json").exists()
