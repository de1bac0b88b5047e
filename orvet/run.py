"""Run a CACE datasheet: through CACE 2.13.0, or through plain batch ngspice.

``run_datasheet`` runs every parameter of one datasheet and writes one results
JSON per view.  Two paths give the same runs from the same file and benches:

* ``cace``: CACE 2.13.0 in a subprocess (it changes the working folder and
  environment of the process that calls it).  Orvet then reads CACE's raw
  per-run result files (``parameters/<p>/run_N/<bench>_N.data``) and the
  ``conditions.yaml`` beside each, never ``simulation_summary.csv`` (rounded
  to 3 digits) nor CACE's "typical" (a median over all conditions).
* ``ngspice``: Orvet expands the same conditions (orvet.datasheet), fills the
  same bench placeholders (orvet.netlist), netlists each bench with xschem and
  runs ``ngspice -b`` itself, jobs in parallel by count.

``auto`` tries CACE and falls back to ngspice when CACE is missing, fails, or
leaves results that cannot be read; the results name the path that ran and
why (``path``, ``path_reason``).  A time-out never falls back: it fails.

Any failure raises RunError (or DatasheetError for a bad datasheet) and writes
no results file: a run that did not finish never yields a figure.
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime
import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import yaml

from orvet.datasheet import (RESERVED, UNIT_FROM_SI, Datasheet, DatasheetError, RunPoint,
                             load_datasheet)
from orvet.netlist import (BenchError, ToolMissing, ToolTimeout, check_bench_netlist,
                           netlist_schematic, primitive_symbol, run_tool, stage_extracted,
                           subckt_ports, substitute, xschem_home, xschemrc)
from orvet.provenance import ProvenanceError, git_commit, record_inputs
from orvet.stats import box_tc

VIEWS = ("schematic", "extracted")
PATHS = ("auto", "cace", "ngspice")
DEFAULT_JOBS = 2
RESULTS_FORMAT = "orvet-results-3"
DEFAULT_TIMEOUT_S = 3000.0

# How a failed run's reason begins, by kind (the report counts runs in another state).
STOPPED = "measurement of exactly 0"   # ngspice stopped: meas left 0
OUTSIDE = "not in the working state"   # the circuit settled in another state

CACE_EXIT = {0: "pass", 1: "error", 2: "spec fail", 3: "unknown", 4: "cancelled"}
# CACE exits 2 when a limit in its own spec is missed: the runs finished and
# their results are read; Orvet's judge, not CACE, rules on limits.
CACE_EXIT_WITH_RESULTS = (0, 2)

EXTRACTED_ON_CACE = (
    "CACE 2.13.0 takes no supplied extracted netlist: its '-s rcx' extracts one with Magic from "
    "paths.layout, and keeps an existing <netlist>/rcx/<name>.spice only when that file is newer "
    "than the layout file")


class RunError(Exception):
    """The datasheet could not be run to the end; no results were written."""


class _CaceUnusable(Exception):
    """CACE is missing, failed, or left results that cannot be read."""


@dataclass
class RunRecord:
    point: RunPoint
    values: dict  # variable -> list of floats (SI, as written by the bench)
    # why this run is a failed sample (no data, unparsed, a zero measurement, or a state
    # outside the datasheet's working state); None for a run that gave its figures
    failure: str | None = None
    folder: Path | None = None   # the run's folder (traces the bench wrote beside its data)
    # the raw values as CACE reads them, even for a failed sample (None: unreadable)
    raw: dict | None = None

    def __post_init__(self):
        if self.raw is None and self.failure is None:
            self.raw = self.values   # a run that gave its figures: its values are its raw


# ---------------------------------------------------------------- public API

def run_datasheet(datasheet_path, view: str = "schematic", extracted_netlist=None,
                  path: str = "auto", jobs: int = DEFAULT_JOBS,
                  timeout_s: float = DEFAULT_TIMEOUT_S, run_dir=None,
                  results_path=None, block=None, extra_inputs=(), mc_seeds=None) -> dict:
    """Run one datasheet for one view and return (and write) the results.

    ``mc_seeds``: run only the first that many values of the datasheet's Monte Carlo
    condition (orvet.monte_carlo), CI's short form; the results record it.

    ``run_dir`` defaults to build/run/<datasheet file stem> under the current folder; the
    results go to ``results_path`` (default <run_dir>/results_<view>.json).
    ``timeout_s`` bounds the whole call, both paths included.  ``block`` (an
    orvet.block.Block) names the block the datasheet belongs to; ``extra_inputs`` are
    further files whose hashes the results record (the layout script of an extracted
    view).

    Before anything runs, an old results file at ``results_path`` is replaced by a
    marker of this run; a run that fails leaves that marker saying it failed, so that
    no earlier figure is ever read as this run's.
    """
    if view not in VIEWS:
        raise RunError(f"view {view!r} is not one of {VIEWS}")
    if path not in PATHS:
        raise RunError(f"path {path!r} is not one of {PATHS}")
    if not isinstance(jobs, int) or jobs < 1:
        raise RunError(f"jobs must be a whole number >= 1, not {jobs!r}")
    if not timeout_s or timeout_s <= 0:
        raise RunError(f"timeout must be a positive number of seconds, not {timeout_s!r}")
    if view == "extracted" and not extracted_netlist:
        raise RunError("the extracted view needs an extracted netlist")
    if view == "schematic" and extracted_netlist:
        raise RunError("an extracted netlist was given for the schematic view")
    if mc_seeds is not None and (not isinstance(mc_seeds, int) or mc_seeds < 1):
        raise RunError(f"mc_seeds must be a whole number >= 1, not {mc_seeds!r}")
    deadline = time.monotonic() + float(timeout_s)

    stem = Path(datasheet_path).stem
    run_dir = Path(run_dir) if run_dir else Path("build") / "run" / stem
    run_dir = run_dir.resolve()
    results_path = Path(results_path).resolve() if results_path else run_dir / f"results_{view}.json"
    # Both output places are made and written to before anything else, so that an
    # unwritable folder stops the run at once, with nothing half-written.
    for folder in (results_path.parent, run_dir):
        check_writable(folder)
    marker = {"format": RESULTS_FORMAT, "status": "running", "view": view,
              "datasheet": str(Path(datasheet_path).resolve()),
              "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    _write_json(results_path, marker)
    try:
        results = _run(datasheet_path, view, extracted_netlist, path, jobs, timeout_s, deadline,
                       run_dir, block, extra_inputs, mc_seeds)
    except BaseException as e:
        marker.update(status="failed", error=f"{type(e).__name__}: {e}")
        _write_json(results_path, marker)
        raise
    _write_json(results_path, results)
    _Log(run_dir / view / "run.log").write(
        f"results: {results_path} (path {results['path']}: {results['path_reason']})")
    return results


def check_writable(folder: Path) -> None:
    """Make ``folder`` and write a probe file in it; RunError naming it otherwise."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".orvet-write-probe-{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except OSError as e:
        raise RunError(f"{folder}: output folder is not writable ({e.strerror or e})") from None


def _write_json(path: Path, data: dict) -> None:
    tmp = path.with_suffix(".json.part")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)


