"""Figures from samples: box-method TC, line regulation, worst-case reductions.

Every function raises ``ValueError`` on an input it cannot reduce honestly
(empty, NaN, None, a range that is not covered): a figure that cannot be
computed is never returned as a number.
"""

from __future__ import annotations

import math
from collections.abc import Iterable, Sequence
from typing import Any

NOMINAL_TEMPERATURE_C = 27.0


def _finite(x: Any, what: str) -> float:
    if x is None or isinstance(x, bool):
        raise ValueError(f"{what}: {x!r} is not a number")
    try:
        v = float(x)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{what}: {x!r} is not a number") from e
    if not math.isfinite(v):
        raise ValueError(f"{what}: {v} is not finite")
    return v


def _pairs(items: Iterable[Any]) -> list[tuple[Any, float]]:
    """Accept plain values or (label, value) pairs; labels default to indices."""
    out = []
    for i, it in enumerate(items):
        if isinstance(it, tuple) and len(it) == 2:
            label, v = it
        else:
            label, v = i, it
        out.append((label, _finite(v, f"value {label!r}")))
    if not out:
        raise ValueError("no values to reduce")
    return out


def worst_max(items: Iterable[Any]) -> tuple[Any, float]:
    """The greatest value and its label: the worst case against an upper limit.

    ``items`` holds plain numbers (label = index) or ``(label, value)`` pairs.
    Ties keep the first.  Raises ValueError on empty input or any NaN/None.
    """
    pairs = _pairs(items)
    best = pairs[0]
    for p in pairs[1:]:
        if p[1] > best[1]:
            best = p
    return best


def worst_min(items: Iterable[Any]) -> tuple[Any, float]:
    """The least value and its label: the worst case against a lower limit."""
    pairs = _pairs(items)
    best = pairs[0]
    for p in pairs[1:]:
        if p[1] < best[1]:
            best = p
    return best


def value_at(xs: Sequence[float], ys: Sequence[float], x0: float) -> float:
    """y at x0: the sample itself when x0 is a sweep point, else linear
    interpolation between the two neighbours.  x0 outside the sweep raises."""
    pts = sorted((_finite(x, "x"), _finite(y, f"y at {x}")) for x, y in zip(xs, ys))
    if len(pts) != len(xs) or len(xs) != len(ys):
        raise ValueError("x and y differ in length")
    for x, y in pts:
        if x == x0:
            return y
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa < x0 < xb:
            return ya + (yb - ya) * (x0 - xa) / (xb - xa)
    raise ValueError(f"{x0} lies outside the sweep {pts[0][0]}..{pts[-1][0]}")


def box_tc(temps: Sequence[float], vref: Sequence[float], *,
           t_nom: float = NOMINAL_TEMPERATURE_C,
           t_range: tuple[float, float] | None = None) -> float:
    """Box-method temperature coefficient in ppm/C.

    As defined in *CMOS Voltage References*, Section 2.1.2 (Equation 2.3):

        TC = (V_REF(max) - V_REF(min)) / ((T_max - T_min) * V_REF(nom)) * 1e6

    where V_REF(max) and V_REF(min) are the extremes of VREF over the
    temperature range [T_min, T_max] at nominal supply, and V_REF(nom) is the
    output at the nominal operating condition.  The book takes room temperature
    as nominal (its Table 2.1); Orvet's nominal temperature is 27 C, the
    simulator's default, so V_REF(nom) is the value at 27 C (interpolated
    linearly between the two neighbouring sweep points when 27 C is not one).

    ``t_range``: the range the figure must cover; the sweep has to reach both
    ends (T_min and T_max are then the sweep's own ends), else ValueError.
    """
    if len(temps) != len(vref):
        raise ValueError(f"{len(temps)} temperatures but {len(vref)} VREF values")
    if len(temps) < 2:
        raise ValueError("a TC needs at least two temperatures")
    ts = [_finite(t, "temperature") for t in temps]
    vs = [_finite(v, f"VREF at {t} C") for t, v in zip(ts, vref)]
    if len(set(ts)) != len(ts):
        raise ValueError("a temperature appears twice in the sweep")
    t_min, t_max = min(ts), max(ts)
    if t_range is not None:
        lo, hi = t_range
        if t_min > lo or t_max < hi:
            raise ValueError(f"sweep {t_min}..{t_max} C does not cover {lo}..{hi} C")
    v_nom = value_at(ts, vs, t_nom)
    if v_nom <= 0:
        raise ValueError(f"VREF at {t_nom} C is {v_nom}, not positive")
    return (max(vs) - min(vs)) / ((t_max - t_min) * v_nom) * 1e6


def line_regulation(vdd: Sequence[float], vref: Sequence[float], *,
                    vdd_min: float, vdd_max: float) -> float:
    """Line regulation in mV/V over [vdd_min, vdd_max]: the largest |dVREF/dVDD| between
    neighbouring supply points of the sweep inside the range (1.08-1.2 and 1.2-1.32 V
    for the reference).

    *CMOS Voltage References*, Section 2.1.1 (Equation 2.2) defines line regulation as
    the change of VREF over a change of the input; taken step by step, a curve that
    rises and then falls is not averaged away.  The sweep must reach both ends of the
    range; points outside it are ignored.
    """
    if len(vdd) != len(vref):
        raise ValueError(f"{len(vdd)} VDD values but {len(vref)} VREF values")
    if not vdd_max > vdd_min:
        raise ValueError(f"empty VDD range {vdd_min}..{vdd_max}")
    eps = 1e-9 * max(abs(vdd_min), abs(vdd_max))
    pts = [(_finite(d, "VDD"), _finite(v, f"VREF at VDD {d}")) for d, v in zip(vdd, vref)]
    ds = [d for d, _ in pts]
    if not ds or min(ds) > vdd_min + eps or max(ds) < vdd_max - eps:
        raise ValueError(f"sweep does not cover VDD {vdd_min}..{vdd_max} V")
    inside = sorted((d, v) for d, v in pts if vdd_min - eps <= d <= vdd_max + eps)
    if len(inside) < 2:
        raise ValueError("fewer than two points inside the VDD range")
    if len({d for d, _ in inside}) != len(inside):
        raise ValueError("two points at one VDD")
    return max(abs(vb - va) / (db - da) for (da, va), (db, vb) in zip(inside, inside[1:])) * 1e3


def within(value: float, lo: float | None, hi: float | None) -> bool:
    """True when lo <= value <= hi (a None side is open). NaN raises."""
    v = _finite(value, "value")
    if lo is not None and v < lo:
        return False
    if hi is not None and v > hi:
        return False
    return True


__all__ = ["box_tc", "line_regulation", "value_at", "within", "worst_max", "worst_min",
           "NOMINAL_TEMPERATURE_C"]
