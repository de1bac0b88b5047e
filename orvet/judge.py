"""The one judge: every figure against its datasheet limit, and the one unmet list.

Inputs:

* results JSON files, one per view (schematic, extracted), written by the
  runner; ``load_results`` validates them and names file and line on any
  fault, and refuses a file whose run failed or whose inputs changed since;
* the block's ``built.yaml``: the one committed place that says which items
  are built and which condition sets each row has been built to be judged over;
* the block's ``met_rows.yaml``: rows met once; a recorded row that is now
  missed or undecided fails the judge.

Two verdicts are made from one results file.  Every limit of the CACE
datasheet (its ``spec`` entries) is held against the raw values as CACE 2.13.0
holds it (``figure_verdicts``), and when CACE ran, its own verdict from its
summary is printed beside Orvet's: a disagreement is a judge failure.  Then
each specification row the datasheet measures is judged with the limit its
datasheet gives: ``met``, ``missed``, ``undecided``, ``not built`` (binding
rows) and ``measured`` (stretch rows, which gate nothing).  A row is reduced to
its worst sample against each side of its limit (greatest against an upper
limit, least against a lower one, both for a band); any sample past a limit
makes the row missed, else any NaN/None value, missing curve, or a declared
condition not covered makes it undecided.  Only a complete, finite,
inside-the-limit set is met.  A datasheet run outside any block is judged on its
own limits only.
"""

from __future__ import annotations

import json
import json.decoder
import json.scanner
import math
import os
import statistics
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from . import spec as S
from .provenance import changed_inputs
from .stats import box_tc, line_regulation

REPO = Path(__file__).resolve().parents[1]

FORMAT = "orvet-results-3"
REQUIRED_TOP = ("format", "status", "cell", "view", "path", "command", "commit", "date",
                "inputs", "figures", "parameters")
TC_TOLERANCE_REL = 0.01   # reported TC vs box_tc of its own curve
TC_TOLERANCE_ABS = 1e-3   # ppm/C
LINEREG_TOLERANCE_REL = 0.01   # reported line regulation vs its own VDD curve
LINEREG_TOLERANCE_ABS = 1e-4   # mV/V


class ResultsError(ValueError):
    """A results file is missing, garbled or breaks the schema (message names it)."""


class DeclarationError(ValueError):
    """built.yaml or met_rows.yaml is missing, garbled or inconsistent."""


class JudgeFailure(RuntimeError):
    """A recorded row regressed, or a row met at schematic misses when extracted."""

    def __init__(self, failures: list[str]):
        super().__init__("\n".join(failures))
        self.failures = failures


# --------------------------------------------------------------------------
# JSON with line numbers
# --------------------------------------------------------------------------

class _DuplicateKey(Exception):
    pass


def _json_with_lines(text: str) -> tuple[Any, dict[int, int]]:
    """json.loads that also returns {id(container): line} for every object and
    array, so schema errors can name a line.  The pure-Python scanner is used
    because the C scanner does not call back per container."""
    lines: dict[int, int] = {}

    def line_at(s: str, pos: int) -> int:
        return s.count("\n", 0, pos) + 1

    def no_duplicates(pairs):
        keys = [k for k, _ in pairs]
        dup = next((k for k in keys if keys.count(k) > 1), None)
        if dup is not None:
            raise _DuplicateKey(dup)
        return dict(pairs)

    def parse_object(s_and_end, strict, scan_once, object_hook, object_pairs_hook, *rest):
        try:
            obj, end = json.decoder.JSONObject(s_and_end, strict, scan_once, object_hook,
                                               no_duplicates, *rest)
        except _DuplicateKey as e:
            ln = line_at(s_and_end[0], s_and_end[1] - 1)
            raise json.JSONDecodeError(f"key {e.args[0]!r} given twice in the object "
                                       f"starting on line {ln}", s_and_end[0],
                                       s_and_end[1] - 1) from None
        lines[id(obj)] = line_at(s_and_end[0], s_and_end[1] - 1)
        return obj, end

    def parse_array(s_and_end, scan_once):
        arr, end = json.decoder.JSONArray(s_and_end, scan_once)
        lines[id(arr)] = line_at(s_and_end[0], s_and_end[1] - 1)
        return arr, end

    dec = json.JSONDecoder()
    dec.parse_object = parse_object
    dec.parse_array = parse_array
    dec.scan_once = json.scanner.py_make_scanner(dec)
    return dec.decode(text), lines


# --------------------------------------------------------------------------
# Results files
# --------------------------------------------------------------------------

@dataclass
class Sample:
    conditions: dict[str, Any]
    value: float | None              # None when the file holds null/NaN/inf
    curve: list[tuple[float, float]] | None = None  # vref_vs_temp
    line: int = 0
    failure: str | None = None       # a failed sample: counts as past the limit, never a figure
    undecided: str | None = None     # a sample that may not be held against the limit
    vdd_curve: list[tuple[float, float]] | None = None  # vref_vs_vdd (line regulation)
    extra: dict = field(default_factory=dict)   # mean, sigma, n (a spread), trace

    @property
    def finite(self) -> bool:
        return self.value is not None


@dataclass
class Parameter:
    """One figure the datasheet's Orvet section maps to a specification row."""

    name: str
    row: str
    unit: str
    samples: list[Sample]
    line: int = 0
    lo: float | None = None          # limits from the datasheet, in ``unit``
    hi: float | None = None
    limit_source: str = ""           # datasheet file:line(s) the limits come from


@dataclass
class LimitEntry:
    entry: str           # minimum | typical | maximum
    value: Any           # as written in the datasheet
    si: float | None
    unit: str | None
    fail: bool
    calculation: str
    limit: str           # above | below | exact
    line: int


@dataclass
class Figure:
    """One named result of one datasheet parameter with its limits (CACE's view)."""

    parameter: str
    result: str | None
    tool: str
    unit: str | None
    limits: list[LimitEntry]
    samples: list[Sample]
    not_run: str = ""
    line: int = 0


@dataclass
class Results:
    file: Path
    block: str | None
    view: str
    path: str          # "cace" | "ngspice"
    command: str
    commit: str
    date: str
    parameters: dict[str, Parameter]
    raw: dict = field(repr=False, default_factory=dict)
    cell: str = ""
    block_dir: str | None = None
    datasheet: str = ""
    figures: list[Figure] = field(default_factory=list)
    cace_summary: list[dict] | None = None

    def by_row(self) -> dict[str, Parameter]:
        return {p.row: p for p in self.parameters.values()}

    @property
    def run(self) -> str:
        return f"{self.path}: `{self.command}` at {self.commit[:12]}"


def _num_or_none(x: Any) -> tuple[bool, float | None]:
    """(is_number_like, finite value or None). null, NaN and inf give None."""
    if x is None:
        return True, None
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        return False, None
    v = float(x)
    return True, (v if math.isfinite(v) else None)


