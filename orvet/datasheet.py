"""Load and check a CACE datasheet (cace_format 5.2) for Orvet.

One reader for both run paths: CACE reads the same file itself, and the plain
ngspice path (orvet.run) expands the same conditions from it.  Every error
names the file and the line (``DatasheetError``), because a datasheet that
cannot be read must stop the run before any simulation is started.

Limits are CACE's: every ``spec`` entry of a parameter (``minimum``,
``typical``, ``maximum`` with ``value``, ``fail``, ``calculation``, ``limit``)
is read here into a ``SpecEntry`` whose value is scaled to SI by its unit as
CACE 2.13.0 scales it (``20`` with ``uA`` is ``2e-05``, ``60`` with ``ppm/C`` is
``6e-05``), and Orvet's judge holds the bench's raw values against it as CACE
does, so that both give one verdict.  Paths CACE has defaults for may be left
out (templates ``cace/templates``, scripts ``cace/scripts``, both under
``root``, itself the datasheet's folder by default).  A parameter of another
tool than ngspice (klayout_drc, magic_area, ...) is kept and listed as not run
by Orvet.

A datasheet may carry one Orvet section, ignored by CACE, that says which
figures stand for which specification row (a datasheet without it is judged
on its own limits only)::

    orvet:
      results:
        vref: {row: R1, unit: V, parameter: vref, variable: vref}
        tc:   {row: R2, unit: ppm/C, parameter: tc, variable: vref,
               method: tc_box, over: temperature, range: [-40, 125]}
        idd:  {row: R3, unit: uA, parameter: tc, variable: idd}

It says which figure of the results file comes from which parameter's raw
result column (or script variable), in which unit it is printed, and for which
specification row; the figure's limits are the spec entries of that column.

Condition expansion follows CACE 2.13.0 (parameter_ngspice.py and
parameter.py, read for this module): the conditions are the ``CACE\\{name\\}``
placeholders found in the bench, in order of first appearance; a
``default_conditions`` entry replaces the bench default; a parameter's
``conditions`` entry replaces the values; the condition sets are the product
of all values with the first condition varying fastest; a value whose
condition has a unit is scaled to SI (``20`` with ``uA`` becomes ``2e-05``).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Any

import yaml

SUPPORTED_FORMAT = 5.2
SUPPORTED_PDK = "ihp-sg13g2"

# Names CACE fills itself; a condition with one of these names gets CACE's
# value, never a datasheet value.
RESERVED = (
    "filename", "templates", "root", "simpath", "DUT_name", "netlist_source",
    "jobs", "N", "DUT_path", "PDK_ROOT", "PDK", "include_DUT", "random",
)

RESULT_METHODS = ("value", "tc_box", "three_sigma")
SPEC_ENTRIES = ("minimum", "typical", "maximum")
# CACE 2.13.0's defaults for an entry left without fail/calculation/limit
# (parameter.py, evaluate_result).
SPEC_DEFAULTS = {
    "minimum": {"fail": True, "calculation": "minimum", "limit": "above"},
    "typical": {"fail": False, "calculation": "median", "limit": "exact"},
    "maximum": {"fail": True, "calculation": "maximum", "limit": "below"},
}
CALCULATIONS = ("minimum", "maximum", "median", "average")
LIMIT_KINDS = ("above", "below", "exact")
# CACE's default paths (parameter_manager.py), relative to root.
DEFAULT_PATHS = {"templates": "cace/templates", "scripts": "cace/scripts"}

# Multipliers from the unit of a results entry to the SI value in the raw
# result file: a figure in "uA" is the raw ampere value times 1e6.
UNIT_FROM_SI = {
    "V": 1.0, "mV": 1e3, "uV": 1e6,
    "A": 1.0, "mA": 1e3, "uA": 1e6, "nA": 1e9,
    "s": 1.0, "ms": 1e3, "us": 1e6, "ns": 1e9,
    "dB": 1.0, "ohm": 1.0, "Hz": 1.0, "deg": 1.0,
    "mV/V": 1e3, "V/V": 1.0, "ppm/C": 1e6, "1/C": 1.0,
    "uVrms": 1e6, "nVrms": 1e9, "Vrms": 1.0,
}


class DatasheetError(Exception):
    """A datasheet that cannot be used; the message starts with file:line."""


class _LineDict(dict):
    """A mapping that remembers the line of each key (1-based)."""

    line: int = 0

    def __init__(self, *a, **k):
        super().__init__(*a, **k)
        self.lines: dict[Any, int] = {}


class _LineList(list):
    line: int = 0

    def __init__(self, *a, **k):
        super().__init__(*a, **k)
        self.lines: list[int] = []


class _DuplicateKey(Exception):
    def __init__(self, key, line):
        super().__init__(key, line)
        self.key, self.line = key, line


class _LineLoader(yaml.SafeLoader):
    pass


def _construct_mapping(loader, node):
    loader.flatten_mapping(node)
    out = _LineDict()
    out.line = node.start_mark.line + 1
    for key_node, value_node in node.value:
        key = loader.construct_object(key_node, deep=True)
        line = key_node.start_mark.line + 1
        if key in out:
            raise _DuplicateKey(key, line)
        out[key] = loader.construct_object(value_node, deep=True)
        out.lines[key] = line
    return out


def _construct_sequence(loader, node):
    out = _LineList()
    out.line = node.start_mark.line + 1
    for item in node.value:
        out.append(loader.construct_object(item, deep=True))
        out.lines.append(item.start_mark.line + 1)
    return out


_LineLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)
_LineLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_SEQUENCE_TAG, _construct_sequence)


def read_yaml_with_lines(path: Path) -> Any:
    """Parse a YAML file; mappings and lists remember their lines.

    Syntax errors and duplicate keys (which plain PyYAML keeps silently, the
    last one winning) raise DatasheetError naming file and line.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise DatasheetError(f"{path}:0: cannot read the datasheet: {e.strerror}") from e
    try:
        return yaml.load(text, Loader=_LineLoader)  # noqa: S506 (SafeLoader subclass)
    except _DuplicateKey as e:
        raise DatasheetError(f"{path}:{e.line}: key {e.key!r} appears twice in one mapping") from e
    except yaml.MarkedYAMLError as e:
        mark = e.problem_mark or e.context_mark
        line = mark.line + 1 if mark else 0
        col = f":{mark.column + 1}" if mark else ""
        what = e.problem or e.context or "YAML syntax error"
        raise DatasheetError(f"{path}:{line}{col}: YAML syntax error: {what}") from e
    except yaml.YAMLError as e:
        raise DatasheetError(f"{path}:0: YAML error: {e}") from e


