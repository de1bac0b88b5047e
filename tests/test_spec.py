"""orvet.spec against the shared specification page and the kit's corner files."""

import os
import re
from pathlib import Path

import pytest

from orvet import spec as S


def _md_text() -> str:
    p = S.spec_md_path()
    # A missing page is a failure, never a skip.
    assert p.is_file(), f"specification page not found at {p} (set ORVET_SPEC_MD)"
    return p.read_text(encoding="utf-8")


def test_spec_py_matches_specification_md():
    parsed = S.parse_specification_md()
    diffs = S.compare_with_md(parsed)
    assert diffs == [], "\n".join(diffs)


def test_every_id_of_the_page_is_in_spec_py():
    parsed = S.parse_specification_md()
    ids = set(parsed["rows"]) | set(parsed["items"])
    expected = ({f"R{i}" for i in range(1, 7)} | {f"S{i}" for i in range(1, 4)}
                | {f"K{i}" for i in range(1, 8)} | {f"T{i}" for i in range(1, 6)}
                | {f"L{i}" for i in range(1, 7)} | {f"F{i}" for i in range(1, 9)}
                | {f"G{i}" for i in range(1, 5)} | {f"V{i}" for i in range(1, 5)}
                | {"X1", "X2"})
    assert ids == expected
    assert set(S.ROW_BY_ID) | set(S.ITEM_BY_ID) == expected | {"C1"}
    assert parsed["acceptance"]["C1"]["runs"] == S.MC_RUNS == 30


def test_binding_limits_exact():
    r = S.ROW_BY_ID
    assert (r["R1"].lo, r["R1"].hi, r["R1"].unit) == (0.597, 0.603, "V")
    assert (r["R2"].lo, r["R2"].hi, r["R2"].unit) == (None, 60.0, "ppm/C")
    assert r["R2"].temperature_range == (-40.0, 125.0)
    assert (r["R3"].lo, r["R3"].hi, r["R3"].unit) == (None, 20.0, "uA")
    assert (r["R4"].lo, r["R4"].hi, r["R4"].unit) == (None, 3.0, "mV/V")
    assert (r["R5"].lo, r["R5"].hi, r["R5"].unit) == (50.0, None, "dB")
    assert (r["R6"].lo, r["R6"].hi, r["R6"].unit) == (None, 50.0, "us")
    assert all(not x.binding and x.lo is None and x.hi is None for x in S.STRETCH_ROWS)
    assert [x.id for x in S.BINDING_ROWS] == ["R1", "R2", "R3", "R4", "R5", "R6"]


GARBLES = [
    ("<= 20 uA", "<= 21 uA"),
    ("<= 20 uA", "<= 20 mA"),
    ("0.600 V +-0.5 %", "0.600 V +-0.6 %"),
    ("0.600 V +-0.5 %", "0.601 V +-0.5 %"),
    ("<= 60 ppm/C", "<= 61 ppm/C"),
    ("<= 3 mV/V", "<= 3.5 mV/V"),
    (">= 50 dB", ">= 49 dB"),
    (">= 50 dB", "<= 50 dB"),
    ("| 50 us |", "| 40 us |"),
    ("-40 to 125 C", "-40 to 120 C"),
    ("at tt, ss and ff", "at tt, sf and ff"),
    ("VDD 1.08 to 1.32 V", "VDD 1.08 to 1.30 V"),
    ("PSRR at 100 Hz", "PSRR at 1000 Hz"),
    ("in 10 us", "in 20 us"),
    ("within 1 %", "within 2 %"),
    ("| supply current | <= 20 uA | binding |", "| supply current | <= 20 uA | stretch |"),
    ("| area | measured | stretch |", "| area | <= 1 mm2 | stretch |"),
    ("30 fixed-seed", "20 fixed-seed"),
    ("are judged at -40, 27 and 125 C", "are judged at -40, 27 and 120 C"),
    ("are judged at -40, 27 and 125 C", "are judged at -40 and 125 C"),
    ("so R3, R4, R5 and R6 are judged", "so R3, R4 and R5 are judged"),
    ("Temperature: the reference", "Temperatures: the reference"),
    ("cornerRES and cornerCAP", "cornerRES and cornerDIO"),
    ("| K6 | a make target that runs 500 Monte Carlo samples |",
     "| K6 | a make target that runs 50 Monte Carlo samples |"),
    ("| X2 | switched-capacitor variants of the filter |\n", ""),
    ("| X2 | switched-capacitor variants of the filter |",
     "| X2 | switched-capacitor variants of the filter |\n| X3 | a new item |"),
]


