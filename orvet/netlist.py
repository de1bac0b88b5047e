"""Bench handling shared by Orvet's run paths: CACE placeholders, xschem
netlisting, the DUT as a primitive, and staging an extracted DUT netlist.

The substitution rules are those of CACE 2.13.0 for cace_format 5.2 benches,
where the xschem file escapes the braces: ``CACE\\{name\\}`` (a condition or
a reserved name), ``CACE\\{name=default\\}``, ``CACE\\{name|minimum\\}`` (a
field of the condition's specification) and ``CACE[expression]``
(arithmetic).  Unlike CACE, a placeholder that cannot be filled is an error
here, never text left in the bench.
"""

from __future__ import annotations

import ast
import math
import operator
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

_VAREX = re.compile(r"CACE\\\{([^\\\}]+)\\\}")
_SWEEPEX = re.compile(r"CACE\\\{([^\\\}]+)\|([^ \\\}]+)\\\}")
_BRACKEX = re.compile(r"CACE\[([^\]]+)\]")
_VECTOR = re.compile(r"([^\[]+)\[([0-9:]+)\]")


class BenchError(Exception):
    """A bench that cannot be turned into a simulation deck."""


class ToolMissing(BenchError):
    """A program the run needs is not on PATH."""


class ToolTimeout(BenchError):
    """A program ran past the time limit and was stopped."""


# ---------------------------------------------------------------- substitution

_BINOPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
           ast.Div: operator.truediv, ast.Mod: operator.mod, ast.Pow: operator.pow}
_UNOPS = {ast.USub: operator.neg, ast.UAdd: operator.pos}


