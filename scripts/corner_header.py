#!/usr/bin/env python3
"""Model header of one corner, for decks run by hand outside signoff."""
import os
import sys

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.2, temp=27),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=-40),
    "ff_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, temp=85),
}

# crossings of the specification's ranges, run by hand outside CI
CROSSINGS = {
    "ss_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, temp=85),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, temp=-40),
    "ff_hot_lowv": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.08, temp=85),
    "ss_cold_bcs": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", vdd=1.08, temp=-40),
    "ff_hot_wcs": dict(mos="mos_ff", res="res_wcs", cap="cap_wcs", vdd=1.32, temp=85),
    "sf_cold": dict(mos="mos_sf", res="res_typ", cap="cap_typ", vdd=1.08, temp=-40),
    "fs_cold": dict(mos="mos_fs", res="res_typ", cap="cap_typ", vdd=1.08, temp=-40),
}
CORNERS.update(CROSSINGS)


def header(corner, mismatch=False):
    if corner not in CORNERS:
        raise SystemExit(f"corner_header: unknown corner '{corner}'")
    c = CORNERS[corner]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* corner {corner}, {c['vdd']} V, {c['temp']} C",
        f".lib {models}/cornerMOSlv.lib {c['mos']}{suffix}",
        f".lib {models}/cornerRES.lib {c['res']}",
        f".lib {models}/cornerCAP.lib {c['cap']}",
        f".lib {models}/cornerDIO.lib dio_{c['mos'].split('_')[1].replace('sf', 'tt').replace('fs', 'tt')}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vcm=0.6 vrefp=0.9 vrefn=0.3",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: corner_header.py CORNER [mismatch]")
    sys.stdout.write(header(sys.argv[1], mismatch=len(sys.argv) > 2))