# ---------------------------------------------------------------- conditions

_PREFIX = {
    "T": 1e12, "G": 1e9, "M": 1e6, "MEG": 1e6, "meg": 1e6, "k": 1e3, "K": 1e3,
    "m": 1e-3, "u": 1e-6, "\u00b5": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
    "ppm": 1e-6, "%": 1e-2,
}
_BASE_UNITS = ("F", "V", "A", "s", "Hz", "H", "W", "ohm", "Ohm", "\u03a9", "m")
_UNSCALED = re.compile(r"^[\u00b0]*[CcKk]$|^$")


def to_si(unit: str, value: Any) -> str:
    """A condition value as CACE writes it into the bench: scaled to SI when
    the unit has a prefix (``uA``, ``mV``), else the value's own text.

    Temperatures (``C``, ``°C``, ``K``) and unknown units are passed as they are,
    as CACE does.
    """
    unit = str(unit)
    if "/" in unit:
        num, den = unit.split("/", 1)
        return repr(float(to_si(num, value)) / float(to_si(den, "1.0")))
    if _UNSCALED.match(unit) or unit in _BASE_UNITS:
        return str(value)
    for base in _BASE_UNITS:
        if unit.endswith(base) and unit[: -len(base)] in _PREFIX:
            return repr(float(value) * _PREFIX[unit[: -len(base)]])
    return str(value)


# CACE 2.13.0's unit scaling of a spec limit (common/spiceunits.py, read for this
# function): a prefix table and a unit table tried in order; "a/b" divides, an
# unknown unit leaves the value as it is.  Unlike CACE, a value that is not a
# number is an error here (CACE prints one and goes on with 0).
_CACE_PREFIXES = (
    ("T", 1e12), ("tera", 1e12), ("G", 1e9), ("giga", 1e9), ("M", 1e6), ("mega", 1e6),
    ("MEG", 1e6), ("meg", 1e6), ("K", 1e3), ("kilo", 1e3), ("k", 1e3), ("D", 1e1),
    ("deca", 1e1), ("d", 1e-1), ("deci", 1e-1), ("c", 1e-2), ("centi", 1e-2), ("%", 1e-2),
    ("m", 1e-3), ("milli", 1e-3), ("u", 1e-6), ("micro", 1e-6), ("\u00b5", 1e-6),
    ("ppm", 1e-6), ("n", 1e-9), ("nano", 1e-9), ("ppb", 1e-9), ("p", 1e-12),
    ("pico", 1e-12), ("ppt", 1e-12), ("f", 1e-15), ("femto", 1e-15), ("a", 1e-18),
    ("atto", 1e-18),
)
_CACE_UNITS = (
    "[Ff]", "[Ff]arad[s]*", "\u03a9", "[Oo]hm[s]*", "[Vv]", "[Vv]olt[s]*", "[Aa]",
    "[Aa]mp[s]*", "[Aa]mpere[s]*", "[Ss]", "[Ss]econd[s]*", "[Hh]", "[Hh]enry[s]*",
    "[Hh]enries", "[Hh]z", "[Hh]ertz", "[Mm]", "[Mm]eter[s]*", "[\u00b0]*[Cc]",
    "[\u00b0]*[Cc]elsius", "[\u00b0]*[Kk]", "[\u00b0]*[Kk]elvin", "[Ww]", "[Ww]att[s]*",
    "[Vv]-rms", "[Vv]olt[s]*-rms", "'[bohd]", "",
)


def cace_number(value: Any) -> float:
    """A spec value as a number; ValueError when it is not one (``"20uA"``)."""
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, (int, float)):
        return float(value)
    try:
        return float(int(str(value)))
    except ValueError:
        return float(str(value))


def cace_unit_to_si(unit: str | None, value: Any) -> float:
    """The SI value CACE compares a bench's raw result with, for a spec value
    written with ``unit``.  ValueError when the value is not a number."""
    unit = "" if unit is None else str(unit)
    if "/" in unit:
        num, den = unit.split("/", 1)
        return cace_unit_to_si(num, value) / cace_unit_to_si(den, "1.0")
    if "\u22c5" in unit:
        a, b = unit.split("\u22c5", 1)
        return cace_unit_to_si(a, value) * cace_unit_to_si(b, "1.0")
    if "\u00b2" in unit:
        part = unit.split("\u00b2")[0]
        return cace_unit_to_si(part, value) * cace_unit_to_si(part, "1.0")
    v = cace_number(value)
    if unit == "":
        return v
    for u in _CACE_UNITS:
        if re.match("^" + u + "$", unit):
            return v
    for prefix, scale in _CACE_PREFIXES:
        for u in _CACE_UNITS:
            if re.match("^" + prefix + u + "$", unit):
                return v * scale
    if unit[0] == "%":
        return v * 0.01
    return v