def validate_results(data: Any, source: str | os.PathLike, lines: dict[int, int] | None = None,
                     check_inputs: bool = True) -> Results:
    """Check a parsed results document against the schema; return Results.

    Raises ResultsError whose message starts with ``<file>:<line>:``.  A file whose
    run did not end ("status" other than "ok") or whose recorded inputs changed since
    (``check_inputs``) is refused.
    """
    lines = lines or {}
    src = str(source)

    def err(node: Any, where: str, msg: str) -> ResultsError:
        ln = lines.get(id(node))
        loc = f"{src}:{ln}" if ln else src
        return ResultsError(f"{loc}: {where}: {msg}")

    if not isinstance(data, dict):
        raise err(data, "top level", "must be a JSON object")
    if data.get("status") not in (None, "ok"):
        raise err(data, "status", f"the run that wrote this file did not finish "
                  f"({data.get('status')}): {data.get('error', 'no error recorded')}")
    for k in REQUIRED_TOP:
        if k not in data:
            raise err(data, "top level", f"section {k!r} missing")
    if data["format"] != FORMAT:
        raise err(data, "format", f"{data['format']!r}; this judge reads {FORMAT!r}")
    for k in ("cell", "view", "path", "command", "commit", "date"):
        if not isinstance(data[k], str) or not data[k].strip():
            raise err(data, k, f"must be a non-empty string, got {data[k]!r}")
    for k in ("block", "block_dir"):
        if data.get(k) is not None and (not isinstance(data[k], str) or not data[k].strip()):
            raise err(data, k, f"must be a non-empty string or null, got {data[k]!r}")
    if data["view"] not in S.VIEWS:
        raise err(data, "view", f"{data['view']!r} is not one of {S.VIEWS}")
    if data["path"] not in S.PATHS:
        raise err(data, "path", f"{data['path']!r} is not one of {S.PATHS}")
    inputs = data["inputs"]
    if not isinstance(inputs, list) or not inputs or not all(
            isinstance(i, dict) and isinstance(i.get("path"), str)
            and isinstance(i.get("sha256"), str) for i in inputs):
        raise err(data, "inputs", "must be a non-empty list of {path, sha256}")
    if check_inputs:
        stale = changed_inputs(inputs, Path(src).resolve().parent)
        if stale:
            raise err(inputs, "inputs", "stale results, run again: " + "; ".join(stale))
    figures = [_figure(f, i, err) for i, f in enumerate(_need_list(data, "figures", err))]
    summary = data.get("cace_summary")
    if summary is not None:
        if not isinstance(summary, list) or not all(
                isinstance(r, dict) and isinstance(r.get("status"), str) and r.get("parameter")
                for r in summary):
            raise err(data, "cace_summary", "must be a list of {parameter, result, status}")
    if data["path"] == "cace" and summary is None:
        raise err(data, "cace_summary", "CACE ran but its own verdict is not recorded")
    params = data["parameters"]
    if not isinstance(params, dict):
        raise err(data, "parameters", "must be an object")
    out: dict[str, Parameter] = {}
    rows_seen: dict[str, str] = {}
    for name, p in params.items():
        where = f"parameters.{name}"
        if not isinstance(p, dict):
            raise err(params, where, "must be an object")
        for k in ("row", "unit", "samples", "limits"):
            if k not in p:
                raise err(p, where, f"{k!r} missing")
        row = S.ROW_BY_ID.get(p["row"]) if isinstance(p["row"], str) else None
        if row is None:
            raise err(p, f"{where}.row", f"{p['row']!r} is not a row of the specification")
        if p["row"] in rows_seen:
            raise err(p, f"{where}.row", f"{p['row']} already given by parameter "
                      f"{rows_seen[p['row']]!r}")
        rows_seen[p["row"]] = name
        if p["unit"] != row.unit:
            raise err(p, f"{where}.unit", f"{p['unit']!r}, but {row.id} is printed in "
                      f"{row.unit!r}")
        lim = p["limits"]
        if not isinstance(lim, dict) or not all(k in lim for k in ("lo", "hi", "entries")):
            raise err(p, f"{where}.limits", "must be an object with lo, hi and entries")
        bounds = []
        for k in ("lo", "hi"):
            ok, v = _num_or_none(lim[k])
            if not ok or (lim[k] is not None and v is None):
                raise err(lim, f"{where}.limits.{k}", f"{lim[k]!r} is not a number or null")
            bounds.append(v)
        limit_src = "; ".join(f"{data.get('datasheet') or 'datasheet'}:{e.get('line')} "
                              f"({e.get('entry')})" for e in lim["entries"] if isinstance(e, dict))
        samples = _samples(p, where, err)
        out[name] = Parameter(name, p["row"], p["unit"], samples, lines.get(id(p), 0),
                              bounds[0], bounds[1], limit_src)
    return Results(Path(src), data.get("block"), data["view"], data["path"], data["command"],
                   data["commit"], data["date"], out, raw=data, cell=data["cell"],
                   block_dir=data.get("block_dir"), datasheet=str(data.get("datasheet") or ""),
                   figures=figures, cace_summary=summary)


def _need_list(data: dict, key: str, err) -> list:
    if not isinstance(data[key], list):
        raise err(data, key, "must be a list")
    return data[key]


def _samples(p: dict, where: str, err) -> list[Sample]:
    if not isinstance(p["samples"], list):
        raise err(p, f"{where}.samples", "must be a list")
    samples = []
    for i, s in enumerate(p["samples"]):
        sw = f"{where}.samples[{i}]"
        if not isinstance(s, dict):
            raise err(p["samples"], sw, "must be an object")
        if "conditions" not in s or "value" not in s:
            raise err(s, sw, "needs 'conditions' and 'value'")
        cond = s["conditions"]
        if not isinstance(cond, dict):
            raise err(s, f"{sw}.conditions", "must be an object")
        for ck, cv in cond.items():
            if not isinstance(cv, (str, int, float)) or isinstance(cv, bool):
                raise err(cond, f"{sw}.conditions.{ck}", f"{cv!r} is not a scalar")
        ok, val = _num_or_none(s["value"])
        if not ok:
            raise err(s, f"{sw}.value", f"{s['value']!r} is not a number or null")
        curves = {}
        for key in ("vref_vs_temp", "vref_vs_vdd"):
            if key not in s:
                continue
            c = s[key]
            if not isinstance(c, list):
                raise err(s, f"{sw}.{key}", "must be a list of [x, V] pairs")
            curve = []
            for j, pt in enumerate(c):
                if not (isinstance(pt, list) and len(pt) == 2):
                    raise err(c, f"{sw}.{key}[{j}]", f"{pt!r} is not an [x, V] pair")
                okt, t = _num_or_none(pt[0])
                okv, v = _num_or_none(pt[1])
                if not (okt and okv):
                    raise err(c, f"{sw}.{key}[{j}]", f"{pt!r} is not numeric")
                curve.append((t, v))   # None kept: the checks refuse it later
            curves[key] = curve
        for key in ("failure", "undecided", "trace"):
            if key in s and (not isinstance(s[key], str) or not s[key].strip()):
                raise err(s, f"{sw}.{key}", f"must be a non-empty string, got {s[key]!r}")
        if s.get("failure") and val is not None:
            raise err(s, f"{sw}.failure", "a failed sample carries no value")
        extra = {k: s[k] for k in ("mean", "sigma", "n", "trace") if k in s}
        samples.append(Sample(dict(cond), val, curves.get("vref_vs_temp"), 0,
                              failure=s.get("failure"), undecided=s.get("undecided"),
                              vdd_curve=curves.get("vref_vs_vdd"), extra=extra))
    return samples


