"""A block's own design aims: figures its design sets itself, printed as margins.

A block folder may name, in its block.yaml, a file of aims (``aims: aims.yaml``).
An aim is not a limit of the specification: it gates nothing.  Aims are worked
out after the judge, from its judgement (``judge_aims``): they never stand on
the unmet list, never change a verdict of the judge and never its exit code.
Each aim is read from the samples the judge reads, by the judge's own code
(``orvet.judge.judge_row`` picks the worst sample against the aim's bound, with
its failed samples; ``_sample_problem`` says which samples give no figure), per
view, and printed with its worst figure, the condition of that figure, the aim,
the margin and a verdict:

* ``met``: every sample read gives a figure, every condition set and value the
  aim covers has samples, and the worst figure is inside the aim;
* ``missed``: the worst figure of the samples that give one is past the aim (a
  failed or undecided sample does not keep an aim from being missed);
* ``undecided``: not missed, but a sample failed or is undecided (never a
  figure), or a set or value the aim covers has no sample;
* ``not run in this view``: the view's results hold nothing the aim reads.

The margin is signed so that a negative margin is a missed aim: the aim minus
the worst figure for an upper bound (``max``), the worst figure minus the aim
for a lower bound (``min``).

The file (errors name the file and line)::

    aims:
    - id: A1                  # short name, printed
      text: line regulation at every condition R4 is judged at
      row: R4                 # a specification row, read as the judge reads it ...
      variable: linereg       # ... through the datasheet result of that row (its variable)
      max: 1.5                # the bound: max (upper) or min (lower), in unit
      unit: mV/V              # the row's unit
    - id: A4
      row: S2
      variable: vref
      figure: share_of_mean   # a spread's figure as a share of its mean (unit %)
      ...
    - id: A8
      parameters: [loop]      # datasheet parameters whose named result is read
      variable: pm            # one of their named results (spec), in its datasheet unit
      min: 45
      unit: deg
    - id: A3
      parameters: [startup, startup_slow, startup_rest]
      variable: failed_runs   # the count of their failed runs (a run that ends outside
      max: 0                  # the working state, or stops): each named
      unit: samples

Optional keys: ``sets`` (a row aim: the row's condition sets it covers, by the
names built.yaml uses: own, cornerMOSlv, cornerHBT, cornerRES, cornerCAP,
montecarlo; default every sample of the row, covering the sets the view is
built to be judged over) and ``where`` (condition -> values: only samples at
those values are read, and each value must have one).
"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from . import judge as J
from . import spec as S
from .datasheet import DatasheetError, load_datasheet, read_yaml_with_lines, unit_scale

KEYS = ("id", "text", "row", "parameters", "variable", "figure", "sets", "where",
        "min", "max", "unit")
SHARE_OF_MEAN = "share_of_mean"   # figure: a spread (three_sigma) as a share of its mean, in %
FAILED_RUNS = "failed_runs"       # variable: the count of the parameters' failed runs
COUNT_UNIT = "samples"
NOT_RUN = "not run in this view"
STATUSES = ("met", "missed", "undecided", NOT_RUN)


class AimsError(J.DeclarationError):
    """An aims file that cannot be used; the message starts with file:line.  A
    DeclarationError: the block's own input is bad, and what reads it stops."""


