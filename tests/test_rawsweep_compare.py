"""The raw-sweep comparison (K4) must catch a factor of 2, a swapped sense and
min taken for max; a garbled or short raw-sweep output must fail, never pass.

These tests feed orvet.rawsweep.compare / parse_output with small made-up
figures; the comparison against a real datasheet run is in
tests/test_bgr_core_flow.py.
"""

import copy

import pytest

from orvet import rawsweep as RS

TEMPS = [float(t) for t in RS.TEMPS]


def _curve(v27, slope_mv):
    # a straight VREF(T) through v27 at 27 C moving slope_mv over -40..125 C
    return [v27 + slope_mv * 1e-3 * (t - 27.0) / 165.0 for t in TEMPS]


def _raw():
    out = {}
    # figures of the size the core gives (supply currents 12.86 .. 13.18 uA)
    for corner, v27, slope, idd in (("mos_tt", 0.6045, 0.8, 13.02), ("mos_ss", 0.6043, 0.6, 12.86),
                                    ("mos_ff", 0.6047, 1.7, 13.18)):
        v = _curve(v27, slope)
        s = RS.CornerSweep(corner, TEMPS, v, [idd] * len(TEMPS))
        out[corner] = {"tc_ppm": s.tc_ppm, "vref_27": s.vref_27, "slope_mv": s.slope_mv,
                       "idd_max_ua": max(s.idd_ua), "dc_gap_mv": None,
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


def test_agreeing_figures_pass():
    raw = _raw()
    assert RS.compare(_results(raw), raw) == []


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss", "mos_ff"])
def test_tc_factor_of_two_is_caught(corner):
    raw = _raw()
    res = _results(raw)
    for s in res["parameters"]["tc"]["samples"]:
        if s["conditions"]["corner"] == corner:
            s["value"] *= 2
    assert any(f"TC at {corner}" in p for p in RS.compare(res, raw))


@pytest.mark.parametrize("corner", ["mos_tt", "mos_ss", "mos_ff"])
def test_tc_half_is_caught(corner):
    raw = _raw()
    res = _results(raw)
    for s in res["parameters"]["tc"]["samples"]:
        if s["conditions"]["corner"] == corner:
            s["value"] /= 2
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


@pytest.mark.parametrize("order", ["ff_last", "ff_first"])
def test_least_current_reported_as_greatest_is_caught(order):
    # The datasheet's largest current must be the raw sweep's largest: a report
    # that took the least (min for max) differs from it.  Both orders of input.
    raw = _raw()
    res = _results(raw)
    samples = res["parameters"]["idd"]["samples"]
    if order == "ff_first":
        samples.reverse()
    least = min(s["value"] for s in samples)
    res["parameters"]["idd"]["samples"] = [{"conditions": {"corner": "mos_tt"}, "value": least}]
    assert any("largest supply current" in p for p in RS.compare(res, raw))


@pytest.mark.parametrize("worst", ["mos_ss", "mos_ff"])
def test_worst_corner_swapped_is_caught(worst):
    # the datasheet says another corner is the worst (min taken for max in its reduction)
    raw = _raw()
    res = _results(raw)
    true_worst = max(raw, key=lambda c: raw[c]["tc_ppm"])
    values = {s["conditions"]["corner"]: s["value"] for s in res["parameters"]["tc"]["samples"]}
    for s in res["parameters"]["tc"]["samples"]:
        c = s["conditions"]["corner"]
        if c == true_worst:
            s["value"] = min(values.values())
        elif c == min(values, key=values.get):
            s["value"] = values[true_worst]
    assert RS.compare(res, raw), "a swapped worst corner passed"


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


@pytest.mark.parametrize("order", [1, -1])
def test_points_swapped_temperature_ends_are_caught(order):
    # the cold and hot currents exchanged (a swapped edge), in both orders of input
    raw = _points_raw()
    res = _points_results(raw)
    s = res["parameters"]["idd"]["samples"][::order]
    s[0]["value"], s[-1]["value"] = s[-1]["value"], s[0]["value"]
    assert any("supply current at mos_tt" in p for p in RS.compare_points(res, raw))


def test_points_missing_figure_fails():
    raw = _points_raw()
    res = _points_results(raw)
    res["parameters"]["idd"]["samples"].pop()
    assert any("no supply current" in p for p in RS.compare_points(res, raw))
    assert RS.compare_points(res, {}) == ["the raw sweep has no points"]
