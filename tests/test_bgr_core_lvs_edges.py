"""LVS gate (orvet.signoff.lvs) on bgr_core: the low side of the device-size
tolerance, and a pin label left out of the layout.

tests/test_bgr_core_faults.py holds W just past the tolerance above the drawn
value and its control just inside (F7); this file adds the other side, each
on a copy of the schematic, plus a layout copy without one pin label:

  MP1 W 31.99996768u against 32u drawn (1.01e-6 of the mean below) fails,
  MP1 W 31.99996832u against 32u drawn (0.99e-6 of the mean below) passes,
  the VREF text label left out (pin shape and wiring kept) fails naming VREF.

The clean GDS and LVS netlist are the sign-off run's (the session fixture
signoff_run of tests/conftest.py, through the `clean` fixture of
tests/test_bgr_core_faults.py), so the block is drawn and netlisted once per
session. The three damaged copies run in a module fixture, at most two at a
time (ORVET_JOBS, capped at 2), and each test reads its own result, through the
run helpers of tests/test_bgr_core_faults.py.
"""

from __future__ import annotations

import concurrent.futures as cf

import pytest

# `clean` is a fixture: importing it makes it available to this module's tests.
from tests.test_bgr_core_faults import (  # noqa: F401
    CELL,
    JOBS,
    _device_problems,
    _lvs_of_layout_fault,
    _lvs_of_schematic_fault,
    _outcome,
    clean,
)


@pytest.fixture(scope="module")
def edges(tmp_path_factory, clean):
    gds, cdl = clean
    work = tmp_path_factory.mktemp("bgr_core_lvs_edges")
    jobs = {
        # the layout copy is drawn and checked: the longest job starts first
        "label_missing": lambda: _lvs_of_layout_fault("bgr_core_lvs_pin_label_missing.patch",
                                                     work / "label_missing", cdl),
        "w_below": lambda: _lvs_of_schematic_fault("bgr_core_lvs_w_below_tolerance.patch",
                                                  work / "w_below", gds),
        "w_inside_low": lambda: _lvs_of_schematic_fault(
            "bgr_core_lvs_w_inside_tolerance_low.patch", work / "w_inside_low", gds),
    }
    with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
        yield {name: ex.submit(job) for name, job in jobs.items()}


# ---- device size at the tolerance, low side ---------------------------------------

def test_w_just_below_tolerance_fails(edges):
    r = _outcome(edges, "w_below").result
    assert r is not None and not r.passed
    assert r.log_verdict == "mismatch"
    assert r.port_order_problems == [] and r.label_problems == []
    dev = _device_problems(r)
    assert len(dev) == 1, dev  # only MP1 is flagged
    assert "MP1" in dev[0] and "W=32 vs 31.99996768" in dev[0], dev[0]


def test_w_just_inside_tolerance_low_passes(edges):
    r = _outcome(edges, "w_inside_low").result
    assert r is not None and r.passed, r and r.reasons
    assert r.log_verdict == "match"


# ---- a pin label left out of the layout ----------------------------------------------

def test_missing_pin_label_fails_naming_the_pin(edges):
    r = _outcome(edges, "label_missing").result
    assert r is not None and not r.passed
    assert set(r.labels) == {"VDD", "VSS"}, r.labels
    # the gate's own label check names the pin, and only that pin
    assert len(r.label_problems) == 1, r.label_problems
    assert "pin VREF of symbol" in r.label_problems[0]
    assert f"no text label on a */25 layer in the top cell {CELL}" in r.label_problems[0]
    # the kit fails it too, naming the pin in the block circuit's log
    assert r.log_verdict == "mismatch"
    assert any("No equivalent pin VREF from reference netlist" in e for e in r.log_errors), \
        r.log_errors
    assert any(f"circuit {CELL} / {CELL.upper()}: pin layout () vs schematic VREF: mismatch" in x
               for x in r.reasons), r.reasons
    assert r.port_order_problems == []  # the netlist side is untouched
