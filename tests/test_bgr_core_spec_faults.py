"""Planted faults F1 and F2 of the *Orvet specification*, caught by the specification check.

Each fault is a patch of tests/faults applied to a copy of the block folder blocks/bgr under
pytest's tmp_path (never to the repository).  The gate runs the datasheet's own benches on the
copy through orvet.run (path auto: CACE, or plain ngspice when CACE cannot run), and
orvet.judge rules on the row with the limit the datasheet gives; the test writes no threshold
of its own.

  F1  "emitter ratio set to 1:1 breaks R2": every Q2 instance Nx=8 -> Nx=1, so dVBE falls
      from VT ln 16 to VT ln 2.  The datasheet's TC parameter `tc` runs over R2's own set
      (mos_tt, mos_ss, mos_ff, its 8 temperatures): the judge must report R2 missed.
  F2  "start-up path opened breaks R6": MS2's drain (the start-up's one device on the core,
      pulling the mirror gate vg down) is cut from vg.  The three starts of the datasheet
      (10 us ramp, 1 ms ramp, release from rest) run at mos_tt and at the first 5 Monte
      Carlo seeds (CI's short form of C1), each at -40, 27 and 125 C: the judge must report
      R6 missed, by a run that ends outside the working state.

Only those parameters and conditions run: the datasheet copy declares them through its own
`orvet.views` (its limits untouched), and the results file records what was left out.  The
judge holds each row over the sets it is declared for here: R2 over its own set (tt, ss,
ff), R6 over the Monte Carlo set (short form); the unpatched copy, run the same way, must be
met there, so it is the fault that fails the row and not the restriction.

A fault counts as caught only when the row is missed for the circuit's own reason: a
figure past the limit, or a run that settled outside the working state.  A run that gave no
data, a stopped run, a patch that does not apply, or no results file is never a catch: the
last tests feed the gate such inputs and it must fail.

What the gates found when this file was written (the figures are printed, not held):
  F1: with the fault in, VREF falls from 0.48-0.50 V at -40 C to 0.316 V at 125 C; the
      runs from 27 C up (from 0 C at tt and ff) settle below the working state (0.45-0.75
      V), so the judge fails all three corner sets of R2 (missed); the datasheet's TC
      figure over the same runs is 2529 (tt), 2614 (ss), 2455 (ff) ppm/C.  The clean copy:
      R2 met, 9.26 ppm/C (ss).
  F2: with the fault in, the core still starts at every corner set, temperature and start
      (all 11 corner sets x 3 temperatures x 3 starts: R6 13.15 us, as the clean copy).
      It stays off on the 1 ms ramp in Monte Carlo seeds 3, 7, 20, 22 and 30 at -40 C and
      7 at 27 C (VREF 0.02-0.09 V, 1.4-2.8 uA; 6 of the 270 runs of all three starts at 30
      seeds).  Of the first 5 seeds, the ones this gate runs, seed 3 at -40 C catches it;
      the clean copy ends in the working state in every run (R6 met, 12.82 us).
"""

from __future__ import annotations

import json
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

from orvet import judge as J
from orvet import spec as S
from orvet.run import OUTSIDE, run_datasheet
from tests import faultlib
from tests.faultlib import REPO

BLOCK = "blocks/bgr"
DATASHEET = f"{BLOCK}/cace/bgr_core.yaml"
TRAN = f"{BLOCK}/xschem/tb_bgr_core_tran.sch"
F1_PATCH = "bgr_core_f1_emitter_ratio_1to1.patch"
F2_PATCH = "bgr_core_f2_startup_path_open.patch"
JOBS = max(1, int(os.environ.get("ORVET_JOBS") or os.cpu_count() or 1))

# what each gate runs: datasheet parameters, corner-set sections, Monte Carlo seeds (None:
# no Monte Carlo parameter), and the condition sets of the row the judge holds it over
F1_RUN = dict(params=["tc"], corners=["mos_tt", "mos_ss", "mos_ff"], seeds=None,
              row="R2", sets=["own"])
F2_SEEDS = 5   # the first 5 seeds, CI's short form of the Monte Carlo set C1
F2_RUN = dict(params=["startup", "startup_slow", "startup_rest",
                      "startup_mc", "startup_slow_mc", "startup_rest_mc"],
              corners=["mos_tt", "mc"], seeds=F2_SEEDS, row="R6", sets=["montecarlo"])


