"""The specification a block is judged against, as data, and its checks.

The kit holds no specification of its own: the rows, items and condition sets
are read from a YAML file of the project (by default ``specification.yaml`` at
the top of the repository, or ``$ORVET_SPECIFICATION``), which copies the
project's specification page; ``parse_specification_md`` reads the markdown
tables of that page back and ``compare_with_md`` lists every difference
between the two, so a test keeps the data from drifting from the page.

Limits are not taken from here when a figure is judged: the judge reads each
figure's limit from the CACE datasheet that measured it (see orvet.datasheet)
and a test holds the datasheet's limits equal to the specification's.  Here a
row's ``lo``/``hi`` are parsed from its limit text, for that test.

Condition keys (what a sample's conditions may hold; a key a sample leaves
out is not there: no default is assumed):

=============  =========================================
key            meaning
=============  =========================================
corner         cornerMOSlv.lib section (mos_tt ...)
hbt            cornerHBT.lib section
res            cornerRES.lib section
cap            cornerCAP.lib section
temperature    C
vdd            V
vdd_min        V, low end of a supply sweep
vdd_max        V, high end of a supply sweep
frequency      Hz
iterations     Monte Carlo run number, also its seed
trim_code      trim code applied
=============  =========================================
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import yaml

# --------------------------------------------------------------------------
# Corner sets: the IHP SG13G2 kit's .lib sections (checked against $PDK_ROOT in tests).
# --------------------------------------------------------------------------

CORNER_SETS: dict[str, tuple[str, ...]] = {
    "cornerMOSlv": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "cornerHBT": ("hbt_typ", "hbt_bcs", "hbt_wcs"),
    "cornerRES": ("res_typ", "res_bcs", "res_wcs"),
    "cornerCAP": ("cap_typ", "cap_bcs", "cap_wcs"),
}
# Which condition key selects a section of each set.
CORNER_KEY: dict[str, str] = {
    "cornerMOSlv": "corner",
    "cornerHBT": "hbt",
    "cornerRES": "res",
    "cornerCAP": "cap",
}
TYPICAL: dict[str, str] = {
    "cornerMOSlv": "mos_tt",
    "cornerHBT": "hbt_typ",
    "cornerRES": "res_typ",
    "cornerCAP": "cap_typ",
}
# The two extremes judged per set for the acceptance rule.  For MOS the
# slow/fast pair is the one that moves the amplifier and start-up most.
EXTREMES: dict[str, tuple[str, str]] = {
    "cornerMOSlv": ("mos_ss", "mos_ff"),
    "cornerHBT": ("hbt_bcs", "hbt_wcs"),
    "cornerRES": ("res_bcs", "res_wcs"),
    "cornerCAP": ("cap_bcs", "cap_wcs"),
}

ANY = "<any>"  # a Need value meaning "the key must be present, any value"

# The order in which condition keys are printed (other keys follow, sorted).
CONDITION_KEYS = (
    "corner", "hbt", "res", "cap", "temperature", "vdd", "vdd_min", "vdd_max",
    "frequency", "iterations", "trim_code",
)

NOMINAL_TEMPERATURE_C = 27.0
VIEWS = ("schematic", "extracted")
PATHS = ("cace", "ngspice")


# --------------------------------------------------------------------------
# Data classes
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Need:
    """One condition a row must be judged at: key/value pairs a sample's
    recorded conditions must contain."""

    match: tuple[tuple[str, object], ...]

    @property
    def label(self) -> str:
        return ", ".join(f"{k}={v}" for k, v in self.match)


@dataclass(frozen=True)
class ConditionSet:
    """A named set of conditions a row is judged over.

    ``needs``: each must be matched by at least one sample.
    ``distinct``: (key, count): the samples must carry at least ``count``
    distinct values of ``key`` (the Monte Carlo set C1).
    ``depends_on``: item ids that must be built before this set can be.
    """

    name: str
    label: str
    needs: tuple[Need, ...] = ()
    distinct: tuple[str, int] | None = None
    depends_on: tuple[str, ...] = ()


@dataclass(frozen=True)
class Row:
    id: str
    text: str            # the "row" column, verbatim
    limit_text: str      # the "limit" column, verbatim
    kind: str            # "binding" | "stretch"
    title: str           # short name for printed lists
    unit: str            # unit figures of this row are printed in
    lo: float | None = None   # lower limit (inclusive) parsed from limit_text
    hi: float | None = None   # upper limit (inclusive) parsed from limit_text
    own: ConditionSet | None = None  # the row's own conditions (from its text)
    figure_name: str = ""    # what a figure is called before ``own`` is built
    temperature_range: tuple[float, float] | None = None
    section: str = ""
    vdd_range: tuple[float, float] | None = None   # a supply sweep the figure spans (R4)
    sweep_points: int = 0        # least temperatures of a corner set's sweep (R2)
    temperatures: tuple[float, ...] = ()   # judged at each of these at every set

    @property
    def binding(self) -> bool:
        return self.kind == "binding"

    @property
    def sides(self) -> tuple[str, ...]:
        """Which ends of the samples the specification holds against a limit."""
        s = []
        if self.lo is not None:
            s.append("min")
        if self.hi is not None:
            s.append("max")
        return tuple(s)

    def limit_str(self) -> str:
        return self.limit_text


@dataclass(frozen=True)
class Item:
    id: str
    text: str            # the "item" column, verbatim
    title: str           # short name for printed lists
    section: str


@dataclass(frozen=True)
class Limit:
    """A parsed limit cell."""

    form: str            # "band" | "max" | "min" | "deadline" | "measured"
    lo: float | None
    hi: float | None
    unit: str | None


class SpecParseError(ValueError):
    """The specification data or page cannot be read (message names file and line)."""


# --------------------------------------------------------------------------
# The specification data file
# --------------------------------------------------------------------------

def specification_path() -> Path:
    """The project's specification data: $ORVET_SPECIFICATION, else
    specification.yaml at the top of the repository that holds this kit."""
    env = os.environ.get("ORVET_SPECIFICATION")
    if env:
        return Path(env)
    return Path(__file__).resolve().parents[1] / "specification.yaml"


def _every_corner() -> tuple[Need, ...]:
    # "at every corner": each section of each set, the other sets typical (the typical
    # sections of the four sets are one and the same need)
    return tuple(dict.fromkeys(corner_need(cset, sec) for cset, sections in CORNER_SETS.items()
                               for sec in sections))


def corner_need(cset: str, section: str) -> Need:
    """A need for one section of one corner library with every other library at its
    typical section, all four named: a run at hbt_bcs also records corner mos_tt, and
    must not stand for the typical run."""
    return Need(tuple((CORNER_KEY[c], section if c == cset else TYPICAL[c]) for c in CORNER_SETS))


@dataclass
class Specification:
    path: Path
    rows: tuple[Row, ...]
    items: tuple[Item, ...]
    acceptance_items: tuple[Item, ...]
    monte_carlo_runs: int
    corner_sets: tuple[str, ...]
    text_numbers: dict[str, dict[str, object]]
    temperature_rows: tuple[str, ...] = ()
    temperatures: tuple[float, ...] = ()


def load_specification(path: str | os.PathLike | None = None) -> Specification:
    """Read a specification data file; SpecParseError names the file and line."""
    p = Path(path) if path is not None else specification_path()
    try:
        text = p.read_text(encoding="utf-8")
    except OSError as e:
        raise SpecParseError(f"{p}:0: cannot read the specification data: {e.strerror}") from e
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        raise SpecParseError(f"{p}:{mark.line + 1 if mark else 0}: not valid YAML: "
                             f"{getattr(e, 'problem', None) or e}") from e
    node = yaml.compose(text, Loader=yaml.SafeLoader)

    def line_of(*keys) -> int:
        n, line = node, 1
        for k in keys:
            nxt = None
            if isinstance(n, yaml.MappingNode):
                nxt = next((v for kn, v in n.value if kn.value == k), None)
            elif isinstance(n, yaml.SequenceNode) and isinstance(k, int) and k < len(n.value):
                nxt = n.value[k]
            if nxt is None:
                break
            n, line = nxt, nxt.start_mark.line + 1
        return line

    def bad(msg: str, *keys) -> SpecParseError:
        return SpecParseError(f"{p}:{line_of(*keys)}: {msg}")

    if not isinstance(data, dict) or not {"rows", "items", "acceptance"} <= set(data):
        raise bad("needs 'rows', 'items' and 'acceptance'")
    try:
        tsec = (data["acceptance"] or {}).get("temperatures") or {}
        t_rows = tuple(str(x) for x in tsec.get("rows") or ())
        t_values = tuple(float(x) for x in tsec.get("values") or ())
    except (TypeError, ValueError, AttributeError) as e:
        raise bad(f"acceptance.temperatures needs rows and values: {e}",
                  "acceptance", "temperatures") from e
    if bool(t_rows) != bool(t_values):
        raise bad("acceptance.temperatures needs both rows and values", "acceptance", "temperatures")
    rows = []
    for i, r in enumerate(data["rows"] or []):
        try:
            lim = parse_limit(str(r["limit"]))
            own = None
            if r.get("own") is not None:
                o = r["own"]
                needs = _every_corner() if o.get("every_corner") else tuple(
                    Need(tuple((str(k), v) for k, v in n.items())) for n in o.get("needs") or [])
                if str(r["id"]) in t_rows:
                    needs = at_temperatures(needs, t_values)
                dist = o.get("distinct")
                own = ConditionSet("own", str(o["label"]), needs=needs,
                                   distinct=(str(dist["key"]), int(dist["count"])) if dist else None,
                                   depends_on=tuple(o.get("depends_on") or ()))
            tr = r.get("temperature_range")
            vr = r.get("vdd_range")
            rows.append(Row(str(r["id"]), str(r["row"]), str(r["limit"]), str(r["kind"]),
                            str(r["title"]), str(r["unit"]), lo=lim.lo, hi=lim.hi, own=own,
                            figure_name=str(r.get("figure_name") or ""),
                            temperature_range=(float(tr[0]), float(tr[1])) if tr else None,
                            section=str(r["section"]),
                            vdd_range=(float(vr[0]), float(vr[1])) if vr else None,
                            sweep_points=int(r.get("sweep_points") or 0),
                            temperatures=t_values if str(r["id"]) in t_rows else ()))
        except (KeyError, TypeError, ValueError, IndexError) as e:
            raise bad(f"row {i + 1} cannot be read: {e}", "rows", i) from e
    items, acc = [], []
    for key, out, src in (("items", items, data["items"]),
                          ("acceptance", acc, (data["acceptance"] or {}).get("items"))):
        for i, it in enumerate(src or []):
            try:
                out.append(Item(str(it["id"]), str(it["item"]), str(it["title"]),
                                str(it["section"])))
            except (KeyError, TypeError) as e:
                raise bad(f"{key} entry {i + 1} cannot be read: {e}", key, i) from e
    try:
        runs = int(data["acceptance"]["monte_carlo_runs"])
        csets = tuple(data["acceptance"]["corner_sets"])
    except (KeyError, TypeError, ValueError) as e:
        raise bad(f"acceptance needs monte_carlo_runs and corner_sets: {e}", "acceptance") from e
    ids = [x.id for x in rows] + [x.id for x in items] + [x.id for x in acc]
    dup = sorted({x for x in ids if ids.count(x) > 1})
    if dup:
        raise bad(f"ids given twice: {dup}")
    unknown = sorted(set(t_rows) - {x.id for x in rows})
    if unknown:
        raise bad(f"acceptance.temperatures names rows that are not rows: {unknown}",
                  "acceptance", "temperatures")
    tn = {str(k): {str(kk): (tuple(vv) if isinstance(vv, list) else vv) for kk, vv in v.items()}
          for k, v in (data.get("text_numbers") or {}).items()}
    return Specification(p, tuple(rows), tuple(items), tuple(acc), runs, csets, tn,
                         t_rows, t_values)


def at_temperatures(needs: tuple[Need, ...], temps: tuple[float, ...]) -> tuple[Need, ...]:
    """Each need at each temperature (the page's "Temperature" paragraph); a need that
    names its own temperature keeps it."""
    if not temps:
        return tuple(needs)
    out = []
    for n in needs:
        if any(k == "temperature" for k, _ in n.match):
            out.append(n)
            continue
        out += [Need(n.match + (("temperature", t),)) for t in temps]
    return tuple(out)


MONTE_CARLO_SET = "montecarlo"
MONTE_CARLO_CORNER = "mc"     # the corner a Monte Carlo sample records (orvet.models)


def acceptance_sets(row: Row) -> tuple[ConditionSet, ...]:
    """The acceptance rule's condition sets for a binding row: typical is in the
    row's own set; here the two extremes of each corner set, and the Monte Carlo set."""
    out = []
    for cset, (a, b) in EXTREMES.items():
        needs = at_temperatures((corner_need(cset, a), corner_need(cset, b)), row.temperatures)
        # kept even where the row's own set holds it too (R2's ss and ff, R6's every
        # corner): a view that runs only the extremes (the extracted view) is judged on it
        out.append(ConditionSet(cset, f"{cset} extremes", needs=needs))
    # C1: the Monte Carlo set, every sample at each of the row's temperatures (R2: its
    # own sweep per sample).  R1's own set is already the Monte Carlo set after trim.
    if not (row.own is not None and row.own.distinct):
        mc = (Need((("corner", MONTE_CARLO_CORNER),)),)
        out.append(ConditionSet(MONTE_CARLO_SET, "Monte Carlo set (C1)",
                                needs=at_temperatures(mc, row.temperatures),
                                distinct=("iterations", MC_RUNS)))
    return tuple(out)


def condition_sets(row: Row) -> tuple[ConditionSet, ...]:
    """Every condition set a row is judged over: its own, then the acceptance sets."""
    sets = ()
    if row.own is not None:
        sets += (row.own,)
    if row.binding:
        sets += acceptance_sets(row)
    return sets


def condition_set(row: Row, name: str) -> ConditionSet:
    for cs in condition_sets(row):
        if cs.name == name:
            return cs
    raise KeyError(f"{row.id} has no condition set {name!r}; "
                   f"known: {[c.name for c in condition_sets(row)]}")


# --------------------------------------------------------------------------
# Parsing the specification page
# --------------------------------------------------------------------------

def spec_md_path() -> Path:
    """Where the specification page lives: $ORVET_SPEC_MD, else the shared folder beside
    the repository."""
    env = os.environ.get("ORVET_SPEC_MD")
    if env:
        return Path(env)
    repo = Path(__file__).resolve().parents[1]
    return repo.parent / "shared" / "specification.md"


def _cells(line: str) -> list[str]:
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        return []
    return [c.strip() for c in s[1:-1].split("|")]


def parse_specification_md(path: str | os.PathLike | None = None) -> dict:
    """Read the tables of the specification page.

    Returns ``{"rows": {id: {"row", "limit", "kind", "section", "line"}},
    "items": {id: {"item", "section", "line"}}, "acceptance": {"C1": {...},
    "corner_sets": [...]}}``.  Any table line that does not parse raises
    SpecParseError naming the file and line.
    """
    p = Path(path) if path is not None else spec_md_path()
    try:
        text = p.read_text(encoding="utf-8")
    except OSError as e:
        raise SpecParseError(f"{p}: cannot read the specification: {e}") from e
    rows: dict[str, dict] = {}
    items: dict[str, dict] = {}
    section = ""
    header: list[str] | None = None
    acceptance_text = None
    acceptance_line = 0
    temperature_text = None
    temperature_line = 0
    lines = text.splitlines()
    for n, line in enumerate(lines, start=1):
        if line.startswith("## "):
            section = line[3:].strip()
            header = None
            continue
        if line.startswith("Acceptance:"):
            acceptance_text, acceptance_line = line, n
        if line.startswith("Temperature:"):
            temperature_text, temperature_line = line, n
        cells = _cells(line)
        if not cells:
            header = None
            continue
        if header is None:
            header = cells
            if header not in (["id", "item"], ["id", "row", "limit", "kind"]):
                raise SpecParseError(f"{p}:{n}: unknown table header {cells}")
            continue
        if all(re.fullmatch(r"-+", c) for c in cells):
            continue
        if len(cells) != len(header):
            raise SpecParseError(f"{p}:{n}: {len(cells)} cells, header has {len(header)}")
        rid = cells[0]
        if not re.fullmatch(r"[A-Z]\d+", rid):
            raise SpecParseError(f"{p}:{n}: bad id {rid!r}")
        if rid in rows or rid in items:
            raise SpecParseError(f"{p}:{n}: id {rid} appears twice")
        if header == ["id", "item"]:
            items[rid] = {"item": cells[1], "section": section, "line": n}
        else:
            rows[rid] = {"row": cells[1], "limit": cells[2], "kind": cells[3],
                         "section": section, "line": n}
    if acceptance_text is None:
        raise SpecParseError(f"{p}: no 'Acceptance:' paragraph")
    m = re.search(r"(\d+) fixed-seed Monte Carlo runs \(C1\)", acceptance_text)
    if not m:
        raise SpecParseError(f"{p}:{acceptance_line}: acceptance paragraph names no "
                             "'N fixed-seed Monte Carlo runs (C1)'")
    corner_sets = re.findall(r"\bcorner[A-Za-z]+\b", acceptance_text)
    if temperature_text is None:
        raise SpecParseError(f"{p}: no 'Temperature:' paragraph")
    mt = re.search(r"((?:R\d+(?:, | and ))*R\d+) are judged at "
                  r"((?:-?\d+(?:\.\d+)?(?:, | and ))*-?\d+(?:\.\d+)?) C", temperature_text)
    if not mt:
        raise SpecParseError(f"{p}:{temperature_line}: temperature paragraph names no "
                             "'R.. are judged at T1, T2 and T3 C'")
    temperature = {"rows": re.findall(r"R\d+", mt.group(1)),
                   "values": [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", mt.group(2))],
                   "line": temperature_line}
    return {
        "rows": rows,
        "items": items,
        "acceptance": {"C1": {"runs": int(m.group(1)), "line": acceptance_line},
                       "corner_sets": corner_sets, "line": acceptance_line},
        "temperature": temperature,
        "path": str(p),
    }


_UNIT = r"([A-Za-z%/]+(?:/[A-Za-z]+)?)"


def parse_limit(text: str) -> Limit:
    """Parse one limit cell: '0.600 V +-0.5 %', '<= 60 ppm/C', '>= 50 dB',
    '50 us' (a deadline: an upper limit on a time), 'measured'."""
    t = text.strip()
    if t == "measured":
        return Limit("measured", None, None, None)
    try:
        m = re.fullmatch(r"([0-9.]+) (\S+) \+-([0-9.]+) %", t)
        if m:
            v, pct = Decimal(m.group(1)), Decimal(m.group(3))
            d = v * pct / Decimal(100)
            return Limit("band", float(v - d), float(v + d), m.group(2))
        m = re.fullmatch(r"(<=|>=) ([0-9.]+) (\S+)", t)
        if m:
            v = float(Decimal(m.group(2)))
            if m.group(1) == "<=":
                return Limit("max", None, v, m.group(3))
            return Limit("min", v, None, m.group(3))
        m = re.fullmatch(r"([0-9.]+) (s|ms|us|ns)", t)
        if m:
            return Limit("deadline", None, float(Decimal(m.group(1))), m.group(2))
    except InvalidOperation as e:
        raise SpecParseError(f"limit {text!r}: bad number") from e
    raise SpecParseError(f"limit {text!r}: form not understood")


def _numbers(text: str) -> list[float]:
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", text)]


def _row_text_problems(rid: str, text: str, spec: Specification) -> list[str]:
    """Check the condition numbers spec.py holds for a row against its text."""
    want = spec.text_numbers.get(rid)
    ROW_BY_ID = {r.id: r for r in spec.rows}  # noqa: N806
    if not want:
        return []
    nums = _numbers(text)
    out = []
    if "temperature" in want:
        m = re.search(r"(-?\d+(?:\.\d+)?) C\b", text)
        if not m or float(m.group(1)) != want["temperature"]:
            out.append(f"{rid}: temperature {want['temperature']} C not in {text!r}")
    if "temperature_range" in want:
        m = re.search(r"(-?\d+(?:\.\d+)?) to (-?\d+(?:\.\d+)?) C\b", text)
        got = (float(m.group(1)), float(m.group(2))) if m else None
        if got != want["temperature_range"] or \
                ROW_BY_ID[rid].temperature_range != want["temperature_range"]:
            out.append(f"{rid}: temperature range {ROW_BY_ID[rid].temperature_range} "
                       f"vs text {got}")
    if "corners" in want:
        m = re.search(r"at (\w+), (\w+) and (\w+)$", text)
        got = tuple(m.groups()) if m else None
        own = tuple(dict(n.match)["corner"].removeprefix("mos_")
                    for n in ROW_BY_ID[rid].own.needs)
        if got != want["corners"] or own != got:
            out.append(f"{rid}: corners {own} vs text {got}")
    if "vdd_range" in want:
        m = re.search(r"VDD (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) V", text)
        got = (float(m.group(1)), float(m.group(2))) if m else None
        if got != want["vdd_range"] or ROW_BY_ID[rid].vdd_range != got:
            out.append(f"{rid}: VDD range {ROW_BY_ID[rid].vdd_range} vs text {got}")
    if "frequency" in want:
        m = re.search(r"at (\d+(?:\.\d+)?) Hz", text)
        got = float(m.group(1)) if m else None
        need = dict(ROW_BY_ID[rid].own.needs[0].match)
        if got != want["frequency"] or need["frequency"] != got:
            out.append(f"{rid}: frequency {need['frequency']} vs text {got}")
    if "ramp" in want:
        m = re.search(r"ramped (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) V in (\d+(?:\.\d+)?) us",
                      text)
        got = tuple(float(x) for x in m.groups()) if m else None
        if got != want["ramp"]:
            out.append(f"{rid}: ramp {want['ramp']} vs text {got}")
        m = re.search(r"within (\d+(?:\.\d+)?) % by (\d+(?:\.\d+)?) us", text)
        got2 = (float(m.group(1)), float(m.group(2))) if m else None
        if got2 != (want["settle_percent"], want["settle_by_us"]) or \
                ROW_BY_ID[rid].hi != want["settle_by_us"]:
            out.append(f"{rid}: settling {want['settle_percent']} % by "
                       f"{ROW_BY_ID[rid].hi} us vs text {got2}")
    if not nums:
        out.append(f"{rid}: no numbers in {text!r}")
    return out


def compare_with_md(parsed: dict, spec: Specification | None = None) -> list[str]:
    """Every difference between the specification data (``spec``, default the
    project's) and the parsed page.
    An empty list means they agree on every id, text, limit, unit and kind."""
    spec = spec or SPEC
    ROW_BY_ID = {r.id: r for r in spec.rows}  # noqa: N806
    ITEMS, MC_RUNS = spec.items, spec.monte_carlo_runs  # noqa: N806
    diffs: list[str] = []
    md_rows, md_items = parsed["rows"], parsed["items"]
    for rid in sorted(set(md_rows) - set(ROW_BY_ID)):
        diffs.append(f"{rid}: row on the page, missing from spec.py")
    for rid in sorted(set(ROW_BY_ID) - set(md_rows)):
        diffs.append(f"{rid}: row in spec.py, missing from the page")
    table_items = {i.id: i for i in ITEMS}
    for iid in sorted(set(md_items) - set(table_items)):
        diffs.append(f"{iid}: item on the page, missing from spec.py")
    for iid in sorted(set(table_items) - set(md_items)):
        diffs.append(f"{iid}: item in spec.py, missing from the page")
    for rid, md in md_rows.items():
        row = ROW_BY_ID.get(rid)
        if row is None:
            continue
        if md["row"] != row.text:
            diffs.append(f"{rid}: text {row.text!r} vs page {md['row']!r}")
        if md["kind"] != row.kind:
            diffs.append(f"{rid}: kind {row.kind!r} vs page {md['kind']!r}")
        if md["limit"] != row.limit_text:
            diffs.append(f"{rid}: limit text {row.limit_text!r} vs page {md['limit']!r}")
        if md["section"] != row.section:
            diffs.append(f"{rid}: section {row.section!r} vs page {md['section']!r}")
        try:
            lim = parse_limit(md["limit"])
        except SpecParseError as e:
            diffs.append(f"{rid}: {e}")
            continue
        if lim.form == "measured":
            if row.lo is not None or row.hi is not None or row.kind != "stretch":
                diffs.append(f"{rid}: page says measured, spec.py has limits "
                             f"lo={row.lo} hi={row.hi} kind={row.kind}")
            continue
        if lim.unit != row.unit:
            diffs.append(f"{rid}: unit {row.unit!r} vs page {lim.unit!r}")
        for side, mine, theirs in (("lower", row.lo, lim.lo), ("upper", row.hi, lim.hi)):
            if (mine is None) != (theirs is None) or \
                    (mine is not None and abs(mine - theirs) > 1e-12 * max(1.0, abs(mine))):
                diffs.append(f"{rid}: {side} limit {mine} vs page {theirs}")
        diffs.extend(_row_text_problems(rid, md["row"], spec))
    for iid, md in md_items.items():
        item = table_items.get(iid)
        if item is None:
            continue
        if md["item"] != item.text:
            diffs.append(f"{iid}: text {item.text!r} vs page {md['item']!r}")
        if md["section"] != item.section:
            diffs.append(f"{iid}: section {item.section!r} vs page {md['section']!r}")
    acc = parsed["acceptance"]
    if acc["C1"]["runs"] != MC_RUNS:
        diffs.append(f"C1: {MC_RUNS} Monte Carlo runs vs page {acc['C1']['runs']}")
    if list(acc["corner_sets"]) != list(spec.corner_sets):
        diffs.append(f"corner sets {list(spec.corner_sets)} vs page {acc['corner_sets']}")
    temp = parsed.get("temperature") or {}
    if list(temp.get("rows") or []) != list(spec.temperature_rows):
        diffs.append(f"rows judged at each temperature {list(spec.temperature_rows)} vs page "
                     f"{temp.get('rows')}")
    if list(temp.get("values") or []) != list(spec.temperatures):
        diffs.append(f"temperatures {list(spec.temperatures)} vs page {temp.get('values')}")
    if list(spec.corner_sets) != list(CORNER_SETS):
        diffs.append(f"corner sets {list(spec.corner_sets)} of the data vs the kit's "
                     f"{list(CORNER_SETS)}")
    return diffs



# --------------------------------------------------------------------------
# The project's specification, loaded once
# --------------------------------------------------------------------------

SPEC: Specification = load_specification()
ROWS: tuple[Row, ...] = SPEC.rows
ITEMS: tuple[Item, ...] = SPEC.items
ACCEPTANCE_ITEMS: tuple[Item, ...] = SPEC.acceptance_items
MC_RUNS: int = SPEC.monte_carlo_runs
ROW_TEXT_NUMBERS: dict[str, dict[str, object]] = SPEC.text_numbers
ROW_BY_ID: dict[str, Row] = {r.id: r for r in ROWS}
ITEM_BY_ID: dict[str, Item] = {i.id: i for i in ITEMS + ACCEPTANCE_ITEMS}
BINDING_ROWS: tuple[Row, ...] = tuple(r for r in ROWS if r.binding)
STRETCH_ROWS: tuple[Row, ...] = tuple(r for r in ROWS if not r.binding)
