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

import re
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from orvet import rawsweep as RS
from orvet import spec as S
from orvet.datasheet import load_datasheet
from orvet.netlist import spice_number
from tests.faultlib import REPO

DATASHEET = REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml"


FIGURES = {"vref": "R1", "tc": "R2", "idd": "R3", "linereg": "R4", "psrr": "R5",
           "tsettle": "R6", "noise": "S1", "spread": "S2"}


def planned_samples(ds, r) -> list:
    """The samples a run of the datasheet gives result ``r``, with the conditions they
    will record (orvet.run's expansion of corner sets), before anything is simulated:
    one per run, or one per collated set for a script's figure."""
    from orvet import run as R
    from orvet.judge import Sample
    out = []
    for pname in r.parameters:
        param = ds.parameters[pname]
        cname = R._collate_name(param)
        seen = set()
        for point in ds.expand(pname):
            cond = R._report_conditions(ds, pname, point)
            if not R._at(cond, r.at):
                continue
            if r.variable in param.script_variables or r.method == "three_sigma":
                drop = {cname} if r.method != "three_sigma" else {ds.monte_carlo}
                cond = {k: v for k, v in cond.items() if k not in drop}
                key = tuple(sorted((k, str(v)) for k, v in cond.items()))
                if key in seen:
                    continue
                seen.add(key)
            out.append(Sample(cond, 0.0))
    return out


def bench_problems(path: Path) -> list[str]:
    """Differences between one datasheet's benches and the specification: each figure's
    row, the corner sets, temperatures, supply values and Monte Carlo seeds its runs
    cover against every condition set of its row (the specification's Temperature
    paragraph: R3-R6 at -40, 27 and 125 C at every corner set and Monte Carlo sample),
    R2's sweeps, R4's supply steps, R6's ramp, and the limits."""
    from orvet import judge as J
    ds = load_datasheet(path)
    out = []
    res = ds.results
    for fig, row in FIGURES.items():
        if fig not in res or res[fig].row != row:
            out.append(f"figure {fig} is not mapped to row {row}")
    if out:
        return out
    for fig, rid in FIGURES.items():
        row = S.ROW_BY_ID[rid]
        planned = planned_samples(ds, res[fig])
        if row.own is not None and row.own.depends_on:
            # R1 after trim is not built (T1): its untrimmed figure is measured at mos_tt and
            # over the Monte Carlo set, at 27 C only
            got = {(s.conditions.get("corner"), float(s.conditions["temperature"]))
                   for s in planned}
            if got != {("mos_tt", 27.0), (S.MONTE_CARLO_CORNER, 27.0)}:
                out.append(f"{ds.path}:{res[fig].line}: untrimmed VREF measured at {sorted(got)}, "
                           f"not at mos_tt and the Monte Carlo set at 27 C")
            continue
        for cs in S.condition_sets(row):
            gaps = J.covered(cs, planned)
            if gaps:
                out.append(f"{ds.path}:{res[fig].line}: {rid} {cs.name}: the runs of "
                           f"{list(res[fig].parameters)} leave out {gaps[:4]}"
                           + (f" and {len(gaps) - 4} more" if len(gaps) > 4 else ""))

    # R2: every corner set sweeps -40 .. 125 C at at least 8 temperatures at VDD 1.2 V
    r2 = S.ROW_BY_ID["R2"]
    for pname in res["tc"].parameters:
        pts = ds.expand(pname)
        temps = sorted({float(p.conditions["temperature"]) for p in pts})
        if (temps[0], temps[-1]) != tuple(r2.temperature_range):
            out.append(f"TC temperatures of {pname} {temps[0]}..{temps[-1]} C != specification "
                       f"{r2.temperature_range}")
        if not pname.endswith("_mc") and len(temps) < r2.sweep_points:
            out.append(f"TC sweep of {pname} has {len(temps)} temperatures, fewer than "
                       f"{r2.sweep_points}")
        if {float(p.conditions.get("vdd", "nan")) for p in pts} != {1.2}:
            out.append(f"TC runs of {pname} not all at the nominal VDD 1.2 V")
    # R4: the supply steps span the specification's range
    r4 = S.ROW_BY_ID["R4"]
    for pname in res["linereg"].parameters:
        vdds = sorted({float(p.conditions["vdd"]) for p in ds.expand(pname)})
        if (vdds[0], vdds[-1]) != r4.vdd_range or len(vdds) < 3:
            out.append(f"line regulation VDD {vdds} of {pname} != specification {r4.vdd_range}")
    # R6: VDD ramped 0 to 1.2 V in 10 us
    ramp = S.ROW_TEXT_NUMBERS["R6"]["ramp"]
    for pname in res["tsettle"].parameters:
        for p in ds.expand(pname):
            got = (float(p.conditions.get("vstart") or 0), float(p.conditions["vdd"]),
                   spice_number(str(p.conditions.get("ramp"))) * 1e6)
            if got != tuple(ramp):
                out.append(f"start-up of {pname} ramps {got[0]} to {got[1]} V in {got[2]:g} us, "
                           f"not {ramp[0]} to {ramp[1]} V in {ramp[2]:g} us")
                break
    return out + limit_problems(ds)


