"""bgr_core end to end: schematic figures through CACE, the independent raw sweep,
layout sign-off (DRC, LVS, RC extraction), figures after extraction, and the judge.

Each test reads a session fixture of tests/conftest.py, so every tool runs once.
"""

import json

from orvet import judge as J
from orvet import rawsweep as RS
from tests.conftest import FLOW, JOBS, RESULTS, block


# ---- schematic view --------------------------------------------------------------

def test_schematic_figures_come_through_cace(schematic_run):
    # K1: the CACE datasheet drives the xschem benches; a silent fall-back would hide a
    # broken CACE path, so the schematic view must say CACE ran.
    assert schematic_run["path"] == "cace", schematic_run.get("path_reason")
    assert RESULTS["schematic"].is_file()


def test_raw_sweep_agrees_with_the_datasheet(schematic_run):
    # K4: the raw sweep's own decks (34-point settled TC sweeps; line regulation, start-up,
    # PSRR as a 100 Hz transient and noise at mos_tt, -40/27/125 C; Monte Carlo VREF of
    # seeds 1-5) against every figure of the datasheet at those conditions
    summ = RS.raw_sweep(FLOW / "rawsweep", RS.target_of(block()), view="schematic", jobs=JOBS)
    (FLOW / "rawsweep" / "rawsweep.json").write_text(json.dumps(summ, indent=1))
    assert RS.compare_all(schematic_run, summ) == []


# ---- sign-off ------------------------------------------------------------------

def test_layout_is_drc_clean(signoff_run):
    d = signoff_run.drc
    assert d is not None and d.passed, d and d.reasons
    assert d.n_items == 0 and d.n_categories > 800   # the full deck, maximal rules included


def test_layout_matches_the_schematic(signoff_run):
    lv = signoff_run.lvs
    assert lv is not None and lv.passed, lv and lv.reasons
    assert lv.log_verdict == "match"


def test_rc_extraction_has_no_dead_device(signoff_run):
    p = signoff_run.pex
    assert p is not None and p.ok, p and p.problems
    assert p.n_res > 0 and p.n_cap_coupling + p.n_cap_ground > 0
    assert p.devices == p.schematic_devices
    assert signoff_run.rc_netlist is not None and signoff_run.rc_netlist.is_file()


def test_signoff_passes(signoff_run):
    assert signoff_run.passed, signoff_run.problems


def test_extraction_is_patched_reduced_and_reported(signoff_run):
    # the extraction ran through kpex_pruned (the pruning exercised on the npn array), the
    # benches get the reduced netlist, and the report states both and what is left out
    p = signoff_run.pex
    assert p.patch["ran"] and p.patch["stats"]["max_candidates"] > 32
    assert p.patch["stats"]["clips"] < p.patch["stats"]["clips_unpruned"]
    red = p.reduction
    assert red["reduced"]["nodes"] < red["full"]["nodes"] and red["reduced"]["C"] < red["full"]["C"]
    assert signoff_run.rc_netlist.name.endswith("_rc_bench.spice")
    assert "_reduced" in signoff_run.rc_netlist.read_text().split("\n")[0]
    report = (FLOW / "signoff" / "signoff_report.txt").read_text()
    for text in ("kpex patch: kpex_pruned.py ran", "kpex --reduce ticer", "0.1 fF", "left out by the extraction:",
                 "VSS pin to the device terminals", "npn13g2 e:", "VREF after extraction",
                 "solver: the bench netlists ask for ngspice's KLU"):
        assert text in report, text


def test_vref_shift_agrees_with_the_two_datasheet_views(signoff_run, schematic_run, extracted_run):
    # the sign-off's own settled transients (rawsweep.settled_point, 200 us) against the
    # datasheet's VREF bench at mos_tt, 27 C in both views (CACE and plain ngspice, 100 us):
    # the same shift, sign and size
    def vref(run):
        got = [s["value"] for s in RS._samples(run, "vref")
               if RS.corner_of(s["conditions"]) == "mos_tt" and float(s["conditions"]["temperature"]) == 27.0
               and RS._num(s.get("value")) is not None]
        assert len(got) == 1, f"{run['view']} results: mos_tt 27 C VREF samples {got}"
        return got[0]
    shift = signoff_run.vref_shift
    assert abs(shift["schematic_v"] - vref(schematic_run)) < 50e-6
    assert abs(shift["extracted_v"] - vref(extracted_run)) < 50e-6
    assert abs(shift["shift_mv"] - (vref(extracted_run) - vref(schematic_run)) * 1e3) < 0.1


