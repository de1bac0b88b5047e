"""The test benches of bgr_core, each run through the plain-ngspice path's own steps
(orvet.netlist: placeholders filled, the DUT as a primitive symbol, xschem, the DUT
netlist included) with the model library the kit writes (orvet.models), and their
data lines held against numbers found another way:

* a deck written here with VDD a plain DC source carrying AC 1 (no ramp): at the
  nominal corner its op converges to the working state, so its VREF, supply
  current, PSRR at 100 Hz and noise must be the benches' (VREF within 0.1 mV, PSRR
  within 0.1 dB);
* the start-up bench's own waveform file, averaged and searched here: the same
  settled VREF and the same settling time as the bench's ``meas`` lines;
* the AC bench at a Monte Carlo seed: its op must find the transient's state
  (op_gap below 1 uV), which it can only do when its second deck draws the same
  devices as the transient's;
* the AC bench's fallback, on a copy whose plain AC deck has VDD at 0 V (a plain op
  outside the working state): the op seeded from the transient must then find the
  transient's state (op_gap below 1 uV, at nominal and at a Monte Carlo seed) and
  give the PSRR and noise of the unedited bench.

Two planted bench bugs (tests/faults, applied to a copy) must show in the data
line the way the kit reads it, with the datasheet's own windows: AC decks whose
op is taken at the ramp's first value (VDD = 0 V, as the *Recipes* page warns; the
plain deck and the fallback's deck alike) give an op_gap past the PSRR result's
valid window (0.1 mV), an undecided sample;
a start-up bench that averages VREF during the ramp reads a VREF outside the
working state, which orvet.run.run_failure makes a failed sample.
"""

from __future__ import annotations

import concurrent.futures as cf
import math
import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from orvet.datasheet import RESERVED, load_datasheet, template_conditions
from orvet.models import write_model_library
from orvet.netlist import (check_bench_netlist, netlist_schematic, primitive_symbol, run_tool,
                           substitute, xschem_home, xschemrc)
from orvet.run import run_failure
from tests.faultlib import REPO, apply_fault