def _figure(f: Any, i: int, err) -> Figure:
    where = f"figures[{i}]"
    if not isinstance(f, dict) or not isinstance(f.get("parameter"), str) \
            or not isinstance(f.get("tool"), str):
        raise err(f, where, "must be an object with parameter and tool")
    if f.get("not_run"):
        return Figure(f["parameter"], f.get("result"), f["tool"], None, [], [],
                      not_run=str(f["not_run"]), line=int(f.get("line") or 0))
    if not isinstance(f.get("result"), str) or "limits" not in f or "samples" not in f:
        raise err(f, where, "needs result, limits and samples")
    limits = []
    for j, e in enumerate(f["limits"] if isinstance(f["limits"], list) else [None]):
        if not isinstance(e, dict) or e.get("entry") not in ("minimum", "typical", "maximum") \
                or e.get("limit") not in ("above", "below", "exact") \
                or e.get("calculation") not in ("minimum", "maximum", "median", "average") \
                or not isinstance(e.get("fail"), bool):
            raise err(f, f"{where}.limits[{j}]", "needs entry, fail, calculation and limit")
        ok, si = _num_or_none(e.get("si"))
        if not ok or (e.get("value") != "any" and si is None):
            raise err(e, f"{where}.limits[{j}].si", f"{e.get('si')!r} is not a number")
        limits.append(LimitEntry(e["entry"], e.get("value"), si, e.get("unit"), e["fail"],
                                 e["calculation"], e["limit"], int(e.get("line") or 0)))
    return Figure(f["parameter"], f["result"], f["tool"], f.get("unit"), limits,
                  _samples(f, where, err), line=int(f.get("line") or 0))


def load_results(path: str | os.PathLike, check_inputs: bool = True) -> Results:
    """Read and validate one results JSON file (errors name the file and line)."""
    p = Path(path)
    try:
        text = p.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ResultsError(f"{p}: results file missing") from None
    except (OSError, UnicodeDecodeError) as e:
        raise ResultsError(f"{p}: cannot read results file: {e}") from e
    try:
        data, lines = _json_with_lines(text)
    except json.JSONDecodeError as e:
        raise ResultsError(f"{p}:{e.lineno}: not valid JSON: {e.msg} (column {e.colno})") from e
    return validate_results(data, p, lines, check_inputs=check_inputs)


def load_all(paths: list[str | os.PathLike], check_inputs: bool = True) -> list[Results]:
    """Load several results files; one per view, all of one cell and block."""
    res = [load_results(p, check_inputs) for p in paths]
    seen: dict[str, Path] = {}
    for r in res:
        if r.view in seen:
            raise ResultsError(f"{r.file}: second results file for view {r.view!r} "
                               f"(first: {seen[r.view]})")
        seen[r.view] = r.file
    cells = {(r.block, r.cell) for r in res}
    if len(cells) > 1:
        raise ResultsError(f"{res[-1].file}: results mix blocks/cells {sorted(map(str, cells))}")
    return res


# --------------------------------------------------------------------------
# YAML declarations (built.yaml, met_rows.yaml)
# --------------------------------------------------------------------------

def _default_block():
    from .block import BlockError, load_block
    try:
        return load_block()
    except BlockError as e:
        raise DeclarationError(str(e)) from None


def _yaml_with_lines(path: Path) -> tuple[Any, Any]:
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DeclarationError(f"{path}: file missing") from None
    try:
        node = yaml.compose(text, Loader=yaml.SafeLoader)
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        ln = f":{mark.line + 1}" if mark else ""
        raise DeclarationError(f"{path}{ln}: not valid YAML: {e}") from e
    return data, node


def _yline(node: Any, *keys: Any) -> int:
    """Line (1-based) of the YAML node reached by keys; the deepest found."""
    line = node.start_mark.line + 1 if node is not None else 0
    for k in keys:
        nxt = None
        if isinstance(node, yaml.MappingNode):
            for kn, vn in node.value:
                if kn.value == str(k):
                    nxt = vn
                    break
        elif isinstance(node, yaml.SequenceNode) and isinstance(k, int) and k < len(node.value):
            nxt = node.value[k]
        if nxt is None:
            break
        node = nxt
        line = node.start_mark.line + 1
    return line


@dataclass
class Built:
    """What is built: items by id (with evidence), condition sets per row,
    views that must have results, and where each view's results file lives."""

    file: Path
    views: tuple[str, ...] = ()
    results: dict[str, str] = field(default_factory=dict)
    items: dict[str, str] = field(default_factory=dict)
    # row -> view -> condition sets the row is built to be judged over in that view
    rows: dict[str, dict[str, tuple[str, ...]]] = field(default_factory=dict)
    notes: dict[str, str] = field(default_factory=dict)

    def sets(self, row_id: str, view: str = "schematic") -> tuple[str, ...]:
        return self.rows.get(row_id, {}).get(view, ())

    def item_built(self, item_id: str) -> bool:
        return item_id in self.items


