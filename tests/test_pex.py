"""RC extraction gate (L5): KLayout-PEX on the pextest cell, and the gate's own checks.

One module-scoped run draws pextest, installs the kpex venv if needed and extracts it. No
extraction output is committed: the run's converted netlist is written once more in a fixed
form (fixed_form: its comment lines, which carry kpex's date, replaced by a fixed header) as
pextest_rc.spice in a scratch folder, and the deliberate test bugs tests/faults/pex_*.patch
are applied to copies of that file. Patches that damage the schematic side apply to a copy
of tests/cases/pex/pextest.cdl. tests/cases/pex/make_pex_faults.py writes the extraction
patches from the same fixed form.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orvet.signoff import pex
from tests import faultlib

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "pex"
FAULTS = REPO / "tests" / "faults"
RC_NAME = "pextest_rc.spice"  # the fixed form's name; the extraction patches edit this path
SCHEMATIC_REL = "tests/cases/pex/pextest.cdl"
SCHEMATIC = REPO / SCHEMATIC_REL
CELL = "pextest"
FIXED_HEADER = [
    "* pextest: the RC extraction extract_rc (orvet/signoff/pex.py) wrote in this run, its comment",
    "* lines (kpex's header with the date) replaced by these two: the form tests/faults/pex_*.patch edit.",
]


def kit_env() -> dict:
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set: the kit is needed for this test")
    return dict(os.environ, PDK="ihp-sg13g2")


def draw_pextest(gds: Path) -> Path:
    """Draw the pextest cell (tests/cases/pex/pextest_layout.py) into `gds`."""
    env = kit_env()
    env_draw = dict(env, KLAYOUT_PATH=f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", PEXTEST_GDS=str(gds))
    draw = subprocess.run(["klayout", "-zz", "-r", str(CASES / "pextest_layout.py")], env=env_draw,
                          capture_output=True, text=True, timeout=300)
    assert draw.returncode == 0 and gds.is_file(), f"drawing pextest failed: {draw.stdout}{draw.stderr}"
    return gds


def fixed_form(converted: Path, out: Path) -> Path:
    """Write the converted extraction `converted` to `out` without its comment lines, under
    FIXED_HEADER. Only kpex's header (the date) varies between runs of the same layout; the
    element lines come out the same (two runs compared line by line), so the patches apply."""
    lines = converted.read_text().split("\n")
    body = [line for line in lines if line.strip() and not line.startswith("*")]
    if not body or not body[0].startswith(f".subckt {CELL} "):
        raise AssertionError(f"{converted}: no '.subckt {CELL}' line after the comments")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(FIXED_HEADER + body) + "\n")
    return out


def extract_pextest(work: Path) -> tuple[pex.ExtractResult, Path]:
    """Draw pextest, extract it, and write the fixed form; return the result and that file."""
    work.mkdir(parents=True, exist_ok=True)
    gds = draw_pextest(work / "pextest.gds")
    result = pex.extract_rc(gds, CELL, SCHEMATIC, work / "run", timeout_s=1200)
    assert result.netlist is not None, result.report
    return result, fixed_form(result.netlist, work / "fixed" / RC_NAME)


# ----------------------------------------------------------------------------------------------
# the real run (one per module)
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kpex_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("pex")
    result, _ = extract_pextest(work)
    return result, work


@pytest.fixture(scope="module")
def rc_fixed(kpex_run) -> Path:
    """The fixed form of this module's extraction (read only: faults go to copies)."""
    return kpex_run[1] / "fixed" / RC_NAME


@pytest.fixture
def damaged(rc_fixed, tmp_path):
    """apply(name): a copy of the fixed form with tests/faults/<name> applied; its path."""
    def apply(name: str) -> Path:
        (tmp_path / "copy").mkdir(parents=True, exist_ok=True)
        shutil.copy(rc_fixed, tmp_path / "copy" / RC_NAME)
        return faultlib.apply_fault(name, [], tmp_path) / RC_NAME
    return apply


