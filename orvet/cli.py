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
import os
import sys
from collections.abc import Callable
from pathlib import Path

Subcommand = Callable[[list[str]], int]


class SubcommandError(Exception):
    """A subcommand that ended without an exit code."""


def lazy(module: str, function: str, help: str = "") -> Subcommand:
    """A subcommand that imports ``module`` and calls ``function(argv)``, which must
    return its exit code: returning nothing is an error, never a success."""

    def call(argv: list[str]) -> int:
        rc = getattr(importlib.import_module(module), function)(argv)
        if isinstance(rc, bool) or not isinstance(rc, int):
            raise SubcommandError(f"{module}.{function} returned {rc!r}, not an exit code")
        return rc

    call.__doc__ = help or f"{module}.{function}"
    return call


def _results_args(p: argparse.ArgumentParser) -> None:
    p.add_argument("--block", metavar="DIR", help="block folder (default: [tool.orvet] block "
                   "of pyproject.toml)")
    p.add_argument("--results", nargs="+", action="extend", metavar="FILE",
                   help="results JSON file(s), one per view (default: the block's results of "
                        "each view its built.yaml declares); results of a datasheet run "
                        "outside any block are judged on their own limits")
    p.add_argument("--built", metavar="YAML", help="built declaration (default: the block's)")
    p.add_argument("--met", metavar="YAML", help="met-row record (default: the block's)")


def _load(args: argparse.Namespace):
    """(results, built, met, block) or raise the loader's error.  ``built`` and ``met``
    are None for results of a datasheet run outside any block."""
    from . import judge as J
    from .block import block_of_results, load_block

    if args.results:
        results = J.load_all([Path(p) for p in args.results])
        block = None
        if args.block is not None:
            block = load_block(args.block)
        elif results[0].block is not None:
            block = block_of_results(results[0].file, results[0].block_dir)
        if block is None:
            if args.built or args.met:
                raise J.DeclarationError("--built/--met given for results of a datasheet "
                                         "run outside any block")
            return results, None, None, None
        if any(r.block not in (None, block.name) for r in results):
            raise J.ResultsError(f"{results[0].file}: results of block {results[0].block!r}, "
                                 f"judged against block {block.name!r} ({block.file})")
    else:
        block = load_block(args.block)
        built = J.load_built(args.built or block.built)
        # a view's results file: where built.yaml says (repo-relative), else the block's
        paths = [J.REPO / built.results[view] if view in built.results
                 else block.results_path(view) for view in built.views]
        if not paths:
            raise J.DeclarationError(f"{block.built}: no view is declared built: nothing to judge")
        results = J.load_all(paths)
    built = J.load_built(args.built or block.built)
    met = J.load_met(args.met or block.met)
    return results, built, met, block


def _load_errors() -> tuple:
    from . import judge as J
    from .block import BlockError
    from .spec import SpecParseError
    return (J.ResultsError, J.DeclarationError, BlockError, SpecParseError)


def _judged(args: argparse.Namespace, prog: str):
    """(judgement, block) of the results named by ``args``, or (None, None) after
    printing why the inputs could not be read."""
    from . import judge as J

    try:
        results, built, met, block = _load(args)
        return J.judge(results, built, met), block
    except _load_errors() as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return None, None


def cmd_judge(argv: list[str]) -> int:
    """Print the verdict table and the unmet list; exit 1 on a failure or bad input."""
    from . import judge as J

    p = argparse.ArgumentParser(prog="orvet judge", description=cmd_judge.__doc__)
    _results_args(p)
    p.add_argument("--record", action="store_true",
                   help="add rows met now to the met-row record (refused under CI)")
    args = p.parse_args(argv)
    j, block = _judged(args, "orvet judge")
    if j is None:
        return 1
    print(J.format_table(j))
    print()
    print(J.format_unmet(j))
    if block is not None and block.aims is not None:
        # the block's own design aims: printed apart from the unmet list, gating nothing
        from . import aims as A
        try:
            text = A.format_aims(A.judge_aims(A.block_aims(block), j), str(block.aims))
        except A.AimsError as e:
            print(f"orvet judge: {e}", file=sys.stderr)
            return 1
        print()
        print(text)
    rc = 0
    if j.failures:
        print(J.format_failures(j), file=sys.stderr)
        rc = 1
    if args.record:
        if block is None:
            print("orvet judge: --record needs a block (results of a datasheet run outside "
                  "any block have no met-row record)", file=sys.stderr)
            return 1
        try:
            entries = J.record(j, args.met or block.met)
        except J.DeclarationError as e:
            print(f"orvet judge: {e}", file=sys.stderr)
            return 1
        print(f"met-row record now holds {len(entries)} entries ({args.met or block.met})")
    return rc