def validate_built(data: Any, file: Path, node: Any = None) -> Built:
    def err(msg: str, *keys: Any) -> DeclarationError:
        ln = _yline(node, *keys) if node is not None else 0
        return DeclarationError(f"{file}{':' + str(ln) if ln else ''}: {msg}")

    if not isinstance(data, dict):
        raise err("must be a mapping")
    unknown = set(data) - {"views", "results", "items", "rows", "notes"}
    if unknown:
        raise err(f"unknown keys {sorted(unknown)}", sorted(unknown)[0])
    views = data.get("views") or []
    if not isinstance(views, list) or any(v not in S.VIEWS for v in views):
        raise err(f"views must be a list drawn from {S.VIEWS}", "views")
    results = data.get("results") or {}
    if not isinstance(results, dict) or any(k not in S.VIEWS or not isinstance(v, str)
                                            for k, v in results.items()):
        raise err("results must map a view to a file path", "results")
    items = data.get("items") or {}
    if not isinstance(items, dict):
        raise err("items must map an item id to its evidence", "items")
    for iid, ev in items.items():
        if iid not in S.ITEM_BY_ID:
            raise err(f"items: {iid!r} is not an item of the specification", "items", iid)
        if not isinstance(ev, str) or not ev.strip():
            raise err(f"items: {iid} needs a one-line evidence string", "items", iid)
    rows = data.get("rows") or {}
    if not isinstance(rows, dict):
        raise err("rows must map a row id to a list of condition sets", "rows")
    out_rows: dict[str, dict[str, tuple[str, ...]]] = {}
    for rid, decl in rows.items():
        row = S.ROW_BY_ID.get(rid)
        if row is None:
            raise err(f"rows: {rid!r} is not a row of the specification", "rows", rid)
        # one list for every view, or a list per view
        if isinstance(decl, list):
            per_view = {v: decl for v in S.VIEWS}
        elif isinstance(decl, dict) and decl and set(decl) <= set(S.VIEWS):
            per_view = dict(decl)
        else:
            raise err(f"rows: {rid} needs a list of condition set names, or one per view "
                      f"({', '.join(S.VIEWS)})", "rows", rid)
        known = {c.name: c for c in S.condition_sets(row)}
        out_rows[rid] = {}
        for view, sets in per_view.items():
            keys = ("rows", rid) if isinstance(decl, list) else ("rows", rid, view)
            if not isinstance(sets, list):
                raise err(f"rows: {rid} needs a list of condition set names", *keys)
            if not row.binding and sets not in ([], ["measured"]):
                raise err(f"rows: stretch row {rid} takes [measured] or []", *keys)
            for n in sets:
                if row.binding and n not in known:
                    raise err(f"rows: {rid} has no condition set {n!r} (known: {sorted(known)})",
                              *keys)
                cs = known.get(n)
                for dep in (cs.depends_on if cs else ()):
                    if dep not in items:
                        raise err(f"rows: {rid} set {n!r} needs {dep} built first", *keys)
            out_rows[rid][view] = tuple(sets)
    notes = data.get("notes") or {}
    if not isinstance(notes, dict) or any(
            (k not in S.ITEM_BY_ID and k not in S.ROW_BY_ID) or not isinstance(v, str)
            for k, v in notes.items()):
        raise err("notes must map a specification id to a one-line string", "notes")
    return Built(file, tuple(views), dict(results), dict(items), out_rows, dict(notes))


def load_built(path: str | os.PathLike | None = None) -> Built:
    p = Path(path) if path is not None else _default_block().built
    data, node = _yaml_with_lines(p)
    return validate_built(data, p, node)


@dataclass
class MetEntry:
    row: str
    view: str
    sets: tuple[str, ...]
    conditions: list[dict[str, Any]]
    value: str = ""
    commit: str = ""

    def as_yaml(self) -> dict:
        return {"row": self.row, "view": self.view, "sets": list(self.sets),
                "conditions": [dict(c) for c in self.conditions],
                "value": self.value, "commit": self.commit}


def load_met(path: str | os.PathLike | None = None) -> list[MetEntry]:
    p = Path(path) if path is not None else _default_block().met
    data, node = _yaml_with_lines(p)

    def err(msg: str, *keys: Any) -> DeclarationError:
        return DeclarationError(f"{p}:{_yline(node, *keys)}: {msg}")

    if not isinstance(data, dict) or not isinstance(data.get("met"), list):
        raise err("must be a mapping with a 'met' list")
    out = []
    seen = set()
    for i, e in enumerate(data["met"]):
        if not isinstance(e, dict):
            raise err("each entry must be a mapping", "met", i)
        rid, view = e.get("row"), e.get("view")
        row = S.ROW_BY_ID.get(rid)
        if row is None or not row.binding:
            raise err(f"{rid!r} is not a binding row", "met", i)
        if view not in S.VIEWS:
            raise err(f"view {view!r} not one of {S.VIEWS}", "met", i)
        if (rid, view) in seen:
            raise err(f"{rid} [{view}] recorded twice", "met", i)
        seen.add((rid, view))
        sets = e.get("sets")
        known = {c.name for c in S.condition_sets(row)}
        if not isinstance(sets, list) or not sets or any(s not in known for s in sets):
            raise err(f"{rid}: sets must be a non-empty list drawn from {sorted(known)}",
                      "met", i)
        conds = e.get("conditions")
        if not isinstance(conds, list) or not conds or not all(isinstance(c, dict)
                                                               for c in conds):
            raise err(f"{rid}: conditions must be a non-empty list of mappings", "met", i)
        out.append(MetEntry(rid, view, tuple(sets), [dict(c) for c in conds],
                            str(e.get("value", "")), str(e.get("commit", ""))))
    return out


MET_HEADER = """\
# Rows of the specification met once, per view and condition set.
# The judge fails (CI fails) when a row listed here is missed or undecided at any
# condition listed, or is no longer judged over every set and condition listed.
# A miss at a condition judged since (a corner set or the Monte Carlo set added
# later) stands on the unmet list with the row's figure.  Entries are added by
# `orvet judge --record` from a run where the row was met; CI never records.
"""


def write_met(path: str | os.PathLike, entries: list[MetEntry]) -> None:
    p = Path(path)
    body = yaml.safe_dump({"met": [e.as_yaml() for e in entries]}, sort_keys=False,
                          default_flow_style=None, width=100)
    p.write_text(MET_HEADER + body, encoding="utf-8")


# --------------------------------------------------------------------------
# Conditions
# --------------------------------------------------------------------------

def full_conditions(c: dict[str, Any]) -> dict[str, Any]:
    """A sample's conditions as the run recorded them: a key it leaves out is not
    assumed to take any default."""
    return dict(c)


def _same(a: Any, b: Any) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) \
            and not isinstance(a, bool) and not isinstance(b, bool):
        return abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(a)), abs(float(b)))
    return a == b


def matches(need: S.Need, conditions: dict[str, Any]) -> bool:
    full = full_conditions(conditions)
    for k, v in need.match:
        if k not in full:
            return False
        if v != S.ANY and not _same(full[k], v):
            return False
    return True


def canonical(conditions: dict[str, Any]) -> tuple:
    return tuple(sorted((k, float(v) if isinstance(v, int) else v)
                        for k, v in full_conditions(conditions).items()))


def format_conditions(c: dict[str, Any]) -> str:
    """Short text for a condition set, e.g. 'mos_tt 27 C VDD 1.2 V'."""
    parts = []
    for k in S.CONDITION_KEYS:
        if k not in c:
            continue
        v = c[k]
        if k in ("corner", "hbt", "res", "cap"):
            parts.append(str(v))
        elif k == "temperature":
            parts.append(f"{v:g} C" if isinstance(v, (int, float)) else f"{v} C")
        elif k == "vdd":
            parts.append(f"VDD {v} V")
        elif k == "frequency":
            parts.append(f"{v} Hz")
        else:
            parts.append(f"{k}={v}")
    return " ".join(parts) or "(no conditions)"


def covered(cs: S.ConditionSet, samples: list[Sample], short: int | None = None) -> list[str]:
    """What of a condition set the samples leave out (empty: fully covered).

    A set with ``distinct`` (the Monte Carlo set) needs that many distinct values of
    its key at each of its needs; ``short`` (a run's declared Monte Carlo short form)
    asks for that many instead, and the unmet list says so (see judge)."""
    gaps = []
    for need in cs.needs:
        if not any(matches(need, s.conditions) for s in samples):
            gaps.append(need.label)
    if cs.distinct:
        key, count = cs.distinct
        count = short if short is not None else count
        for need in cs.needs or (S.Need(()),):
            vals = {s.conditions[key] for s in samples
                    if key in s.conditions and matches(need, s.conditions)}
            if len(vals) < count:
                at = f" at {need.label}" if need.match else ""
                gaps.append(f"{count} distinct {key}{at} (have {len(vals)})")
    return gaps


