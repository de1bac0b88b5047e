"""The model library a bench loads by corner-set name (orvet.models), run in ngspice.

One deck holds two of each device the blocks use (sg13_lv_nmos, sg13_lv_pmos, npn13G2,
rppd, cap_cmim), each on its own source, and prints one figure per device: the nmos
and pmos drain currents, the npn VBE at 1 uA per instance (the npn figure is a group
of eight separate Nx=1 instances at 8 uA: the *Recipes* page gives the npn13G2
mismatch model a 10 % area draw per instance that would hide the process draw of a
single device), the rppd resistance at 1 V and the cap_cmim capacitance from an AC
current at 1 MHz.

* every section loads without a warning and gives finite figures;
* each corner section moves its own family the way its name says (ordered by the
  values measured, no tolerance) and leaves the other three bit for bit at typical;
* mc: one seed reproduces bit for bit in two processes, two seeds differ, the two
  copies of each device differ within a run (mismatch) and move together between
  seeds (process), and the mean over the seeds lies nearer typical than either corner;
* the mc section defines no model twice: the naive load of a *_stat and a *_mismatch
  section shows what ngspice prints then, and that neither ngspice nor the library
  check misses it;
* a kit copy with a section, a file or a device taken away, or a model defined twice,
  fails naming the file (and line); a wrong kit name fails naming it.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from orvet import models as M

PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
KIT_MODELS = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").resolve()
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
JOBS = min(2, int(os.environ.get("ORVET_JOBS") or 2))
SEEDS = range(1, 17)
F_AC = 1e6
NPN_GROUP = 8
FIGURES = ("in1", "in2", "ip1", "ip2", "vbe1", "vbe2", "r1", "r2", "c1", "c2")
PAIRS = {"nmos": ("in1", "in2"), "pmos": ("ip1", "ip2"), "npn": ("vbe1", "vbe2"),
         "rppd": ("r1", "r2"), "cap_cmim": ("c1", "c2")}
# the figure of each family, and its corners in the order the figure rises
RISING = {
    "nmos": ("in1", ("mos_ss", "mos_tt", "mos_ff")),
    "pmos": ("ip1", ("mos_ss", "mos_tt", "mos_ff")),
    "npn": ("vbe1", ("hbt_bcs", "mos_tt", "hbt_wcs")),     # higher saturation current at bcs
    "rppd": ("r1", ("res_bcs", "mos_tt", "res_wcs")),
    "cap_cmim": ("c1", ("cap_bcs", "mos_tt", "cap_wcs")),
}
FAMILY_OF = {"mos": ("nmos", "pmos"), "hbt": ("npn",), "res": ("rppd",), "cap": ("cap_cmim",)}


def deck(lib: Path, section: str, seed: int | None = None) -> str:
    npn = []
    for k in (1, 2):
        npn.append(f"Ib{k} s b{k} {NPN_GROUP}u")
        npn += [f"XQ{k}{chr(97 + j)} b{k} b{k} 0 0 npn13G2 Nx=1" for j in range(NPN_GROUP)]
    return "\n".join([
        f"* orvet models test at {section}",
        f".lib {lib} {section}",
        *([f".option seed={seed}"] if seed is not None else []),
        "Vg g 0 0.7",
        "Vdn1 dn1 0 0.6", "XMN1 dn1 g 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "Vdn2 dn2 0 0.6", "XMN2 dn2 g 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1",
        "Vs s 0 1.2", "Vgp gp 0 0.5",
        "Vdp1 dp1 0 0.6", "XMP1 dp1 gp s s sg13_lv_pmos w=2u l=1u ng=1 m=1",
        "Vdp2 dp2 0 0.6", "XMP2 dp2 gp s s sg13_lv_pmos w=2u l=1u ng=1 m=1",
        *npn,
        "Vr1 r1 0 1", "XR1 r1 0 0 rppd w=1u l=10u m=1 b=0",
        "Vr2 r2 0 1", "XR2 r2 0 0 rppd w=1u l=10u m=1 b=0",
        "Vc1 c1 0 0.5 ac 1", "XC1 c1 0 cap_cmim w=20u l=20u m=1",
        "Vc2 c2 0 0.5 ac 1", "XC2 c2 0 cap_cmim w=20u l=20u m=1",
        ".control",
        "set num_threads=1",
        "set numdgt=17",          # enough digits to tell two doubles apart
        "op",
        "let in1 = -i(Vdn1)", "let in2 = -i(Vdn2)", "let ip1 = i(Vdp1)", "let ip2 = i(Vdp2)",
        "let vbe1 = v(b1)", "let vbe2 = v(b2)", "let r1 = -1/i(Vr1)", "let r2 = -1/i(Vr2)",
        "print in1 in2 ip1 ip2 vbe1 vbe2 r1 r2",
        f"ac lin 1 {F_AC} {F_AC}",
        f"let c1 = abs(imag(i(Vc1)))/(2*pi*{F_AC})", f"let c2 = abs(imag(i(Vc2)))/(2*pi*{F_AC})",
        "print c1 c2",
        ".endc", ".end", ""])


def ngspice(work: Path, text: str) -> str:
    """Run one deck in its own folder; the whole ngspice output."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, work / ".spiceinit")
    (work / "deck.spice").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, env=env, capture_output=True,
                         text=True, timeout=120)
    out = run.stdout + "\n" + run.stderr
    (work / "deck.log").write_text(out)
    return out


