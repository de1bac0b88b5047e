# RC extraction test inputs (orvet/signoff/pex.py, tests/test_pex.py)

- `pextest_layout.py`: KLayout script that draws the cell `pextest` from SG13_dev PCells
  (three npn13G2 Nx=1 with emitters joined on Metal2, rppd, two-finger sg13_lv_nmos and
  sg13_lv_pmos, cap_cmim, ptap1, ntap1; pins VDD, B, VSS). The GDS is written to a build or
  temporary folder, never here. It was not drawn to pass DRC.
- `pextest.cdl`: its LVS schematic, written directly as text.
- `make_pex_faults.py`: writes the deliberate test bugs `tests/faults/pex_*.patch`. It draws and
  extracts `pextest` in `build/pex_faults/` and edits the fixed form of that extraction (below);
  the one schematic-side patch edits `pextest.cdl`. Run it from the repository root when the
  extraction's lines change (a kpex version, the layout script): the patches then no longer
  apply and the tests that use them fail.

No extraction output is kept here. `tests/test_pex.py` extracts `pextest` once per module and
writes the converted netlist again in a fixed form, `pextest_rc.spice` in a scratch folder:
the same element lines, its comment lines (kpex's header, which carries the date) replaced by a
fixed two-line header. Two extractions of the same layout gave the same element lines, so the
patches, which edit that file, apply to each run's copy.