def _run(datasheet_path, view, extracted_netlist, path, jobs, timeout_s, deadline, run_dir,
         block, extra_inputs, mc_seeds=None) -> dict:
    ds, form = load_datasheet(datasheet_path).for_run(view, mc_seeds)
    view_dir = run_dir / view
    if view_dir.exists():
        shutil.rmtree(view_dir)
    view_dir.mkdir(parents=True)
    log = _Log(view_dir / "run.log")

    extracted = Path(extracted_netlist).resolve() if extracted_netlist else None
    if extracted is not None and not extracted.is_file():
        raise RunError(f"extracted netlist {extracted} not found")
    for f in extra_inputs:
        if not Path(f).is_file():
            raise RunError(f"{f}: input not found")
    env = _tool_env(ds, view_dir / "home")
    try:
        commit = git_commit(ds.path.parent)
    except ProvenanceError as e:
        raise RunError(str(e)) from e
    inputs = record_inputs(ds.inputs() + ([extracted] if extracted else []) + list(extra_inputs))
    command = _command_line(ds.path, view, extracted, path, jobs, timeout_s, block, mc_seeds)
    log.write(f"command: {command}\ncommit: {commit}")

    reasons = []
    runs = None
    ran = None
    summary = None
    if path in ("auto", "cace"):
        if view == "extracted":
            if path == "cace":
                raise RunError(EXTRACTED_ON_CACE)
            reasons.append(EXTRACTED_ON_CACE)
        else:
            try:
                runs, summary = _run_cace(ds, jobs, deadline, view_dir / "cace", env, log)
                ran = "cace"
            except ToolTimeout as e:
                raise RunError(f"time-out after {timeout_s:g} s on the CACE path: {e}") from e
            except (_CaceUnusable, BenchError) as e:
                if path == "cace":
                    raise RunError(f"CACE path failed: {e}") from e
                reasons.append(f"CACE path failed: {e}")
                log.write(f"falling back to ngspice: {e}")
    if ran is None:
        try:
            runs = _run_ngspice(ds, view, extracted, jobs, deadline, view_dir / "ngspice", env, log)
        except ToolTimeout as e:
            raise RunError(f"time-out after {timeout_s:g} s on the ngspice path: {e}") from e
        except (BenchError, _ReadError) as e:
            msg = f"ngspice path failed: {e}"
            if reasons:
                msg += f" (after: {'; '.join(reasons)})"
            raise RunError(msg) from e
        ran = "ngspice"
        reason = "; ".join(reasons) if reasons else "requested (path='ngspice')"
    else:
        reason = f"CACE 2.13.0 ran ({'requested' if path == 'cace' else 'auto'})"

    binfo = None if block is None else {"name": block.name, "folder": str(block.folder)}
    return build_results(ds, runs, view=view, ran=ran, reason=reason, command=command,
                         commit=commit, cace_summary=summary, inputs=inputs, block=binfo,
                         form=form)


# ---------------------------------------------------------------- results

def _number(text):
    """Condition text as written in the bench -> int, float or str."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return text
    s = str(text)
    try:
        return int(s)
    except ValueError:
        pass
    try:
        return float(s)
    except ValueError:
        return s


def _report_conditions(ds: Datasheet, pname: str, point: RunPoint) -> dict:
    """The conditions a sample records: the datasheet's declared ones, with a corner-set
    section (orvet.corner_sets) written out as the section of each kit library it takes."""
    declared = ds.declared_conditions(pname)
    cond = {k: _number(v) for k, v in point.conditions.items()
            if k in declared and k not in RESERVED}
    if ds.corner_sets and ds.corner_sets in cond:
        from orvet import models
        section = str(cond.pop(ds.corner_sets))
        try:
            cond = {**models.conditions_of(section), **cond}
        except models.ModelLibraryError as e:
            raise RunError(f"{ds.path}: {e}") from e
    return cond


def _collated_groups(ds: Datasheet, pname: str, records: list[RunRecord]) -> list[tuple[dict, list[RunRecord]]]:
    """The runs of one parameter grouped as CACE collates them: one group per outer
    condition set (all runs when the parameter has no collate condition: one group per
    run), each group in collate order, with the outer set's reported conditions."""
    groups: dict[int, list[RunRecord]] = {}
    for rec in records:
        groups.setdefault(rec.point.index, []).append(rec)
    out = []
    cname = _collate_name(ds.parameters[pname])
    for index in sorted(groups):
        recs = sorted(groups[index], key=lambda r: r.point.collate_index or 0)
        cond = {k: v for k, v in _report_conditions(ds, pname, recs[0].point).items() if k != cname}
        out.append((cond, recs))
    return out


def _collate_name(param) -> str | None:
    if not param.collate:
        return None
    return str(param.collate).split("[", 1)[0]