_PRINTED = re.compile(r"^(\w+) = (\S+)$")


def figures(out: str, where: Path) -> dict[str, str]:
    """The printed figures as ngspice wrote them (text: compared bit for bit)."""
    got = {}
    for line in out.splitlines():
        m = _PRINTED.match(line.strip())
        if m and m.group(1) in FIGURES:
            got[m.group(1)] = m.group(2)
    missing = [f for f in FIGURES if f not in got]
    assert not missing, f"{where}: ngspice printed no {missing}:\n{out}"
    return got


def num(figs: dict[str, str]) -> dict[str, float]:
    return {k: float(v) for k, v in figs.items()}


@pytest.fixture(scope="module")
def lib(tmp_path_factory) -> Path:
    return M.write_model_library(tmp_path_factory.mktemp("models"), pdk_root=PDK_ROOT)


@pytest.fixture(scope="module")
def runs(lib, tmp_path_factory):
    """{(section, seed): (printed figures, ngspice output)}: every section once, mc at
    every seed, and mc at seed 1 a second time in a process of its own."""
    base = tmp_path_factory.mktemp("runs")
    jobs = [(s, None) for s in M.SECTIONS if s != "mc"] + [("mc", k) for k in SEEDS]
    jobs.append(("mc", "1-again"))

    def one(job):
        section, seed = job
        work = base / f"{section}_{seed}"
        out = ngspice(work, deck(lib, section, 1 if seed == "1-again" else seed))
        return job, (figures(out, work / "deck.log"), out)

    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return dict(ex.map(one, jobs))


# -- the library as written ----------------------------------------------------------

def test_sections_and_conditions():
    assert M.SECTIONS == ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "hbt_bcs",
                          "hbt_wcs", "res_bcs", "res_wcs", "cap_bcs", "cap_wcs", "mc")
    assert M.conditions_of("mos_sf") == {"corner": "mos_sf", "hbt": "hbt_typ",
                                         "res": "res_typ", "cap": "cap_typ"}
    assert M.conditions_of("hbt_wcs") == {"corner": "mos_tt", "hbt": "hbt_wcs",
                                          "res": "res_typ", "cap": "cap_typ"}
    assert M.conditions_of("res_bcs") == {"corner": "mos_tt", "hbt": "hbt_typ",
                                          "res": "res_bcs", "cap": "cap_typ"}
    assert M.conditions_of("cap_wcs") == {"corner": "mos_tt", "hbt": "hbt_typ",
                                          "res": "res_typ", "cap": "cap_wcs"}
    assert M.conditions_of("mc") == {"corner": "mc"}
    assert set(M.CONDITIONS) == set(M.SECTIONS)
    M.conditions_of("mc")["iterations"] = 3          # a copy: the table stays as it is
    assert M.CONDITIONS["mc"] == {"corner": "mc"}
    with pytest.raises(M.ModelLibraryError, match="'mos_xx'"):
        M.conditions_of("mos_xx")


