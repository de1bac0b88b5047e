"""Generated datasheet: markdown (jinja2) plus its plots.

``render_datasheet`` judges the results files with ``orvet.judge`` and writes
one markdown datasheet (by default under build/<block>/docs/; ``orvet report
--publish`` writes the block's committed copy) with, for every figure, the
path that ran (CACE or plain ngspice) and the run behind it (command and
commit), every limit of the CACE datasheet with Orvet's verdict and CACE's,
the specification rows with verdicts, worst conditions and failed samples (for
a block), the schematic-vs-extracted shifts, and the unmet list.  Plots (PNG
beside the markdown, each named in it with its run): VREF against temperature
(when a row measures a curve over temperature), PSRR against frequency from the
R5 samples' traces, the start-up waveform at the slowest R6 sample, and the
untrimmed VREF at 27 C over the Monte Carlo set with its S2 spread.  Then a table
of R6's runs from every start (its own and those whose end state counts for it)
and the loop-gain figures of the datasheet's loop-gain parameters (printed, gating
nothing), and the block's own design aims (orvet.aims) with their margins, gating
nothing either.  The block's own prose on how its figures are measured comes from the
file its block.yaml names.  Any missing section of a results file, a temperature
row without its curve, a trace file missing or unreadable, or a view that ran its
Monte Carlo parameters without Monte Carlo samples raises: a datasheet is never
written from partial input (a view whose run leaves the Monte Carlo parameters
out, as an extracted view may, is named instead).
"""

from __future__ import annotations

import math
import os
from pathlib import Path

import jinja2

from . import aims as A
from . import judge as J
from .datasheet import unit_scale
from .netlist import spice_number
from .run import OUTSIDE
from . import spec as S

TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE = "datasheet.md.j2"
PLOTS = ("tc", "psrr", "startup", "vref_hist")   # <cell>_<name>.png beside the markdown
PATH_NAMES = {"cace": "CACE", "ngspice": "plain ngspice (CACE fallback, K2)"}


class ReportError(RuntimeError):
    pass


def _show_path(p: Path) -> str:
    """Repo-relative when inside the repo, else the bare name: no machine paths."""
    try:
        return Path(os.path.relpath(Path(p).resolve(), J.REPO)).as_posix() \
            if Path(p).resolve().is_relative_to(J.REPO) else Path(p).name
    except ValueError:
        return Path(p).name


def _scrubber(results: list[J.Results]):
    """Text of the judge (reasons, unmet list) with the machine's paths made
    repo-relative, or the bare name outside the repository: a run records its
    datasheet and results files by absolute path."""
    pairs = []
    for r in results:
        for p in (r.file, Path(r.file).resolve()):
            pairs.append((str(p), _show_path(p)))
        if r.datasheet and Path(r.datasheet).is_absolute():
            pairs.append((r.datasheet, _show_path(Path(r.datasheet))))
    pairs.append((str(J.REPO) + os.sep, ""))
    pairs.sort(key=lambda kv: -len(kv[0]))

    def scrub(text: str) -> str:
        for a, b in pairs:
            text = text.replace(a, b)
        return text
    return scrub


def _cell(x: object) -> str:
    return str(x).replace("|", "\\|").replace("\n", " ")


def _run_label(r: J.Results) -> str:
    return f"{PATH_NAMES[r.path]}, `{r.command}` at {r.commit[:12]}"