def unit_scale(unit: str | None) -> float:
    """The SI value of one ``unit`` as CACE scales it (1.0 for none or an unknown unit):
    an SI value divided by it is in ``unit``."""
    try:
        return cace_unit_to_si(unit, 1.0) or 1.0
    except ValueError:
        return 1.0


def _linseq(start: float, stop: float, step: float):
    a = start
    while a < stop + step:
        yield stop if a > stop else a
        a += step


def _logseq(start: float, stop: float, step: float):
    a = start
    while a < stop * step:
        yield stop if a > stop else a
        a *= step


@dataclass
class Condition:
    name: str
    spec: dict = field(default_factory=dict)
    unit: str | None = None

    def values(self) -> list:
        s = self.spec
        out = []
        if "enumerate" in s:
            out.extend(s["enumerate"])
        if "step" in s:
            if "typical" in s:
                out.append(s["typical"])
            step = s["step"]
            if step == "linear":
                out.extend(_linseq(float(s["minimum"]), float(s["maximum"]),
                                   float(s.get("stepsize", 1))))
            elif step == "logarithmic":
                out.extend(_logseq(float(s["minimum"]), float(s["maximum"]),
                                   float(s.get("stepsize", 2))))
        else:
            for key in ("minimum", "typical", "maximum"):
                if key in s:
                    out.append(s[key])
        return out


_VAREX_ESC = re.compile(r"CACE\\\{([^ \}\t]+)\\\}")
_VECTOR = re.compile(r"([^\[]+)\[([0-9:]+)\]")


def template_conditions(text: str) -> dict[str, Condition]:
    """The conditions a bench schematic uses, in order of first appearance.

    ``CACE\\{name=default\\}`` gives a default; as in CACE, a later use of the
    same name without a default drops an earlier default.
    """
    found: dict[str, Condition] = {}
    for line in text.splitlines():
        for m in _VAREX_ESC.finditer(line):
            pattern = m.group(1)
            default = None
            if "=" in pattern:
                pattern, default = pattern.split("=", 1)
            if "|" in pattern:
                pattern = pattern.split("|", 1)[0]
            vm = _VECTOR.match(pattern)
            if vm:
                pattern = vm.group(1)
            cond = Condition(pattern)
            if default is not None:
                cond.spec["typical"] = default
            found[pattern] = cond
    return found


@dataclass
class RunPoint:
    """One simulation: CACE's run folder run_<index>[/run_<collate_index>]."""

    index: int
    collate_index: int | None
    conditions: dict  # name -> str (as substituted) or None (undefined)
    max_digits: int

    @property
    def reldir(self) -> Path:
        p = Path(f"run_{self.index:0{self.max_digits}d}")
        if self.collate_index is not None:
            p = p / f"run_{self.collate_index:0{self.max_digits}d}"
        return p


# ---------------------------------------------------------------- datasheet

@dataclass
class SpecEntry:
    """One limit of a datasheet: parameter ``parameter``, named result ``result``,
    entry minimum/typical/maximum, as CACE 2.13.0 evaluates it."""

    parameter: str
    result: str
    entry: str              # minimum | typical | maximum
    value: Any              # as written ("any" or a number)
    si: float | None        # the value scaled to SI by ``unit``; None for "any"
    unit: str | None
    fail: bool
    calculation: str        # minimum | maximum | median | average
    limit: str              # above | below | exact
    line: int

    @property
    def judged(self) -> bool:
        """CACE checks an entry only when it fails on a miss and has a value."""
        return self.fail and self.si is not None

    def text(self) -> str:
        sign = {"above": ">=", "below": "<=", "exact": "=="}[self.limit]
        return f"{self.calculation} {sign} {self.value}{(' ' + self.unit) if self.unit else ''}"


@dataclass
class Parameter:
    name: str
    line: int
    template: str
    template_path: Path
    variables: list
    collate: str | None
    suffix: str
    conditions: dict
    spec: dict
    unit: str | None
    script: Path | None = None
    script_variables: list = field(default_factory=list)
    limits: list[SpecEntry] = field(default_factory=list)

    @property
    def named_results(self) -> list[str]:
        return [v for v in list(self.variables) + list(self.script_variables) if v is not None]


@dataclass
class OtherTool:
    """A parameter of a tool Orvet does not run (kept so that the report lists it)."""

    name: str
    line: int
    tool: str
    spec: dict


@dataclass
class ResultSpec:
    name: str
    line: int
    row: str
    unit: str
    parameter: str             # the first of ``parameters``
    variable: str
    method: str
    over: str
    range: tuple[float, float] | None
    curve: str | None = None   # a variable whose values over the collate condition go with each sample
    parameters: tuple[str, ...] = ()   # every parameter whose runs give samples of this figure
    # variable -> (low, high) in SI: a run outside is an undecided sample, never a figure
    valid: dict = field(default_factory=dict)
    trace: str | None = None   # a file each run writes beside its data (a waveform for the plots)
    # parameters whose runs count for this figure only by the state they end in (a run
    # outside the working state is a failed sample of this figure)
    state_from: tuple[str, ...] = ()
    at: dict = field(default_factory=dict)   # conditions a run must have to give a sample