def short_form(results: Results | None) -> int | None:
    """The Monte Carlo seeds a run ran when it ran fewer than the datasheet lists (CI's
    short form), else None."""
    if results is None:
        return None
    mc = ((results.raw or {}).get("form") or {}).get("monte_carlo") or {}
    seeds = {int(v.get("seeds")) for v in mc.values() if isinstance(v, dict) and v.get("seeds")}
    return min(seeds) if seeds else None


# --------------------------------------------------------------------------
# Judging
# --------------------------------------------------------------------------

@dataclass
class Worst:
    side: str                  # "max" | "min"
    value: float
    conditions: dict[str, Any]
    limit: float | None
    inside: bool


@dataclass
class RowVerdict:
    row: S.Row
    view: str
    status: str                # met | missed | undecided | not built | measured
    reason: str = ""
    worst: list[Worst] = field(default_factory=list)
    sets_judged: tuple[str, ...] = ()
    sets_missing: tuple[str, ...] = ()
    samples: list[Sample] = field(default_factory=list)
    results: Results | None = None
    figure_inside: bool | None = None   # the figure against the limit, even if not built
    failed: list[Sample] = field(default_factory=list)   # failed samples (misses, no figure)

    @property
    def met(self) -> bool:
        return self.status == "met"

    def figure_text(self) -> str:
        if not self.worst:
            return "-"
        if len({w.value for w in self.worst}) == 1:
            return f"{self.worst[0].value:.6g} {self.row.unit}"
        return " / ".join(f"{w.side} {w.value:.6g}" for w in self.worst) + f" {self.row.unit}"

    def worst_at(self) -> str:
        places = [format_conditions(w.conditions) for w in self.worst]
        if len(set(places)) <= 1:
            return places[0] if places else "-"
        return "; ".join(f"{w.side}: {p}" for w, p in zip(self.worst, places))


@dataclass
class Shift:
    row: S.Row
    side: str
    schematic: float
    extracted: float
    max_abs_per_condition: float | None   # over conditions present in both views

    @property
    def shift(self) -> float:
        return self.extracted - self.schematic


@dataclass
class UnmetItem:
    id: str
    text: str

    def __str__(self) -> str:
        return self.text


@dataclass
class Judgement:
    verdicts: list[RowVerdict]
    shifts: list[Shift]
    unmet: list[UnmetItem]
    failures: list[str]
    results: list[Results]
    built: Built | None
    met_record: list[MetEntry]
    figures: list[FigureVerdict] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.failures

    def verdict(self, row_id: str, view: str = "schematic") -> RowVerdict:
        for v in self.verdicts:
            if v.row.id == row_id and v.view == view:
                return v
        raise KeyError((row_id, view))


def _sample_problem(row: S.Row, s: Sample) -> str | None:
    """Why a sample cannot be held against the limit, or None (a failed sample is not
    judged here: it is a miss, see judge_row)."""
    if s.failure:
        return None
    if s.undecided:
        return f"sample at {format_conditions(s.conditions)} undecided: {s.undecided}"
    if s.value is None:
        return f"value at {format_conditions(s.conditions)} is NaN/null"
    if row.vdd_range is not None:
        if s.vdd_curve is None:
            return f"no vref_vs_vdd curve at {format_conditions(s.conditions)}"
        try:
            lr = line_regulation([d for d, _ in s.vdd_curve], [v for _, v in s.vdd_curve],
                                 vdd_min=row.vdd_range[0], vdd_max=row.vdd_range[1])
        except (ValueError, TypeError) as e:
            return f"VDD curve at {format_conditions(s.conditions)}: {e}"
        if abs(lr - s.value) > LINEREG_TOLERANCE_REL * abs(lr) + LINEREG_TOLERANCE_ABS:
            return (f"reported line regulation {s.value:.6g} at {format_conditions(s.conditions)} "
                    f"disagrees with {lr:.6g} from its own VDD curve")
        s.extra["from_curve"] = lr
    if row.sweep_points and s.conditions.get("corner") != S.MONTE_CARLO_CORNER:
        n = len(s.curve or [])
        if n < row.sweep_points:
            return (f"sweep at {format_conditions(s.conditions)} has {n} temperatures, "
                    f"fewer than {row.sweep_points}")
    if row.temperature_range is not None:
        if s.curve is None:
            return f"no vref_vs_temp curve at {format_conditions(s.conditions)}"
        try:
            tc = box_tc([t for t, _ in s.curve], [v for _, v in s.curve],
                        t_range=row.temperature_range)
        except ValueError as e:
            return f"curve at {format_conditions(s.conditions)}: {e}"
        if abs(tc - s.value) > TC_TOLERANCE_REL * abs(tc) + TC_TOLERANCE_ABS:
            return (f"reported TC {s.value:.6g} at {format_conditions(s.conditions)} "
                    f"disagrees with the box-method TC {tc:.6g} of its own curve")
        s.extra["from_curve"] = tc
    return None


def _held(s: Sample, side: str) -> float:
    """The value a sample is held against one side of a limit: the reported figure, or
    the one recomputed from its own curve where that is worse (the two agree within the
    check's tolerance, and a figure whose curve is past the limit is not met)."""
    fc = s.extra.get("from_curve")
    if fc is None:
        return s.value
    return max(s.value, fc) if side == "max" else min(s.value, fc)


