"""CACE post-processing script of bgr_core's line-regulation parameters.

CACE 2.13.0 calls ``postprocess(results, conditions)`` once per corner set and
temperature with the supply runs collated (``collate: vdd``): ``results["vref"]``
holds the settled VREF of each run in the order of ``conditions["vdd"]``.  The
figure of the *Orvet specification* (line regulation, VDD 1.08 to 1.32 V) is the
largest |dVREF/dVDD| between neighbouring supply points, in V/V (CACE scales the
datasheet's limit of 3 mV/V by its unit to 0.003).  Written out here, apart from
orvet.stats.line_regulation, so that the judge's recomputation from the VREF(VDD)
curve checks this script.
"""


def postprocess(results, conditions):
    vdd = [float(v) for v in conditions["vdd"]]
    vref = [float(v) for v in results["vref"]]
    if len(vdd) != len(vref) or len(vdd) < 2:
        raise ValueError(f"{len(vdd)} supply values but {len(vref)} VREF values")
    pts = sorted(zip(vdd, vref))
    steps = [abs(vb - va) / (db - da) for (da, va), (db, vb) in zip(pts, pts[1:]) if db > da]
    if len(steps) != len(pts) - 1:
        raise ValueError(f"two runs at one supply voltage: {vdd}")
    return {"linereg": [max(steps)]}