@dataclass(frozen=True)
class Aim:
    id: str
    text: str
    side: str                        # "max" (an upper bound) | "min" (a lower bound)
    bound: float
    unit: str
    variable: str
    row: str | None = None           # a specification row, or
    parameters: tuple[str, ...] = ()   # datasheet parameters
    figure: str = "value"            # "value" | SHARE_OF_MEAN (row aims)
    sets: tuple[str, ...] = ()       # row aims: the row's condition sets it covers
    where: tuple[tuple[str, tuple], ...] = ()   # condition -> values it covers
    file: Path = Path("aims.yaml")
    line: int = 0

    @property
    def limit_text(self) -> str:
        return f"{'<=' if self.side == 'max' else '>='} {self.bound:g} {self.unit}"

    @property
    def reads(self) -> str:
        if self.row is not None:
            what = f"{self.row} ({self.variable}"
            return what + (", as a share of its mean)" if self.figure == SHARE_OF_MEAN else ")")
        if self.variable == FAILED_RUNS:
            return "failed runs of " + ", ".join(self.parameters)
        return ", ".join(f"{p}.{self.variable}" for p in self.parameters)

    @property
    def covers(self) -> str:
        parts = []
        if self.sets:
            parts.append("sets " + ", ".join(self.sets))
        for k, vals in self.where:
            parts.append(f"{k} " + ", ".join(f"{v:g}" if isinstance(v, float) else str(v)
                                             for v in vals))
        return "; ".join(parts) or "every sample"


@dataclass
class AimVerdict:
    aim: Aim
    view: str
    status: str                      # met | missed | undecided | not run in this view
    value: float | None = None       # the worst figure, in the aim's unit
    at: str = "-"                    # the condition that gave it
    reason: str = ""
    failed: list[J.Sample] = field(default_factory=list)   # failed samples read (named)
    n: int = 0                       # samples read

    @property
    def margin(self) -> float | None:
        """Signed so that negative is missed: aim - worst (max), worst - aim (min)."""
        if self.value is None:
            return None
        m = self.aim.bound - self.value if self.aim.side == "max" else self.value - self.aim.bound
        return m

    def figure_text(self) -> str:
        if self.value is None:
            return "-"
        if self.aim.variable == FAILED_RUNS:
            n = int(self.value)
            return f"{n} failed sample{'' if n == 1 else 's'}"
        return f"{self.value:.6g} {self.aim.unit}"

    def margin_text(self) -> str:
        m = self.margin
        if m is None:
            return "-"
        return f"{m:+.4g}" + ("" if self.aim.variable == FAILED_RUNS else f" {self.aim.unit}")


# --------------------------------------------------------------------------
# Reading the file
# --------------------------------------------------------------------------

_DATASHEETS: dict[tuple, Any] = {}


def _datasheet(path: Path):
    """The block's datasheet (read once per version of the file)."""
    st = Path(path).stat()
    key = (str(Path(path).resolve()), st.st_mtime_ns, st.st_size)
    if key not in _DATASHEETS:
        _DATASHEETS[key] = load_datasheet(path)
    return _DATASHEETS[key]


def block_aims(block) -> list[Aim]:
    """The aims a block declares (an empty list when its block.yaml names none)."""
    if block is None or block.aims is None:
        return []
    return load_aims(block.aims, block.datasheet)


def load_aims(path: str | Path, datasheet) -> list[Aim]:
    """Read and check an aims file against the specification and the block's datasheet
    (a path or an orvet.datasheet.Datasheet).  Raises AimsError naming file and line."""
    p = Path(path)
    if not p.is_file():
        raise AimsError(f"{p}:0: aims file missing")
    try:
        raw = read_yaml_with_lines(p)
    except DatasheetError as e:
        raise AimsError(str(e).replace("cannot read the datasheet", "cannot read the aims file")
                        ) from None
    try:
        ds = datasheet if not isinstance(datasheet, (str, Path)) else _datasheet(Path(datasheet))
    except (OSError, DatasheetError) as e:
        raise AimsError(f"{p}:1: the block's datasheet, which the aims are checked against, "
                        f"cannot be read: {e}") from None

    def err(line: int, msg: str) -> AimsError:
        return AimsError(f"{p}:{line}: {msg}")

    if not isinstance(raw, dict):
        raise err(1, "an aims file is a mapping with one key, aims: a list of aims")
    unknown = sorted(set(raw) - {"aims"}, key=str)
    if unknown:
        raise err(raw.lines.get(unknown[0], 1), f"unknown key {unknown[0]!r} (known: aims)")
    items = raw.get("aims")
    if not isinstance(items, list) or not items:
        raise err(raw.lines.get("aims", raw.line or 1),
                  "aims must be a non-empty list of aims (leave the block's aims key out "
                  "for a block without aims)")
    out: list[Aim] = []
    seen: dict[str, int] = {}
    for i, a in enumerate(items):
        line = items.lines[i] if i < len(items.lines) else items.line
        if not isinstance(a, dict):
            raise err(line, f"aim {i + 1} must be a mapping")
        aim = _one_aim(a, line, ds, err, p)
        if aim.id in seen:
            raise err(a.lines.get("id", line), f"aim id {aim.id!r} given twice (first on line "
                      f"{seen[aim.id]})")
        seen[aim.id] = a.lines.get("id", line)
        out.append(aim)
    return out


