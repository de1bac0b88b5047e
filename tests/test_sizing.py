"""The drawn core against the book's sizing equations (CMOS Voltage References,
Section 6.3.1, Equation 6.10), and a planted mis-sized R3 that must fail."""

import importlib.util
from pathlib import Path

import pytest

from tests.faultlib import REPO, apply_fault

_spec = importlib.util.spec_from_file_location("bgr_core_sizing", REPO / "blocks/bgr/sizing/bgr_core_sizing.py")
SZ = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(SZ)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return SZ.size(tmp_path_factory.mktemp("sizing"))


def test_drawn_core_follows_the_equations(drawn):
    assert SZ.check(drawn) == []
    # the PTAT and CTAT currents are both about 1 to 2 uA per branch (R3 budget 20 uA)
    assert 0.5 < drawn["i_ptat_uA"] < 2.0 and 1.0 < drawn["i_ctat_uA"] < 3.0
    # the amplifier inputs sit at 0.4 VBE: the headroom analysis of Section 6.2
    assert drawn["divider_R1B_over_R1"] == pytest.approx(0.4, abs=0.01)


def test_r3_one_size_up_is_caught(tmp_path):
    root = apply_fault("sizing_r3_one_size_up.patch", ["blocks/bgr/xschem/bgr_core.sch"], tmp_path)
    s = SZ.size(tmp_path, sch=root / "blocks/bgr/xschem/bgr_core.sch")
    assert any("R1/R3" in p for p in SZ.check(s))


def test_schematic_without_r3_fails(tmp_path):
    sch = tmp_path / "bgr_core.sch"
    sch.write_text("\n".join(l for l in (REPO / "blocks/bgr/xschem/bgr_core.sch").read_text().splitlines()
                             if "name=R3[" not in l))
    with pytest.raises(SZ.SizingError, match="R3"):
        SZ.schematic_resistors(sch)
