"""Write the deliberate test bugs tests/faults/pex_*.patch.

The extraction patches edit the fixed form of a fresh RC extraction of pextest (see
fixed_form in tests/test_pex.py: the converted netlist extract_rc writes, its comment lines
replaced by a fixed header), the file tests/test_pex.py writes as pextest_rc.spice and copies
before applying a patch. No extraction output is kept in the repository: this script draws
and extracts pextest itself, in a build folder.

Run from the repository root (the kit and the kpex venv as for tests/test_pex.py):
    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 .venv/bin/python tests/cases/pex/make_pex_faults.py [WORK]
WORK defaults to build/pex_faults.
"""
import difflib
import pathlib
import sys
import textwrap

REPO = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(REPO))

from tests.test_pex import RC_NAME, extract_pextest  # noqa: E402

FAULTS = REPO / "tests" / "faults"


def write_patch(name: str, header: list[str], rel: str, src: list[str], new: list[str]) -> None:
    body = "".join(difflib.unified_diff(src, new, f"a/{rel}", f"b/{rel}", n=3))
    if not body:
        raise SystemExit(f"{name}: the edit changed nothing")
    lines = textwrap.wrap(" ".join(header), width=96)
    text = "".join(f"# {h}\n" for h in lines) + f"diff --git a/{rel} b/{rel}\n" + body
    (FAULTS / name).write_text(text)


def index(src: list[str], prefix: str) -> int:
    found = [i for i, line in enumerate(src) if line.startswith(prefix)]
    if len(found) != 1:
        raise SystemExit(f"expected one line starting with {prefix!r}, found {len(found)}")
    return found[0]


def with_param(line: str, name: str, value: str) -> str:
    words = line.rstrip("\n").split(" ")
    hits = [k for k, w in enumerate(words) if w.startswith(name + "=")]
    if len(hits) != 1:
        raise SystemExit(f"expected one {name}= in {line!r}")
    words[hits[0]] = f"{name}={value}"
    return " ".join(words) + "\n"