def _condition_names(ds) -> set[str]:
    names = set(S.CONDITION_KEYS)
    for param in ds.parameters.values():
        names |= set(param.conditions or {})
    return names


def _one_aim(a: dict, line: int, ds, err, path: Path) -> Aim:
    def at(key: str) -> int:
        return a.lines.get(key, line)

    unknown = [k for k in a if k not in KEYS]
    if unknown:
        raise err(at(unknown[0]), f"unknown key {unknown[0]!r} in an aim (known: "
                  f"{', '.join(KEYS)})")
    for key in ("id", "text", "variable", "unit"):
        if not isinstance(a.get(key), str) or not a[key].strip():
            raise err(at(key), f"{key!r} missing or not a non-empty string")
    aid, variable, unit = a["id"].strip(), a["variable"].strip(), a["unit"].strip()
    sides = [k for k in ("min", "max") if k in a]
    if len(sides) != 1:
        raise err(line, f"aim {aid}: give exactly one bound, min or max (got "
                  f"{' and '.join(sides) or 'none'})")
    side = sides[0]
    b = a[side]
    if isinstance(b, bool) or not isinstance(b, (int, float)) or not math.isfinite(float(b)):
        raise err(at(side), f"aim {aid}: {side} {b!r} is not a finite number")
    if ("row" in a) == ("parameters" in a):
        raise err(line, f"aim {aid}: name either a specification row (row) or datasheet "
                  f"parameters (parameters)")
    figure = a.get("figure", "value")
    where = _where(a, aid, at, err, ds)
    base = dict(id=aid, text=a["text"].strip(), side=side, bound=float(b), unit=unit,
                variable=variable, where=where, file=path, line=line)
    if "row" in a:
        rid = a["row"]
        row = S.ROW_BY_ID.get(rid) if isinstance(rid, str) else None
        if row is None:
            raise err(at("row"), f"aim {aid}: {rid!r} is not a row of the specification")
        res = next((r for r in ds.results.values() if r.row == rid), None)
        if res is None:
            raise err(at("row"), f"aim {aid}: the block's datasheet {ds.path} measures no "
                      f"{rid} (no orvet.results entry for it)")
        if variable != res.variable:
            raise err(at("variable"), f"aim {aid}: {rid} is read through variable "
                      f"{res.variable!r} of the datasheet's result {res.name!r}, not "
                      f"{variable!r}")
        if figure not in ("value", SHARE_OF_MEAN):
            raise err(at("figure"), f"aim {aid}: figure {figure!r} not known (value, "
                      f"{SHARE_OF_MEAN})")
        if figure == SHARE_OF_MEAN and res.method != "three_sigma":
            raise err(at("figure"), f"aim {aid}: {SHARE_OF_MEAN} needs a spread (method "
                      f"three_sigma); {rid}'s result {res.name!r} is {res.method!r}")
        want = "%" if figure == SHARE_OF_MEAN else row.unit
        if unit != want:
            raise err(at("unit"), f"aim {aid}: unit {unit!r}; {rid} is read in {want!r}")
        sets = a.get("sets", [])
        known = [c.name for c in S.condition_sets(row)]
        if not isinstance(sets, list) or not all(isinstance(x, str) for x in sets):
            raise err(at("sets"), f"aim {aid}: sets must be a list of condition set names")
        bad = [x for x in sets if x not in known]
        if bad:
            raise err(at("sets"), f"aim {aid}: {rid} has no condition set {bad[0]!r} "
                      f"(known: {', '.join(known) or 'none'})")
        return Aim(row=rid, figure=figure, sets=tuple(sets), **base)
    if "figure" in a or "sets" in a:
        k = "figure" if "figure" in a else "sets"
        raise err(at(k), f"aim {aid}: {k} is for a row aim; parameters are chosen by name")
    params = a["parameters"]
    if isinstance(params, str):
        params = [params]
    if not isinstance(params, list) or not params or not all(isinstance(x, str) for x in params):
        raise err(at("parameters"), f"aim {aid}: parameters must be a list of datasheet "
                  f"parameter names")
    for pname in params:
        if pname not in ds.parameters:
            raise err(at("parameters"), f"aim {aid}: {pname!r} is not a parameter of the "
                      f"block's datasheet {ds.path}")
    if variable == FAILED_RUNS:
        if side != "max":
            raise err(at(side), f"aim {aid}: a count of failed runs takes max, not min")
        if unit != COUNT_UNIT:
            raise err(at("unit"), f"aim {aid}: a count of failed runs is in {COUNT_UNIT!r}")
    else:
        for pname in params:
            spec = ds.parameters[pname].spec
            if variable not in spec:
                raise err(at("variable"), f"aim {aid}: parameter {pname} has no result "
                          f"{variable!r} (its results: {', '.join(spec) or 'none'}; or "
                          f"{FAILED_RUNS})")
            got = (spec[variable] or {}).get("unit") if isinstance(spec[variable], dict) else None
            if unit != got:
                raise err(at("unit"), f"aim {aid}: unit {unit!r}; {pname}.{variable} is in "
                          f"{got!r}")
    return Aim(parameters=tuple(params), **base)


