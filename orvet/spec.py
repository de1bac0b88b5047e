"""The Orvet specification as data.

Every id, limit, unit and kind of the project specification (the shared
``specification.md``) is written out here once, so that the judge can hold
figures against it.  ``parse_specification_md`` reads the markdown tables back
and ``compare_with_md`` lists every difference between the two; a test runs the
comparison, so this module cannot drift from the page it copies.

Condition keys used by results samples (a key left out takes its default):

=============  =========================================  ============
key            meaning                                    default
=============  =========================================  ============
corner         cornerMOSlv.lib section (mos_tt ...)       (required)
hbt            cornerHBT.lib section                      hbt_typ
res            cornerRES.lib section                      res_typ
cap            cornerCAP.lib section                      cap_typ
temperature    C                                          27
vdd            V                                          1.2
vdd_min        V, low end of a supply sweep (R4)          none
vdd_max        V, high end of a supply sweep (R4)         none
frequency      Hz, PSRR frequency (R5)                    none
iterations     Monte Carlo run number, also its seed      none (no MC)
trim_code      trim code applied (T1)                     none (untrimmed)
=============  =========================================  ============
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

# --------------------------------------------------------------------------
# Corner sets: the kit's .lib sections (checked against $PDK_ROOT in tests).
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

# Defaults a sample's conditions take for keys it leaves out.
CONDITION_DEFAULTS: dict[str, object] = {
    "hbt": "hbt_typ",
    "res": "res_typ",
    "cap": "cap_typ",
    "temperature": 27,
    "vdd": 1.2,
}
CONDITION_KEYS = (
    "corner", "hbt", "res", "cap", "temperature", "vdd", "vdd_min", "vdd_max",
    "frequency", "iterations", "trim_code",
)

NOMINAL_TEMPERATURE_C = 27.0
BLOCK = "bgr"
BLOCK_CELLS = ("bgr", "bgr_core")
VIEWS = ("schematic", "extracted")
PATHS = ("cace", "ngspice")


# --------------------------------------------------------------------------
# Data classes
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Need:
    """One condition a row must be judged at: key/value pairs a sample's
    conditions (after defaults) must contain."""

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
    unit: str            # unit figures of this row carry in results files
    lo: float | None = None   # lower limit (inclusive), None if none
    hi: float | None = None   # upper limit (inclusive), None if none
    own: ConditionSet | None = None  # the row's own conditions (from its text)
    figure_name: str = ""    # what a figure is called before ``own`` is built
    temperature_range: tuple[float, float] | None = None  # R2 only
    section: str = ""

    @property
    def binding(self) -> bool:
        return self.kind == "binding"

    @property
    def sides(self) -> tuple[str, ...]:
        """Which ends of the samples are held against a limit."""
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


# --------------------------------------------------------------------------
# The specification
# --------------------------------------------------------------------------

S_KIT = "The kit"
S_UC1 = "Use case 1: the reference (block `bgr`)"
S_UC2 = "Use case 2: trim and calibration"
S_UC3 = "Use case 3: layout sign-off"
S_UC4 = "Use case 4: the neighbour (block `gmc`)"
S_VIEWS = "Hand-over views"
S_LATER = "For a later release"

MC_RUNS = 30  # C1

_TT = Need((("corner", "mos_tt"),))


def _every_corner() -> tuple[Need, ...]:
    # "at every corner": each section of each set, the other sets typical.
    needs = []
    for cset, sections in CORNER_SETS.items():
        key = CORNER_KEY[cset]
        for sec in sections:
            if key == "corner":
                needs.append(Need((("corner", sec),)))
            else:
                needs.append(Need((("corner", "mos_tt"), (key, sec))))
    return tuple(needs)


ROWS: tuple[Row, ...] = (
    Row("R1", "VREF after trim, 27 C, over the Monte Carlo set", "0.600 V +-0.5 %",
        "binding", "VREF", "V", lo=0.597, hi=0.603,
        own=ConditionSet(
            "own", "trim (T1) and Monte Carlo set (C1)",
            needs=(Need((("corner", "mos_tt"), ("temperature", 27), ("trim_code", ANY))),),
            distinct=("iterations", MC_RUNS), depends_on=("T1", "C1")),
        figure_name="untrimmed VREF", section=S_UC1),
    Row("R2", "temperature coefficient, box method, -40 to 125 C, at tt, ss and ff",
        "<= 60 ppm/C", "binding", "temperature coefficient", "ppm/C", hi=60.0,
        own=ConditionSet(
            "own", "tt, ss and ff",
            needs=(Need((("corner", "mos_tt"),)), Need((("corner", "mos_ss"),)),
                   Need((("corner", "mos_ff"),)))),
        temperature_range=(-40.0, 125.0), section=S_UC1),
    Row("R3", "supply current", "<= 20 uA", "binding", "supply current", "uA",
        hi=20.0, own=ConditionSet("own", "tt", needs=(_TT,)), section=S_UC1),
    Row("R4", "line regulation, VDD 1.08 to 1.32 V", "<= 3 mV/V", "binding",
        "line regulation", "mV/V", hi=3.0,
        own=ConditionSet("own", "tt, VDD 1.08 to 1.32 V", needs=(
            Need((("corner", "mos_tt"), ("vdd_min", 1.08), ("vdd_max", 1.32))),)),
        section=S_UC1),
    Row("R5", "PSRR at 100 Hz", ">= 50 dB", "binding", "PSRR", "dB", lo=50.0,
        own=ConditionSet("own", "tt, 100 Hz", needs=(
            Need((("corner", "mos_tt"), ("frequency", 100))),)),
        section=S_UC1),
    Row("R6", "start-up: VDD ramped 0 to 1.2 V in 10 us, settles within 1 % by 50 us, "
        "at every corner", "50 us", "binding", "start-up settling time", "us", hi=50.0,
        own=ConditionSet("own", "every corner", needs=_every_corner()),
        section=S_UC1),
    Row("S1", "output noise 0.1 to 10 Hz, sized from .noise", "measured", "stretch",
        "output noise 0.1 to 10 Hz", "uVrms", section=S_UC1),
    Row("S2", "untrimmed 3-sigma spread of VREF", "measured", "stretch",
        "untrimmed 3-sigma VREF spread", "mV", section=S_UC1),
    Row("S3", "area", "measured", "stretch", "area", "um2", section=S_UC1),
)

# Conditions behind the R-row numbers that live in the row text, for the
# comparison with the page (each must appear in that text).
ROW_TEXT_NUMBERS: dict[str, dict[str, object]] = {
    "R1": {"temperature": 27.0},
    "R2": {"temperature_range": (-40.0, 125.0), "corners": ("tt", "ss", "ff")},
    "R4": {"vdd_range": (1.08, 1.32)},
    "R5": {"frequency": 100.0},
    "R6": {"ramp": (0.0, 1.2, 10.0), "settle_percent": 1.0, "settle_by_us": 50.0},
}

ITEMS: tuple[Item, ...] = (
    Item("K1", "CACE datasheets (format 5.2) drive xschem test benches run by ngspice 45",
         "CACE datasheets driving xschem benches", S_KIT),
    Item("K2", "if CACE fails or is missing, the same datasheet and benches run through "
         "plain batch ngspice; the report names the path that ran",
         "plain-ngspice fallback path", S_KIT),
    Item("K3", "one judge holds every figure against this table; one printed unmet list; "
         "a row once met fails CI when missed; stretch rows are measured and printed "
         "and gate nothing", "one judge, one unmet list, met rows gate CI", S_KIT),
    Item("K4", "a raw-sweep script, independent of CACE and of the bench templates, "
         "agrees with the datasheet's TC and PSRR", "raw-sweep agreement on TC and PSRR",
         S_KIT),
    Item("K5", "generated datasheet (markdown with plots) naming the run (command and "
         "commit) behind each figure", "generated datasheet naming the run", S_KIT),
    Item("K6", "a make target that runs 500 Monte Carlo samples",
         "500-sample Monte Carlo make target", S_KIT),
    Item("K7", "no release is cut while the unmet list holds a row, except a row that "
         "analysis and three recorded attempts show out of reach, printed with its best "
         "figure and named in the release notes", "release rule", S_KIT),
    Item("T1", "a 5-bit rppd trim with switch devices, inside `bgr`", "5-bit rppd trim",
         S_UC2),
    Item("T2", "the calibrator picks a code for each Monte Carlo sample from one 27 C "
         "measurement, then re-simulates the sample over temperature", "calibrator", S_UC2),
    Item("T3", "post-trim yield printed against R1", "post-trim yield against R1", S_UC2),
    Item("T4", "the untrimmed spread lies inside the trim range",
         "untrimmed spread inside trim range", S_UC2),
    Item("T5", "a planted code table in reverse order fails",
         "planted reversed code table fails", S_UC2),
    Item("L1", "`bgr` laid out whole with klayout.db, using SG13_dev PCells where they load",
         "layout of bgr", S_UC3),
    Item("L2", "the npn array common-centroid with dummies; the amplifier input pair and "
         "the resistor ladder guarded", "common-centroid npn array, guards", S_UC3),
    Item("L3", "zero errors on the kit's full KLayout DRC deck (density and fill only on a "
         "finished tile)", "clean full DRC", S_UC3),
    Item("L4", "LVS match with pins and device sizes: no property errors, no black box of "
         "our own cells", "LVS match", S_UC3),
    Item("L5", "after RC extraction every binding row still holds",
         "binding rows hold after RC extraction", S_UC3),
    Item("L6", "a layout rule check fails when the guard ring around the npn array is "
         "removed", "guard-ring removal caught", S_UC3),
    Item("F1", "planted: emitter ratio set to 1:1 breaks R2", "planted 1:1 emitter ratio",
         S_UC3),
    Item("F2", "planted: start-up path opened breaks R6", "planted open start-up path", S_UC3),
    Item("F3", "planted: one trim segment shorted in the layout is caught by LVS",
         "planted shorted trim segment", S_UC3),
    Item("F4", "planted: a key device mis-sized is caught by the specification check",
         "planted mis-sized device", S_UC3),
    Item("F5", "planted: a net shorted in the layout, and a net opened, are caught by LVS",
         "planted short and open", S_UC3),
    Item("F6", "planted: a spacing cut is caught by DRC", "planted spacing cut", S_UC3),
    Item("F7", "damaged copy: one device's W or L just past the LVS setup's tolerance fails "
         "LVS", "W/L just past LVS tolerance", S_UC3),
    Item("F8", "damaged copy: two ports swapped in the subcircuit line fails LVS",
         "swapped ports", S_UC3),
    Item("G1", "a second-order gm-C low-pass biased from the reference's current output, "
         "built from degenerated sg13_lv_nmos transconductors and cap_cmim",
         "gm-C low-pass", S_UC4),
    Item("G2", "it runs through the same kit at schematic level",
         "gm-C through the kit", S_UC4),
    Item("G3", "corner-frequency rows, stretch", "gm-C corner-frequency rows", S_UC4),
    Item("G4", "the kit re-tunes the filter corner through the reference's trim code",
         "filter re-tune through trim code", S_UC4),
    Item("V1", "xschem symbol of `bgr`", "xschem symbol", S_VIEWS),
    Item("V2", "LEF of `bgr`", "LEF", S_VIEWS),
    Item("V3", "Verilog-A model of `bgr`, compiled by OpenVAF and checked against the "
         "transistor-level sweep", "Verilog-A model", S_VIEWS),
    Item("V4", "the generated datasheet", "generated datasheet", S_VIEWS),
    Item("X1", "layout of the gm-C filter", "gm-C layout", S_LATER),
    Item("X2", "switched-capacitor variants of the filter", "switched-capacitor filters",
         S_LATER),
)

# The acceptance set (from the "Acceptance" paragraph, not a table).
ACCEPTANCE_ITEMS: tuple[Item, ...] = (
    Item("C1", f"{MC_RUNS} fixed-seed Monte Carlo runs", "Monte Carlo acceptance set",
         "Acceptance"),
)

ROW_BY_ID: dict[str, Row] = {r.id: r for r in ROWS}
ITEM_BY_ID: dict[str, Item] = {i.id: i for i in ITEMS + ACCEPTANCE_ITEMS}
BINDING_ROWS: tuple[Row, ...] = tuple(r for r in ROWS if r.binding)
STRETCH_ROWS: tuple[Row, ...] = tuple(r for r in ROWS if not r.binding)


def acceptance_sets(row: Row) -> tuple[ConditionSet, ...]:
    """The acceptance rule's condition sets for a binding row: typical is in the
    row's own set; here the two extremes of each corner set, leaving out a set
    whose every condition the row's own set already holds (R2's ss and ff,
    R6's every corner)."""
    own = set(row.own.needs) if row.own is not None else set()
    out = []
    for cset, (a, b) in EXTREMES.items():
        key = CORNER_KEY[cset]
        if key == "corner":
            needs = (Need((("corner", a),)), Need((("corner", b),)))
        else:
            needs = (Need((("corner", "mos_tt"), (key, a))),
                     Need((("corner", "mos_tt"), (key, b))))
        if not set(needs) <= own:
            out.append(ConditionSet(cset, f"{cset} extremes", needs=needs))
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
# Parsing specification.md
# --------------------------------------------------------------------------