def _sections(text: str) -> dict[str, list[str]]:
    """{section: its lines} of a written library; each .endl names its own section."""
    out, cur = {}, None
    for line in text.splitlines():
        f = line.split()
        if f[:1] == [".lib"] and len(f) == 2:
            cur = f[1]
            out[cur] = []
        elif f[:1] == [".endl"]:
            assert f[1:] == [cur], line
            cur = None
        elif cur is not None and f:
            out[cur].append(line)
    return out


def test_library_text(lib):
    sections = _sections(lib.read_text())
    assert list(sections) == list(M.SECTIONS)
    assert sections["res_wcs"] == [f".lib {KIT_MODELS}/cornerMOSlv.lib mos_tt",
                                   f".lib {KIT_MODELS}/cornerHBT.lib hbt_typ",
                                   f".lib {KIT_MODELS}/cornerRES.lib res_wcs",
                                   f".lib {KIT_MODELS}/cornerCAP.lib cap_typ"]
    mc = sections["mc"]
    inc = [ln.split()[1] for ln in mc if ln.startswith(".include")]
    assert inc == [str(KIT_MODELS / n) for n in (
        "sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib",
        "sg13g2_hbt_stat.lib", "sg13g2_hbt_mod_mismatch.lib", "resistors_stat.lib",
        "resistors_mod_mismatch.lib", "capacitors_stat.lib", "capacitors_mod_mismatch.lib")]
    params = [ln for ln in mc if not ln.startswith(".include")]
    # the .param lines come first, each one of the kit's process sections
    assert mc[:len(params)] == params and all(p.startswith(".param") for p in params)
    kit_params = []
    for name, sec in (("cornerMOSlv.lib", "mos_tt_stat"), ("cornerHBT.lib", "hbt_typ_stat"),
                      ("cornerRES.lib", "res_typ_stat"), ("cornerCAP.lib", "cap_typ_stat")):
        kit_params += [t.strip() for _, t in M.read_section(KIT_MODELS / name, sec)
                       if t.strip().startswith(".param")]
    assert params == kit_params
    assert any("rsh_rppd_norm" in p for p in params)


def test_kit_values_are_read_when_written(tmp_path):
    # a kit copy with another rppd centre gives a library with that centre
    root = _kit_copy(tmp_path)
    f = root / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
    text = f.read_text()
    assert re.search(r"rsh_rppd_norm\s*=\s*260\.0", text)
    f.write_text(re.sub(r"(rsh_rppd_norm\s*=\s*)260\.0", r"\g<1>311.5", text))
    lib = M.write_model_library(tmp_path / "out", pdk_root=root)
    mc = _sections(lib.read_text())["mc"]
    assert [p.split("=")[1].strip() for p in mc if "rsh_rppd_norm" in p] == ["311.5"]
    assert str(root.resolve()) in lib.read_text() and str(PDK_ROOT) + "/" not in lib.read_text()


# -- ngspice --------------------------------------------------------------------------

BAD_LOG = re.compile(r"warning|error|redefinition|duplicate", re.IGNORECASE)


def test_every_section_loads_and_gives_finite_figures(runs):
    for (section, seed), (figs, out) in runs.items():
        bad = [ln for ln in out.splitlines() if BAD_LOG.search(ln)]
        assert not bad, f"{section} seed {seed}: {bad}"
        vals = num(figs)
        assert all(math.isfinite(v) for v in vals.values()), (section, seed, figs)
        # a node voltage read: the npn group's VBE at 1 uA per device
        assert 0.55 < vals["vbe1"] < 0.75, (section, seed, vals["vbe1"])
        assert vals["in1"] > 0 and vals["ip1"] > 0 and vals["r1"] > 0 and vals["c1"] > 0