def cmd_unmet(argv: list[str]) -> int:
    """Print only the unmet list; exit 1 on a judge failure or bad input."""
    from . import judge as J

    p = argparse.ArgumentParser(prog="orvet unmet", description=cmd_unmet.__doc__)
    _results_args(p)
    j, _ = _judged(p.parse_args(argv), "orvet unmet")
    if j is None:
        return 1
    print(J.format_unmet(j))
    if j.failures:
        print(J.format_failures(j), file=sys.stderr)
        return 1
    return 0


def cmd_report(argv: list[str]) -> int:
    """Render the markdown datasheet and its plots from results files."""
    from . import report as R

    p = argparse.ArgumentParser(prog="orvet report", description=cmd_report.__doc__)
    _results_args(p)
    p.add_argument("--out", metavar="MD", default=None,
                   help="datasheet to write (default: build/<block>/docs/<cell>_datasheet.md)")
    p.add_argument("--publish", action="store_true",
                   help="write the block's committed copy in its docs folder instead")
    args = p.parse_args(argv)
    try:
        results, built, met, block = _load(args)
        out = args.out
        if out is None:
            if block is None:
                raise R.ReportError("--out is needed for results of a datasheet run outside "
                                    "any block")
            out = block.committed_datasheet_md if args.publish else block.datasheet_md
            if out is None:
                raise R.ReportError(f"{block.file}: no docs folder to publish into")
        md = R.render_datasheet(results, Path(out), built=built, met=met, block=block)
    except _load_errors() + (R.ReportError,) as e:
        print(f"orvet report: {e}", file=sys.stderr)
        return 1
    print(f"wrote {md}")
    return 0


SUBCOMMANDS: dict[str, Subcommand] = {
    "judge": cmd_judge,
    "unmet": cmd_unmet,
    "report": cmd_report,
    "run": lazy("orvet.run", "main", "run a block's CACE datasheet (CACE, or plain ngspice) "
                "and write results"),
    "signoff": lazy("orvet.signoff.flow", "main", "layout, DRC, LVS and RC extraction of a "
                    "block's cell"),
    "rawsweep": lazy("orvet.rawsweep", "main", "independent raw sweep of a block's cell; "
                     "--compare a results file"),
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
    try:
        return f(rest)
    except SystemExit as e:   # argparse: its message is already printed
        return e.code if isinstance(e.code, int) else 1
    except KeyboardInterrupt:
        print(f"orvet {name}: interrupted", file=sys.stderr)
        return 1
    except Exception as e:  # one line, never a traceback; ORVET_DEBUG=1 shows it
        if os.environ.get("ORVET_DEBUG"):
            raise
        print(f"orvet {name}: {_one_line(e)}", file=sys.stderr)
        return 1


def _one_line(e: BaseException) -> str:
    msg = " ".join(str(e).split()) or type(e).__name__
    known = _known_errors()
    if isinstance(e, known):
        return msg
    return f"internal error ({type(e).__name__}: {msg}); run with ORVET_DEBUG=1 for the traceback"


def _known_errors() -> tuple:
    out = [SubcommandError]
    try:
        out += list(_load_errors())
        from .datasheet import DatasheetError
        from .provenance import ProvenanceError
        out += [DatasheetError, ProvenanceError]
    except Exception:  # a module that does not import: every error is then internal
        pass
    return tuple(out)


if __name__ == "__main__":
    sys.exit(main())
