"""Where a figure came from: the commit and the inputs of the run that made it.

Every results file records the SHA-256 of each file its run read (datasheet,
DUT schematic and symbol, benches, scripts, extracted netlist, layout script)
and the commit of the checkout.  Before a verdict or a datasheet is made from
it, ``changed_inputs`` hashes the files again: a results file whose inputs
changed since its run is stale and is refused, so no verdict of an earlier run
is printed as current.
"""

from __future__ import annotations

import hashlib
import subprocess
from pathlib import Path

NOT_GIT = "commit unknown (not a git checkout)"


class ProvenanceError(Exception):
    """The commit of a checkout cannot be read (git failed in a git checkout)."""


def sha256(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def record_inputs(paths: list[Path]) -> list[dict]:
    """[{"path": absolute path, "sha256": digest}] for each file, in order, once each."""
    out, seen = [], set()
    for p in paths:
        p = Path(p).resolve()
        if p in seen:
            continue
        seen.add(p)
        out.append({"path": str(p), "sha256": sha256(p)})
    return out


def changed_inputs(records: list[dict], base: Path | None = None) -> list[str]:
    """What changed among recorded inputs: one line per file missing or edited.
    A relative path is taken from ``base`` (the results file's folder)."""
    out = []
    for r in records:
        p = Path(r["path"])
        if not p.is_absolute() and base is not None:
            p = Path(base) / p
        if not p.is_file():
            out.append(f"{p} (input of the run) is gone")
        elif sha256(p) != r["sha256"]:
            out.append(f"{p} changed since the run")
    return out


def git_commit(folder: Path) -> str:
    """HEAD of the checkout holding ``folder`` (with ``-dirty`` when tracked files
    differ from it), or NOT_GIT when ``folder`` is in no git checkout."""
    folder = Path(folder)
    try:
        inside = subprocess.run(["git", "rev-parse", "--is-inside-work-tree"], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        return NOT_GIT + "; git is not installed"
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ProvenanceError(f"{folder}: cannot run git: {e}") from e
    if inside.returncode != 0 or inside.stdout.strip() != "true":
        return NOT_GIT
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=folder, capture_output=True,
                              text=True, timeout=60)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=folder, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ProvenanceError(f"{folder}: cannot read the git commit: {e}") from e
    if head.returncode != 0:
        # a checkout without a commit yet
        return NOT_GIT + "; no commit yet"
    if dirty.returncode != 0:
        raise ProvenanceError(f"{folder}: git status failed: {dirty.stderr.strip()}")
    return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


__all__ = ["NOT_GIT", "ProvenanceError", "changed_inputs", "git_commit", "record_inputs",
           "sha256"]