def tc_plot(results: list[J.Results], out_png: Path) -> Path:
    """VREF against temperature, one line per corner and view (Agg backend)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = []
    row = _curve_row(results)
    for r in results:
        p = r.by_row().get(row.id) if row is not None else None
        if p is None:
            continue
        for s in p.samples:
            if s.curve:
                pts = [(t, v) for t, v in s.curve if t is not None and v is not None]
                if pts:
                    # label by what varies between curves (the MOS corner here); the
                    # full condition set is in the figures table
                    label = s.conditions.get("corner") or J.format_conditions(s.conditions)
                    curves.append((r.view, label, pts))
    if not curves:
        raise ReportError("no VREF-vs-temperature curve (vref_vs_temp) in "
                          + (", ".join(_show_path(r.file) for r in results) or "no results")
                          + ": the datasheet's TC plot cannot be drawn")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours: dict[str, str] = {}   # one colour per condition, line style per view
    for view, label, pts in curves:
        pts = sorted(pts)
        c = colours.setdefault(label, f"C{len(colours) % 10}")
        ax.plot([t for t, _ in pts], [v * 1e3 for _, v in pts],
                "-" if view == "schematic" else "--", color=c, lw=1.2,
                label=f"{label} ({view})")
    lo, hi = row.temperature_range
    ax.set_xlim(lo, hi)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title(f"{results[0].cell} VREF against temperature")
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=3, frameon=False)
    fig.tight_layout()
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, format="png", metadata={"Software": None})
    plt.close(fig)
    return out_png


def _fmt(x: float | None) -> str:
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f"{x:.6g}"


def _curve_row(results: list[J.Results]):
    """The specification row the results measure over a temperature range (the TC),
    or None when they measure none."""
    for r in results:
        for p in r.parameters.values():
            row = S.ROW_BY_ID.get(p.row)
            if row is not None and row.temperature_range is not None:
                return row
    return None


def _figure_rows(j: J.Judgement) -> list[dict]:
    out = []
    for v in j.figures:
        f = v.figure
        if f.not_run:
            out.append({"view": v.view, "parameter": f.parameter, "result": "-", "tool": f.tool,
                        "limits": "-", "reduced": "-", "status": f.not_run,
                        "cace": v.cace or "not run"})
            continue
        scale = unit_scale(f.unit)
        unit = f" {f.unit}" if f.unit else ""
        limits = "; ".join(e.entry + " " + ("any" if e.si is None else
                                            f"{e.value}{unit}") + ("" if e.fail else " (no fail)")
                           for e in f.limits) or "-"
        vals = "; ".join(f"{k} {x / scale:.6g}{unit}" for k, x in v.values.items()) or "-"
        out.append({"view": v.view, "parameter": f.parameter, "result": f.result, "tool": f.tool,
                    "limits": limits, "reduced": vals, "status": f"{v.status}",
                    "cace": v.cace or "not run (plain ngspice path)"})
    return out


def failed_count(v: J.RowVerdict) -> str:
    return f"{len(v.failed)} of {len(v.samples)}" if v.samples else "-"


def failed_names(failed: list[J.Sample], show: int = 3) -> str:
    """A row's failed samples: how many, and the first few named with their conditions
    and why each failed."""
    parts = [f"{J.format_conditions(s.conditions)} ({s.failure})" for s in failed[:show]]
    more = f"; and {len(failed) - show} more" if len(failed) > show else ""
    return (f"{len(failed)} failed sample{'s' if len(failed) != 1 else ''}: "
            + "; ".join(parts) + more)


def _descriptions(results: list[J.Results]) -> list[dict]:
    import yaml
    try:
        raw = yaml.safe_load(Path(results[0].datasheet).read_text(encoding="utf-8"))
        params = raw.get("parameters") or {}
    except (OSError, yaml.YAMLError, AttributeError) as e:
        raise ReportError(f"{results[0].datasheet}: cannot read the datasheet: {e}") from e
    return [{"name": n, "text": str((p or {}).get("description") or (p or {}).get("display")
                                    or "no description")} for n, p in params.items()]


# ---------------------------------------------------------------- the new figures' plots

SETTLE_WINDOW_S = 10e-6    # the start-up bench takes VREF's final value over its last 10 us
SETTLE_BAND = 0.01         # and settling into +-1 % of it
WORKING_STATE_TEXT = OUTSIDE   # how orvet.run names a run in another state
LOOP_RESULTS = ("pm", "gm", "ugf")


def _trace_file(r: J.Results, s: J.Sample, what: str) -> Path:
    t = s.extra.get("trace")
    if not t:
        raise ReportError(f"{r.file}: the {what} sample at {J.format_conditions(s.conditions)} "
                          f"names no trace file: the {what} plot cannot be drawn")
    p = Path(t)
    return p if p.is_absolute() else J.REPO / p


def read_trace(path: Path, columns: int) -> list[tuple[float, ...]]:
    """The rows of a trace file the bench wrote (wrdata with wr_singlescale: the scale,
    then one column per vector); raises ReportError naming the file and line."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise ReportError(f"{path}: cannot read the trace file: {e}") from e
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            xs = tuple(float(x) for x in line.split())
        except ValueError:
            raise ReportError(f"{path}:{n}: not numeric: {line.strip()[:80]!r}") from None
        if len(xs) != columns or not all(math.isfinite(x) for x in xs):
            raise ReportError(f"{path}:{n}: want {columns} finite numbers, got "
                              f"{line.strip()[:80]!r}")
        rows.append(xs)
    if len(rows) < 2:
        raise ReportError(f"{path}: {len(rows)} data lines: no curve to draw")
    return rows


