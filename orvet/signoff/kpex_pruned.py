"""Run KLayout-PEX's `kpex` with its 2.5D capacitance distribution pruned and computed once.

This file runs under the KLayout-PEX venv's Python (3.12), not the kit's: it imports only the
standard library, numpy and klayout_pex. orvet.signoff.pex calls it in place of `kpex`:

    .venv-kpex/bin/python orvet/signoff/kpex_pruned.py extract --pdk ihp-sg13g2 ...

What it replaces, and why. KLayout-PEX 0.6.12 spreads each capacitance of a net that has a
resistor network over the network's nodes (klayout_pex/rcx25/capacitance_distributor.py):
an area goes to the node nearest to each of its parts, found by clipping the area to the
Voronoi cell of each candidate node (Area.clipped_to_cell). That clips the area against the
bisector of every other candidate node, so one area costs n^2 clips for n candidates; on a
core with 32 + 32 npn13G2 PCells one VSS Metal2 area has up to 2523 candidate nodes, and the
whole summary is computed three times (the CSV, the netlist expansion and the netlist check
each call CellExtractionResults.summarize). The extraction then takes about an hour.

1. clipped_to_cell (pruned): the other nodes are taken in order of their distance from the
   cell's node, and clipping stops at the first node farther than twice the current cell's
   radius (the largest distance from the node to a vertex of the clipped area). The bisector
   of a node at distance d lies d/2 from the cell's node, so it cannot cut a cell of radius
   below d/2, nor can any farther node's: every clip left out would leave the area as it was
   (Sutherland-Hodgman keeps a contour that lies wholly inside, vertex for vertex). The cell
   is the same; only the order of the clips that do cut differs, which changes a vertex at
   the last bits of a float at most. tests/test_kpex_pruned.py holds the CSV and the SPICE
   netlist byte-identical to unpatched kpex on our own layouts.
2. summarize (once): CellExtractionResults.summarize keeps its first result and returns a
   deep copy of it to each later caller (the capacitances and networks it reads do not
   change between the three calls).

The patch is applied to the one kpex version it was compared on (PATCHED_FOR) and to the
exact source of the two modules it changes (SOURCE_SHA256). Any other version or source
stops the run with exit status 3 naming what differs, until the comparison is re-run and the
constants are updated. On success it prints PATCH_MARK before kpex's own output, so the
sign-off can record that the patch ran.
"""
from __future__ import annotations

import copy
import hashlib
import math
import sys
from pathlib import Path

PATCHED_FOR = "0.6.12"
SOURCE_SHA256 = {
    "rcx25/capacitance_distributor.py": "ec6e3e5c798dd632bd0fb161666534f2b2efbc60c33f57268d0a4e41d4d0cc82",
    "rcx25/extraction_results.py": "cd2683116530b351781fbafdc9cfdaed86dbcb5d808d6139209ab8f0bce63ac8",
}
PATCH_MARK = "orvet kpex_pruned: capacitance distribution pruned by distance and summarized once"
# Printed after kpex's own output: how many Voronoi cells were clipped, the largest candidate
# set, and the clips done against the clips kpex 0.6.12 would have done for the same cells.
STATS_PREFIX = "orvet kpex_pruned: stats"
EXIT_NOT_PATCHABLE = 3
STATS = {"cells": 0, "max_candidates": 0, "clips": 0, "clips_unpruned": 0}

# A node farther than this times the cell's radius cannot cut the cell (its bisector lies
# beyond half its distance). The relative and absolute slack (in DBU) keep the test on the
# safe side of the floating-point rounding of the radius and the distance.
STOP_FACTOR = 2.0
STOP_SLACK_REL = 1e-9
STOP_SLACK_DBU = 1e-3