def test_corner_sections_move_their_own_family(runs):
    at = {s: num(runs[(s, None)][0]) for s in M.SECTIONS if s != "mc"}
    for dev, (fig, order) in RISING.items():
        vals = [at[s][fig] for s in order]
        assert vals[0] < vals[1] < vals[2], (dev, dict(zip(order, vals)))
    # the cross corners: slow nmos with fast pmos, and the other way round
    tt, sf, fs = at["mos_tt"], at["mos_sf"], at["mos_fs"]
    assert sf["in1"] < tt["in1"] < fs["in1"] and fs["ip1"] < tt["ip1"] < sf["ip1"]
    # every other family stays at typical, to the last digit
    typical = runs[("mos_tt", None)][0]
    for s in M.SECTIONS[1:-1]:
        fam = s.split("_")[0]
        figs = runs[(s, None)][0]
        for other, devs in FAMILY_OF.items():
            if other != fam:
                for d in devs:
                    assert {k: figs[k] for k in PAIRS[d]} == {k: typical[k] for k in PAIRS[d]}, \
                        (s, d)


def test_corner_sections_draw_nothing(runs):
    # two copies of a device are one device at a corner
    for s in M.SECTIONS[:-1]:
        v = num(runs[(s, None)][0])
        for d, (a, b) in PAIRS.items():
            assert v[a] == pytest.approx(v[b], rel=1e-9), (s, d)


def test_mc_one_seed_reproduces_bit_for_bit(runs):
    assert runs[("mc", 1)][0] == runs[("mc", "1-again")][0]


def test_mc_draws_process_and_mismatch(runs):
    mc = [num(runs[("mc", k)][0]) for k in SEEDS]
    typ = num(runs[("mos_tt", None)][0])
    for d, (a, b) in PAIRS.items():
        # another seed, other values
        assert mc[0][a] != mc[1][a] and mc[0][b] != mc[1][b], d
        # mismatch: the two copies differ in every run
        assert all(v[a] != v[b] for v in mc), d
        # process: the copies move together between seeds, more than they differ
        corr = statistics.correlation([v[a] for v in mc], [v[b] for v in mc])
        assert corr > 0.5, (d, corr)
    # the draws centre on typical: the mean lies nearer typical than either corner
    at = {s: num(runs[(s, None)][0]) for s in M.SECTIONS if s != "mc"}
    for dev, (fig, (lo, _, hi)) in RISING.items():
        mean = statistics.mean(v[fig] for v in mc)
        assert abs(mean - typ[fig]) < min(abs(mean - at[lo][fig]), abs(mean - at[hi][fig])), \
            (dev, mean, typ[fig], at[lo][fig], at[hi][fig])


def test_a_model_defined_twice_is_seen(lib, tmp_path):
    """What the checks look for, on the load the mc section replaces: a *_stat and a
    *_mismatch section together define every subcircuit twice.  ngspice keeps the
    first and says so; the library check names both places."""
    naive = tmp_path / "naive.lib"
    naive.write_text("\n".join([
        ".lib mc", f".lib {KIT_MODELS}/cornerMOSlv.lib mos_tt_stat",
        f".lib {KIT_MODELS}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {KIT_MODELS}/cornerHBT.lib hbt_typ", f".lib {KIT_MODELS}/cornerRES.lib res_typ",
        f".lib {KIT_MODELS}/cornerCAP.lib cap_typ", ".endl mc", ""]))
    out = ngspice(tmp_path / "naive", deck(naive, "mc", 1))
    assert "Warning: redefinition of .subckt sg13_lv_nmos, ignored" in out
    assert BAD_LOG.search(out)
    with pytest.raises(M.ModelLibraryError,
                       match=r"naive\.lib: section mc defines \S+ 2 times .*sg13g2_moslv_mod"
                             r"\.lib:\d+, .*sg13g2_moslv_mod_mismatch\.lib:\d+"):
        M.check_section(naive, "mc")
    for s in M.SECTIONS:
        M.check_section(lib, s)
        defs = M.section_definitions(lib, s)
        assert all(len(defs[d.lower()]) == 1 for d in M.DEVICES), s


