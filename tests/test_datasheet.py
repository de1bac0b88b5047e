"""orvet.datasheet: loading a CACE 5.2 datasheet, its errors (file and line),
and the condition expansion that must match CACE 2.13.0's."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from orvet.datasheet import (Condition, DatasheetError, load_datasheet, template_conditions,
                             to_si)

REPO = Path(__file__).resolve().parents[1]
RUN_CASES = REPO / "tests" / "cases" / "run"
DS_CASES = REPO / "tests" / "cases" / "datasheet"
MARK = "<- error expected"

DAMAGED = sorted(p.name for p in DS_CASES.glob("*.yaml"))


def test_damaged_cases_present():
    # The parametrised test below must not silently shrink to nothing.
    assert len(DAMAGED) >= 8, DAMAGED


@pytest.mark.parametrize("name", DAMAGED)
def test_damaged_datasheet_names_file_and_line(name):
    path = DS_CASES / name
    lines = [i for i, line in enumerate(path.read_text().splitlines(), 1) if MARK in line
             and not line.lstrip().startswith("#")]
    assert len(lines) == 1, f"{name}: one marked line expected"
    with pytest.raises(DatasheetError) as e:
        load_datasheet(path)
    msg = str(e.value)
    assert re.match(rf"^{re.escape(str(path.resolve()))}:{lines[0]}(:\d+)?: ", msg), msg


def test_missing_file_names_the_file(tmp_path):
    with pytest.raises(DatasheetError, match=re.escape(str(tmp_path / "none.yaml"))):
        load_datasheet(tmp_path / "none.yaml")


def test_wrong_kit_is_refused_with_its_name():
    with pytest.raises(DatasheetError, match="nokit"):
        load_datasheet(DS_CASES / "wrong_pdk.yaml")


def test_good_datasheet_loads():
    ds = load_datasheet(RUN_CASES / "divider.yaml")
    assert ds.name == "divider_core" and ds.pdk == "ihp-sg13g2"
    assert list(ds.parameters) == ["vout", "tc"]
    assert ds.parameters["tc"].variables == ["vref", "idd"]
    assert {r: (s.row, s.unit, s.method) for r, s in ds.results.items()} == {
        "vref": ("R1", "V", "value"), "tc": ("R2", "ppm/C", "tc_box"), "idd": ("R3", "uA", "value")}
    assert ds.results["tc"].range == (-40.0, 125.0)


def test_expansion_follows_cace_order():
    """First condition in the bench varies fastest (CACE's generate_condition_sets);
    the bench uses vdd, corner, DUT_path, temperature, seed, simpath, filename, N in
    that order.  test_run checks the same expansion against CACE's own run folders."""
    ds = load_datasheet(RUN_CASES / "divider.yaml")
    pts = ds.expand("tc")
    assert [(p.conditions["corner"], p.conditions["temperature"]) for p in pts] == [
        ("mos_tt", "-40"), ("mos_ff", "-40"), ("mos_tt", "27"), ("mos_ff", "27"),
        ("mos_tt", "125"), ("mos_ff", "125")]
    assert [str(p.reldir) for p in pts] == [f"run_{i}" for i in range(6)]
    assert all(p.conditions["vdd"] == "1.2" and p.conditions["seed"] == "12345" for p in pts)
    # Reserved names are conditions with no datasheet value; the runner fills them.
    assert pts[0].conditions["simpath"] is None and pts[0].conditions["N"] is None
    assert [p.conditions["temperature"] for p in ds.expand("vout")] == ["27"]


CORNER_SETS9 = ["mos_tt", "mos_ss", "mos_ff", "hbt_bcs", "hbt_wcs", "res_bcs", "res_wcs",
                "cap_bcs", "cap_wcs"]


def test_bgr_core_datasheet_expansion():
    ds = load_datasheet(REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml")
    assert len(ds.expand("vref")) == 1
    pts = ds.expand("tc")
    # 9 corner sets x 8 temperatures; the corner set is a section of the model library
    assert len(pts) == 72
    assert [p.conditions["corners"] for p in pts[::8]] == CORNER_SETS9
    assert sorted({int(p.conditions["temperature"]) for p in pts}) == [-40, -20, 0, 27, 50, 75, 100, 125]
    # collate: temperature: one run folder per corner set, one sub-folder per temperature
    assert [str(p.reldir) for p in pts][:2] == ["run_0/run_0", "run_0/run_1"]
    lr = ds.expand("linereg")
    assert len(lr) == 9 * 3 * 3
    assert sorted({float(p.conditions["vdd"]) for p in lr}) == [1.08, 1.2, 1.32]
    # start-up at every section of every corner library (the typical ones are mos_tt)
    su = ds.expand("startup")
    assert sorted({p.conditions["corners"] for p in su}) == sorted(CORNER_SETS9 + ["mos_sf", "mos_fs"])
    for pname in ("tc_mc", "linereg_mc", "startup_mc", "startup_slow_mc", "startup_rest_mc",
                  "psrr_mc"):
        pts = ds.expand(pname)
        assert {p.conditions["corners"] for p in pts} == {"mc"}
        assert sorted({int(p.conditions["iterations"]) for p in pts}) == list(range(1, 31))
    assert {r.row for r in ds.results.values()} == {"R1", "R2", "R3", "R4", "R5", "R6", "S1", "S2"}
    assert (ds.corner_sets, ds.monte_carlo) == ("corners", "iterations")


def test_bgr_core_run_forms():
    """CI's short form runs the first 5 seeds; the extracted view runs every corner set each
    parameter declares (mos_tt and the extremes of the four libraries) and no Monte Carlo
    parameter."""
    ds = load_datasheet(REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml")
    short, form = ds.for_run("schematic", 5)
    assert sorted({int(p.conditions["iterations"]) for p in short.expand("psrr_mc")}) == [1, 2, 3, 4, 5]
    assert form["monte_carlo"]["psrr_mc"] == {"condition": "iterations", "seeds": 5, "declared": 30}
    assert len(short.expand("tc")) == 72 and not form["skipped"]
    ext, form = ds.for_run("extracted")
    assert not [p for p in ext.parameters if p.endswith("_mc")]
    assert set(form["skipped"]) == {"tc_mc", "linereg_mc", "startup_mc", "startup_slow_mc",
                                    "startup_rest_mc", "psrr_mc", "loop"}
    assert {p.conditions["corners"] for p in ext.expand("startup")} == {
        "mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "hbt_bcs", "hbt_wcs", "res_bcs", "res_wcs",
        "cap_bcs", "cap_wcs"}
    for name in ("tc", "linereg", "startup", "startup_slow", "startup_rest", "psrr"):
        assert ext.expand(name) == ds.expand(name), name
    assert not form["restricted"]


def test_collate_expansion(tmp_path):
    """collate: one run folder per condition set, one sub-folder per collated value."""
    text = (RUN_CASES / "divider.yaml").read_text()
    text = text.replace("root: .\n", f"root: {RUN_CASES}\n")
    text = text.replace("        template: tb_divider_tran.sch\n        variables: [vref, idd]",
                        "        template: tb_divider_tran.sch\n        collate: temperature\n"
                        "        variables: [vref, idd]")
    p = tmp_path / "collate.yaml"
    p.write_text(text)
    pts = load_datasheet(p).expand("tc")
    assert [str(x.reldir) for x in pts] == ["run_0/run_0", "run_0/run_1", "run_0/run_2",
                                           "run_1/run_0", "run_1/run_1", "run_1/run_2"]
    assert [x.conditions["temperature"] for x in pts[:3]] == [-40, 27, 125]  # raw, as CACE
    assert {x.index for x in pts[:3]} == {0}


def test_collate_on_unused_condition_fails(tmp_path):
    text = (RUN_CASES / "divider.yaml").read_text().replace("root: .\n", f"root: {RUN_CASES}\n")
    text = text.replace("        template: tb_divider_tran.sch\n        variables: [vref, idd]",
                        "        template: tb_divider_tran.sch\n        collate: iterations\n"
                        "        variables: [vref, idd]")
    p = tmp_path / "collate.yaml"
    p.write_text(text)
    with pytest.raises(DatasheetError, match=rf"{re.escape(str(p))}:\d+: .*iterations"):
        load_datasheet(p)


@pytest.mark.parametrize("unit,value,expected", [
    ("V", 1.2, "1.2"), ("°C", -40, "-40"), ("C", 27, "27"), ("", "mos_tt", "mos_tt"),
    ("uA", 20, "1.9999999999999998e-05"), ("mV", 5, "0.005"), ("kohm", 2, "2000.0"),
])
def test_unit_scaling_as_cace(unit, value, expected):
    # Expected strings are what CACE 2.13.0's spice_unit_convert returns for these.
    assert to_si(unit, value) == expected


def test_condition_values():
    assert Condition("t", {"enumerate": [1, 2]}).values() == [1, 2]
    assert Condition("t", {"minimum": 0, "typical": 1, "maximum": 2}).values() == [0, 1, 2]
    assert Condition("t", {"typical": 27, "step": "linear", "minimum": 0, "maximum": 20,
                           "stepsize": 10}).values() == [27, 0.0, 10.0, 20.0]
    assert Condition("t", {}).values() == []


def test_template_conditions_order_and_defaults():
    text = "a CACE\\{x\\} b CACE\\{y=3\\} CACE\\{x\\} CACE\\{z|maximum\\} CACE\\{v[2]\\}"
    conds = template_conditions(text)
    assert list(conds) == ["x", "y", "z", "v"]
    assert conds["y"].spec == {"typical": "3"} and conds["x"].spec == {}


# -- CACE's own conventions --------------------------------------------------------

FOREIGN = REPO / "tests" / "cases" / "foreign" / "rref_mirror" / "cace" / "rref_mirror.yaml"


def test_cace_default_paths_and_other_tools():
    ds = load_datasheet(FOREIGN)
    assert ds.templates_dir == FOREIGN.parent / "templates"     # cace/templates by default
    assert ds.scripts_dir == FOREIGN.parent / "scripts"
    assert ds.results == {} and ds.rows == {}                   # no Orvet section
    assert list(ds.other_tools) == ["klayout_drc"]
    assert ds.other_tools["klayout_drc"].tool == "klayout_drc"
    assert set(ds.parameters) == {"iout", "vbias", "rout"}


def test_limits_scaled_as_cace_scales_them():
    ds = load_datasheet(FOREIGN)
    by = {(e.parameter, e.result, e.entry): e for p in ds.parameters.values() for e in p.limits}
    assert by[("iout", "iout", "maximum")].si == pytest.approx(145e-6)
    assert by[("vbias", "vbias", "minimum")].si == pytest.approx(0.52)   # the parameter's mV
    assert by[("rout", "rout", "minimum")].si == pytest.approx(30e3)     # kohm
    assert by[("iout", "iout", "typical")].si is None and not by[("iout", "iout", "typical")].judged
    bgr = load_datasheet(REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml")
    tc = next(e for e in bgr.parameters["tc"].limits if e.result == "tc")
    assert tc.si == pytest.approx(60e-6) and tc.limit == "below" and tc.judged


def _edited(tmp_path, old, new, src=FOREIGN):
    root = tmp_path / "blk"
    import shutil
    shutil.copytree(src.parent.parent, root)
    p = root / "cace" / src.name
    text = p.read_text()
    assert old in text
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old,new,match", [
    ("      iout:\n        display: IOUT", "      ioutx:\n        display: IOUT",
     r"spec 'ioutx' of parameter 'iout' is none of its results"),
    ("          value: 145", "          value: 145uA", r"value '145uA' is not a number"),
    ("        minimum:\n          value: 80", "        minimum:\n          valu: 80",
     r"iout\.iout\.minimum needs a 'value'"),
    ("          calculation: maximum", "          calculation: largest",
     r"calculation 'largest' is not one of"),
    ("          limit: below", "          limit: under", r"limit 'under' is not one of"),
    ("          fail: true\n        maximum", "          fail: yes-please\n        maximum",
     r"fail must be true or false"),
])
def test_bad_spec_entries_name_file_and_line(tmp_path, old, new, match):
    p = _edited(tmp_path, old, new)
    with pytest.raises(DatasheetError, match=rf"rref_mirror\.yaml:\d+: .*{match}"):
        load_datasheet(p)


def test_a_datasheet_with_no_ngspice_parameter_is_refused(tmp_path):
    p = _edited(tmp_path, "parameters:\n", "parameters:\n  only_drc:\n    tool: klayout_drc\n"
                "    spec: {drc_errors: {maximum: {value: 0}}}\nunused:\n")
    with pytest.raises(DatasheetError, match=r"no ngspice parameter"):
        load_datasheet(p)
