"""The drawn core against the book's sizing equations (CMOS Voltage References,
Section 6.3.1, Equation 6.10 written for this core's branch ratio p = 2), planted
mis-sized resistors that must fail, and the analysis's predicted sigma of VREF held
within a factor of 1.5 of a 30-seed Monte Carlo run of the core.

Every limit of the sizing check (bgr_core_sizing.check, which the real test uses
too) has, on each side, a case 1 % of the tolerance past it that must fail with
exactly that difference and a case 1 % inside it that must pass, on crafted
figures (no simulation).  The planted resistors run the whole path from the
schematic: one rppd unit more or less on R3 and R4, one unit less on R1B2.
"""

import importlib.util
import math

import pytest

from tests.faultlib import REPO, apply_fault

_spec = importlib.util.spec_from_file_location("bgr_core_sizing", REPO / "blocks/bgr/sizing/bgr_core_sizing.py")
SZ = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(SZ)

SCH = "blocks/bgr/xschem/bgr_core.sch"
EDGE = 0.01          # how far past or inside a tolerance the edge cases sit, as a share of it

# figures of the size the drawn core gives (python blocks/bgr/sizing/bgr_core_sizing.py)
CRAFTED = {
    "i_ptat_uA": 1.036, "i_ctat_uA": 1.394, "branch_ratio_p": 2.0, "emitter_area_ratio": 8.0,
    "npn_instances_Q1": 32, "npn_instances_Q2": 32, "vbe1_27C": 0.5929, "vbe1_m40C": 0.6961,
    "vbe1_125C": 0.4344, "dvbe_dt_mV_per_K": -1.573,
    "R1_over_R3_equation": 6.582, "R1_over_R3_drawn": 6.143, "M_equation": 18.25, "M_drawn": 17.03,
    "R4_equation_ohm": 246940.0, "R4_drawn_ohm": 247280.0, "VREF_equation_drawn": 0.6008,
    "divider_R1B_over_R1": 25 / 43, "matched_dividers": True, "matched_branches": True,
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return SZ.size(tmp_path_factory.mktemp("sizing"))


def _planted(name, tmp_path):
    root = apply_fault(name, [SCH], tmp_path)
    return SZ.size(tmp_path, sch=root / SCH)


def test_drawn_core_follows_the_equations(drawn):
    # one check for every sizing limit: weights, branch currents, the 25/43 divider, 1:8, p = 2
    assert SZ.check(drawn) == []


def test_crafted_figures_pass():
    assert SZ.check(CRAFTED) == []


# ---- tolerance edges, on crafted figures ----------------------------------------------------

def _moved(ref, width, side, where):
    """ref moved by width on side +1 / -1, EDGE of width past or inside."""
    return ref + side * width * (1 + EDGE if where == "past" else 1 - EDGE)


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_ratio_tolerance_edges(side, where):
    s = dict(CRAFTED)
    b = s["R1_over_R3_equation"]
    s["R1_over_R3_drawn"] = _moved(b, SZ.TOL_RATIO * b, side, where)
    probs = SZ.check(s)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("R1/R3 drawn"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_r4_tolerance_edges(side, where):
    s = dict(CRAFTED)
    b = s["R4_equation_ohm"]
    s["R4_drawn_ohm"] = _moved(b, SZ.TOL_R4 * b, side, where)
    probs = SZ.check(s)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("R4 drawn"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("bound", [0, 1])
@pytest.mark.parametrize("key,label,bounds", [("i_ptat_uA", "PTAT", SZ.I_PTAT_RANGE_UA),
                                              ("i_ctat_uA", "CTAT", SZ.I_CTAT_RANGE_UA)])
def test_branch_current_range_edges(key, label, bounds, bound, where):
    s = dict(CRAFTED)
    limit = bounds[bound]
    outward = -1 if bound == 0 else 1       # past the lower bound is below it
    s[key] = limit * (1 + outward * EDGE) if where == "past" else limit * (1 - outward * EDGE)
    probs = SZ.check(s)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith(f"{label} current"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
def test_divider_ratio_edges(side, where):
    s = dict(CRAFTED)
    s["divider_R1B_over_R1"] = _moved(SZ.DIVIDER, SZ.TOL_DIVIDER, side, where)
    probs = SZ.check(s)
    if where == "past":
        assert len(probs) == 1 and probs[0].startswith("divider R1B/R1"), probs
    else:
        assert probs == []


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("name", ["R2A", "R2B"])
def test_divider_match_edges(name, side, where):
    r = {"R1A": 18 * 9902.8, "R1B": 25 * 9902.8, "R1A2": 18 * 9902.8, "R1B2": 25 * 9902.8,
         "R2A": 18 * 9902.8, "R2B": 25 * 9902.8}
    r1 = r["R2A"] + r["R2B"]
    r[name] = _moved(r[name], SZ.TOL_DIVIDER_MATCH * r1, side, where)
    assert SZ.dividers_match(r) is (where == "inside")


def test_unmatched_dividers_fail():
    s = dict(CRAFTED, matched_dividers=False)
    assert SZ.check(s) == ["dividers R1A/R1B, R1A2/R1B2 and R2A/R2B differ"]


# ---- garbled or missing figures: never a pass -------------------------------------------------

@pytest.mark.parametrize("garble", [math.nan, math.inf, "7.0x", None, "drop"])
@pytest.mark.parametrize("key", ["R1_over_R3_drawn", "R1_over_R3_equation", "R4_drawn_ohm", "R4_equation_ohm",
                                 "i_ptat_uA", "i_ctat_uA", "divider_R1B_over_R1"])
def test_garbled_figure_fails(key, garble):
    # a NaN compares false with every tolerance: it must be a difference, not a pass
    s = dict(CRAFTED)
    if garble == "drop":
        del s[key]
    else:
        s[key] = garble
    probs = SZ.check(s)
    assert probs and all(key in p for p in probs), probs


@pytest.mark.parametrize("key", ["matched_dividers", "matched_branches"])
@pytest.mark.parametrize("value", [None, 1, "yes"])
def test_yes_no_figure_not_a_yes_no_fails(key, value):
    s = dict(CRAFTED, **{key: value})
    assert SZ.check(s) == [f"{key} is not a yes/no: {value!r}"]


def test_unmatched_branches_fail():
    s = dict(CRAFTED, matched_branches=False)
    assert SZ.check(s) == ["branch C is not twice branch D (mirror, cascode or divider strings)"]


@pytest.mark.parametrize("ratio", [7.0, 8.0 * (1 + 1e-6), 1.0, 9.0])
def test_emitter_ratio_other_than_1_to_8_fails(ratio):
    probs = SZ.check(dict(CRAFTED, emitter_area_ratio=ratio))
    assert len(probs) == 1 and probs[0].startswith("emitter area ratio"), probs


@pytest.mark.parametrize("garble", [math.nan, None, "8x", "drop"])
def test_garbled_emitter_ratio_fails(garble):
    s = dict(CRAFTED)
    if garble == "drop":
        del s["emitter_area_ratio"]
    else:
        s["emitter_area_ratio"] = garble
    probs = SZ.check(s)
    assert probs and all("emitter_area_ratio" in p for p in probs), probs


def test_drawn_branch_ratio_and_npn_counts(drawn):
    # the schematic as read: branch C twice branch D, 32 + 32 npn instances, 1:8 emitter area
    assert drawn["branch_ratio_p"] == pytest.approx(2.0)
    assert (drawn["npn_instances_Q1"], drawn["npn_instances_Q2"]) == (32, 32)
    assert drawn["emitter_area_ratio"] == 8.0


def test_mirror_one_size_off_breaks_the_branch_ratio(tmp_path):
    # MP1 drawn with 6 fingers' width instead of 8: p = 1.5, the branch check fails
    sch = tmp_path / "bgr_core.sch"
    sch.write_text((REPO / SCH).read_text().replace("{name=MP1 l=8u w=32u ng=8", "{name=MP1 l=8u w=24u ng=6"))
    s = SZ.size(tmp_path, sch=sch)
    assert s["branch_ratio_p"] == pytest.approx(1.5)
    assert "branch C is not twice branch D (mirror, cascode or divider strings)" in SZ.check(s)


# ---- the analysis: predicted sigma of VREF against Monte Carlo -------------------------------

@pytest.fixture(scope="module")
def analysis(drawn, tmp_path_factory):
    return SZ.analyse(drawn, tmp_path_factory.mktemp("analysis"))


@pytest.fixture(scope="module")
def monte_carlo(tmp_path_factory):
    # the datasheet's 30 seeds of the project's Monte Carlo section (process and mismatch)
    import os
    return SZ.monte_carlo_vref(range(1, 31), tmp_path_factory.mktemp("mc"),
                               jobs=int(os.environ.get("ORVET_JOBS", "2")))


def _sigma(values):
    m = sum(values) / len(values)
    return math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))


def test_predicted_sigma_within_a_factor_1_5_of_monte_carlo(analysis, monte_carlo):
    assert len(monte_carlo) == 30
    mc = _sigma(monte_carlo)
    pred = analysis["sigma_vref_predicted_mV"] * 1e-3
    assert SZ.sigma_agrees(pred, mc), (pred, mc)


@pytest.mark.parametrize("where", ["past", "inside"])
@pytest.mark.parametrize("side", ["high", "low"])
def test_sigma_agreement_edges(side, where):
    mc = 5e-3
    f = SZ.SIGMA_FACTOR * (1 + EDGE if where == "past" else 1 - EDGE)
    pred = mc * f if side == "high" else mc / f
    assert SZ.sigma_agrees(pred, mc) is (where == "inside")
    # in both orders: the Monte Carlo figure the high one
    assert SZ.sigma_agrees(mc, pred) is (where == "inside")


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1e-3, None, "4e-3"])
def test_sigma_agreement_on_garbled_figure_fails(bad):
    assert SZ.sigma_agrees(bad, 5e-3) is False
    assert SZ.sigma_agrees(5e-3, bad) is False


