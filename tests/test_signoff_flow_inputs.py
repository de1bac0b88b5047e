"""The sign-off flow's own inputs: a missing klayout, a layout script that writes
no GDS, an extracted netlist with the wrong ports each fail with a clear message."""

import os
import shutil
from pathlib import Path

import pytest

from orvet.signoff import flow as F


def _path_without(tool: str) -> str:
    keep = [d for d in os.environ["PATH"].split(os.pathsep)
            if not (Path(d) / tool).exists()]
    assert shutil.which(tool, path=os.pathsep.join(keep)) is None
    return os.pathsep.join(keep)


def test_missing_klayout_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _path_without("klayout"))
    with pytest.raises(F.SignoffError, match="klayout"):
        F.build_gds(tmp_path / "gds")


def test_layout_script_without_gds_fails(tmp_path):
    script = tmp_path / "nothing.py"
    script.write_text("# writes no layout\n")
    with pytest.raises(F.SignoffError, match="GDS written: False"):
        F.build_gds(tmp_path / "gds", script=script, timeout_s=120)


def test_layout_script_time_out_fails(tmp_path):
    script = tmp_path / "slow.py"
    script.write_text("import time\ntime.sleep(30)\n")
    with pytest.raises(F.SignoffError, match="timed out"):
        F.build_gds(tmp_path / "gds", script=script, timeout_s=2)


RC = """* extracted
.subckt bgr_core {ports}
R1 VDD VREF 1k
.ends bgr_core
"""


def test_bench_ready_rc_ties_the_substrate_to_vss(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text(RC.format(ports="VDD VREF VSS sub!"))
    out = F.bench_ready_rc(rc, "bgr_core", ["VDD", "VREF", "VSS"], tmp_path / "out.spice")
    text = out.read_text()
    assert ".subckt bgr_core VDD VREF VSS\nXrc VDD VREF VSS VSS bgr_core_rc\n" in text
    assert ".subckt bgr_core_rc VDD VREF VSS sub!" in text


@pytest.mark.parametrize("ports", ["VREF VDD VSS sub!", "VDD VREF sub!", "VDD VREF VSS OUT"])
def test_bench_ready_rc_refuses_other_ports(tmp_path, ports):
    rc = tmp_path / "rc.spice"
    rc.write_text(RC.format(ports=ports))
    with pytest.raises(F.SignoffError, match=r"rc\.spice:2: ports"):
        F.bench_ready_rc(rc, "bgr_core", ["VDD", "VREF", "VSS"], tmp_path / "out.spice")


def test_bench_ready_rc_without_the_cell_fails(tmp_path):
    rc = tmp_path / "rc.spice"
    rc.write_text("* empty\n")
    with pytest.raises(F.SignoffError, match="no .subckt bgr_core"):
        F.bench_ready_rc(rc, "bgr_core", ["VDD", "VREF", "VSS"], tmp_path / "out.spice")