def _where(a: dict, aid: str, at, err, ds) -> tuple:
    w = a.get("where")
    if w is None:
        return ()
    if not isinstance(w, dict) or not w:
        raise err(at("where"), f"aim {aid}: where must map a condition to its values")
    names = _condition_names(ds)
    out = []
    for k, vals in w.items():
        ln = w.lines.get(k, at("where")) if hasattr(w, "lines") else at("where")
        if k not in names:
            raise err(ln, f"aim {aid}: {k!r} is not a condition a sample records (known: "
                      f"{', '.join(sorted(names))})")
        vals = vals if isinstance(vals, list) else [vals]
        if not vals or not all(isinstance(v, (str, int, float)) and not isinstance(v, bool)
                               for v in vals):
            raise err(ln, f"aim {aid}: where {k} needs one or more scalar values")
        out.append((k, tuple(float(v) if isinstance(v, int) else v for v in vals)))
    return tuple(out)


# --------------------------------------------------------------------------
# Judging
# --------------------------------------------------------------------------

def judge_aims(aims: list[Aim], j: J.Judgement) -> list[AimVerdict]:
    """Every aim in every view the judgement judged, from its results.  Reads the
    judgement, never changes it: aims stand on no unmet list and fail nothing."""
    by_view = {r.view: r for r in j.results}
    views = [v for v in S.VIEWS if v in by_view
             or (j.built is not None and v in j.built.views)]
    return [judge_aim(a, v, by_view.get(v), j.built) for a in aims for v in views]


def judge_aim(aim: Aim, view: str, results: J.Results | None,
              built: J.Built | None = None) -> AimVerdict:
    """One aim in one view (``results`` None: the view has no results file)."""
    if results is None:
        return AimVerdict(aim, view, NOT_RUN, reason=f"no {view} results file")
    if aim.row is not None:
        return _row_aim(aim, view, results, built)
    if aim.variable == FAILED_RUNS:
        return _count_aim(aim, view, results)
    return _parameter_aim(aim, view, results)


def _at_values(aim: Aim, conditions: dict) -> bool:
    for k, vals in aim.where:
        if k not in conditions or not any(J._same(conditions[k], v) for v in vals):
            return False
    return True