@dataclass
class Gate:
    """One gate run: the judge's verdict on its row, the results it held, and the copy."""
    verdict: J.RowVerdict
    judgement: J.Judgement
    results: J.Results
    copy: Path

    @property
    def runs(self) -> dict:
        """parameter -> {"runs": n, "failed": [{"conditions", "failure"}]} (orvet.run)."""
        return self.results.raw["runs"]


def _block_files() -> list[str]:
    return [str(p.relative_to(REPO)) for p in sorted((REPO / BLOCK).rglob("*")) if p.is_file()]


def _copy_block(patch: str | None, folder: Path) -> Path:
    """A copy of the block folder under folder/copy, with the patch applied (None: clean).
    faultlib fails when the patch does not apply or does not say it is a test bug."""
    if patch is not None:
        return faultlib.apply_fault(patch, _block_files(), folder)
    root = folder / "copy"
    for rel in _block_files():
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / rel, root / rel)
    return root


def _restrict(datasheet: Path, params: list[str], corners: list[str]) -> None:
    """Run only ``params`` at ``corners``: the datasheet's own view declaration for the
    schematic view (orvet.views), every parameter, spec and limit left as it is."""
    raw = yaml.safe_load(datasheet.read_text())
    views = raw["orvet"].setdefault("views", {})
    assert "schematic" not in views, "the datasheet already restricts the schematic view"
    missing = [p for p in params if p not in raw["parameters"]]
    assert not missing, f"the datasheet has no parameter {missing}"
    views["schematic"] = {"conditions": {raw["orvet"]["corner_sets"]: list(corners)},
                          "skip": [p for p in raw["parameters"] if p not in params]}
    datasheet.write_text(yaml.safe_dump(raw, sort_keys=False, allow_unicode=True))


def _declaration(row: str, sets: list[str], folder: Path) -> J.Built:
    """The sets the judge holds the row over, read by the kit's own reader of built.yaml."""
    data = {"views": ["schematic"], "rows": {row: sets}}
    f = folder / "built.yaml"
    f.write_text(yaml.safe_dump(data))
    return J.validate_built(data, f)


def run_gate(name: str, patch: str | None, folder: Path, *, params, corners, seeds, row, sets,
             edit=None) -> Gate:
    """Copy the block, apply the patch, run the restricted datasheet through orvet.run and
    judge the row.  ``edit(copy)`` may change the copy further (the garbled-input tests)."""
    folder = folder / name
    copy = _copy_block(patch, folder)
    if edit is not None:
        edit(copy)
    datasheet = copy / DATASHEET
    _restrict(datasheet, params, corners)
    results_file = folder / "results.json"
    run_datasheet(datasheet, view="schematic", path="auto", jobs=JOBS, run_dir=folder / "run",
                  results_path=results_file, mc_seeds=seeds)
    judgement = J.judge(J.load_all([results_file]), built=_declaration(row, sets, folder),
                        met_record=[])
    res = judgement.results[0]
    ran = set(res.raw["runs"])
    assert ran == set(params), f"{name}: ran {sorted(ran)}, not {sorted(params)}"
    v = judgement.verdict(row)
    print(f"{name}: {row} {v.status}, {v.figure_text()} at {v.worst_at()} ({res.path}; "
          f"{sum(r['runs'] for r in res.raw['runs'].values())} runs): {v.reason}")
    for pname, r in res.raw["runs"].items():
        for f in r["failed"]:
            print(f"  {pname} {J.format_conditions(f['conditions'])}: {f['failure']}")
    return Gate(v, judgement, res, copy)


def failed_runs(gate: Gate) -> list[tuple[str, dict]]:
    return [(p, f) for p, r in gate.runs.items() for f in r["failed"]]