def script_values(ds: Datasheet, pname: str, records: list[RunRecord]) -> list[tuple[dict, dict, list, str | None]]:
    """Run a parameter's post-processing script as CACE 2.13.0 does
    (parameter_ngspice.py: ``postprocess(collated_values, condition_set)`` once per
    outer condition set) and return (conditions, {variable: values}, collate values)
    per set, and why the set is a failed sample (None when it is not: a set with a
    failed run gets no values).  Raises RunError naming the script on any fault."""
    import importlib.util

    param = ds.parameters[pname]
    if param.script is None:
        return []
    try:
        spec = importlib.util.spec_from_file_location(f"orvet_script_{pname}", param.script)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    except Exception as e:  # a script that cannot be loaded is a failed run
        raise RunError(f"{param.script}: post-processing script cannot be loaded: {e}") from e
    if not callable(getattr(module, "postprocess", None)):
        raise RunError(f"{param.script}: no postprocess(results, conditions) function")
    cname = _collate_name(param)
    out = []
    for cond, recs in _collated_groups(ds, pname, records):
        failed = [r for r in recs if r.failure]
        # a collated set with a failed run is a failed sample of its row (``why``); its
        # script value is still made from the raw values, as CACE makes it, when every
        # run wrote them (a run in another state), and is None when one did not
        why = "; ".join(f"{r.point.reldir}: {r.failure}" for r in failed) or None
        if any(_did_not_finish(r) for r in recs):
            cvals = [_number(r.point.conditions[cname]) for r in recs] if cname else []
            out.append((cond, {var: None for var in param.script_variables}, cvals, why))
            continue
        collated = {v: [] for v in param.variables if v is not None}
        for rec in recs:
            for v in collated:
                collated[v].extend(rec.raw[v])
        cset = dict(cond)
        cvals = []
        if cname:
            cvals = [_number(r.point.conditions[cname]) for r in recs]
            cset[cname] = list(cvals)
        try:
            got = module.postprocess({k: list(v) for k, v in collated.items()}, cset)
        except Exception as e:
            raise RunError(f"{param.script}: postprocess failed at {cond}: "
                           f"{type(e).__name__}: {e}") from e
        if not isinstance(got, dict):
            raise RunError(f"{param.script}: postprocess returned {type(got).__name__}, not a dict")
        vals = {}
        for var in param.script_variables:
            v = got.get(var)
            if not isinstance(v, list) or not v:
                raise RunError(f"{param.script}: postprocess gave no list for {var!r} at {cond}")
            try:
                xs = [float(x) for x in v]
            except (TypeError, ValueError):
                raise RunError(f"{param.script}: {var} = {v!r} at {cond} is not numeric") from None
            if not all(math.isfinite(x) for x in xs):
                raise RunError(f"{param.script}: {var} = {v!r} at {cond} is not finite")
            vals[var] = xs
        out.append((cond, vals, cvals, why))
    return out


def _raw_samples(ds: Datasheet, pname: str, variable: str, records, scripted) -> list[dict]:
    """Every value of one named result in SI as CACE reads it, with its conditions (for
    the figures held against the datasheet's limits as CACE holds them).  A value the
    bench did not write is None."""
    samples = []
    if variable in ds.parameters[pname].script_variables:
        for cond, vals, _, why in scripted:
            if vals[variable] is None:
                samples.append({"conditions": cond, "value": None})
            else:
                samples += [{"conditions": cond, "value": v} for v in vals[variable]]
    else:
        for rec in records:
            cond = _report_conditions(ds, pname, rec.point)
            vals = (rec.raw or {}).get(variable)
            if not vals or _did_not_finish(rec):
                samples.append({"conditions": cond, "value": None})
            else:
                samples += [{"conditions": cond, "value": v} for v in vals]
    return samples


def _did_not_finish(rec: RunRecord) -> bool:
    """A run that left no data or a zero measurement (ngspice stopped): CACE reports such
    a parameter as an error; its values are no figure, even by CACE's rules."""
    return rec.raw is None or (rec.failure or "").startswith(STOPPED)


def _row_samples(ds: Datasheet, r, pname: str, records, scripted) -> list[dict]:
    """The samples of one result from one parameter, in the result's unit, each with its
    conditions and, where it applies, why it failed ("failure": no figure, counts as a
    miss), why it is undecided ("undecided"), its curve and its trace file."""
    scale = UNIT_FROM_SI[r.unit]
    param = ds.parameters[pname]
    cname = _collate_name(param)
    out = []
    if r.variable in param.script_variables:
        curves = _curve(ds, r, pname, records) if r.curve else {}
        for cond, vals, _, why in scripted:
            if why:
                out.append({"conditions": cond, "value": None, "failure": why})
                continue
            for v in vals[r.variable]:
                sample = {"conditions": cond, "value": v * scale}
                if r.curve:
                    sample[_curve_key(r.curve, cname)] = curves[_key(cond)]
                out.append(sample)
        return out
    for rec in records:
        cond = _report_conditions(ds, pname, rec.point)
        if not _at(cond, r.at):
            continue
        if rec.failure:
            out.append({"conditions": cond, "value": None, "failure": rec.failure})
            continue
        for v in rec.values[r.variable]:
            sample = {"conditions": cond, "value": v * scale}
            bad = [f"{var} = {rec.values[var][0]:.6g} outside {_window_text(lo, hi)}"
                   for var, (lo, hi) in r.valid.items()
                   if not _inside(rec.values[var][0], lo, hi)]
            if bad:
                sample["undecided"] = "; ".join(bad)
            if r.trace and rec.folder is not None:
                sample["trace"] = _repo_relative(rec.folder / r.trace)
            out.append(sample)
    return out


def _at(cond: dict, at: dict) -> bool:
    """Whether a run's recorded conditions hold every condition of a result's ``at``."""
    def same(a, b) -> bool:
        a, b = _number(a), _number(b)
        if isinstance(a, (int, float)) and isinstance(b, (int, float)):
            return float(a) == float(b)
        return str(a) == str(b)
    return all(k in cond and same(cond[k], v) for k, v in at.items())


def _inside(x: float, lo, hi) -> bool:
    return (lo is None or x >= lo) and (hi is None or x <= hi)


def _window_text(lo, hi) -> str:
    if lo is None:
        return f"<= {hi:g}"
    if hi is None:
        return f">= {lo:g}"
    return f"{lo:g}..{hi:g}"


def _curve_key(curve: str, cname: str | None) -> str:
    """The name a sample's curve goes under: vref_vs_temp over temperature (the name the
    judge's TC check reads), <variable>_vs_<condition> otherwise."""
    return f"{curve}_vs_{'temp' if cname == 'temperature' else cname}"


def _curve(ds: Datasheet, r, pname, records) -> dict[tuple, list]:
    """outer conditions -> [[collate value, value of r.curve]] for a curve result."""
    out = {}
    cname = _collate_name(ds.parameters[pname])
    for cond, recs in _collated_groups(ds, pname, records):
        pts = []
        for rec in recs:
            if rec.failure:
                break
            vals = rec.values[r.curve]
            if len(vals) != 1:
                raise RunError(f"result {r.name}: run {rec.point.reldir} gave {len(vals)} values of "
                               f"{r.curve}; a curve needs one per {cname}")
            pts.append([_number(rec.point.conditions[cname]), vals[0]])
        else:
            out[_key(cond)] = sorted(pts, key=lambda tv: float(tv[0]))
    return out


def _key(cond: dict) -> tuple:
    return tuple(sorted((k, str(v)) for k, v in cond.items()))