def _value_gaps(aim: Aim, samples: list[J.Sample]) -> list[str]:
    gaps = []
    for k, vals in aim.where:
        for v in vals:
            if not any(J._same(s.conditions.get(k), v) for s in samples):
                gaps.append(f"no sample at {k} = {v:g}" if isinstance(v, float)
                            else f"no sample at {k} = {v}")
    return gaps


def _skipped(results: J.Results) -> dict:
    return ((results.raw or {}).get("form") or {}).get("skipped") or {}


def _share_of_mean(s: J.Sample, row: S.Row) -> J.Sample:
    """A spread sample as a share of its own mean, in % (value in the row's unit, mean
    in SI)."""
    mean = s.extra.get("mean")
    undecided = s.undecided
    value = None
    if s.value is not None and not s.failure:
        if isinstance(mean, (int, float)) and not isinstance(mean, bool) and mean \
                and math.isfinite(mean):
            value = s.value * unit_scale(row.unit) / abs(float(mean)) * 100.0
        elif not undecided:
            undecided = "no mean beside the spread"
    return J.Sample(dict(s.conditions), value, None, s.line, failure=s.failure,
                    undecided=undecided, extra=dict(s.extra))


def _bounds(aim: Aim) -> tuple[float | None, float | None]:
    """(lo, hi) of the aim: its bound on its own side."""
    return (aim.bound, None) if aim.side == "min" else (None, aim.bound)


def _row_aim(aim: Aim, view: str, results: J.Results, built: J.Built | None) -> AimVerdict:
    row = S.ROW_BY_ID[aim.row]
    param = results.by_row().get(row.id)
    if param is None:
        return AimVerdict(aim, view, NOT_RUN, reason=f"the {view} results hold no {row.id}")
    sets = [S.condition_set(row, n) for n in aim.sets]
    samples = [s for s in param.samples
               if (not sets or any(J.matches(n, s.conditions) for cs in sets for n in cs.needs))
               and _at_values(aim, s.conditions)]
    if not samples:
        return AimVerdict(aim, view, NOT_RUN, reason=f"no {row.id} sample at "
                          f"{aim.covers} in the {view} results")
    if aim.figure == SHARE_OF_MEAN:
        samples = [_share_of_mean(s, row) for s in samples]
    # what the aim covers, of the sets the view is built to judge the row over
    declared = built.sets(row.id, view) if built is not None else tuple(aim.sets)
    short = J.short_form(results)
    gaps = []
    for cs in (sets or S.condition_sets(row)):
        if cs.name in declared:
            g = J.covered(cs, samples, short if cs.distinct else None)
            gaps += [f"{cs.name}: no samples at {', '.join(g)}"] if g else []
    gaps += _value_gaps(aim, samples)
    lo, hi = _bounds(aim)
    srow = dataclasses.replace(row, lo=lo, hi=hi, unit=aim.unit)
    return _reduce(aim, view, srow, results, samples, gaps)


def _reduce(aim: Aim, view: str, srow: S.Row, results: J.Results, samples: list[J.Sample],
            gaps: list[str], problems: list[str] = ()) -> AimVerdict:
    """The worst figure of ``samples`` against the aim, by the judge's own code: the
    samples go to orvet.judge.judge_row as a row held to the aim's bound."""
    lo, hi = _bounds(aim)
    param = J.Parameter(f"aim {aim.id}", srow.id, aim.unit, samples, lo=lo, hi=hi)
    view_results = dataclasses.replace(results, parameters={param.name: param})
    v = J.judge_row(srow, view, view_results, J.Built(aim.file))
    problems = list(problems) + [p for p in (J._sample_problem(srow, s) for s in samples) if p]
    w = v.worst[0] if v.worst else None
    out = AimVerdict(aim, view, "met", n=len(samples), failed=list(v.failed))
    if w is not None:
        out.value, out.at = w.value, J.format_conditions(w.conditions)
    failed = [J._failed_text(v.failed)] if v.failed else []
    if w is not None and not w.inside:
        out.status = "missed"
        out.reason = "; ".join([f"{w.value:.6g} {aim.unit} at {out.at} past the aim "
                                f"{aim.limit_text}"] + failed)
    elif v.failed or problems or gaps or w is None:
        out.status = "undecided"
        out.reason = "; ".join(failed + problems + gaps
                               + ([] if w is not None or problems or v.failed
                                  else ["no sample gave a figure"]))
    else:
        out.reason = f"worst of {len(samples)} samples"
    return out