def caught(gate: Gate) -> J.RowVerdict:
    """The row's verdict when the planted fault is caught; AssertionError otherwise.

    Caught: the judge reports the row missed, and every failed run of the gate settled
    outside the working state (the circuit's own state).  A run that gave no data, stopped,
    or could not be parsed is no catch, whatever the verdict says."""
    v = gate.verdict
    assert v.status == "missed", f"{v.row.id} not missed with the fault in: {v.status}, {v.reason}"
    broken = [f"{p} {J.format_conditions(f['conditions'])}: {f['failure']}"
              for p, f in failed_runs(gate) if not f["failure"].startswith(OUTSIDE)]
    assert not broken, ("runs without a settled state (no data, stopped, unparsed): the gate "
                        "shows no catch: " + "; ".join(broken[:3]))
    assert v.failed or any(not w.inside for w in v.worst), v.reason
    assert gate.judgement.failures == [], gate.judgement.failures   # e.g. CACE and Orvet disagree
    return v


def clean_holds(gate: Gate) -> J.RowVerdict:
    v = gate.verdict
    assert v.status == "met", f"the unpatched copy does not meet {v.row.id}: {v.status}, {v.reason}"
    assert failed_runs(gate) == []
    assert gate.judgement.failures == [], gate.judgement.failures
    return v


def _figure(gate: Gate, parameter: str, result: str) -> J.FigureVerdict:
    return next(f for f in J.figure_verdicts(gate.results)
                if f.figure.parameter == parameter and f.figure.result == result)


# ---- the gate runs, each once per module, when first asked for --------------------------

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("bgr_core_spec_faults")


@pytest.fixture(scope="module")
def f1_fault(work):
    return run_gate("f1_fault", F1_PATCH, work, **F1_RUN)


@pytest.fixture(scope="module")
def f1_clean(work):
    return run_gate("f1_clean", None, work, **F1_RUN)


@pytest.fixture(scope="module")
def f2_fault(work):
    return run_gate("f2_fault", F2_PATCH, work, **F2_RUN)


@pytest.fixture(scope="module")
def f2_clean(work):
    return run_gate("f2_clean", None, work, **F2_RUN)


# ---- F1: emitter ratio 1:1 --------------------------------------------------------------

def test_f1_patch_sets_the_emitter_ratio_1_to_1(work):
    copy = _copy_block(F1_PATCH, work / "f1_text")
    lines = (copy / BLOCK / "xschem/bgr_core.sch").read_text().splitlines()
    q1 = [x for x in lines if "{name=Q1_" in x]
    q2 = [x for x in lines if "{name=Q2_" in x]
    assert len(q1) == len(q2) == 32
    assert all(x.endswith(" Nx=1}") for x in q1 + q2), "Q2 must be drawn as Q1: 32 x Nx=1"


def test_f1_emitter_ratio_1_to_1_misses_r2(f1_fault):
    caught(f1_fault)
    row = S.ROW_BY_ID["R2"]
    # the datasheet's TC figure over the same runs (CACE's rules, Orvet's strict reading):
    # past the datasheet's own limit; where CACE ran, CACE says so too
    tc = _figure(f1_fault, "tc", "tc")
    assert tc.status == "fail", (tc.status, tc.reason)
    limit = next(e for e in tc.figure.limits if e.entry == "maximum")
    assert tc.values["maximum"] > limit.si
    assert tc.agrees, (tc.cace, tc.status)
    # the limit the judge holds R2 to is the datasheet's, and the specification's
    param = f1_fault.results.by_row()["R2"]
    assert param.hi == pytest.approx(row.hi) and limit.si * 1e6 == pytest.approx(row.hi)
    per_set = ", ".join(f"{x.conditions.get('corner')} {x.value * 1e6:.0f}"
                        for x in tc.figure.samples)
    print(f"F1: R2 missed; datasheet TC figure {per_set} ppm/C (limit {param.hi:g} ppm/C)")


def test_f1_clean_copy_meets_r2(f1_clean):
    v = clean_holds(f1_clean)
    assert {J.format_conditions(s.conditions) for s in v.samples} == {
        f"{c} hbt_typ res_typ cap_typ VDD 1.2 V" for c in F1_RUN["corners"]}
    assert _figure(f1_clean, "tc", "tc").status == "pass"


# ---- F2: start-up path opened -------------------------------------------------------------

