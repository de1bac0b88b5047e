"""Session fixtures for the bgr_core flow, and the one unmet list printed at the end.

The flow fixtures run the real thing once per session (ORVET_JOBS simulations at
a time, one thread each): the datasheet on the schematic (CACE path), the sign-off
(layout, DRC, LVS, RC extraction) and the datasheet on the extracted netlist.
Their results go to build/ci/ (emptied at session start, so a figure of an
earlier session can never be judged).  At the end of the session the judge holds
whatever results this session produced against the specification and prints its
table and the unmet list; a view that did not run shows its rows as undecided.
"""

from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
FLOW = REPO / "build" / "ci"
DATASHEET = REPO / "blocks" / "bgr" / "cace" / "bgr_core.yaml"
JOBS = int(os.environ.get("ORVET_JOBS") or os.cpu_count() or 2)
RESULTS = {"schematic": FLOW / "bgr_core_schematic.json",
           "extracted": FLOW / "bgr_core_extracted.json"}

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


def pytest_sessionstart(session):
    # Only the controlling process clears old figures (a figure must come from this session).
    for p in RESULTS.values():
        if p.exists():
            p.unlink()


@pytest.fixture(scope="session")
def schematic_run():
    from orvet.run import run_datasheet
    return run_datasheet(DATASHEET, view="schematic", path="auto", jobs=JOBS,
                         run_dir=FLOW / "run_schematic", results_path=RESULTS["schematic"])


@pytest.fixture(scope="session")
def signoff_run():
    from orvet.signoff.flow import signoff
    run_dir = FLOW / "signoff"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return signoff(run_dir, jobs=JOBS)


@pytest.fixture(scope="session")
def extracted_run(signoff_run):
    from orvet.run import run_datasheet
    if signoff_run.rc_netlist is None:
        raise RuntimeError("no extracted netlist: the sign-off run failed: "
                           + "; ".join(signoff_run.problems))
    return run_datasheet(DATASHEET, view="extracted", extracted_netlist=signoff_run.rc_netlist,
                         path="auto", jobs=JOBS, run_dir=FLOW / "run_extracted",
                         results_path=RESULTS["extracted"])


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """Print the judge's table and the one unmet list from this session's results."""
    from orvet import judge as J
    tr = terminalreporter
    tr.section("bgr_core: figures against the specification, and the unmet list")
    paths = [p for p in RESULTS.values() if p.exists()]
    missing = [v for v, p in RESULTS.items() if not p.exists()]
    if missing:
        tr.write_line(f"no results this session for view(s) {', '.join(missing)}: "
                      "their rows are undecided")
    try:
        j = J.judge(J.load_all(paths))
    except (J.ResultsError, J.DeclarationError) as e:
        tr.write_line(f"the judge could not run: {e}")
        return
    for line in J.format_table(j).splitlines():
        tr.write_line(line)
    tr.write_line("")
    for line in J.format_unmet(j).splitlines():
        tr.write_line(line)
    if j.failures:
        tr.write_line("")
        for line in J.format_failures(j).splitlines():
            tr.write_line(line)