def judge_row(row: S.Row, view: str, results: Results | None, built: Built) -> RowVerdict:
    """Verdict of one row in one view."""
    declared = built.sets(row.id, view)
    # a view may judge a row over other sets than its own (the extracted view's R6 over
    # the MOS extremes); only an own set that depends on items not built (R1 after trim)
    # keeps the row not built
    own_built = (row.own is None) or ("own" in declared) or (
        bool([d for d in declared if d != "measured"])
        and all(built.item_built(x) for x in row.own.depends_on))
    param = results.by_row().get(row.id) if results is not None else None
    v = RowVerdict(row, view, "not built", results=results)
    v.sets_missing = tuple(c.name for c in S.condition_sets(row) if c.name not in declared)
    pending = (f"; {row.own.label} not built"
               if row.own is not None and row.own.depends_on and not own_built else "")
    if results is None:
        if view in built.views and declared:
            v.status, v.reason = "undecided", f"no {view} results file"
        else:
            v.reason = (f"{view} view not built" if declared else "bench not built") + pending
        return v
    if param is None:
        if declared:
            v.status, v.reason = "undecided", f"results {results.file} lack {row.id}"
        else:
            v.reason = "bench not built" + pending
        return v
    v.samples = param.samples
    if not param.samples:
        v.status, v.reason = ("undecided", f"{row.id} has no samples in {results.file}")
        if not declared and row.binding:
            v.status = "not built"
        return v
    problems = [p for p in (_sample_problem(row, s) for s in param.samples) if p]
    failed = [s for s in param.samples if s.failure]
    good = [s for s in param.samples if not s.failure and _sample_problem(row, s) is None]
    sides = row.sides or ("max",)
    worst: list[Worst] = []
    for side in sides:
        if not good:
            break
        pick = max if side == "max" else min
        s = pick(good, key=lambda x: _held(x, side))  # first of ties kept by max/min
        value = _held(s, side)
        # the limit is the datasheet's (the one CACE holds too), in the row's unit
        limit = param.hi if side == "max" else param.lo
        inside = limit is None or (value <= limit if side == "max" else value >= limit)
        worst.append(Worst(side, value, s.conditions, limit, inside))
    v.worst = worst
    outside = [w for w in worst if not w.inside]
    if row.binding and own_built:
        for side in row.sides:
            if (param.hi if side == "max" else param.lo) is None:
                problems.append(f"the datasheet gives {row.id} no "
                                f"{'upper' if side == 'max' else 'lower'} limit "
                                f"(specification: {row.limit_text})")
    gaps = []
    short = short_form(results)
    for name in declared:
        if name == "measured":
            continue
        cs = S.condition_set(row, name)
        g = covered(cs, param.samples, short if cs.distinct else None)
        if g:
            gaps.append(f"{name}: no samples at {', '.join(g)}")
    v.sets_judged = tuple(n for n in declared if n != "measured")
    v.failed = failed
    if outside or failed:
        v.figure_inside = False
    elif problems or not good:
        v.figure_inside = None
    else:
        v.figure_inside = True

    if not row.binding:
        if problems or failed or not good:
            v.status = "undecided"
            v.reason = "; ".join(problems + ([_failed_text(failed)] if failed else []))
        else:
            v.status, v.reason = "measured", "stretch: gates nothing"
        return v
    if not own_built:
        v.status = "not built"
        v.reason = (f"{row.own.label} not built" if row.own else "not declared built")
        if problems:
            v.reason += "; " + "; ".join(problems)
        return v
    if outside or failed:
        v.status = "missed"
        v.reason = "; ".join([f"{w.side} {w.value:.6g} {row.unit} at "
                              f"{format_conditions(w.conditions)} past the datasheet's limit "
                              f"{w.limit:.6g} {row.unit} ({param.limit_source})"
                              for w in outside] + ([_failed_text(failed)] if failed else []))
    elif problems or gaps or not good:
        v.status = "undecided"
        v.reason = "; ".join(problems + gaps)
    else:
        v.status = "met"
        v.reason = f"within {row.limit_text}"
    return v


def _failed_text(failed: list[Sample], show: int = 3) -> str:
    """The failed samples of a row, named with their conditions (the first few)."""
    parts = [f"{format_conditions(s.conditions)} ({s.failure})" for s in failed[:show]]
    more = f" and {len(failed) - show} more" if len(failed) > show else ""
    return f"{len(failed)} failed sample{'s' if len(failed) != 1 else ''}: " + "; ".join(parts) + more


@dataclass
class FigureVerdict:
    """Orvet's verdict on one named result of the datasheet, by CACE's rules, and
    CACE's own verdict when CACE ran."""

    view: str
    figure: Figure
    status: str                        # pass | fail | measured | undecided | not run
    values: dict[str, float | None]    # entry -> calculated value (SI)
    reason: str = ""
    cace: str | None = None            # CACE's status word, None when CACE did not run

    @property
    def agrees(self) -> bool:
        """Whether CACE's word and Orvet's verdict say the same: a pass, no pass (Orvet's
        fail or undecided: CACE's Fail, or Error for a parameter whose simulation stopped),
        or not run."""
        if self.cace is None:
            return True
        want = {"pass": ("Pass",), "measured": ("Pass",), "fail": ("Fail",),
                "undecided": ("Fail", "Error"), "not run": ("Skip",)}
        return self.cace in want.get(self.status, ())


_CALC = {"minimum": min, "maximum": max, "median": statistics.median,
         "average": statistics.mean}


def figure_verdict(f: Figure, view: str = "schematic") -> FigureVerdict:
    """One datasheet figure against its own limits, as CACE 2.13.0 evaluates it
    (parameter.py, evaluate_result), but strict: no values, or a value that is not
    a finite number, leaves the figure undecided, never passed."""
    from .datasheet import unit_scale
    if f.not_run:
        return FigureVerdict(view, f, "not run", {}, f.not_run)
    values = [s.value for s in f.samples]
    if not values or any(v is None for v in values):
        why = "no values" if not values else "a value that is not a finite number"
        return FigureVerdict(view, f, "undecided", {}, f"{f.parameter}.{f.result}: {why}")
    got, missed = {}, []
    for e in f.limits:
        x = _CALC[e.calculation](values)
        got[e.entry] = x
        if not e.fail or e.si is None:
            continue
        bad = {"above": x < e.si, "below": x > e.si, "exact": x != e.si}[e.limit]
        if bad:
            # x is SI; the limit is written in the datasheet's unit, so x is printed in it
            shown = x / unit_scale(e.unit) if e.unit else x
            missed.append(f"{e.calculation} {shown:.6g} not {e.limit} {e.value} {e.unit or ''} "
                          f"(line {e.line})".replace("  ", " "))
    judged = any(e.fail and e.si is not None for e in f.limits)
    if missed:
        return FigureVerdict(view, f, "fail", got, "; ".join(missed))
    return FigureVerdict(view, f, "pass" if judged else "measured", got,
                         "within its limits" if judged else "no limit: measured")


def figure_verdicts(r: Results) -> list[FigureVerdict]:
    """Every figure of one results file, with CACE's verdict beside it when CACE ran."""
    out = [figure_verdict(f, r.view) for f in r.figures]
    if r.cace_summary is not None:
        by = {(c.get("parameter"), c.get("result")): c.get("status") for c in r.cace_summary}
        for v in out:
            key = (v.figure.parameter, v.figure.result)
            if v.figure.not_run:
                key = next((k for k in by if k[0] == v.figure.parameter), key)
            v.cace = by.get(key, "missing")
    return out


def _shifts(sch: list[RowVerdict], ext: list[RowVerdict]) -> list[Shift]:
    out = []
    by = {v.row.id: v for v in ext}
    for a in sch:
        b = by.get(a.row.id)
        if b is None or not a.worst or not b.worst:
            continue
        per = {}
        for s in a.samples:
            if s.value is not None:
                per[canonical(s.conditions)] = s.value
        deltas = [abs(s.value - per[canonical(s.conditions)]) for s in b.samples
                  if s.value is not None and canonical(s.conditions) in per]
        seen = set()
        for wa in a.worst:
            wb = next((w for w in b.worst if w.side == wa.side), None)
            # a band row with one sample has min == max: show it once
            if wb is not None and (wa.value, wb.value) not in seen:
                seen.add((wa.value, wb.value))
                out.append(Shift(a.row, wa.side, wa.value, wb.value,
                                 max(deltas) if deltas else None))
    return out


