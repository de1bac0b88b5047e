"""The model library a bench loads by corner-set name.

A bench takes its models from one line, ``.lib <folder>/orvet_models.lib <section>``,
where the section is the bench's ``corners`` condition.  This module writes that
library at run time from the installed kit, one ``.lib <section>`` ... ``.endl``
block per name of ``SECTIONS``:

* a corner section (``mos_ss``, ``hbt_bcs``, ``res_wcs``, ...) is the kit's four
  corner libraries, that one at the named section and the other three typical
  (mos_tt, hbt_typ, res_typ, cap_typ), so that a bench names one corner set and
  the sample records all four (``CONDITIONS``);
* ``mc`` draws process and mismatch together.  The kit has no such section: its
  ``*_stat`` sections draw process (global ``gauss``) on the plain models, its
  ``*_mismatch`` sections draw mismatch (per-instance ``agauss``) at fixed process,
  and loading both defines every subcircuit twice; ngspice then keeps the first
  definition and drops the other with a warning, so one of the two draws is
  silently lost.  As the *Recipes* page ("ngspice with the kit models") builds
  it, ``mc`` holds the ``.param`` lines of the kit's mos_tt_stat, hbt_typ_stat,
  res_typ_stat and cap_typ_stat sections (the typical values the draws centre
  on), then the kit's process-draw files and its mismatch model files.

The ``.param`` lines are read from the kit every time the library is written,
never copied into the repository, and every path in the library is absolute, so
that the library can be loaded from any folder.  Before the library is kept, each
section is expanded through its ``.lib``/``.include`` lines: a model or
subcircuit defined twice, or a device of ``DEVICES`` defined nowhere, is a
``ModelLibraryError``, as is a missing kit file or section (named with file and
line).  A kit whose sections are no longer written as expected fails the same way
instead of giving an ``mc`` section that draws less than it says.
"""

from __future__ import annotations

import os
import re
from pathlib import Path

LIBRARY_NAME = "orvet_models.lib"