def _arith(expr: str):
    """Evaluate numbers, + - * / % **, and math functions; nothing else."""

    def ev(node):
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in _BINOPS:
            return _BINOPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _UNOPS:
            return _UNOPS[type(node.op)](ev(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and not node.func.id.startswith("_") and hasattr(math, node.func.id)):
            return getattr(math, node.func.id)(*[ev(a) for a in node.args])
        raise ValueError(f"not arithmetic: {ast.dump(node)}")

    return ev(ast.parse(expr, mode="eval"))


def substitute(text: str, values: dict, specs: dict, where: str) -> str:
    """Fill a bench's placeholders.

    ``values``: name -> text for every condition and reserved name of this run.
    ``specs``: name -> condition specification dict (for ``name|field``).
    ``where``: names the bench in error messages.
    """
    # CACE joins continuation lines before substituting; do the same so a
    # bench gives the same deck on both paths.
    lines = text.replace("\n+", " ").splitlines()

    def sweep(m):
        name, field = m.group(1), m.group(2)
        spec = specs.get(name)
        if spec is None or field not in spec:
            raise BenchError(f"{where}: CACE\\{{{name}|{field}\\}}: no field {field!r} for condition {name!r}")
        return str(spec[field])

    def var(m):
        name = m.group(1)
        if "=" in name:
            name = name.split("=", 1)[0]
        bit = None
        vm = _VECTOR.match(name)
        if vm:
            name, idx = vm.group(1), vm.group(2)
            if ":" in idx:
                raise BenchError(f"{where}: bit slice {m.group(0)!r} is not supported")
            bit = int(idx)
        if name not in values:
            raise BenchError(f"{where}: placeholder {m.group(0)!r}: {name!r} is neither a condition nor a reserved name")
        value = values[name]
        if value is None:
            raise BenchError(f"{where}: condition {name!r} has no value (not in default_conditions or the parameter)")
        if bit is not None:
            return format(int(value), "b").zfill(bit + 1)[-1 - bit]
        return str(value)

    def brack(m):
        expr = m.group(1)
        try:
            int(expr)
            return m.group(0)  # an index such as v[0], as CACE leaves it
        except ValueError:
            pass
        try:
            return str(_arith(expr))
        except (ValueError, SyntaxError, TypeError, ZeroDivisionError) as e:
            raise BenchError(f"{where}: CACE[{expr}] is not an arithmetic expression: {e}") from e

    out = []
    for line in lines:
        line = _SWEEPEX.sub(sweep, line)
        line = _VAREX.sub(var, line)
        line = _BRACKEX.sub(brack, line)
        out.append(line)
    return "".join(f"{line}\n" for line in out)


def primitive_symbol(sym_text: str) -> str:
    """The DUT symbol as CACE places it beside a bench: a primitive, so the
    bench netlist holds only the instance and the DUT comes from an .include."""
    return sym_text.replace("type=subcircuit", "type=primitive")


# ---------------------------------------------------------------- processes

def run_tool(argv: list[str], cwd: Path, env: dict, deadline: float, log_stem: Path) -> subprocess.CompletedProcess:
    """Run one program with a deadline (time.monotonic() value).

    stdout/stderr go to ``log_stem``.stdout/.stderr.  A missing program raises
    ToolMissing naming it; running past the deadline kills the whole process
    group and raises ToolTimeout.
    """
    exe = shutil.which(argv[0], path=env.get("PATH"))
    if exe is None:
        raise ToolMissing(f"{argv[0]} not found on PATH ({env.get('PATH', '')})")
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise ToolTimeout(f"time limit reached before {argv[0]} could start")
    with subprocess.Popen([exe] + argv[1:], cwd=cwd, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True,
                          start_new_session=True) as proc:
        try:
            out, err = proc.communicate(timeout=remaining)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            out, err = proc.communicate()
            _write_logs(log_stem, out, err)
            raise ToolTimeout(f"{argv[0]} stopped at the time limit ({cwd})") from None
    _write_logs(log_stem, out, err)
    return subprocess.CompletedProcess(argv, proc.returncode, out, err)


def _write_logs(stem: Path, out: str | None, err: str | None) -> None:
    stem.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{stem}.stdout").write_text(out or "")
    Path(f"{stem}.stderr").write_text(err or "")


def xschem_home(folder: Path) -> Path:
    """A scratch HOME with the .xschem folder xschem wants."""
    (folder / ".xschem").mkdir(parents=True, exist_ok=True)
    return folder


def xschemrc(pdk_root: str, pdk: str) -> Path:
    rc = Path(pdk_root) / pdk / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise BenchError(f"the kit's xschemrc is missing: {rc}")
    return rc


def netlist_schematic(sch: Path, out_dir: Path, name: str, env: dict, deadline: float,
                      rc: Path, subckt: bool = False, extra_tcl: str = "") -> Path:
    """Netlist one xschem schematic headless (cwd = the schematic's folder).

    Raises BenchError when xschem fails, writes no netlist, or reports a
    missing subcircuit or symbol.
    """
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / name
    if target.exists():
        target.unlink()
    tcl = "set undo_type memory"
    if subckt:
        tcl += "; set top_is_subckt 1"
    if extra_tcl:
        tcl += "; " + extra_tcl
    argv = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "--tcl", tcl,
            "-o", str(out_dir), "-N", name, sch.name]
    res = run_tool(argv, sch.parent, env, deadline, out_dir / f"{Path(name).stem}.xschem")
    if res.returncode != 0:
        raise BenchError(f"xschem exited {res.returncode} netlisting {sch} (see {out_dir})")
    if not target.is_file():
        raise BenchError(f"xschem wrote no netlist for {sch}")
    text = target.read_text()
    missing = re.findall(r"([^ \t]+)[ \t]+IS MISSING", text)
    if missing:
        raise BenchError(f"netlist of {sch}: xschem marks {sorted(set(missing))} IS MISSING "
                         "(a symbol or subcircuit it could not find)")
    for msg in (res.stderr or "").splitlines():
        if re.search(r"symbol.*not found|not found.*symbol|cannot open", msg, re.IGNORECASE):
            raise BenchError(f"xschem on {sch}: {msg.strip()}")
        # xschem skips a record it cannot read and still writes a netlist without it:
        # that netlist is of another circuit, so it is an error, located here ourselves
        # (xschem's message gives no line number).
        if re.search(r"SKIP RECORD|SKIPPING|missing fields for", msg):
            line = unreadable_schematic_line(sch)
            at = f"{sch}:{line[0]}: {line[1]!r}" if line else str(sch)
            raise BenchError(f"{at}: xschem could not read this record and skipped it "
                             f"({msg.strip()})")
    return target


