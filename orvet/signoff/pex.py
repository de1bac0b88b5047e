"""RC parasitic extraction gate (specification item L5): KLayout-PEX on the IHP SG13G2 kit.

Flow (see extract_rc):
  1. ensure_kpex()  - a Python 3.12 venv at .venv-kpex (repo root) with klayout-pex==0.6.12.
  2. the kpex LVS deck, copied into the run folder and patched (patch_kpex_deck): the deck
     joins the npn13G2 emitter to Metal1 through EmWind (33/0), a layer kpex's tech data
     lacks, and kpex's RC mode stops on it; the copy joins the emitter pin to Metal1 directly.
  3. `klayout -b -r sg13g2.lvs ...` writes the LVS database; `kpex extract --lvsdb ...
     --2.5D --mode RC --blackbox true --reduce ticer` extracts wire R and C from it, run
     through orvet/signoff/kpex_pruned.py (kpex with its capacitance distribution pruned and
     computed once: an hour on the bandgap core otherwise; the module says what it replaces).
     kpex writes the full netlist and, with --reduce ticer, a reduced one beside it.
  4. convert_kpex_netlist(): kpex's SPICE file -> an ngspice subcircuit with plain names,
     ports in the schematic's order, kit device calls (X lines) checked against the kit's
     subcircuit pin counts.
  5. ground_small_couplings(): the reduced netlist's coupling capacitors below
     COUPLING_TO_GROUND_F are moved to ground at both ends (what the benches simulate).
  6. check_rc_netlist(), on the full and on the reduced netlist: our own reading of the converted netlist: every device terminal
     reaches another device's terminal or a port through the resistor network (a floating
     npn emitter simulates without an error, so only this check catches it), device counts
     by kit model equal the schematic's, so do the device sizes (MOS w per finger and l,
     resistor w, l and bends, cap_cmim sides; relative tolerance SIZE_RTOL), so does the MOS
     finger and multiplier split (ng per device, devices counted m times: the fingers of one
     device share a source/drain diffusion node in the extraction, see RcNetlist.mos_splits),
     and any line it can't read is a failure naming the file and line.

Command line: python -m orvet.signoff.pex GDS CELL SCHEMATIC RUN_DIR [--timeout S] [--ground PIN]
(exit 0 only when the extraction ran and every check passed).
"""
from __future__ import annotations

import argparse
import collections
import fcntl
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from orvet.netlist import spice_number

KPEX_VERSION = "0.6.12"
# kpex run through this entry (see its docstring); it prints PATCH_MARK when the patch is in.
KPEX_PRUNED = Path(__file__).resolve().with_name("kpex_pruned.py")
# The simulation netlist: kpex's TICER reduction (exact at DC; it eliminates the nodes whose
# time constant is at most kpex's default 0.1 ps), then coupling capacitors below this value
# moved to ground at both ends. On the bandgap core this leaves 794 of 4415 nodes and 2385 of
# 14487 capacitors, and every figure of the extracted view the same as the full netlist's.
REDUCE_MODE = "ticer"
COUPLING_TO_GROUND_F = 0.1e-15
REPO_ROOT = Path(__file__).resolve().parents[2]
KPEX_VENV = REPO_ROOT / ".venv-kpex"
KPEX_REQUIREMENTS = Path(__file__).resolve().parent / "kpex-requirements.txt"
_VENV_DONE_MARK = "orvet-kpex-installed"

# The two lines of kpex's rule_decks/bjt_connections.lvs that join the emitter through
# EmWind, and the line that replaces them.
DECK_EMWIND_LINES = ("connect(npn13G2_e_pin, emwind_drw)", "connect(emwind_drw, metal1_con)")
DECK_EMITTER_LINE = "connect(npn13G2_e_pin, metal1_con)"

# Script parameters kpex 0.6.12 itself passes to this deck (klayout_pex/klayout/lvs_runner.py,
# LVSRunner.SCRIPT_PARAMETERS), so the LVS database is the one kpex would have made.
DECK_PARAMETERS = {
    "run_mode": "deep",
    "spice_net_names": "true",
    "spice_comments": "false",
    "scale": "false",
    "schematic_simplify": "false",
    "net_only": "false",
    "top_lvl_pins": "true",
    "combine": "false",
    "combine_devices": "false",
    "purge": "false",
    "purge_nets": "false",
    "no_simplify": "true",
    "verbose": "false",
}

# Kit subcircuits (ngspice models in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models) and
# their pin counts. Lower case: ngspice and the LVS netlists differ in case.
KIT_PINS = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4, "pnpmpa": 3,
    "rppd": 3, "rsil": 3, "rhigh": 3,
    "cap_cmim": 2, "cap_rfcmim": 3,
    "ptap1": 2, "ntap1": 2,
    "dantenna": 2, "dpantenna": 2,
}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NPN_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
SUBSTRATE_NET = "sub!"

# What this extraction leaves out, stated for every run. The kpex warnings of the run
# itself (layers it skipped, terminals without a resistor node) are added to the report.
LEFT_OUT = [
    "diffusion (source/drain, npn collector and base) and well sheet resistance: the 2.5D engine "
    "builds resistor networks on poly, contacts, vias and metals only",
    "substrate: one ideal node (sub!), which the bench ties to VSS; no substrate resistance or "
    "coupling network",
    "npn13G2 contact resistance: the collector and base Cont of the npn cell are not in kpex's "
    "tech data, and the patched deck joins the emitter pin straight to Metal1 (no EmWind contact)",
    "device-internal parasitics are left to the kit models (cap_cmim is black-boxed; MOS lines keep "
    "the model default pre_layout=1, i.e. the kit's own overlap estimate)",
    "inductance",
    "ptap1/ntap1 lines carry no size, so the kit subcircuit's default R (262.8 ohm) applies",
    "MOS fingers come out as separate ng=1 devices (the deck runs without combining devices); the "
    "finger check joins them again by their shared source/drain diffusion node",
    "in the simulated (reduced) netlist: the nodes TICER eliminates (time constant at most 0.1 ps; "
    "exact at DC, the error grows with frequency), and the coupling between nets of every "
    f"capacitor below {COUPLING_TO_GROUND_F * 1e15:g} fF (moved to ground at both ends, so each node "
    "keeps its total capacitance); the supply nets keep their resistance",
]

# How the deck measures devices, as found by running it; printed with every report.
NOTES = [
    "rppd with bends (b>0): the deck's l is the length of the edge next to a contact plus w. "
    "For the SG13_dev rppd PCell drawn with w=0.5u l=19u it reads 19.5u (b=1), 19.915u (b=4), "
    "20.095u (b=13), 20.125u (b=19), 20.13u (b=20); the kit model then adds its own bend length, "
    "so such a resistor simulates above the schematic's value (ngspice, res_typ, 27 C: +2.6 % at b=1, "
    "+4.7 % at b=4, +5.7 % at b=20). The size check compares l with the schematic and fails on the "
    "difference.",
]


class PexError(RuntimeError):
    """The extraction could not run or its output could not be read: the gate fails."""


# --------------------------------------------------------------------------------------
# kpex environment
# --------------------------------------------------------------------------------------