@dataclass
class Datasheet:
    path: Path
    name: str
    pdk: str
    root: Path
    schematic_dir: Path
    templates_dir: Path
    default_conditions: dict
    parameters: dict[str, Parameter]
    results: dict[str, ResultSpec]
    raw: Any
    rows: dict[str, dict] = field(default_factory=dict)   # orvet.rows: row id -> declaration
    other_tools: dict[str, OtherTool] = field(default_factory=dict)
    scripts_dir: Path | None = None
    # orvet.corner_sets: the condition whose values are sections of the kit's model
    # library (orvet.models); samples record the corner of each library instead
    corner_sets: str | None = None
    # orvet.monte_carlo: the condition that numbers (and seeds) Monte Carlo samples
    monte_carlo: str | None = None
    # orvet.working_state: variable -> (low, high) in SI; a run outside is a failed sample
    working_state: dict = field(default_factory=dict)
    # orvet.views: view -> {"conditions": {name: [allowed values]}, "skip": [parameters]}
    views: dict = field(default_factory=dict)
    # orvet.may_be_zero: variables whose value may be exactly 0 (any other zero is what
    # ngspice's meas leaves after a run that stopped: a failed sample)
    may_be_zero: tuple = ()
    # orvet.loop_break: {net, loads, line}: the run writes <cell>_loop.spice beside the
    # benches, the cell's netlist with its loop opened at ``net`` (orvet.loopgain)
    loop_break: dict | None = None

    def inputs(self) -> list[Path]:
        """Every file a run of this datasheet reads: the datasheet, the DUT schematic and
        symbol, the benches and the post-processing scripts."""
        files = [self.path, self.schematic_dir / f"{self.name}.sch",
                 self.schematic_dir / f"{self.name}.sym"]
        for p in self.parameters.values():
            files.append(p.template_path)
            if p.script is not None:
                files.append(p.script)
        out = []
        for f in files:
            if f not in out:
                out.append(f)
        return out

    def where(self, line: int) -> str:
        return f"{self.path}:{line}"

    def declared_conditions(self, pname: str) -> set[str]:
        """Condition names the datasheet itself declares for a parameter."""
        return set(self.default_conditions) | set(self.parameters[pname].conditions)

    def merged_conditions(self, pname: str) -> dict[str, Condition]:
        """The conditions of one parameter's bench after CACE's merge."""
        param = self.parameters[pname]
        conds = template_conditions(param.template_path.read_text())
        for name in list(conds):
            if name in self.default_conditions:
                conds[name] = _condition(name, self.default_conditions[name])
            if name in param.conditions:
                pc = _condition(name, param.conditions[name])
                if pc.unit:
                    conds[name].unit = pc.unit
                if pc.spec:
                    conds[name].spec = pc.spec
        return conds

    def expand(self, pname: str) -> list[RunPoint]:
        """The simulations CACE 2.13.0 runs for one parameter, in its order."""
        param = self.parameters[pname]
        conds = self.merged_conditions(pname)
        values = {n: c.values() for n, c in conds.items()}
        collate_values = None
        if param.collate:
            cname = param.collate
            vm = _VECTOR.match(cname)
            if vm:
                cname = vm.group(1)
            if cname not in conds:
                raise DatasheetError(
                    f"{self.where(param.line)}: parameter {pname!r} collates on "
                    f"{cname!r}, which its bench {param.template} does not use")
            collate_values = values.pop(cname)
            conds.pop(cname)
        names = list(conds)
        sizes = [max(len(values[n]), 1) for n in names]
        total = math.prod(sizes)
        digits = len(str(total))
        points = []
        for index in range(total):
            rest, cset = index, {}
            for n, size in zip(names, sizes):
                k, rest = rest % size, rest // size
                if not values[n]:
                    cset[n] = None
                elif conds[n].unit:
                    cset[n] = to_si(conds[n].unit, values[n][k])
                else:
                    cset[n] = str(values[n][k])
            if collate_values is None:
                points.append(RunPoint(index, None, cset, digits))
            else:
                for ci, cv in enumerate(collate_values):
                    points.append(RunPoint(index, ci, dict(cset, **{cname: cv}), digits))
        return points


    def for_run(self, view: str, mc_seeds: int | None = None) -> tuple["Datasheet", dict]:
        """The datasheet as one run sees it: the view's condition values and skipped
        parameters (orvet.views), and with ``mc_seeds`` the first that many values of the
        Monte Carlo condition (CI's short form).  Returns (datasheet, form) where form
        records what was left out, for the results file."""
        form: dict = {"view": view, "skipped": {}, "restricted": {}}
        vdecl = self.views.get(view) or {}
        allowed = vdecl.get("conditions") or {}
        skip = set(vdecl.get("skip") or ())
        params = {}
        for pname, param in self.parameters.items():
            if pname in skip:
                form["skipped"][pname] = f"not run in the {view} view (orvet.views)"
                continue
            conds = dict(param.conditions)
            merged = self.merged_conditions(pname)
            left_out = None
            for cname, keep in allowed.items():
                if cname not in merged:
                    continue
                vals = merged[cname].values()
                new = [v for v in vals if str(v) in {str(k) for k in keep}]
                if not new:
                    left_out = f"none of its {cname} values {vals} is run in the {view} view"
                    break
                if new != vals:
                    conds[cname] = _enumerated(param.conditions.get(cname), new)
                    form["restricted"].setdefault(pname, {})[cname] = new
            if left_out:
                form["skipped"][pname] = left_out
                continue
            mc = self.monte_carlo
            if mc_seeds is not None and mc and mc in merged:
                vals = merged[mc].values()
                if len(vals) > mc_seeds:
                    conds[mc] = _enumerated(param.conditions.get(mc), vals[:mc_seeds])
                    form.setdefault("monte_carlo", {})[pname] = {
                        "condition": mc, "seeds": mc_seeds, "declared": len(vals)}
            params[pname] = replace(param, conditions=conds)
        if not params:
            raise DatasheetError(f"{self.path}: no parameter is left to run in the {view} view")
        return replace(self, parameters=params), form