def _recorded_problems(v: RowVerdict, e: MetEntry) -> list[str] | None:
    """What keeps a row from being met at the conditions its met record lists (empty:
    met there), or None when the row cannot be judged there at all (no results, no
    samples, a recorded condition set no longer judged)."""
    if v.results is None or not v.samples or any(x not in v.sets_judged for x in e.sets):
        return None
    param = v.results.by_row().get(v.row.id)
    if param is None:
        return None
    by = {}
    for smp in v.samples:
        by.setdefault(canonical(smp.conditions), []).append(smp)
    out = []
    for c in e.conditions:
        got = by.get(canonical(c))
        where = format_conditions(c)
        if not got:
            out.append(f"no sample at {where}")
            continue
        for smp in got:
            if smp.failure:
                out.append(f"failed at {where}: {smp.failure}")
            elif _sample_problem(v.row, smp):
                out.append(_sample_problem(v.row, smp))
            elif param.hi is not None and _held(smp, "max") > param.hi:
                out.append(f"{_held(smp, 'max'):.6g} {v.row.unit} at {where} past the "
                           f"datasheet's limit")
            elif param.lo is not None and _held(smp, "min") < param.lo:
                out.append(f"{_held(smp, 'min'):.6g} {v.row.unit} at {where} past the "
                           f"datasheet's limit")
    return out


def _row_unmet(row: S.Row, verdicts: list[RowVerdict], built: Built) -> list[UnmetItem]:
    out: list[UnmetItem] = []
    head = f"{row.id} {row.title}"
    note = built.notes.get(row.id)
    not_met = [v for v in verdicts if not v.met]
    if not_met:
        first = not_met[0]
        if first.status == "not built":
            with_fig = next((v for v in not_met if v.worst), None)
            if with_fig is not None:
                w = with_fig.worst
                fig = (f"{w[0].value:.6g} {row.unit}" if len({x.value for x in w}) == 1
                       else f"{w[0].value:.6g}..{w[-1].value:.6g} {row.unit}")
                conds = sorted({format_conditions(s.conditions) for s in with_fig.samples})
                at = conds[0] if len(conds) == 1 else f"{len(conds)} conditions"
                what = row.figure_name or row.title
                text = f"{row.id}: {what} {fig} measured at {at}; {first.reason}"
            else:
                text = f"{head}: {first.reason}"
            out.append(UnmetItem(row.id, text + (f" ({note})" if note else "")))
        else:
            for v in not_met:
                out.append(UnmetItem(row.id, f"{head} [{v.view}]: {v.status}, {v.reason}"))
    missing = [n for n in (c.name for c in S.acceptance_sets(row)) if n not in built.sets(row.id)]
    if missing:
        out.append(UnmetItem(row.id, f"{row.id} at {'/'.join(missing)}: not built"))
    return out


def judge(results: list[Results], built: Built | None = None,
          met_record: list[MetEntry] | None = None) -> Judgement:
    """Hold every figure of the results against the specification.

    ``built`` and ``met_record`` default to the default block's (see orvet.block);
    results of a datasheet run outside any block, with neither given, are judged on
    their own limits only.  Never raises for a failing row: failures are
    collected in ``Judgement.failures`` (see ``check``).
    """
    by_view = {r.view: r for r in results}
    if len(by_view) != len(results):
        raise ResultsError("two results files for one view: "
                           + ", ".join(str(r.file) for r in results))
    figures, failures = _figures(results)
    if results and all(r.block is None for r in results) and built is None:
        # a datasheet run outside any block: judged on its own limits only
        unmet = [UnmetItem(f"{v.figure.parameter}.{v.figure.result}",
                           f"{v.figure.parameter}.{v.figure.result} [{v.view}]: {v.status}, "
                           f"{v.reason}")
                 for v in figures if v.status in ("fail", "undecided")]
        failures += [f"{u.text}" for u in unmet]
        return Judgement([], [], unmet, failures, list(results), None, [], figures)
    built = built if built is not None else load_built()
    met_record = met_record if met_record is not None else load_met()
    # a limited figure of the datasheet that stands for no row is judged by its own limits
    for v in figures:
        if v.status in ("fail", "undecided") and not _figure_has_row(v, results):
            failures.append(f"{v.figure.parameter}.{v.figure.result} [{v.view}] stands for no "
                            f"row and is {v.status}: {v.reason}")
    views = [v for v in S.VIEWS if v in by_view or v in built.views] or ["schematic"]
    verdicts = [judge_row(row, view, by_view.get(view), built)
                for view in views for row in S.ROWS]
    # A recorded row must still be met, over every recorded set and condition.
    for e in met_record:
        try:
            v = next(x for x in verdicts if x.row.id == e.row and x.view == e.view)
        except StopIteration:
            v = judge_row(S.ROW_BY_ID[e.row], e.view, None, built)
        if not v.met:
            # judged over more conditions than when it was recorded (a new corner set, the
            # Monte Carlo set), a row can miss at a new condition: that stands on the unmet
            # list; at a recorded condition it is a regression and fails
            bad = _recorded_problems(v, e)
            if bad is None or bad:
                failures.append(f"{e.row} [{e.view}] is recorded as met in met_rows.yaml and "
                                f"is now {v.status}"
                                + (f" at recorded conditions: {'; '.join(bad[:3])}" if bad
                                   else f": {v.reason}"))
                continue
            v.reason += (f" (met at its {len(e.conditions)} conditions recorded in "
                         f"met_rows.yaml at {e.commit[:12]})")
            continue
        lost_sets = [s for s in e.sets if s not in v.sets_judged]
        have = {canonical(s.conditions) for s in v.samples}
        lost = [format_conditions(c) for c in e.conditions if canonical(c) not in have]
        if lost_sets or lost:
            failures.append(f"{e.row} [{e.view}] is recorded as met and is no longer judged "
                            f"over {', '.join(lost_sets + lost)}")
    # A row met at schematic level must hold when extracted.
    if "schematic" in by_view and "extracted" in by_view:
        for row in S.BINDING_ROWS:
            a = next(x for x in verdicts if x.row is row and x.view == "schematic")
            b = next(x for x in verdicts if x.row is row and x.view == "extracted")
            if a.met and b.status in ("missed", "undecided", "not built"):
                failures.append(f"{row.id} is met at schematic level and {b.status} at "
                                f"extracted level: {b.reason}")
    shifts = []
    if "schematic" in by_view and "extracted" in by_view:
        shifts = _shifts([v for v in verdicts if v.view == "schematic"],
                         [v for v in verdicts if v.view == "extracted"])
    unmet: list[UnmetItem] = []
    for row in S.BINDING_ROWS:
        unmet += _row_unmet(row, [v for v in verdicts if v.row is row], built)
    for r in results:
        n = short_form(r)
        if n is not None:
            unmet.append(UnmetItem(
                "C1", f"C1 {S.ITEM_BY_ID['C1'].title} [{r.view}]: this run is the short form, "
                f"{n} of {S.MC_RUNS} seeds (the full set runs in `make datasheet`)"))
    for item in S.ITEMS + S.ACCEPTANCE_ITEMS:
        if not built.item_built(item.id):
            note = built.notes.get(item.id)
            unmet.append(UnmetItem(item.id, f"{item.id} {item.title}: not built"
                                   + (f" ({note})" if note else "")))
    for row in S.STRETCH_ROWS:
        vs = [v for v in verdicts if v.row is row]
        if not any(v.status == "measured" for v in vs):
            st = vs[0].status if vs else "not built"
            why = vs[0].reason if vs and vs[0].status == "undecided" else ""
            unmet.append(UnmetItem(row.id, f"{row.id} {row.title}: {st}"
                                   + (f", {why}" if why else "") + " (stretch, gates nothing)"))
    return Judgement(verdicts, shifts, unmet, failures, list(results), built, met_record,
                     figures)