# -- a broken kit ------------------------------------------------------------------

def _kit_copy(tmp_path: Path) -> Path:
    root = tmp_path / "pdk"
    shutil.copytree(KIT_MODELS, root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models")
    return root


def _drop_section(path: Path, section: str):
    text = path.read_text()
    new = re.sub(rf"(?ims)^\.lib {section}\s*$.*?^\.endl {section}\s*$", "", text, count=1)
    assert new != text
    path.write_text(new)


def _edit(path: Path, old: str, new: str):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


BROKEN = {
    "corner section": (lambda m: _drop_section(m / "cornerHBT.lib", "hbt_wcs"),
                       r"cornerHBT\.lib: no section hbt_wcs"),
    "process section": (lambda m: _drop_section(m / "cornerCAP.lib", "cap_typ_stat"),
                        r"cornerCAP\.lib: no section cap_typ_stat"),
    "mismatch section": (lambda m: _drop_section(m / "cornerMOSlv.lib", "mos_tt_mismatch"),
                         r"cornerMOSlv\.lib: no section mos_tt_mismatch"),
    "corner file": (lambda m: (m / "cornerRES.lib").unlink(),
                    r"kit file \S+/cornerRES\.lib not found"),
    "mismatch file": (lambda m: (m / "resistors_mod_mismatch.lib").unlink(),
                      r"kit file \S+/resistors_mod_mismatch\.lib not found"),
    # a file the kit's own model files load: named with the line that loads it
    "file a model file loads": (lambda m: (m / "sg13g2_moslv_parm.lib").unlink(),
                                r"sg13g2_moslv_mod(_mismatch)?\.lib:\d+: kit file "
                                r"\S+/sg13g2_moslv_parm\.lib not found"),
    "process section loads more": (
        lambda m: _edit(m / "cornerHBT.lib", ".include sg13g2_hbt_stat.lib",
                        ".include sg13g2_hbt_stat.lib\n.include extra_stat.lib"),
        r"cornerHBT\.lib:\d+: section hbt_typ_stat loads .*extra_stat\.lib"),
    "device defined twice": (
        lambda m: _edit(m / "capacitors_stat.lib", ".param num_sigmas=1",
                        ".param num_sigmas=1\n.subckt rppd 1 2 bn\n.ends rppd"),
        r"section mc defines rppd 2 times \(\S+/resistors_mod_mismatch\.lib:\d+, "
        r"\S+/capacitors_stat\.lib:\d+\)"),
    "device missing": (
        lambda m: _edit(m / "capacitors_mod_mismatch.lib", ".subckt cap_cmim ",
                        ".subckt cap_cmim_x "),
        r"section mc defines no cap_cmim"),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_a_broken_kit_is_named(tmp_path, case):
    root = _kit_copy(tmp_path)
    edit, match = BROKEN[case]
    edit(root / "ihp-sg13g2/libs.tech/ngspice/models")
    out = tmp_path / "out"
    out.mkdir()
    (out / M.LIBRARY_NAME).write_text("* an earlier run's library\n")
    with pytest.raises(M.ModelLibraryError, match=match):
        M.write_model_library(out, pdk_root=root)
    # no library is left for a bench to load
    assert sorted(p.name for p in out.iterdir()) == []


def test_a_wrong_kit_name_is_named(tmp_path):
    with pytest.raises(M.ModelLibraryError, match=r"kit 'nokit': .*/nokit/libs\.tech.* not found"):
        M.write_model_library(tmp_path, pdk_root=PDK_ROOT, pdk="nokit")


def test_pdk_root_comes_from_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    lib = M.write_model_library(tmp_path / "a")
    assert f".lib {KIT_MODELS}/cornerMOSlv.lib mos_ss" in lib.read_text()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(M.ModelLibraryError, match="PDK_ROOT is not set"):
        M.write_model_library(tmp_path / "b")
