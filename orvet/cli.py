"""The ``orvet`` command line.

Each subcommand is a function ``f(argv: list[str]) -> int`` (the exit code)
registered in ``SUBCOMMANDS``.  To add one, write such a function in its own
module and add a line here, e.g.::

    SUBCOMMANDS["run"] = lazy("orvet.run", "main", "run the benches")

``lazy`` imports the module only when the subcommand is called, so a broken
or slow module does not break the other subcommands.
"""

from __future__ import annotations

import argparse
import importlib
import sys
from collections.abc import Callable
from pathlib import Path

Subcommand = Callable[[list[str]], int]


def lazy(module: str, function: str, help: str = "") -> Subcommand:
    """A subcommand that imports ``module`` and calls ``function(argv)``."""

    def call(argv: list[str]) -> int:
        return int(getattr(importlib.import_module(module), function)(argv) or 0)

    call.__doc__ = help or f"{module}.{function}"
    return call


def _results_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("--results", nargs="+", action="extend", metavar="FILE",
                   help="results JSON file(s), one per view (default: the files "
                        "blocks/bgr/built.yaml names for its built views)")
    p.add_argument("--built", metavar="YAML", help="built declaration "
                   "(default blocks/bgr/built.yaml)")
    p.add_argument("--met", metavar="YAML", help="met-row record "
                   "(default blocks/bgr/met_rows.yaml)")


def _load(args: argparse.Namespace):
    """(results, built, met) or raise the loader's error."""
    from . import judge as J

    built = J.load_built(args.built)
    met = J.load_met(args.met)
    if args.results:
        paths = [Path(p) for p in args.results]
    else:
        paths = []
        for view in built.views:
            if view not in built.results:
                raise J.DeclarationError(f"{built.file}: view {view!r} is built but has "
                                         "no results path")
            paths.append(J.REPO / built.results[view])
    return J.load_all(paths), built, met


def _judged(args: argparse.Namespace, prog: str):
    """The judgement of the results named by ``args``, or None after printing why
    the inputs could not be read."""
    from . import judge as J

    try:
        results, built, met = _load(args)
        return J.judge(results, built, met)
    except (J.ResultsError, J.DeclarationError) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return None


def cmd_judge(argv: list[str]) -> int:
    """Print the verdict table and the unmet list; exit 1 on a regression or bad input."""
    from . import judge as J

    p = argparse.ArgumentParser(prog="orvet judge", description=cmd_judge.__doc__)
    _results_args(p)
    p.add_argument("--record", action="store_true",
                   help="add rows met now to the met-row record (refused under CI)")
    args = p.parse_args(argv)
    j = _judged(args, "orvet judge")
    if j is None:
        return 1
    print(J.format_table(j))
    print()
    print(J.format_unmet(j))
    rc = 0
    if j.failures:
        print(J.format_failures(j), file=sys.stderr)
        rc = 1
    if args.record:
        try:
            entries = J.record(j, args.met)
        except J.DeclarationError as e:
            print(f"orvet judge: {e}", file=sys.stderr)
            return 1
        print(f"met-row record now holds {len(entries)} entries "
              f"({args.met or J.MET_YAML})")
    return rc


def cmd_unmet(argv: list[str]) -> int:
    """Print only the unmet list; exit 1 on bad input."""
    from . import judge as J

    p = argparse.ArgumentParser(prog="orvet unmet", description=cmd_unmet.__doc__)
    _results_args(p)
    j = _judged(p.parse_args(argv), "orvet unmet")
    if j is None:
        return 1
    print(J.format_unmet(j))
    return 0


def cmd_report(argv: list[str]) -> int:
    """Render the markdown datasheet and its TC plot from results files."""
    from . import judge as J
    from . import report as R

    p = argparse.ArgumentParser(prog="orvet report", description=cmd_report.__doc__)
    _results_args(p)
    p.add_argument("--out", metavar="MD", default=str(R.DEFAULT_MD),
                   help="datasheet to write (default blocks/bgr/docs/bgr_core_datasheet.md)")
    args = p.parse_args(argv)
    try:
        results, built, met = _load(args)
        md = R.render_datasheet(results, Path(args.out), built=built, met=met)
    except (J.ResultsError, J.DeclarationError, R.ReportError) as e:
        print(f"orvet report: {e}", file=sys.stderr)
        return 1
    print(f"wrote {md}")
    return 0


SUBCOMMANDS: dict[str, Subcommand] = {
    "judge": cmd_judge,
    "unmet": cmd_unmet,
    "report": cmd_report,
    "run": lazy("orvet.run", "main", "run a CACE datasheet (CACE, or plain ngspice) and write results"),
    "signoff": lazy("orvet.signoff.flow", "main", "layout, DRC, LVS and RC extraction of bgr_core"),
    "rawsweep": lazy("orvet.rawsweep", "main", "independent raw sweep of bgr_core; --compare a results file"),
}


def _usage() -> str:
    lines = ["usage: orvet SUBCOMMAND [options]   (orvet SUBCOMMAND -h for its options)",
             "", "subcommands:"]
    for name, f in SUBCOMMANDS.items():
        doc = (f.__doc__ or "").strip().splitlines()
        lines.append(f"  {name:10s} {doc[0] if doc else ''}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(_usage())
        return 0 if argv else 2
    name, rest = argv[0], argv[1:]
    f = SUBCOMMANDS.get(name)
    if f is None:
        print(f"orvet: unknown subcommand {name!r}\n{_usage()}", file=sys.stderr)
        return 2
    return f(rest)


if __name__ == "__main__":
    sys.exit(main())