def _judged(samples: list[J.Sample]) -> list[J.Sample]:
    """The samples held against a limit: neither failed nor undecided, with a value."""
    return [s for s in samples if not s.failure and not s.undecided and s.value is not None]


def least(samples: list[J.Sample]) -> J.Sample:
    return min(samples, key=lambda s: s.value)


def greatest(samples: list[J.Sample]) -> J.Sample:
    return max(samples, key=lambda s: s.value)


def _row_param(r: J.Results, row_id: str) -> J.Parameter | None:
    return r.by_row().get(row_id)


def _is_typical(c: dict) -> bool:
    """mos_tt at 27 C (the other kit libraries typical where recorded)."""
    return (c.get("corner") == "mos_tt" and c.get("hbt", "hbt_typ") == "hbt_typ"
            and c.get("res", "res_typ") == "res_typ" and c.get("cap", "cap_typ") == "cap_typ"
            and J._same(c.get("temperature"), S.NOMINAL_TEMPERATURE_C))


def _save(fig, out_png: Path) -> Path:
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, format="png", metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)
    return out_png


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def psrr_plot(results: list[J.Results], out_png: Path) -> list[dict] | None:
    """PSRR against frequency from the R5 samples' traces, per view: every judged
    sample thin and grey, the least PSRR and mos_tt 27 C drawn out, a marker at each
    one's reported figure and the datasheet's lower limit.  None when no results file
    measures R5."""
    views = [(r, _row_param(r, "R5")) for r in results if _row_param(r, "R5") is not None]
    if not views:
        return None
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    out, limit = [], None
    for r, p in views:
        judged = _judged(p.samples)
        if not judged:
            raise ReportError(f"{r.file}: parameters.{p.name}: no judged R5 sample: the PSRR "
                              f"plot cannot be drawn")
        if p.lo is None:
            raise ReportError(f"{r.file}: parameters.{p.name}.limits.lo is null: the PSRR plot "
                              f"has no limit line")
        limit = p.lo
        worst = least(judged)
        typical = [s for s in judged if _is_typical(s.conditions)]
        if not typical:
            raise ReportError(f"{r.file}: parameters.{p.name}: no judged R5 sample at mos_tt "
                              f"27 C: the PSRR plot cannot be drawn")
        style = "-" if r.view == "schematic" else "--"
        colour = {id(t): f"C{(i % 9) + (i % 9 >= 3)}" for i, t in enumerate(typical)}
        colour[id(worst)] = "C3"   # the least in red, whatever else it is
        for s in judged:
            rows = read_trace(_trace_file(r, s, "PSRR"), 2)
            curve = ([f for f, _ in rows], [d for _, d in rows])
            if s is worst:
                ax.semilogx(*curve, style, color="C3", lw=1.6,
                            label=f"least: {J.format_conditions(s.conditions)} ({r.view})")
            elif s in typical:
                ax.semilogx(*curve, style, color=colour[id(s)], lw=1.3,
                            label=f"{J.format_conditions(s.conditions)} ({r.view})")
            else:
                ax.semilogx(*curve, style, color="0.75", lw=0.5, zorder=0)
        for s in [worst] + [t for t in typical if t is not worst]:
            ax.plot([float(s.conditions.get("frequency", 100))], [s.value], "o",
                    color=colour[id(s)], ms=5)
        out.append({"view": r.view, "run": _run_label(r), "n": len(judged),
                    "limit": f"{p.lo:g} dB", "file": _trace_file(r, worst, "PSRR").name, "worst_trace": _trace_file(r, worst, "PSRR"),
                    "worst": f"{worst.value:.4g} dB at {J.format_conditions(worst.conditions)}",
                    "typical": "; ".join(f"{t.value:.4g} dB at {J.format_conditions(t.conditions)}"
                                         for t in typical)})
    ax.axhline(limit, color="k", lw=0.8, ls=":", label=f"limit {limit:g} dB")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.set_title(f"{results[0].cell} PSRR against frequency")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=1, frameon=False)
    fig.tight_layout()
    _save(fig, out_png)
    return out


