"""CACE post-processing script of bgr_core's tc parameter: the box-method TC.

CACE 2.13.0 calls ``postprocess(results, conditions)`` once per corner set with
the temperature runs collated (``collate: temperature``): ``results["vref"]``
holds the settled VREF of each run in the order of ``conditions["temperature"]``.
The figure is the box method of *CMOS Voltage References*, Section 2.1.2:
(VREF max - VREF min) / ((T max - T min) * VREF nom), per degree (CACE scales the
datasheet's limit of 60 ppm/C by its unit to 6e-05 per degree), with VREF nom
at 27 C, interpolated between the two neighbouring temperatures when 27 C is
not one of them.  Written out here, apart from orvet.stats.box_tc, so that the
judge's recomputation from the VREF curve checks this script.
"""

T_NOM = 27.0


def postprocess(results, conditions):
    temps = [float(t) for t in conditions["temperature"]]
    vref = [float(v) for v in results["vref"]]
    if len(temps) != len(vref) or len(temps) < 2:
        raise ValueError(f"{len(temps)} temperatures but {len(vref)} VREF values")
    pts = sorted(zip(temps, vref))
    v_nom = None
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if ta <= T_NOM <= tb:
            v_nom = va + (vb - va) * (T_NOM - ta) / (tb - ta)
            break
    if v_nom is None or v_nom <= 0:
        raise ValueError(f"no VREF at {T_NOM} C within {pts[0][0]}..{pts[-1][0]} C")
    span = pts[-1][0] - pts[0][0]
    tc = (max(vref) - min(vref)) / (span * v_nom)
    return {"tc": [tc]}