def test_analysis_parts_are_finite_and_the_trim_step_fits_the_window(analysis):
    for k in ("sigma_vref_amplifier_mV", "sigma_vref_mirror_mV", "sigma_vref_npn_mV",
              "sigma_vref_resistors_mV", "sigma_vref_predicted_mV", "offset_gain"):
        assert math.isfinite(analysis[k]) and analysis[k] > 0, k
    # the total is the root sum of its parts
    parts = [analysis[k] for k in ("sigma_vref_amplifier_mV", "sigma_vref_mirror_mV", "sigma_vref_npn_mV",
                                   "sigma_vref_resistors_mV")]
    assert analysis["sigma_vref_predicted_mV"] == pytest.approx(math.sqrt(sum(x * x for x in parts)))
    # a 5-bit step covering +-3 sigma: half a step stays inside R1's +-0.5 % window
    assert analysis["trim_step_pct"] / 2 < 0.5
    # the offset gain is (R4/R3)(R1/R2B): 25/7 x 43/25
    assert analysis["offset_gain"] == pytest.approx(43 / 7, rel=1e-3)


def test_cascode_cuts_the_mirror_error(analysis):
    cas, plain = analysis["mirror_error"]["cascoded"], analysis["mirror_error"]["plain"]
    assert cas["over_supply_pct_per_V"] < plain["over_supply_pct_per_V"] / 2
    assert cas["over_temperature_pct"] < plain["over_temperature_pct"] / 2


