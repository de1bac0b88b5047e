"""The raw-sweep comparison (K4) must catch a factor of 2, a swapped sense and
min taken for max; a garbled or short raw-sweep output must fail, never pass.

These tests feed orvet.rawsweep.compare / compare_points / parse_output /
parse_dc with small made-up figures (no simulation, except one ngspice run on
two resistors that checks the dc temp grid); the comparison against a real
datasheet run is in tests/test_bgr_core_flow.py.

Every tolerance of the comparison has, on each side, a case 1 % of the
tolerance past it that must report exactly that disagreement and a case 1 %
inside it that must report nothing.  Three tests are shown able to fail by a
planted bug (tests/faults/rawsweep_*.patch) applied to a copy of
orvet/rawsweep.py: the copy gives the wrong answer the test rejects.
"""

import importlib.util
import shutil
import subprocess
import sys

import pytest

from orvet import rawsweep as RS
from tests.faultlib import apply_fault

TEMPS = [float(t) for t in RS.TEMPS]
EDGE = 0.01          # how far past or inside a tolerance the edge cases sit, as a share of it

RAW_FIGURES = {      # corner: VREF(27 C), VREF(125)-VREF(-40) in mV, supply current in uA
    # figures of the size the core gives (supply currents 12.86 .. 13.18 uA)
    "mos_tt": (0.6045, 0.8, 13.02), "mos_ss": (0.6043, 0.6, 12.86), "mos_ff": (0.6047, 1.7, 13.18)}


def _curve(v27, slope_mv):
    # a straight VREF(T) through v27 at 27 C moving slope_mv over -40..125 C
    return [v27 + slope_mv * 1e-3 * (t - 27.0) / 165.0 for t in TEMPS]


def _raw(slopes=None, tcs=None):
    """A raw-sweep summary; slopes (mV) or box TCs (ppm/C) override a corner's figure."""
    out = {}
    for corner, (v27, slope, idd) in RAW_FIGURES.items():
        slope = (slopes or {}).get(corner, slope)
        if corner in (tcs or {}):
            slope = tcs[corner] * 1e-6 * v27 * 165.0 * 1e3   # a straight line's box TC
        v = _curve(v27, slope)
        s = RS.CornerSweep(corner, TEMPS, v, [idd] * len(TEMPS))
        out[corner] = {"tc_ppm": s.tc_ppm, "vref_27": s.vref_27, "slope_mv": s.slope_mv,
                       "idd_max_ua": max(s.idd_ua), "dc_gap_mv": 0.0,
                       "temps": s.temps, "vref": s.vref, "idd_ua": s.idd_ua}
    return out


BENCH_T = [-40, -20, 0, 27, 50, 75, 100, 125]


def _results(raw):
    tc = []
    for corner, r in raw.items():
        curve = [[t, RS.np.interp(t, r["temps"], r["vref"])] for t in BENCH_T]
        tc.append({"conditions": {"corner": corner},
                   "value": RS.box_tc_ppm([c[0] for c in curve], [c[1] for c in curve]),
                   "vref_vs_temp": curve})
    return {"parameters": {
        "vref": {"row": "R1", "unit": "V", "samples": [
            {"conditions": {"corner": "mos_tt", "temperature": 27, "vdd": 1.2},
             "value": raw["mos_tt"]["vref_27"]}]},
        "tc": {"row": "R2", "unit": "ppm/C", "samples": tc},
        "idd": {"row": "R3", "unit": "uA", "samples": [
            {"conditions": {"corner": c}, "value": r["idd_max_ua"]} for c, r in raw.items()]},
    }}


def _tc_sample(res, corner):
    return next(s for s in res["parameters"]["tc"]["samples"] if s["conditions"]["corner"] == corner)


def _edge_value(ref, width, side, where):
    """ref moved by width (the tolerance) on side +1 / -1, EDGE of it past or inside."""
    return ref + side * width * (1 + EDGE if where == "past" else 1 - EDGE)