def test_f2_patch_opens_the_startup_path(work):
    copy = _copy_block(F2_PATCH, work / "f2_text")
    text = (copy / BLOCK / "xschem/bgr_core.sch").read_text()
    clean = (REPO / BLOCK / "xschem/bgr_core.sch").read_text()
    # MS2's drain pin (1320 -270) was its one connection to vg; every other line is unchanged
    assert "{name=l375 sig_type=std_logic lab=vg}" in clean
    assert "{name=l375 sig_type=std_logic lab=ms2_drain_open}" in text
    assert text.count("ms2_drain_open") == 1
    diff = [(a, b) for a, b in zip(clean.splitlines(), text.splitlines()) if a != b]
    assert len(diff) == 1 and len(clean.splitlines()) == len(text.splitlines())


def test_f2_startup_path_opened_misses_r6(f2_fault):
    v = caught(f2_fault)
    # the miss is a start that ends outside the working state
    assert v.failed and all(s.failure.startswith(tuple(f"{p}: {OUTSIDE}" for p in F2_RUN["params"]))
                            for s in v.failed), v.reason
    # the limit the judge holds R6 to is the datasheet's, and the specification's
    assert f2_fault.results.by_row()["R6"].hi == pytest.approx(S.ROW_BY_ID["R6"].hi)


def test_f2_clean_copy_meets_r6(f2_clean):
    v = clean_holds(f2_clean)
    assert v.sets_judged == ("montecarlo",)


# ---- garbled inputs: never a catch ----------------------------------------------------------

def _garbled_copy_of(patch: str, folder: Path, change) -> Path:
    """A copy of tests/faults/<patch> changed by ``change(text)``, in a folder of its own."""
    folder.mkdir(parents=True)
    (folder / patch).write_text(change((faultlib.FAULTS / patch).read_text()))
    return folder


@pytest.mark.parametrize("how, change, match", [
    ("hunk no longer matches", lambda t: t.replace("spiceprefix=X Nx=8}", "spiceprefix=X Nx=4}", 1),
     "git apply"),
    ("no test-bug first line", lambda t: t.split("\n", 1)[1], "deliberate test bug"),
    ("hunks cut off", lambda t: t[: t.index("@@")], "git apply"),
])
def test_a_fault_patch_that_does_not_apply_fails_the_gate(work, monkeypatch, how, change, match):
    name = "garbled_" + how.replace(" ", "_").replace("-", "_")
    faults = _garbled_copy_of(F1_PATCH, work / name / "faults", change)
    monkeypatch.setattr(faultlib, "FAULTS", faults)
    with pytest.raises(AssertionError, match=match):
        run_gate(name, F1_PATCH, work, **dict(F1_RUN, corners=["mos_tt"]))
    assert not (work / name / "results.json").exists(), "nothing may run on a copy that failed"


def test_a_run_that_gave_no_data_is_no_catch(work):
    """The unpatched copy with the TC bench's data line cut: every run gives no data, the
    judge fails R2 on failed samples, and the gate must not read that as a fault caught."""
    def cut_data_line(copy: Path) -> None:
        bench = copy / TRAN
        lines = bench.read_text().splitlines(keepends=True)
        data = [x for x in lines if x.startswith("echo ") and "_CACE\\{N\\}.data" in x]
        assert len(data) == 1, data
        bench.write_text("".join(x for x in lines if x not in data))

    gate = run_gate("no_data", None, work, **dict(F1_RUN, corners=["mos_tt"]), edit=cut_data_line)
    # the judge does not pass the row (it is missed: its samples failed), so a gate that
    # read the verdict alone would call this clean copy's broken run a fault caught
    assert gate.verdict.status != "met"
    assert failed_runs(gate) and all("no data" in f["failure"] for _, f in failed_runs(gate))
    with pytest.raises(AssertionError, match="the bench wrote no data"):
        caught(gate)


def test_no_results_file_fails_the_judge(work):
    with pytest.raises(J.ResultsError, match="results file missing"):
        J.load_all([work / "no_such_run" / "results.json"])
    # a run that did not finish leaves its marker, which the judge refuses
    marker = work / "failed_run.json"
    marker.write_text(json.dumps({"format": "orvet-results-3", "status": "failed",
                                  "view": "schematic", "error": "RunError: stopped"}))
    with pytest.raises(J.ResultsError, match="did not finish"):
        J.load_all([marker])