def _figures(results: list[Results]) -> tuple[list[FigureVerdict], list[str]]:
    """Every datasheet figure of every view, and a failure for each on which CACE's
    own verdict and Orvet's differ."""
    figures, failures = [], []
    for r in results:
        for v in figure_verdicts(r):
            figures.append(v)
            if not v.agrees:
                failures.append(f"{v.figure.parameter}.{v.figure.result} [{v.view}]: CACE says "
                                f"{v.cace}, Orvet says {v.status} ({v.reason}); CACE's "
                                f"summary: {next((c.get('file') for c in r.cace_summary), '?')}")
    return figures, failures


def _figure_has_row(v: FigureVerdict, results: list[Results]) -> bool:
    r = next(x for x in results if x.view == v.view)
    for p in (r.raw.get("parameters") or {}).values():
        fig = p.get("figure") or [None, None]
        if fig[1] == v.figure.result and v.figure.parameter in (p.get("parameters") or fig[:1]):
            return True
        # a parameter whose runs count for a row by the state they end in stands for it
        if v.figure.parameter in (p.get("state_from") or []):
            return True
    return False


def check(j: Judgement) -> None:
    """Raise JudgeFailure when the judgement holds a failure."""
    if j.failures:
        raise JudgeFailure(j.failures)


def new_met_entries(j: Judgement) -> list[MetEntry]:
    """The met record after adding every binding row met now (records only grow)."""
    entries = [MetEntry(e.row, e.view, tuple(e.sets), list(e.conditions), e.value, e.commit)
               for e in j.met_record]
    index = {(e.row, e.view): e for e in entries}
    for v in j.verdicts:
        if not (v.row.binding and v.met):
            continue
        # Monte Carlo samples are recorded by their set only: CI runs a short form of it,
        # whose seeds are checked through the set (see covered), not sample by sample
        conds = [dict(s.conditions) for s in v.samples
                 if s.conditions.get("corner") != S.MONTE_CARLO_CORNER]
        e = index.get((v.row.id, v.view))
        if e is None:
            e = MetEntry(v.row.id, v.view, v.sets_judged, conds, v.figure_text(),
                         v.results.commit if v.results else "")
            entries.append(e)
            index[(v.row.id, v.view)] = e
        else:
            e.sets = tuple(list(e.sets) + [s for s in v.sets_judged if s not in e.sets])
            have = {canonical(c) for c in e.conditions}
            e.conditions += [c for c in conds if canonical(c) not in have]
            e.value = v.figure_text()
            e.commit = v.results.commit if v.results else e.commit
    order = {r.id: i for i, r in enumerate(S.ROWS)}
    entries.sort(key=lambda e: (order[e.row], S.VIEWS.index(e.view)))
    return entries


def record(j: Judgement, path: str | os.PathLike | None = None) -> list[MetEntry]:
    """Add newly met rows to the met record file. Refused under CI."""
    if os.environ.get("CI"):
        raise DeclarationError("CI never records met rows: run `orvet judge --record` "
                               "outside CI and commit the block's met-row record")
    entries = new_met_entries(j)
    write_met(path if path is not None else _default_block().met, entries)
    return entries


# --------------------------------------------------------------------------
# Printing
# --------------------------------------------------------------------------

def _columns(lines: list[tuple]) -> list[str]:
    widths = [max(len(r[i]) for r in lines) for i in range(len(lines[0]) - 1)]
    return ["  ".join(c.ljust(w) for c, w in zip(r, widths)) + "  " + r[-1] for r in lines]


def format_figures(j: Judgement) -> str:
    """Every limit of the datasheet: Orvet's verdict and CACE's."""
    from .datasheet import unit_scale
    lines = [("view", "parameter.result", "tool", "values", "Orvet", "CACE")]
    for v in j.figures:
        f = v.figure
        scale = unit_scale(f.unit)
        unit = f" {f.unit}" if f.unit else ""
        vals = "; ".join(f"{k} {x / scale:.6g}{unit}" for k, x in v.values.items()) or "-"
        lines.append((v.view, f"{f.parameter}.{f.result or '-'}", f.tool, vals,
                      v.status if not f.not_run else f.not_run,
                      v.cace or "not run (plain ngspice path)"))
    return "\n".join(_columns(lines)) if len(lines) > 1 else "(no datasheet figures)"


def format_table(j: Judgement) -> str:
    """The datasheet's figures, then the specification rows (for a block)."""
    figures = format_figures(j)
    if j.built is None:
        return figures
    head = ("row", "view", "figure", "limit", "verdict", "worst at", "run")
    lines = [head]
    for v in j.verdicts:
        run = v.results.run if (v.results and v.samples) else "-"
        lines.append((v.row.id + ("" if v.row.binding else " (stretch)"), v.view,
                      v.figure_text(), v.row.limit_text, v.status, v.worst_at(), run))
    out = [figures, ""] + _columns(lines)
    for s in j.shifts:
        per = (f", largest per-condition shift {s.max_abs_per_condition:.4g}"
               if s.max_abs_per_condition is not None else "")
        out.append(f"shift {s.row.id} {s.side}: schematic {s.schematic:.6g} -> extracted "
                   f"{s.extracted:.6g} {s.row.unit} ({s.shift:+.4g}{per})")
    return "\n".join(out)


def format_unmet(j: Judgement) -> str:
    lines = [f"UNMET LIST ({len(j.unmet)} items):"]
    lines += [str(u) for u in j.unmet]
    return "\n".join(lines)


def format_failures(j: Judgement) -> str:
    return "\n".join(f"JUDGE FAILURE: {f}" for f in j.failures)


__all__ = [
    "Built", "DeclarationError", "JudgeFailure", "Judgement",
    "MetEntry", "Parameter", "Results", "ResultsError", "RowVerdict", "Sample", "Shift",
    "UnmetItem", "Worst", "check", "covered", "format_conditions", "format_failures",
    "format_table", "format_unmet", "judge", "judge_row", "load_all", "load_built",
    "load_met", "load_results", "matches", "new_met_entries", "record", "validate_built",
    "validate_results", "write_met",
]
