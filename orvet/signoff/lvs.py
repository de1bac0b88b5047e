"""LVS sign-off gate: the kit's KLayout LVS, judged from its log and its .lvsdb.

The block is checked AS AN INSTANCE. In the run folder the gate builds

* a wrapper layout cell `<cell>_lvs_wrap` that holds one instance of the block
  and copies of the pin labels of the block's top cell (text on the .../25
  label layers), and
* a wrapper schematic `.subckt <cell>_lvs_wrap <pins>` / `X0 <pins> <cell>` /
  `.ends` followed by the block's own netlist,

where `<pins>` is the reference pin order (the xschem symbol's pin boxes in
file order, or an explicit list). The kit then compares `<cell>_lvs_wrap`.
Why: the kit matches the ports of a top cell by name, so a swap of two ports in
the block's `.subckt` line passes a plain LVS of the block. Inside the wrapper
the block's pins are matched by topology, and the wrapper's own ports by name
under the kit's strict port check (flag_missing_ports, on unless
--ignore_top_ports_mismatch is given; this gate never gives it). Measured on
tests/cases/signoff: a VIN/VOUT swap passes a plain LVS, and fails the wrapper
LVS with "Port mismatch 'VIN' vs. 'VOUT'" log errors while every net, pin and
device pair still reads "match"; with --ignore_top_ports_mismatch the wrapper
run passes it too. As a second, independent check the gate compares the
`.subckt` port order with the reference order directly.

The verdict never comes from the exit code (0 on a mismatch). LVS passes only
when all of these hold:
  * the netlist parses (every line known, every .subckt closed, no empty
    subcircuit, every X line names a defined subcircuit with the right node
    count, no R/C line with an expression value, which the kit's reader
    splits into wrong fields),
  * the reference pin order is known (symbol with @pinlist format, or a list)
    and the .subckt port order equals it,
  * every reference pin has a text label in the block's own top cell (a
    label only inside a sub-cell does not count; the kit fails a missing label
    too, but this check names the pin without reading the kit's log),
  * the kit's log holds "Congratulations! Netlists match." and not
    "ERROR : Netlists don't match", shows the strict port mode, and ends
    with its run-time line,
  * the .lvsdb cross-reference parses, pairs the block and the wrapper, has
    every circuit, pin, device and subcircuit pair matched and every net pair
    matched (a net pair "matched with warning", an ambiguity KLayout
    resolved, is listed, not failed), has no error in its logs, and no
    circuit of ours is empty (a black box). KLayout pairs a device whose W or
    L differs "with warning": the gate fails it and prints both values.
Anything missing, truncated or unparsable is a FAIL.

Device-size tolerance: the kit's deck gives MOS, BJT, rppd and cap_cmim no
tolerance of their own (rule_decks/custom_devices.lvs lines 84-89 and 140-144
set tolerances only for inductors, 5 %, and diodes, 1 %; custom_reader.lvs
line 377 builds MOS devices as a plain DeviceClassMOS4Transistor), so
KLayout's default comparison applies (dbDeviceClass.cc:
default_relative_tolerance = 1e-6 of the mean of the two values, absolute 0).
Measured: W 1.00000099u against 1u drawn passes, 1.00000101u fails.
"""

from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

from orvet.signoff.drc import (
    KIT,
    SignoffInputError,
    fresh_run_dir,
    kit_environment,
    run_kit_tool,
)

LVS_REL = Path("libs.tech/klayout/tech/lvs")
DEFAULT_TIMEOUT_S = 900.0
WRAP_SUFFIX = "_lvs_wrap"

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
STRICT_LINE = "Starting SG13G2 LVS Comparison in strict port mode."
# The deck's last log line; its absence means the log was cut short.
END_LINE_RE = re.compile(r"LVS Total Run time [0-9.]+ seconds")

# KLayout label layers: datatype 25 on the metal layers (8/25 Metal1, 10/25
# Metal2, 30/25 Metal3, 50/25 Metal4, 67/25 Metal5, 126/25 TopMetal1,
# 134/25 TopMetal2). The wrapper copies pin labels from any */25 layer.
LABEL_DATATYPE = 25

ELEMENT_LETTERS = set("MRQCDLX")
KNOWN_DIRECTIVES = {".subckt", ".ends", ".end", ".global", ".param", ".option", ".options"}


# --------------------------------------------------------------------------
# xschem symbol: reference pin order


def _sym_tokens(text: str, path: Path) -> list[tuple[str, bool, int, bool]]:
    """Split an xschem file into (token, is_brace_block, line, starts_line) tuples.

    A brace block ({...}, nested braces allowed, backslash escapes) is one token,
    so text inside properties can never be taken for an object.
    """
    out = []
    i, line, line_start = 0, 1, True
    n = len(text)
    while i < n:
        ch = text[i]
        if ch == "\n":
            line += 1
            line_start = True
            i += 1
            continue
        if ch.isspace():
            i += 1
            continue
        if ch == "{":
            start_line, depth, j, buf = line, 0, i, []
            while j < n:
                c = text[j]
                if c == "\\" and j + 1 < n:
                    buf.append(text[j + 1])
                    line += text[j + 1] == "\n"
                    j += 2
                    continue
                if c == "\n":
                    line += 1
                if c == "{":
                    depth += 1
                    if depth == 1:
                        j += 1
                        continue
                elif c == "}":
                    depth -= 1
                    if depth == 0:
                        break
                buf.append(c)
                j += 1
            if j >= n:
                raise SignoffInputError(f"{path}:{start_line}: '{{' never closed")
            out.append(("".join(buf), True, start_line, line_start))
            line_start = False
            i = j + 1
            continue
        j = i
        while j < n and not text[j].isspace() and text[j] != "{":
            j += 1
        out.append((text[i:j], False, line, line_start))
        line_start = False
        i = j
    return out