def _limits(entries, scale: float) -> dict:
    """The judged spec entries of one named result as a lower and an upper limit in
    the result's printed unit, with the datasheet lines they come from."""
    lo = hi = None
    src = []
    for e in entries:
        if not e.judged:
            continue
        v = e.si * scale
        if e.limit in ("above", "exact"):
            lo = v if lo is None else max(lo, v)
        if e.limit in ("below", "exact"):
            hi = v if hi is None else min(hi, v)
        src.append({"entry": e.entry, "calculation": e.calculation, "limit": e.limit,
                    "value": e.value, "unit": e.unit, "line": e.line})
    return {"lo": lo, "hi": hi, "entries": src}


def _tc_box_samples(ds: Datasheet, r, pname: str, records) -> list[dict]:
    groups: dict = {}
    for rec in records:
        cond = _report_conditions(ds, pname, rec.point)
        if r.over not in cond:
            raise RunError(f"result {r.name}: run {rec.point.reldir} has no {r.over!r} condition")
        key = tuple(sorted((k, str(v)) for k, v in cond.items() if k != r.over))
        g = groups.setdefault(key, ({k: v for k, v in cond.items() if k != r.over}, [], []))
        if rec.failure:
            g[2].append(f"{cond[r.over]}: {rec.failure}")
            continue
        vals = rec.values[r.variable]
        if len(vals) != 1:
            raise RunError(f"result {r.name}: run {rec.point.reldir} gave {len(vals)} values of "
                           f"{r.variable}; a TC needs one per temperature")
        g[1].append((cond[r.over], vals[0]))
    out = []
    for gcond, pts, failed in groups.values():
        if failed:
            out.append({"conditions": gcond, "value": None, "failure": "; ".join(failed)})
            continue
        pts.sort(key=lambda tv: float(tv[0]))
        temps = [float(t) for t, _ in pts]
        try:
            tc = box_tc(temps, [v for _, v in pts], t_range=r.range)
        except ValueError as e:
            raise RunError(f"result {r.name} at {gcond}: {e}") from e
        out.append({"conditions": gcond, "value": tc, "vref_vs_temp": [[t, v] for t, v in pts]})
    return out


def _three_sigma_samples(ds: Datasheet, r, pname: str, records) -> list[dict]:
    """One sample per set of conditions other than the Monte Carlo condition: three
    times the sample standard deviation of the variable over the Monte Carlo samples,
    with their mean, sigma and count.  A failed run leaves the figure undecided: its
    value over the runs that are left is printed, never judged."""
    import statistics
    mc = ds.monte_carlo
    scale = UNIT_FROM_SI[r.unit]
    groups: dict = {}
    for rec in records:
        cond = _report_conditions(ds, pname, rec.point)
        if not _at(cond, r.at):
            continue
        if mc is None or mc not in cond:
            raise RunError(f"result {r.name}: run {rec.point.reldir} of {pname} has no Monte Carlo "
                           f"condition (orvet.monte_carlo)")
        key = tuple(sorted((k, str(v)) for k, v in cond.items() if k != mc))
        g = groups.setdefault(key, ({k: v for k, v in cond.items() if k != mc}, [], []))
        if rec.failure:
            g[2].append(f"{mc} {cond[mc]}: {rec.failure}")
        else:
            g[1].extend(rec.values[r.variable])
    out = []
    for gcond, xs, failed in groups.values():
        sample = {"conditions": gcond, "n": len(xs), "value": None}
        if len(xs) >= 2:
            sigma = statistics.stdev(xs)
            sample.update(value=3 * sigma * scale, mean=statistics.fmean(xs), sigma=sigma)
        if failed or len(xs) < 2:
            sample["undecided"] = (f"{len(failed)} of {len(failed) + len(xs)} samples failed: "
                                   + "; ".join(failed)) if failed else "fewer than two samples"
        out.append(sample)
    return out


def _state_failures(ds: Datasheet, r, runs: dict) -> list[dict]:
    """Failed samples of ``r`` from the runs of its state_from parameters: a run there
    that failed (or ended outside the working state) fails this figure, named with its
    conditions; a run that ended in the working state adds nothing."""
    out = []
    for pname in r.state_from:
        for rec in runs.get(pname, []):
            if rec.failure:
                cond = _report_conditions(ds, pname, rec.point)
                out.append({"conditions": cond, "value": None,
                            "failure": f"{pname}: {rec.failure}"})
    return out


def build_results(ds: Datasheet, runs: dict, *, view: str, ran: str, reason: str,
                  command: str, commit: str, cace_summary: list | None = None,
                  inputs: list | None = None, block: dict | None = None,
                  form: dict | None = None) -> dict:
    """The results document (see the module doc of orvet.judge for its use)."""
    scripted = {pname: script_values(ds, pname, runs[pname]) for pname in ds.parameters}
    figures = []
    for pname, param in ds.parameters.items():
        for rname in param.spec:
            entries = [e for e in param.limits if e.result == rname]
            figures.append({
                "parameter": pname, "result": rname, "tool": "ngspice", "line": param.line,
                "unit": next((e.unit for e in entries if e.unit), param.unit),
                "limits": [{"entry": e.entry, "value": e.value, "si": e.si, "unit": e.unit,
                            "fail": e.fail, "calculation": e.calculation, "limit": e.limit,
                            "line": e.line} for e in entries],
                "samples": _raw_samples(ds, pname, rname, runs[pname], scripted[pname])})
    for pname, other in ds.other_tools.items():
        figures.append({"parameter": pname, "result": None, "tool": other.tool,
                        "line": other.line, "not_run": f"not run by Orvet ({other.tool})"})
    skipped = (form or {}).get("skipped") or {}
    for pname, why in skipped.items():
        figures.append({"parameter": pname, "result": None, "tool": "ngspice",
                        "line": 0, "not_run": why})
    params = {}
    for rname, r in ds.results.items():
        pnames = [p for p in r.parameters if p in ds.parameters]
        if not pnames:
            continue   # every parameter of this figure is left out of this view
        samples = []
        limits = {"lo": None, "hi": None, "entries": []}
        for pname in pnames:
            records = runs[pname]
            if r.method == "value":
                samples += _row_samples(ds, r, pname, records, scripted[pname])
                lim = _limits([e for e in ds.parameters[pname].limits
                               if e.result == r.variable], UNIT_FROM_SI[r.unit])
                if pname == pnames[0]:
                    limits = lim
                elif (lim["lo"], lim["hi"]) != (limits["lo"], limits["hi"]):
                    raise RunError(f"{ds.path}:{r.line}: result {rname}: parameter {pname} holds "
                                   f"{r.variable} to other limits than {pnames[0]}")
            elif r.method == "tc_box":
                samples += _tc_box_samples(ds, r, pname, records)
            else:
                samples += _three_sigma_samples(ds, r, pname, records)
        samples += _state_failures(ds, r, runs)
        if not samples:
            raise RunError(f"result {rname}: no samples")
        params[rname] = {"row": r.row, "unit": r.unit, "samples": samples,
                         "limits": limits, "source": f"{_repo_relative(ds.path)}:{r.line}",
                         "figure": [pnames[0], r.variable], "parameters": pnames,
                         "state_from": [p for p in r.state_from if p in ds.parameters]}
    states = {}
    for pname, records in runs.items():
        failed = [{"conditions": _report_conditions(ds, pname, rec.point), "failure": rec.failure}
                  for rec in records if rec.failure]
        states[pname] = {"runs": len(records), "failed": failed}
    return {
        "format": RESULTS_FORMAT, "status": "ok",
        "block": (block or {}).get("name"), "block_dir": (block or {}).get("folder"),
        "cell": ds.name, "datasheet": _repo_relative(ds.path),
        "view": view, "path": ran, "path_reason": reason,
        "command": command, "commit": commit,
        "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
        "inputs": inputs or [],
        "form": form or {"view": view, "skipped": {}, "restricted": {}},
        "cace_summary": cace_summary,
        "figures": figures,
        "parameters": params,
        "runs": states,
    }