def _python312() -> str:
    """Absolute path of a Python 3.12 interpreter, found through PATH (pyenv shims).

    A pyenv shim for python3.12 only runs when a 3.12 version is selected, so when the
    plain call fails, the installed 3.12.x versions that `pyenv versions --bare` lists
    are tried through PYENV_VERSION (3.12.1 first).
    """
    probe = ["-c", "import sys; print(sys.version_info[:2] == (3, 12)); print(sys.executable)"]
    attempts = [dict(os.environ)]
    pyenv = shutil.which("pyenv")
    if pyenv is None and os.environ.get("PYENV_ROOT"):
        candidate = Path(os.environ["PYENV_ROOT"]) / "bin" / "pyenv"
        pyenv = str(candidate) if candidate.exists() else None
    if pyenv:
        listed = subprocess.run([pyenv, "versions", "--bare"], capture_output=True, text=True)
        versions = [v.strip() for v in listed.stdout.split() if re.fullmatch(r"3\.12\.\d+", v.strip())]
        versions.sort(key=lambda v: (v != "3.12.1", v))
        for version in versions:
            attempts.append(dict(os.environ, PYENV_VERSION=version))
    if shutil.which("python3.12") is None:
        raise PexError("python3.12 is not on PATH: install Python 3.12 (pyenv 3.12.1) for KLayout-PEX")
    for env in attempts:
        run = subprocess.run(["python3.12", *probe], capture_output=True, text=True, env=env)
        lines = run.stdout.split("\n")
        if run.returncode == 0 and lines[0] == "True":
            return lines[1].strip()
    raise PexError("python3.12 is on PATH but no Python 3.12 interpreter runs through it "
                   "(pyenv lists no 3.12.x version): install pyenv's 3.12.1 for KLayout-PEX")


def kpex_exe(venv: Path = KPEX_VENV) -> Path:
    return venv / "bin" / "kpex"


def kpex_python(venv: Path = KPEX_VENV) -> Path:
    """The kpex venv's interpreter, which runs KPEX_PRUNED."""
    return venv / "bin" / "python"


def kpex_version(venv: Path = KPEX_VENV) -> str:
    run = subprocess.run([str(kpex_exe(venv)), "--version"], capture_output=True, text=True, timeout=120)
    match = re.search(r"kpex\s+(\S+)", run.stdout + run.stderr)
    if run.returncode != 0 or not match:
        raise PexError(f"{kpex_exe(venv)} --version gave no version (exit {run.returncode}): "
                       f"{(run.stdout + run.stderr).strip()[-400:]}")
    return match.group(1)


