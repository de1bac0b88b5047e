# RC extraction test inputs (orvet/signoff/pex.py, tests/test_pex.py)

- `pextest_layout.py`: KLayout script that draws the cell `pextest` from SG13_dev PCells
  (three npn13G2 Nx=1 with emitters joined on Metal2, rppd, two-finger sg13_lv_nmos and
  sg13_lv_pmos, cap_cmim, ptap1, ntap1; pins VDD, B, VSS). The GDS is written to a build or
  temporary folder, never here. It was not drawn to pass DRC.
- `pextest.cdl`: its LVS schematic, written directly as text.
- `pextest_rc.spice`: the converted RC extraction of `pextest` (the output of `extract_rc`),
  kept as the fixture the deliberate test bugs in `tests/faults/pex_*.patch` are applied to.
  To regenerate: draw the GDS, run
  `python -m orvet.signoff.pex GDS pextest tests/cases/pex/pextest.cdl build/pex/run` and copy
  `build/pex/run/pextest_rc.spice` here under the four-line fixture comment. The patches then
  need regenerating too if their context lines changed: `python tests/cases/pex/make_pex_faults.py`.