def startup_plot(results: list[J.Results], out_png: Path) -> list[dict] | None:
    """VREF and VDD against time at the slowest start-up (the R6 sample with the
    greatest settling time) of each view, with the 1 % band of its final value and
    its settling time.  None when no results file measures R6."""
    views = [(r, _row_param(r, "R6")) for r in results if _row_param(r, "R6") is not None]
    if not views:
        return None
    plt = _pyplot()
    fig, axes = plt.subplots(len(views), 1, figsize=(6.4, 3.4 * len(views)), dpi=100,
                             squeeze=False)
    out = []
    for ax, (r, p) in zip(axes[:, 0], views):
        judged = _judged(p.samples)
        if not judged:
            raise ReportError(f"{r.file}: parameters.{p.name}: no judged R6 sample: the "
                              f"start-up plot cannot be drawn")
        slow = greatest(judged)
        path = _trace_file(r, slow, "start-up")
        rows = read_trace(path, 3)
        t = [x[0] for x in rows]
        end = [x for x in rows if x[0] >= t[-1] - SETTLE_WINDOW_S]
        if len(end) < 2:
            raise ReportError(f"{path}: fewer than two points in the last "
                              f"{SETTLE_WINDOW_S * 1e6:g} us: no final value")
        final = (sum((b[0] - a[0]) * (a[2] + b[2]) / 2 for a, b in zip(end, end[1:]))
                 / (end[-1][0] - end[0][0]))
        us = [x * 1e6 for x in t]
        ax.plot(us, [x[1] for x in rows], color="0.5", lw=1.0, label="VDD")
        ax.plot(us, [x[2] for x in rows], color="C0", lw=1.3, label="VREF")
        ax.axhspan(final * (1 - SETTLE_BAND), final * (1 + SETTLE_BAND), color="C2", alpha=0.3,
                   label=f"final VREF {final:.4f} V +-{SETTLE_BAND:.0%}")
        ax.axvline(slow.value, color="C3", lw=1.0, ls="--",
                   label=f"settled at {slow.value:.4g} us")
        ax.set_xlabel("time (us)")
        ax.set_ylabel("V")
        ax.set_title(f"slowest start-up ({r.view}): {J.format_conditions(slow.conditions)}",
                     fontsize=9)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="lower right")
        out.append({"view": r.view, "run": _run_label(r), "n": len(judged), "trace": path,
                    "file": path.name,
                    "value": f"{slow.value:.4g} us", "at": J.format_conditions(slow.conditions),
                    "final": f"{final:.4f} V"})
    fig.tight_layout()
    _save(fig, out_png)
    return out


def _datasheet_of(results: list[J.Results]):
    from .datasheet import DatasheetError, load_datasheet
    p = Path(results[0].datasheet)
    if not results[0].datasheet:
        raise ReportError(f"{results[0].file}: names no datasheet")
    try:
        return load_datasheet(p if p.is_absolute() else J.REPO / p)
    except (DatasheetError, OSError) as e:
        raise ReportError(f"{results[0].file}: its datasheet {p}: {e}") from e


def _row_entry(r: J.Results, row_id: str) -> tuple[str, dict] | None:
    for name, p in (r.raw.get("parameters") or {}).items():
        if p.get("row") == row_id:
            return name, p
    return None


