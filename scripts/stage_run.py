#!/usr/bin/env python3
"""Run stage benches outside signoff: one bench by hand, the bias-code sweep and the tolerance check."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from corner_header import CORNERS, header  # noqa: E402
from ramres import settle  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = ["bootstrap_switch", "mdac_array", "subadc", "ringamp_core", "phase_gen"]
STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# deck and post script of each stage bench, as signoff runs them
DECKS = {
    "settle": ("benches/settle.sp", ["ramres.settle", "settle.dat"]),
    "settle80": ("benches/settle80.sp", ["ramres.settle", "settle80.dat"]),
    "hold": ("benches/hold.sp", ["ramres.hold", "hold.dat"]),
    "startup": ("benches/startup.sp", ["ramres.startup", "startup_vdd.dat", "startup_vss.dat"]),
    "noise": ("benches/noise.sp", ["ramres.noise", "noise.dat"]),
}


def copy_spiceinit(folder):
    os.makedirs(folder, exist_ok=True)
    spiceinit = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(spiceinit) as original, open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(original.read())


def prepare(folder, corner, deck, code=None, reltol=None, source=ROOT, trtol=None):
    """Write the deck with its corner header and cells; source may name a frozen copy of the netlists."""
    copy_spiceinit(folder)
    text = open(os.path.join(ROOT, deck)).read()
    title, body = text.split("\n", 1)
    cells = [f".include {source}/build/xschem/{cell}.spice" for cell in CELLS]
    cells += [f".include {source}/build/logic/ramres_ctrl.spice", f".include {STDCELLS}"]
    for name in ("stage_tb.inc", "trapped_ic.inc"):
        body = body.replace(f".include $ROOT/benches/{name}", open(os.path.join(source, "benches", name)).read())
    body = body.replace("$ROOT", source)
    if code is not None:
        body, count = re.subn(r"\.param bias_code=\d+", f".param bias_code={code}", body)
        if count != 1:
            raise SystemExit("stage_run: the deck does not set bias_code exactly once")
    if reltol is not None:
        body, count = re.subn(r"reltol=[0-9.e-]+", f"reltol={reltol}", body)
        if count != 1:
            raise SystemExit("stage_run: the deck does not set reltol exactly once")
    if trtol is not None:
        body, count = re.subn(r"trtol=[0-9.e-]+", f"trtol={trtol}", body)
        if count != 1:
            raise SystemExit("stage_run: the deck does not set trtol exactly once")
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write("\n".join([title, header(corner)] + cells) + "\n" + body)
    return path


def environment(folder, corner):
    values = CORNERS[corner]
    return dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=ROOT, SIGNOFF_DIR=folder, SIGNOFF_CORNER=corner,
                SIGNOFF_VDD=str(values["vdd"]), SIGNOFF_TEMP=str(values["temp"]), SIGNOFF_VCM="0.6",
                SIGNOFF_VREFP="0.9", SIGNOFF_VREFN="0.3")


def timed(command, folder, env):
    """Run a command in folder; return (returncode, output, CPU seconds of the command and its children)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.returncode, result.stdout + result.stderr, cpu


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_bench(folder, corner, bench, code=None, reltol=None, source=ROOT):
    """Run one stage deck and its post script; return (figures or None, CPU seconds)."""
    deck, post = DECKS[bench]
    path = prepare(folder, corner, deck, code, reltol, source)
    env = environment(folder, corner)
    status, log, cpu = timed(["ngspice", "-b", os.path.basename(path)], folder, env)
    open(path + ".log", "w").write(log)
    if status != 0 or not all(os.path.exists(os.path.join(folder, name)) for name in post[1:]):
        return None, cpu
    status, output, _ = timed([sys.executable, "-m"] + post, folder, env)
    open(os.path.join(folder, "post.log"), "w").write(output)
    return (figures_of(output) if status == 0 else None), cpu


def run_settle(folder, corner, code=None, reltol=None, trtol=None, source=ROOT):
    path = prepare(folder, corner, "benches/settle.sp", code, reltol, source, trtol)
    status, log, cpu = timed(["ngspice", "-b", os.path.basename(path)], folder, environment(folder, corner))
    open(path + ".log", "w").write(log)
    if status != 0 or not os.path.exists(os.path.join(folder, "settle.dat")):
        return None, cpu
    figures, _ = settle.measure(os.path.join(folder, "settle.dat"), CORNERS[corner]["vdd"])
    return figures, cpu


