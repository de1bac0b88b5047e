"""The limits, corners and temperatures that the benches and the raw sweep use,
held against the specification (the project's specification data, itself held
against the specification page by tests/test_spec.py).

The judge reads every limit from the CACE datasheet, so here each limit of the
datasheet, scaled to SI by its unit as CACE scales it, must equal the
specification's; a figure that measures no binding row yet (the untrimmed VREF)
must carry none.  A garbled copy of the datasheet (a corner dropped, a
temperature end moved, a limit moved just past the specification's on either
side, a unit changed) must fail the same comparison, naming file and line.
"""

from pathlib import Path

import pytest
import yaml

from orvet import rawsweep as RS
from orvet import spec as S
from orvet.datasheet import load_datasheet
from tests.faultlib import REPO

DATASHEET = REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml"


def bench_problems(path: Path) -> list[str]:
    """Differences between one datasheet's benches and the specification rows R1-R3."""
    ds = load_datasheet(path)
    out = []
    r2 = S.ROW_BY_ID["R2"]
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
    for p in tc_points:
        if float(p.conditions.get("vdd", "nan")) != 1.2:
            out.append(f"TC run at VDD {p.conditions.get('vdd')} V, not the nominal 1.2 V")
            break

    # R1: the untrimmed VREF at 27 C, mos_tt
    vpts = ds.expand(res["vref"].parameter)
    if {(p.conditions.get("corner"), float(p.conditions["temperature"])) for p in vpts} != {("mos_tt", 27.0)}:
        out.append("VREF is not measured at mos_tt, 27 C")
    return out + limit_problems(ds)


def limit_problems(ds) -> list[str]:
    """Each row's limits in the datasheet against the specification's, in SI as CACE
    compares them; each problem names the datasheet's file and line."""
    from orvet.datasheet import cace_unit_to_si
    out = []
    for rname, r in ds.results.items():
        row = S.ROW_BY_ID[r.row]
        entries = [e for e in ds.parameters[r.parameter].limits
                   if e.result == r.variable and e.judged]
        where = f"{ds.path}:{r.line}"
        if row.figure_name or not row.binding:
            # measures no binding row yet (or a stretch row): it carries no limit
            for e in entries:
                out.append(f"{ds.path}:{e.line}: {r.parameter}.{r.variable} measures "
                           f"{row.figure_name or row.title} for {row.id} and carries a limit "
                           f"({e.text()}); it must carry none")
            continue
        for side, want, kind in (("lower", row.lo, "above"), ("upper", row.hi, "below")):
            got = [e for e in entries if e.limit == kind]
            if want is None:
                for e in got:
                    out.append(f"{ds.path}:{e.line}: {row.id} has no {side} limit in the "
                               f"specification; the datasheet gives {e.text()}")
                continue
            want_si = cace_unit_to_si(row.unit, want)
            if len(got) != 1:
                out.append(f"{where}: {row.id} needs one {side} limit ({row.limit_text}); "
                           f"the datasheet gives {len(got)}")
                continue
            e = got[0]
            if abs(e.si - want_si) > 1e-9 * abs(want_si):
                out.append(f"{ds.path}:{e.line}: {row.id} {side} limit {e.value} {e.unit} "
                           f"({e.si:.6g} in SI) != specification {row.limit_text} "
                           f"({want_si:.6g} in SI)")
        for e in entries:
            if e.limit == "exact":
                out.append(f"{ds.path}:{e.line}: {row.id}: an exact limit is not the "
                           f"specification's {row.limit_text}")
    return out


def test_datasheet_benches_match_the_specification():
    assert bench_problems(DATASHEET) == []


def test_raw_sweep_matches_the_specification():
    from orvet.block import load_block
    r2 = S.ROW_BY_ID["R2"]
    assert set(RS.CORNERS) == {n.match[0][1] for n in r2.own.needs}
    assert (RS.TEMPS[0], RS.TEMPS[-1]) == tuple(r2.temperature_range)
    assert RS.target_of(load_block(REPO / "blocks" / "bgr")).vdd == 1.2


def _garbled(tmp_path, edit) -> Path:
    data = yaml.safe_load(DATASHEET.read_text())
    edit(data)
    # keep the datasheet's relative paths valid: write the copy beside the original's layout
    root = tmp_path / "blocks" / "bgr"
    (root / "cace").mkdir(parents=True)
    (root / "xschem").symlink_to(DATASHEET.parent.parent / "xschem")
    (root / "cace" / "scripts").symlink_to(DATASHEET.parent / "scripts")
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
    ("current limit just past", lambda d: d["parameters"]["tc"]["spec"]["idd"]["maximum"].update(
        value=20.001), r"bgr_core\.yaml:\d+: R3 upper limit"),
    ("current limit just tighter", lambda d: d["parameters"]["tc"]["spec"]["idd"]["maximum"]
     .update(value=19.999), r"bgr_core\.yaml:\d+: R3 upper limit"),
    ("current limit in mA", lambda d: d["parameters"]["tc"]["spec"]["idd"].update(unit="mA"),
     r"bgr_core\.yaml:\d+: R3 upper limit"),
    ("current limit gone", lambda d: d["parameters"]["tc"]["spec"]["idd"].pop("maximum"),
     r"bgr_core\.yaml:\d+: R3 needs one upper limit"),
    ("current limit not failing", lambda d: d["parameters"]["tc"]["spec"]["idd"]["maximum"]
     .update(fail=False), r"R3 needs one upper limit"),
    ("current lower limit added", lambda d: d["parameters"]["tc"]["spec"]["idd"].update(
        minimum={"value": 1}), r"bgr_core\.yaml:\d+: R3 has no lower limit"),
    ("TC limit just past", lambda d: d["parameters"]["tc"]["spec"]["tc"]["maximum"].update(
        value=60.001), r"bgr_core\.yaml:\d+: R2 upper limit"),
    ("TC limit just tighter", lambda d: d["parameters"]["tc"]["spec"]["tc"]["maximum"].update(
        value=59.999), r"bgr_core\.yaml:\d+: R2 upper limit"),
    ("TC limit in %/C", lambda d: d["parameters"]["tc"]["spec"]["tc"].update(
        unit="%/C"), r"R2 upper limit"),
    ("untrimmed VREF given the after-trim band", lambda d: d["parameters"]["vref"]["spec"]
     ["vref"].update(minimum={"value": 0.597}, maximum={"value": 0.603}),
     r"bgr_core\.yaml:\d+: vref\.vref measures untrimmed VREF for R1 and carries a limit"),
])
def test_garbled_datasheet_fails_the_comparison(tmp_path, name, edit, expect):
    import re
    problems = bench_problems(_garbled(tmp_path, edit))
    assert any(re.search(expect, p) for p in problems), f"{name}: {problems}"


@pytest.mark.parametrize("value", ["20uA", "20 uA", "twenty", True])
def test_datasheet_limit_that_is_no_number_names_file_and_line(tmp_path, value):
    from orvet.datasheet import DatasheetError
    path = _garbled(tmp_path, lambda d: d["parameters"]["tc"]["spec"]["idd"]["maximum"]
                    .update(value=value))
    with pytest.raises(DatasheetError, match=r"bgr_core\.yaml:\d+: tc\.idd\.maximum value "):
        load_datasheet(path)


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