def limit_problems(ds) -> list[str]:
    """Each row's limits in the datasheet against the specification's, in SI as CACE
    compares them; each problem names the datasheet's file and line."""
    out = []
    for rname, r in ds.results.items():
        row = S.ROW_BY_ID[r.row]
        for pname in r.parameters:
            out += _limit_problems(ds, r, row, pname)
    return out


def _limit_problems(ds, r, row, pname) -> list[str]:
    from orvet.datasheet import cace_unit_to_si
    out = []
    entries = [e for e in ds.parameters[pname].limits
               if e.result == r.variable and e.judged]
    where = f"{ds.path}:{r.line}"
    if row.figure_name or not row.binding:
        # measures no binding row yet (or a stretch row): it carries no limit
        for e in entries:
            out.append(f"{ds.path}:{e.line}: {pname}.{r.variable} measures "
                       f"{row.figure_name or row.title} for {row.id} and carries a limit "
                       f"({e.text()}); it must carry none")
        return out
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


def _cond(d, pname, cname):
    return d["parameters"][pname]["conditions"][cname]


@pytest.mark.parametrize("name,edit,expect", [
    ("MOS corner dropped from the TC sweep", lambda d: _cond(d, "tc", "corners").update(
        enumerate=["mos_tt", "mos_ss", "hbt_bcs", "hbt_wcs", "res_bcs", "res_wcs", "cap_bcs",
                   "cap_wcs"]), r"R2 (own|cornerMOSlv): .*mos_ff"),
    ("resistor corner dropped from PSRR", lambda d: _cond(d, "psrr", "corners").update(
        enumerate=["mos_tt", "mos_ss", "mos_ff", "hbt_bcs", "hbt_wcs", "res_bcs", "cap_bcs",
                   "cap_wcs"]), r"R5 cornerRES: .*res_wcs"),
    ("fs dropped from start-up", lambda d: _cond(d, "startup", "corners").update(
        enumerate=["mos_tt", "mos_ss", "mos_ff", "mos_sf", "hbt_bcs", "hbt_wcs", "res_bcs",
                   "res_wcs", "cap_bcs", "cap_wcs"]), r"R6 own: .*mos_fs"),
    ("125 C dropped from line regulation", lambda d: _cond(d, "linereg", "temperature").update(
        enumerate=[-40, 27]), r"R4 own: .*temperature=125"),
    ("-40 C dropped from Monte Carlo PSRR", lambda d: _cond(d, "psrr_mc", "temperature").update(
        enumerate=[27, 125]), r"R5 montecarlo: .*temperature=-40"),
    ("29 seeds in Monte Carlo start-up", lambda d: _cond(d, "startup_mc", "iterations").update(
        enumerate=list(range(1, 30))), r"R6 montecarlo: .*30 distinct iterations"),
    ("27 C moved to 25 C for the supply current", lambda d: [
        _cond(d, p, "temperature").update(enumerate=[t if t != 27 else 25 for t in
                                                      _cond(d, p, "temperature")["enumerate"]])
        for p in ("tc", "linereg", "tc_mc", "linereg_mc")], r"R3 own: .*temperature=27"),
    ("hot end moved", lambda d: _cond(d, "tc", "temperature").update(
        enumerate=[-40, -20, 0, 27, 50, 75, 100, 120]), "TC temperatures"),
    ("cold end moved", lambda d: _cond(d, "tc", "temperature").update(
        enumerate=[-35, -20, 0, 27, 50, 75, 100, 125]), "TC temperatures"),
    ("TC sweep of 7 points", lambda d: _cond(d, "tc", "temperature").update(
        enumerate=[-40, -20, 0, 27, 75, 100, 125]), "TC sweep of tc has 7"),
    ("line regulation to 1.30 V", lambda d: _cond(d, "linereg", "vdd").update(
        enumerate=[1.08, 1.2, 1.3]), "line regulation VDD"),
    ("start-up ramp of 20 us", lambda d: d["parameters"]["startup"]["conditions"].update(
        ramp={"enumerate": ["20u"]}), "start-up of startup ramps 0.0 to 1.2 V in 20 us"),
    ("PSRR at 1 kHz", lambda d: _cond(d, "psrr", "frequency").update(enumerate=[1000]),
     r"R5 own: .*frequency=100"),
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
    ("Monte Carlo current limit just past", lambda d: d["parameters"]["linereg_mc"]["spec"]
     ["idd"]["maximum"].update(value=20.001), r"bgr_core\.yaml:\d+: R3 upper limit"),
    ("TC limit just past", lambda d: d["parameters"]["tc"]["spec"]["tc"]["maximum"].update(
        value=60.001), r"bgr_core\.yaml:\d+: R2 upper limit"),
    ("TC limit just tighter", lambda d: d["parameters"]["tc"]["spec"]["tc"]["maximum"].update(
        value=59.999), r"bgr_core\.yaml:\d+: R2 upper limit"),
    ("TC limit in %/C", lambda d: d["parameters"]["tc"]["spec"]["tc"].update(
        unit="%/C"), r"R2 upper limit"),
    ("line regulation limit just past", lambda d: d["parameters"]["linereg"]["spec"]["linereg"]
     ["maximum"].update(value=3.001), r"bgr_core\.yaml:\d+: R4 upper limit"),
    ("line regulation limit just tighter", lambda d: d["parameters"]["linereg"]["spec"]
     ["linereg"]["maximum"].update(value=2.999), r"bgr_core\.yaml:\d+: R4 upper limit"),
    ("PSRR limit just past", lambda d: d["parameters"]["psrr"]["spec"]["psrr"]["minimum"]
     .update(value=49.999), r"bgr_core\.yaml:\d+: R5 lower limit"),
    ("PSRR limit just tighter", lambda d: d["parameters"]["psrr_mc"]["spec"]["psrr"]["minimum"]
     .update(value=50.001), r"bgr_core\.yaml:\d+: R5 lower limit"),
    ("PSRR given as a maximum", lambda d: d["parameters"]["psrr"]["spec"]["psrr"].update(
        maximum=d["parameters"]["psrr"]["spec"]["psrr"].pop("minimum")),
     r"R5 (needs one lower limit|has no upper limit)"),
    ("start-up limit just past", lambda d: d["parameters"]["startup"]["spec"]["tsettle"]
     ["maximum"].update(value=50.001), r"bgr_core\.yaml:\d+: R6 upper limit"),
    ("start-up limit in ms", lambda d: d["parameters"]["startup_mc"]["spec"]["tsettle"].update(
        unit="ms"), r"bgr_core\.yaml:\d+: R6 upper limit"),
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


def extracted_view_problems(path: Path) -> list[str]:
    """The extracted view (orvet.views of the datasheet) against the specification: every
    binding row's own conditions and every corner-library set (the two extremes of
    cornerMOSlv, cornerHBT, cornerRES and cornerCAP), at the row's temperatures, as the
    schematic view runs them; only the Monte Carlo set is left to the schematic view."""
    from orvet import judge as J
    ds, _ = load_datasheet(path).for_run("extracted")
    out = []
    for fig, rid in FIGURES.items():
        row = S.ROW_BY_ID[rid]
        if not row.binding or (row.own is not None and row.own.depends_on) or fig not in ds.results:
            continue
        r = ds.results[fig]
        r = replace(r, parameters=[p for p in r.parameters if p in ds.parameters])
        planned = planned_samples(ds, r)
        for cs in S.condition_sets(row):
            if cs.name == "montecarlo":
                continue
            gaps = J.covered(cs, planned)
            if gaps:
                out.append(f"{path}: extracted view: {rid} {cs.name}: leaves out {gaps[:4]}"
                           + (f" and {len(gaps) - 4} more" if len(gaps) > 4 else ""))
    return out


def test_extracted_view_runs_every_corner_set():
    assert extracted_view_problems(DATASHEET) == []


@pytest.mark.parametrize("keep,expect", [
    (["mos_tt", "mos_ss", "mos_ff"], r"R2 cornerHBT: .*hbt_bcs"),
    (["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "hbt_bcs", "hbt_wcs", "res_bcs", "res_wcs", "cap_bcs"],
     r"cornerCAP: .*cap_wcs"),
    (["mos_ss", "mos_ff", "mos_sf", "mos_fs", "hbt_bcs", "hbt_wcs", "res_bcs", "res_wcs", "cap_bcs", "cap_wcs"],
     r"R\d own: .*mos_tt"),
])
def test_an_extracted_view_short_of_a_corner_set_fails(tmp_path, keep, expect):
    def edit(d):
        d["orvet"]["views"]["extracted"]["conditions"]["corners"] = keep
    found = extracted_view_problems(_garbled(tmp_path, edit))
    assert any(re.search(expect, p) for p in found), found