def extraction_patches(src: list[str]) -> None:
    def patch(name, header, new):
        write_patch(name, header + [f"It applies to {RC_NAME}, the fixed form of a fresh extraction of "
                                    "pextest that tests/test_pex.py writes."], RC_NAME, src, new)

    new = list(src); del new[index(src, "XQ11 ")]
    patch("pex_device_removed.patch", [
        "deliberate test bug: one npn13G2 (XQ11) removed from the extracted netlist.",
        "The device-count check must fail: the schematic has 3 npn13G2, this copy 2."], new)

    new = list(src); i = index(src, "XQ11 ")
    new.insert(i + 1, src[i].replace("XQ11 ", "XQ12 "))
    patch("pex_device_added.patch", [
        "deliberate test bug: a fourth npn13G2 (XQ12, on XQ11's nodes) added to the extracted netlist.",
        "The device-count check must fail: the schematic has 3 npn13G2, this copy 4."], new)

    new = list(src); i = index(src, "XQ10 ")
    new[i] = src[i].replace(" _4.P1.Metal1 ", " E_float ")
    new.insert(i + 1, "Cext_900 E_float sub! 0.05f\n")
    patch("pex_emitter_floating.patch", [
        "deliberate test bug: the emitter of XQ10 moved to a net of its own (E_float) that only a",
        "capacitor to the substrate touches: the form an extraction that misses the emitter connection writes.",
        "ngspice simulates this without an error; the dead-device check must fail."], new)

    new = list(src); i = index(src, "Rext_5 ")
    new[i] = " ".join(src[i].split(" ")[:2]) + " " + src[i].split(" ")[2][:5] + "\n"
    patch("pex_garbled_line.patch", [
        "deliberate test bug: one resistor line (Rext_5) cut off after its first node and part of",
        "the second, its value lost. Reading the netlist must fail naming the file and line."], new)

    new = src[: index(src, "Rext_100 ")]
    patch("pex_output_cut_short.patch", [
        "deliberate test bug: the extracted netlist cut short in the resistor list, its .ends lost",
        "(as a run killed while writing leaves it). Reading the netlist must fail naming the file."], new)

    new = list(src); i = index(src, ".subckt pextest ")
    new[i] = ".subckt pextest B VDD VSS sub!\n"
    patch("pex_port_order_swapped.patch", [
        "deliberate test bug: ports VDD and B swapped in the extracted subcircuit line. A bench calls",
        "the cell by position, so the port-order check must fail."], new)

    (FAULTS / "pex_output_missing.patch").write_text(
        "# deliberate test bug: the extracted netlist is not where the gate reads it (moved away, as\n"
        "# when the tool writes nothing or writes elsewhere). The check must fail naming the missing file.\n"
        f"diff --git a/{RC_NAME} b/{RC_NAME}.moved\n"
        "similarity index 100%\n"
        f"rename from {RC_NAME}\n"
        f"rename to {RC_NAME}.moved\n")

    # device sizes: one device changed, just past the relative tolerance 1e-3 and just inside
    sizes = [  # (name, line prefix, parameter, past, inside, device, schematic value, its source)
        ("mos_w", "XM5 ", "w", "1.0011e-06", "1.0009e-06", "nmos finger XM5's w", "1e-06",
         "M1's w=2u over ng=2"),
        ("mos_l", "XM3 ", "l", "9.989e-07", "9.991e-07", "pmos finger XM3's l", "1e-06", "M2's l=1u"),
        ("cmim_w", "XC1 ", "w", "5.0055e-06", "5.0045e-06", "cap_cmim XC1's w", "5e-06", "C1's w=5u"),
        ("cmim_l", "XC1 ", "l", "4.9945e-06", "4.9955e-06", "cap_cmim XC1's l", "5e-06", "C1's l=5u"),
    ]
    for name, prefix, param, past, inside, what, drawn, source in sizes:
        i = index(src, prefix)
        new = list(src); new[i] = with_param(src[i], param, past)
        rel_past = abs(float(past) - float(drawn)) / max(float(past), float(drawn))
        patch(f"pex_{name}_past_tolerance.patch", [
            f"deliberate test bug: the {what} set to {past} against {drawn} ({source} in the schematic), a relative",
            f"difference of {rel_past:.3g}, just past the size check's tolerance (pex.SIZE_RTOL = 1e-3 of the",
            "larger value). The size check must fail on this device, and only on it."], new)
        new = list(src); new[i] = with_param(src[i], param, inside)
        rel_inside = abs(float(inside) - float(drawn)) / max(float(inside), float(drawn))
        patch(f"pex_{name}_inside_tolerance.patch", [
            f"deliberate test edit (control case, not a bug; this copy must pass): the {what} set to",
            f"{inside} against {drawn} ({source} in the schematic), a relative difference of {rel_inside:.3g}, just",
            f"inside the size check's tolerance (1e-3). With pex_{name}_past_tolerance.patch it brackets the limit."],
            new)

    # MOS fingers: XM5 and XM6 (the two fingers of M1) share the diffusion node VDD.P1.nSD
    i5, i6 = index(src, "XM5 "), index(src, "XM6 ")
    shared = "VDD.P1.nSD"
    if f" {shared} " not in src[i5] or f" {shared} " not in src[i6]:
        raise SystemExit(f"XM5 and XM6 no longer share {shared}")
    ends = index(src, ".ends")
    new = list(src)
    new[i6] = src[i6].replace(f" {shared} ", f" {shared}_split ")
    new.insert(ends, f"Rext_900 {shared}_split {shared} 1.0\n")
    patch("pex_mos_fingers_split.patch", [
        "deliberate test bug: XM6, the second finger of the two-finger nmos M1, moved off the",
        f"diffusion node it shares with XM5 ({shared}) to a node of its own joined to it by a 1 ohm",
        "wire resistor: the form two separate one-finger devices (m=2) take. Counts and per-finger",
        "sizes still agree; the finger check must fail (schematic ng=2, extracted two ng=1)."], new)
    new = list(src)
    new[i5] = src[i5].replace(f" {shared} ", f" {shared}_moved ")
    new[i6] = src[i6].replace(f" {shared} ", f" {shared}_moved ")
    new.insert(ends, f"Rext_900 {shared}_moved {shared} 1.0\n")
    patch("pex_mos_fingers_moved_together.patch", [
        "deliberate test edit (control case, not a bug; this copy must pass): both fingers of the",
        f"two-finger nmos M1 (XM5, XM6) moved from their shared diffusion node {shared} to one new",
        "node joined to it by a 1 ohm wire resistor. They still share a node, so they are still one",
        "ng=2 device. With pex_mos_fingers_split.patch it shows the check follows the sharing, not the name."],
        new)


def schematic_patches() -> None:
    rel = "tests/cases/pex/pextest.cdl"
    src = (REPO / rel).read_text().splitlines(keepends=True)
    i = index(src, "M1 ")
    new = list(src)
    new[i] = src[i].replace("w=2u l=1u ng=2 m=1", "w=1u l=1u ng=1 m=2")
    write_patch("pex_schematic_mos_m_for_ng.patch", [
        "deliberate test bug: in a copy of the pextest schematic, M1 (drawn as one two-finger nmos,",
        "w=2u ng=2) written as two one-finger devices (w=1u ng=1 m=2): the same total width and the",
        "same width per finger. The finger check must fail: the extraction shows one device whose two",
        "fingers share a diffusion node."], rel, src, new)


def main() -> None:
    work = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else REPO / "build" / "pex_faults").resolve()
    result, fixed = extract_pextest(work)
    if not result.ok:
        raise SystemExit(f"the extraction of pextest failed:\n{result.report}")
    extraction_patches(fixed.read_text().splitlines(keepends=True))
    schematic_patches()
    print(f"patches written from {fixed}")


if __name__ == "__main__":
    main()
