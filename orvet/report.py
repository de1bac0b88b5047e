"""Generated datasheet: markdown (jinja2) plus a VREF-vs-temperature plot.

``render_datasheet`` judges the results files with ``orvet.judge`` and writes
one markdown datasheet (by default under build/<block>/docs/; ``orvet report
--publish`` writes the block's committed copy) with, for every figure, the
path that ran (CACE or plain ngspice) and the run behind it (command and
commit), every limit of the CACE datasheet with Orvet's verdict and CACE's,
the specification rows with verdicts (for a block), the schematic-vs-extracted
shifts, the TC plot (PNG beside the markdown, when a row measures a curve over
temperature) and the unmet list.  The block's own prose on how its figures
are measured comes from the file its block.yaml names.  Any missing section of
a results file, or a temperature row without its curve, raises: a datasheet is
never written from partial input.
"""

from __future__ import annotations

import math
import os
from pathlib import Path

import jinja2

from . import judge as J
from .datasheet import unit_scale
from . import spec as S

TEMPLATES = Path(__file__).resolve().parent / "templates"
TEMPLATE = "datasheet.md.j2"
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


def _descriptions(results: list[J.Results]) -> list[dict]:
    import yaml
    try:
        raw = yaml.safe_load(Path(results[0].datasheet).read_text(encoding="utf-8"))
        params = raw.get("parameters") or {}
    except (OSError, yaml.YAMLError, AttributeError) as e:
        raise ReportError(f"{results[0].datasheet}: cannot read the datasheet: {e}") from e
    return [{"name": n, "text": str((p or {}).get("description") or (p or {}).get("display")
                                    or "no description")} for n, p in params.items()]


def render_datasheet(results: list[J.Results], out_md: Path, *,
                     built: J.Built | None = None, met: list[J.MetEntry] | None = None,
                     block=None) -> Path:
    """Judge ``results`` and write the datasheet markdown (and its TC plot when a row
    measures a curve over temperature)."""
    out_md = Path(out_md)
    # an earlier datasheet and plot must not outlive a rendering that fails
    out_md.unlink(missing_ok=True)
    out_md.with_name(out_md.stem.replace("_datasheet", "") + "_tc.png").unlink(missing_ok=True)
    if not results:
        raise ReportError("no results files: nothing to put in a datasheet")
    j = J.judge(results, built, met)
    png = None
    row = _curve_row(results)
    if row is not None:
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
        unmet=[str(u) for u in j.unmet], failures=j.failures,
        tc_range=row.temperature_range if row else None,
        tc_nominal=S.NOMINAL_TEMPERATURE_C, methods=methods,
        datasheet=_show_path(Path(results[0].datasheet)),
        descriptions=_descriptions(results) if not methods else [])
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(text, encoding="utf-8")
    return out_md


__all__ = ["ReportError", "render_datasheet", "tc_plot"]