def test_startup_threshold_lies_between_the_two_states(analysis):
    # release ratio (tap of R2A) above the resistive state's VREF/nd and below the working one's
    assert analysis["startup_resistive_ratio"] < analysis["startup_tap_ratio"]
    assert analysis["startup_tap_ratio"] < min(analysis["startup_working_ratio"].values())


def test_matching_data_missing_in_kit_fails_naming_the_file(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    real = SZ.kit_models()
    for f in ("sg13g2_hbt_mod_mismatch.lib", "resistors_mod_mismatch.lib"):
        (folder / f).write_text((real / f).read_text(errors="replace"))
    (folder / "sg13g2_moslv_mismatch.lib").write_text(
        (real / "sg13g2_moslv_mismatch.lib").read_text(errors="replace").replace("sg13g2_lv_pmos_delvto_mm", "garbled"))
    with pytest.raises(SZ.SizingError, match=r"sg13g2_moslv_mismatch\.lib: sg13g2_lv_pmos_delvto_mm not found"):
        SZ.matching_data(tmp_path)


@pytest.mark.parametrize("key", ["R1_over_R3_equation", "R4_equation_ohm"])
def test_non_positive_equation_fails(key):
    s = dict(CRAFTED)
    s[key] = -s[key]
    assert any("is not positive" in p for p in SZ.check(s))


# ---- planted mis-sized resistors, through the schematic -------------------------------------

def test_r3_one_size_up_is_caught(tmp_path):
    assert any("R1/R3" in p for p in SZ.check(_planted("sizing_r3_one_size_up.patch", tmp_path)))


def test_r3_one_size_down_is_caught(tmp_path):
    assert any("R1/R3" in p for p in SZ.check(_planted("sizing_r3_one_size_down.patch", tmp_path)))


@pytest.mark.parametrize("patch,sign", [("sizing_r4_one_unit_up.patch", 1), ("sizing_r4_one_unit_down.patch", -1)])
def test_r4_one_unit_off_is_caught(patch, sign, drawn, tmp_path):
    s = _planted(patch, tmp_path)
    probs = SZ.check(s)
    assert len(probs) == 1 and probs[0].startswith("R4 drawn"), probs
    assert s["R4_drawn_ohm"] == pytest.approx(drawn["R4_drawn_ohm"] * (25 + sign) / 25)
    assert s["R1_over_R3_drawn"] == drawn["R1_over_R3_drawn"]


def test_r1b2_one_unit_short_is_caught(tmp_path):
    # one string of three wrong, the rest right: only the divider check fails
    assert SZ.check(_planted("sizing_r1b2_one_unit_short.patch", tmp_path)) == [
        "dividers R1A/R1B, R1A2/R1B2 and R2A/R2B differ"]


def test_schematic_without_r3_fails(tmp_path):
    sch = tmp_path / "bgr_core.sch"
    sch.write_text("\n".join(l for l in (REPO / SCH).read_text().splitlines() if "name=R3[" not in l))
    with pytest.raises(SZ.SizingError, match="R3"):
        SZ.schematic_resistors(sch)


def test_schematic_with_garbled_width_fails_naming_the_line(tmp_path):
    sch = tmp_path / "bgr_core.sch"
    lines = (REPO / SCH).read_text().splitlines()
    no = next(k for k, l in enumerate(lines, 1) if "name=R4[" in l)
    lines[no - 1] = lines[no - 1].replace("w=1e-6", "w=1u")
    sch.write_text("\n".join(lines) + "\n")
    with pytest.raises(SZ.SizingError, match=rf"bgr_core\.sch:{no}: rppd instance without usable w/l/b"):
        SZ.schematic_resistors(sch)