def _load_patched(name, tmp_path, monkeypatch):
    """orvet/rawsweep.py with tests/faults/<name> applied, from a copy."""
    root = apply_fault(name, ["orvet/rawsweep.py"], tmp_path)
    mod_name = "rawsweep_" + name.replace(".", "_")
    spec = importlib.util.spec_from_file_location(mod_name, root / "orvet" / "rawsweep.py")
    mod = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, mod_name, mod)   # dataclasses look their module up there
    spec.loader.exec_module(mod)
    return mod


def test_agreeing_figures_pass():
    raw = _raw()
    assert RS.compare(_results(raw), raw) == []


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss", "mos_ff"])
def test_tc_factor_of_two_is_caught(corner):
    raw = _raw()
    res = _results(raw)
    _tc_sample(res, corner)["value"] *= 2
    assert any(f"TC at {corner}" in p for p in RS.compare(res, raw))


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss", "mos_ff"])
def test_tc_half_is_caught(corner):
    raw = _raw()
    res = _results(raw)
    _tc_sample(res, corner)["value"] /= 2
    assert any(f"TC at {corner}" in p for p in RS.compare(res, raw))


def test_reversed_temperature_axis_is_caught():
    # a swapped sense: the datasheet's curve read against reversed temperatures
    raw = _raw()
    res = _results(raw)
    s = res["parameters"]["tc"]["samples"][0]
    vs = [v for _, v in s["vref_vs_temp"]]
    s["vref_vs_temp"] = [[t, v] for t, v in zip(BENCH_T, reversed(vs))]
    probs = RS.compare(res, raw)
    assert any("TC sense at mos_tt" in p for p in probs)


def test_vref_factor_of_two_is_caught():
    raw = _raw()
    res = _results(raw)
    res["parameters"]["vref"]["samples"][0]["value"] *= 2
    assert any("VREF at mos_tt" in p for p in RS.compare(res, raw))


# ---- the largest supply current, in both orders of input ---------------------------------

def _idd_too_high_case(order):
    """The datasheet's currents at all three corners, in the given order, where mos_tt
    reads 13.50 uA: above the raw sweep's largest (13.18 uA at mos_ff), while its least
    (12.86 uA at mos_ss) and its mos_ff figure agree with the raw sweep."""
    raw = _raw()
    res = _results(raw)
    samples = res["parameters"]["idd"]["samples"]      # tt, ss, ff as RAW_FIGURES lists them
    next(s for s in samples if s["conditions"]["corner"] == "mos_tt")["value"] = 13.50
    if order == "ff_first":
        samples.reverse()
    assert samples[-1 if order == "ff_last" else 0]["conditions"]["corner"] == "mos_ff"
    return res, raw


@pytest.mark.parametrize("order", ["ff_last", "ff_first"])
def test_largest_supply_current_too_high_is_caught_in_both_orders(order):
    # compare must take the largest on both sides, whatever the order of the samples:
    # min for max on both sides compares 12.86 with 12.86 and passes, and reading one
    # end of the list passes in the order that puts mos_ff (13.18) there
    res, raw = _idd_too_high_case(order)
    assert RS.compare(res, raw) == ["largest supply current: datasheet 13.500 uA, raw sweep 13.180 uA"]


def test_least_current_reported_as_greatest_is_caught():
    # a datasheet whose only current is the least one: the raw side must use its largest
    raw = _raw()
    res = _results(raw)
    least = min(s["value"] for s in res["parameters"]["idd"]["samples"])
    res["parameters"]["idd"]["samples"] = [{"conditions": {"corner": "mos_ss"}, "value": least}]
    assert any("largest supply current" in p for p in RS.compare(res, raw))