def not_patchable(package_dir: Path, version: str) -> list[str]:
    """What keeps the patch from being applied to the klayout_pex found at package_dir."""
    problems = []
    if version != PATCHED_FOR:
        problems.append(f"klayout-pex {version} is installed; orvet's kpex_pruned was compared with "
                        f"unpatched kpex {PATCHED_FOR} only (re-run tests/test_kpex_pruned.py against "
                        f"the new version, then update PATCHED_FOR and SOURCE_SHA256)")
    for relative, expected in SOURCE_SHA256.items():
        path = package_dir / relative
        if not path.is_file():
            problems.append(f"{path}: not found (the patch replaces code in it)")
            continue
        found = hashlib.sha256(path.read_bytes()).hexdigest()
        if found != expected:
            problems.append(f"{path}: sha256 {found}, the patch was compared on {expected}")
    return problems


def clipped_to_cell_pruned(self, sites, index, origin):
    """Area.clipped_to_cell of kpex 0.6.12 with the clips that cannot cut left out (see module
    docstring, 1.)."""
    import numpy as np
    from klayout_pex.rcx25.capacitance_distributor import Area, clip

    site = sites[index]
    sx, sy = site.x - origin.x, site.y - origin.y
    xs = np.fromiter((s.x for s in sites), dtype=float, count=len(sites))
    ys = np.fromiter((s.y for s in sites), dtype=float, count=len(sites))
    distances = np.hypot(xs - site.x, ys - site.y)
    order = np.argsort(distances, kind="stable")
    contours = self.contours
    STATS["cells"] += 1
    STATS["max_candidates"] = max(STATS["max_candidates"], len(sites))
    STATS["clips_unpruned"] += len(sites) - 1
    if not contours:
        return Area(contours)
    radius = max(math.hypot(x - sx, y - sy) for contour, _ in contours for x, y in contour)
    for j in order.tolist():
        if j == index:
            continue
        if distances[j] > STOP_FACTOR * radius * (1.0 + STOP_SLACK_REL) + STOP_SLACK_DBU:
            break
        other = sites[j]
        ox, oy = other.x - origin.x, other.y - origin.y
        # the same half-plane as kpex's: |x - s|^2 <= |x - o|^2  <=>  (o - s).x <= (|o|^2 - |s|^2) / 2
        nx, ny, c = ox - sx, oy - sy, (ox * ox + oy * oy - sx * sx - sy * sy) / 2.0
        STATS["clips"] += 1
        contours = [(clipped, sign) for contour, sign in contours
                    if len(clipped := clip(contour, nx, ny, c)) >= 3]
        if not contours:
            break
        radius = max(math.hypot(x - sx, y - sy) for contour, _ in contours for x, y in contour)
    return Area(contours)


def apply_patch() -> None:
    from klayout_pex.rcx25 import capacitance_distributor, extraction_results

    capacitance_distributor.Area.clipped_to_cell = clipped_to_cell_pruned
    results_class = extraction_results.CellExtractionResults
    summarize = results_class.summarize

    def summarize_once(self):
        cached = self.__dict__.get("_orvet_summary")
        if cached is None:
            cached = summarize(self)
            self.__dict__["_orvet_summary"] = cached
        return copy.deepcopy(cached)

    results_class.summarize = summarize_once


def main(argv: list[str]) -> int:
    import klayout_pex
    from klayout_pex.version import __version__

    problems = not_patchable(Path(klayout_pex.__file__).resolve().parent, __version__)
    if problems:
        for problem in problems:
            print(f"orvet kpex_pruned: not applied: {problem}", file=sys.stderr)
        return EXIT_NOT_PATCHABLE
    apply_patch()
    print(PATCH_MARK, flush=True)
    from klayout_pex.__main__ import main as kpex_main

    sys.argv = ["kpex", *argv]
    code = 0
    try:
        kpex_main()
    except SystemExit as stop:
        code = stop.code if isinstance(stop.code, int) else (0 if stop.code is None else 1)
    print(STATS_PREFIX + " " + " ".join(f"{k}={v}" for k, v in STATS.items()), flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
