#!/usr/bin/env python3
"""Run stage benches outside signoff: the bias-code sweep and the tolerance check."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from corner_header import header  # noqa: E402
from ramres import settle  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = ["bootstrap_switch", "mdac_array", "subadc", "ringamp_core", "phase_gen"]


def prepare(folder, corner, deck, code=None, reltol=None):
    os.makedirs(folder, exist_ok=True)
    spiceinit = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(spiceinit) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(source.read())
    text = open(os.path.join(ROOT, deck)).read()
    title, body = text.split("\n", 1)
    cells = [f".include {ROOT}/build/xschem/{cell}.spice" for cell in CELLS]
    cells += [f".include {ROOT}/build/logic/ramres_ctrl.spice",
              f".include {PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    for name in ("stage_tb.inc", "trapped_ic.inc"):
        body = body.replace(f".include $ROOT/benches/{name}", open(os.path.join(ROOT, "benches", name)).read())
    body = body.replace("$ROOT", ROOT)
    if code is not None:
        body, count = re.subn(r"\.param bias_code=\d+", f".param bias_code={code}", body)
        if count != 1:
            raise SystemExit("stage_run: the deck does not set bias_code exactly once")
    if reltol is not None:
        body, count = re.subn(r"reltol=[0-9.e-]+", f"reltol={reltol}", body)
        if count != 1:
            raise SystemExit("stage_run: the deck does not set reltol exactly once")
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write("\n".join([title, header(corner)] + cells) + "\n" + body)
    return path


def run_settle(folder, corner, code=None, reltol=None):
    path = prepare(folder, corner, "benches/settle.sp", code, reltol)
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    open(path + ".log", "w").write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(os.path.join(folder, "settle.dat")):
        return None
    vdd = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}[corner]
    figures, _ = settle.measure(os.path.join(folder, "settle.dat"), vdd)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["codes", "converge"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="runs")
    args = parser.parse_args()
    if args.what == "codes":
        jobs = {f"code {code:2d}": dict(code=code) for code in range(16)}
    else:
        jobs = {"reltol 1e-5": dict(reltol="1e-5"), "reltol 1e-6": dict(reltol="1e-6")}
    print(f"stage_run: {len(jobs)} settle runs at {args.corner}, {args.jobs} at a time", flush=True)

    def one(item):
        label, options = item
        folder = os.path.join(ROOT, args.out, args.what, args.corner, label.replace(" ", "_"))
        figures = run_settle(folder, args.corner, **options)
        print(f"stage_run: {label} done", flush=True)
        return label, figures

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, jobs.items()))
    failed = 0
    print(f"| run | error_mv | drift_mv | gain | cm_end_mv |")
    print(f"|---|---|---|---|---|")
    for label, figures in results:
        if figures is None:
            failed += 1
            print(f"| {label} | failed | | | |")
        else:
            print(f"| {label} | {figures['error_mv']:.3f} | {figures['drift_mv']:.3f} | {figures['gain']:.5f} | {figures['cm_end_mv']:.1f} |")
    if args.what == "converge" and not failed:
        base, fine = results[0][1], results[1][1]
        print(f"converge: error_mv moved {abs(base['error_mv'] - fine['error_mv']):.4f} mV (allowed 0.02)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
