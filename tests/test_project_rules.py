"""Rules of the project checked over its files: the kit names no block, documents are
cited by title and section, and a block folder is read with clear errors."""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from orvet.block import BlockError, default_block_folder, load_block

REPO = Path(__file__).resolve().parents[1]
BLOCK_NAMES = ("bgr", "gmc")   # the blocks of the specification


def kit_mentions(root: Path, names=BLOCK_NAMES) -> list[str]:
    """Lines of the kit (every file under ``root``) that name a block, its cell or a
    path of one."""
    out = []
    pat = re.compile(r"(" + "|".join(re.escape(n) for n in names) + r")", re.IGNORECASE)
    for p in sorted(root.rglob("*")):
        if not p.is_file() or "__pycache__" in p.parts:
            continue
        for no, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
            if pat.search(line):
                out.append(f"{p.relative_to(root.parent)}:{no}: {line.strip()}")
    return out


def test_the_kit_names_no_block():
    assert kit_mentions(REPO / "orvet") == []


def test_a_kit_line_naming_a_block_is_found(tmp_path):
    # the check itself: a copy of the kit with one comment naming the block fails
    kit = tmp_path / "orvet"
    kit.mkdir()
    (kit / "a.py").write_text("x = 1\n")
    (kit / "b.py").write_text("# tuned on blocks/bgr\ny = 2\n")
    assert kit_mentions(kit) == ["orvet/b.py:1: # tuned on blocks/bgr"]


# Documents are cited by title and section: never by file name, tracker number or
# issue number.  A path the code opens is no citation: those lines are listed here.
CITATION = re.compile(r"(recipes\.md|specification\.md|INDEX\.md|kok-tam[\w.-]*|"
                      r"\b[Ii]ssue #?\d+|#\d{3,}\b|IHP-Open-PDK#|\bthe brief\b)")
OPENED_PATHS = {
    ("orvet/spec.py", 'return repo.parent / "shared" / "specification.md"'),
    ("tests/test_spec.py", 'bad = tmp_path / "specification.md"'),
    ("tests/test_spec.py", '"specification.md"'),
}


def citation_problems(files: dict[str, str]) -> list[str]:
    out = []
    for name, text in files.items():
        for no, line in enumerate(text.splitlines(), 1):
            if CITATION.search(line) and (name, line.strip()) not in OPENED_PATHS:
                out.append(f"{name}:{no}: {line.strip()}")
    return out


def _tracked() -> dict[str, str]:
    names = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True,
                           check=True).stdout.splitlines()
    out = {}
    for n in names:
        p = REPO / n
        if p.is_file() and p.suffix not in (".png", ".gds", ".patch") \
                and n != "tests/test_project_rules.py":
            out[n] = p.read_text(errors="replace")
    return out


def test_documents_are_cited_by_title_and_section():
    assert citation_problems(_tracked()) == []


@pytest.mark.parametrize("line", [
    "# see recipes.md for the corner sections",
    "As the specification.md says",
    "the kit's open issue IHP-GmbH/IHP-Open-PDK#468",
    "fixed in issue 2",
    "see #746",
    "This goes past the brief's plan",
])
def test_a_citation_by_file_or_number_is_found(line):
    assert citation_problems({"x.md": f"text\n{line}\n"}) == [f"x.md:2: {line}"]


# -- block folders --------------------------------------------------------------------

def test_the_default_block_comes_from_pyproject():
    assert default_block_folder(REPO) == REPO / "blocks" / "bgr"
    b = load_block()
    assert b.cell == "bgr_core" and b.datasheet.name == "bgr_core.yaml"


def _block_copy(tmp_path, edit) -> Path:
    dest = tmp_path / "blk"
    src = REPO / "blocks" / "bgr"
    dest.mkdir()
    for p in src.iterdir():
        (dest / p.name).symlink_to(p)
    (dest / "block.yaml").unlink()
    (dest / "block.yaml").write_text(edit((src / "block.yaml").read_text()))
    return dest


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace("cell: bgr_core\n", ""), r"block\.yaml:\d+: 'cell' missing"),
    (lambda t: t.replace("datasheet: cace/bgr_core.yaml", "datasheet: cace/nothere.yaml"),
     r"block\.yaml:9: datasheet: file .*nothere\.yaml not found"),
    (lambda t: t + "colour: blue\n", r"block\.yaml:\d+: unknown key 'colour'"),
    (lambda t: t.replace("cell: bgr_core", "cell: [bgr_core"), r"block\.yaml:\d+.*YAML"),
    (lambda t: t.replace("cell: bgr_core", "cell: 12"), r"block\.yaml:\d+: 'cell' must be"),
])
def test_a_bad_block_declaration_names_file_and_line(tmp_path, edit, match):
    with pytest.raises(BlockError, match=match):
        load_block(_block_copy(tmp_path, edit))


def test_a_missing_block_folder_is_named(tmp_path, capsys):
    from orvet import cli
    rc = cli.main(["judge", "--block", str(tmp_path / "nowhere")])
    err = capsys.readouterr().err
    assert rc == 1 and "nowhere" in err and "Traceback" not in err
