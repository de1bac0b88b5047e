"""Write the deliberate test bugs tests/faults/pex_*.patch from tests/cases/pex/pextest_rc.spice.

Run from the repository root: python tests/cases/pex/make_pex_faults.py
"""
import difflib, pathlib
REL = "tests/cases/pex/pextest_rc.spice"
src = pathlib.Path(REL).read_text().splitlines(keepends=True)

def patch(name, header, new):
    diff = difflib.unified_diff(src, new, f"a/{REL}", f"b/{REL}", n=3)
    body = "".join(diff)
    text = "".join(f"# {h}\n" for h in header) + f"diff --git a/{REL} b/{REL}\n" + body
    pathlib.Path(f"tests/faults/{name}").write_text(text)

def idx(prefix):
    return next(i for i, l in enumerate(src) if l.startswith(prefix))

new = list(src); del new[idx("XQ11 ")]
patch("pex_device_removed.patch", ["deliberate test bug: one npn13G2 (XQ11) removed from the extracted netlist.",
      "The device-count check must fail: the schematic has 3 npn13G2, this copy 2."], new)

new = list(src); i = idx("XQ11 ")
new.insert(i + 1, src[i].replace("XQ11 ", "XQ12 "))
patch("pex_device_added.patch", ["deliberate test bug: a fourth npn13G2 (XQ12, on XQ11's nodes) added to the extracted netlist.",
      "The device-count check must fail: the schematic has 3 npn13G2, this copy 4."], new)

new = list(src); i = idx("XQ10 ")
new[i] = src[i].replace(" _4.P1.Metal1 ", " E_float ")
new.insert(i + 1, "Cext_900 E_float sub! 0.05f\n")
patch("pex_emitter_floating.patch", ["deliberate test bug: the emitter of XQ10 moved to a net of its own (E_float) that only a",
      "capacitor to the substrate touches: the form an extraction that misses the emitter connection writes.",
      "ngspice simulates this without an error; the dead-device check must fail."], new)

new = list(src); i = idx("Rext_5 ")
new[i] = "Rext_5 _4._10.Metal1 _4._1\n"
patch("pex_garbled_line.patch", ["deliberate test bug: one resistor line (Rext_5) cut off after its first node and part of",
      "the second, its value lost. Reading the netlist must fail naming the file and line."], new)

new = src[: idx("Rext_100 ")]
patch("pex_output_cut_short.patch", ["deliberate test bug: the extracted netlist cut short in the resistor list, its .ends lost",
      "(as a run killed while writing leaves it). Reading the netlist must fail naming the file."], new)

new = list(src); i = idx(".subckt pextest ")
new[i] = ".subckt pextest B VDD VSS sub!\n"
patch("pex_port_order_swapped.patch", ["deliberate test bug: ports VDD and B swapped in the extracted subcircuit line. A bench calls",
      "the cell by position, so the port-order check must fail."], new)

pathlib.Path("tests/faults/pex_output_missing.patch").write_text(
"""# deliberate test bug: the extracted netlist is not where the gate reads it (moved away, as
# when the tool writes nothing or writes elsewhere). The check must fail naming the missing file.
diff --git a/tests/cases/pex/pextest_rc.spice b/tests/cases/pex/pextest_rc.spice.moved
similarity index 100%
rename from tests/cases/pex/pextest_rc.spice
rename to tests/cases/pex/pextest_rc.spice.moved
""")