def _runs_of(results: J.Results, pname: str):
    """(state, why): the run record {runs, failed} of one parameter in a results file,
    or None and why it is missing."""
    runs = (results.raw or {}).get("runs")
    if not isinstance(runs, dict):
        return None, f"{results.file} has no runs section: the failed runs of {pname} are unknown"
    st = runs.get(pname)
    if not (isinstance(st, dict) and isinstance(st.get("runs"), int)
            and isinstance(st.get("failed"), list)
            and all(isinstance(f, dict) and isinstance(f.get("conditions"), dict)
                    for f in st["failed"])):
        return None, f"runs.{pname} missing or not {{runs, failed}} in {results.file}"
    return st, ""


def _ran(results: J.Results, pname: str) -> bool:
    """Whether the view ran a parameter: it is neither left out by the view's run nor
    absent from its figures and runs."""
    if pname in _skipped(results):
        return False
    figs = [f for f in results.figures if f.parameter == pname]
    if figs and all(f.not_run for f in figs):
        return False
    runs = (results.raw or {}).get("runs")
    return bool(figs) or (isinstance(runs, dict) and pname in runs)


def _not_run_text(results: J.Results, names: list[str]) -> str:
    sk = _skipped(results)
    return "; ".join(f"{p}: {sk[p]}" if p in sk else f"{p} not in the {results.view} results"
                     for p in names)


def _failed_run_samples(aim: Aim, pname: str, st: dict) -> list[J.Sample]:
    """The failed runs of one parameter as failed samples, named as orvet.run names the
    failed samples of a figure (``<parameter>: <why>``)."""
    return [J.Sample(dict(f["conditions"]), None,
                     failure=f"{pname}: {f.get('failure') or 'failed'}")
            for f in st["failed"] if _at_values(aim, f["conditions"])]


def _parameter_aim(aim: Aim, view: str, results: J.Results) -> AimVerdict:
    ran = [p for p in aim.parameters if _ran(results, p)]
    if not ran:
        return AimVerdict(aim, view, NOT_RUN, reason=_not_run_text(results, list(aim.parameters)))
    samples: list[J.Sample] = []
    problems: list[str] = []
    for pname in ran:
        fig = next((f for f in results.figures
                    if f.parameter == pname and f.result == aim.variable and not f.not_run), None)
        if fig is None:
            problems.append(f"{pname}.{aim.variable} not in the {view} results' figures")
            continue
        st, why = _runs_of(results, pname)
        failed = {}
        if st is None:
            problems.append(why)
        else:
            for s in _failed_run_samples(aim, pname, st):
                failed.setdefault(J.canonical(s.conditions), s)
        scale = unit_scale(fig.unit)
        for s in fig.samples:
            if not _at_values(aim, s.conditions):
                continue
            bad = failed.pop(J.canonical(s.conditions), None)
            if bad is not None:
                samples.append(bad)   # a failed run gives no figure, whatever it wrote
            else:
                samples.append(J.Sample(dict(s.conditions),
                                        None if s.value is None else s.value / scale,
                                        undecided=s.undecided, extra=dict(s.extra)))
        samples += list(failed.values())   # failed runs that wrote no value at all
    if not samples and not problems:
        return AimVerdict(aim, view, NOT_RUN, reason=f"no run of {', '.join(ran)} at "
                          f"{aim.covers} in the {view} results")
    gaps = _value_gaps(aim, samples)
    not_run = [p for p in aim.parameters if p not in ran]
    lo, hi = _bounds(aim)
    srow = S.Row(id=aim.reads, text=aim.text, limit_text=aim.limit_text, kind="binding",
                 title=aim.id, unit=aim.unit, lo=lo, hi=hi)
    out = _reduce(aim, view, srow, results, samples, gaps, problems)
    if not_run:
        out.reason += f" (not run in this view: {_not_run_text(results, not_run)})"
    return out


