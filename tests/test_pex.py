"""RC extraction gate (L5): KLayout-PEX on the pextest cell, and the gate's own checks.

One module-scoped run draws pextest, installs the kpex venv if needed and extracts it; the
other tests read the committed fixture tests/cases/pex/pextest_rc.spice or copies of it
damaged by the deliberate test bugs tests/faults/pex_*.patch.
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
FIXTURE_REL = "tests/cases/pex/pextest_rc.spice"
FIXTURE = REPO / FIXTURE_REL
SCHEMATIC = CASES / "pextest.cdl"
CELL = "pextest"


def kit_env() -> dict:
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set: the kit is needed for this test")
    return dict(os.environ, PDK="ihp-sg13g2")


def apply_fault(name: str, tmp_path: Path) -> Path:
    """Copy the fixture into tmp_path (same relative path) and apply tests/faults/<name> to the copy."""
    return faultlib.apply_fault(name, [str(FIXTURE_REL)], tmp_path) / FIXTURE_REL


# ----------------------------------------------------------------------------------------------
# the real run (one per module)
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kpex_run(tmp_path_factory):
    env = kit_env()
    work = tmp_path_factory.mktemp("pex")
    gds = work / "pextest.gds"
    env_draw = dict(env, KLAYOUT_PATH=f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", PEXTEST_GDS=str(gds))
    draw = subprocess.run(["klayout", "-zz", "-r", str(CASES / "pextest_layout.py")], env=env_draw,
                          capture_output=True, text=True, timeout=300)
    assert draw.returncode == 0 and gds.is_file(), f"drawing pextest failed: {draw.stdout}{draw.stderr}"
    result = pex.extract_rc(gds, CELL, SCHEMATIC, work / "run", timeout_s=1200)
    return result, work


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


def test_fresh_extraction_matches_fixture_devices(kpex_run):
    """The committed fixture must stay what the flow writes today (device lines and port line)."""
    result, _ = kpex_run

    def device_lines(path: Path) -> list[str]:
        return [l for l in path.read_text().split("\n") if l.startswith(("X", ".subckt"))]

    assert device_lines(result.netlist) == device_lines(FIXTURE)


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


def test_floating_emitter_simulates_silently(tmp_path):
    """Why the dead-device check exists: ngspice runs the floating-emitter copy without an
    error and simply reports no current in that npn."""
    damaged = apply_fault("pex_emitter_floating.patch", tmp_path)
    op = npn_op(damaged, tmp_path)
    assert abs(op["xq10.ic"]) < 1e-12 and op["xq9.ic"] > 1e-7, op
    assert not pex.check_rc_netlist(damaged, CELL, SCHEMATIC).ok


# ----------------------------------------------------------------------------------------------
# the checks on the committed fixture and its damaged copies
# ----------------------------------------------------------------------------------------------

def test_clean_fixture_passes():
    check = pex.check_rc_netlist(FIXTURE, CELL, SCHEMATIC)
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
def test_fault_fails(fault, message, tmp_path):
    damaged = apply_fault(fault, tmp_path)
    check = pex.check_rc_netlist(damaged, CELL, SCHEMATIC)
    assert not check.ok
    assert any(re.search(message, p) for p in check.problems), check.problems


def test_garbled_line_names_its_line(tmp_path):
    damaged = apply_fault("pex_garbled_line.patch", tmp_path)
    number = next(i for i, l in enumerate(damaged.read_text().split("\n"), 1) if l.startswith("Rext_5 "))
    check = pex.check_rc_netlist(damaged, CELL, SCHEMATIC)
    assert any(p.startswith(f"{damaged}:{number}:") for p in check.problems), check.problems


def test_emitter_floating_is_the_only_problem(tmp_path):
    """The floating emitter passes every other check: only the dead-device check sees it."""
    check = pex.check_rc_netlist(apply_fault("pex_emitter_floating.patch", tmp_path), CELL, SCHEMATIC)
    assert len(check.problems) == 1 and "E_float" in check.problems[0], check.problems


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


# ----------------------------------------------------------------------------------------------
# inputs the gate can't use
# ----------------------------------------------------------------------------------------------

def test_schematic_unknown_device_names_file_and_line(tmp_path):
    bad = tmp_path / "bad.cdl"
    bad.write_text(".subckt pextest VDD B VSS\nM1 VDD VDD B sub! nokit_nmos w=2u l=1u\n.ends\n")
    check = pex.check_rc_netlist(FIXTURE, CELL, bad)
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