@pytest.mark.parametrize("order", ["ff_last", "ff_first"])
def test_fault_idd_min_for_max_passes_the_planted_error(order, tmp_path, monkeypatch):
    bad = _load_patched("rawsweep_idd_min_for_max.patch", tmp_path, monkeypatch)
    raw = _raw()
    assert bad.compare(_results(raw), raw) == []          # it still passes agreeing figures
    res, raw = _idd_too_high_case(order)
    assert bad.compare(res, raw) == []                    # and misses what the test rejects


def test_fault_idd_last_sample_passes_the_planted_error_when_ff_is_last(tmp_path, monkeypatch):
    # the order matters: a compare that reads the last sample as the largest passes the
    # ff_last case (13.18 agrees); only the ff_first case puts mos_tt's 13.50 there
    bad = _load_patched("rawsweep_idd_last_sample.patch", tmp_path, monkeypatch)
    res, raw = _idd_too_high_case("ff_last")
    assert bad.compare(res, raw) == []
    res, raw = _idd_too_high_case("ff_first")
    assert any("largest supply current" in p for p in bad.compare(res, raw))


# ---- the worst corner -------------------------------------------------------------------

# The raw sweep at 10, 6 and 12 ppm/C; the datasheet names another corner the worst while
# each corner stays within its own TC tolerance, so only the worst-corner check can catch it.
WORST_RAW_TC = {"mos_tt": 10.0, "mos_ss": 6.0, "mos_ff": 12.0}
WORST_DATASHEET_TC = {
    "mos_tt": {"mos_tt": 13.8, "mos_ss": 6.0, "mos_ff": 10.0},   # tt worst at 13.8 (raw ff 12.0)
    "mos_ss": {"mos_tt": 7.4, "mos_ss": 9.2, "mos_ff": 8.5},     # ss worst at 9.2
}


def _worst_swapped_case(worst):
    raw = _raw(tcs=WORST_RAW_TC)
    res = _results(raw)
    for corner, value in WORST_DATASHEET_TC[worst].items():
        _tc_sample(res, corner)["value"] = value
    return res, raw


@pytest.mark.parametrize("worst", ["mos_tt", "mos_ss"])
def test_worst_corner_swapped_is_caught(worst):
    res, raw = _worst_swapped_case(worst)
    probs = RS.compare(res, raw)
    assert len(probs) == 1 and probs[0].startswith(f"worst TC corner: datasheet {worst} "), probs
    assert "raw sweep mos_ff" in probs[0]


@pytest.mark.parametrize("worst", ["mos_tt", "mos_ss"])
def test_fault_worst_corner_min_for_max_passes_the_swap(worst, tmp_path, monkeypatch):
    bad = _load_patched("rawsweep_worst_corner_min_for_max.patch", tmp_path, monkeypatch)
    raw = _raw(tcs=WORST_RAW_TC)
    assert bad.compare(_results(raw), raw) == []
    res, raw = _worst_swapped_case(worst)
    assert bad.compare(res, raw) == []


def test_missing_sections_fail():
    raw = _raw()
    for key in ("tc", "vref", "idd"):
        res = _results(raw)
        del res["parameters"][key]
        assert RS.compare(res, raw), f"results without {key} passed"


def test_missing_corner_fails():
    raw = _raw()
    res = _results(raw)
    res["parameters"]["tc"]["samples"] = res["parameters"]["tc"]["samples"][:2]
    assert any("lacks TC" in p for p in RS.compare(res, raw))


def test_empty_raw_sweep_fails():
    assert "the raw sweep has no corners" in RS.compare(_results(_raw()), {})


# ---- tolerance edges of compare ---------------------------------------------------------