def _is_mc(ds, pname: str) -> bool:
    return bool(ds.monte_carlo) and ds.monte_carlo in ds.parameters[pname].conditions


def _skipped(r: J.Results) -> dict:
    return ((r.raw.get("form") or {}).get("skipped")) or {}


def vref_histogram(results: list[J.Results], out_png: Path, ds) -> dict | None:
    """Untrimmed VREF at 27 C over the Monte Carlo set (the R1 samples of corner mc),
    with the S2 spread (mean, sigma, 3 sigma) of each view that ran one.  A view whose
    form skips the Monte Carlo parameters is left out and named; any other view without
    Monte Carlo samples raises.  None when no results file measures R1."""
    views, skipped = [], []
    for r in results:
        entry = _row_entry(r, "R1")
        if entry is None:
            continue
        name, raw = entry
        mc_run = [p for p in raw.get("parameters") or [] if p in ds.parameters and _is_mc(ds, p)]
        p = r.parameters[name]
        mc = [s for s in p.samples if s.conditions.get("corner") == S.MONTE_CARLO_CORNER
              and J._same(s.conditions.get("temperature"), S.NOMINAL_TEMPERATURE_C)]
        if not mc:
            declared = [q for res in ds.results.values() if res.row == "R1"
                        for q in res.parameters if q in ds.parameters and _is_mc(ds, q)]
            left_out = [q for q in declared if q in _skipped(r)]
            if mc_run or not left_out:
                raise ReportError(f"{r.file}: parameters.{name}: no Monte Carlo sample "
                                  f"(corner {S.MONTE_CARLO_CORNER}) at 27 C: the VREF "
                                  f"histogram cannot be drawn")
            skipped.append({"view": r.view, "params": ", ".join(left_out)})
            continue
        values = [s.value for s in mc if not s.failure and s.value is not None]
        if not values:
            raise ReportError(f"{r.file}: parameters.{name}: every Monte Carlo sample at 27 C "
                              f"failed: the VREF histogram cannot be drawn")
        spread = _row_param(r, "S2")
        got = [s for s in (spread.samples if spread else [])
               if J._same(s.conditions.get("temperature", S.NOMINAL_TEMPERATURE_C),
                          S.NOMINAL_TEMPERATURE_C)]
        if not got or not all(k in got[0].extra for k in ("mean", "sigma", "n")):
            raise ReportError(f"{r.file}: no S2 spread (mean, sigma, n) at 27 C beside the "
                              f"Monte Carlo VREF: the histogram cannot be drawn")
        views.append((r, values, len(mc) - len(values), got[0].extra))
    if not views and not skipped:
        return None
    info = {"views": [], "skipped": skipped}
    if not views:
        return info
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for i, (r, values, failed, sp) in enumerate(views):
        c = f"C{i}"
        mean, sigma, n = float(sp["mean"]), float(sp["sigma"]), int(sp["n"])
        ax.hist([v * 1e3 for v in values], bins=max(5, min(30, len(values))), color=c,
                alpha=0.6, label=f"{r.view}: n = {len(values)}")
        ax.axvline(mean * 1e3, color=c, lw=1.2)
        for k in (-3, 3):
            ax.axvline((mean + k * sigma) * 1e3, color=c, lw=0.8, ls="--")
        info["views"].append({
            "view": r.view, "run": _run_label(r), "n": len(values), "failed": failed,
            "mean": f"{mean * 1e3:.2f} mV", "sigma": f"{sigma * 1e3:.3g} mV",
            "three_sigma": f"{3 * sigma * 1e3:.3g} mV", "spread_n": n})
    ns = ", ".join(f"n = {len(v)}" + ("" if len(views) == 1 else f" ({r.view})")
                   for r, v, _, _ in views)
    ax.set_title(f"{results[0].cell} untrimmed VREF at 27 C, Monte Carlo ({ns})", fontsize=9)
    ax.set_xlabel("VREF (mV); solid: mean, dashed: mean +-3 sigma (S2)")
    ax.set_ylabel("samples")
    from matplotlib.ticker import MaxNLocator
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    _save(fig, out_png)
    return info


# ---------------------------------------------------------------- start-up from every start