def test_klu_gives_the_figures_of_sparse_on_the_extracted_core(signoff_run):
    # the bench netlist asks for KLU (flow.SOLVER_LINES); a copy without that line is solved
    # by ngspice's default Sparse 1.3: the same settled VREF and current at mos_tt, 27 C
    from orvet.signoff import flow as F
    klu = signoff_run.rc_netlist
    text = klu.read_text()
    assert text.count(F.SOLVER_LINES) == 1 and ".option klu" in text
    sparse = FLOW / "solver" / "bgr_core_rc_sparse.spice"
    sparse.parent.mkdir(parents=True, exist_ok=True)
    sparse.write_text(text.replace(F.SOLVER_LINES, ""))
    target = RS.target_of(block())
    a = RS.settled_point(FLOW / "solver" / "klu", target, klu)
    b = RS.settled_point(FLOW / "solver" / "sparse", target, sparse)
    assert abs(a["vref"] - b["vref"]) < 2e-6, (a, b)
    assert abs(a["idd_ua"] - b["idd_ua"]) < 1e-3 * b["idd_ua"], (a, b)


# ---- extracted view and the judge ------------------------------------------------------

def test_extracted_figures_name_their_path(extracted_run):
    # CACE 2.13.0 takes no supplied extracted netlist: the same datasheet then runs
    # through plain ngspice (K2), and the results say so.
    assert extracted_run["view"] == "extracted"
    assert extracted_run["path"] == "ngspice" and "CACE" in extracted_run["path_reason"]


def test_raw_sweep_agrees_with_the_extracted_figures(extracted_run, signoff_run):
    # the extracted figures against the raw sweep's own decks on the same extracted core,
    # at mos_tt, -40 / 27 / 125 C (see rawsweep.EXTRACTED_TEMPS for why only there)
    summ = RS.raw_sweep(FLOW / "rawsweep_extracted", RS.target_of(block()),
                        core_netlist=signoff_run.rc_netlist, view="extracted", jobs=JOBS)
    assert RS.compare_all(extracted_run, summ) == []


def test_judge_holds_every_recorded_row(schematic_run, extracted_run):
    # K3: a row once met (blocks/bgr/met_rows.yaml) fails CI when it is missed, and a
    # row met at schematic level must still hold after RC extraction.
    j = J.judge(J.load_all([RESULTS["schematic"], RESULTS["extracted"]]))
    assert j.failures == [], "\n".join(j.failures)
    met = J.load_met()
    assert met, "no row is recorded as met"
    for e in met:
        # met over everything, or at least at every condition it was recorded at (a miss
        # at a condition judged since stands on the unmet list)
        v = next(x for x in j.verdicts if x.row.id == e.row and x.view == e.view)
        assert v.met or J._recorded_problems(v, e) == [], f"{e.row} [{e.view}]: {v.status}"


def test_schematic_run_is_the_short_form_of_every_row(schematic_run):
    # CI runs the first 5 Monte Carlo seeds of every Monte Carlo bench, and every corner
    # set at -40, 27 and 125 C: the judge covers each row's declared sets
    form = schematic_run["form"]["monte_carlo"]
    assert form and {v["seeds"] for v in form.values()} == {5}
    assert {v["declared"] for v in form.values()} == {30}
    j = J.judge(J.load_all([RESULTS["schematic"]]))
    for rid in ("R2", "R3", "R4", "R5", "R6"):
        v = j.verdict(rid, "schematic")
        assert "no samples at" not in v.reason and "distinct" not in v.reason, (rid, v.reason)
        assert v.status in ("met", "missed"), (rid, v.status, v.reason)
    assert any(u.id == "C1" and "short form, 5 of 30 seeds" in u.text for u in j.unmet)
