"""Session fixtures for the flow of the block blocks/bgr (cell bgr_core), and the one
unmet list printed at the end.

The flow fixtures run the real thing once per session (ORVET_JOBS simulations at
a time, one thread each): the datasheet on the schematic (CACE path), the sign-off
(layout, DRC, LVS, RC extraction) and the datasheet on the extracted netlist.
Their results go to build/ci/.  At the end of the session the judge holds the
results that this session's fixtures wrote (never a file left by an earlier
session) against the specification and prints its table and the unmet list; a
view that did not run shows its rows as undecided.
"""

from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
FLOW = REPO / "build" / "ci"
BLOCK_DIR = REPO / "blocks" / "bgr"
JOBS = int(os.environ.get("ORVET_JOBS") or os.cpu_count() or 2)
RESULTS = {"schematic": FLOW / "bgr_core_schematic.json",
           "extracted": FLOW / "bgr_core_extracted.json"}
# CI's short form of the Monte Carlo set: the first 5 of the datasheet's 30 seeds
# (make datasheet runs all 30); the judge lists C1's short form on the unmet list.
MC_SEEDS = 5

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


def block():
    from orvet.block import load_block
    return load_block(BLOCK_DIR)


# views whose results file a fixture of this session wrote
WRITTEN: set[str] = set()


@pytest.fixture(scope="session")
def schematic_run():
    from orvet.run import run_datasheet
    b = block()
    res = run_datasheet(b.datasheet, view="schematic", path="auto", jobs=JOBS,
                        run_dir=FLOW / "run_schematic", results_path=RESULTS["schematic"],
                        block=b, mc_seeds=MC_SEEDS)
    WRITTEN.add("schematic")
    return res


@pytest.fixture(scope="session")
def signoff_run():
    from orvet.signoff.flow import signoff
    run_dir = FLOW / "signoff"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    result = signoff(block(), run_dir, jobs=JOBS)
    WRITTEN.add("signoff")
    return result


@pytest.fixture(scope="session")
def extracted_run(signoff_run):
    from orvet.run import run_datasheet
    if signoff_run.rc_netlist is None:
        raise RuntimeError("no extracted netlist: the sign-off run failed: "
                           + "; ".join(signoff_run.problems))
    b = block()
    res = run_datasheet(b.datasheet, view="extracted", extracted_netlist=signoff_run.rc_netlist,
                        path="auto", jobs=JOBS, run_dir=FLOW / "run_extracted",
                        results_path=RESULTS["extracted"], block=b, extra_inputs=[b.layout])
    WRITTEN.add("extracted")
    return res


@pytest.fixture(scope="session")
def signoff_cell_gds():
    """The GDS of the sign-off test cell (tests/cases/signoff), drawn once for the
    DRC and the LVS tests."""
    from orvet.signoff.drc import build_layout
    return build_layout(REPO / "tests/cases/signoff/signoff_cell.py",
                        REPO / "build/signoff/test_runs/signoff_cell.gds")


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    """Print the judge's table and the one unmet list from this session's results."""
    from orvet import judge as J
    tr = terminalreporter
    report = FLOW / "signoff" / "signoff_report.txt"
    if "signoff" in WRITTEN and report.exists():
        tr.section("bgr_core: sign-off gates")
        for line in report.read_text().splitlines():
            tr.write_line(line)
    tr.section("bgr_core: figures against the specification, and the unmet list")
    paths = [p for v, p in RESULTS.items() if v in WRITTEN and p.exists()]
    missing = [v for v in RESULTS if v not in WRITTEN]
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
    if j.failures and WRITTEN:
        tr.write_line("")
        for line in J.format_failures(j).splitlines():
            tr.write_line(line)
