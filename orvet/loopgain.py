"""Loop gain of a feedback loop inside a block: a bench copy of the cell with the loop
opened, and the margins of a loop-gain curve.

What: ``write_loop_copy`` writes ``<cell>_loop``, a copy of the cell's subcircuit in
which one net is cut in two.  Its ports are the cell's, then two more: the net itself
(the drive side: the original net, on which every instance not named as a load stays)
and ``<net>_load`` (a new node: the named load instances' connections to the net,
moved there).  ``margins`` gives unity-gain frequency, phase margin and gain margin of
a loop-gain curve.

Why: a loop cannot be opened inside a signed-off cell, because the source that opens it
is an ideal element and none may stay in the block's own cell.  The copy is made for
the bench, from the cell's netlist at run time, so the cell itself stays as drawn and
the copy follows every change of it.  Shorted outside (drive to load), the copy is the
cell again.

Method: the bench joins the two ports through a 0 V source that carries an AC voltage
injection and puts an AC current injection at the break (Middlebrook's double
injection), one injection at a time.  With Tv = -v(drive)/v(load) from the voltage run
and Ti = -i(drive side into the break)/i(break into the load side) from the current
run, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2): exact for any impedance on either
side of the break, so the break may sit at a high-impedance gate net (the mirror gate
of a bandgap core) where a single injection would be wrong.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np


class LoopCopyError(ValueError):
    """The loop copy cannot be made from this netlist; the message names file and line."""


# node count of element lines by first letter; X and Q lines take every token up to
# their model or subcircuit name (the last token before the first name=value)
_NODES = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4,
          "f": 2, "h": 2, "b": 2, "j": 3, "s": 4, "w": 2}
_TOKEN = re.compile(r"\S+")


def _node_spans(line: str) -> list[re.Match]:
    """The node tokens of one element line (as regex matches, to keep the spacing)."""
    toks = list(_TOKEN.finditer(line))
    if not toks:
        return []
    kind = toks[0].group(0)[0].lower()
    rest = toks[1:]
    if kind in ("x", "q"):
        stop = next((i for i, t in enumerate(rest)
                     if "=" in t.group(0) or t.group(0).lower() == "params:"), len(rest))
        return rest[:max(stop - 1, 0)]
    return rest[:_NODES.get(kind, 0)]


def _logical(lines: list[str]) -> list[tuple[int, list[int], str]]:
    """(first line number, physical line indices, joined text) per logical line."""
    out: list[tuple[int, list[int], str]] = []
    for i, raw in enumerate(lines):
        if raw.startswith("+") and out:
            no, idx, text = out[-1]
            out[-1] = (no, idx + [i], text + " " + raw[1:])
        else:
            out.append((i + 1, [i], raw))
    return out


def write_loop_copy(netlist_text: str, cell: str, net: str, loads, out_path,
                    where: str = "") -> Path:
    """Write ``.subckt <cell>_loop <cell's ports> <net> <net>_load`` to ``out_path``.

    In every instance named in ``loads`` each connection to ``net`` goes to the new
    node ``<net>_load``; every other line of the cell is copied verbatim.  Sub-cells
    are not copied: the bench includes the cell's own netlist beside the copy.
    ``where`` names the netlist in messages.  Raises LoopCopyError (a ValueError):
    cell not found, net not in the cell (or one of its ports), a load instance
    missing or not on the net, no load at all, every connection of the net named as
    a load (nothing left to drive it), or ``<net>_load`` already a net of the cell.
    """
    src = where or "netlist"
    lines = netlist_text.splitlines()
    logical = _logical(lines)
    cell_l, net_l = cell.lower(), net.lower()
    load_node = f"{net}_load"

    words = [t.lower().split() for _, _, t in logical]
    starts = [k for k, w in enumerate(words) if w[:2] == [".subckt", cell_l]]
    if not starts:
        raise LoopCopyError(f"{src}: no .subckt {cell}")
    if len(starts) > 1:
        raise LoopCopyError(f"{src}:{logical[starts[1]][0]}: a second .subckt {cell}")
    head = starts[0]
    head_no, _, head_text = logical[head]
    end = next((k for k in range(head + 1, len(logical)) if words[k][:1] == [".ends"]), None)
    if end is None:
        raise LoopCopyError(f"{src}:{head_no}: .subckt {cell} has no .ends")

    head_toks = head_text.split()
    stop = next((i for i, t in enumerate(head_toks[2:], 2)
                 if "=" in t or t.lower() == "params:"), len(head_toks))
    ports, params = head_toks[2:stop], head_toks[stop:]
    if net_l in (p.lower() for p in ports):
        raise LoopCopyError(f"{src}:{head_no}: {net} is a port of {cell}: open that loop in "
                            "the bench, no copy is needed")

    wanted = {name.lower(): name for name in loads}
    if not wanted:
        raise LoopCopyError(f"{src}:{head_no}: no load instance given: the load side of "
                            f"{net} would hold nothing")
    on_net: set[str] = set()      # instances (lower case) with a connection to the net
    found: dict[str, int] = {}    # load instance (lower case) -> logical line index
    all_nodes: set[str] = set()
    for k in range(head + 1, end):
        text = logical[k][2]
        toks = text.split()
        if not toks or toks[0].startswith(("*", ".", ";")):
            continue
        nodes = [m.group(0).lower() for m in _node_spans(text)]
        all_nodes.update(nodes)
        if net_l in nodes:
            on_net.add(toks[0].lower())
        if toks[0].lower() in wanted:
            found[toks[0].lower()] = k
    if load_node.lower() in all_nodes:
        raise LoopCopyError(f"{src}:{head_no}: {cell} already has a net {load_node}; "
                            "the load-side node needs a new name")
    if not on_net:
        raise LoopCopyError(f"{src}:{head_no}: no net {net} in .subckt {cell}")
    for low, name in wanted.items():
        if low not in found:
            raise LoopCopyError(f"{src}:{head_no}: load instance {name} is not in .subckt {cell}")
        if low not in on_net:
            no = logical[found[low]][0]
            raise LoopCopyError(f"{src}:{no}: load instance {name} is not connected to {net}")
    if on_net <= set(wanted):
        raise LoopCopyError(f"{src}:{head_no}: every connection of {net} is named as a load "
                            f"({', '.join(sorted(on_net))}): nothing would drive {net}")

    out = [f"* {cell}_loop: {cell} with {net} opened for a loop-gain bench (orvet.loopgain).",
           f"* Port {net}: the drive side (the original net); port {load_node}: the load side,",
           f"* the connections of {', '.join(wanted.values())} to {net}. Only a bench uses it.",
           " ".join([".subckt", f"{cell}_loop"] + ports + [net, load_node] + params)]
    for k in range(head + 1, end + 1):
        _, idx, text = logical[k]
        toks = text.split()
        if toks and toks[0].lower() in wanted:
            spans = [m for m in _node_spans(text) if m.group(0).lower() == net_l]
            for m in reversed(spans):
                text = text[:m.start()] + load_node + text[m.end():]
            out.append(text)
        else:
            out.extend(lines[i] for i in idx)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(out) + "\n")
    return out_path


def _crossing(x: np.ndarray, y: np.ndarray, level: float) -> int | None:
    """Index i of the first fall of y through level between points i and i+1."""
    hit = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    return int(hit[0]) if hit.size else None


def _at(lf: np.ndarray, y: np.ndarray, i: int, level: float,
        other: np.ndarray) -> tuple[float, float]:
    """Log frequency and ``other`` where y, linear between points i and i+1, is level."""
    w = (level - y[i]) / (y[i + 1] - y[i])
    return lf[i] + w * (lf[i + 1] - lf[i]), other[i] + w * (other[i + 1] - other[i])


def margins(freq, t_complex) -> tuple[float, float, float]:
    """(unity-gain frequency in Hz, phase margin in degrees, gain margin in dB) of a
    loop gain T (complex, positive at low frequency for negative feedback) sampled on
    rising frequencies.

    Gain crossover: the first fall of |T| through 0 dB; phase margin 180 degrees plus
    the phase of T there, the phase unwrapped from the first point.  Phase crossover:
    the first fall of that phase through -180 degrees; gain margin minus |T| in dB
    there.  Between samples both are linear in log frequency.  A crossover that is
    not in the curve gives nan for its figures.
    """
    f = np.asarray(freq, dtype=float)
    t = np.asarray(t_complex, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2:
        raise ValueError("freq and t_complex must be two curves of the same length, >= 2 points")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise ValueError("freq must be positive and rising")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise ValueError("t_complex has a zero or non-finite point")
    lf = np.log10(f)
    db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ugf = pm = gm = math.nan
    i = _crossing(lf, db, 0.0)
    if i is not None:
        lu, ph_u = _at(lf, db, i, 0.0, ph)
        ugf, pm = float(10 ** lu), float(180.0 + ph_u)
    j = _crossing(lf, ph, -180.0)
    if j is not None:
        _, db_180 = _at(lf, ph, j, -180.0, db)
        gm = float(-db_180)
    return ugf, pm, gm