def _enumerated(spec: Any, values: list) -> dict:
    """A condition's declaration with its values replaced by ``values`` (its unit and
    text kept; every other way of giving values dropped)."""
    out = {k: v for k, v in dict(spec or {}).items()
           if k not in ("enumerate", "typical", "minimum", "maximum", "step", "stepsize")}
    out["enumerate"] = list(values)
    return out


def _condition(name: str, spec: Any) -> Condition:
    c = Condition(name)
    for k, v in (spec or {}).items():
        if k in ("description", "display"):
            continue
        if k == "unit":
            c.unit = v
        else:
            c.spec[k] = v
    return c


def _need(mapping: Any, key: str, where: str, what: str, kind=None):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{where}: {what} has no '{key}'")
    value = mapping[key]
    if kind is not None and not isinstance(value, kind):
        line = mapping.lines.get(key, 0) if isinstance(mapping, _LineDict) else 0
        where = where.rsplit(":", 1)[0] + f":{line}" if line else where
        names = kind.__name__ if isinstance(kind, type) else "/".join(k.__name__ for k in kind)
        raise DatasheetError(f"{where}: '{key}' of {what} must be a {names}, not {type(value).__name__}")
    return value


def load_datasheet(path: str | Path) -> Datasheet:
    """Read and check a CACE 5.2 datasheet.  Raises DatasheetError."""
    path = Path(path).resolve()
    raw = read_yaml_with_lines(path)
    if not isinstance(raw, _LineDict):
        raise DatasheetError(f"{path}:1: the datasheet is not a YAML mapping")

    def at(mapping, key=None):
        line = mapping.line if key is None else mapping.lines.get(key, mapping.line)
        return f"{path}:{line}"

    top = f"{path}:{raw.line}"
    for key in ("name", "description", "PDK", "cace_format", "paths", "parameters"):
        _need(raw, key, top, "the datasheet")
    name = _need(raw, "name", top, "the datasheet", str)
    pdk = raw["PDK"]
    if pdk != SUPPORTED_PDK:
        raise DatasheetError(f"{at(raw, 'PDK')}: PDK {pdk!r} is not the kit Orvet runs ({SUPPORTED_PDK})")
    if raw["cace_format"] != SUPPORTED_FORMAT:
        raise DatasheetError(
            f"{at(raw, 'cace_format')}: cace_format {raw['cace_format']!r}; Orvet reads {SUPPORTED_FORMAT} "
            "(CACE\\{...\\} placeholders)")

    paths = _need(raw, "paths", top, "the datasheet", dict)
    root = (path.parent / str(paths.get("root", "."))).resolve()
    _need(paths, "schematic", at(raw, "paths"), "paths")
    schematic_dir = (root / str(paths["schematic"])).resolve()
    templates_dir = (root / str(paths.get("templates", DEFAULT_PATHS["templates"]))).resolve()
    scripts_dir = (root / str(paths.get("scripts", DEFAULT_PATHS["scripts"]))).resolve()
    if "templates" not in paths:
        paths.lines["templates"] = paths.line
    for key, d in (("schematic", schematic_dir), ("templates", templates_dir)):
        if not d.is_dir():
            raise DatasheetError(f"{at(paths, key)}: paths.{key} {d} is not a folder")
    for suffix in (".sch", ".sym"):
        f = schematic_dir / f"{name}{suffix}"
        if not f.is_file():
            raise DatasheetError(f"{at(paths, 'schematic')}: the DUT {f.name} is not in {schematic_dir}")

    default_conditions = raw.get("default_conditions") or _LineDict()
    if not isinstance(default_conditions, dict):
        raise DatasheetError(f"{at(raw, 'default_conditions')}: default_conditions must be a mapping")
    for cname, cspec in default_conditions.items():
        _check_condition(cname, cspec, f"{at(default_conditions, cname)}")

    params_raw = _need(raw, "parameters", top, "the datasheet", dict)
    if not params_raw:
        raise DatasheetError(f"{at(raw, 'parameters')}: no parameters")
    parameters: dict[str, Parameter] = {}
    other_tools: dict[str, OtherTool] = {}
    for pname, p in params_raw.items():
        where = at(params_raw, pname)
        if not isinstance(p, dict):
            raise DatasheetError(f"{where}: parameter {pname!r} must be a mapping")
        tool = _need(p, "tool", where, f"parameter {pname!r}")
        if isinstance(tool, str):
            toolname = tool
        elif isinstance(tool, dict) and len(tool) == 1:
            toolname = next(iter(tool))
        else:
            raise DatasheetError(f"{at(p, 'tool')}: parameter {pname!r}: tool must be a tool name "
                                 "or one mapping entry such as 'ngspice: {...}'")
        if toolname != "ngspice":
            spec = p.get("spec") or {}
            other_tools[pname] = OtherTool(pname, params_raw.lines[pname], str(toolname),
                                           dict(spec) if isinstance(spec, dict) else {})
            continue
        ng = tool["ngspice"]
        twhere = at(tool, "ngspice")
        if not isinstance(ng, dict):
            raise DatasheetError(f"{twhere}: parameter {pname!r}: ngspice settings must be a mapping")
        template = _need(ng, "template", twhere, f"parameter {pname!r} ngspice", str)
        if not template.endswith(".sch"):
            raise DatasheetError(f"{at(ng, 'template')}: template {template!r} is not an xschem .sch bench")
        tpath = templates_dir / template
        if not tpath.is_file():
            raise DatasheetError(f"{at(ng, 'template')}: bench {tpath} not found")
        variables = _need(ng, "variables", twhere, f"parameter {pname!r} ngspice", list)
        if not variables or not all(v is None or isinstance(v, str) for v in variables):
            raise DatasheetError(f"{at(ng, 'variables')}: variables must be a non-empty list of names (or null)")
        if ng.get("format", "ascii") != "ascii":
            raise DatasheetError(f"{at(ng, 'format')}: only format 'ascii' is read")
        script = None
        script_vars = ng.get("script_variables") or []
        if ng.get("script") is not None:
            if not isinstance(ng["script"], str):
                raise DatasheetError(f"{at(ng, 'script')}: script must be a file name under paths.scripts")
            script = scripts_dir / ng["script"]
            if not script.is_file():
                raise DatasheetError(f"{at(ng, 'script')}: post-processing script {script} not found")
        if not isinstance(script_vars, list) or not all(isinstance(v, str) for v in script_vars):
            raise DatasheetError(f"{at(ng, 'script_variables')}: script_variables must be a list of names")
        if script_vars and script is None:
            raise DatasheetError(f"{at(ng, 'script_variables')}: script_variables without a script")
        conds = p.get("conditions") or _LineDict()
        if not isinstance(conds, dict):
            raise DatasheetError(f"{at(p, 'conditions')}: conditions of {pname!r} must be a mapping")
        for cname, cspec in conds.items():
            _check_condition(cname, cspec, at(conds, cname))
        spec = p.get("spec") or {}
        if not isinstance(spec, dict):
            raise DatasheetError(f"{at(p, 'spec')}: spec of {pname!r} must be a mapping")
        param = Parameter(
            name=pname, line=params_raw.lines[pname], template=template, template_path=tpath,
            variables=list(variables), collate=ng.get("collate"),
            suffix=str(ng.get("suffix", ".data")), conditions=conds, spec=spec, unit=p.get("unit"),
            script=script, script_variables=list(script_vars))
        param.limits = _spec_entries(param, spec, path)
        parameters[pname] = param

    if not parameters:
        raise DatasheetError(f"{at(raw, 'parameters')}: no ngspice parameter: Orvet has "
                             f"nothing to run (other tools: {sorted(other_tools)})")
    results = _load_results(raw, parameters, path)
    rows = _load_rows(raw, results, path)
    extra = _load_run_settings(raw, parameters, default_conditions, path)

    ds = Datasheet(path=path, name=name, pdk=pdk, root=root, schematic_dir=schematic_dir,
                   templates_dir=templates_dir, default_conditions=default_conditions,
                   parameters=parameters, results=results, raw=raw, rows=rows,
                   other_tools=other_tools, scripts_dir=scripts_dir, **extra)
    for pname in parameters:
        ds.expand(pname)  # raises on a collate condition the bench lacks
    for cname in (ds.corner_sets, ds.monte_carlo):
        if cname and not any(cname in ds.merged_conditions(p) for p in parameters):
            raise DatasheetError(f"{path}:{raw['orvet'].lines.get('corner_sets' if cname == ds.corner_sets else 'monte_carlo', 0)}: "
                                 f"no bench uses the condition {cname!r}")
    for r in results.values():
        if r.method == "tc_box":
            used = template_conditions(parameters[r.parameter].template_path.read_text())
            if r.over not in used:
                raise DatasheetError(
                    f"{path}:{r.line}: result {r.name!r} sweeps {r.over!r}, which bench "
                    f"{parameters[r.parameter].template} does not use")
    return ds