def ensure_kpex(venv: Path = KPEX_VENV, timeout_s: float = 900) -> Path:
    """Make (once) the KLayout-PEX venv and return the kpex executable.

    The venv counts as installed only when the mark file written after a complete install
    exists and kpex reports version KPEX_VERSION; otherwise it is made again from nothing.
    A lock file serialises concurrent callers.
    """
    venv = Path(venv)
    venv.parent.mkdir(parents=True, exist_ok=True)
    with open(venv.parent / (venv.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (venv / _VENV_DONE_MARK).exists() and kpex_exe(venv).exists():
            if kpex_version(venv) == KPEX_VERSION:
                return kpex_exe(venv)
        if venv.exists():
            shutil.rmtree(venv)
        python = _python312()
        deadline = time.monotonic() + timeout_s
        steps = [
            [python, "-m", "venv", str(venv)],
            [str(venv / "bin" / "python"), "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
             "-r", str(KPEX_REQUIREMENTS)],
        ]
        for cmd in steps:
            try:
                run = subprocess.run(cmd, capture_output=True, text=True,
                                     timeout=max(1.0, deadline - time.monotonic()))
            except subprocess.TimeoutExpired:
                raise PexError(f"kpex install timed out after {timeout_s:.0f} s: {' '.join(cmd)}")
            if run.returncode != 0:
                raise PexError(f"kpex install step failed (exit {run.returncode}): {' '.join(cmd)}\n"
                               f"{(run.stdout + run.stderr)[-2000:]}")
        found = kpex_version(venv)
        if found != KPEX_VERSION:
            raise PexError(f"{kpex_exe(venv)} reports version {found}, expected {KPEX_VERSION}")
        (venv / _VENV_DONE_MARK).write_text(f"klayout-pex {KPEX_VERSION}\n")
        return kpex_exe(venv)


def kpex_deck_dir(venv: Path = KPEX_VENV) -> Path:
    found = sorted(venv.glob("lib/python3.12/site-packages/klayout_pex/pdk/ihp-sg13g2/libs.tech/kpex"))
    if len(found) != 1 or not (found[0] / "sg13g2.lvs").is_file():
        raise PexError(f"kpex's ihp-sg13g2 LVS deck not found in {venv} (looked for "
                       "lib/python3.12/site-packages/klayout_pex/pdk/ihp-sg13g2/libs.tech/kpex/sg13g2.lvs)")
    return found[0]


def patch_kpex_deck(src: Path, dst: Path) -> str:
    """Copy kpex's LVS deck folder src to dst and join the npn13G2 emitter pin to Metal1.

    Returns a one-line description of the change. Fails if the deck no longer holds the
    two EmWind lines exactly once each (a new kpex version needs a new look).
    """
    src, dst = Path(src), Path(dst)
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    target = dst / "rule_decks" / "bjt_connections.lvs"
    lines = target.read_text().split("\n")
    found = [i for i, line in enumerate(lines) if line.strip() in DECK_EMWIND_LINES]
    if sorted(lines[i].strip() for i in found) != sorted(DECK_EMWIND_LINES):
        raise PexError(f"{src / 'rule_decks' / 'bjt_connections.lvs'}: expected the lines "
                       f"{DECK_EMWIND_LINES} once each, found {[lines[i].strip() for i in found]}")
    lines[found[0]] = DECK_EMITTER_LINE
    del lines[found[1]]
    target.write_text("\n".join(lines))
    return (f"rule_decks/bjt_connections.lvs: '{DECK_EMWIND_LINES[0]}' and '{DECK_EMWIND_LINES[1]}' "
            f"replaced by '{DECK_EMITTER_LINE}'")


# --------------------------------------------------------------------------------------
# SPICE reading
# --------------------------------------------------------------------------------------

def _logical_lines(path: Path) -> list[tuple[int, str]]:
    """(first line number, text) of each SPICE statement: '+' lines joined, comments dropped."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise PexError(f"{path}:{number}: continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:].strip())
            continue
        out.append((number, stripped))
    return out


def _element_value(tokens: list[str], line: str, where: str) -> float:
    """The value of an R or C line of the form 'name node node value' (PexError naming
    ``where`` otherwise)."""
    if len(tokens) != 4:
        raise PexError(f"{where}: expected '{tokens[0]} node node value', read '{line[:80]}'")
    try:
        return spice_number(tokens[3])
    except ValueError:
        raise PexError(f"{where}: value '{tokens[3]}' of {tokens[0]} is not a number")


def _params(tokens: list[str]) -> dict[str, str]:
    params = {}
    for token in tokens:
        key, sep, value = token.partition("=")
        if sep and key and value:
            params[key.lower()] = value
    return params


def _device_units(model: str, params: dict[str, str], where: str) -> float:
    """How many kit device units a line stands for: m, times ng for MOS (the deck extracts each
    finger as its own device), times Nx for npn (the LVS form writes m=Nx for one Nx device)."""
    try:
        units = spice_number(params.get("m", "1"))
        if model in MOS_MODELS:
            units *= spice_number(params.get("ng", "1"))
        if model in NPN_MODELS:
            units *= spice_number(params.get("nx", "1"))
    except ValueError as exc:
        raise PexError(f"{where}: {exc}")
    return units


SIZE_RTOL = 1e-3
_SIZED = {**{m: ("w", "l") for m in MOS_MODELS}, "rppd": ("w", "l", "b"), "rsil": ("w", "l", "b"),
          "rhigh": ("w", "l", "b"), "cap_cmim": ("w", "l")}


def _device_key(model: str, params: dict[str, str], where: str) -> tuple[str, tuple[float, ...]]:
    """(model, sizes) of one device unit: MOS w per finger and l; resistor w, l, bends b;
    cap_cmim its two sides in increasing order (the deck may swap w and l); other models
    are only counted."""
    names = _SIZED.get(model)
    if names is None:
        return model, ()
    values = []
    for name in names:
        if name == "b" and name not in params:
            values.append(0.0)
            continue
        if name not in params:
            raise PexError(f"{where}: {model} without its size parameter {name}")
        try:
            values.append(spice_number(params[name]))
        except ValueError as exc:
            raise PexError(f"{where}: {exc}")
    if model in MOS_MODELS:
        try:
            values[0] /= spice_number(params.get("ng", "1"))
        except ValueError as exc:
            raise PexError(f"{where}: {exc}")
    if model == "cap_cmim":
        values.sort()
    return model, tuple(float(f"{v:.9g}") for v in values)


def _format_key(key: tuple[str, tuple[float, ...]]) -> str:
    model, sizes = key
    names = _SIZED.get(model, ())
    if model == "cap_cmim":
        names = ("side", "side")
    return model + "(" + " ".join(f"{n}={v:.6g}" for n, v in zip(names, sizes)) + ")"


def by_model(devices: collections.Counter) -> collections.Counter:
    counts: collections.Counter = collections.Counter()
    for (model, _), units in devices.items():
        counts[model] += units
    return counts


def schematic_devices(path: Path, cell: str) -> tuple[list[str], collections.Counter]:
    """Ports of `cell` in a SPICE/CDL netlist and its kit device units keyed by (model, sizes)
    (see _device_key), sub-cells flattened.

    Reads the LVS form (M/Q/R/C element letters, rppd model as $[rppd]) and the simulation
    form (X calls of the kit subcircuits) alike.
    """
    ports, counts, _ = _read_schematic(path, cell)
    return ports, counts


def schematic_mos_splits(path: Path, cell: str) -> collections.Counter:
    """MOS devices of `cell` keyed by (model, (w per finger, l, ng)), counted m times (a device
    with m=2 is two devices), sub-cells flattened."""
    return _read_schematic(path, cell)[2]


def _mos_split_key(model: str, params: dict[str, str], where: str) -> tuple[str, tuple[float, ...]]:
    _, (w, l) = _device_key(model, params, where)
    try:
        ng = spice_number(params.get("ng", "1"))
    except ValueError as exc:
        raise PexError(f"{where}: {exc}")
    return model, (w, l, ng)


def _read_schematic(path: Path, cell: str) -> tuple[list[str], collections.Counter, collections.Counter]:
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{path}: schematic netlist not found")
    subckts: dict[str, tuple[list[str], list[tuple[object, float, str]]]] = {}
    splits: dict[str, list[tuple[object, float, str]]] = {}   # per subckt: MOS (key, m, where)
    current = None
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise PexError(f"{where}: .subckt without a name")
            current = tokens[1]
            subckts[current] = ([t for t in tokens[2:] if "=" not in t], [])
            splits[current] = []
            continue
        if head == ".ends":
            current = None
            continue
        if head.startswith(".") or current is None:
            continue
        if head[0] not in "mqrcx":
            raise PexError(f"{where}: element '{tokens[0]}' is not a kit device or a sub-cell call "
                           "(M, Q, R, C, X)")
        words = [t for t in tokens[1:] if "=" not in t]
        model = None
        for word in words:
            name = word[2:-1] if word.startswith("$[") and word.endswith("]") else word
            if name.lower() in KIT_PINS:
                model = name.lower()
                break
        params = _params(tokens[1:])
        if model is not None:
            subckts[current][1].append((_device_key(model, params, where),
                                        _device_units(model, params, where), where))
            if model in MOS_MODELS:
                splits[current].append((_mos_split_key(model, params, where),
                                        _device_units("", params, where), where))
        elif head[0] == "x":
            subckts[current][1].append(("@" + words[-1], _device_units("", params, where), where))
            splits[current].append(("@" + words[-1], _device_units("", params, where), where))
        else:
            raise PexError(f"{where}: device '{tokens[0]}' names no kit model ({', '.join(sorted(KIT_PINS))})")
    if cell not in subckts:
        raise PexError(f"{path}: no .subckt {cell}")

    def flatten(table: dict, name: str, depth: int) -> collections.Counter:
        if depth > 50:
            raise PexError(f"{path}: sub-cell calls nest deeper than 50 (a loop?) at {name}")
        counts: collections.Counter = collections.Counter()
        for key, units, where in table[name]:
            if isinstance(key, str):
                sub = key[1:]
                if sub not in table:
                    raise PexError(f"{where}: calls '{sub}', which is neither a kit model nor a .subckt in the file")
                for sub_key, sub_units in flatten(table, sub, depth + 1).items():
                    counts[sub_key] += units * sub_units
            else:
                counts[key] += units
        return counts

    devices = {name: entries for name, (_, entries) in subckts.items()}
    return subckts[cell][0], flatten(devices, cell, 0), flatten(splits, cell, 0)


# --------------------------------------------------------------------------------------
# The extracted RC netlist (converted form) and its checks
# --------------------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    nodes: list[str]
    params: dict[str, str]
    line: int


@dataclass
class RcNetlist:
    path: Path
    cell: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[tuple[str, str, float, int]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float, int]] = field(default_factory=list)

    def cap_counts(self) -> tuple[int, int]:
        """(coupling, to ground): a capacitor to the substrate node or to node 0 is to ground."""
        ground = {SUBSTRATE_NET, "0"}
        to_ground = sum(1 for a, b, _, _ in self.capacitors if a in ground or b in ground)
        return len(self.capacitors) - to_ground, to_ground

    def device_units(self) -> collections.Counter:
        """Device units keyed by (model, sizes), as schematic_devices counts them."""
        counts: collections.Counter = collections.Counter()
        for device in self.devices:
            where = f"{self.path}:{device.line}"
            counts[_device_key(device.model, device.params, where)] += \
                _device_units(device.model, device.params, where)
        return counts


    def mos_splits(self) -> collections.Counter:
        """MOS devices keyed by (model, (w per finger, l, ng)) as schematic_mos_splits counts them.

        The deck extracts every finger as its own device (no device combining). The fingers of
        one multi-finger device share their inner source/drain diffusions, and the 2.5D engine
        builds no diffusion resistance, so shared fingers name the same diffusion node. Fingers
        of one model and size whose gates are on one net (joined through the extracted
        resistors) and that share a source/drain node are taken as one device; its ng is their
        number; its size is its first finger's (the fingers agree within SIZE_RTOL, or they are
        not joined). Separate devices (the schematic's m) share no diffusion node.
        """
        parent: dict[str, str] = {}

        def find(node: str) -> str:
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, b, _, _ in self.resistors:
            parent[find(a)] = find(b)
        mos = []
        for device in self.devices:
            if device.model not in MOS_MODELS:
                continue
            where = f"{self.path}:{device.line}"
            model, (w, l, ng) = _mos_split_key(device.model, device.params, where)
            m = _device_units("", device.params, where)
            mos.append((device, (model, find(device.nodes[1])), (w, l), ng, m))
        group = list(range(len(mos)))

        def root(i: int) -> int:
            while group[i] != i:
                group[i] = group[group[i]]
                i = group[i]
            return i

        def close(a: tuple[float, ...], b: tuple[float, ...]) -> bool:
            return all(abs(x - y) <= SIZE_RTOL * max(abs(x), abs(y)) for x, y in zip(a, b))

        first_at: dict[tuple, int] = {}
        for i, (device, model_gate, size, _, m) in enumerate(mos):
            if m != 1:
                continue   # an m>1 line stands for separate devices: joined to nothing
            for node in (device.nodes[0], device.nodes[2]):
                j = first_at.setdefault((model_gate, node), i)
                # fingers of one device have one size (within the size check's tolerance)
                if root(j) != root(i) and close(size, mos[root(j)][2]):
                    group[root(i)] = root(j)
        fingers: collections.Counter = collections.Counter()
        counts: dict[int, float] = collections.defaultdict(float)
        for i, (_, _, _, ng, m) in enumerate(mos):
            fingers[root(i)] += ng
            counts[root(i)] = max(counts[root(i)], m)
        out: collections.Counter = collections.Counter()
        for r, ng in fingers.items():
            (model, _), (w, l) = mos[r][1], mos[r][2]
            out[(model, (w, l, float(ng)))] += counts[r]
        return out


def read_rc_netlist(path: Path, cell: str) -> RcNetlist:
    """Read the converted extraction of `cell`; any line it does not understand is an error
    naming the file and line."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{path}: extracted netlist not found")
    if path.stat().st_size == 0:
        raise PexError(f"{path}: extracted netlist is empty")
    netlist = None
    ended = False
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise PexError(f"{where}: a second .subckt; the extraction holds one cell")
            if len(tokens) < 3 or tokens[1] != cell:
                raise PexError(f"{where}: expected '.subckt {cell} <ports>', read '{line}'")
            netlist = RcNetlist(path=path, cell=cell, ports=tokens[2:])
            continue
        if netlist is None or ended:
            raise PexError(f"{where}: '{line[:60]}' outside the .subckt {cell} ... .ends block")
        if head == ".ends":
            ended = True
            continue
        if head[0] in "rc" and not any("=" in t for t in tokens):
            value = _element_value(tokens, line, where)
            if not value > 0:
                raise PexError(f"{where}: {tokens[0]} has a value {value} that is not positive")
            element = (tokens[1], tokens[2], value, number)
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
            continue
        if head[0] == "x":
            words = [t for t in tokens[1:] if "=" not in t]
            if not words or words[-1].lower() not in KIT_PINS:
                raise PexError(f"{where}: device '{tokens[0]}' does not call a kit model "
                               f"({', '.join(sorted(KIT_PINS))})")
            model = words[-1].lower()
            nodes = words[:-1]
            if len(nodes) != KIT_PINS[model]:
                raise PexError(f"{where}: {tokens[0]} ({model}) has {len(nodes)} nodes, the kit's "
                               f"{model} has {KIT_PINS[model]}")
            for token in tokens[1 + len(words):]:
                if "=" not in token or token.startswith("=") or token.endswith("="):
                    raise PexError(f"{where}: parameter '{token}' of {tokens[0]} is not name=value")
            netlist.devices.append(Device(tokens[0], model, nodes, _params(tokens[1:]), number))
            continue
        raise PexError(f"{where}: unreadable line '{line[:80]}'")
    if netlist is None:
        raise PexError(f"{path}: no '.subckt {cell}' in the extracted netlist")
    if not ended:
        raise PexError(f"{path}: .subckt {cell} has no .ends (file cut short?)")
    if not netlist.devices:
        raise PexError(f"{path}: .subckt {cell} holds no devices")
    return netlist


def dead_terminals(netlist: RcNetlist) -> list[str]:
    """Device terminals whose net, joined through the extracted resistors, reaches no other
    device's terminal and no port. Capacitors do not join nets: a node held only by
    capacitors is floating at DC."""
    parent: dict[str, str] = {}

    def find(node: str) -> str:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _, _ in netlist.resistors:
        parent[find(a)] = find(b)
    ports = {find(p) for p in netlist.ports}
    owners: dict[str, set[str]] = collections.defaultdict(set)
    for device in netlist.devices:
        for node in device.nodes:
            owners[find(node)].add(device.name)
    dead = []
    for device in netlist.devices:
        for index, node in enumerate(device.nodes):
            group = find(node)
            if group in ports or owners[group] - {device.name}:
                continue
            dead.append(f"{netlist.path}:{device.line}: {device.name} ({device.model}) terminal "
                        f"{index + 1} on net '{node}' reaches no other device and no port")
    return dead


def count_mismatches(extracted: collections.Counter, schematic: collections.Counter) -> list[str]:
    """Device units by model (the Counters keyed by (model, sizes)) that differ."""
    extracted, schematic = by_model(extracted), by_model(schematic)
    problems = []
    for model in sorted(set(extracted) | set(schematic)):
        if abs(extracted.get(model, 0) - schematic.get(model, 0)) > 1e-9:
            problems.append(f"device count {model}: schematic {schematic.get(model, 0):g}, "
                            f"extracted {extracted.get(model, 0):g}")
    return problems


def size_mismatches(extracted: collections.Counter, schematic: collections.Counter,
                    rtol: float = SIZE_RTOL) -> list[str]:
    """Device units of a model whose sizes have no partner within rtol on the other side
    (only for models whose counts agree: a count difference is already reported)."""
    counts_x, counts_s = by_model(extracted), by_model(schematic)
    left_x = {k: v for k, v in extracted.items() if k[1]}
    left_s = {k: v for k, v in schematic.items() if k[1]}

    def close(a: tuple[float, ...], b: tuple[float, ...]) -> bool:
        return all(abs(x - y) <= rtol * max(abs(x), abs(y)) for x, y in zip(a, b))

    for key_s in sorted(left_s):
        for key_x in sorted(left_x):
            if key_x[0] == key_s[0] and left_x[key_x] > 0 and left_s[key_s] > 0 and close(key_x[1], key_s[1]):
                taken = min(left_x[key_x], left_s[key_s])
                left_x[key_x] -= taken
                left_s[key_s] -= taken
    problems = []
    for model in sorted({k[0] for k in left_s} | {k[0] for k in left_x}):
        if abs(counts_x.get(model, 0) - counts_s.get(model, 0)) > 1e-9:
            continue
        only_s = [f"{_format_key(k)} x{v:g}" for k, v in sorted(left_s.items()) if k[0] == model and v > 1e-9]
        only_x = [f"{_format_key(k)} x{v:g}" for k, v in sorted(left_x.items()) if k[0] == model and v > 1e-9]
        if only_s or only_x:
            problems.append(f"device sizes {model} (relative tolerance {rtol:g}): schematic only "
                            f"{', '.join(only_s) or '-'}; extracted only {', '.join(only_x) or '-'}")
    return problems


def mos_split_mismatches(extracted: collections.Counter, schematic: collections.Counter,
                         skip_models: set[str] = frozenset(), rtol: float = SIZE_RTOL) -> list[str]:
    """MOS devices whose (w per finger, l, ng) have no partner on the other side (w and l within
    rtol, ng equal). The kit's LVS compares a MOS by total W only, so w=2u ng=2 m=1 and w=1u
    ng=1 m=2 match there; this comparison tells them apart. Models in skip_models (whose count
    or per-finger sizes already differ) are left out."""
    left_x = {k: v for k, v in extracted.items() if k[0] not in skip_models}
    left_s = {k: v for k, v in schematic.items() if k[0] not in skip_models}

    def close(a: tuple[float, ...], b: tuple[float, ...]) -> bool:
        return a[2] == b[2] and all(abs(x - y) <= rtol * max(abs(x), abs(y)) for x, y in zip(a[:2], b[:2]))

    for key_s in sorted(left_s):
        for key_x in sorted(left_x):
            if key_x[0] == key_s[0] and left_x[key_x] > 0 and left_s[key_s] > 0 and close(key_x[1], key_s[1]):
                taken = min(left_x[key_x], left_s[key_s])
                left_x[key_x] -= taken
                left_s[key_s] -= taken

    def fmt(key) -> str:
        model, (w, l, ng) = key
        return f"{model}(w={w:.6g} l={l:.6g} ng={ng:g})"

    problems = []
    for model in sorted({k[0] for k in left_s} | {k[0] for k in left_x}):
        only_s = [f"{fmt(k)} x{v:g}" for k, v in sorted(left_s.items()) if k[0] == model and v > 1e-9]
        only_x = [f"{fmt(k)} x{v:g}" for k, v in sorted(left_x.items()) if k[0] == model and v > 1e-9]
        if only_s or only_x:
            problems.append(f"MOS finger split {model} (w per finger, l, ng; devices counted m times; "
                            f"fingers joined by a shared source/drain node): schematic only "
                            f"{', '.join(only_s) or '-'}; extracted only {', '.join(only_x) or '-'}")
    return problems


@dataclass
class RcCheck:
    ok: bool
    problems: list[str]
    netlist: RcNetlist | None = None
    n_res: int = 0
    n_cap_coupling: int = 0
    n_cap_ground: int = 0
    devices: dict[str, float] = field(default_factory=dict)
    schematic_devices: dict[str, float] = field(default_factory=dict)


def check_rc_netlist(netlist_path: Path, cell: str, schematic_netlist: Path) -> RcCheck:
    """The gate's own checks on a converted extracted netlist (see the module docstring)."""
    try:
        netlist = read_rc_netlist(netlist_path, cell)
        schematic_ports, schematic_counts, schematic_splits = _read_schematic(schematic_netlist, cell)
    except PexError as exc:
        return RcCheck(ok=False, problems=[str(exc)])
    problems = []
    missing_ports = [p for p in schematic_ports if p not in netlist.ports]
    if missing_ports:
        problems.append(f"{netlist_path}: schematic ports {missing_ports} are not ports of the extraction "
                        f"{netlist.ports}")
    elif netlist.ports[:len(schematic_ports)] != schematic_ports:
        # benches call the cell by position, so the order must be the schematic's
        problems.append(f"{netlist_path}: port order {netlist.ports} does not start with the schematic's "
                        f"{schematic_ports}")
    try:
        extracted_counts = netlist.device_units()
        extracted_splits = netlist.mos_splits()
    except PexError as exc:
        return RcCheck(ok=False, problems=[str(exc)], netlist=netlist)
    count_problems = count_mismatches(extracted_counts, schematic_counts)
    size_problems = size_mismatches(extracted_counts, schematic_counts)
    problems += count_problems + size_problems
    # a model whose unit count or per-finger size already differs is not compared again
    reported = {m for m in MOS_MODELS
                if any(p.startswith((f"device count {m}:", f"device sizes {m} "))
                       for p in count_problems + size_problems)}
    problems += mos_split_mismatches(extracted_splits, schematic_splits, reported)
    problems += dead_terminals(netlist)
    if not netlist.resistors:
        problems.append(f"{netlist_path}: no parasitic resistors (RC mode extracts wire resistance)")
    if not netlist.capacitors:
        problems.append(f"{netlist_path}: no parasitic capacitors")
    coupling, ground = netlist.cap_counts()
    return RcCheck(ok=not problems, problems=problems, netlist=netlist, n_res=len(netlist.resistors),
                   n_cap_coupling=coupling, n_cap_ground=ground, devices=dict(by_model(extracted_counts)),
                   schematic_devices=dict(by_model(schematic_counts)))


# --------------------------------------------------------------------------------------
# kpex output -> ngspice subcircuit
# --------------------------------------------------------------------------------------

def _plain_node(name: str) -> str:
    # kpex writes KLayout's internal net names escaped ('\$4', '\$I1') and sub-node names
    # with '$' ('B.$16.Metal1'); '$' starts a variable in ngspice .control expressions.
    return name.replace("\\", "").replace("$", "_")


def convert_kpex_netlist(raw: Path, out: Path, cell: str, port_order: list[str]) -> list[str]:
    """Write kpex's SPICE netlist `raw` as an ngspice subcircuit `out`; return its ports.

    - ports: the schematic's ports in the schematic's order, then the extraction's other
      ports (the substrate sub!);
    - node names: '\\' dropped, '$' -> '_' (a collision, case-insensitive as ngspice reads
      names, is an error);
    - devices: 'X$<n>' -> 'X<letter><n>' (M mos, Q npn/pnp, R resistor/tap, C cap, D diode),
      the kit subcircuit call and its parameters kept as kpex wrote them;
    - one element per line.
    """
    raw, out = Path(raw), Path(out)
    if not raw.is_file():
        raise PexError(f"{raw}: kpex wrote no netlist")
    if raw.stat().st_size == 0:
        raise PexError(f"{raw}: kpex netlist is empty")
    header, body, ports = [], [], None
    source_of: dict[str, str] = {}   # lower-case new name -> kpex name

    def node(name: str, where: str) -> str:
        plain = _plain_node(name)
        other = source_of.setdefault(plain.lower(), name)
        if other != name:
            raise PexError(f"{where}: nodes '{other}' and '{name}' both become '{plain}' for ngspice")
        return plain

    letters = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
               "npn13g2": "Q", "npn13g2l": "Q", "npn13g2v": "Q", "pnpmpa": "Q",
               "rppd": "R", "rsil": "R", "rhigh": "R", "ptap1": "R", "ntap1": "R",
               "cap_cmim": "C", "cap_rfcmim": "C", "dantenna": "D", "dpantenna": "D"}
    for raw_line in raw.read_text(errors="replace").split("\n"):
        if not raw_line.startswith("*"):
            break
        header.append(raw_line)
    ended = False
    for number, line in _logical_lines(raw):
        where = f"{raw}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise PexError(f"{where}: a second .subckt in kpex's netlist")
            if len(tokens) < 2 or tokens[1] != cell:
                raise PexError(f"{where}: expected '.subckt {cell}', read '{line[:80]}'")
            extracted_ports = [node(p, where) for p in tokens[2:]]
            missing = [p for p in port_order if p not in extracted_ports]
            if missing:
                raise PexError(f"{where}: schematic ports {missing} are not ports of the extraction "
                               f"{extracted_ports} (pin labels missing in the layout?)")
            ports = list(port_order) + [p for p in extracted_ports if p not in port_order]
            continue
        if ports is None:
            raise PexError(f"{where}: '{line[:60]}' before '.subckt {cell}'")
        if head == ".ends":
            ended = True
            body.append(f".ends {cell}")
            continue
        if ended:
            raise PexError(f"{where}: '{line[:60]}' after .ends")
        if head[0] == "x":
            words = [t for t in tokens[1:] if "=" not in t]
            model = words[-1].lower() if words else ""
            if model not in KIT_PINS:
                raise PexError(f"{where}: device '{tokens[0]}' calls '{model}', not a kit model")
            number_part = re.sub(r"[^0-9A-Za-z_]", "", tokens[0][1:]) or str(number)
            name = f"X{letters[model]}{number_part}"
            nodes = [node(n, where) for n in words[:-1]]
            params = [t for t in tokens[1 + len(words):]]
            body.append(" ".join([name, *nodes, words[-1], *params]))
            continue
        if head[0] in "rc":
            if len(tokens) != 4:
                raise PexError(f"{where}: expected '{tokens[0]} node node value', read '{line[:80]}'")
            body.append(" ".join([tokens[0], node(tokens[1], where), node(tokens[2], where), tokens[3]]))
            continue
        raise PexError(f"{where}: unreadable line '{line[:80]}'")
    if ports is None:
        raise PexError(f"{raw}: no '.subckt {cell}' in kpex's netlist")
    if not ended:
        raise PexError(f"{raw}: no .ends in kpex's netlist (cut short?)")
    out.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* {cell}: RC extraction by KLayout-PEX {KPEX_VERSION} (2.5D, --mode RC, --blackbox true),",
            f"* converted for ngspice by orvet.signoff.pex from {raw.name}.",
            f"* The port {SUBSTRATE_NET} is the substrate: tie it to VSS in the bench.",
            *header, f".subckt {cell} {' '.join(ports)}", *body, ""]
    out.write_text("\n".join(text))
    return ports