START_KEYS = ("ramp", "vstart", "tstop")   # conditions that make a start, not a corner
def _spice_number(text) -> float | None:
    """A condition value as ngspice reads it ("10u", "1m", 1.2), or None."""
    try:
        return spice_number(str(text))
    except ValueError:
        return None


def _time_text(x: float) -> str:
    for unit, scale in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if x >= scale * 0.999:
            return f"{x / scale:g} {unit}"
    return f"{x:g} s"


def start_of(ds, pname: str) -> str:
    """Which start a start-up parameter's runs make, from its bench conditions: release
    from rest (the supply at its full value from t=0) or a supply ramp of a given time."""
    try:
        conds = ds.merged_conditions(pname)
    except OSError as e:
        raise ReportError(f"{ds.path}: parameter {pname}: cannot read its bench: {e}") from e

    def vals(name):
        return [_spice_number(v) for v in (conds[name].values() if name in conds else [])]
    held = [v for v in vals("vstart") if v]
    if held:
        return f"release from rest (VDD held at {', '.join(f'{v:g}' for v in held)} V)"
    ramp = vals("ramp")
    if ramp and None not in ramp:
        return ", ".join(_time_text(x) for x in ramp) + " ramp"
    return pname


def _first(failed: list[dict], show: int = 3) -> str:
    parts = [J.format_conditions({k: v for k, v in (f.get("conditions") or {}).items()
                                  if k not in START_KEYS}) for f in failed[:show]]
    more = f" and {len(failed) - show} more" if len(failed) > show else ""
    return "; ".join(parts) + more if parts else "-"


def startup_table(results: list[J.Results], ds) -> list[dict] | None:
    """Every start of R6 (the figure's own runs and the harder starts whose end state
    counts), corner runs and Monte Carlo runs apart, per view: runs, runs ending outside
    the working state, other failed runs, and for the Monte Carlo runs how many seeds
    ended outside it.  None when no results file measures R6."""
    declared = next((res for res in ds.results.values() if res.row == "R6"), None)
    rows, order = [], []
    for r in results:
        entry = _row_entry(r, "R6")
        if entry is None:
            continue
        name, raw = entry
        figure = [p for p in raw.get("parameters") or []]
        own = set(figure) | set(declared.parameters if declared else ())
        ran = figure + [p for p in raw.get("state_from") or []]
        every = ran + [p for p in ((declared.parameters + declared.state_from) if declared
                                   else ()) if p in ds.parameters and p not in ran]
        runs = r.raw.get("runs")
        if not isinstance(runs, dict):
            raise ReportError(f"{r.file}: no 'runs' section: the start-up table cannot be made")
        mc_form = (r.raw.get("form") or {}).get("monte_carlo") or {}
        for p in every:
            if p not in ds.parameters:
                raise ReportError(f"{r.file}: parameters.{name} names {p!r}, which "
                                  f"{ds.path} does not declare")
            start = start_of(ds, p)
            if start not in order:
                order.append(start)
            mc = _is_mc(ds, p)
            row = {"start": start + (" (the R6 figure)" if p in own else ""),
                   "key": (order.index(start), mc, S.VIEWS.index(r.view)),
                   "set": "Monte Carlo" if mc else "corners", "view": r.view,
                   "parameter": p}
            if p not in ran:
                row.update(runs="-", dead="-", other="-", seeds="-",
                           first=_skipped(r).get(p, "not run in this view"))
                rows.append(row)
                continue
            st = runs.get(p)
            if not (isinstance(st, dict) and isinstance(st.get("runs"), int)
                    and isinstance(st.get("failed"), list)
                    and all(isinstance(f, dict) for f in st["failed"])):
                raise ReportError(f"{r.file}: runs.{p} missing or not {{runs, failed}}: the "
                                  f"start-up table cannot be made")
            dead = [f for f in st["failed"]
                    if str(f.get("failure", "")).startswith(WORKING_STATE_TEXT)]
            other = [f for f in st["failed"] if f not in dead]
            seeds = "-"
            if mc:
                total = (mc_form.get(p) or {}).get("seeds") or len(
                    ds.merged_conditions(p)[ds.monte_carlo].values())
                hit = {str((f.get("conditions") or {}).get(ds.monte_carlo)) for f in dead}
                seeds = f"{len(hit)} of {total}"
            row.update(runs=st["runs"], dead=len(dead), other=len(other), seeds=seeds,
                       first=_first(dead + other))
            rows.append(row)
    if not rows:
        return None
    return sorted(rows, key=lambda x: x["key"])