def _spec_entries(param: Parameter, spec: dict, path: Path) -> list[SpecEntry]:
    """The limits of one parameter, read and checked as CACE 2.13.0 reads them."""
    out = []
    for rname, rspec in spec.items():
        line = spec.lines.get(rname, spec.line) if isinstance(spec, _LineDict) else param.line
        where = f"{path}:{line}"
        if rname not in param.named_results:
            raise DatasheetError(f"{where}: spec {rname!r} of parameter {param.name!r} is none of "
                                 f"its results {param.named_results} (CACE stops on it)")
        if not isinstance(rspec, dict):
            raise DatasheetError(f"{where}: spec {rname!r} must be a mapping")
        unit = rspec.get("unit", param.unit)
        for entry in SPEC_ENTRIES:
            if entry not in rspec:
                continue
            e = rspec[entry]
            eline = rspec.lines.get(entry, line) if isinstance(rspec, _LineDict) else line
            ewhere = f"{path}:{eline}"
            if not isinstance(e, dict) or "value" not in e:
                raise DatasheetError(f"{ewhere}: {param.name}.{rname}.{entry} needs a 'value'")
            d = SPEC_DEFAULTS[entry]
            fail, calc, lim = (e.get("fail", d["fail"]), e.get("calculation", d["calculation"]),
                               e.get("limit", d["limit"]))
            if not isinstance(fail, bool):
                raise DatasheetError(f"{ewhere}: fail must be true or false, not {fail!r}")
            if calc not in CALCULATIONS:
                raise DatasheetError(f"{ewhere}: calculation {calc!r} is not one of {CALCULATIONS}")
            if lim not in LIMIT_KINDS:
                raise DatasheetError(f"{ewhere}: limit {lim!r} is not one of {LIMIT_KINDS}")
            value = e["value"]
            si = None
            if value != "any":
                try:
                    si = cace_unit_to_si(unit, value)
                except ValueError:
                    raise DatasheetError(
                        f"{ewhere}: {param.name}.{rname}.{entry} value {value!r} is not a number "
                        f"(write the number alone and the unit in 'unit'; CACE would compare "
                        f"with 0)") from None
                if not math.isfinite(si):
                    raise DatasheetError(f"{ewhere}: value {value!r} is not finite")
            out.append(SpecEntry(param.name, rname, entry, value, si,
                                 None if unit is None else str(unit), fail, calc, lim, eline))
    return out