def _count_aim(aim: Aim, view: str, results: J.Results) -> AimVerdict:
    ran = [p for p in aim.parameters if _ran(results, p)]
    if not ran:
        return AimVerdict(aim, view, NOT_RUN, reason=_not_run_text(results, list(aim.parameters)))
    failed: list[J.Sample] = []
    unknown, total = [], 0
    for pname in ran:
        st, why = _runs_of(results, pname)
        if st is None:
            unknown.append(why)
            continue
        total += st["runs"]
        failed += _failed_run_samples(aim, pname, st)
    count = len(failed)
    out = AimVerdict(aim, view, "met", value=float(count), failed=failed, n=total)
    inside = count <= aim.bound
    # every failed sample named (the count is the figure): not only the first few
    named = J._failed_text(failed, show=len(failed)) if failed else "no failed run"
    out.at = "; ".join(f"{J.format_conditions(s.conditions)} ({s.failure.split(':')[0]})"
                       for s in failed[:3]) + (f" and {count - 3} more" if count > 3 else "") \
        if failed else "-"
    if not inside:
        out.status = "missed"
        out.reason = f"{named} (of {total} runs of {', '.join(ran)})"
    elif unknown:
        out.status = "undecided"
        out.reason = "; ".join(unknown + [named])
    else:
        out.reason = f"{named} in {total} runs of {', '.join(ran)}"
    not_run = [p for p in aim.parameters if p not in ran]
    if not_run:
        out.reason += f" (not run in this view: {_not_run_text(results, not_run)})"
    return out


# --------------------------------------------------------------------------
# Printing
# --------------------------------------------------------------------------

HEADING = "Design aims (the block's own; they gate nothing)"


def format_aims(verdicts: list[AimVerdict], source: str = "") -> str:
    """The aims as `orvet judge` prints them, after the unmet list and apart from it."""
    head = (f"DESIGN AIMS ({len(verdicts)} lines; the block's own"
            + (f", {source}" if source else "")
            + "; they gate nothing: never on the unmet list, never fail CI):")
    if not verdicts:
        return head + "\n(no aims)"
    lines = [("aim", "view", "reads", "worst", "at", "aim", "margin", "verdict")]
    for v in verdicts:
        lines.append((v.aim.id, v.view, v.aim.reads, v.figure_text(), v.at, v.aim.limit_text,
                      v.margin_text(), v.status))
    widths = [max(len(r[i]) for r in lines) for i in range(len(lines[0]) - 1)]
    out = [head] + ["  ".join(c.ljust(w) for c, w in zip(r, widths)) + "  " + r[-1]
                    for r in lines]
    notes = [f"{v.aim.id} [{v.view}]: {v.status}, {v.reason}" for v in verdicts
             if v.status != "met" and v.reason]
    return "\n".join(out + notes)


def table_rows(verdicts: list[AimVerdict], scrub=lambda s: s) -> list[dict]:
    """The aims as rows of the generated datasheet's table."""
    return [{"id": v.aim.id, "text": v.aim.text, "view": v.view, "reads": v.aim.reads,
             "covers": v.aim.covers, "worst": v.figure_text(), "at": scrub(v.at),
             "aim": v.aim.limit_text, "margin": v.margin_text(), "verdict": v.status,
             "reason": scrub(v.reason)} for v in verdicts]


__all__ = ["Aim", "AimVerdict", "AimsError", "HEADING", "block_aims", "format_aims",
           "judge_aim", "judge_aims", "load_aims", "table_rows"]