# ---------------------------------------------------------------- loop gain (printed)

def _eng(x: float, unit: str) -> str:
    for p, scale in (("G", 1e9), ("M", 1e6), ("k", 1e3), ("", 1.0)):
        if abs(x) >= scale:
            return f"{x / scale:.4g} {p}{unit}"
    return f"{x:.4g} {unit}"


def loop_figures(results: list[J.Results], ds) -> list[dict] | None:
    """Least phase margin, least gain margin, lowest and highest unity-gain frequency
    over the loop-gain runs of each view (corners and Monte Carlo together), with the
    conditions that gave each; a run that failed (outside the working state) gives
    none.  Printed, gating nothing.  None when no view has a loop-gain parameter."""
    loop_params = [p for p, q in ds.parameters.items() if set(LOOP_RESULTS) <= set(q.spec)]
    out = []
    for r in results:
        figs = [f for f in r.figures if f.result in LOOP_RESULTS and not f.not_run]
        left_out = [p for p in loop_params if p in _skipped(r)]
        if not figs:
            if left_out:
                out.append({"view": r.view, "skipped": ", ".join(left_out), "lines": []})
            continue
        params = sorted({f.parameter for f in figs}, key=lambda p: [f.parameter for f in figs]
                        .index(p))
        runs = r.raw.get("runs") or {}
        failed = {J.canonical(f.get("conditions") or {}) for p in params
                  for f in (runs.get(p) or {}).get("failed") or []}
        by = {k: [s for f in figs if f.result == k for s in f.samples
                  if s.value is not None and J.canonical(s.conditions) not in failed]
              for k in LOOP_RESULTS}
        lines = []
        for what, key, pick, unit in (("least phase margin", "pm", least, "deg"),
                                      ("least gain margin", "gm", least, "dB"),
                                      ("lowest unity-gain frequency", "ugf", least, "Hz"),
                                      ("highest unity-gain frequency", "ugf", greatest, "Hz")):
            if not by[key]:
                lines.append({"what": what, "value": "-", "at": "no run gave a value"})
                continue
            s = pick(by[key])
            lines.append({"what": what, "value": _eng(s.value, unit) if unit == "Hz"
                          else f"{s.value:.4g} {unit}", "at": J.format_conditions(s.conditions)})
        total = sum(int((runs.get(p) or {}).get("runs") or 0) for p in params)
        n_failed = sum(len((runs.get(p) or {}).get("failed") or []) for p in params)
        out.append({"view": r.view, "skipped": "", "lines": lines, "params": ", ".join(params),
                    "runs": total, "failed": n_failed, "run": _run_label(r)})
    return out or None


def render_datasheet(results: list[J.Results], out_md: Path, *,
                     built: J.Built | None = None, met: list[J.MetEntry] | None = None,
                     block=None, aims: list | None = None) -> Path:
    """Judge ``results`` and write the datasheet markdown (and its TC plot when a row
    measures a curve over temperature).  ``aims`` (orvet.aims; default: those the
    ``block`` declares) are printed in a table of their own and gate nothing; an aims
    file that cannot be read stops the datasheet (orvet.aims.AimsError)."""
    out_md = Path(out_md)
    pngs = {k: out_md.with_name(out_md.stem.replace("_datasheet", "") + f"_{k}.png")
            for k in PLOTS}
    # an earlier datasheet and plot must not outlive a rendering that fails
    out_md.unlink(missing_ok=True)
    for p in pngs.values():
        p.unlink(missing_ok=True)
    try:
        return _render(results, out_md, pngs, built, met, block, aims)
    except BaseException:
        for p in pngs.values():
            p.unlink(missing_ok=True)
        raise


