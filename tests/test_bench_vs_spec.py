"""The limits, corners and temperatures that the benches and the raw sweep use,
held against the specification (orvet.spec, itself held against
../shared/specification.md by tests/test_spec.py).

A garbled copy of the datasheet (a corner dropped, a temperature end moved, a
limit eased) must fail the same comparison.
"""

from pathlib import Path

import pytest
import yaml

from orvet import rawsweep as RS
from orvet import spec as S
from orvet.datasheet import load_datasheet
from tests.faultlib import REPO, apply_fault

DATASHEET = REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml"


def bench_problems(path: Path) -> list[str]:
    """Differences between one datasheet's benches and the specification rows R1-R3."""
    ds = load_datasheet(path)
    out = []
    r1, r2, r3 = S.ROW_BY_ID["R1"], S.ROW_BY_ID["R2"], S.ROW_BY_ID["R3"]
    res = ds.results
    for fig, row in (("vref", "R1"), ("tc", "R2"), ("idd", "R3")):
        if fig not in res or res[fig].row != row:
            out.append(f"figure {fig} is not mapped to row {row}")
    if out:
        return out

    # R2: the TC runs cover exactly mos_tt, mos_ss, mos_ff and -40 .. 125 C
    tc_points = ds.expand(res["tc"].parameter)
    corners = {p.conditions.get("corner") for p in tc_points}
    want = {n.match[0][1] for n in r2.own.needs}
    if corners != want:
        out.append(f"TC corners {sorted(corners)} != specification {sorted(want)}")
    temps = sorted({float(p.conditions["temperature"]) for p in tc_points})
    if (temps[0], temps[-1]) != tuple(r2.temperature_range):
        out.append(f"TC temperatures {temps[0]}..{temps[-1]} C != specification "
                   f"{r2.temperature_range}")
    if tuple(res["tc"].range or ()) != tuple(r2.temperature_range):
        out.append(f"TC range {res['tc'].range} != specification {r2.temperature_range}")
    for p in tc_points:
        if float(p.conditions.get("vdd", "nan")) != 1.2:
            out.append(f"TC run at VDD {p.conditions.get('vdd')} V, not the nominal 1.2 V")
            break

    # R1: VREF at 27 C, mos_tt, with the band of the specification
    vpts = ds.expand(res["vref"].parameter)
    if {(p.conditions.get("corner"), float(p.conditions["temperature"])) for p in vpts} != {("mos_tt", 27.0)}:
        out.append("VREF is not measured at mos_tt, 27 C")
    vspec = ds.parameters[res["vref"].parameter].spec.get(res["vref"].variable, {})
    lo = (vspec.get("minimum") or {}).get("value")
    hi = (vspec.get("maximum") or {}).get("value")
    if lo is None or hi is None or abs(float(lo) - r1.lo) > 1e-12 or abs(float(hi) - r1.hi) > 1e-12:
        out.append(f"VREF band {lo}..{hi} V != specification {r1.lo}..{r1.hi} V")

    # R3: the current limit CACE is given is the specification's
    ispec = ds.parameters[res["idd"].parameter].spec.get(res["idd"].variable, {})
    imax = (ispec.get("maximum") or {}).get("value")
    if imax is None or float(imax) != r3.hi:
        out.append(f"supply-current limit {imax} uA != specification {r3.hi} uA")
    return out


def test_datasheet_benches_match_the_specification():
    assert bench_problems(DATASHEET) == []


def test_raw_sweep_matches_the_specification():
    r2 = S.ROW_BY_ID["R2"]
    assert set(RS.CORNERS) == {n.match[0][1] for n in r2.own.needs}
    assert (RS.TEMPS[0], RS.TEMPS[-1]) == tuple(r2.temperature_range)
    assert RS.VDD == 1.2


def _garbled(tmp_path, edit) -> Path:
    data = yaml.safe_load(DATASHEET.read_text())
    edit(data)
    # keep the datasheet's relative paths valid: write the copy beside the original's layout
    root = tmp_path / "blocks" / "bgr"
    (root / "cace").mkdir(parents=True)
    (root / "xschem").symlink_to(DATASHEET.parent.parent / "xschem")
    out = root / "cace" / DATASHEET.name
    out.write_text(yaml.safe_dump(data, sort_keys=False))
    return out


@pytest.mark.parametrize("name,edit,expect", [
    ("corner dropped", lambda d: d["parameters"]["tc"]["conditions"]["corner"].update(
        enumerate=["mos_tt", "mos_ss"]), "TC corners"),
    ("hot end moved", lambda d: d["parameters"]["tc"]["conditions"]["temperature"].update(
        enumerate=[-40, -20, 0, 27, 50, 75, 100, 120]), "TC temperatures"),
    ("cold end moved", lambda d: d["parameters"]["tc"]["conditions"]["temperature"].update(
        enumerate=[-35, -20, 0, 27, 50, 75, 100, 125]), "TC temperatures"),
    ("current limit eased", lambda d: d["parameters"]["tc"]["spec"]["idd"]["maximum"].update(
        value=21), "supply-current limit"),
    ("VREF band eased", lambda d: d["parameters"]["vref"]["spec"]["vref"]["maximum"].update(
        value=0.605), "VREF band"),
])
def test_garbled_datasheet_fails_the_comparison(tmp_path, name, edit, expect):
    problems = bench_problems(_garbled(tmp_path, edit))
    assert any(expect in p for p in problems), f"{name}: {problems}"


def row_declaration_problems(path: Path) -> list[str]:
    """Every row of the specification, binding and stretch, must be declared in the
    datasheet: measured by a result, or named as not built."""
    ds = load_datasheet(path)
    out = []
    for row in S.ROWS:
        d = ds.rows.get(row.id)
        if d is None:
            out.append(f"row {row.id} is not declared in orvet.rows")
        elif "result" in d and ds.results[d["result"]].row != row.id:
            out.append(f"row {row.id} is declared with result {d['result']} of another row")
    for rid in ds.rows:
        if rid not in S.ROW_BY_ID:
            out.append(f"orvet.rows declares {rid}, which is no row of the specification")
    for rname, r in ds.results.items():
        if ds.rows.get(r.row, {}).get("result") != rname:
            out.append(f"result {rname} (row {r.row}) is not the one orvet.rows names for {r.row}")
    return out


def test_datasheet_declares_every_row_of_the_specification():
    assert row_declaration_problems(DATASHEET) == []


@pytest.mark.parametrize("rid", ["R4", "R6", "S2"])
def test_datasheet_without_a_row_fails(tmp_path, rid):
    path = _garbled(tmp_path, lambda d: d["orvet"]["rows"].pop(rid))
    assert any(f"row {rid} is not declared" in p for p in row_declaration_problems(path))


def test_datasheet_row_with_both_result_and_not_built_fails(tmp_path):
    from orvet.datasheet import DatasheetError
    path = _garbled(tmp_path, lambda d: d["orvet"]["rows"]["R2"].update(not_built="x"))
    with pytest.raises(DatasheetError, match=r"bgr_core\.yaml:\d+: row 'R2' needs exactly one"):
        load_datasheet(path)
