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
        F.build_gds(tmp_path / "gds", script=tmp_path / "cell.py")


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


def _block(tmp_path, script_text):
    """A block whose layout script is ``script_text`` (the other views are bgr's)."""
    from orvet.block import load_block
    repo = Path(__file__).resolve().parents[1]
    b = load_block(repo / "blocks" / "bgr")
    script = tmp_path / "layout" / f"{b.cell}.py"
    script.parent.mkdir()
    script.write_text(script_text)
    b.layout = script
    return b


def test_failed_signoff_never_leaves_an_earlier_pass(tmp_path, capsys):
    # an earlier run's PASS report in the run folder, then a run whose layout fails
    run_dir = tmp_path / "signoff"
    run_dir.mkdir()
    (run_dir / F.REPORT).write_text("sign-off of bgr_core: PASS\n")
    (run_dir / F.SUMMARY).write_text('{"passed": true}')
    (run_dir / "pex").mkdir()
    (run_dir / "pex" / "bgr_core_rc_bench.spice").write_text("* an earlier extraction\n")
    s = F.signoff(_block(tmp_path, "# writes no layout\n"), run_dir)
    assert not s.passed
    report = (run_dir / F.REPORT).read_text()
    assert report.startswith("sign-off of bgr_core: FAIL") and "GDS written: False" in report
    assert '"passed": false' in (run_dir / F.SUMMARY).read_text()
    assert not (run_dir / "pex" / "bgr_core_rc_bench.spice").exists()


def test_signoff_refuses_to_empty_a_foreign_folder(tmp_path):
    run_dir = tmp_path / "mine"
    run_dir.mkdir()
    (run_dir / "notes.txt").write_text("not a sign-off output")
    with pytest.raises(F.SignoffError, match="refusing to empty"):
        F.signoff(_block(tmp_path, "# unused\n"), run_dir)
    assert (run_dir / "notes.txt").is_file()


def test_signoff_cli_on_a_failed_run_exits_1_with_its_own_report(tmp_path, capsys):
    from orvet import cli
    run_dir = tmp_path / "signoff"
    run_dir.mkdir()
    (run_dir / F.REPORT).write_text("sign-off of bgr_core: PASS\n")
    rc = cli.main(["signoff", "--block", str(tmp_path / "nowhere"), "--run-dir", str(run_dir)])
    err = capsys.readouterr().err
    assert rc == 1 and "nowhere" in err and "PASS" not in err


# ---- the kit symbols' npn LVS lines: Nx written as m, read back as Nx ------------------------

def test_npn_lvs_lines_carry_nx(tmp_path):
    from orvet.signoff.flow import npn_nx_as_nx
    cdl = tmp_path / "c.cdl"
    cdl.write_text(".subckt c a b VSS\nQQ1_1 a a VSS VSS npn13G2 le=900e-9 we=70.0n m=1\n"
                   "QQ2_1 b b VSS VSS npn13G2 le=900e-9 we=70.0n m=8\nMM1 a b VSS VSS sg13_lv_nmos w=1u l=1u m=2\n.ends\n")
    npn_nx_as_nx(cdl)
    lines = cdl.read_text().splitlines()
    assert lines[1] == "QQ1_1 a a VSS VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1"
    assert lines[2] == "QQ2_1 b b VSS VSS npn13G2 le=900e-9 we=70.0n Nx=8 m=1"
    assert lines[3] == "MM1 a b VSS VSS sg13_lv_nmos w=1u l=1u m=2"     # a MOS m stays


@pytest.mark.parametrize("bad", ["m=x8", "m=2.5", "m=0", "", "m=8 Nx=8"])
def test_npn_lvs_line_garbled_fails_naming_file_and_line(tmp_path, bad):
    from orvet.signoff.flow import npn_nx_as_nx, SignoffError
    cdl = tmp_path / "c.cdl"
    cdl.write_text(f".subckt c a VSS\nQQ2_1 a a VSS VSS npn13G2 le=900e-9 we=70.0n {bad}\n.ends\n")
    with pytest.raises(SignoffError, match=r"c\.cdl:2: "):
        npn_nx_as_nx(cdl)