# --------------------------------------------------------------------------------------
# The pruned kpex run and the reduced netlist
# --------------------------------------------------------------------------------------

def patch_record(kpex_output: str, returncode: int, log: Path) -> dict:
    """What kpex_pruned.py printed of itself: {"ran": bool, "stats": {...}}.

    A patch it refused (another kpex version or source) is a PexError naming what differs:
    the extraction is not run unpatched in its place.
    """
    from orvet.signoff import kpex_pruned as KP
    refused = [line.strip() for line in kpex_output.split("\n") if "orvet kpex_pruned: not applied" in line]
    if refused or returncode == KP.EXIT_NOT_PATCHABLE:
        raise PexError(f"{KPEX_PRUNED.name} refused to patch kpex (see {log}): " + "; ".join(refused or ["no reason printed"]))
    ran = any(line.strip() == KP.PATCH_MARK for line in kpex_output.split("\n"))
    stats: dict[str, int] = {}
    for line in kpex_output.split("\n"):
        if line.startswith(KP.STATS_PREFIX + " "):
            for word in line[len(KP.STATS_PREFIX) + 1:].split():
                key, _, value = word.partition("=")
                if not value.isdigit():
                    raise PexError(f"{log}: unreadable patch statistics '{line.strip()}'")
                stats[key] = int(value)
    if ran and returncode == 0 and set(stats) != set(KP.STATS):
        raise PexError(f"{log}: kpex finished but the patch printed no statistics line ({KP.STATS_PREFIX} ...)")
    return {"ran": ran, "entry": KPEX_PRUNED.name, "patched_for": KP.PATCHED_FOR, "stats": stats}


