"""The drawn core against the book's sizing equations (CMOS Voltage References,
Section 6.3.1, Equation 6.10), and planted mis-sized resistors that must fail.

Every limit of the sizing check (bgr_core_sizing.check, which the real test uses
too) has, on each side, a case 1 % of the tolerance past it that must fail with
exactly that difference and a case 1 % inside it that must pass, on crafted
figures (no simulation).  The planted resistors run the whole path from the
schematic: one rppd unit more or less on R3 and R4, one unit less on R2B.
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
    "i_ptat_uA": 1.086, "i_ctat_uA": 1.926, "vbe1_27C": 0.6675, "dvbe_dt_mV_per_K": -1.311,
    "R1_over_R3_equation": 7.318, "R1_over_R3_drawn": 7.0, "M_equation": 15.22, "M_drawn": 14.56,
    "R4_equation_ohm": 199190.0, "R4_drawn_ohm": 198060.0, "VREF_equation_drawn": 0.5966,
    "divider_R1B_over_R1": 0.4, "matched_dividers": True,
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return SZ.size(tmp_path_factory.mktemp("sizing"))


def _planted(name, tmp_path):
    root = apply_fault(name, [SCH], tmp_path)
    return SZ.size(tmp_path, sch=root / SCH)


def test_drawn_core_follows_the_equations(drawn):
    # one check for every sizing limit: weights, branch currents and the 0.4 VBE divider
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
    r = {"R1A": 21 * 9902.8, "R1B": 14 * 9902.8, "R2A": 21 * 9902.8, "R2B": 14 * 9902.8}
    r1 = r["R1A"] + r["R1B"]
    r[name] = _moved(r[name], SZ.TOL_DIVIDER_MATCH * r1, side, where)
    assert SZ.dividers_match(r) is (where == "inside")


def test_unmatched_dividers_fail():
    s = dict(CRAFTED, matched_dividers=False)
    assert SZ.check(s) == ["dividers R1A/R1B and R2A/R2B differ"]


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


@pytest.mark.parametrize("value", [None, 1, "yes"])
def test_matched_dividers_not_a_yes_no_fails(value):
    s = dict(CRAFTED, matched_dividers=value)
    assert SZ.check(s) == [f"matched_dividers is not a yes/no: {value!r}"]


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
    assert s["R4_drawn_ohm"] == pytest.approx(drawn["R4_drawn_ohm"] * (20 + sign) / 20)
    assert s["R1_over_R3_drawn"] == drawn["R1_over_R3_drawn"]


def test_r2b_one_unit_short_is_caught(tmp_path):
    # one item wrong, the rest right: only the divider check fails
    assert SZ.check(_planted("sizing_r2b_one_unit_short.patch", tmp_path)) == ["dividers R1A/R1B and R2A/R2B differ"]


def test_schematic_without_r3_fails(tmp_path):
    sch = tmp_path / "bgr_core.sch"
    sch.write_text("\n".join(l for l in (REPO / SCH).read_text().splitlines() if "name=R3[" not in l))
    with pytest.raises(SZ.SizingError, match="R3"):
        SZ.schematic_resistors(sch)


def test_schematic_with_garbled_width_fails_naming_the_line(tmp_path):
    sch = tmp_path / "bgr_core.sch"
    lines = (REPO / SCH).read_text().splitlines()
    no = next(k for k, l in enumerate(lines, 1) if "name=R4[" in l)
    lines[no - 1] = lines[no - 1].replace("w=0.5e-6", "w=0.5u")
    sch.write_text("\n".join(lines) + "\n")
    with pytest.raises(SZ.SizingError, match=rf"bgr_core\.sch:{no}: rppd instance without usable w/l/b"):
        SZ.schematic_resistors(sch)
