"""DRC sign-off gate: the kit's full KLayout DRC deck, antenna rules included,
judged from its .lyrdb.

Runs `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py`
with `--run_mode=deep --no_density --antenna --mp=1`, in one run: the main
deck, the antenna deck (rule_decks/antenna.drc: Ant.a to Ant.i, off unless
--antenna is given), the extra "maximal" deck (no --disable_extra_rules), the
recommended rules and the offgrid/angle/forbidden/pin tables all run, one after
the other, and the kit script merges their databases into one. Density and fill
rules are left out because they fire on any unfilled block; they belong to a
finished tile.

The verdict never comes from the exit code (1 on any violation and also on a
crash). It comes from the merged results database `<gds>_<top>_full.lyrdb`:
every category's items are counted and the gate passes only with zero items,
a non-empty category list, every rule name of the maximal deck and of the
antenna deck present, and proof in the logs that each deck finished: the
completion lines the main and maximal decks write, and for the antenna deck
(which writes none) the line of its last rule in its own log plus the kit
runner's "Completed running Antenna checks." (written only after that deck's
KLayout process exited without error; --mp=1 keeps the runner on that path).
A missing, truncated or unparsable database, a crash or a time-out is a FAIL.
"""

from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
DRC_REL = Path("libs.tech/klayout/tech/drc")
DEFAULT_TIMEOUT_S = 900.0

# Completion lines the two decks write at their very end (kit deck source:
# ihp-sg13g2.drc and rule_decks/sg13g2_maximal.drc). Both must be present.
MAIN_DONE_RE = re.compile(r"KLayout DRC run for tables 'main' completed")
MAXIMAL_DONE_RE = re.compile(r"KLayout DRC run for maximum ruleSet completed")
# The antenna deck (rule_decks/antenna.drc) writes no completion line. Its end is
# proved by two lines: in its own log, the line of the last rule the deck runs
# (read from the deck, see antenna_deck_facts), and in the kit runner's output,
# the line run_drc.py logs after that deck's KLayout process returned 0 (a
# non-zero return raises there instead, and no merged database is written).
ANTENNA_DONE_RE = re.compile(r"Completed running Antenna checks\.")
RUNNER_LOG = "run_drc.stdout"  # the kit runner's own output (stdout and stderr)


class SignoffInputError(Exception):
    """Bad or missing input to a sign-off gate (names the file, and line when known)."""


@dataclass
class ToolRun:
    cmd: list[str]
    returncode: int | None
    wall_s: float
    timed_out: bool
    stdout_path: Path


@dataclass
class DrcResult:
    passed: bool
    gds: Path
    topcell: str
    run_dir: Path
    lyrdb: Path | None
    report: Path
    wall_s: float
    exit_code: int | None
    counts: dict[str, int] = field(default_factory=dict)  # rule -> items, rules with items only
    descriptions: dict[str, str] = field(default_factory=dict)
    n_categories: int = 0
    n_items: int = 0
    n_antenna_categories: int = 0  # Ant.* categories of the antenna deck found in the database
    reasons: list[str] = field(default_factory=list)  # why it failed; empty on a pass

    @property
    def violated_rules(self) -> list[str]:
        return sorted(self.counts)


# --------------------------------------------------------------------------
# running the kit's scripts