def damaged_schematic(name: str, tmp_path: Path) -> Path:
    """A copy of tests/cases/pex/pextest.cdl with tests/faults/<name> applied; its path."""
    return faultlib.apply_fault(name, [SCHEMATIC_REL], tmp_path) / SCHEMATIC_REL


def test_extraction_runs_and_passes(kpex_run):
    result, _ = kpex_run
    assert result.ok, result.report
    assert result.kpex_version == pex.KPEX_VERSION
    assert result.ports == ["VDD", "B", "VSS", "sub!"]
    assert result.devices == {"cap_cmim": 1, "npn13g2": 3, "ntap1": 1, "ptap1": 1, "rppd": 1,
                              "sg13_lv_nmos": 2, "sg13_lv_pmos": 2}
    assert result.devices == result.schematic_devices
    assert result.n_res > 50 and result.n_cap_coupling > 50 and result.n_cap_ground > 50, result.report
    assert result.lvs_match is not None
    assert "KLayout-PEX 0.6.12, engine 2.5D, --mode RC" in result.report
    assert "left out:" in result.report and result.report_path.read_text() == result.report


def test_fixed_form_keeps_every_element_line(kpex_run, rc_fixed):
    """The fixed form drops comment lines only."""
    result, _ = kpex_run

    def elements(path: Path) -> list[str]:
        return [l for l in path.read_text().split("\n") if l.strip() and not l.startswith("*")]

    assert elements(rc_fixed) == elements(result.netlist)
    assert rc_fixed.read_text().split("\n")[:2] == FIXED_HEADER


def test_deck_patch_applied(kpex_run):
    _, work = kpex_run
    text = (work / "run" / "kpex_deck" / "rule_decks" / "bjt_connections.lvs").read_text()
    assert pex.DECK_EMITTER_LINE in text
    lines = [l.strip() for l in text.split("\n")]
    assert not any(l in pex.DECK_EMWIND_LINES for l in lines)


