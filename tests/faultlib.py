"""Planting deliberate test bugs: copy repository files into a scratch folder and
apply one patch of tests/faults/ to the copy (never to the repository).

A fault patch is a git-style diff with repository-relative paths whose first
line is a comment saying it is a deliberate test bug (or, for a control copy
that must pass, a deliberate test edit).
"""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
FAULTS = REPO / "tests" / "faults"


def apply_fault(name: str, files: list[str], tmp_path: Path) -> Path:
    """Copy ``files`` (repo-relative) under tmp_path/copy, apply tests/faults/<name>
    there, and return the copy's root.  Fails if the patch does not apply."""
    root = tmp_path / "copy"
    for rel in files:
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / rel, root / rel)
    patch = FAULTS / name
    first = patch.read_text().splitlines()[0].lower()
    # a planted fault says "deliberate test bug"; a control copy that must pass says
    # "deliberate test edit" (it is no bug, and its header must not call it one)
    assert first.startswith(("# deliberate test bug", "# deliberate test edit")), \
        f"{patch}: first line must say 'deliberate test bug' (or 'deliberate test edit' for a control)"
    # GIT_CEILING_DIRECTORIES: apply to the copy, never to a repository above it
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path))
    run = subprocess.run(["git", "apply", "--unidiff-zero", str(patch)], cwd=root,
                         capture_output=True, text=True, env=env)
    assert run.returncode == 0, f"git apply {patch} failed: {run.stderr}"
    return root


def patched_folder(name: str, folder: str, dest: Path) -> Path:
    """Copy every file of the repo folder ``folder`` under ``dest``, apply
    tests/faults/<name> there, and return the patched copy of the folder."""
    if dest.exists():
        shutil.rmtree(dest)
    files = [str(p.relative_to(REPO)) for p in sorted((REPO / folder).rglob("*")) if p.is_file()]
    return apply_fault(name, files, dest) / folder
