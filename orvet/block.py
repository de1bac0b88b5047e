"""A block folder: the unit every ``orvet`` command works on.

A block folder lays a block out as analog IP repositories do (xschem/, cace/,
layout/, docs/) and declares, in ``block.yaml``, what the kit needs to know::

    name: <block>                  # the block's name
    cell: <cell>                   # the cell characterised and signed off
    schematic: xschem/<cell>.sch
    symbol: xschem/<cell>.sym
    layout: layout/<cell>.py       # KLayout script: klayout -zz -rd out=DIR -r SCRIPT writes DIR/<cell>.gds
    datasheet: cace/<cell>.yaml    # the CACE datasheet (cace_format 5.2)
    built: built.yaml              # what of the specification is built (orvet.judge)
    met: met_rows.yaml             # rows met once (orvet.judge)
    docs: docs                     # where the committed copy of the generated datasheet lives
    methods: docs/methods.md       # how this block's figures are measured (put into the datasheet)
    specification: ../../specification.yaml   # the specification data it is judged against
    build: ../../build             # where runs write their outputs
    rawsweep: {supply: VDD, output: VREF, ground: VSS, vdd: 1.2}   # the independent sweep
    aims: aims.yaml                # the block's own design aims (orvet.aims); gate nothing

Paths are relative to the block folder.  Nothing in the kit names a block: the
default block folder of a repository is ``[tool.orvet] block`` in its
pyproject.toml (looked for from the current folder upwards).
"""

from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from .datasheet import DatasheetError, read_yaml_with_lines


class BlockError(Exception):
    """A block folder that cannot be used; the message starts with file:line."""


REQUIRED = ("name", "cell", "schematic", "symbol", "datasheet", "built", "met", "build")
OPTIONAL = ("layout", "docs", "methods", "specification", "rawsweep", "description", "aims")


@dataclass
class Block:
    folder: Path
    file: Path
    name: str
    cell: str
    schematic: Path
    symbol: Path
    datasheet: Path
    built: Path
    met: Path
    build: Path
    layout: Path | None = None
    docs: Path | None = None
    methods: Path | None = None
    specification: Path | None = None
    rawsweep: dict[str, Any] = field(default_factory=dict)
    description: str = ""
    aims: Path | None = None         # the block's own design aims (orvet.aims), if any

    # ---- where each step writes (all under build/<name>/)
    @property
    def out(self) -> Path:
        return self.build / self.name

    def results_path(self, view: str) -> Path:
        return self.out / "results" / f"{self.cell}_{view}.json"

    @property
    def signoff_dir(self) -> Path:
        return self.out / "signoff"

    @property
    def rc_netlist(self) -> Path:
        return self.signoff_dir / "pex" / f"{self.cell}_rc_bench.spice"

    @property
    def datasheet_md(self) -> Path:
        """The datasheet ``make datasheet`` writes (under build/)."""
        return self.out / "docs" / f"{self.cell}_datasheet.md"

    @property
    def committed_datasheet_md(self) -> Path | None:
        return self.docs / f"{self.cell}_datasheet.md" if self.docs else None


def find_pyproject(start: Path | None = None) -> Path | None:
    d = (start or Path.cwd()).resolve()
    for p in (d, *d.parents):
        if (p / "pyproject.toml").is_file():
            return p / "pyproject.toml"
    return None


def default_block_folder(start: Path | None = None) -> Path:
    """``[tool.orvet] block`` of the nearest pyproject.toml; BlockError if none."""
    pp = find_pyproject(start)
    if pp is None:
        raise BlockError(f"{Path.cwd()}: no pyproject.toml here or above, so no default "
                         "block folder: give --block DIR")
    try:
        data = tomllib.loads(pp.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BlockError(f"{pp}:0: cannot read: {e}") from e
    block = ((data.get("tool") or {}).get("orvet") or {}).get("block")
    if not isinstance(block, str) or not block:
        raise BlockError(f"{pp}: no [tool.orvet] block = \"<folder>\": give --block DIR")
    return (pp.parent / block).resolve()


def load_block(folder: str | os.PathLike | None = None) -> Block:
    """Read ``<folder>/block.yaml`` (the default block folder when None).
    Raises BlockError naming the file and line of the first problem."""
    folder = Path(folder).resolve() if folder is not None else default_block_folder()
    f = folder / "block.yaml"
    if not folder.is_dir():
        raise BlockError(f"{folder}: not a block folder (no such folder)")
    try:
        raw = read_yaml_with_lines(f)
    except DatasheetError as e:
        msg = str(e).replace("cannot read the datasheet", "cannot read the block declaration")
        raise BlockError(msg) from None
    if not isinstance(raw, dict):
        raise BlockError(f"{f}:1: the block declaration is not a YAML mapping")

    def line(key: str) -> int:
        return getattr(raw, "lines", {}).get(key, getattr(raw, "line", 1))

    unknown = sorted(set(raw) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise BlockError(f"{f}:{line(unknown[0])}: unknown key {unknown[0]!r} "
                         f"(known: {', '.join(REQUIRED + OPTIONAL)})")
    for key in REQUIRED:
        if key not in raw:
            raise BlockError(f"{f}:{getattr(raw, 'line', 1)}: '{key}' missing")
    for key in set(REQUIRED + OPTIONAL) - {"rawsweep"}:
        if key in raw and (not isinstance(raw[key], str) or not raw[key].strip()):
            raise BlockError(f"{f}:{line(key)}: '{key}' must be a non-empty string")

    def path(key: str, must_exist: bool = True, is_dir: bool = False) -> Path | None:
        if key not in raw:
            return None
        p = (folder / raw[key]).resolve()
        if must_exist and not (p.is_dir() if is_dir else p.is_file()):
            kind = "folder" if is_dir else "file"
            raise BlockError(f"{f}:{line(key)}: {key}: {kind} {p} not found")
        return p

    rawsweep = raw.get("rawsweep") or {}
    if not isinstance(rawsweep, dict):
        raise BlockError(f"{f}:{line('rawsweep')}: rawsweep must be a mapping")
    return Block(
        folder=folder, file=f, name=raw["name"], cell=raw["cell"],
        schematic=path("schematic"), symbol=path("symbol"), datasheet=path("datasheet"),
        built=path("built"), met=path("met"), build=path("build", must_exist=False),
        layout=path("layout"), docs=path("docs", is_dir=True),
        methods=path("methods"), specification=path("specification"),
        rawsweep=dict(rawsweep), description=str(raw.get("description") or ""),
        aims=path("aims"))


def block_of_results(results_file: Path, block_dir: str | None) -> Block | None:
    """The block a results file names (``block_dir``, relative to the results file's
    repository or absolute), or None for a datasheet run outside any block."""
    if not block_dir:
        return None
    p = Path(block_dir)
    if not p.is_absolute():
        pp = find_pyproject(Path(results_file).resolve().parent)
        base = pp.parent if pp else Path.cwd()
        p = base / p
    return load_block(p)


__all__ = ["Block", "BlockError", "block_of_results", "default_block_folder", "find_pyproject",
           "load_block"]