def npn_op(netlist: Path, work: Path) -> dict[str, float]:
    """ngspice op of `netlist` (the pextest subcircuit) with the kit models at 1.2 V: collector
    and emitter current of each npn13G2, v(b) and i(vdd)."""
    env = kit_env()
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    npns = [d.name.lower() for d in pex.read_rc_netlist(netlist, CELL).devices if d.model == "npn13g2"]
    assert len(npns) == 3
    prints = "\n".join(f"print @q.x1.{n}.qnpn13g2[ic] @q.x1.{n}.qnpn13g2[ie]" for n in npns)
    (work / "tb.cir").write_text(f"""* op of the extracted pextest
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
X1 vdd b 0 0 {CELL}
Vdd vdd 0 1.2
.control
set num_threads=1
op
{prints}
print v(b) i(vdd)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=work, env=env, capture_output=True, text=True,
                         timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert not re.search(r"^\s*error", out, re.I | re.M), out
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\S+) = (\S+)$", out, re.M)}
    result = {"v(b)": values["v(b)"], "i(vdd)": values["i(vdd)"]}
    for n in npns:
        result[f"{n}.ic"] = values[f"@q.x1.{n}.qnpn13g2[ic]"]
        result[f"{n}.ie"] = values[f"@q.x1.{n}.qnpn13g2[ie]"]
    return result


def test_extracted_netlist_simulates_with_kit_models(kpex_run, tmp_path):
    """op of the fresh extraction in ngspice with the kit models: every npn carries current."""
    result, _ = kpex_run
    op = npn_op(result.netlist, tmp_path)
    for n in ("xq9", "xq10", "xq11"):
        assert 1e-7 < op[f"{n}.ic"] < 1e-3 and -1e-3 < op[f"{n}.ie"] < -1e-7, op
    assert 0.5 < op["v(b)"] < 0.9, op


def test_floating_emitter_simulates_silently(damaged, tmp_path):
    """Why the dead-device check exists: ngspice runs the floating-emitter copy without an
    error and simply reports no current in that npn."""
    copy = damaged("pex_emitter_floating.patch")
    op = npn_op(copy, tmp_path)
    assert abs(op["xq10.ic"]) < 1e-12 and op["xq9.ic"] > 1e-7, op
    assert not pex.check_rc_netlist(copy, CELL, SCHEMATIC).ok


# ----------------------------------------------------------------------------------------------
# the checks on the fixed form of this run's extraction and its damaged copies
# ----------------------------------------------------------------------------------------------

def test_clean_extraction_passes(rc_fixed):
    check = pex.check_rc_netlist(rc_fixed, CELL, SCHEMATIC)
    assert check.ok, check.problems
    assert check.n_res == 165 and check.n_cap_coupling + check.n_cap_ground == 269


@pytest.mark.parametrize("fault, message", [
    ("pex_device_removed.patch", r"device count npn13g2: schematic 3, extracted 2"),
    ("pex_device_added.patch", r"device count npn13g2: schematic 3, extracted 4"),
    ("pex_emitter_floating.patch", r"pextest_rc\.spice:\d+: XQ10 \(npn13g2\) terminal 3 on net 'E_float' "
                                   r"reaches no other device and no port"),
    ("pex_garbled_line.patch", r"pextest_rc\.spice:\d+: expected 'Rext_5 node node value'"),
    ("pex_output_cut_short.patch", r"pextest_rc\.spice: \.subckt pextest has no \.ends"),
    ("pex_output_missing.patch", r"pextest_rc\.spice: extracted netlist not found"),
    ("pex_port_order_swapped.patch", r"pextest_rc\.spice: port order \['B', 'VDD', 'VSS', 'sub!'\] does not "
                                     r"start with the schematic's \['VDD', 'B', 'VSS'\]"),
])
def test_fault_fails(fault, message, damaged):
    copy = damaged(fault)
    check = pex.check_rc_netlist(copy, CELL, SCHEMATIC)
    assert not check.ok
    assert any(re.search(message, p) for p in check.problems), check.problems


def test_garbled_line_names_its_line(damaged):
    copy = damaged("pex_garbled_line.patch")
    number = next(i for i, l in enumerate(copy.read_text().split("\n"), 1) if l.startswith("Rext_5 "))
    check = pex.check_rc_netlist(copy, CELL, SCHEMATIC)
    assert any(p.startswith(f"{copy}:{number}:") for p in check.problems), check.problems


def test_emitter_floating_is_the_only_problem(damaged):
    """The floating emitter passes every other check: only the dead-device check sees it."""
    check = pex.check_rc_netlist(damaged("pex_emitter_floating.patch"), CELL, SCHEMATIC)
    assert len(check.problems) == 1 and "E_float" in check.problems[0], check.problems


# ----------------------------------------------------------------------------------------------
# device sizes on the real extraction: one device changed in a copy, just past the tolerance
# (pex.SIZE_RTOL = 1e-3) and, as its control, just inside
# ----------------------------------------------------------------------------------------------

NMOS_KEY = r"sg13_lv_nmos\(w=1e-06 l=1e-06\) x1"
PMOS_KEY = r"sg13_lv_pmos\(w=1e-06 l=1e-06\) x1"
CMIM_KEY = r"cap_cmim\(side=5e-06 side=5e-06\) x1"


@pytest.mark.parametrize("fault, message", [
    ("pex_mos_w_past_tolerance.patch",
     rf"device sizes sg13_lv_nmos \(relative tolerance 0.001\): schematic only {NMOS_KEY}; "
     r"extracted only sg13_lv_nmos\(w=1.0011e-06 l=1e-06\) x1$"),
    ("pex_mos_l_past_tolerance.patch",
     rf"device sizes sg13_lv_pmos \(relative tolerance 0.001\): schematic only {PMOS_KEY}; "
     r"extracted only sg13_lv_pmos\(w=1e-06 l=9.989e-07\) x1$"),
    ("pex_cmim_w_past_tolerance.patch",
     rf"device sizes cap_cmim \(relative tolerance 0.001\): schematic only {CMIM_KEY}; "
     r"extracted only cap_cmim\(side=5e-06 side=5.0055e-06\) x1$"),
    ("pex_cmim_l_past_tolerance.patch",
     rf"device sizes cap_cmim \(relative tolerance 0.001\): schematic only {CMIM_KEY}; "
     r"extracted only cap_cmim\(side=4.9945e-06 side=5e-06\) x1$"),
])
def test_size_just_past_tolerance_fails(fault, message, damaged):
    check = pex.check_rc_netlist(damaged(fault), CELL, SCHEMATIC)
    assert not check.ok
    assert len(check.problems) == 1 and re.search(message, check.problems[0]), check.problems


@pytest.mark.parametrize("fault", [
    "pex_mos_w_inside_tolerance.patch",
    "pex_mos_l_inside_tolerance.patch",
    "pex_cmim_w_inside_tolerance.patch",
    "pex_cmim_l_inside_tolerance.patch",
])
def test_size_just_inside_tolerance_passes(fault, damaged):
    check = pex.check_rc_netlist(damaged(fault), CELL, SCHEMATIC)
    assert check.ok, check.problems


# ----------------------------------------------------------------------------------------------
# MOS fingers and multiplier: the extraction writes every finger as its own device; fingers
# that share a source/drain node are one device
# ----------------------------------------------------------------------------------------------

NMOS_SPLIT_PROBLEM = (
    "MOS finger split sg13_lv_nmos (w per finger, l, ng; devices counted m times; fingers joined by "
    "a shared source/drain node): schematic only sg13_lv_nmos(w=1e-06 l=1e-06 ng=2) x1; "
    "extracted only sg13_lv_nmos(w=1e-06 l=1e-06 ng=1) x2")


def test_clean_extraction_has_the_schematic_finger_split(rc_fixed):
    netlist = pex.read_rc_netlist(rc_fixed, CELL)
    assert netlist.mos_splits() == pex.schematic_mos_splits(SCHEMATIC, CELL) == {
        ("sg13_lv_nmos", (1e-06, 1e-06, 2.0)): 1, ("sg13_lv_pmos", (1e-06, 1e-06, 2.0)): 1}


def test_fingers_split_apart_in_the_extraction_fail(damaged):
    """Two separate one-finger devices where the schematic has one two-finger device: counts and
    per-finger sizes agree, so only the finger check sees it."""
    check = pex.check_rc_netlist(damaged("pex_mos_fingers_split.patch"), CELL, SCHEMATIC)
    assert check.problems == [NMOS_SPLIT_PROBLEM]


def test_fingers_moved_to_another_shared_node_pass(damaged):
    """Control: both fingers moved to one new node (joined to the old one by a wire resistor)
    still share it, so they are still one device."""
    check = pex.check_rc_netlist(damaged("pex_mos_fingers_moved_together.patch"), CELL, SCHEMATIC)
    assert check.ok, check.problems


def test_schematic_m2_for_ng2_fails(rc_fixed, tmp_path):
    """The schematic's M1 written as w=1u ng=1 m=2 against the drawn w=2u ng=2: the same total
    width and the same per-finger width (the kit's LVS compares a MOS by W x M and matches it,
    the *Recipes* page); the finger check fails it."""
    schematic = damaged_schematic("pex_schematic_mos_m_for_ng.patch", tmp_path)
    check = pex.check_rc_netlist(rc_fixed, CELL, schematic)
    assert check.problems == [
        "MOS finger split sg13_lv_nmos (w per finger, l, ng; devices counted m times; fingers joined by "
        "a shared source/drain node): schematic only sg13_lv_nmos(w=1e-06 l=1e-06 ng=1) x2; "
        "extracted only sg13_lv_nmos(w=1e-06 l=1e-06 ng=2) x1"]


def test_empty_netlist_fails(tmp_path):
    empty = tmp_path / "pextest_rc.spice"
    empty.write_text("")
    check = pex.check_rc_netlist(empty, CELL, SCHEMATIC)
    assert not check.ok and check.problems == [f"{empty}: extracted netlist is empty"]


def test_missing_kpex_output_fails_conversion(tmp_path):
    raw = tmp_path / "pextest_k25d_pex_netlist.spice"
    with pytest.raises(pex.PexError, match=re.escape(f"{raw}: kpex wrote no netlist")):
        pex.convert_kpex_netlist(raw, tmp_path / "out.spice", CELL, ["VDD", "B", "VSS"])


# ----------------------------------------------------------------------------------------------
# the dead-device rule at its limit: one other device terminal, or a port, is enough
# ----------------------------------------------------------------------------------------------

MINI_SCHEMATIC = """.subckt mini A VSS
Q1 A A E sub! npn13G2 le=900e-9 we=70.0n m=1
R1 E VSS 1k $SUB=sub! $[rppd] w=1u l=10u b=0 m=1
.ends
"""


def mini(tmp_path: Path, emitter_side: str, resistor_side: str, extra: str = "",
         r_sizes: str = "w=1e-06 l=1e-05 b=0") -> pex.RcCheck:
    (tmp_path / "mini.cdl").write_text(MINI_SCHEMATIC)
    (tmp_path / "mini_rc.spice").write_text(f"""* case written directly as text
.subckt mini A VSS sub!
XQ1 A A {emitter_side} sub! npn13G2 Nx=1
XR1 VSS {resistor_side} sub! rppd {r_sizes} m=1
Rext_1 e1 e2 1.5
Cext_1 e1 sub! 0.1f
{extra}.ends mini
""")
    return pex.check_rc_netlist(tmp_path / "mini_rc.spice", "mini", tmp_path / "mini.cdl")


def test_terminal_reaching_one_other_device_through_wire_passes(tmp_path):
    check = mini(tmp_path, "e1", "e2")
    assert check.ok, check.problems


def test_terminal_reaching_only_a_capacitor_fails(tmp_path):
    check = mini(tmp_path, "e1", "e3", extra="Cext_2 e1 e3 1f\n")
    assert not check.ok
    assert any("XQ1 (npn13g2) terminal 3 on net 'e1'" in p for p in check.problems), check.problems
    assert any("XR1 (rppd) terminal 2 on net 'e3'" in p for p in check.problems), check.problems


def test_terminal_reaching_only_a_port_passes(tmp_path):
    check = mini(tmp_path, "e1", "e2", extra="Rext_2 e2 VSS 1.0\n")
    assert check.ok, check.problems


# ----------------------------------------------------------------------------------------------
# the size rule at its limit (relative tolerance pex.SIZE_RTOL = 1e-3)
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("r_sizes, ok", [
    ("w=1e-06 l=1.0009e-05 b=0", True),
    ("w=1e-06 l=1.0011e-05 b=0", False),
    ("w=1e-06 l=0.9991e-05 b=0", True),
    ("w=1e-06 l=0.9989e-05 b=0", False),
    ("w=1e-06 l=1e-05 b=1", False),
])
def test_resistor_size_at_the_tolerance(tmp_path, r_sizes, ok):
    check = mini(tmp_path, "e1", "e2", r_sizes=r_sizes)
    assert check.ok == ok, check.problems
    if not ok:
        assert check.problems == [check.problems[0]] and check.problems[0].startswith(
            "device sizes rppd (relative tolerance 0.001): schematic only rppd(w=1e-06 l=1e-05 b=0) x1;"), check.problems


def test_mos_fingers_compare_per_finger(tmp_path):
    """A schematic ng=2 w=2u device equals two extracted 1u fingers, not two 2u ones."""
    (tmp_path / "m.cdl").write_text(".subckt m D G S\nM1 D G S sub! sg13_lv_nmos w=2u l=1u ng=2 m=1\n.ends\n")
    for w, ok in (("1e-06", True), ("2e-06", False)):
        (tmp_path / "m_rc.spice").write_text(
            f".subckt m D G S sub!\nXM1 D G S sub! sg13_lv_nmos w={w} l=1e-06\n"
            f"XM2 D G S sub! sg13_lv_nmos w={w} l=1e-06\nRext_1 D G 1.0\nCext_1 D sub! 1f\n.ends m\n")
        check = pex.check_rc_netlist(tmp_path / "m_rc.spice", "m", tmp_path / "m.cdl")
        assert check.ok == ok, (w, check.problems)


MC_SCHEMATIC = """.subckt mc D G S
M1 D G S sub! sg13_lv_nmos w=1u l=1u ng=1 m=1
C1 D S cap_cmim w=5u l=5u m=1
.ends
"""


def mos_cap_mini(tmp_path: Path, mos: str = "w=1e-06 l=1e-06", cap: str = "w=5e-06 l=5e-06") -> pex.RcCheck:
    """A one-MOS, one-cap_cmim case written directly as text, with the given extracted sizes."""
    (tmp_path / "mc.cdl").write_text(MC_SCHEMATIC)
    (tmp_path / "mc_rc.spice").write_text(f"""* case written directly as text
.subckt mc D G S sub!
XM1 D G S sub! sg13_lv_nmos {mos}
XC1 D S cap_cmim {cap} m=1
Rext_1 D S 1.0
Cext_1 D sub! 0.1f
.ends mc
""")
    return pex.check_rc_netlist(tmp_path / "mc_rc.spice", "mc", tmp_path / "mc.cdl")


@pytest.mark.parametrize("part, sizes, ok", [
    ("mos", "w=1.0009e-06 l=1e-06", True), ("mos", "w=1.0011e-06 l=1e-06", False),
    ("mos", "w=0.9991e-06 l=1e-06", True), ("mos", "w=0.9989e-06 l=1e-06", False),
    ("mos", "w=1e-06 l=1.0009e-06", True), ("mos", "w=1e-06 l=1.0011e-06", False),
    ("mos", "w=1e-06 l=0.9991e-06", True), ("mos", "w=1e-06 l=0.9989e-06", False),
    ("cap", "w=5.0045e-06 l=5e-06", True), ("cap", "w=5.0055e-06 l=5e-06", False),
    ("cap", "w=4.9955e-06 l=5e-06", True), ("cap", "w=4.9945e-06 l=5e-06", False),
    ("cap", "w=5e-06 l=5.0045e-06", True), ("cap", "w=5e-06 l=5.0055e-06", False),
    ("cap", "w=5e-06 l=4.9955e-06", True), ("cap", "w=5e-06 l=4.9945e-06", False),
])
def test_mos_and_cmim_size_at_the_tolerance_each_side(tmp_path, part, sizes, ok):
    check = mos_cap_mini(tmp_path, **{part: sizes})
    assert check.ok == ok, check.problems
    if not ok:
        model = {"mos": "sg13_lv_nmos", "cap": "cap_cmim"}[part]
        assert len(check.problems) == 1 and check.problems[0].startswith(
            f"device sizes {model} (relative tolerance 0.001): schematic only"), check.problems


# ----------------------------------------------------------------------------------------------
# inputs the gate can't use
# ----------------------------------------------------------------------------------------------

def test_schematic_unknown_device_names_file_and_line(rc_fixed, tmp_path):
    bad = tmp_path / "bad.cdl"
    bad.write_text(".subckt pextest VDD B VSS\nM1 VDD VDD B sub! nokit_nmos w=2u l=1u\n.ends\n")
    check = pex.check_rc_netlist(rc_fixed, CELL, bad)
    assert not check.ok and check.problems[0].startswith(f"{bad}:2: device 'M1' names no kit model")


def test_missing_layout_fails_without_running(tmp_path):
    result = pex.extract_rc(tmp_path / "none.gds", CELL, SCHEMATIC, tmp_path / "run", timeout_s=60)
    assert not result.ok and result.problems == [f"{tmp_path / 'none.gds'}: layout not found"]
    assert "FAIL" in result.report_path.read_text()


def test_deck_without_emwind_lines_is_refused(tmp_path):
    src = tmp_path / "deck"
    (src / "rule_decks").mkdir(parents=True)
    (src / "rule_decks" / "bjt_connections.lvs").write_text("connect(npn13G2_e_pin, cont_drw)\n")
    with pytest.raises(pex.PexError, match="expected the lines"):
        pex.patch_kpex_deck(src, tmp_path / "copy")


def test_no_python312_gives_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.delenv("PYENV_ROOT", raising=False)
    with pytest.raises(pex.PexError, match="python3.12 is not on PATH"):
        pex.ensure_kpex(venv=tmp_path / "venv")