class SpecParseError(ValueError):
    pass


def spec_md_path() -> Path:
    """Where specification.md lives: $ORVET_SPEC_MD, else <repo>/../shared/."""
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
    """Read the tables of specification.md.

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
    lines = text.splitlines()
    for n, line in enumerate(lines, start=1):
        if line.startswith("## "):
            section = line[3:].strip()
            header = None
            continue
        if line.startswith("Acceptance:"):
            acceptance_text, acceptance_line = line, n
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
    return {
        "rows": rows,
        "items": items,
        "acceptance": {"C1": {"runs": int(m.group(1)), "line": acceptance_line},
                       "corner_sets": corner_sets, "line": acceptance_line},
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


def _row_text_problems(rid: str, text: str) -> list[str]:
    """Check the condition numbers spec.py holds for a row against its text."""
    want = ROW_TEXT_NUMBERS.get(rid)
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
        need = dict(ROW_BY_ID[rid].own.needs[0].match)
        if got != want["vdd_range"] or (need["vdd_min"], need["vdd_max"]) != got:
            out.append(f"{rid}: VDD range {(need['vdd_min'], need['vdd_max'])} vs text {got}")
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


def compare_with_md(parsed: dict) -> list[str]:
    """Every difference between this module and a parsed specification.md.
    An empty list means they agree on every id, text, limit, unit and kind."""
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
        diffs.extend(_row_text_problems(rid, md["row"]))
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
    if list(acc["corner_sets"]) != list(CORNER_SETS):
        diffs.append(f"corner sets {list(CORNER_SETS)} vs page {acc['corner_sets']}")
    return diffs


__all__ = [
    "ANY", "ACCEPTANCE_ITEMS", "BINDING_ROWS", "BLOCK", "BLOCK_CELLS", "CONDITION_DEFAULTS",
    "CONDITION_KEYS", "CORNER_KEY", "CORNER_SETS", "ConditionSet", "EXTREMES", "ITEMS",
    "ITEM_BY_ID", "Item", "Limit", "MC_RUNS", "NOMINAL_TEMPERATURE_C", "Need", "PATHS",
    "ROWS", "ROW_BY_ID", "Row", "STRETCH_ROWS", "SpecParseError", "TYPICAL", "VIEWS",
    "acceptance_sets", "compare_with_md", "condition_set", "condition_sets", "parse_limit",
    "parse_specification_md", "spec_md_path",
]
