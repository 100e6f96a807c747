#!/usr/bin/env python3
"""ramres logic bench: the control logic against its reference model in Icarus, and its reset test."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGIC = "tests/logic"
RTL = "rtl/ramres_ctrl.sv"
NETLIST = "build/logic/ramres_ctrl.v"

BENCH = "ramres_ctrl_tb"
RESET = "ramres_ctrl_reset_tb"
# (phi2d at power-up, rst_n low at power-up) of the reset runs
RESET_RUNS = [(0, 0), (0, 1), (1, 0), (1, 1)]
CHECKS_PER_EVENT = 3
VIEWS = ("rtl", "netlist")

# the kit's cell models have specify paths that Icarus does not model; it says so for each and goes on
KIT_SORRY = re.compile(r"^\S*sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+[a-z]*s\)$")


class BenchError(Exception):
    """A check that could not run."""


def cell_models():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    return [os.path.join(kit, "sg13g2_stdcell.v"), os.path.join(kit, "sg13g2_udp.v")]


def view_files(view, root=ROOT):
    """The design's files of one view, after the model, the bench and the view's port wrapper."""
    if view == "rtl":
        design = [os.path.join(root, RTL)]
    elif view == "netlist":
        design = [os.path.join(root, NETLIST)] + cell_models()
    else:
        raise BenchError(f"no view named {view}")
    return [os.path.join(root, LOGIC, f"ramres_ctrl_dut_{view}.sv")] + design


def check_files(files):
    missing = [path for path in files if not os.path.isfile(path)]
    if missing:
        raise BenchError("missing file: " + ", ".join(missing))


def check_netlist_fresh(root=ROOT):
    """The netlist must exist and be no older than the RTL that it is synthesised from."""
    netlist, rtl = os.path.join(root, NETLIST), os.path.join(root, RTL)
    check_files([netlist, rtl])
    if os.path.getmtime(netlist) < os.path.getmtime(rtl):
        raise BenchError(f"{NETLIST} is older than {RTL}: run make logic")


def bench_files(top, view, root=ROOT):
    return [os.path.join(root, LOGIC, "ramres_ctrl_ref.sv"), os.path.join(root, LOGIC, f"{top}.sv")] + view_files(view, root)


def compile_bench(top, view, work, root=ROOT):
    """iverilog of one bench and one view; any message but the kit's known ones stops the bench."""
    files = bench_files(top, view, root)
    check_files(files)
    out = os.path.join(work, f"{top}_{view}.vvp")
    log = os.path.join(work, f"{top}_{view}.compile.log")
    result, text = run_logged(["iverilog", "-g2012", "-s", top, "-o", out] + files, work, log)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top} ({view}), exit {result.returncode}: {tail(text)} (log {log})")
    unread = [line for line in text.splitlines() if line.strip() and not KIT_SORRY.match(line)]
    if unread:
        raise BenchError(f"iverilog said more than the kit's known messages on {top} ({view}): {unread[0]} (log {log})")
    if not os.path.isfile(out):
        raise BenchError(f"iverilog wrote no {out}")
    return out


def run_logged(command, work, log):
    """Run a tool in work and keep its command line and both streams in log."""
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    return result, text


def simulate(compiled, name, work, plusargs=()):
    log = os.path.join(work, f"{name}.log")
    result, text = run_logged(["vvp", "-n", compiled] + list(plusargs), work, log)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name}, exit {result.returncode}: {tail(text)} (log {log})")
    return text


def tail(text, lines=3):
    kept = [line for line in text.strip().splitlines() if not KIT_SORRY.match(line)]
    return " | ".join(kept[-lines:]) if kept else "no output"