_SCH_RECORD = re.compile(r"^[vGKVSELBPATNC\[\]]( |\{|$)")


def unreadable_schematic_line(sch: Path) -> tuple[int, str] | None:
    """(line number, text) of the first line of an xschem file that starts no known
    record outside braces, or None when every line does.  Attribute text inside
    braces (it may span lines) is skipped, with backslash escapes honoured."""
    depth = 0
    for no, line in enumerate(sch.read_text(errors="replace").splitlines(), 1):
        if depth == 0 and line.strip() and not _SCH_RECORD.match(line):
            return no, line
        esc = False
        for ch in line:
            if esc:
                esc = False
            elif ch == "\\":
                esc = True
            elif ch == "{":
                depth += 1
            elif ch == "}":
                depth = max(0, depth - 1)
    return None


def check_bench_netlist(text: str, dut: str, where: str) -> None:
    """A bench deck must instantiate the DUT and must not define it: the DUT
    comes from the .include of the schematic or extracted netlist only."""
    if re.search(rf"^\s*\.subckt\s+{re.escape(dut)}\b", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(
            f"{where}: the bench netlist defines subcircuit {dut} itself (xschem found the DUT's "
            "own symbol instead of the primitive copy), so the included DUT netlist would be shadowed")
    if not re.search(rf"^\s*x\S*\s.*\s{re.escape(dut)}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{where}: the bench netlist has no instance of {dut}")


# ---------------------------------------------------------------- subcircuit ports

def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def subckt_ports(text: str, cell: str, where: str) -> list[str]:
    """Port names of ``.subckt cell`` (exactly one definition expected)."""
    found = []
    for line in _logical_lines(text):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            ports = []
            for t in tok[2:]:
                if "=" in t or t.lower() == "params:":
                    break
                ports.append(t)
            found.append(ports)
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} definitions of .subckt {cell}; expected one")
    return found[0]


def stage_extracted(extracted: Path, cell: str, schematic_netlist: Path, out: Path) -> list[str]:
    """Copy an extracted netlist, its ``.subckt cell`` line put in the port
    order of the schematic netlist (the benches bind ports by position).

    Port names must be the same set; otherwise BenchError.  Returns notes.
    """
    if not extracted.is_file():
        raise BenchError(f"extracted netlist {extracted} not found")
    text = extracted.read_text()
    sch_ports = subckt_ports(schematic_netlist.read_text(), cell, str(schematic_netlist))
    ext_ports = subckt_ports(text, cell, str(extracted))
    if sorted(p.lower() for p in ext_ports) != sorted(p.lower() for p in sch_ports):
        raise BenchError(
            f"{extracted}: ports of {cell} are {ext_ports}, the schematic's are {sch_ports}")
    notes = []
    if [p.lower() for p in ext_ports] != [p.lower() for p in sch_ports]:
        notes.append(f"ports of the extracted {cell} reordered from {ext_ports} to {sch_ports}")
    by_lower = {p.lower(): p for p in ext_ports}
    lines = _logical_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            rest = tok[2 + len(ext_ports):]
            lines[i] = " ".join([tok[0], tok[1]] + [by_lower[p.lower()] for p in sch_ports] + rest)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return notes


_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix ('2.6k', '0.19f', '5e-06'); ValueError otherwise."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    scale = match.group(2)
    return value * _SPICE_SCALE[scale.lower()] if scale else value