def _check_condition(cname, cspec, where):
    if not isinstance(cspec, dict):
        raise DatasheetError(f"{where}: condition {cname!r} must be a mapping")
    if "enumerate" in cspec and not isinstance(cspec["enumerate"], list):
        raise DatasheetError(f"{where}: condition {cname!r}: enumerate must be a list")
    if "step" in cspec:
        if cspec["step"] not in ("linear", "logarithmic"):
            raise DatasheetError(f"{where}: condition {cname!r}: step must be linear or logarithmic")
        for k in ("minimum", "maximum"):
            if k not in cspec:
                raise DatasheetError(f"{where}: condition {cname!r}: a step needs '{k}'")


def _load_rows(raw, results, path) -> dict[str, dict]:
    """orvet.rows (optional): each declared row names the result that measures it
    (``result:``, whose ``row`` must be that row) or says what is not built
    (``not_built:``).  Which rows must be declared is the caller's check."""
    orvet = raw.get("orvet")
    if orvet is None:
        return {}
    rows = orvet.get("rows")
    if rows is None:
        return {}
    if not isinstance(rows, dict):
        raise DatasheetError(f"{path}:{orvet.lines['rows']}: orvet.rows must be a mapping")
    out = {}
    for rid, decl in rows.items():
        where = f"{path}:{rows.lines[rid]}"
        if not isinstance(decl, dict) or (("result" in decl) == ("not_built" in decl)):
            raise DatasheetError(f"{where}: row {rid!r} needs exactly one of 'result' or 'not_built'")
        if "result" in decl:
            r = results.get(decl["result"])
            if r is None:
                raise DatasheetError(f"{where}: row {rid!r}: no result {decl['result']!r} in orvet.results")
            if r.row != str(rid):
                raise DatasheetError(f"{where}: row {rid!r}: result {decl['result']!r} reports row {r.row}")
        out[str(rid)] = dict(decl)
    return out


def _window(value, where: str, what: str) -> tuple:
    """[low, high] in SI, either end null."""
    if (not isinstance(value, list) or len(value) != 2
            or not all(x is None or (isinstance(x, (int, float)) and not isinstance(x, bool))
                       for x in value) or value == [None, None]):
        raise DatasheetError(f"{where}: {what} must be [low, high] in SI (one end may be null)")
    lo, hi = (None if x is None else float(x) for x in value)
    if lo is not None and hi is not None and not lo < hi:
        raise DatasheetError(f"{where}: {what} [{lo}, {hi}] is empty")
    return lo, hi


def _load_run_settings(raw, parameters, default_conditions, path) -> dict:
    """orvet.corner_sets, monte_carlo, working_state and views (all optional)."""
    orvet = raw.get("orvet")
    out = {"corner_sets": None, "monte_carlo": None, "working_state": {}, "views": {},
           "may_be_zero": (), "loop_break": None}
    if not isinstance(orvet, dict):
        return out
    mbz = orvet.get("may_be_zero") or []
    if not isinstance(mbz, list) or not all(
            any(v in p.variables for p in parameters.values()) for v in mbz):
        raise DatasheetError(f"{path}:{orvet.lines.get('may_be_zero', orvet.line)}: "
                             f"orvet.may_be_zero must list variables of the benches")
    out["may_be_zero"] = tuple(mbz)
    lb = orvet.get("loop_break")
    if lb is not None:
        w = f"{path}:{orvet.lines['loop_break']}"
        if (not isinstance(lb, dict) or not isinstance(lb.get("net"), str)
                or not isinstance(lb.get("loads"), list) or not lb["loads"]
                or not all(isinstance(x, str) for x in lb["loads"])):
            raise DatasheetError(f"{w}: orvet.loop_break needs net (a net of the cell) and "
                                 f"loads (instance names on the load side)")
        out["loop_break"] = {"net": lb["net"], "loads": list(lb["loads"]),
                             "line": orvet.lines["loop_break"]}
    for key in ("corner_sets", "monte_carlo"):
        if key in orvet:
            if not isinstance(orvet[key], str):
                raise DatasheetError(f"{path}:{orvet.lines[key]}: orvet.{key} must be a condition name")
            out[key] = orvet[key]
    ws = orvet.get("working_state")
    if ws is not None:
        where = f"{path}:{orvet.lines['working_state']}"
        if not isinstance(ws, dict) or not ws:
            raise DatasheetError(f"{where}: orvet.working_state must map variables to [low, high]")
        for var, win in ws.items():
            w = f"{path}:{ws.lines.get(var, orvet.lines['working_state'])}"
            if not any(var in p.variables for p in parameters.values()):
                raise DatasheetError(f"{w}: working_state variable {var!r} is no bench's variable")
            out["working_state"][str(var)] = _window(win, w, f"working_state {var}")
    views = orvet.get("views")
    if views is not None:
        where = f"{path}:{orvet.lines['views']}"
        if not isinstance(views, dict):
            raise DatasheetError(f"{where}: orvet.views must be a mapping of view names")
        for view, decl in views.items():
            w = f"{path}:{views.lines.get(view, orvet.lines['views'])}"
            if view not in ("schematic", "extracted"):
                raise DatasheetError(f"{w}: unknown view {view!r}")
            if not isinstance(decl, dict) or set(decl) - {"conditions", "skip"}:
                raise DatasheetError(f"{w}: view {view!r} takes 'conditions' and 'skip'")
            skip = decl.get("skip") or []
            bad = [p for p in skip if p not in parameters]
            if bad:
                raise DatasheetError(f"{w}: view {view!r} skips unknown parameters {bad}")
            conds = decl.get("conditions") or {}
            if not isinstance(conds, dict) or not all(isinstance(v, list) for v in conds.values()):
                raise DatasheetError(f"{w}: view {view!r}: conditions map names to value lists")
            out["views"][str(view)] = {"conditions": {str(k): list(v) for k, v in conds.items()},
                                       "skip": list(skip)}
    return out