@pytest.mark.parametrize("old,new", GARBLES, ids=[f"{i}:{o[:20]}" for i, (o, n) in
                                                   enumerate(GARBLES)])
def test_garbled_copy_of_the_page_fails_the_comparison(tmp_path, old, new):
    text = _md_text()
    assert text.count(old) == 1, f"garble anchor {old!r} not unique on the page"
    bad = tmp_path / "specification.md"
    bad.write_text(text.replace(old, new), encoding="utf-8")
    try:
        diffs = S.compare_with_md(S.parse_specification_md(bad))
    except S.SpecParseError as e:   # an unparsable page also fails the comparison
        diffs = [str(e)]
    assert diffs, f"garbling {old!r} -> {new!r} went unnoticed"


def test_missing_page_raises(tmp_path):
    with pytest.raises(S.SpecParseError, match="nowhere.md"):
        S.parse_specification_md(tmp_path / "nowhere.md")


def test_env_override_names_the_page(monkeypatch, tmp_path):
    monkeypatch.setenv("ORVET_SPEC_MD", str(tmp_path / "x.md"))
    assert S.spec_md_path() == tmp_path / "x.md"
    monkeypatch.delenv("ORVET_SPEC_MD")
    assert S.spec_md_path() == Path(S.__file__).resolve().parents[2] / "shared" / \
        "specification.md"


def test_bad_table_line_names_file_and_line(tmp_path):
    text = _md_text()
    lines = text.splitlines()
    n = next(i for i, l in enumerate(lines) if l.startswith("| R3 |"))
    lines[n] = "| R3 | supply current | <= 20 uA |"
    bad = tmp_path / "spec.md"
    bad.write_text("\n".join(lines), encoding="utf-8")
    with pytest.raises(S.SpecParseError, match=rf"spec.md:{n + 1}:"):
        S.parse_specification_md(bad)


def test_parse_limit_forms():
    assert S.parse_limit("0.600 V +-0.5 %") == S.Limit("band", 0.597, 0.603, "V")
    assert S.parse_limit("<= 60 ppm/C") == S.Limit("max", None, 60.0, "ppm/C")
    assert S.parse_limit(">= 50 dB") == S.Limit("min", 50.0, None, "dB")
    assert S.parse_limit("50 us") == S.Limit("deadline", None, 50.0, "us")
    assert S.parse_limit("measured") == S.Limit("measured", None, None, None)
    for bad in ("about 50 dB", "50 dB", "== 3 V", ""):
        with pytest.raises(S.SpecParseError):
            S.parse_limit(bad)


def test_corner_sections_exist_in_the_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: cannot check the corner sections"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    for cset, sections in S.CORNER_SETS.items():
        lib = models / f"{cset}.lib"
        assert lib.is_file(), f"{lib} missing"
        found = set(re.findall(r"^\.LIB\s+(\S+)", lib.read_text(), flags=re.M | re.I))
        plain = {s for s in found if not s.endswith(("_mismatch", "_stat"))}
        assert plain == set(sections), f"{cset}: kit has {sorted(plain)}"
        assert S.TYPICAL[cset] in sections
        assert set(S.EXTREMES[cset]) <= set(sections)


def test_condition_sets_per_row():
    names = {r.id: [c.name for c in S.condition_sets(r)] for r in S.BINDING_ROWS}
    # R1 after trim: its own set is the Monte Carlo set
    assert names["R1"] == ["own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP"]
    for rid in ("R3", "R4", "R5"):
        assert names[rid] == ["own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP",
                              "montecarlo"]
    # R2's own set holds ss and ff and R6's every corner; their extremes are still sets of
    # their own (the extracted view runs only the MOS extremes)
    assert names["R2"] == ["own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP",
                           "montecarlo"]
    assert names["R6"] == ["own", "cornerMOSlv", "cornerHBT", "cornerRES", "cornerCAP",
                           "montecarlo"]
    assert S.condition_set(S.ROW_BY_ID["R1"], "own").depends_on == ("T1", "C1")
    assert S.condition_set(S.ROW_BY_ID["R1"], "own").distinct == ("iterations", 30)
    assert S.condition_set(S.ROW_BY_ID["R3"], "montecarlo").distinct == ("iterations", 30)
    # R6 "at every corner": every section of every set (the four typical sections are one
    # run), at each temperature
    distinct = 1 + sum(len(v) - 1 for v in S.CORNER_SETS.values())
    assert distinct == 11
    assert len(S.ROW_BY_ID["R6"].own.needs) == 3 * distinct


