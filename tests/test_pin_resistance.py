"""orvet.signoff.pex.pin_resistances: the DC resistance from a port to each device terminal on
its net, as the sign-off prints it for the ground pin.

Held against numbers worked out by hand on small networks written here, and against ngspice
on the extracted pextest cell: for each terminal on VSS and VDD, a 1 mA current forced from
the terminal into the grounded pin through the extraction's resistor network alone, read as
the terminal's voltage over the current (an independent solution of the same network).
"""
from __future__ import annotations

import math
import os
import subprocess
from pathlib import Path

import pytest

from orvet.signoff import pex as P
from tests.test_pex import SCHEMATIC, draw_pextest

CELL = "net"


def netlist(tmp_path: Path, body: list[str], ports: str = "VSS A") -> P.RcNetlist:
    path = tmp_path / "net.spice"
    path.write_text("\n".join([f".subckt {CELL} {ports}", *body, f".ends {CELL}", ""]))
    return P.read_rc_netlist(path, CELL)


def test_series_and_parallel_by_hand(tmp_path):
    # VSS -10- a -(20 || 20)- b ; the npn's emitter on b, its substrate on the pin itself
    n = netlist(tmp_path, ["R1 VSS a 10", "R2 a b 20", "R3 a b 20", "R4 A c 5",
                           "XQ1 c c b VSS npn13G2 Nx=1 m=1", "XM1 A A a VSS sg13_lv_nmos w=1u l=1u"])
    got = {(name, terminal): ohm for name, _, terminal, ohm in P.pin_resistances(n, "VSS")}
    assert got[("XQ1", "e")] == pytest.approx(20.0, rel=1e-12)
    assert got[("XQ1", "bn")] == 0.0 and got[("XM1", "b")] == 0.0
    assert got[("XM1", "s")] == pytest.approx(10.0, rel=1e-12)
    # terminals on another net are not listed
    assert ("XQ1", "c") not in got and ("XM1", "d") not in got


def test_a_bridge_by_hand(tmp_path):
    # a balanced Wheatstone bridge: the bridge resistor carries nothing, 1 kohm pin to far corner
    n = netlist(tmp_path, ["R1 VSS a 1000", "R2 VSS b 1000", "R3 a c 1000", "R4 b c 1000", "R5 a b 123",
                           "XR1 c A VSS rppd w=1u l=10u"])
    got = {(name, terminal): ohm for name, _, terminal, ohm in P.pin_resistances(n, "VSS")}
    assert got[("XR1", "1")] == pytest.approx(1000.0, rel=1e-12)
    assert got[("XR1", "bn")] == 0.0


def test_a_pin_that_is_no_port_is_an_error(tmp_path):
    n = netlist(tmp_path, ["R1 VSS a 10", "XQ1 a a a VSS npn13G2 Nx=1 m=1"])
    with pytest.raises(P.PexError, match="VDD is not a port"):
        P.pin_resistances(n, "VDD")


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_least_and_greatest_of_unequal_terminals(order):
    rows = [("XQ1", "npn13g2", "e", 135.3), ("XQ2", "npn13g2", "e", 139.2), ("XQ3", "npn13g2", "e", 137.0),
            ("XM1", "sg13_lv_nmos", "s", 7.7)][::order]
    summary = P.pin_resistance_summary(rows)
    assert summary["npn13g2 e"] == {"n": 3, "min": 135.3, "max": 139.2, "mean": pytest.approx(137.1666666)}
    assert summary["sg13_lv_nmos s"]["min"] == summary["sg13_lv_nmos s"]["max"] == 7.7


@pytest.fixture(scope="module")
def pextest_full(tmp_path_factory):
    work = tmp_path_factory.mktemp("pinres")
    gds = draw_pextest(work / "pextest.gds")
    result = P.extract_rc(gds, "pextest", SCHEMATIC, work / "run", timeout_s=1200, ground_pin="VSS")
    assert result.ok and result.netlist is not None, result.report
    return P.read_rc_netlist(result.netlist, "pextest"), work


@pytest.mark.parametrize("pin", ["VSS", "VDD"])
def test_pin_resistances_agree_with_ngspice_on_pextest(pextest_full, pin, tmp_path):
    full, _ = pextest_full
    found = P.pin_resistances(full, pin)
    by_node = {}
    for device in full.devices:
        names = P.TERMINALS[device.model]
        for name, node in zip(names, device.nodes):
            by_node[(device.name, name)] = node
    nonzero = [(d, t, ohm) for d, _, t, ohm in found if ohm > 0]
    assert nonzero, f"no terminal of {pin} away from the pin"
    resistors = [f"R{k} {a} {b} {ohm!r}" for k, (a, b, ohm, _) in enumerate(full.resistors)]
    for device, terminal, ohm in nonzero:
        node = by_node[(device, terminal)]
        deck = tmp_path / f"{device}_{terminal}.cir"
        deck.write_text("\n".join([f"* resistance from {pin} to {device} {terminal} (tests/test_pin_resistance.py)",
                                   *resistors, f"Vpin {pin} 0 0", f"Iforce 0 {node} 1m",
                                   ".control", "set num_threads=1", "set numdgt=12", "op",
                                   f"print v({node})", ".endc", ".end", ""]))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                             timeout=120, env=dict(os.environ))
        line = next((x for x in run.stdout.split("\n") if x.strip().lower().startswith(f"v({node.lower()}) =")), None)
        assert line is not None, f"{deck}: ngspice printed no voltage: {run.stdout[-500:]}{run.stderr[-500:]}"
        spice_ohm = float(line.split("=")[1]) / 1e-3
        assert math.isclose(ohm, spice_ohm, rel_tol=1e-6), (pin, device, terminal, ohm, spice_ohm)