# ---------------------------------------------------------------- reading runs

class _ReadError(Exception):
    pass


def parse_data_file(path: Path, variables: list) -> dict:
    """Read one ascii result file as CACE does (space separated, one column
    per variable, ``null`` variables skipped), but strictly: every row must
    hold exactly one finite number per variable."""
    if not path.is_file():
        raise _ReadError(f"{path}: no result file (the bench wrote no data)")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise _ReadError(f"{path}: result file is empty")
    out = {v: [] for v in variables if v is not None}
    for n, row in enumerate(rows, 1):
        if len(row) != len(variables):
            raise _ReadError(f"{path}:{n}: {len(row)} fields, expected {len(variables)} ({variables})")
        for var, field in zip(variables, row):
            if var is None:
                continue
            try:
                x = float(field)
            except ValueError:
                raise _ReadError(f"{path}:{n}: {var} = {field!r} is not a number") from None
            if x != x or x in (float("inf"), float("-inf")):
                raise _ReadError(f"{path}:{n}: {var} = {field} is not finite")
            out[var].append(x)
    return out


def read_parameter_runs(ds: Datasheet, pname: str, param_dir: Path) -> list[RunRecord]:
    """Read every run of one parameter from a CACE-shaped folder.

    The runs expected are Orvet's own expansion of the datasheet; each run's
    conditions.yaml must match it, and its bench deck must include (not
    define) the DUT.
    """
    param = ds.parameters[pname]
    stem = Path(param.template).stem
    points = ds.expand(pname)
    if not param_dir.is_dir():
        raise _ReadError(f"{param_dir}: no folder for parameter {pname}")
    expected_dirs = {p.reldir.parts[0] for p in points}
    found_dirs = {d.name for d in param_dir.glob("run_*") if d.is_dir()}
    if found_dirs != expected_dirs:
        raise _ReadError(f"{param_dir}: run folders {sorted(found_dirs)} differ from the "
                         f"{len(expected_dirs)} expected from the datasheet")
    declared = ds.declared_conditions(pname)
    records = []
    for p in points:
        d = param_dir / p.reldir
        cfile = d / "conditions.yaml"
        if not cfile.is_file():
            raise _ReadError(f"{cfile}: missing")
        got = yaml.safe_load(cfile.read_text()) or {}
        for k, v in p.conditions.items():
            if k in declared and k not in RESERVED and str(got.get(k)) != str(v):
                raise _ReadError(f"{cfile}: {k} = {got.get(k)!r}, the datasheet gives {v!r}")
        deck = d / f"{stem}.spice"
        if not deck.is_file():
            raise _ReadError(f"{deck}: no bench netlist")
        try:
            check_bench_netlist(deck.read_text(), ds.name, str(deck))
        except BenchError as e:
            raise _ReadError(str(e)) from e
        raw = failure = None
        try:
            raw = parse_data_file(d / f"{stem}_{p.index}{param.suffix}", param.variables)
        except _ReadError as e:
            failure = f"{e}{_ngspice_tail(d)}"
        if raw is not None:
            failure = run_failure(raw, ds.working_state, ds.may_be_zero)
            if failure and failure.startswith(STOPPED):
                failure += _ngspice_stop(d)
        values = raw if failure is None else {}
        records.append(RunRecord(p, values, failure, d, raw))
    return records


def run_failure(values: dict, working_state: dict, may_be_zero=()) -> str | None:
    """Why one run's values are a failed sample, or None.  A value of exactly 0 is what
    ngspice's ``meas`` leaves after a run that stopped ("timestep too small"): never a
    figure, except for the variables the datasheet names in orvet.may_be_zero (a
    difference that may come out exactly 0).  A variable of the working state outside
    its window is the circuit in another state than the working one (the low-current
    state of a bandgap)."""
    zero = [v for v, xs in values.items() if v not in may_be_zero and any(x == 0.0 for x in xs)]
    if zero:
        return f"{STOPPED} ({', '.join(zero)}): the simulation did not run to the end"
    out = []
    for var, (lo, hi) in working_state.items():
        for x in values.get(var, []):
            if not _inside(x, lo, hi):
                out.append(f"{var} = {x:.6g} outside the working state {_window_text(lo, hi)}")
    return (f"{OUTSIDE}: " + "; ".join(out)) if out else None


def _ngspice_stop(d: Path) -> str:
    """The line where ngspice said it stopped a run early, if it did (the plain path's logs,
    or CACE's)."""
    for name in ("ngspice.stderr", "ngspice.stdout", "ngspice_stderr.out", "ngspice_stdout.out"):
        f = d / name
        if f.is_file():
            for line in f.read_text(errors="replace").splitlines():
                if "too small" in line or "aborted" in line:
                    return f" (ngspice: {line.strip()[:200]})"
    return ""


def _ngspice_tail(d: Path) -> str:
    """The last lines ngspice printed in a run folder, for a failed run's reason."""
    for name in ("ngspice.stderr", "ngspice.stdout", "ngspice_stderr.out", "ngspice_stdout.out"):
        f = d / name
        if f.is_file():
            lines = [x.strip() for x in f.read_text(errors="replace").splitlines() if x.strip()]
            if lines:
                return " (ngspice: " + " | ".join(lines[-2:])[:300] + ")"
    return ""