@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_vref_27_tolerance_edges(side, where):
    raw = _raw()
    res = _results(raw)
    res["parameters"]["vref"]["samples"][0]["value"] = _edge_value(
        raw["mos_tt"]["vref_27"], RS.TOL_VREF_V, side, where)
    probs = RS.compare(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("VREF at mos_tt 27.0 C:"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_vref_curve_tolerance_edges(side, where):
    # one point of one corner's VREF(T) (mos_ss at 27 C) off by the tolerance
    raw = _raw()
    res = _results(raw)
    point = next(p for p in _tc_sample(res, "mos_ss")["vref_vs_temp"] if p[0] == 27)
    point[1] = _edge_value(point[1], RS.TOL_CURVE_V, side, where)
    probs = RS.compare(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("VREF at mos_ss, 27.0 C:"), probs
    else:
        assert probs == []


def _tc_edge(b, side, where):
    """A datasheet TC at the edge of |a - b| <= TOL_TC_REL * max(|a|, |b|) + TOL_TC_ABS
    (b > 0), EDGE of the band past it or inside it."""
    if side > 0:   # a above b: the bound grows with a
        edge = (b + RS.TOL_TC_ABS) / (1 - RS.TOL_TC_REL)
    else:
        edge = b * (1 - RS.TOL_TC_REL) - RS.TOL_TC_ABS
    return edge + side * abs(edge - b) * (EDGE if where == "past" else -EDGE)


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss", "mos_ff"])
def test_tc_tolerance_edges(corner, side, where):
    # raw TCs 8.0, 6.0 and 17.0 ppm/C: the relative part of the bound is 1.2 to 4.6 ppm/C
    # against the fixed 1.5 ppm/C; no edge value changes which corner is the worst
    raw = _raw()
    res = _results(raw)
    _tc_sample(res, corner)["value"] = _tc_edge(raw[corner]["tc_ppm"], side, where)
    probs = RS.compare(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith(f"TC at {corner}:"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_tc_sense_threshold_edges(side, where):
    # the sense is judged once the raw VREF moves more than 0.2 mV end to end (a flatter
    # curve has no meaningful sense); a reversed datasheet curve then differs from the raw
    # one by at most that move at its ends, inside the 0.5 mV curve tolerance
    slope = _edge_value(0.0, 0.2, side, where)
    raw = _raw(slopes={"mos_tt": slope})
    res = _results(raw)
    s = _tc_sample(res, "mos_tt")
    vs = [v for _, v in s["vref_vs_temp"]]
    s["vref_vs_temp"] = [[t, v] for t, v in zip(BENCH_T, reversed(vs))]
    probs = RS.compare(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("TC sense at mos_tt:"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_worst_corner_tolerance_edges(side, where):
    # the datasheet names mos_tt the worst at the raw worst figure (mos_ff, 12 ppm/C) plus
    # or minus TOL_TC_ABS; every corner stays within its own TC tolerance
    raw = _raw(tcs=WORST_RAW_TC)
    res = _results(raw)
    _tc_sample(res, "mos_tt")["value"] = _edge_value(raw["mos_ff"]["tc_ppm"], RS.TOL_TC_ABS, side, where)
    _tc_sample(res, "mos_ff")["value"] = 10.0
    probs = RS.compare(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("worst TC corner: datasheet mos_tt"), probs
    else:
        assert probs == []


def _idd_edge(r, side, where):
    """A current at the edge of |a - r| <= TOL_IDD_REL * max(a, r), EDGE past or inside."""
    edge = r / (1 - RS.TOL_IDD_REL) if side > 0 else r * (1 - RS.TOL_IDD_REL)
    return edge + side * abs(edge - r) * (EDGE if where == "past" else -EDGE)


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_largest_current_tolerance_edges(side, where):
    raw = _raw()
    res = _results(raw)
    ff = next(s for s in res["parameters"]["idd"]["samples"] if s["conditions"]["corner"] == "mos_ff")
    ff["value"] = _idd_edge(raw["mos_ff"]["idd_max_ua"], side, where)
    assert ff["value"] > raw["mos_tt"]["idd_max_ua"]      # mos_ff stays the datasheet's largest
    probs = RS.compare(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("largest supply current:"), probs
    else:
        assert probs == []


# ---- garbled figures: never a pass -------------------------------------------------------

def _set_tc(res, v):
    _tc_sample(res, "mos_ss")["value"] = v


def _set_vref(res, v):
    res["parameters"]["vref"]["samples"][0]["value"] = v


def _set_idd(res, v):
    res["parameters"]["idd"]["samples"][1]["value"] = v


def _set_curve(res, v):
    _tc_sample(res, "mos_ff")["vref_vs_temp"][3][1] = v


@pytest.mark.parametrize("garble", [float("nan"), float("inf"), "0.60x", None])
@pytest.mark.parametrize("setter", [_set_tc, _set_vref, _set_idd, _set_curve])
def test_non_numeric_datasheet_figure_fails(setter, garble):
    # a NaN compares false with every tolerance: it must be a problem, not a pass
    raw = _raw()
    res = _results(raw)
    setter(res, garble)
    probs = RS.compare(res, raw)
    assert any("is not a finite number" in p for p in probs), probs


@pytest.mark.parametrize("key", ["tc_ppm", "slope_mv", "idd_max_ua", "vref"])
def test_non_numeric_raw_figure_fails(key):
    raw = _raw()
    res = _results(raw)
    raw["mos_ss"][key] = [float("nan")] * len(TEMPS) if key == "vref" else float("nan")
    assert RS.compare(res, raw)


def test_curve_point_outside_raw_range_fails():
    # np.interp would clamp 150 C to the 125 C value and pass it
    raw = _raw()
    res = _results(raw)
    _tc_sample(res, "mos_tt")["vref_vs_temp"].append([150, raw["mos_tt"]["vref"][-1]])
    probs = RS.compare(res, raw)
    assert any("outside the raw sweep's -40 .. 125 C" in p for p in probs), probs


def test_curve_point_not_a_pair_fails():
    raw = _raw()
    res = _results(raw)
    _tc_sample(res, "mos_tt")["vref_vs_temp"][2] = [0, 0.6, 0.6]
    assert any("not a (temperature, VREF) pair" in p for p in RS.compare(res, raw))


def test_vref_sample_without_temperature_fails():
    raw = _raw()
    res = _results(raw)
    del res["parameters"]["vref"]["samples"][0]["conditions"]["temperature"]
    assert any("temperature is not a finite number" in p for p in RS.compare(res, raw))


def test_tc_given_twice_fails():
    raw = _raw()
    res = _results(raw)
    res["parameters"]["tc"]["samples"].append(dict(_tc_sample(res, "mos_tt")))
    assert any("gives it twice" in p for p in RS.compare(res, raw))


# ---- the settled-transient output ----------------------------------------------------------

def _output(temps, skip=None, garble=None):
    lines = ["ngspice banner"]
    for t in temps:
        if t == skip:
            continue
        v = "0.6045" if t != garble else "0.60x5"
        lines.append(f"RAWSWEEP T={t} V={v} I=-1.3e-05")
    return "\n".join(lines)


def test_parse_output_reads_every_temperature():
    s = RS.parse_output(_output(RS.TEMPS), "mos_tt", RS.TEMPS, "x.out")
    assert len(s.vref) == len(RS.TEMPS) and s.idd_ua[0] == pytest.approx(13.0)


def test_parse_output_missing_temperature_fails():
    with pytest.raises(RS.RawSweepError, match="no settled VREF"):
        RS.parse_output(_output(RS.TEMPS, skip=125), "mos_tt", RS.TEMPS, "x.out")


def test_parse_output_garbled_line_fails_naming_the_line():
    with pytest.raises(RS.RawSweepError, match=r"x\.out:\d+"):
        RS.parse_output(_output(RS.TEMPS, garble=0), "mos_tt", RS.TEMPS, "x.out")


def test_parse_output_unset_measurement_fails():
    # ngspice prints an empty value when a measurement failed: never a zero
    text = _output(RS.TEMPS).replace("RAWSWEEP T=25 V=0.6045", "RAWSWEEP T=25 V=")
    assert "RAWSWEEP T=25 V= I=" in text
    with pytest.raises(RS.RawSweepError):
        RS.parse_output(text, "mos_tt", RS.TEMPS, "x.out")


@pytest.mark.parametrize("order", [1, -1])
def test_box_tc_uses_max_minus_min_in_both_orders(order):
    t = [-40.0, 27.0, 125.0][::order]
    v = [0.600, 0.606, 0.603][::order]
    assert RS.box_tc_ppm(t, v) == pytest.approx((0.606 - 0.600) / (0.606 * 165) * 1e6)


# ---- the dc temp comparison: a missing or garbled result is an error, never "n/a" -----------

def _dc_file(path, temps, value=0.6, skip=None):
    # the layout ngspice's wrdata gives for one vector: scale and value, space-separated
    path.write_text("".join(f" {t:.8e}  {value:.8e} \n" for t in temps if t != skip))
    return path


def test_parse_output_reads_the_dc_sweep(tmp_path):
    dc = _dc_file(tmp_path / "rawsweep_dc.txt", TEMPS, value=0.59)
    s = RS.parse_output(_output(RS.TEMPS), "mos_tt", RS.TEMPS, "x.out", dc)
    assert s.dc_gap_mv == pytest.approx(14.5)


def test_missing_dc_file_fails_naming_it(tmp_path):
    missing = tmp_path / "mos_tt" / "rawsweep_dc.txt"
    with pytest.raises(RS.RawSweepError, match=r"mos_tt/rawsweep_dc\.txt: dc temp result file not found"):
        RS.parse_output(_output(RS.TEMPS), "mos_tt", RS.TEMPS, "x.out", missing)


def test_empty_dc_file_fails_naming_it(tmp_path):
    (tmp_path / "rawsweep_dc.txt").write_text("\n")
    with pytest.raises(RS.RawSweepError, match=r"rawsweep_dc\.txt: dc temp result file is empty"):
        RS.parse_dc(tmp_path / "rawsweep_dc.txt")


@pytest.mark.parametrize("line", [" 2.5e+01  nan ", " 2.5e+01 ", " 2.5e+01  0.6x ", " 2.5e+01  0.6  0.6 "])
def test_garbled_dc_line_fails_naming_file_and_line(tmp_path, line):
    dc = _dc_file(tmp_path / "rawsweep_dc.txt", TEMPS)
    lines = dc.read_text().splitlines()
    lines[13] = line
    dc.write_text("\n".join(lines) + "\n")
    with pytest.raises(RS.RawSweepError, match=r"rawsweep_dc\.txt:14: unparsed dc temp line"):
        RS.parse_dc(dc, TEMPS)


def test_dc_sweep_short_of_a_temperature_fails_naming_it(tmp_path):
    dc = _dc_file(tmp_path / "rawsweep_dc.txt", TEMPS, skip=125.0)
    with pytest.raises(RS.RawSweepError, match=r"rawsweep_dc\.txt: the dc temp sweep has no VREF at \[125\.0\]"):
        RS.parse_output(_output(RS.TEMPS), "mos_tt", RS.TEMPS, "x.out", dc)


def test_summary_without_dc_figure_fails():
    s = RS.parse_output(_output(RS.TEMPS), "mos_tt", RS.TEMPS, "x.out")
    with pytest.raises(RS.RawSweepError, match="mos_tt: no dc temp comparison figure"):
        RS.summary({"mos_tt": s})


def test_dc_step_reaches_every_temperature_of_both_grids():
    assert RS._dc_step(RS.TEMPS) == 5
    assert RS._dc_step(RS.EXTRACTED_TEMPS) == 1     # a 67 C step would stop at 94 C
    with pytest.raises(RS.RawSweepError):
        RS._dc_step([-40, 27.5, 125])


def test_ngspice_dc_temp_output_reads_at_every_grid_temperature(tmp_path):
    # ngspice's own dc temp + wrdata output (two resistors, no kit), read by parse_dc:
    # with the step the deck now uses every temperature is there; with the step of the
    # first gap (67 C) the sweep ends at 94 C and 125 C is reported missing
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    step = RS._dc_step(RS.EXTRACTED_TEMPS)
    t0, t1 = RS.EXTRACTED_TEMPS[0], RS.EXTRACTED_TEMPS[-1]
    (tmp_path / "dc.spice").write_text("\n".join([
        "* dc temp grid", "V1 a 0 1.2", "R1 a vref 1k tc1=1e-3", "R2 vref 0 1k", ".control",
        "set num_threads=1", f"dc temp {t0} {t1} {step}", "wrdata good.txt v(vref)",
        f"dc temp {t0} {t1} {RS.EXTRACTED_TEMPS[1] - t0}", "wrdata short.txt v(vref)",
        ".endc", ".end"]) + "\n")
    run = subprocess.run(["ngspice", "-b", "dc.spice"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    dc = RS.parse_dc(tmp_path / "good.txt", RS.EXTRACTED_TEMPS)
    assert dc[27.0] == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(RS.RawSweepError, match=r"short\.txt: the dc temp sweep has no VREF at \[125\.0\]"):
        RS.parse_dc(tmp_path / "short.txt", RS.EXTRACTED_TEMPS)


@pytest.mark.parametrize("write_dc", [False, True])
def test_rawsweep_command_fails_on_a_missing_dc_file(write_dc, tmp_path, monkeypatch, capsys):
    # the command end to end with ngspice replaced: a missing dc temp file fails the run with
    # one line naming the file, and no figure line (and no placeholder) is printed
    from tests.test_rawsweep_k4 import FakeNgspice, fake_run
    netlist = fake_run(monkeypatch, tmp_path, FakeNgspice(write_dc=write_dc))
    run_dir = tmp_path / "run"
    rc = RS.main(["--points", "--netlist", str(netlist), "--run-dir", str(run_dir), "--jobs", "1"])
    out, err = capsys.readouterr()
    assert "n/a" not in out + err
    if write_dc:
        assert rc == 0 and "largest |dc temp - transient| 14.500 mV" in out, out + err
    else:
        assert rc == 1 and out == ""
        assert err.strip() == (f"raw sweep FAILED: {run_dir.resolve()}/mos_tt/rawsweep_dc.txt: "
                               "dc temp result file not found (the dc temp sweep wrote nothing)")


# ---- point-by-point comparison (the extracted view) -------------------------------------

def _points_raw():
    t = [float(x) for x in RS.EXTRACTED_TEMPS]
    return {"mos_tt": {"temps": t, "vref": [0.6040, 0.6044, 0.6048], "idd_ua": [13.25, 13.10, 12.95],
                       "tc_ppm": 0.0, "vref_27": 0.6044, "slope_mv": 0.8, "idd_max_ua": 13.25}}


def _points_results(raw):
    r = raw["mos_tt"]
    return {"parameters": {
        "tc": {"samples": [{"conditions": {"corner": "mos_tt"},
                            "vref_vs_temp": [[t, v] for t, v in zip(r["temps"], r["vref"])]}]},
        "idd": {"samples": [{"conditions": {"corner": "mos_tt", "temperature": t}, "value": i}
                            for t, i in zip(r["temps"], r["idd_ua"])]}}}


def test_points_agree():
    raw = _points_raw()
    assert RS.compare_points(_points_results(raw), raw) == []


def test_points_vref_factor_of_two_is_caught():
    raw = _points_raw()
    res = _points_results(raw)
    res["parameters"]["tc"]["samples"][0]["vref_vs_temp"][1][1] *= 2
    assert any("VREF at mos_tt, 27.0 C" in p for p in RS.compare_points(res, raw))


def _points_swapped_ends_case(order):
    """The cold and hot currents exchanged (a swapped edge), with the datasheet's
    current samples listed from cold to hot ("rising") or from hot to cold ("falling")."""
    raw = _points_raw()
    res = _points_results(raw)
    s = res["parameters"]["idd"]["samples"]
    s[0]["value"], s[-1]["value"] = s[-1]["value"], s[0]["value"]
    if order == "falling":
        s.reverse()
    return res, raw


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_points_swapped_temperature_ends_are_caught(order):
    res, raw = _points_swapped_ends_case(order)
    temps = [s["conditions"]["temperature"] for s in res["parameters"]["idd"]["samples"]]
    assert temps == sorted(temps, reverse=(order == "falling"))
    probs = RS.compare_points(res, raw)
    assert [p.split(":")[0] for p in probs] == ["supply current at mos_tt, -40.0 C",
                                                "supply current at mos_tt, 125.0 C"], probs


def test_fault_points_paired_by_position_passes_the_falling_swap(tmp_path, monkeypatch):
    # a compare_points that pairs the k-th datasheet current with the k-th raw point passes
    # the swap when the datasheet lists hot to cold: only the falling case catches it
    bad = _load_patched("rawsweep_points_idd_by_position.patch", tmp_path, monkeypatch)
    raw = _points_raw()
    assert bad.compare_points(_points_results(raw), raw) == []
    assert bad.compare_points(*_points_swapped_ends_case("falling")) == []
    assert bad.compare_points(*_points_swapped_ends_case("rising"))


def test_points_missing_figure_fails():
    raw = _points_raw()
    res = _points_results(raw)
    res["parameters"]["idd"]["samples"].pop()
    assert any("no supply current" in p for p in RS.compare_points(res, raw))
    assert RS.compare_points(res, {}) == ["the raw sweep has no points"]


# ---- tolerance edges and garbled figures of compare_points ----------------------------------

@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_points_vref_tolerance_edges(side, where):
    raw = _points_raw()
    res = _points_results(raw)
    point = res["parameters"]["tc"]["samples"][0]["vref_vs_temp"][2]        # 125 C
    point[1] = _edge_value(point[1], RS.TOL_CURVE_V, side, where)
    probs = RS.compare_points(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("VREF at mos_tt, 125.0 C:"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_points_current_tolerance_edges(side, where):
    raw = _points_raw()
    res = _points_results(raw)
    sample = res["parameters"]["idd"]["samples"][0]                       # -40 C
    sample["value"] = _idd_edge(raw["mos_tt"]["idd_ua"][0], side, where)
    probs = RS.compare_points(res, raw)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("supply current at mos_tt, -40.0 C:"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("garble", [float("nan"), "13.x", None])
@pytest.mark.parametrize("what", ["curve", "idd", "idd_temperature", "raw_vref", "raw_idd"])
def test_points_non_numeric_figure_fails(what, garble):
    raw = _points_raw()
    res = _points_results(raw)
    if what == "curve":
        res["parameters"]["tc"]["samples"][0]["vref_vs_temp"][1][1] = garble
    elif what == "idd":
        res["parameters"]["idd"]["samples"][1]["value"] = garble
    elif what == "idd_temperature":
        res["parameters"]["idd"]["samples"][1]["conditions"]["temperature"] = garble
    elif what == "raw_vref":
        raw["mos_tt"]["vref"][1] = garble
    else:
        raw["mos_tt"]["idd_ua"][1] = garble
    probs = RS.compare_points(res, raw)
    assert any("is not a finite number" in p for p in probs), probs


def test_points_current_given_twice_fails():
    raw = _points_raw()
    res = _points_results(raw)
    samples = res["parameters"]["idd"]["samples"]
    samples.append({"conditions": dict(samples[0]["conditions"]), "value": 99.0})
    assert any("two supply currents at mos_tt, -40.0 C" in p for p in RS.compare_points(res, raw))


def test_points_raw_lists_of_unequal_length_fail():
    raw = _points_raw()
    res = _points_results(raw)
    raw["mos_tt"]["idd_ua"].pop()
    assert any("3 temperatures, 3 VREF values, 2 currents" in p for p in RS.compare_points(res, raw))