def ground_small_couplings(src: Path, dst: Path, ground_pin: str, threshold_f: float) -> dict:
    """Write the converted netlist `src` to `dst` with every coupling capacitor (neither node
    the substrate sub!, node 0 or the ground pin) below `threshold_f` farad moved to ground at
    both ends: its value is added, at each of its two nodes, to one new capacitor from that
    node to the cell's ground pin (named Cgnd<k>, one a node, in the order the nodes are first
    met). The ground pin, not sub!: a layout whose substrate ties are on the ground net has no
    sub! port, and a capacitor to an unconnected sub! would float. Resistors, devices and the
    other capacitors are written as they are. Returns what was moved."""
    src, dst = Path(src), Path(dst)
    ground = {SUBSTRATE_NET, "0", ground_pin}
    to_ground: dict[str, float] = {}
    out: list[str] = []
    moved = kept = 0
    moved_f = 0.0
    ended = False
    for number, line in enumerate(src.read_text().split("\n"), start=1):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".ends":
            out += [f"Cgnd{k} {node} {ground_pin} {value * 1e15:.9g}f"
                    for k, (node, value) in enumerate(to_ground.items(), start=1)]
            ended = True
        elif tokens and tokens[0][0] in "cC" and not any("=" in t for t in tokens):
            value = _element_value(tokens, line, f"{src}:{number}")
            if tokens[1] not in ground and tokens[2] not in ground and value < threshold_f:
                for node in tokens[1:3]:
                    to_ground[node] = to_ground.get(node, 0.0) + value
                moved += 1
                moved_f += value
                continue
            kept += 1
        out.append(line)
    if not ended:
        raise PexError(f"{src}: no .ends in the netlist (cut short?)")
    dst.write_text("\n".join(out))
    return {"couplings_moved": moved, "couplings_moved_f": moved_f, "capacitors_kept": kept,
            "ground_capacitors_added": len(to_ground)}