# ---------------------------------------------------------------- CACE path

def _run_cace(ds: Datasheet, jobs: int, deadline: float, work: Path, env: dict, log) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    # CACE 2.13.0 hangs when ngspice is missing: the simulation thread dies on
    # FileNotFoundError still holding its job slot, and the other simulations
    # wait for that slot for ever.  So the tools are looked for first.
    for tool in ("xschem", "ngspice"):
        if shutil.which(tool, path=env.get("PATH")) is None:
            raise _CaceUnusable(f"{tool} not found on PATH (CACE 2.13.0 would hang without it)")
    probe = run_tool([sys.executable, "-c", "import cace, tkinter"], work, env, deadline, work / "import")
    if probe.returncode != 0:
        last = (probe.stderr or "").strip().splitlines()[-1:] or ["no message"]
        raise _CaceUnusable(f"CACE not importable by {sys.executable}: {last[0]}")

    stage = work / "stage"
    templates = stage / "templates"
    templates.mkdir(parents=True)
    # The benches are copied away from the DUT's symbol: CACE adds the
    # templates folder to xschem's search path, and when the DUT's own .sym
    # sits there xschem netlists the DUT inside the bench besides CACE's
    # .include of it (seen with CACE 2.13.0 and xschem 3.4.7).
    for p in ds.parameters.values():
        shutil.copyfile(p.template_path, templates / p.template)
    cell_netlist = None
    if ds.loop_break:
        # the loop copy is made from the cell's netlist, which CACE writes only later
        rc = xschemrc(env["PDK_ROOT"], ds.pdk)
        cell_netlist = netlist_schematic(ds.schematic_dir / f"{ds.name}.sch", work / "cell",
                                         f"{ds.name}.spice", env, deadline, rc, subckt=True)
    write_run_files(ds, templates, env, cell_netlist)
    plain = yaml.safe_load(ds.path.read_text())
    # the run's own conditions (a view's corner sets, CI's Monte Carlo short form) and
    # the parameters it leaves out
    skipped = [p for p in plain.get("parameters") or {} if p not in ds.parameters
               and p not in ds.other_tools]
    for pname, param in ds.parameters.items():
        plain["parameters"][pname]["conditions"] = json.loads(json.dumps(param.conditions))
    paths = plain["paths"]
    root = ds.root
    for key, value in list(paths.items()):
        if key == "root":
            continue
        paths[key] = str((root / str(value)).resolve())
    paths["root"] = "."
    paths["templates"] = str(templates)
    paths["netlist"] = str(work / "netlist")
    paths["runs"] = str(work / "runs")
    paths.pop("documentation", None)  # CACE writes documentation there on a pass
    if ds.scripts_dir is not None:
        paths["scripts"] = str(ds.scripts_dir)
    staged = stage / ds.path.name
    staged.write_text(yaml.safe_dump(plain, sort_keys=False, allow_unicode=True))

    cmd = [sys.executable, "-m", "cace", str(staged), "-s", "schematic", "-j", str(jobs),
           "--parallel-parameters", "1", "--no-plot", "--no-progress-bar",
           "--run-path", str(work / "runs"), "-l", "INFO"]
    if ds.other_tools or skipped:
        # parameters of tools Orvet does not run are not run by CACE either here: the
        # report lists them as not run by Orvet
        cmd += ["--skip-parameter", *ds.other_tools, *skipped]
    log.write("cace: " + " ".join(cmd))
    total = sum(len(ds.expand(p)) for p in ds.parameters)
    watch = _CaceProgress(work / "runs", Progress(total, log, f"{ds.name} CACE"))
    try:
        res = run_tool(cmd, stage, env, deadline, work / "cace")
    finally:
        watch.stop()
    if res.returncode not in CACE_EXIT_WITH_RESULTS:
        raise _CaceUnusable(f"CACE exited {res.returncode} ({CACE_EXIT.get(res.returncode, '?')}); "
                            f"log {work / 'cace.stdout'}")
    run_dirs = sorted((work / "runs").glob("RUN_*"))
    if len(run_dirs) != 1:
        raise _CaceUnusable(f"expected one CACE run folder in {work / 'runs'}, found {len(run_dirs)}")
    runs = {}
    for pname in ds.parameters:
        try:
            runs[pname] = read_parameter_runs(ds, pname, run_dirs[0] / "parameters" / pname)
        except _ReadError as e:
            raise _CaceUnusable(f"results unreadable: {e}") from e
    try:
        summary = read_cace_summary(run_dirs[0] / "summary.md", ds)
    except _ReadError as e:
        raise _CaceUnusable(f"CACE's own verdict unreadable: {e}") from e
    log.write(f"cace exit {res.returncode} ({CACE_EXIT.get(res.returncode)}); read {run_dirs[0]}")
    return runs, summary


_SUMMARY_ROW = re.compile(r"^\|(.*)\|\s*$")


def read_cace_summary(path: Path, ds: Datasheet) -> list[dict]:
    """CACE's own verdict per (parameter, named result), from the summary.md of its run.

    CACE 2.13.0 (common/cace_write.py, markdown_summary) writes one table row per
    parameter and named result of its spec, in the datasheet's order, with the tool,
    the result name and a status (Pass, Fail, Skip, Error, ...).  The rows are matched
    to the datasheet by that order and checked by tool and result name; any row that
    does not parse, or a count that differs, is an error."""
    if not path.is_file():
        raise _ReadError(f"{path}: CACE wrote no summary")
    rows = []
    for no, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        m = _SUMMARY_ROW.match(line.strip())
        if not m:
            continue
        cells = [c.strip().replace("\u200b", "") for c in m.group(1).split("|")]
        if cells and cells[0] == "Parameter" or all(set(c) <= set(":-") for c in cells):
            continue
        if len(cells) != 10:
            raise _ReadError(f"{path}:{no}: {len(cells)} cells in a summary row, expected 10")
        status = cells[9].split()[0] if cells[9].split() else ""
        rows.append({"line": no, "tool": cells[1], "result": cells[2], "status": status})
    expected = []
    raw_params = ds.raw["parameters"]
    for pname, p in raw_params.items():
        tool = p.get("tool")
        tname = tool if isinstance(tool, str) else next(iter(tool))
        for rname in (p.get("spec") or {}):
            expected.append((pname, tname, rname))
    if len(rows) != len(expected):
        raise _ReadError(f"{path}: {len(rows)} summary rows, the datasheet has "
                         f"{len(expected)} spec results")
    out = []
    for (pname, tname, rname), row in zip(expected, rows):
        if (row["tool"], row["result"]) != (tname, rname):
            raise _ReadError(f"{path}:{row['line']}: row for {row['tool']}/{row['result']}, "
                             f"expected {tname}/{rname} of parameter {pname}")
        out.append({"parameter": pname, "result": rname, "tool": tname,
                    "status": row["status"], "line": row["line"], "file": str(path)})
    return out