def test_rows_are_judged_at_the_pages_temperatures():
    """The page's "Temperature" paragraph: R3-R6 at -40, 27 and 125 C at every corner set
    and in the Monte Carlo set; R2 over its own sweep (no fixed temperature); R1 at 27 C."""
    temps = (-40.0, 27.0, 125.0)
    for rid in ("R3", "R4", "R5", "R6"):
        row = S.ROW_BY_ID[rid]
        assert row.temperatures == temps
        for cs in S.condition_sets(row):
            at = sorted({dict(n.match)["temperature"] for n in cs.needs})
            assert at == sorted(temps), (rid, cs.name, at)
            # every corner of the set at every temperature
            corners = {tuple(kv for kv in n.match if kv[0] != "temperature") for n in cs.needs}
            assert len(cs.needs) == len(corners) * len(temps), (rid, cs.name)
    r2 = S.ROW_BY_ID["R2"]
    assert r2.temperatures == () and r2.sweep_points == 8
    assert all("temperature" not in dict(n.match) for cs in S.condition_sets(r2) for n in cs.needs)
    assert [dict(n.match)["temperature"] for n in S.ROW_BY_ID["R1"].own.needs] == [27]
    with pytest.raises(KeyError):
        S.condition_set(S.ROW_BY_ID["R3"], "cornerDIO")


# The specification data file (what the judge and the tests read) against the page: a
# garbled copy of the data must fail the same comparison.
DATA_GARBLES = [
    ("limit: <= 20 uA", "limit: <= 21 uA"),
    ("limit: <= 60 ppm/C", "limit: <= 59 ppm/C"),
    ("limit: '>= 50 dB'", "limit: '>= 51 dB'"),
    ("limit: 0.600 V +-0.5 %", "limit: 0.600 V +-0.4 %"),
    ("kind: binding\n  section: 'Use case 1: the reference (block `bgr`)'\n  title: supply current",
     "kind: stretch\n  section: 'Use case 1: the reference (block `bgr`)'\n  title: supply current"),
    ("    - corner: mos_ss\n", "    - corner: mos_sf\n"),
    ("  monte_carlo_runs: 30", "  monte_carlo_runs: 20"),
    ("  - -40.0\n  - 125.0", "  - -40.0\n  - 120.0"),
    ("    - -40.0\n    - 27.0\n    - 125.0", "    - -40.0\n    - 25.0\n    - 125.0"),
    ("    - R5\n    - R6\n", "    - R5\n"),
    ("  vdd_range:\n  - 1.08\n  - 1.32", "  vdd_range:\n  - 1.08\n  - 1.3"),
]


@pytest.mark.parametrize("old,new", DATA_GARBLES, ids=[o[:24] for o, _ in DATA_GARBLES])
def test_garbled_specification_data_fails_the_comparison(tmp_path, old, new):
    text = S.specification_path().read_text()
    assert old in text, old
    p = tmp_path / "specification.yaml"
    p.write_text(text.replace(old, new, 1))
    assert S.compare_with_md(S.parse_specification_md(), S.load_specification(p)) != []


def test_the_data_file_compares_clean():
    assert S.compare_with_md(S.parse_specification_md(),
                             S.load_specification(S.specification_path())) == []


@pytest.mark.parametrize("text,match", [
    ("rows: [\n", r"specification\.yaml:\d+: not valid YAML"),
    ("rows: []\nitems: []\n", r"specification\.yaml:\d+: needs 'rows', 'items'"),
    ("rows:\n- id: R1\nitems: []\nacceptance: {monte_carlo_runs: 30, corner_sets: []}\n",
     r"specification\.yaml:\d+: row 1 cannot be read"),
])
def test_bad_specification_data_names_file_and_line(tmp_path, text, match):
    p = tmp_path / "specification.yaml"
    p.write_text(text)
    with pytest.raises(S.SpecParseError, match=match):
        S.load_specification(p)