CELL = "bgr_core"
XSCHEM = "blocks/bgr/xschem"
TRAN = f"{XSCHEM}/tb_bgr_core_tran.sch"
AC = f"{XSCHEM}/tb_bgr_core_ac.sch"
PDK = "ihp-sg13g2"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
JOBS = max(1, min(2, int(os.environ.get("ORVET_JOBS") or os.cpu_count() or 1)))
NOMINAL = {"corners": "mos_tt", "temperature": "27", "vdd": "1.2"}
DATASHEET = load_datasheet(REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml")
WORKING = DATASHEET.working_state                        # variable -> (low, high)
OP_GAP_MAX = DATASHEET.results["psrr"].valid["op_gap"][1]
# the AC bench's plain AC deck, its VDD line as the bench writes it, and what the test
# copy makes of it; the note the bench prints when it falls back to the seeded op
PLAIN_VDD = r"echo Vsup vdd 0 DC CACE\{vdd\} AC 1 >> ac.spice"
PLAIN_VDD_OFF = r"echo Vsup vdd 0 DC 0 AC 1 >> ac.spice"
FALLBACK_NOTE = "orvet ac: plain op not in the working state"


def failure(names, values):
    """orvet.run's verdict on one run's data line: None for a sample in the working state."""
    return run_failure({n: [x] for n, x in zip(names, values)}, WORKING)


class Stage:
    """What every run shares: tool environment, DUT netlist, model library."""

    def __init__(self, root: Path):
        self.root = root
        self.env = dict(os.environ, PDK=PDK, PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1",
                        HOME=str(xschem_home(root / "home")))
        self.rc = xschemrc(PDK_ROOT, PDK)
        self.dut = netlist_schematic(REPO / XSCHEM / f"{CELL}.sch", root / "dut", f"{CELL}.spice",
                                     self.env, time.monotonic() + 120, self.rc, subckt=True)
        self.templates = write_model_library(root / "templates").parent
        self.spiceinit = Path(PDK_ROOT) / PDK / "libs.tech" / "ngspice" / ".spiceinit"

    def ngspice(self, deck: Path) -> None:
        shutil.copyfile(self.spiceinit, deck.parent / ".spiceinit")
        res = run_tool(["ngspice", "-b", deck.name], deck.parent, self.env,
                       time.monotonic() + 300, deck.parent / "ngspice")
        assert res.returncode == 0, f"ngspice exited {res.returncode} on {deck}: {res.stderr[-500:]}"

    def bench(self, sch: Path, conditions: dict, d: Path) -> list[float]:
        """Run one bench as orvet.run's ngspice path does; the data line as numbers.
        A condition not given takes the bench's own default, as CACE gives it."""
        text = sch.read_text()
        values = {n: c.spec.get("typical") for n, c in template_conditions(text).items()
                  if n not in RESERVED}
        values.update(conditions)
        values.update(filename=sch.stem, templates=str(self.templates), simpath=str(d), N="0",
                      DUT_path=str(self.dut), PDK_ROOT=PDK_ROOT, PDK=PDK)
        d.mkdir(parents=True)
        (d / sch.name).write_text(substitute(text, values, {}, str(sch)))
        (d / f"{CELL}.sym").write_text(primitive_symbol((REPO / XSCHEM / f"{CELL}.sym").read_text()))
        deck = netlist_schematic(d / sch.name, d, f"{sch.stem}.spice", self.env,
                                 time.monotonic() + 120, self.rc)
        check_bench_netlist(deck.read_text(), CELL, str(deck))
        self.ngspice(deck)
        return [float(x) for x in (d / f"{sch.stem}_0.data").read_text().split()]

    def plain_dc_deck(self, d: Path) -> dict:
        """VREF, supply current, PSRR at 100 Hz and noise 0.1-10 Hz at nominal from a
        deck with VDD a plain DC source (no ramp, no nodeset)."""
        d.mkdir(parents=True)
        deck = d / "plain.spice"
        deck.write_text(f"""plain DC deck
.lib {self.templates}/orvet_models.lib mos_tt
.include {self.dut}
Vsup vdd 0 DC 1.2 AC 1
x1 vdd vref 0 {CELL}
.temp 27
.control
set num_threads=1
op
let vref = v(vref)
let idd = -i(Vsup)
echo $&vref $&idd > {d}/op.txt
ac dec 10 0.1 10Meg
meas ac vdb_100 find vdb(vref) at=100
echo $&vdb_100 > {d}/ac.txt
noise v(vref) Vsup dec 10 0.1 10
echo $&onoise_total > {d}/noise.txt
.endc
.end
""")
        self.ngspice(deck)
        vref, idd = (float(x) for x in (d / "op.txt").read_text().split())
        return {"vref": vref, "idd": idd, "psrr": -float((d / "ac.txt").read_text()),
                "noise": float((d / "noise.txt").read_text())}


def plain_op_unpowered(folder: Path) -> Path:
    """A copy of the AC bench whose plain AC deck (ac.spice) has VDD at 0 V: its plain op
    lands outside the working state, so the bench must take the op of its seeded deck."""
    text = (REPO / AC).read_text()
    assert text.count(PLAIN_VDD) == 1, f"{AC}: the plain AC deck's VDD line is not found once"
    copy = folder / AC
    copy.parent.mkdir(parents=True)
    copy.write_text(text.replace(PLAIN_VDD, PLAIN_VDD_OFF))
    return copy


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every simulation of this file, at most JOBS at a time; name -> result (or the
    exception it raised, re-raised by the test that reads it)."""
    root = tmp_path_factory.mktemp("benches")
    stage = Stage(root)
    fault_a = apply_fault("bench_ac_op_unseeded.patch", [AC], root / "fault_a") / AC
    fault_b = apply_fault("bench_startup_reads_dead.patch", [TRAN], root / "fault_b") / TRAN
    fallback = plain_op_unpowered(root / "fallback")
    mc1 = {"corners": "mc", "iterations": "1", "temperature": "27"}
    todo = {
        "tran": lambda: stage.bench(REPO / TRAN, NOMINAL, root / "tran"),
        "tran_rest": lambda: stage.bench(REPO / TRAN, dict(NOMINAL, vstart="1.2"), root / "tran_rest"),
        "tran_mc1": lambda: stage.bench(REPO / TRAN, dict(NOMINAL, **mc1), root / "tran_mc1"),
        "ac": lambda: stage.bench(REPO / AC, NOMINAL, root / "ac"),
        "ac_mc1": lambda: stage.bench(REPO / AC, dict(NOMINAL, **mc1), root / "ac_mc1"),
        "plain": lambda: stage.plain_dc_deck(root / "plain"),
        "fault_a": lambda: stage.bench(fault_a, NOMINAL, root / "fault_a_run"),
        "fault_b": lambda: stage.bench(fault_b, NOMINAL, root / "fault_b_run"),
        "ac_fallback": lambda: stage.bench(fallback, NOMINAL, root / "ac_fallback"),
        "ac_fallback_mc1": lambda: stage.bench(fallback, dict(NOMINAL, **mc1), root / "ac_fallback_mc1"),
    }
    out = {"folder": root}
    with cf.ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(f) for name, f in todo.items()}
        for name, fut in futures.items():
            try:
                out[name] = fut.result()
            except Exception as e:   # each test re-raises the failure of its own run
                out[name] = e
    return out


def result(runs, name, n=None):
    """One run's result; its data line checked for n finite numbers."""
    r = runs[name]
    if isinstance(r, Exception):
        raise r
    if n is not None:
        assert len(r) == n and all(math.isfinite(x) for x in r), f"{name}: data line {r}"
    return r


def test_benches_declare_their_conditions():
    tran = {n: c.spec.get("typical") for n, c in
            template_conditions((REPO / TRAN).read_text()).items() if n not in RESERVED}
    ac = {n: c.spec.get("typical") for n, c in
          template_conditions((REPO / AC).read_text()).items() if n not in RESERVED}
    assert tran == {"corners": None, "iterations": "1", "temperature": None, "vdd": None,
                    "vstart": "0", "ramp": "10u", "tstop": "100u"}
    assert ac == {"corners": None, "iterations": "1", "temperature": None, "vdd": None,
                  "frequency": "100"}


def trace(folder: Path) -> np.ndarray:
    return np.loadtxt(folder / "vref_trace.txt")   # time, v(vdd), v(vref)


def settled(t, v, t0, t1):
    """Mean of v over [t0, t1] with the ends interpolated, as ngspice's meas avg."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) / 2 * np.diff(tt)) / (t1 - t0))


def last_band_crossing(t, v, final, band=0.01):
    """Last time v crosses either edge of final*(1 +- band), linearly interpolated."""
    last = 0.0
    for edge in (final * (1 + band), final * (1 - band)):
        s = v - edge
        k = np.nonzero(np.sign(s[1:]) * np.sign(s[:-1]) < 0)[0]
        if len(k):
            i = k[-1]
            last = max(last, t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]))
    return last


def test_startup_bench_at_nominal(runs):
    vref, idd, tsettle = result(runs, "tran", 3)
    plain = result(runs, "plain")
    assert abs(vref - plain["vref"]) < 1e-4, (vref, plain)
    assert idd == pytest.approx(plain["idd"], rel=1e-3)
    assert failure(("vref", "idd", "tsettle"), (vref, idd, tsettle)) is None
    assert 10e-6 < tsettle < 50e-6
    t, vdd, v = trace(runs["folder"] / "tran").T
    assert vdd[-1] == pytest.approx(1.2) and np.interp(5e-6, t, vdd) == pytest.approx(0.6, rel=1e-3)
    assert t[-1] == pytest.approx(100e-6)
    assert abs(settled(t, v, 90e-6, 100e-6) - vref) < 1e-6
    assert last_band_crossing(t, v, vref) == pytest.approx(tsettle, abs=10e-9)


def test_release_from_rest_holds_vdd_and_starts(runs):
    vref, idd, tsettle = result(runs, "tran_rest", 3)
    t, vdd, v = trace(runs["folder"] / "tran_rest").T
    assert np.allclose(vdd, 1.2), "VDD must be held from t = 0"
    # ngspice stores no t = 0 point with uic; at the first (1 ns) VREF carries only
    # the coupling of the VDD step
    assert t[0] <= 1e-9 and v[0] < 0.2, "VREF must start from rest"
    ramp = result(runs, "tran", 3)
    assert abs(vref - ramp[0]) < 1e-4 and idd == pytest.approx(ramp[1], rel=1e-3)
    assert 0 < tsettle < 10e-6


def test_ac_bench_at_nominal(runs):
    vref, idd, vref_op, op_gap, psrr, noise = result(runs, "ac", 6)
    plain = result(runs, "plain")
    tran = result(runs, "tran", 3)
    assert abs(vref - tran[0]) < 2e-6 and idd == pytest.approx(tran[1], rel=1e-5)
    assert abs(vref_op - vref) < 1e-4 and 0 < op_gap < 1e-6
    assert FALLBACK_NOTE not in (runs["folder"] / "ac" / "ngspice.stdout").read_text(), \
        "at nominal the plain op must find the working state"
    assert failure(("vref", "idd", "vref_op", "op_gap", "psrr", "noise"),
                   (vref, idd, vref_op, op_gap, psrr, noise)) is None
    assert abs(vref_op - plain["vref"]) < 1e-4
    assert abs(psrr - plain["psrr"]) < 0.1, (psrr, plain["psrr"])
    assert noise == pytest.approx(plain["noise"], rel=0.01)
    f, db = np.loadtxt(runs["folder"] / "ac" / "psrr_curve.txt").T
    assert f[0] == pytest.approx(0.1) and f[-1] == pytest.approx(1e7)
    assert float(np.interp(2.0, np.log10(f), db)) == pytest.approx(psrr, abs=0.01)


def test_ac_bench_draws_the_transients_devices_at_a_monte_carlo_seed(runs):
    vref, idd, vref_op, op_gap, psrr, noise = result(runs, "ac_mc1", 6)
    tran = result(runs, "tran_mc1", 3)
    nominal = result(runs, "tran", 3)
    # seed 1 sits about 1 mV from the nominal VREF (sigma about 6 mV); the op below finds the
    # transient's VREF again within 1 uV, so 0.3 mV tells another draw from the same one
    assert abs(vref - nominal[0]) > 3e-4, "seed 1 should draw other devices than the nominal"
    assert abs(vref - tran[0]) < 2e-6, "the same seed gives the same transient in both benches"
    assert op_gap < 1e-6 and abs(vref_op - vref) < 1e-6, (vref, vref_op, op_gap)


def test_ac_bench_falls_back_to_the_op_seeded_from_the_transient(runs):
    vref, idd, vref_op, op_gap, psrr, noise = result(runs, "ac_fallback", 6)
    folder = runs["folder"] / "ac_fallback"
    assert FALLBACK_NOTE in (folder / "ngspice.stdout").read_text(), "the fallback was not taken"
    seeded = (folder / "ac_seeded.spice").read_text().splitlines()
    assert ".include state.ic" in seeded and ".include ac_body.spice" in seeded, seeded
    assert sum(line.startswith(".nodeset v(") for line in
               (folder / "state.ic").read_text().splitlines()) > 20
    ac = result(runs, "ac", 6)
    assert abs(vref - ac[0]) < 2e-6 and idd == pytest.approx(ac[1], rel=1e-5)
    assert op_gap < 1e-6 and abs(vref_op - vref) < 1e-6, (vref, vref_op, op_gap)
    assert failure(("vref", "idd", "vref_op", "op_gap", "psrr", "noise"),
                   (vref, idd, vref_op, op_gap, psrr, noise)) is None
    # the AC and noise of the seeded deck's op, not of the unpowered plain deck
    assert abs(psrr - ac[4]) < 0.01, (psrr, ac[4])
    assert noise == pytest.approx(ac[5], rel=0.01)
    # at a Monte Carlo seed the seeded deck draws the transient's devices as well
    vref, idd, vref_op, op_gap, psrr, noise = result(runs, "ac_fallback_mc1", 6)
    assert FALLBACK_NOTE in (runs["folder"] / "ac_fallback_mc1" / "ngspice.stdout").read_text()
    mc = result(runs, "ac_mc1", 6)
    assert abs(vref - mc[0]) < 2e-6
    assert op_gap < 1e-6 and abs(vref_op - vref) < 1e-6, (vref, vref_op, op_gap)


def test_planted_ac_op_at_the_ramps_first_value_is_undecided(runs):
    vref, idd, vref_op, op_gap, psrr, noise = result(runs, "fault_a", 6)
    plain = result(runs, "plain")
    assert op_gap > OP_GAP_MAX, f"op_gap {op_gap} V: the unpowered op went unnoticed"
    assert abs(psrr - plain["psrr"]) > 10, "an unpowered core reads another PSRR"


def test_planted_startup_read_before_startup_is_a_failed_sample(runs):
    line = result(runs, "fault_b", 3)
    why = failure(("vref", "idd", "tsettle"), line)
    assert why and "outside the working state" in why, (line, why)