# The kit's corner library of each device family and its typical section.
KIT_FILES = {"mos": "cornerMOSlv.lib", "hbt": "cornerHBT.lib",
             "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
TYPICAL = {"mos": "mos_tt", "hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ"}
FAMILY_CORNERS = {
    "mos": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "hbt": ("hbt_bcs", "hbt_wcs"),
    "res": ("res_bcs", "res_wcs"),
    "cap": ("cap_bcs", "cap_wcs"),
}
SECTIONS = tuple(s for f in KIT_FILES for s in FAMILY_CORNERS[f]) + ("mc",)

# The condition key a sample records for each family (the corner of the MOS is "corner").
_KEY = {"mos": "corner", "hbt": "hbt", "res": "res", "cap": "cap"}
CONDITIONS: dict[str, dict[str, str]] = {
    s: {_KEY[g]: (s if g == fam else TYPICAL[g]) for g in KIT_FILES}
    for fam in KIT_FILES for s in FAMILY_CORNERS[fam]
}
CONDITIONS["mc"] = {"corner": "mc"}

# The mc section per family: the kit's process section (its .param lines are the
# draws' centres), the files it loads that draw process, the kit's mismatch
# section and the files it loads.  The process section must load exactly the
# process files plus the typical section's model files (which the mismatch files
# replace); checked against the kit on every write.
MC_PARTS = (
    ("mos", "mos_tt_stat", ("sg13g2_moslv_stat.lib",),
     "mos_tt_mismatch", ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib")),
    ("hbt", "hbt_typ_stat", ("sg13g2_hbt_stat.lib",),
     "hbt_typ_mismatch", ("sg13g2_hbt_mod_mismatch.lib",)),
    ("res", "res_typ_stat", ("resistors_stat.lib",),
     "res_typ_mismatch", ("resistors_mod_mismatch.lib",)),
    ("cap", "cap_typ_stat", ("capacitors_stat.lib",),
     "cap_typ_mismatch", ("capacitors_mod_mismatch.lib",)),
)

# The kit devices the blocks are drawn with: every section must define each once.
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "cap_cmim")


class ModelLibraryError(Exception):
    """The model library cannot be written, or would not be what it says."""


def conditions_of(section: str) -> dict[str, str]:
    """The conditions a sample run at ``section`` records (a fresh dict)."""
    if section not in CONDITIONS:
        raise ModelLibraryError(f"unknown corner set {section!r}: the model library has "
                                f"the sections {', '.join(SECTIONS)}")
    return dict(CONDITIONS[section])


def models_folder(pdk_root=None, pdk: str = "ihp-sg13g2") -> Path:
    """The kit's ngspice models folder; ModelLibraryError naming it when it is missing."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise ModelLibraryError("PDK_ROOT is not set (export PDK_ROOT to the folder holding "
                                f"{pdk})")
    folder = Path(root).resolve() / pdk / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise ModelLibraryError(f"kit {pdk!r}: ngspice models folder {folder} not found")
    # ngspice reads a .lib/.include path up to the first blank
    if re.search(r"\s", str(folder)):
        raise ModelLibraryError(f"{folder}: ngspice cannot load a model path holding blanks")
    return folder


# ---------------------------------------------------------------- reading the kit

_LIB = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
_ENDL = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
_DEF = re.compile(r"^\s*\.(subckt|model)\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
_LIBREF = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)", re.IGNORECASE)
_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)


def _read(path: Path, where: str | None = None) -> list[str]:
    if not path.is_file():
        raise ModelLibraryError(f"{where + ': ' if where else ''}kit file {path} not found")
    return path.read_text(errors="replace").splitlines()


def read_section(path: Path, section: str, where: str | None = None) -> list[tuple[int, str]]:
    """The lines (number, text) inside ``.lib <section>`` ... ``.endl`` of ``path``."""
    lines = _read(path, where)
    for no, text in enumerate(lines, 1):
        m = _LIB.match(text)
        if m and m.group(1).lower() == section.lower():
            body = []
            for no2, text2 in enumerate(lines[no:], no + 1):
                if _ENDL.match(text2):
                    return body
                body.append((no2, text2))
            raise ModelLibraryError(f"{path}:{no}: section {section} has no .endl")
    raise ModelLibraryError(f"{where + ': ' if where else ''}{path}: no section {section}")


def _includes(body) -> list[str]:
    """The files a section's .include lines name, in order."""
    return [m.group(1).strip("'\"") for m in (_INCLUDE.match(t) for _, t in body) if m]


def _head(path: Path, body) -> str:
    """file:line of a section's .lib line."""
    return f"{path}:{body[0][0] - 1}" if body else str(path)


def _params(body) -> list[str]:
    """The .param lines of a section, with their + continuations."""
    out, in_param = [], False
    for _, t in body:
        s = t.strip()
        if s.lower().startswith(".param"):
            out.append(s)
            in_param = True
        elif in_param and s.startswith("+"):
            out.append(s)
        else:
            in_param = False
    return out


def _mc_lines(folder: Path) -> list[str]:
    """The body of the mc section, read from the kit's sections (see MC_PARTS)."""
    params, files = [], []
    for fam, stat, stat_files, mism, mism_files in MC_PARTS:
        corner = folder / KIT_FILES[fam]
        stat_body = read_section(corner, stat)
        expected = list(stat_files) + _includes(read_section(corner, TYPICAL[fam]))
        got = _includes(stat_body)
        if sorted(got) != sorted(expected):
            raise ModelLibraryError(
                f"{_head(corner, stat_body)}: section {stat} loads {got}, expected {expected}: "
                "the kit's process section changed, the mc section would not draw what it says")
        mism_body = read_section(corner, mism)
        got = _includes(mism_body)
        if got != list(mism_files):
            raise ModelLibraryError(
                f"{_head(corner, mism_body)}: section {mism} loads {got}, expected "
                f"{list(mism_files)}: the kit's mismatch section changed")
        params += _params(stat_body)
        files += [folder / n for n in stat_files + mism_files]
    for f in files:
        if not f.is_file():
            raise ModelLibraryError(f"kit file {f} not found")
    # the .param lines come first: the process files draw around them
    return params + [f".include {f}" for f in files]


# ---------------------------------------------------------------- checking a section

def _expand(path: Path, section: str | None, where: str, depth: int = 0):
    """Every line a deck loading ``path`` (at ``section``) reads, as (where, text),
    following .lib and .include (relative to the including file, as ngspice does)."""
    if depth > 20:
        raise ModelLibraryError(f"{where}: .lib/.include nested more than 20 deep")
    body = (read_section(path, section, where) if section is not None
            else list(enumerate(_read(path, where), 1)))
    for no, text in body:
        here = f"{path}:{no}"
        m = _LIBREF.match(text)
        if m:
            yield from _expand(path.parent / m.group(1).strip("'\""), m.group(2), here, depth + 1)
            continue
        m = _INCLUDE.match(text)
        if m:
            yield from _expand(path.parent / m.group(1).strip("'\""), None, here, depth + 1)
            continue
        yield here, text


def section_definitions(library: Path, section: str) -> dict[str, list[str]]:
    """Top-level subcircuits and models a deck loading ``library`` at ``section``
    gets: {lower-case name: [file:line of each definition]}."""
    defs: dict[str, list[str]] = {}
    nest = 0
    for where, text in _expand(Path(library), section, str(library)):
        m = _DEF.match(text)
        if m:
            if nest == 0:
                defs.setdefault(m.group(2).lower(), []).append(where)
            if m.group(1).lower() == "subckt":
                nest += 1
        elif _ENDS.match(text):
            nest = max(0, nest - 1)
    return defs


def check_section(library: Path, section: str) -> None:
    """ModelLibraryError when ``section`` defines a model twice or lacks a device
    of DEVICES: ngspice would keep one definition silently, or stop at the first
    instance."""
    defs = section_definitions(library, section)
    twice = {n: w for n, w in defs.items() if len(w) > 1}
    if twice:
        n, w = sorted(twice.items())[0]
        raise ModelLibraryError(f"{library}: section {section} defines {n} {len(w)} times "
                                f"({', '.join(w)})" + (f" and {len(twice) - 1} more names twice"
                                                         if len(twice) > 1 else ""))
    missing = [d for d in DEVICES if d.lower() not in defs]
    if missing:
        raise ModelLibraryError(f"{library}: section {section} defines no {', '.join(missing)}")


# ---------------------------------------------------------------- writing

def write_model_library(folder, pdk_root=None, pdk: str = "ihp-sg13g2") -> Path:
    """Write ``folder/orvet_models.lib`` with one section per name of SECTIONS and
    return its path.  Raises ModelLibraryError (naming the kit file, and line where
    there is one) when a kit file or section is missing or a section would define a
    model twice or lack a device; no library is left behind then."""
    folder = Path(folder)
    lib = (folder / LIBRARY_NAME).resolve()
    # a library of an earlier run must not stand in for one this run could not write
    lib.unlink(missing_ok=True)
    kit = models_folder(pdk_root, pdk)
    for name in KIT_FILES.values():
        if not (kit / name).is_file():
            raise ModelLibraryError(f"kit file {kit / name} not found")
    out = [f"* Orvet model library: one section per corner set, from {kit}",
           "* written by orvet.models at run time; edits are lost on the next run", ""]
    for fam in KIT_FILES:
        for s in FAMILY_CORNERS[fam]:
            out.append(f".lib {s}")
            for g, name in KIT_FILES.items():
                sec = s if g == fam else TYPICAL[g]
                read_section(kit / name, sec)     # a missing section is named here, not by ngspice
                out.append(f".lib {kit / name} {sec}")
            out += [f".endl {s}", ""]
    out += [".lib mc", *_mc_lines(kit), ".endl mc", ""]

    folder.mkdir(parents=True, exist_ok=True)
    tmp = lib.with_name(LIBRARY_NAME + ".part")
    tmp.write_text("\n".join(out))
    try:
        for s in SECTIONS:
            check_section(tmp, s)
        tmp.replace(lib)
    except ModelLibraryError as e:
        raise ModelLibraryError(str(e).replace(str(tmp), str(lib))) from None
    finally:
        tmp.unlink(missing_ok=True)
    return lib