def _render(results, out_md: Path, pngs: dict[str, Path], built, met, block, aims) -> Path:
    if not results:
        raise ReportError("no results files: nothing to put in a datasheet")
    if aims is None:
        aims = A.block_aims(block)   # read first: a bad aims file stops the datasheet
    j = J.judge(results, built, met)
    png = None
    row = _curve_row(results)
    if row is not None:
        png = pngs["tc"]
        tc_plot(results, png)
    new_rows = any(_row_param(r, x) for r in results for x in ("R1", "R5", "R6"))
    ds = _datasheet_of(results) if new_rows or any(
        f.result in LOOP_RESULTS for r in results for f in r.figures) else None
    psrr = psrr_plot(results, pngs["psrr"])
    startup = startup_plot(results, pngs["startup"])
    hist = vref_histogram(results, pngs["vref_hist"], ds) if ds is not None else None
    starts = startup_table(results, ds) if ds is not None else None
    loop = loop_figures(results, ds) if ds is not None else None

    runs = [{"view": r.view, "path": PATH_NAMES[r.path]
             + (f" ({r.raw['path_reason']})" if isinstance(r.raw.get("path_reason"), str)
                and r.raw["path_reason"].strip() else ""), "command": r.command,
             "commit": r.commit, "date": r.date, "file": _show_path(r.file)}
            for r in results]
    scrub = _scrubber(results)
    figures, stretch = [], []
    for v in j.verdicts:
        if v.results is None or not v.samples:
            run = "-"
        else:
            run = _run_label(v.results)
        entry = {"id": v.row.id, "title": v.row.title, "view": v.view,
                 "figure": v.figure_text(), "limit": v.row.limit_text,
                 "verdict": v.status, "worst_at": v.worst_at(), "run": run,
                 "reason": scrub(v.reason), "failed": failed_count(v),
                 # a missed row's reason names its failed samples already
                 "failed_names": failed_names(v.failed)
                 if v.failed and "failed sample" not in v.reason else ""}
        (figures if v.row.binding else stretch).append(entry)
    shifts = [{"id": s.row.id, "side": s.side, "unit": s.row.unit,
               "schematic": _fmt(s.schematic), "extracted": _fmt(s.extracted),
               "shift": f"{s.shift:+.4g}", "per_condition": _fmt(s.max_abs_per_condition)}
              for s in j.shifts]
    views = sorted({r.view for r in results}, key=S.VIEWS.index)
    # the block's own design aims, judged after the judge and apart from it: gate nothing
    aim_rows = A.table_rows(A.judge_aims(aims, j), scrub) if aims else []
    aims_file = _show_path(aims[0].file) if aims else ""
    methods = ""
    if block is not None and block.methods is not None:
        try:
            methods = block.methods.read_text(encoding="utf-8").strip()
        except OSError as e:
            raise ReportError(f"{block.methods}: cannot read the block's methods: {e}") from e
        if not methods:
            raise ReportError(f"{block.methods}: the block's methods file is empty")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True, autoescape=False)
    env.filters["cell"] = _cell
    title = results[0].cell if block is None else f"{block.name}: {results[0].cell}"
    text = env.get_template(TEMPLATE).render(
        title=title, runs=runs, figures=_figure_rows(j), rows=figures, stretch=stretch,
        shifts=shifts, views=views, png=png.name if png else None,
        psrr=psrr, psrr_png=pngs["psrr"].name, startup=startup,
        startup_png=pngs["startup"].name, hist=hist, hist_png=pngs["vref_hist"].name,
        starts=starts, loop=loop, aims=aim_rows, aims_file=aims_file,
        unmet=[scrub(str(u)) for u in j.unmet], failures=[scrub(f) for f in j.failures],
        tc_range=row.temperature_range if row else None,
        tc_nominal=S.NOMINAL_TEMPERATURE_C, methods=methods,
        datasheet=_show_path(Path(results[0].datasheet)),
        descriptions=_descriptions(results) if not methods else [])
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(text, encoding="utf-8")
    return out_md


__all__ = ["ReportError", "render_datasheet", "tc_plot"]