# Terminal names of the kit subcircuits, in their pin order ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models).
TERMINALS = {**{m: ("d", "g", "s", "b") for m in MOS_MODELS}, **{m: ("c", "b", "e", "bn") for m in NPN_MODELS},
             "rppd": ("1", "2", "bn"), "rsil": ("1", "2", "bn"), "rhigh": ("1", "2", "bn"),
             "cap_cmim": ("plus", "minus"), "ptap1": ("1", "2"), "ntap1": ("1", "2")}


def pin_resistances(netlist: RcNetlist, pin: str) -> list[tuple[str, str, str, float]]:
    """The DC resistance from port `pin` to each device terminal on its net, through the extracted
    resistor network: (device, model, terminal name, ohm) in netlist order. Every terminal the
    network joins to the pin is listed; a terminal on the pin node itself reads 0.

    The effective resistance between the pin and node t is the t-th diagonal entry of the
    inverse of the network's conductance matrix with the pin node grounded."""
    import numpy as np
    if pin not in netlist.ports:
        raise PexError(f"{netlist.path}: {pin} is not a port of {netlist.cell} ({netlist.ports})")
    neighbours: dict[str, list[tuple[str, float]]] = collections.defaultdict(list)
    for a, b, ohm, _ in netlist.resistors:
        neighbours[a].append((b, ohm))
        neighbours[b].append((a, ohm))
    net, todo = {pin}, [pin]
    while todo:
        for other, _ in neighbours[todo.pop()]:
            if other not in net:
                net.add(other)
                todo.append(other)
    inner = sorted(net - {pin})
    index = {node: k for k, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for a, b, ohm, _ in netlist.resistors:
        if a not in net or a == b:
            continue
        for x, y in ((a, b), (b, a)):
            if x in index:
                conductance[index[x], index[x]] += 1.0 / ohm
                if y in index:
                    conductance[index[x], index[y]] -= 1.0 / ohm
    diagonal = np.diag(np.linalg.inv(conductance)) if inner else np.zeros(0)
    out = []
    for device in netlist.devices:
        names = TERMINALS.get(device.model, tuple(str(k + 1) for k in range(len(device.nodes))))
        for name, node in zip(names, device.nodes):
            if node == pin:
                out.append((device.name, device.model, name, 0.0))
            elif node in index:
                out.append((device.name, device.model, name, float(diagonal[index[node]])))
    return out


def pin_resistance_summary(resistances: list[tuple[str, str, str, float]]) -> dict[str, dict]:
    """pin_resistances grouped by model and terminal: {"npn13g2 e": {"n", "min", "max", "mean"}}."""
    groups: dict[str, list[float]] = collections.defaultdict(list)
    for _, model, terminal, ohm in resistances:
        groups[f"{model} {terminal}"].append(ohm)
    return {key: {"n": len(v), "min": min(v), "max": max(v), "mean": sum(v) / len(v)}
            for key, v in sorted(groups.items())}


def netlist_counts(netlist: RcNetlist | None) -> dict[str, int]:
    """R, C and node counts of a read extracted netlist (nodes: every node an element touches)."""
    if netlist is None:
        return {}
    nodes = {n for a, b, _, _ in netlist.resistors + netlist.capacitors for n in (a, b)}
    nodes |= {n for d in netlist.devices for n in d.nodes}
    return {"R": len(netlist.resistors), "C": len(netlist.capacitors), "nodes": len(nodes)}


# --------------------------------------------------------------------------------------
# The run
# --------------------------------------------------------------------------------------

@dataclass
class ExtractResult:
    ok: bool
    cell: str
    netlist: Path | None                 # the converted ngspice subcircuit (full)
    raw_netlist: Path | None             # kpex's own SPICE output
    reduced_netlist: Path | None         # TICER + small couplings to ground: what benches simulate
    patch: dict                          # patch_record(): the pruned distribution ran, its stats
    reduction: dict                      # what the reduction did (counts before and after)
    ports: list[str]
    n_res: int
    n_cap_coupling: int
    n_cap_ground: int
    devices: dict[str, float]
    schematic_devices: dict[str, float]
    problems: list[str]
    lvs_match: bool | None               # verdict of the PEX-LVS comparison (informational)
    kpex_version: str
    times_s: dict[str, float]
    report: str
    report_path: Path | None


def _run(cmd: list[str], log: Path, deadline: float, env: dict, what: str, cwd: Path) -> subprocess.CompletedProcess:
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise PexError(f"{what}: no time left of the extraction timeout")
    try:
        run = subprocess.run(cmd, capture_output=True, text=True, timeout=remaining, env=env, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise PexError(f"{what} timed out ({' '.join(cmd)})")
    log.write_text(f"$ {' '.join(cmd)}\n# exit {run.returncode}\n{run.stdout}\n{run.stderr}")
    return run


_LOG_LEVEL_LINE = re.compile(r"^(?:\[[\d:]+\])?\s*(DEBUG|INFO|WARNING|ERROR|CRITICAL|SUBPROCESS)\s+(.*)$")


def _kpex_warnings(log_text: str) -> list[str]:
    """kpex's WARNING messages (rich log lines, wrapped over indented lines) as plain text."""
    blocks: list[list[str]] = []
    current: list[str] | None = None
    for line in log_text.split("\n"):
        level = _LOG_LEVEL_LINE.match(line)
        if level:
            current = None
            if level.group(1) == "WARNING":
                current = [re.sub(r"\s+\S+\.py:\d+\s*$", "", level.group(2)).strip()]
                blocks.append(current)
        elif current is not None and line.startswith(" ") and line.strip():
            current.append(line.strip())
        else:
            current = None
    return [" ".join(b) for b in blocks]


def pex_lvs(gds: Path, cell: str, schematic_netlist: Path, run_dir: Path, deadline: float,
            env: dict) -> tuple[str, Path, bool]:
    """kpex's own LVS deck (copied into run_dir and patched, patch_kpex_deck) on `gds`: the LVS
    database kpex extracts from. Returns (the deck change, the database, the comparison's
    verdict). A failed run or a log without a verdict line is a PexError."""
    gds, schematic_netlist, run_dir = Path(gds).resolve(), Path(schematic_netlist).resolve(), Path(run_dir).resolve()
    if shutil.which("klayout") is None:
        raise PexError("klayout is not on PATH")
    deck = run_dir / "kpex_deck"
    deck_patch = patch_kpex_deck(kpex_deck_dir(), deck)
    lvsdb = run_dir / f"{cell}.lvsdb.gz"
    lvs_netlist = run_dir / f"{cell}_lvs_extracted.cir"
    for stale in (lvsdb, lvs_netlist):
        stale.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(deck / "sg13g2.lvs"),
           "-rd", f"input={gds}", "-rd", f"topcell={cell}", "-rd", f"report={lvsdb}",
           "-rd", f"target_netlist={lvs_netlist}", "-rd", f"schematic={schematic_netlist}",
           "-rd", "thr=2"]
    for name, value in DECK_PARAMETERS.items():
        cmd += ["-rd", f"{name}={value}"]
    lvs = _run(cmd, run_dir / "pex_lvs.log", deadline, env, "PEX LVS (klayout)", run_dir)
    lvs_text = lvs.stdout + lvs.stderr
    if lvs.returncode != 0 or not lvsdb.is_file():
        raise PexError(f"PEX LVS failed (exit {lvs.returncode}, database {'written' if lvsdb.is_file() else 'missing'}); "
                       f"see {run_dir / 'pex_lvs.log'}: {lvs_text.strip()[-600:]}")
    if "Congratulations! Netlists match." in lvs_text:
        return deck_patch, lvsdb, True
    if "Netlists don't match" in lvs_text:
        return deck_patch, lvsdb, False
    raise PexError(f"PEX LVS log holds no verdict line; see {run_dir / 'pex_lvs.log'}")


def kpex_command(lvsdb: Path, cell: str, out_dir: Path, entry: list[str] | None = None) -> list[str]:
    """The extraction's kpex command line; `entry` (default: the kpex venv's Python running
    KPEX_PRUNED) is what runs kpex's `extract` subcommand."""
    entry = entry if entry is not None else [str(kpex_python()), str(KPEX_PRUNED)]
    return [*entry, "extract", "--pdk", "ihp-sg13g2", "--lvsdb", str(lvsdb), "--cell", cell, "--2.5D",
            "--mode", "RC", "--blackbox", "true", "--reduce", REDUCE_MODE, "--out-dir", str(out_dir),
            "--threads", "2"]


def run_kpex(lvsdb: Path, cell: str, run_dir: Path, deadline: float, env: dict,
             entry: list[str] | None = None, name: str = "kpex") -> tuple[subprocess.CompletedProcess, Path | None, Path | None]:
    """Run kpex_command into run_dir/<name> (log run_dir/<name>_extract.log); returns the run and
    kpex's full and reduced SPICE netlists (None where kpex wrote not exactly one)."""
    kpex_out = run_dir / name
    if kpex_out.exists():
        shutil.rmtree(kpex_out)
    run = _run(kpex_command(lvsdb, cell, kpex_out, entry), run_dir / f"{name}_extract.log", deadline, env,
               "kpex extract", run_dir)
    found = sorted(kpex_out.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    found_reduced = sorted(kpex_out.glob(f"*/{cell}_k25d_pex_netlist_reduced.spice"))
    return run, (found[0] if len(found) == 1 else None), (found_reduced[0] if len(found_reduced) == 1 else None)


def extract_rc(gds: Path, cell: str, schematic_netlist: Path, run_dir: Path, timeout_s: float = 600,
               ground_pin: str = "VSS") -> ExtractResult:
    """RC-extract `cell` of `gds` with KLayout-PEX and check the result (see module docstring).

    Everything is written under run_dir (build/ only). Never raises for a failed extraction:
    the result has ok=False and problems naming what failed. `ground_pin`: the cell's ground
    port, where the reduction moves small coupling capacitors.
    """
    gds, schematic_netlist, run_dir = Path(gds).resolve(), Path(schematic_netlist).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    deadline = start + timeout_s
    times: dict[str, float] = {}
    problems: list[str] = []
    version, deck_patch, lvs_match = "", "", None
    raw = out = None
    ports: list[str] = []
    check = RcCheck(ok=False, problems=[])
    reduced_check = RcCheck(ok=False, problems=[])
    reduced_out = None
    patch: dict = {}
    reduction: dict = {}
    warnings: list[str] = []
    # COLUMNS: kpex logs through rich, which wraps at 80 columns without a terminal
    env = dict(os.environ, PDK="ihp-sg13g2", COLUMNS="160")
    try:
        if not gds.is_file():
            raise PexError(f"{gds}: layout not found")
        if not os.environ.get("PDK_ROOT"):
            raise PexError("PDK_ROOT is not set")
        schematic_ports, _ = schematic_devices(schematic_netlist, cell)
        ensure_kpex(timeout_s=max(60.0, deadline - time.monotonic()))
        times["kpex_install_or_check"] = time.monotonic() - start
        version = kpex_version()

        t0 = time.monotonic()
        deck_patch, lvsdb, lvs_match = pex_lvs(gds, cell, schematic_netlist, run_dir, deadline, env)
        times["pex_lvs"] = time.monotonic() - t0

        t0 = time.monotonic()
        kpex, raw, raw_reduced = run_kpex(lvsdb, cell, run_dir, deadline, env)
        times["kpex_extract"] = time.monotonic() - t0
        kpex_text = kpex.stdout + kpex.stderr
        warnings = _kpex_warnings(kpex_text)
        patch = patch_record(kpex_text, kpex.returncode, run_dir / "kpex_extract.log")
        if kpex.returncode != 0:
            raise PexError(f"kpex extract failed (exit {kpex.returncode}); see {run_dir / 'kpex_extract.log'}: "
                           f"{kpex_text.strip()[-800:]}")
        if raw is None or raw_reduced is None:
            raise PexError(f"{run_dir / 'kpex'}: expected one */{cell}_k25d_pex_netlist.spice and one "
                           f"*_reduced.spice from kpex; see {run_dir / 'kpex_extract.log'}")
        out = run_dir / f"{cell}_rc.spice"
        reduced_converted = run_dir / f"{cell}_rc_ticer.spice"
        reduced_out = run_dir / f"{cell}_rc_reduced.spice"
        for stale in (out, reduced_converted, reduced_out):
            stale.unlink(missing_ok=True)
        ports = convert_kpex_netlist(raw, out, cell, schematic_ports)
        check = check_rc_netlist(out, cell, schematic_netlist)
        problems += check.problems
        reduced_ports = convert_kpex_netlist(raw_reduced, reduced_converted, cell, schematic_ports)
        if reduced_ports != ports:
            raise PexError(f"{raw_reduced}: ports {reduced_ports}, the full netlist's are {ports}")
        if ground_pin not in schematic_ports:
            raise PexError(f"ground pin {ground_pin!r} is not a port of {cell} ({schematic_ports})")
        moved = ground_small_couplings(reduced_converted, reduced_out, ground_pin, COUPLING_TO_GROUND_F)
        reduced_check = check_rc_netlist(reduced_out, cell, schematic_netlist)
        problems += [f"reduced netlist: {p}" for p in reduced_check.problems]
        reduction = {"mode": REDUCE_MODE, "coupling_to_ground_f": COUPLING_TO_GROUND_F, **moved,
                     "full": netlist_counts(check.netlist), "reduced": netlist_counts(reduced_check.netlist)}
    except PexError as exc:
        problems.append(str(exc))
    times["total"] = time.monotonic() - start
    ok = not problems and check.ok and reduced_check.ok and bool(patch.get("ran"))
    if not patch.get("ran") and not problems:
        problems.append("kpex ran without orvet's pruned capacitance distribution")
    result = ExtractResult(ok=ok, cell=cell, netlist=out if out and out.is_file() else None, raw_netlist=raw,
                           reduced_netlist=reduced_out if reduced_out and reduced_out.is_file() else None,
                           patch=patch, reduction=reduction,
                           ports=ports, n_res=check.n_res, n_cap_coupling=check.n_cap_coupling,
                           n_cap_ground=check.n_cap_ground, devices=check.devices,
                           schematic_devices=check.schematic_devices, problems=problems, lvs_match=lvs_match,
                           kpex_version=version, times_s=times, report="", report_path=None)
    result.report = format_report(result, gds, schematic_netlist, deck_patch, warnings)
    result.report_path = run_dir / f"{cell}_pex_report.txt"
    result.report_path.write_text(result.report)
    return result


def _counts(counts: dict) -> str:
    return f"{counts.get('nodes', 0)} nodes, {counts.get('R', 0)} R, {counts.get('C', 0)} C"


def format_report(result: ExtractResult, gds: Path, schematic: Path, deck_patch: str, warnings: list[str]) -> str:
    lines = [f"RC extraction of {result.cell}: {'PASS' if result.ok else 'FAIL'}",
             f"tool: KLayout-PEX {result.kpex_version or '(not run)'}, engine 2.5D, --mode RC, --blackbox true "
             f"(cap_cmim kept as the kit device), PDK ihp-sg13g2",
             "patch: " + (f"{result.patch.get('entry')} ran (kpex {result.patch.get('patched_for')}: capacitance "
                          f"distribution pruned by distance and summarized once); "
                          + ", ".join(f"{k} {v}" for k, v in result.patch.get("stats", {}).items())
                          if result.patch.get("ran") else "(did not run)"),
             "reduction: " + (f"kpex --reduce {result.reduction['mode']} (TICER, exact at DC), then "
                              f"{result.reduction['couplings_moved']} coupling capacitors below "
                              f"{result.reduction['coupling_to_ground_f'] * 1e15:g} fF "
                              f"({result.reduction['couplings_moved_f'] * 1e15:.3g} fF in all) moved to ground at "
                              f"both ends; full {_counts(result.reduction['full'])} -> simulated "
                              f"{_counts(result.reduction['reduced'])}; supply-net resistance kept"
                              if result.reduction else "(not reached)"),
             f"simulated netlist: {result.reduced_netlist or '(none)'}",
             f"layout: {gds}", f"schematic: {schematic}",
             f"LVS deck: kpex's own, copied and patched: {deck_patch or '(not reached)'}",
             "PEX-LVS comparison (informational; the deck runs without combining MOS fingers, so ng>1 "
             "devices do not match there): " + {True: "match", False: "no match", None: "(not reached)"}[result.lvs_match],
             f"netlist: {result.netlist or '(none)'}", f"ports: {' '.join(result.ports)}",
             f"parasitics: {result.n_res} R, {result.n_cap_coupling + result.n_cap_ground} C "
             f"({result.n_cap_coupling} coupling, {result.n_cap_ground} to the substrate)",
             "devices (extracted / schematic units): " + ", ".join(
                 f"{m} {result.devices.get(m, 0):g}/{result.schematic_devices.get(m, 0):g}"
                 for m in sorted(set(result.devices) | set(result.schematic_devices))),
             "times: " + ", ".join(f"{k} {v:.1f} s" for k, v in result.times_s.items()),
             "left out:"] + [f"  - {item}" for item in LEFT_OUT] + ["notes:"] + [f"  - {n}" for n in NOTES]
    if warnings:
        lines += ["kpex warnings of this run:"] + [f"  - {w}" for w in warnings]
    if result.problems:
        lines += ["problems:"] + [f"  - {p}" for p in result.problems]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="RC extraction gate (KLayout-PEX) for one cell")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("run_dir")
    parser.add_argument("--timeout", type=float, default=600)
    parser.add_argument("--ground", default="VSS", help="the cell's ground port (default VSS)")
    args = parser.parse_args(argv)
    result = extract_rc(Path(args.gds), args.cell, Path(args.schematic), Path(args.run_dir), args.timeout,
                        ground_pin=args.ground)
    sys.stdout.write(result.report)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
