"""The reduced extracted netlist (what the extracted view simulates) against the full one.

orvet.signoff.pex reduces kpex's netlist with kpex's own TICER (--reduce ticer, exact at DC) and
then moves coupling capacitors below COUPLING_TO_GROUND_F to ground at both ends
(ground_small_couplings). Held here on the pextest cell (tests/cases/pex/pextest_layout.py):
one bench condition, an op at VDD 1.2 V, 27 C, mos_tt (every node voltage and the supply
current) and the AC gain from VDD to B at 1 MHz, on the full and on the reduced netlist, each
in the bench form the benches use (orvet.signoff.flow.bench_ready_rc). Every node the reduced
netlist keeps must sit within TOL_V of the same node of the full one.

Two deliberate test bugs, applied to a fixed form of the reduced netlist (its comment lines
replaced by a fixed header), must make the comparison fail: one emitter-bar resistor at twice
its value (tests/faults/pex_reduced_resistor_doubled.patch) and one resistor of that bar
dropped (tests/faults/pex_reduced_resistor_dropped.patch). The supply nets keep their
resistance: the DC resistance from each pin to every device terminal is the same in both.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orvet.signoff import flow as F
from orvet.signoff import pex as P
from tests import faultlib
from tests.test_pex import SCHEMATIC, draw_pextest

CELL = "pextest"
PINS = ["VDD", "B", "VSS"]
REDUCED_NAME = "pextest_rc_reduced.spice"   # the fixed form's name; the patches edit this path
FIXED_HEADER = [
    "* pextest: the reduced RC extraction extract_rc (orvet/signoff/pex.py) wrote in this run, its",
    "* comment lines (kpex's header with the date) replaced by these two: the form the patches edit.",
]
# TICER is exact at DC: the two netlists agreed to 0.8 nV on every node and 6e-7 dB at 1 MHz
# (ngspice at reltol 1e-9). The planted damages move an emitter node by tens of uV.
TOL_V = 0.1e-6
TOL_I_REL = 1e-6
TOL_DB = 1e-3
_PRINTED = re.compile(r"^(\S+) = (\S+)$")


def bench(netlist: Path, work: Path) -> dict[str, float]:
    """One bench condition on `netlist` (the cell's bench form): every printed node voltage, the
    supply current i(vdd) and vdb(b) at 1 MHz. A run that prints none of them fails."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    deck = work / "bench.cir"
    deck.write_text("\n".join([
        "* reduced against full extraction: op and 1 MHz AC of pextest (tests/test_pex_reduced.py)",
        ".lib cornerMOSlv.lib mos_tt", ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ", f".include {netlist}", "Vdd vdd 0 dc 1.2 ac 1", f"Xdut vdd b 0 {CELL}",
        ".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-9 abstol=1e-18 vntol=1e-12",
        "op", "print all", "print i(vdd)", "ac lin 1 1e6 1e6", "print vdb(b)", ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    (work / "bench.out").write_text(run.stdout + run.stderr)
    values = {}
    for line in run.stdout.split("\n"):
        m = _PRINTED.match(line.strip())
        if m:
            try:
                values[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    assert "i(vdd)" in values and "vdb(b)" in values and "b" in values, \
        f"{deck}: the bench printed no figures (exit {run.returncode}); see {work / 'bench.out'}"
    return values


def disagreements(reduced: dict[str, float], full: dict[str, float]) -> list[str]:
    """Every figure of the reduced run that is not the full run's within its tolerance."""
    out = []
    for name, value in sorted(reduced.items()):
        if name not in full:
            out.append(f"{name}: in the reduced run only")
        elif name == "vdb(b)":
            if not abs(value - full[name]) <= TOL_DB:
                out.append(f"{name}: {value:.6f} dB against {full[name]:.6f} dB")
        elif name == "i(vdd)":
            if not abs(value - full[name]) <= TOL_I_REL * abs(full[name]):
                out.append(f"{name}: {value:.9g} A against {full[name]:.9g} A")
        elif not abs(value - full[name]) <= TOL_V:
            out.append(f"{name}: {value:.9g} V against {full[name]:.9g} V")
    return out


def fixed_form(converted: Path, out: Path) -> Path:
    lines = converted.read_text().split("\n")
    body = [line for line in lines if line.strip() and not line.startswith("*")]
    assert body and body[0].startswith(f".subckt {CELL} "), f"{converted}: no '.subckt {CELL}' line"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(FIXED_HEADER + body) + "\n")
    return out


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    work = tmp_path_factory.mktemp("reduced")
    gds = draw_pextest(work / "pextest.gds")
    result = P.extract_rc(gds, CELL, SCHEMATIC, work / "run", timeout_s=1200, ground_pin="VSS")
    assert result.ok, result.report
    assert result.netlist is not None and result.reduced_netlist is not None, result.report
    full = F.bench_ready_rc(result.netlist, CELL, PINS, work / "full_bench.spice", "VSS")
    fixed = fixed_form(result.reduced_netlist, work / "fixed" / REDUCED_NAME)
    reduced = F.bench_ready_rc(fixed, CELL, PINS, work / "reduced_bench.spice", "VSS")
    return {"work": work, "result": result, "fixed": fixed, "full": bench(full, work / "full"),
            "reduced": bench(reduced, work / "reduced")}


def test_the_reduced_netlist_holds_the_full_netlists_figures(extraction):
    full, reduced = extraction["full"], extraction["reduced"]
    assert disagreements(reduced, full) == []
    # the comparison covers the device terminals: the reduction keeps them by name
    netlist = P.read_rc_netlist(extraction["result"].reduced_netlist, CELL)
    terminals = {n.lower() for d in netlist.devices for n in d.nodes if n not in netlist.ports}
    assert terminals and all(f"xdut.xrc.{n}" in reduced for n in terminals)
    assert len(reduced) < len(full)          # and it did reduce


def test_the_reduction_is_stated_and_did_reduce(extraction):
    result = extraction["result"]
    red = result.reduction
    assert red["mode"] == "ticer" and red["coupling_to_ground_f"] == P.COUPLING_TO_GROUND_F == 0.1e-15
    assert red["reduced"]["nodes"] < red["full"]["nodes"] and red["reduced"]["R"] < red["full"]["R"]
    assert red["couplings_moved"] > 0
    assert "reduction: kpex --reduce ticer" in result.report and "0.1 fF" in result.report
    assert "supply-net resistance kept" in result.report


def test_supply_nets_keep_their_resistance(extraction):
    result = extraction["result"]
    full = P.read_rc_netlist(result.netlist, CELL)
    reduced = P.read_rc_netlist(result.reduced_netlist, CELL)
    for pin in ("VDD", "VSS"):
        a, b = P.pin_resistances(full, pin), P.pin_resistances(reduced, pin)
        assert [x[:3] for x in a] == [x[:3] for x in b] and a
        assert max(x[3] for x in b) > 1.0        # ohms of wire between the pin and a device
        for (_, _, _, ra), (name, model, terminal, rb) in zip(a, b):
            assert math.isclose(ra, rb, rel_tol=1e-6, abs_tol=1e-9), (pin, name, terminal, ra, rb)


@pytest.mark.parametrize("fault", ["pex_reduced_resistor_doubled.patch", "pex_reduced_resistor_dropped.patch"])
def test_a_damaged_reduced_netlist_fails_the_comparison(extraction, fault, tmp_path):
    (tmp_path / "copy").mkdir(parents=True, exist_ok=True)
    shutil.copy(extraction["fixed"], tmp_path / "copy" / REDUCED_NAME)
    root = faultlib.apply_fault(fault, [], tmp_path)
    damaged = F.bench_ready_rc(root / REDUCED_NAME, CELL, PINS, tmp_path / "damaged_bench.spice", "VSS")
    found = disagreements(bench(damaged, tmp_path / "run"), extraction["full"])
    assert found, f"{fault}: the damaged netlist still agrees with the full one"


def test_a_bench_that_printed_nothing_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(f".subckt {CELL} VDD B VSS\nR1 VDD B 1k garbage\n.ends {CELL}\n")
    with pytest.raises(AssertionError, match="printed no figures"):
        bench(broken, tmp_path / "run")


# ---- ground_small_couplings on its own ------------------------------------------------------

def _netlist(tmp_path: Path, lines: list[str]) -> Path:
    src = tmp_path / "in.spice"
    src.write_text("\n".join(["* test", f".subckt {CELL} VDD B VSS", *lines, f".ends {CELL}", ""]))
    return src


@pytest.mark.parametrize("value,moved", [("0.0999f", True), ("0.1f", False), ("0.1001f", False),
                                         ("99.9e-18", True), ("1e-16", False)])
def test_a_coupling_moves_to_ground_only_below_the_threshold(tmp_path, value, moved):
    src = _netlist(tmp_path, ["R1 VDD a 1", f"C1 a b {value}", "C2 a VSS 0.05f"])
    out = tmp_path / "out.spice"
    got = P.ground_small_couplings(src, out, "VSS", P.COUPLING_TO_GROUND_F)
    text = out.read_text()
    assert got["couplings_moved"] == int(moved)
    assert ("C1 a b" in text) is (not moved)
    assert "C2 a VSS 0.05f" in text                    # a capacitor to ground stays as it is
    if moved:
        v = P.spice_number(value) * 1e15
        # both ends, to the ground pin, the whole value each
        assert re.search(rf"^Cgnd\d+ a VSS {v:.9g}f$", text, re.MULTILINE)
        assert re.search(rf"^Cgnd\d+ b VSS {v:.9g}f$", text, re.MULTILINE)


def test_couplings_to_one_node_add_up(tmp_path):
    src = _netlist(tmp_path, ["C1 a b 0.02f", "C2 a c 0.03f", "C3 b VSS 1f", "C4 a sub! 0.01f"])
    out = tmp_path / "out.spice"
    got = P.ground_small_couplings(src, out, "VSS", P.COUPLING_TO_GROUND_F)
    text = out.read_text()
    assert got == {"couplings_moved": 2, "couplings_moved_f": pytest.approx(0.05e-15),
                   "capacitors_kept": 2, "ground_capacitors_added": 3}
    assert re.search(r"^Cgnd1 a VSS 0\.05f$", text, re.MULTILINE)
    assert "C4 a sub! 0.01f" in text                   # to the substrate: already grounded
    assert text.index("Cgnd1") < text.index(f".ends {CELL}")


@pytest.mark.parametrize("lines,message", [
    (["C1 a b"], r"in\.spice:3: expected 'C1 node node value'"),
    (["C1 a b 0.0x5f"], r"in\.spice:3: value '0\.0x5f' of C1 is not a number"),
])
def test_an_unreadable_capacitor_line_is_named(tmp_path, lines, message):
    with pytest.raises(P.PexError, match=message):
        P.ground_small_couplings(_netlist(tmp_path, lines), tmp_path / "out.spice", "VSS", 1e-16)


def test_a_netlist_cut_short_is_an_error(tmp_path):
    src = tmp_path / "cut.spice"
    src.write_text(f".subckt {CELL} VDD B VSS\nC1 a b 0.01f\n")
    with pytest.raises(P.PexError, match="no .ends"):
        P.ground_small_couplings(src, tmp_path / "out.spice", "VSS", 1e-16)
