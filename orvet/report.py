"""Generated datasheet: markdown (jinja2) plus a VREF-vs-temperature plot.

``render_datasheet`` judges the results files with ``orvet.judge`` and writes
``blocks/bgr/docs/bgr_core_datasheet.md`` with, for every figure, the path
that ran (CACE or plain ngspice) and the run behind it (command and commit),
figures against limits with verdicts, the schematic-vs-extracted shifts, the
TC plot (PNG beside the markdown) and the unmet list.  Any missing section of
a results file, or no VREF-vs-temperature curve to plot, raises: a datasheet
is never written from partial input.
"""

from __future__ import annotations

import math
import os
from pathlib import Path

import jinja2

from . import judge as J
from . import spec as S

DEFAULT_MD = J.REPO / "blocks" / "bgr" / "docs" / "bgr_core_datasheet.md"
TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE = "bgr_core_datasheet.md.j2"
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
    for r in results:
        p = r.by_row().get("R2")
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
        raise ReportError("no VREF-vs-temperature curve (R2 vref_vs_temp) in "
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
    lo, hi = S.ROW_BY_ID["R2"].temperature_range
    ax.set_xlim(lo, hi)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title("bgr_core VREF against temperature")
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=3, frameon=False)
    fig.tight_layout()
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, format="png", metadata={"Software": None})
    plt.close(fig)
    return out_png


def _fmt(x: float | None) -> str:
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f"{x:.6g}"


def render_datasheet(results: list[J.Results], out_md: Path = DEFAULT_MD, *,
                     built: J.Built | None = None, met: list[J.MetEntry] | None = None
                     ) -> Path:
    """Judge ``results`` and write the datasheet markdown and its TC plot."""
    if not results:
        raise ReportError("no results files: nothing to put in a datasheet")
    j = J.judge(results, built, met)
    out_md = Path(out_md)
    png = out_md.with_name(out_md.stem.replace("_datasheet", "") + "_tc.png")
    tc_plot(results, png)

    runs = [{"view": r.view, "path": PATH_NAMES[r.path]
             + (f" ({r.raw['path_reason']})" if isinstance(r.raw.get("path_reason"), str)
                and r.raw["path_reason"].strip() else ""), "command": r.command,
             "commit": r.commit, "date": r.date, "file": _show_path(r.file)}
            for r in results]
    figures, stretch = [], []
    for v in j.verdicts:
        if v.results is None or not v.samples:
            run = "-"
        else:
            run = _run_label(v.results)
        entry = {"id": v.row.id, "title": v.row.title, "view": v.view,
                 "figure": v.figure_text(), "limit": v.row.limit_text,
                 "verdict": v.status, "worst_at": v.worst_at(), "run": run,
                 "reason": v.reason}
        (figures if v.row.binding else stretch).append(entry)
    shifts = [{"id": s.row.id, "side": s.side, "unit": s.row.unit,
               "schematic": _fmt(s.schematic), "extracted": _fmt(s.extracted),
               "shift": f"{s.shift:+.4g}", "per_condition": _fmt(s.max_abs_per_condition)}
              for s in j.shifts]
    views = sorted({r.view for r in results}, key=S.VIEWS.index)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True, autoescape=False)
    env.filters["cell"] = _cell
    text = env.get_template(TEMPLATE).render(
        block=results[0].block, runs=runs, figures=figures, stretch=stretch, shifts=shifts,
        views=views, png=png.name, unmet=[str(u) for u in j.unmet],
        failures=j.failures, tc_range=S.ROW_BY_ID["R2"].temperature_range,
        tc_nominal=S.NOMINAL_TEMPERATURE_C)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(text, encoding="utf-8")
    return out_md


__all__ = ["DEFAULT_MD", "ReportError", "render_datasheet", "tc_plot"]