# ---------------------------------------------------------------- ngspice path

def _run_ngspice(ds: Datasheet, view: str, extracted: Path | None, jobs: int, deadline: float,
                 work: Path, env: dict, log) -> dict:
    for tool in ("xschem", "ngspice"):
        if shutil.which(tool, path=env.get("PATH")) is None:
            raise ToolMissing(f"{tool} not found on PATH; the ngspice path needs it")
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = env["PDK_ROOT"]
    rc = xschemrc(pdk_root, ds.pdk)
    spiceinit = Path(pdk_root) / ds.pdk / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"the kit's .spiceinit is missing: {spiceinit}")

    sch_netlist = netlist_schematic(ds.schematic_dir / f"{ds.name}.sch", work / "netlist" / "schematic",
                                    f"{ds.name}.spice", env, deadline, rc, subckt=True)
    subckt_ports(sch_netlist.read_text(), ds.name, str(sch_netlist))
    dut_path, source = sch_netlist, "schematic"
    if view == "extracted":
        dut_path, source = work / "netlist" / "rcx" / f"{ds.name}.spice", "rcx"
        for note in stage_extracted(extracted, ds.name, sch_netlist, dut_path):
            log.write(note)
    prim = primitive_symbol((ds.schematic_dir / f"{ds.name}.sym").read_text())
    templates = work / "templates"
    templates.mkdir(parents=True, exist_ok=True)
    write_run_files(ds, templates, env, sch_netlist if view == "schematic" else None)

    tasks = []
    for pname, param in ds.parameters.items():
        text = param.template_path.read_text()
        specs = {n: c.spec for n, c in ds.merged_conditions(pname).items()}
        for point in ds.expand(pname):
            tasks.append((pname, param, text, specs, point))

    def one(task):
        pname, param, text, specs, point = task
        d = work / "parameters" / pname / point.reldir
        d.mkdir(parents=True, exist_ok=True)
        stem = Path(param.template).stem
        reserved = reserved_values(ds, param, point, d, source, dut_path, pdk_root, templates)
        values = {k: (reserved[k] if k in reserved else v) for k, v in point.conditions.items()}
        (d / "conditions.yaml").write_text(yaml.safe_dump(values, allow_unicode=True))
        bench = d / param.template
        bench.write_text(substitute(text, values, specs, f"{param.template_path} ({pname} {point.reldir})"))
        (d / f"{ds.name}.sym").write_text(prim)
        deck = netlist_schematic(bench, d, f"{stem}.spice", env, deadline, rc)
        check_bench_netlist(deck.read_text(), ds.name, str(deck))
        shutil.copyfile(spiceinit, d / ".spiceinit")
        # An ngspice run that stops is a failed sample (read below from its missing or
        # garbled data file, with the end of its log), never the end of the whole run.
        run_tool(["ngspice", "-b", deck.name], d, env, deadline, d / "ngspice")
        progress.done()

    log.write(f"ngspice: {len(tasks)} runs, {jobs} at a time, DUT netlist {dut_path}")
    progress = Progress(len(tasks), log, f"{ds.name} {view}")
    pool = cf.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [pool.submit(one, t) for t in tasks]
        for fut in cf.as_completed(futures):
            fut.result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)

    runs = {}
    for pname in ds.parameters:
        runs[pname] = read_parameter_runs(ds, pname, work / "parameters" / pname)
    return runs


def reserved_values(ds: Datasheet, param, point: RunPoint, d: Path, source: str, dut_path: Path,
                    pdk_root: str, templates: Path | None = None) -> dict:
    """The names CACE fills itself, as the plain ngspice path fills them for one run.
    ``templates``: the folder of the run's files beside the benches (the model library)."""
    return {
        "filename": Path(param.template).stem,
        "templates": str(templates if templates is not None else ds.templates_dir),
        "root": str(ds.root), "simpath": str(d), "DUT_name": ds.name,
        "netlist_source": source, "jobs": "1", "N": str(point.index),
        "DUT_path": str(dut_path), "PDK_ROOT": pdk_root, "PDK": ds.pdk,
        "include_DUT": str(dut_path),
        # a fixed number per run, never the clock: a rerun draws the same numbers
        "random": str(1 + point.index),
    }


# ---------------------------------------------------------------- helpers

def write_run_files(ds: Datasheet, folder: Path, env: dict,
                    cell_netlist: Path | None = None) -> list[Path]:
    """The files a run writes beside its benches (CACE's templates folder, which benches
    reach as CACE{templates}): the kit's model library by corner-set name
    (orvet.models) when the datasheet names a corner-set condition, and the cell's
    netlist with its loop opened for a loop-gain bench (orvet.loopgain) when the
    datasheet declares orvet.loop_break and ``cell_netlist`` is the cell's schematic
    netlist (the extracted view has no named net to open: its loop bench is skipped)."""
    out = []
    if ds.corner_sets:
        from orvet import models
        try:
            out.append(models.write_model_library(folder, env.get("PDK_ROOT"), ds.pdk))
        except models.ModelLibraryError as e:
            raise RunError(f"model library for {ds.path}: {e}") from e
    if ds.loop_break and cell_netlist is not None:
        from orvet import loopgain
        lb = ds.loop_break
        try:
            out.append(loopgain.write_loop_copy(
                cell_netlist.read_text(), ds.name, lb["net"], lb["loads"],
                folder / f"{ds.name}_loop.spice", where=str(cell_netlist)))
        except loopgain.LoopCopyError as e:
            raise RunError(f"{ds.path}:{lb['line']}: orvet.loop_break: {e}") from e
    return out