def parse_log(text, prefix, view, required):
    """Figures of one simulation log.

    Reads the lines `PREFIX: NAME = VALUE` up to `PREFIX: end`, and the `FAIL ...` lines. The value
    of `view` must be the expected view, every other value a whole number, and every name in
    required must be there. A log without its end line, a figure given twice, a line that is not
    read or FAIL lines that disagree with the figures raise BenchError.
    """
    figures = {}
    fails = 0
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if ended:
            raise BenchError(f"{prefix}: line {number} after the end line: {line}")
        if line.startswith("FAIL "):
            fails += 1
            continue
        if FINISH.match(line):
            raise BenchError(f"{prefix}: $finish before the end line (line {number})")
        if not line.startswith(prefix + ": "):
            raise BenchError(f"{prefix}: unread line {number}: {line}")
        body = line[len(prefix) + 2:]
        if body == "end":
            ended = True
            continue
        name, sep, value = body.rpartition(" = ")
        if not sep or not name or name != name.strip() or not value:
            raise BenchError(f"{prefix}: unread line {number}: {line}")
        if name in figures:
            raise BenchError(f"{prefix}: {name} given twice")
        if name == "view":
            figures[name] = value
        elif re.fullmatch(r"\d+", value):
            figures[name] = int(value)
        else:
            raise BenchError(f"{prefix}: {name} is not a count: {value}")
    # the simulator's own line after the end line is allowed; anything else was caught above
    if not ended:
        raise BenchError(f"{prefix}: the log has no end line, so the simulation stopped early")
    if figures.get("view") != view:
        raise BenchError(f"{prefix}: the log is of view {figures.get('view')}, not {view}")
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"{prefix}: no " + ", ".join(missing))
    if figures["checks"] == 0:
        raise BenchError(f"{prefix}: no check ran")
    found = figures["failures"] + figures.get("unknowns", 0)
    if (found == 0) != (fails == 0):
        raise BenchError(f"{prefix}: {fails} FAIL lines against {found} failures and unknowns")
    return figures


def split_finish(text):
    """The log without vvp's closing $finish line, which follows the end line."""
    lines = text.rstrip("\n").splitlines()
    if lines and FINISH.match(lines[-1]):
        lines = lines[:-1]
    return "\n".join(lines) + "\n"


def bench_figures(text, view):
    figures = parse_log(split_finish(text), BENCH, view, ["events", "checks", "failures"])
    if figures["checks"] != CHECKS_PER_EVENT * figures["events"]:
        raise BenchError(f"{BENCH}: {figures['checks']} checks for {figures['events']} events")
    return figures


def reset_figures(text, view):
    return parse_log(split_finish(text), RESET, view, ["checks", "unknowns", "failures"])


def run_view(view, work):
    print(f"logic: {view}: compiling the bench and the reset test", flush=True)
    bench = compile_bench(BENCH, view, work)
    reset = compile_bench(RESET, view, work)
    print(f"logic: {view}: running the bench", flush=True)
    figures = bench_figures(simulate(bench, f"{BENCH}_{view}", work), view)
    print(f"logic: {view}: bench gave {figures['failures']} failures in {figures['checks']} checks "
          f"of {figures['events']} events", flush=True)
    result = {"events": figures["events"], "checks": figures["checks"], "bench_failures": figures["failures"],
              "reset_checks": 0, "reset_failures": 0, "unknowns": 0}
    for phi2d, rst_low in RESET_RUNS:
        name = f"{RESET}_{view}_phi2d{phi2d}_rst{rst_low}"
        print(f"logic: {view}: reset test, phi2d {phi2d} at power-up, rst_n {'low' if rst_low else 'high'} "
              f"at power-up", flush=True)
        text = simulate(reset, name, work, [f"+phi2d={phi2d}", f"+rst_at_power_up={rst_low}"])
        figures = reset_figures(text, view)
        result["reset_checks"] += figures["checks"]
        result["reset_failures"] += figures["failures"]
        result["unknowns"] += figures["unknowns"]
    result["failures"] = result["bench_failures"] + result["reset_failures"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="exit 3 when a failure or an unknown is found")
    args = parser.parse_args(argv)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")
        check_netlist_fresh()
        check_files(sorted({path for top in (BENCH, RESET) for view in VIEWS for path in bench_files(top, view)}))
        base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "bench")
        os.makedirs(base, exist_ok=True)
        work = tempfile.mkdtemp(prefix="logic-", dir=base)
        print(f"logic: compiled files and logs in {work}", flush=True)
        totals = {"failures": 0, "unknowns": 0}
        for view in VIEWS:
            result = run_view(view, work)
            for key in ("events", "checks", "bench_failures", "reset_checks", "reset_failures", "unknowns", "failures"):
                print(f"{view}_{key} = {result[key]}", flush=True)
            totals["failures"] += result["failures"]
            totals["unknowns"] += result["unknowns"]
    except BenchError as error:
        print(f"logic: ERROR: {error}", flush=True)
        print(f"logic: ERROR: {error}", file=sys.stderr)
        return 1
    print(f"failures = {totals['failures']}")
    print(f"unknowns = {totals['unknowns']}")
    if args.check and (totals["failures"] or totals["unknowns"]):
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