def _attr(props: str, key: str) -> str | None:
    m = re.search(r'(?:^|\s)' + re.escape(key) + r'=("([^"]*)"|\S+)', props)
    if not m:
        return None
    return m.group(2) if m.group(2) is not None else m.group(1)


def read_symbol_pins(sym_path: str | os.PathLike) -> list[str]:
    """Pin names of an xschem symbol in order: its `B 5 ...{name=...}` boxes in
    file order, or by sim_pinnumber when every pin carries one."""
    sym_path = Path(sym_path)
    if not sym_path.is_file():
        raise SignoffInputError(f"{sym_path}: symbol file missing")
    try:
        text = sym_path.read_text()
    except UnicodeDecodeError as exc:
        raise SignoffInputError(f"{sym_path}: not a text file ({exc})") from exc
    pins: list[tuple[str, str | None, int]] = []
    toks = _sym_tokens(text, sym_path)
    for k, (tok, is_brace, line, starts_line) in enumerate(toks[:-1]):
        if tok == "K" and starts_line and not is_brace and toks[k + 1][1]:
            fmt = _attr(toks[k + 1][0], "format")
            # A custom format may list pins in any order; only @pinlist follows the boxes.
            if fmt is not None and "@pinlist" not in fmt:
                raise SignoffInputError(
                    f"{sym_path}:{line}: format={fmt!r} does not use @pinlist, so the pin boxes "
                    "do not give the instance port order")
    for k, (tok, is_brace, line, starts_line) in enumerate(toks):
        if is_brace or not starts_line or tok != "B":
            continue
        fields = toks[k + 1:k + 7]
        if len(fields) < 6 or any(f[1] for f in fields[:5]) or not fields[5][1]:
            raise SignoffInputError(f"{sym_path}:{line}: box line not of the form B layer x1 y1 x2 y2 {{...}}")
        if fields[0][0] != "5":
            continue
        props = fields[5][0]
        name = _attr(props, "name")
        if not name:
            raise SignoffInputError(f"{sym_path}:{line}: pin box without a name")
        pins.append((name, _attr(props, "sim_pinnumber"), line))
    if not pins:
        raise SignoffInputError(f"{sym_path}: no pin boxes (B 5 ...) found")
    numbered = [p for p in pins if p[1] is not None]
    if numbered and len(numbered) != len(pins):
        raise SignoffInputError(
            f"{sym_path}: sim_pinnumber on some pins only; the pin order is ambiguous")
    if numbered:
        try:
            pins.sort(key=lambda p: int(p[1]))
        except ValueError:
            raise SignoffInputError(f"{sym_path}: sim_pinnumber is not an integer") from None
    names = [p[0] for p in pins]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise SignoffInputError(f"{sym_path}: pin names repeated: {sorted(dup)}")
    return names


# --------------------------------------------------------------------------
# schematic netlist (CDL / SPICE with M/R/Q/C element letters)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    line: int
    elements: list[tuple[int, list[str]]] = field(default_factory=list)
    closed: bool = False


@dataclass
class Netlist:
    path: Path
    subckts: dict[str, Subckt]  # upper-case name -> Subckt
    body_lines: list[str]  # raw lines without any `.end`