def kit_environment() -> tuple[dict[str, str], Path, str]:
    """Environment for the kit's scripts, PDK_ROOT and the Python that has klayout.

    Raises SignoffInputError when PDK_ROOT or PYTHON_EXE is unset or wrong.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / KIT).is_dir():
        raise SignoffInputError(f"PDK_ROOT must point at a folder holding {KIT} (got {pdk_root!r})")
    py = os.environ.get("PYTHON_EXE")
    if not py or not shutil.which(py):
        raise SignoffInputError(
            f"PYTHON_EXE must name a Python that imports klayout (got {py!r})"
        )
    env = dict(os.environ)
    env["PDK_ROOT"] = pdk_root
    # The machine default PDK names another kit; the kit scripts read PDK.
    env["PDK"] = KIT
    env.setdefault("KLAYOUT_PATH", str(Path(pdk_root) / KIT / "libs.tech/klayout"))
    return env, Path(pdk_root), py


def fresh_run_dir(run_dir: Path, marker: str) -> None:
    """Empty `run_dir` for a new run, so no old output can be read as new.

    Only a folder that is empty or holds `marker` (the report an earlier run of
    the same gate wrote) is removed; any other existing folder is refused.
    """
    if run_dir.exists():
        if any(run_dir.iterdir()) and not (run_dir / marker).is_file():
            raise SignoffInputError(
                f"{run_dir}: exists and holds no {marker}; refusing to empty it for a run")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)


def run_kit_tool(cmd: list[str], cwd: Path, env: dict[str, str], log_path: Path,
                 timeout_s: float) -> ToolRun:
    """Run one tool in its own process group; on time-out end that group only.

    Each run gets a temporary folder of its own: the kit's PCell library writes
    ``<module>_pre.py`` into the temporary folder and deletes it again, so two KLayout
    runs that start together in one temporary folder can remove each other's file."""
    t0 = time.monotonic()
    tmp = Path(log_path).resolve().parent / f".tmp-{Path(log_path).stem}"
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(env, TMPDIR=str(tmp))
    with open(log_path, "w") as out:
        proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                start_new_session=True)
        try:
            rc = proc.wait(timeout=timeout_s)
            timed_out = False
        except subprocess.TimeoutExpired:
            timed_out = True
            try:
                os.killpg(proc.pid, signal.SIGTERM)
                proc.wait(timeout=10)
            except (subprocess.TimeoutExpired, ProcessLookupError):
                try:
                    os.killpg(proc.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
                proc.wait()
            rc = None
    return ToolRun(cmd=cmd, returncode=rc, wall_s=time.monotonic() - t0, timed_out=timed_out,
                   stdout_path=log_path)


def build_layout(script: str | os.PathLike, gds: str | os.PathLike,
                 timeout_s: float = 300.0, **defines: str) -> Path:
    """Run a KLayout Python layout script (`klayout -zz -r SCRIPT -rd out=GDS`).

    SG13_dev PCells load through KLAYOUT_PATH (set from PDK_ROOT when unset).
    Raises SignoffInputError, naming the script and its log, when the script
    fails, times out or writes no GDS.
    """
    script, gds = Path(script).resolve(), Path(gds).resolve()
    if not script.is_file():
        raise SignoffInputError(f"{script}: layout script missing")
    env, _, _ = kit_environment()
    klayout = shutil.which("klayout", path=env.get("PATH"))
    if klayout is None:
        raise SignoffInputError("klayout is not on PATH")
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    cmd = [klayout, "-zz", "-r", str(script), "-rd", f"out={gds}"]
    for key, value in defines.items():
        cmd += ["-rd", f"{key}={value}"]
    log = gds.with_suffix(".layout.log")
    run = run_kit_tool(cmd, gds.parent, env, log, timeout_s)
    if run.timed_out:
        raise SignoffInputError(f"{script}: layout script timed out after {timeout_s:.0f} s ({log})")
    if run.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        raise SignoffInputError(
            f"{script}: layout script failed (exit {run.returncode}, GDS written: "
            f"{gds.is_file()}); see {log}")
    return gds


# --------------------------------------------------------------------------
# reading the results database


@dataclass
class Lyrdb:
    categories: dict[str, str]  # full name -> description
    counts: dict[str, int]  # full name -> number of items (all categories, zeros included)
    n_items: int
    top_cell: str | None


def _collect_categories(parent: ET.Element, prefix: str, out: dict[str, str]) -> None:
    for cat in parent.findall("category"):
        name = cat.findtext("name")
        if name is None or not name.strip():
            raise SignoffInputError("category without a name")
        full = f"{prefix}{name.strip()}"
        out[full] = (cat.findtext("description") or "").strip()
        sub = cat.find("categories")
        if sub is not None:
            _collect_categories(sub, full + ".", out)


def read_lyrdb(path: Path) -> Lyrdb:
    """Parse a KLayout report database; raise SignoffInputError if it is unusable."""
    path = Path(path)
    if not path.is_file():
        raise SignoffInputError(f"{path}: results database missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        line = exc.position[0] if exc.position else "?"
        raise SignoffInputError(f"{path}:{line}: results database is not valid XML ({exc})") from exc
    if root.tag != "report-database":
        raise SignoffInputError(f"{path}:1: root element is <{root.tag}>, not <report-database>")
    cats_el = root.find("categories")
    if cats_el is None:
        raise SignoffInputError(f"{path}: no <categories> list")
    categories: dict[str, str] = {}
    try:
        _collect_categories(cats_el, "", categories)
    except SignoffInputError as exc:
        raise SignoffInputError(f"{path}: {exc}") from exc
    if not categories:
        raise SignoffInputError(f"{path}: the category list is empty")
    items_el = root.find("items")
    if items_el is None:
        raise SignoffInputError(f"{path}: no <items> list")
    counts = {name: 0 for name in categories}
    n_items = 0
    for i, item in enumerate(items_el.findall("item")):
        ref = item.findtext("category")
        if ref is None:
            raise SignoffInputError(f"{path}: item {i} names no category")
        # Item categories are written quoted ('M1.b'), dotted for sub-categories.
        name = ".".join(part.strip().strip("'\"") for part in ref.strip().split("'.'"))
        name = name.strip("'\"")
        if name not in counts:
            raise SignoffInputError(f"{path}: item {i} names unknown category {ref!r}")
        counts[name] += 1
        n_items += 1
    return Lyrdb(categories=categories, counts=counts, n_items=n_items,
                 top_cell=root.findtext("top-cell"))


def maximal_rule_names(pdk_root: Path) -> set[str]:
    """Rule names the maximal deck writes (literal output("NAME", ...) calls)."""
    deck = pdk_root / KIT / DRC_REL / "rule_decks" / "sg13g2_maximal.drc"
    text = deck.read_text()
    return set(re.findall(r'\.output\("([^"]+)"', text))


_OUTPUT_NAME_RE = re.compile(r"""\.output\(\s*(['"])(.+?)\1""")
_TEMPLATE_RE = re.compile(r"#\{(\w+)\}")
_LAST_RULE_RE = re.compile(r"""logger\.info\(\s*['"](Executing rule [^'"]+)['"]\s*\)""")


def antenna_deck_facts(pdk_root: Path) -> tuple[set[str], str]:
    """Rule names the kit's antenna deck writes, and the log line of its last rule.

    The deck writes some names literally (output('Ant.a', ...)) and builds the
    cumulative ones from a layer table (output("Ant.b_#{met_name}", ...) over
    `met_name: 'Metal1'` ...); both forms are read here, each template expanded
    over the values its variable takes in the deck. Raises SignoffInputError,
    naming the deck, when it is missing or in a form this reader does not know.
    """
    deck = pdk_root / KIT / DRC_REL / "rule_decks" / "antenna.drc"
    try:
        text = deck.read_text()
    except OSError as exc:
        raise SignoffInputError(f"{deck}: antenna deck unreadable ({exc})") from exc
    names: set[str] = set()
    for m in _OUTPUT_NAME_RE.finditer(text):
        name = m.group(2)
        variables = _TEMPLATE_RE.findall(name)
        if not variables:
            names.add(name)
            continue
        if len(set(variables)) != 1:
            line = text.count("\n", 0, m.start()) + 1
            raise SignoffInputError(f"{deck}:{line}: rule name {name!r} has more than one variable")
        var = variables[0]
        values = re.findall(rf"\b{var}:\s*'([^']+)'", text)
        if not values:
            line = text.count("\n", 0, m.start()) + 1
            raise SignoffInputError(
                f"{deck}:{line}: rule name {name!r}: no values of {var} found in the deck")
        names.update(name.replace("#{" + var + "}", v) for v in values)
    if not names or not all(n.startswith("Ant.") for n in names):
        raise SignoffInputError(f"{deck}: no Ant.* rule names read ({sorted(names)[:5]})")
    last = _LAST_RULE_RE.findall(text)
    if not last:
        raise SignoffInputError(f"{deck}: no 'Executing rule ...' log line found")
    return names, last[-1]


# --------------------------------------------------------------------------
# the gate


def judge_drc_run(run_dir: Path, gds: Path, topcell: str, pdk_root: Path,
                  lyrdb_path: Path | None = None) -> tuple[Lyrdb | None, list[str]]:
    """Read a finished run folder; return the database and the reasons to fail."""
    reasons: list[str] = []
    stem = Path(gds).stem
    lyrdb_path = lyrdb_path or run_dir / f"{stem}_{topcell}_full.lyrdb"
    for deck, pattern in (("main", MAIN_DONE_RE), ("sg13g2_maximal", MAXIMAL_DONE_RE)):
        log = run_dir / f"{stem}_{topcell}_{deck}.log"
        if not log.is_file():
            reasons.append(f"{log}: deck log missing (the {deck} deck did not run)")
        elif not pattern.search(log.read_text(errors="replace")):
            reasons.append(f"{log}: no completion line, the {deck} deck did not finish")
    antenna_rules: set[str] = set()
    try:
        antenna_rules, last_rule_line = antenna_deck_facts(pdk_root)
    except SignoffInputError as exc:
        reasons.append(f"antenna rules cannot be checked: {exc}")
    else:
        log = run_dir / f"{stem}_{topcell}_antenna.log"
        if not log.is_file():
            reasons.append(f"{log}: deck log missing (the antenna deck did not run)")
        elif last_rule_line not in log.read_text(errors="replace"):
            reasons.append(f"{log}: no '{last_rule_line}' line, the antenna deck did not "
                           "reach its last rule")
        runner = run_dir / RUNNER_LOG
        if not runner.is_file():
            reasons.append(f"{runner}: kit runner output missing")
        elif not ANTENNA_DONE_RE.search(runner.read_text(errors="replace")):
            reasons.append(f"{runner}: no 'Completed running Antenna checks.' line, the antenna "
                           "deck did not finish")
    db: Lyrdb | None = None
    try:
        db = read_lyrdb(lyrdb_path)
    except SignoffInputError as exc:
        reasons.append(str(exc))
    if db is not None:
        if db.top_cell != topcell:
            reasons.append(f"{lyrdb_path}: top cell is {db.top_cell!r}, expected {topcell!r}")
        missing = sorted(maximal_rule_names(pdk_root) - set(db.categories))
        if missing:
            reasons.append(
                f"{lyrdb_path}: {len(missing)} rules of the maximal deck absent "
                f"(e.g. {', '.join(missing[:5])}): that deck's results were not merged"
            )
        missing = sorted(antenna_rules - set(db.categories))
        if missing:
            reasons.append(
                f"{lyrdb_path}: {len(missing)} rules of the antenna deck absent "
                f"(e.g. {', '.join(missing[:5])}): that deck's results were not merged"
            )
        for rule, n in sorted(db.counts.items()):
            if n:
                reasons.append(f"{rule}: {n} violation(s): {db.categories.get(rule, '')}")
    return db, reasons


def run_drc(gds: str | os.PathLike, topcell: str, run_dir: str | os.PathLike,
            timeout_s: float = DEFAULT_TIMEOUT_S) -> DrcResult:
    """Run the kit's full DRC deck on `topcell` of `gds` in `run_dir` and judge it.

    The run folder is emptied first so an old database can never be read.
    Returns a DrcResult; result.passed is True only with zero items in a
    complete database. A text report is written to run_dir/drc_report.txt.
    """
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    fresh_run_dir(run_dir, "drc_report.txt")
    report = run_dir / "drc_report.txt"
    result = DrcResult(passed=False, gds=gds, topcell=topcell, run_dir=run_dir, lyrdb=None,
                       report=report, wall_s=0.0, exit_code=None)
    result.reasons.append("run did not finish")
    write_drc_report(result)  # until the run ends, the folder reads as a FAIL
    result.reasons.clear()
    try:
        if not gds.is_file() or gds.stat().st_size == 0:
            raise SignoffInputError(f"{gds}: layout missing or empty")
        env, pdk_root, py = kit_environment()
    except SignoffInputError as exc:
        result.reasons.append(str(exc))
        write_drc_report(result)
        return result

    script = pdk_root / KIT / DRC_REL / "run_drc.py"
    cmd = [py, str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           "--run_mode=deep", "--no_density", "--antenna", "--mp=1"]
    run = run_kit_tool(cmd, run_dir, env, run_dir / RUNNER_LOG, timeout_s)
    result.wall_s = run.wall_s
    result.exit_code = run.returncode
    if run.timed_out:
        result.reasons.append(f"DRC timed out after {timeout_s:.0f} s (run ended, no verdict)")
    db, reasons = judge_drc_run(run_dir, gds, topcell, pdk_root)
    result.reasons.extend(reasons)
    if db is not None:
        result.lyrdb = run_dir / f"{gds.stem}_{topcell}_full.lyrdb"
        result.n_categories = len(db.categories)
        result.n_items = db.n_items
        result.counts = {k: v for k, v in db.counts.items() if v}
        result.descriptions = {k: db.categories[k] for k in result.counts}
        result.n_antenna_categories = sum(1 for k in db.categories if k.startswith("Ant."))
    result.passed = not result.reasons and db is not None
    write_drc_report(result)
    return result


def write_drc_report(result: DrcResult) -> None:
    lines = [
        f"DRC sign-off: {'PASS' if result.passed else 'FAIL'}",
        f"layout: {result.gds}",
        f"top cell: {result.topcell}",
        "deck: kit run_drc.py, full deck (main + antenna + maximal, recommended rules on), "
        "run_mode=deep",
        "not run: density and fill rules (--no_density; they belong to a finished, filled tile).",
        f"wall time: {result.wall_s:.1f} s; kit exit code {result.exit_code} (not used for the verdict)",
        f"results database: {result.lyrdb}",
        f"categories checked: {result.n_categories} ({result.n_antenna_categories} antenna); "
        f"items: {result.n_items}",
    ]
    if result.counts:
        lines.append("violations per rule:")
        for rule in sorted(result.counts):
            lines.append(f"  {rule}: {result.counts[rule]}  {result.descriptions.get(rule, '')}")
    if result.reasons:
        lines.append("reasons for FAIL:")
        lines.extend(f"  - {r}" for r in result.reasons)
    result.report.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    """`python -m orvet.signoff.drc GDS TOPCELL RUN_DIR`: exit 0 on PASS, 1 on FAIL."""
    import argparse

    ap = argparse.ArgumentParser(prog="python -m orvet.signoff.drc", description=main.__doc__)
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("run_dir")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S, help="seconds")
    args = ap.parse_args(argv)
    result = run_drc(args.gds, args.topcell, args.run_dir, timeout_s=args.timeout)
    print(result.report.read_text(), end="")
    return 0 if result.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