def _load_results(raw, parameters, path) -> dict[str, ResultSpec]:
    top = f"{path}:{raw.line}"
    if "orvet" not in raw:
        return {}
    orvet = _need(raw, "orvet", top, "the datasheet (section telling which figures to report)", dict)
    res = _need(orvet, "results", f"{path}:{raw.lines['orvet']}", "the orvet section", dict)
    if not res:
        raise DatasheetError(f"{path}:{orvet.lines['results']}: orvet.results is empty")
    out = {}
    for rname, r in res.items():
        line = res.lines[rname]
        where = f"{path}:{line}"
        if not isinstance(r, dict):
            raise DatasheetError(f"{where}: result {rname!r} must be a mapping")
        for key in ("row", "unit", "parameter", "variable"):
            _need(r, key, where, f"result {rname!r}")
        pnames = r["parameter"] if isinstance(r["parameter"], list) else [r["parameter"]]
        if not pnames:
            raise DatasheetError(f"{path}:{r.lines['parameter']}: result {rname!r}: no parameter")
        var = r["variable"]
        for pname in pnames:
            if pname not in parameters:
                raise DatasheetError(f"{path}:{r.lines['parameter']}: result {rname!r}: no parameter {pname!r} in the datasheet")
            if var not in parameters[pname].named_results:
                raise DatasheetError(
                    f"{path}:{r.lines['variable']}: result {rname!r}: parameter {pname!r} has no variable {var!r} "
                    f"(its variables: {parameters[pname].variables})")
        pname = pnames[0]
        valid = {}
        for vvar, win in (r.get("valid") or {}).items():
            w = f"{path}:{r.lines.get('valid', line)}"
            for p in pnames:
                if vvar not in parameters[p].variables:
                    raise DatasheetError(f"{w}: result {rname!r}: valid-if variable {vvar!r} is not "
                                         f"a variable of parameter {p!r}")
            valid[str(vvar)] = _window(win, w, f"result {rname!r} valid {vvar}")
        state_from = r.get("state_from") or []
        if not isinstance(state_from, list) or any(p not in parameters for p in state_from):
            raise DatasheetError(f"{path}:{r.lines.get('state_from', line)}: result {rname!r}: "
                                 f"state_from must list parameters of the datasheet")
        at_cond = r.get("at") or {}
        if not isinstance(at_cond, dict):
            raise DatasheetError(f"{path}:{r.lines['at']}: result {rname!r}: at must map "
                                 f"conditions to values")
        trace = r.get("trace")
        if trace is not None and (not isinstance(trace, str) or "/" in trace):
            raise DatasheetError(f"{path}:{r.lines['trace']}: result {rname!r}: trace must be a "
                                 f"file name the bench writes beside its data")
        method = r.get("method", "value")
        if method not in RESULT_METHODS:
            raise DatasheetError(f"{path}:{r.lines['method']}: result {rname!r}: method {method!r} is not one of {RESULT_METHODS}")
        unit = str(r["unit"])
        if method == "value" and unit not in UNIT_FROM_SI:
            raise DatasheetError(f"{path}:{r.lines['unit']}: result {rname!r}: unit {unit!r} is not one of {sorted(UNIT_FROM_SI)}")
        if method == "tc_box" and unit != "ppm/C":
            raise DatasheetError(f"{path}:{r.lines['unit']}: result {rname!r}: a box-method TC is in ppm/C, not {unit!r}")
        if method == "three_sigma" and unit not in UNIT_FROM_SI:
            raise DatasheetError(f"{path}:{r.lines['unit']}: result {rname!r}: unit {unit!r} is not one of {sorted(UNIT_FROM_SI)}")
        rng = r.get("range")
        if rng is not None:
            if (not isinstance(rng, list) or len(rng) != 2
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in rng)):
                raise DatasheetError(f"{path}:{r.lines['range']}: result {rname!r}: range must be [low, high]")
            rng = (float(rng[0]), float(rng[1]))
        curve = r.get("curve")
        if curve is not None:
            for p in pnames:
                param = parameters[p]
                if curve not in param.variables or not param.collate:
                    raise DatasheetError(
                        f"{path}:{r.lines['curve']}: result {rname!r}: curve {curve!r} must be a variable "
                        f"of parameter {p!r}, collated over its collate condition (collate: "
                        f"{param.collate!r})")
        out[rname] = ResultSpec(name=rname, line=line, row=str(r["row"]), unit=unit, parameter=pname,
                                variable=var, method=method, over=str(r.get("over", "temperature")),
                                range=rng, curve=curve, parameters=tuple(pnames), valid=valid,
                                trace=trace, state_from=tuple(state_from),
                                at={str(k): v for k, v in at_cond.items()})
    return out