def read_netlist(path: str | os.PathLike) -> Netlist:
    """Parse an LVS netlist strictly; raise SignoffInputError naming file and line."""
    path = Path(path)
    if not path.is_file():
        raise SignoffInputError(f"{path}: netlist missing")
    raw = path.read_bytes()
    if not raw.strip():
        raise SignoffInputError(f"{path}: netlist is empty")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as exc:
        line = raw[: exc.start].count(b"\n") + 1
        raise SignoffInputError(f"{path}:{line}: not UTF-8 text ({exc.reason})") from exc
    raw_lines = text.splitlines()
    # logical lines: '+' continues the previous line
    logical: list[tuple[int, str]] = []
    for n, line in enumerate(raw_lines, start=1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not logical:
                raise SignoffInputError(f"{path}:{n}: continuation line with nothing to continue")
            ln, prev = logical[-1]
            logical[-1] = (ln, prev + " " + s[1:])
            continue
        logical.append((n, s))
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for n, s in logical:
        tokens = s.split()
        head = tokens[0].lower()
        if head.startswith("."):
            if head not in KNOWN_DIRECTIVES:
                raise SignoffInputError(
                    f"{path}:{n}: directive {tokens[0]} not supported by the LVS gate")
            if head == ".subckt":
                if current is not None:
                    raise SignoffInputError(
                        f"{path}:{n}: .subckt inside .subckt {current.name} (line {current.line})")
                if len(tokens) < 2:
                    raise SignoffInputError(f"{path}:{n}: .subckt without a name")
                ports = [t for t in tokens[2:] if "=" not in t and t.upper() != "PARAMS:"]
                key = tokens[1].upper()
                if key in subckts:
                    raise SignoffInputError(
                        f"{path}:{n}: .subckt {tokens[1]} defined twice (first at line {subckts[key].line})")
                current = Subckt(tokens[1], ports, n)
                subckts[key] = current
            elif head == ".ends":
                if current is None:
                    raise SignoffInputError(f"{path}:{n}: .ends without .subckt")
                current.closed = True
                current = None
            continue
        if head[0].upper() not in ELEMENT_LETTERS:
            raise SignoffInputError(
                f"{path}:{n}: unreadable line (element letter {tokens[0][0]!r} is not one of "
                f"{''.join(sorted(ELEMENT_LETTERS))}): {s[:60]!r}")
        if current is None:
            raise SignoffInputError(f"{path}:{n}: element {tokens[0]} outside any .subckt")
        if len(tokens) < 3:
            raise SignoffInputError(f"{path}:{n}: element {tokens[0]} has too few fields")
        if head[0] in "rc" and "(" in s:
            # The kit's reader (rule_decks/custom_reader.lvs) finds R and C fields by
            # position; an expression value such as expr_eng(...) is split into
            # fields and read as nodes and model name (seen on the rppd lines of a block's LVS netlist).
            raise SignoffInputError(
                f"{path}:{n}: {tokens[0]} carries an expression value ({s[s.index('('):][:30]}...); "
                "the kit's LVS reader misreads it: netlist it with a plain number or none")
        current.elements.append((n, tokens))
    if current is not None:
        raise SignoffInputError(
            f"{path}:{current.line}: .subckt {current.name} never closed by .ends (file cut short?)")
    if not subckts:
        raise SignoffInputError(f"{path}: no .subckt in the netlist")
    for sc in subckts.values():
        if not sc.elements:
            raise SignoffInputError(
                f"{path}:{sc.line}: .subckt {sc.name} is empty (LVS would treat it as a black box)")
        for n, tokens in sc.elements:
            if tokens[0][0].upper() != "X":
                continue
            positional = [t for t in tokens[1:] if "=" not in t]
            ref = positional[-1].upper() if positional else ""
            if ref not in subckts:
                raise SignoffInputError(
                    f"{path}:{n}: {tokens[0]} names subcircuit {positional[-1] if positional else '?'} "
                    "that the netlist does not define (it would be a black box)")
            if len(positional) - 1 != len(subckts[ref].ports):
                raise SignoffInputError(
                    f"{path}:{n}: {tokens[0]} connects {len(positional) - 1} nodes, "
                    f"{subckts[ref].name} has {len(subckts[ref].ports)} ports")
    body = [ln for ln in raw_lines if ln.strip().lower() != ".end"]
    return Netlist(path=path, subckts=subckts, body_lines=body)


def check_port_order(netlist: Netlist, cell: str, reference: Sequence[str],
                     reference_source: str) -> list[str]:
    """Compare the cell's .subckt port order with the reference order; return problems."""
    sc = netlist.subckts.get(cell.upper())
    if sc is None:
        return [f"{netlist.path}: no .subckt {cell}"]
    ports = [p.upper() for p in sc.ports]
    ref = [p.upper() for p in reference]
    if ports == ref:
        return []
    if sorted(ports) != sorted(ref):
        return [f"{netlist.path}:{sc.line}: .subckt {sc.name} ports {sc.ports} are not the pins "
                f"{list(reference)} of {reference_source}"]
    swapped = [f"{p}<->{r}" for p, r in zip(sc.ports, reference) if p.upper() != r.upper()]
    return [f"{netlist.path}:{sc.line}: .subckt {sc.name} port order {sc.ports} differs from "
            f"{reference_source} order {list(reference)} (positions: {', '.join(swapped)})"]


# --------------------------------------------------------------------------
# the kit's .lvsdb (KLayout LVS database, text form)


class _Node:
    __slots__ = ("key", "items", "line")

    def __init__(self, key: str | None, line: int):
        self.key = key
        self.items: list = []
        self.line = line

    def nodes(self, *keys: str) -> list["_Node"]:
        return [x for x in self.items if isinstance(x, _Node) and x.key in keys]

    def positional(self) -> list:
        """Atoms and anonymous groups (`()` stands for 'no counterpart')."""
        return [x for x in self.items if isinstance(x, str) or (isinstance(x, _Node) and x.key is None)]


_TOKEN_RE = re.compile(r"""\s+|,|#[^\n]*|\(|\)|'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*"|[^\s(),'"#]+""", re.S)


def _parse_lvsdb_text(text: str, path: Path) -> _Node:
    root = _Node("<root>", 1)
    stack = [root]
    pos = 0
    line = 1
    pending_word: tuple[str, int] | None = None  # a word directly followed by '(' is a key
    while pos < len(text):
        m = _TOKEN_RE.match(text, pos)
        if not m:
            raise SignoffInputError(f"{path}:{line}: cannot read LVS database text")
        tok = m.group(0)
        end = m.end()
        if tok == "(":
            if pending_word is not None and pending_word[1] == pos:
                key = pending_word[0]
                stack[-1].items.pop()
            else:
                key = None
            node = _Node(key, line)
            stack[-1].items.append(node)
            stack.append(node)
            pending_word = None
        elif tok == ")":
            if len(stack) == 1:
                raise SignoffInputError(f"{path}:{line}: unbalanced ')'")
            stack.pop()
            pending_word = None
        elif tok[0].isspace() or tok == "," or tok[0] == "#":
            pending_word = None
        else:
            if tok[0] in "'\"":
                value = re.sub(r"\\(.)", lambda m: " " if m.group(1) == "n" else m.group(1),
                               tok[1:-1])
                pending_word = None
            else:
                value = tok
                pending_word = (tok, end)
            stack[-1].items.append(value)
        line += tok.count("\n")
        pos = end
    if len(stack) != 1:
        raise SignoffInputError(
            f"{path}:{stack[-1].line}: '(' opened here is never closed: the database is cut short")
    return root


STATUS = {"0": "mismatch", "mismatch": "mismatch", "1": "match", "match": "match",
          "X": "nomatch", "nomatch": "nomatch", "W": "warning", "warning": "warning",
          "S": "skipped", "skipped": "skipped"}
LEVEL = {"E": "error", "error": "error", "W": "warning", "warning": "warning",
         "I": "info", "info": "info"}
KEYS = {  # short and long keys of the KLayout netlist database formats
    "layout": ("J", "layout"), "reference": ("H", "reference"), "xref": ("Z", "xref"),
    "circuit": ("X", "circuit"), "net": ("N", "net"), "pin": ("P", "pin"),
    "device": ("D", "device"), "name": ("I", "name"), "log": ("L", "log"),
    "entry": ("M", "entry"), "description": ("B", "description"),
}


@dataclass
class CircuitInfo:
    name: str
    nets: dict[str, str]
    pins: dict[str, str]
    devices: dict[str, str]
    subcircuits: dict[str, str]
    device_params: dict[str, dict[str, str]] = field(default_factory=dict)


@dataclass
class CircuitXref:
    layout: str | None
    reference: str | None
    status: str | None
    log: list[tuple[str, str]]  # (level, message)
    pairs: dict[str, list[tuple[str | None, str | None, str | None, str]]]  # kind -> (a, b, status, msg)


@dataclass
class Lvsdb:
    layout: dict[str, CircuitInfo]
    reference: dict[str, CircuitInfo]
    xref: list[CircuitXref]


def _name_of(node: _Node) -> str | None:
    for n in node.nodes(*KEYS["name"]):
        pos = n.positional()
        if pos and isinstance(pos[0], str):
            return pos[0]
    return None


def _circuits(section: _Node) -> dict[str, CircuitInfo]:
    out: dict[str, CircuitInfo] = {}
    for c in section.nodes(*KEYS["circuit"]):
        pos = c.positional()
        if not pos or not isinstance(pos[0], str):
            continue
        info = CircuitInfo(pos[0], {}, {}, {}, {})
        for n in c.nodes(*KEYS["net"]):
            p = n.positional()
            if p and isinstance(p[0], str):
                info.nets[p[0]] = _name_of(n) or f"${p[0]}"
        # A pin entry `P(<net id> I(<name>))` carries the id of its NET; the pins
        # themselves are numbered 0, 1, ... in the order they are listed, and the
        # cross-reference names pins by that number (seen in the kit's .lvsdb: layout
        # pins P(2 I(VSS)) P(3 I(VOUT)) P(4 I(VDD)) paired as pins 0, 1, 2).
        for index, n in enumerate(c.nodes(*KEYS["pin"])):
            p = n.positional()
            net_id = p[0] if p and isinstance(p[0], str) else None
            info.pins[str(index)] = (_name_of(n) or info.nets.get(net_id or "")
                                     or f"$pin{index}")
        for n in c.nodes(*KEYS["device"]):
            p = n.positional()
            if p and isinstance(p[0], str):
                cls = p[1] if len(p) > 1 and isinstance(p[1], str) else "?"
                cls = cls[2:] if cls.startswith("D$") else cls  # layout side names a device abstract
                info.devices[p[0]] = f"{_name_of(n) or '$' + p[0]} ({cls})"
                params = {}
                for e in n.nodes("E", "param"):
                    ep = e.positional()
                    if len(ep) >= 2 and isinstance(ep[0], str) and isinstance(ep[1], str):
                        params[ep[0]] = ep[1]
                info.device_params[p[0]] = params
        for n in c.nodes(*KEYS["circuit"]):
            p = n.positional()
            if p and isinstance(p[0], str):
                ref = p[1] if len(p) > 1 and isinstance(p[1], str) else "?"
                info.subcircuits[p[0]] = f"{_name_of(n) or '$' + p[0]} ({ref})"
        out[info.name] = info
    return out


def _messages(node: _Node) -> str:
    for d in node.nodes(*KEYS["description"]):
        pos = d.positional()
        if pos and isinstance(pos[0], str):
            return pos[0]
    return ""


def read_lvsdb(path: str | os.PathLike) -> Lvsdb:
    """Parse the kit's .lvsdb; raise SignoffInputError if it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise SignoffInputError(f"{path}: LVS database missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as exc:
        raise SignoffInputError(f"{path}: not text ({exc})") from exc
    if not text.startswith("#%lvsdb-klayout"):
        raise SignoffInputError(f"{path}:1: not a KLayout LVS database (header line missing)")
    root = _parse_lvsdb_text(text, path)
    sections = {}
    for kind in ("layout", "reference", "xref"):
        found = root.nodes(*KEYS[kind])
        if len(found) != 1:
            raise SignoffInputError(f"{path}: expected one {kind} section, found {len(found)}")
        sections[kind] = found[0]
    xrefs: list[CircuitXref] = []
    for cx in sections["xref"].nodes(*KEYS["circuit"]):
        pos = cx.positional()
        if len(pos) < 2:
            raise SignoffInputError(f"{path}:{cx.line}: circuit pair without two names")
        a = pos[0] if isinstance(pos[0], str) else None
        b = pos[1] if isinstance(pos[1], str) else None
        st = STATUS.get(pos[2]) if len(pos) > 2 and isinstance(pos[2], str) else None
        log: list[tuple[str, str]] = []
        for lg in cx.nodes(*KEYS["log"]):
            for e in lg.nodes(*KEYS["entry"]):
                ep = e.positional()
                level = LEVEL.get(ep[0], "unknown") if ep and isinstance(ep[0], str) else "unknown"
                msg = _messages(e) or " ".join(x for x in ep[1:] if isinstance(x, str))
                log.append((level, msg))
        pairs: dict[str, list] = {"net": [], "pin": [], "device": [], "subcircuit": []}
        for z in cx.nodes(*KEYS["xref"]):
            for kind, key in (("net", "net"), ("pin", "pin"), ("device", "device"),
                              ("subcircuit", "circuit")):
                for e in z.nodes(*KEYS[key]):
                    ep = e.positional()
                    ea = ep[0] if ep and isinstance(ep[0], str) else None
                    eb = ep[1] if len(ep) > 1 and isinstance(ep[1], str) else None
                    es = STATUS.get(ep[2]) if len(ep) > 2 and isinstance(ep[2], str) else None
                    pairs[kind].append((ea, eb, es, _messages(e)))
        xrefs.append(CircuitXref(a, b, st, log, pairs))
    return Lvsdb(layout=_circuits(sections["layout"]), reference=_circuits(sections["reference"]),
                 xref=xrefs)


# --------------------------------------------------------------------------
# judging one finished run


@dataclass
class LvsVerdict:
    log_verdict: str | None  # "match", "mismatch" or None
    problems: list[str]
    counts: dict[str, dict[str, tuple[int, int]]]  # circuit -> kind -> (matched, total)
    log_errors: list[str]
    log_warnings: list[str]


def judge_lvs_outputs(log_path: str | os.PathLike, lvsdb_path: str | os.PathLike,
                      cell: str, top: str) -> LvsVerdict:
    """Verdict from the kit's log and .lvsdb of one run; `top` is the compared top cell."""
    log_path, lvsdb_path = Path(log_path), Path(lvsdb_path)
    problems: list[str] = []
    verdict: str | None = None
    if not log_path.is_file():
        problems.append(f"{log_path}: LVS log missing")
    else:
        log = log_path.read_text(errors="replace")
        has_match, has_mismatch = MATCH_LINE in log, MISMATCH_LINE in log
        if has_match and not has_mismatch:
            verdict = "match"
        elif has_mismatch and not has_match:
            verdict = "mismatch"
            problems.append(f"{log_path}: the kit says \"{MISMATCH_LINE}\"")
        elif has_match and has_mismatch:
            problems.append(f"{log_path}: both verdict lines present; undecided")
        else:
            problems.append(f"{log_path}: no verdict line (neither \"{MATCH_LINE}\" nor "
                            f"\"{MISMATCH_LINE}\")")
        if STRICT_LINE not in log:
            # Without it the wrapper's ports are paired by topology alone and a
            # port swap passes (measured with --ignore_top_ports_mismatch).
            problems.append(f"{log_path}: the comparison did not run in strict port mode")
        if not END_LINE_RE.search(log):
            problems.append(f"{log_path}: no closing run-time line: the log is cut short")
    counts: dict[str, dict[str, tuple[int, int]]] = {}
    log_errors: list[str] = []
    log_warnings: list[str] = []
    try:
        db = read_lvsdb(lvsdb_path)
    except SignoffInputError as exc:
        problems.append(str(exc))
        return LvsVerdict(verdict, problems, counts, log_errors, log_warnings)

    if not db.xref:
        problems.append(f"{lvsdb_path}: cross-reference holds no circuit pair")
    seen_pairs = set()
    for cx in db.xref:
        label = f"{cx.layout or '()'} / {cx.reference or '()'}"
        if cx.layout is None or cx.reference is None:
            problems.append(f"circuit {label}: no counterpart on one side")
        if cx.status != "match":
            problems.append(f"circuit {label}: status {cx.status or 'absent'}")
        if cx.layout and cx.reference:
            seen_pairs.add((cx.layout.upper(), cx.reference.upper()))
        for level, msg in cx.log:
            text = f"circuit {label}: {msg}"
            if level == "error":
                log_errors.append(text)
                problems.append(f"LVS error: {text}")
            elif level == "warning":
                log_warnings.append(text)
            elif level == "unknown":
                problems.append(f"unreadable log entry: {text}")
        lay = db.layout.get(cx.layout or "", CircuitInfo("", {}, {}, {}, {}))
        ref = db.reference.get(cx.reference or "", CircuitInfo("", {}, {}, {}, {}))
        c_counts: dict[str, tuple[int, int]] = {}
        for kind, pairs in cx.pairs.items():
            good = 0
            for a, b, st, msg in pairs:
                lay_map = {"net": lay.nets, "pin": lay.pins, "device": lay.devices,
                           "subcircuit": lay.subcircuits}[kind]
                ref_map = {"net": ref.nets, "pin": ref.pins, "device": ref.devices,
                           "subcircuit": ref.subcircuits}[kind]
                an = lay_map.get(a, f"${a}") if a is not None else "()"
                bn = ref_map.get(b, f"${b}") if b is not None else "()"
                if a is not None and b is not None and (
                        st == "match" or (st == "warning" and kind == "net")):
                    # A net paired "with warning" is an ambiguous match KLayout resolved;
                    # it is listed, not failed.
                    good += 1
                    if st == "warning":
                        log_warnings.append(f"circuit {label}: {kind} {an} ~ {bn} matched with a "
                                            f"warning {msg}".rstrip())
                    continue
                what = msg or ("no counterpart" if a is None or b is None else "")
                if kind == "device" and a is not None and b is not None:
                    # KLayout pairs a device whose parameters (or class) differ "with
                    # warning": that is a size error, so it fails.
                    pa = lay.device_params.get(a, {})
                    pb = ref.device_params.get(b, {})
                    # AS, AD, PS, PD are KLayout's secondary MOS parameters: not compared.
                    diff = [f"{k}={pa.get(k)} vs {pb.get(k)}" for k in sorted(set(pa) & set(pb))
                            if pa.get(k) != pb.get(k) and k not in ("AS", "AD", "PS", "PD")]
                    if diff:
                        what = " ".join(filter(None, [what, "parameters differ:", ", ".join(diff)]))
                problems.append(f"circuit {label}: {kind} layout {an} vs schematic {bn}: "
                                f"{st or 'status absent'} {what}".rstrip())
            c_counts[kind] = (good, len(pairs))
        counts[label] = c_counts
    for want in (cell, top):
        if (want.upper(), want.upper()) not in seen_pairs:
            problems.append(f"{lvsdb_path}: circuit {want} is not paired in the cross-reference")
    # black boxes: circuits without any device or subcircuit
    for side, circuits in (("schematic", db.reference), ("layout", db.layout)):
        for c in circuits.values():
            paired = any((side == "schematic" and (x.reference or "") == c.name) or
                         (side == "layout" and (x.layout or "") == c.name) for x in db.xref)
            if paired and not c.devices and not c.subcircuits:
                problems.append(f"{side} circuit {c.name} holds no device and no subcircuit "
                                "(black box)")
    return LvsVerdict(verdict, problems, counts, log_errors, log_warnings)


# --------------------------------------------------------------------------
# wrapper construction


_WRAP_GDS_SCRIPT = r'''
import json, sys
import klayout.db as db
gds, cell, wrap, out, pins_json = sys.argv[1:6]
pins = {p.upper(): p for p in json.loads(pins_json)}
ly = db.Layout()
ly.read(gds)
blk = ly.cell(cell)
if blk is None:
    print(json.dumps({"error": "cell %s not in %s" % (cell, gds)})); sys.exit(0)
if ly.cell(wrap) is not None:
    print(json.dumps({"error": "cell %s already exists in %s" % (wrap, gds)})); sys.exit(0)
w = ly.create_cell(wrap)
w.insert(db.CellInstArray(blk.cell_index(), db.Trans()))
found = {}
deeper = {}
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.datatype != LABEL_DATATYPE:
        continue
    # the block's own labels are its pins: they are copied to the wrapper
    for shape in blk.shapes(li).each(db.Shapes.STexts):
        t = shape.text
        key = t.string.upper()
        if key in pins:
            w.shapes(li).insert(t)
            found.setdefault(pins[key], []).append("%d/%d" % (info.layer, info.datatype))
    # a pin name deeper in the hierarchy is only reported
    it = blk.begin_shapes_rec(li)
    it.min_depth = 1
    it.shape_flags = db.Shapes.STexts
    while not it.at_end():
        key = it.shape().text.string.upper()
        if key in pins:
            deeper.setdefault(pins[key], set()).add(it.cell().name)
        it.next()
ly.write(out)
print(json.dumps({"labels": found, "deeper": {k: sorted(v) for k, v in deeper.items()}}))
'''.replace("LABEL_DATATYPE", str(LABEL_DATATYPE))


def check_pin_labels(gds: Path, cell: str, reference: Sequence[str], reference_source: str,
                     top_labels: dict[str, list[str]], deeper: dict[str, list[str]]) -> list[str]:
    """Every reference pin needs a text label in the block's own top cell.

    Measured on tests/cases/signoff with the VIN label left out: the kit fails the
    wrapper run ("No equivalent pin VIN from reference netlist found in netlist"),
    and this check names the pin on its own, without the kit's log. A label only
    inside a sub-cell is not a pin of the block: it is named, and fails.
    """
    problems = []
    for p in reference:
        if p in top_labels:
            continue
        where = (f"; the name is found only inside sub-cell(s) {', '.join(deeper[p])}"
                 if deeper.get(p) else "")
        problems.append(f"{gds}: pin {p} of {reference_source} has no text label on a "
                        f"*/{LABEL_DATATYPE} layer in the top cell {cell}{where}")
    return problems


def write_wrapper_netlist(netlist: Netlist, cell: str, pins: Sequence[str], out: Path) -> None:
    wrap = cell + WRAP_SUFFIX
    lines = [
        f"* LVS wrapper written by orvet.signoff.lvs: {cell} is checked as an instance, so its",
        f"* ports are matched by position against this pin order: {' '.join(pins)}",
        f".subckt {wrap} {' '.join(pins)}",
        f"X0 {' '.join(pins)} {cell}",
        ".ends",
        f"* ---- block netlist copied from {netlist.path} (without .end) ----",
        *netlist.body_lines,
    ]
    out.write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------
# the gate


@dataclass
class LvsResult:
    passed: bool
    cell: str
    gds: Path
    netlist: Path
    run_dir: Path
    report: Path
    wall_s: float = 0.0
    exit_code: int | None = None
    log_verdict: str | None = None
    reference_pins: list[str] = field(default_factory=list)
    reference_source: str = ""
    subckt_ports: list[str] = field(default_factory=list)
    port_order_problems: list[str] = field(default_factory=list)
    labels: dict[str, list[str]] = field(default_factory=dict)
    label_problems: list[str] = field(default_factory=list)  # reference pins without a label
    counts: dict[str, dict[str, tuple[int, int]]] = field(default_factory=dict)
    log_errors: list[str] = field(default_factory=list)
    log_warnings: list[str] = field(default_factory=list)
    lvs_problems: list[str] = field(default_factory=list)
    reasons: list[str] = field(default_factory=list)  # everything that made it fail


def run_lvs(gds: str | os.PathLike, cell: str, netlist: str | os.PathLike,
            run_dir: str | os.PathLike, *, symbol: str | os.PathLike | None = None,
            pins: Iterable[str] | None = None,
            timeout_s: float = DEFAULT_TIMEOUT_S) -> LvsResult:
    """LVS of `cell` in `gds` against the CDL `netlist`, checked as an instance.

    The reference pin order comes from the xschem `symbol` (.sym) or from
    `pins`; at least one is required, and when both are given they must agree.
    The run folder is emptied first. A text report is written to
    run_dir/lvs_report.txt. result.passed is True only when every check in the
    module docstring holds.
    """
    gds = Path(gds).resolve()
    netlist_path = Path(netlist).resolve()
    run_dir = Path(run_dir).resolve()
    fresh_run_dir(run_dir, "lvs_report.txt")
    result = LvsResult(passed=False, cell=cell, gds=gds, netlist=netlist_path, run_dir=run_dir,
                       report=run_dir / "lvs_report.txt")
    result.reasons.append("run did not finish")
    write_lvs_report(result)  # until the run ends, the folder reads as a FAIL
    result.reasons.clear()
    wrap = cell + WRAP_SUFFIX
    try:
        if not gds.is_file() or gds.stat().st_size == 0:
            raise SignoffInputError(f"{gds}: layout missing or empty")
        net = read_netlist(netlist_path)
        if cell.upper() not in net.subckts:
            raise SignoffInputError(f"{netlist_path}: no .subckt {cell}")
        result.subckt_ports = list(net.subckts[cell.upper()].ports)
        ref_pins, source = _reference_pins(symbol, pins)
        result.reference_pins, result.reference_source = ref_pins, source
        env, pdk_root, py = kit_environment()
    except SignoffInputError as exc:
        result.reasons.append(str(exc))
        write_lvs_report(result)
        return result

    # second, direct check of the port order
    result.port_order_problems = check_port_order(net, cell, ref_pins, source)
    result.reasons.extend(result.port_order_problems)

    # wrapper layout and schematic
    wrap_gds = run_dir / f"{wrap}.gds"
    script = run_dir / "make_wrapper.py"
    script.write_text(_WRAP_GDS_SCRIPT)
    wrun = run_kit_tool([py, str(script), str(gds), cell, wrap, str(wrap_gds), json.dumps(ref_pins)],
                        run_dir, env, run_dir / "make_wrapper.stdout", timeout_s=120)
    try:
        info = json.loads(wrun.stdout_path.read_text().strip().splitlines()[-1])
    except (IndexError, json.JSONDecodeError):
        info = {"error": f"wrapper script failed (exit {wrun.returncode}), see {wrun.stdout_path}"}
    if "error" in info:
        result.reasons.append(f"wrapper layout: {info['error']}")
        write_lvs_report(result)
        return result
    result.labels = info["labels"]
    result.label_problems = check_pin_labels(gds, cell, ref_pins, source, result.labels,
                                             info.get("deeper", {}))
    result.reasons.extend(result.label_problems)
    wrap_cdl = run_dir / f"{wrap}.cdl"
    write_wrapper_netlist(net, cell, ref_pins, wrap_cdl)

    kit_dir = run_dir / "kit"
    cmd = [py, str(pdk_root / KIT / LVS_REL / "run_lvs.py"), f"--layout={wrap_gds}",
           f"--netlist={wrap_cdl}", f"--topcell={wrap}", f"--run_dir={kit_dir}", "--run_mode=deep"]
    run = run_kit_tool(cmd, run_dir, env, run_dir / "run_lvs.stdout", timeout_s)
    result.wall_s = run.wall_s
    result.exit_code = run.returncode
    if run.timed_out:
        result.reasons.append(f"LVS timed out after {timeout_s:.0f} s (run ended, no verdict)")
    base = wrap_gds.name.split(".")[0]  # the kit names its outputs this way
    verdict = judge_lvs_outputs(kit_dir / f"{base}.log", kit_dir / f"{base}.lvsdb", cell, wrap)
    result.log_verdict = verdict.log_verdict
    result.counts = verdict.counts
    result.log_errors = verdict.log_errors
    result.log_warnings = verdict.log_warnings
    result.lvs_problems = verdict.problems
    result.reasons.extend(verdict.problems)
    result.passed = not result.reasons
    write_lvs_report(result)
    return result


def _reference_pins(symbol, pins) -> tuple[list[str], str]:
    sym_pins = read_symbol_pins(symbol) if symbol is not None else None
    given = list(pins) if pins is not None else None
    if sym_pins is None and given is None:
        raise SignoffInputError("run_lvs needs the block's symbol or its pin list: without a "
                                "reference order a port swap cannot be caught")
    if sym_pins is not None and given is not None and \
            [p.upper() for p in sym_pins] != [p.upper() for p in given]:
        raise SignoffInputError(f"{symbol}: symbol pin order {sym_pins} differs from the given "
                                f"pin list {given}")
    if sym_pins is not None:
        return sym_pins, f"symbol {symbol}"
    return given, "the given pin list"


def write_lvs_report(result: LvsResult) -> None:
    lines = [
        f"LVS sign-off: {'PASS' if result.passed else 'FAIL'}",
        f"cell: {result.cell}  (compared as an instance inside {result.cell}{WRAP_SUFFIX})",
        f"layout: {result.gds}",
        f"netlist: {result.netlist}",
        f"reference pin order ({result.reference_source or 'none'}): {' '.join(result.reference_pins)}",
        f".subckt port order: {' '.join(result.subckt_ports)}",
        "port order check (direct): "
        + ("ok" if result.reference_pins and not result.port_order_problems else
           "; ".join(result.port_order_problems) or "not run"),
        f"pin labels of the top cell, copied to the wrapper: {result.labels}",
        "pin label check: " + ("; ".join(result.label_problems) or
                               ("ok" if result.labels else "not run")),
        "deck: kit run_lvs.py, run_mode=deep, strict top-level port check on",
        f"wall time: {result.wall_s:.1f} s; kit exit code {result.exit_code} (not used for the verdict)",
        f"kit log verdict: {result.log_verdict}",
    ]
    for circuit, kinds in result.counts.items():
        lines.append(f"circuit {circuit}: " + ", ".join(
            f"{kind} {good}/{total} matched" for kind, (good, total) in kinds.items()))
    if result.log_warnings:
        lines.append("warnings:")
        lines.extend(f"  - {w}" for w in result.log_warnings)
    if result.reasons:
        lines.append("reasons for FAIL:")
        lines.extend(f"  - {r}" for r in result.reasons)
    result.report.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    """`python -m orvet.signoff.lvs GDS CELL NETLIST RUN_DIR (--symbol SYM | --pins A,B,..)`:
    exit 0 on PASS, 1 on FAIL."""
    import argparse

    ap = argparse.ArgumentParser(prog="python -m orvet.signoff.lvs", description=main.__doc__)
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("run_dir")
    ap.add_argument("--symbol", help="xschem .sym whose pin order is the reference")
    ap.add_argument("--pins", help="reference pin order, comma separated")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S, help="seconds")
    args = ap.parse_args(argv)
    pins = args.pins.split(",") if args.pins else None
    result = run_lvs(args.gds, args.cell, args.netlist, args.run_dir, symbol=args.symbol,
                     pins=pins, timeout_s=args.timeout)
    print(result.report.read_text(), end="")
    return 0 if result.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