class _CaceProgress:
    """Counts the result files CACE has written, for the progress line, while it runs."""

    def __init__(self, runs: Path, progress: Progress, every_s: float = 5.0):
        import threading
        self.runs, self.progress, self.every = runs, progress, every_s
        self.stopped = threading.Event()
        self.thread = threading.Thread(target=self._loop, daemon=True)
        self.thread.start()

    def _loop(self) -> None:
        while not self.stopped.wait(self.every):
            n = sum(1 for _ in self.runs.glob("RUN_*/parameters/*/**/*.data"))
            if n > self.progress.count:
                self.progress.done(n - self.progress.count)

    def stop(self) -> None:
        self.stopped.set()
        self.thread.join(timeout=10)


class Progress:
    """Simulations done of total, printed to stderr (and the run log) every tenth."""

    def __init__(self, total: int, log, what: str):
        import threading
        self.total, self.count, self.log, self.what = total, 0, log, what
        self.step = max(1, total // 10)
        self.lock = threading.Lock()

    def done(self, n: int = 1) -> None:
        with self.lock:
            before = self.count
            self.count = min(self.total, self.count + n)
            if self.count // self.step != before // self.step or self.count == self.total:
                line = f"orvet run: {self.what}: {self.count} of {self.total} simulations done"
                print(line, file=sys.stderr, flush=True)
                self.log.write(line)


class _Log:
    def __init__(self, path: Path):
        self.path = path

    def write(self, text: str) -> None:
        with self.path.open("a") as f:
            f.write(text.rstrip() + "\n")


def _tool_env(ds: Datasheet, home: Path) -> dict:
    env = dict(os.environ)
    pdk_root = env.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set (export PDK_ROOT to the folder holding ihp-sg13g2)")
    if not (Path(pdk_root) / ds.pdk).is_dir():
        raise RunError(f"{ds.pdk} is not installed under PDK_ROOT={pdk_root}")
    # The kit's .spiceinit builds its OSDI paths from $PDK.
    env["PDK"] = ds.pdk
    env["HOME"] = str(xschem_home(home))
    env["OMP_NUM_THREADS"] = "1"
    return env


def _repo_relative(p: Path) -> str:
    try:
        top = _git_top(str(Path(p).parent))
        if top:
            return str(Path(p).resolve().relative_to(Path(top).resolve()))
    except (OSError, ValueError, subprocess.TimeoutExpired):
        pass
    return str(p)


@functools.lru_cache(maxsize=4096)
def _git_top(folder: str) -> str:
    """The top of the git checkout holding ``folder`` ("" outside one): the nearest
    folder with a .git entry (a run names thousands of trace files; no git process each)."""
    for d in (Path(folder).resolve(), *Path(folder).resolve().parents):
        if (d / ".git").exists():
            return str(d)
    return ""


def _command_line(ds_path: Path, view, extracted, path, jobs, timeout_s, block=None,
                  mc_seeds=None) -> str:
    cmd = f"orvet run {_repo_relative(ds_path)} --view {view}"
    if mc_seeds is not None:
        cmd += f" --mc-seeds {mc_seeds}"
    if block is not None:
        cmd += f" --block {_repo_relative(block.folder / 'block.yaml').rsplit('/', 1)[0]}"
    if extracted is not None:
        cmd += f" --extracted-netlist {_repo_relative(extracted)}"
    return cmd + f" --path {path} --jobs {jobs} --timeout {timeout_s:g}"


# ---------------------------------------------------------------- CLI

def add_run_arguments(parser: argparse.ArgumentParser) -> argparse.ArgumentParser:
    """The options of ``orvet run`` (for orvet.cli)."""
    parser.add_argument("datasheet", nargs="?", default=None,
                        help="CACE datasheet (YAML, cace_format 5.2); default: the block's")
    parser.add_argument("--block", default=None,
                        help="block folder (default: [tool.orvet] block of pyproject.toml); "
                             "not used when a datasheet outside any block is given alone")
    parser.add_argument("--view", choices=VIEWS, default="schematic")
    parser.add_argument("--extracted-netlist", default=None,
                        help="extracted DUT netlist (needed by --view extracted; default "
                             "with a block: its sign-off's extracted netlist)")
    parser.add_argument("--path", choices=PATHS, default="auto",
                        help="auto: CACE, falling back to plain ngspice (default)")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS,
                        help=f"simulations at a time, one thread each (default {DEFAULT_JOBS})")
    parser.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S,
                        help=f"limit for the whole run in seconds (default {DEFAULT_TIMEOUT_S:g})")
    parser.add_argument("--run-dir", default=None,
                        help="work folder (default build/<block>/run, or build/run/<datasheet stem>)")
    parser.add_argument("--mc-seeds", type=int, default=None,
                        help="run only the first N Monte Carlo seeds (CI's short form; "
                             "default: every seed the datasheet lists)")
    parser.add_argument("--out", default=None,
                        help="results JSON (default build/<block>/results/<cell>_<view>.json, "
                             "or <run-dir>/results_<view>.json)")
    return parser


def cli_run(args: argparse.Namespace) -> int:
    """Entry point for ``orvet run``: 0 when results were written, 1 otherwise.

    Exit 0 means the figures exist, not that they meet the specification:
    that is the judge's ruling.
    """
    from orvet.block import BlockError, load_block

    try:
        block = None
        if args.block is not None or args.datasheet is None:
            block = load_block(args.block)
        datasheet = args.datasheet or block.datasheet
        run_dir, out, netlist = args.run_dir, args.out, args.extracted_netlist
        extra = []
        if block is not None:
            run_dir = run_dir or block.out / "run"
            out = out or block.results_path(args.view)
            if args.view == "extracted":
                netlist = netlist or block.rc_netlist
                if block.layout is not None:
                    extra.append(block.layout)
        res = run_datasheet(datasheet, view=args.view, extracted_netlist=netlist,
                            path=args.path, jobs=args.jobs, timeout_s=args.timeout,
                            run_dir=run_dir, results_path=out, block=block, extra_inputs=extra,
                            mc_seeds=args.mc_seeds)
    except (RunError, DatasheetError, BlockError) as e:
        print(f"orvet run: FAILED: {e}", file=sys.stderr)
        return 1
    n = sum(len(f.get("samples") or []) for f in res["figures"])
    print(f"orvet run: {res['cell']} {res['view']}: {n} values via {res['path']} "
          f"({res['path_reason']})")
    runs = sum(st["runs"] for st in res["runs"].values())
    failed = sum(len(st["failed"]) for st in res["runs"].values())
    if failed:
        print(f"orvet run: {failed} of {runs} runs are failed samples (no data, a zero "
              f"measurement or outside the working state); the judge holds them as misses")
    return 0


def main(argv=None) -> int:
    parser = add_run_arguments(argparse.ArgumentParser(prog="orvet run"))
    return cli_run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