def run_sdr(folder, corner, reltol="1e-5", vntol=None, trtol=None, source=ROOT):
    """Run the sdr command bench with its own header and one netlist of the cells, as signoff does."""
    copy_spiceinit(folder)
    header_path = os.path.join(folder, "header.inc")
    open(header_path, "w").write(header(corner))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for path in [f"{source}/build/xschem/{cell}.spice" for cell in CELLS] + [f"{source}/build/logic/ramres_ctrl.spice"]:
            handle.write(open(path).read() + "\n")
        handle.write(f".include {STDCELLS}\n")
    env = dict(environment(folder, corner), SIGNOFF_HEADER=header_path, SIGNOFF_NETLIST=netlist)
    command = [sys.executable, os.path.join(ROOT, "benches/sdr.py"), "--reltol", reltol, "--source", source]
    if vntol:
        command += ["--vntol", vntol]
    if trtol:
        command += ["--trtol", trtol]
    status, output, cpu = timed(command, folder, env)
    open(os.path.join(folder, "sdr.out"), "w").write(output)
    return (figures_of(output) if status == 0 else None), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["codes", "converge", "bench", "sdr"])
    parser.add_argument("bench", nargs="?", choices=sorted(DECKS), help="the deck that `bench` runs")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="runs")
    parser.add_argument("--settle-only", action="store_true", help="with converge: leave sdr out")
    parser.add_argument("--source", default=ROOT, help="a tree whose build/, spice/ and bench includes are simulated")
    args = parser.parse_args()

    # list the runs
    if args.what == "codes":
        jobs = {f"settle code {code:2d}": (run_settle, dict(code=code)) for code in range(16)}
    elif args.what == "converge":
        # the fine runs also go back to ngspice's default trtol, so they check the benches' wider truncation test too
        jobs = {"settle reltol 1e-5": (run_settle, dict(reltol="1e-5")),
                "settle reltol 1e-6": (run_settle, dict(reltol="1e-6", trtol="7"))}
        if not args.settle_only:
            # V_nd is a few microvolts, so the fine run also tightens vntol below a microvolt
            jobs["sdr reltol 1e-5"] = (run_sdr, dict(reltol="1e-5"))
            jobs["sdr reltol 1e-6"] = (run_sdr, dict(reltol="1e-6", vntol="1e-7", trtol="7"))
    elif args.what == "bench":
        if not args.bench:
            raise SystemExit("stage_run: name the bench to run")
        jobs = {args.bench: (run_bench, dict(bench=args.bench))}
    else:
        jobs = {"sdr": (run_sdr, {})}
    print(f"stage_run: {len(jobs)} runs at {args.corner}, {args.jobs} at a time", flush=True)

    def one(item):
        label, (runner, options) = item
        folder = os.path.join(ROOT, args.out, args.what, args.corner, label.replace(" ", "_"))
        start = time.time()
        figures, cpu = runner(folder, args.corner, source=os.path.abspath(args.source), **options)
        print(f"stage_run: {label} {'done' if figures else 'FAILED'}, {cpu / 60:.1f} CPU minutes, "
              f"{(time.time() - start) / 60:.1f} minutes", flush=True)
        return label, figures, cpu

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, jobs.items()))

    # report the figures
    failed = [label for label, figures, _ in results if figures is None]
    for label, figures, cpu in results:
        print(f"\n{label} ({cpu / 60:.1f} CPU minutes)")
        for name, value in (figures or {}).items():
            print(f"  {name} = {value:.6g}")
    if failed:
        print(f"stage_run: failed: {', '.join(failed)}")
        return 1
    if args.what == "converge":
        found = {label: figures for label, figures, _ in results}
        moved = abs(found["settle reltol 1e-5"]["error_mv"] - found["settle reltol 1e-6"]["error_mv"])
        print(f"converge: settle error_mv moved {moved:.4f} mV (allowed 0.02)")
        status = 0 if moved <= 0.02 else 1
        if not args.settle_only:
            moved = abs(found["sdr reltol 1e-5"]["sdr_db"] - found["sdr reltol 1e-6"]["sdr_db"])
            print(f"converge: sdr_db moved {moved:.3f} dB (allowed 0.2)")
            for label in ("sdr reltol 1e-5", "sdr reltol 1e-6"):
                print(f"converge: {label}: sdr_db {found[label]['sdr_db']:.2f}, fft_sdr_db {found[label]['fft_sdr_db']:.2f}, "
                      f"fft_gap_db {found[label]['fft_gap_db']:.2f}")
            status |= 0 if moved <= 0.2 else 1
        return status
    return 0


if __name__ == "__main__":
    sys.exit(main())
