#!/usr/bin/env python3
"""ramres flow bench: the control logic through the stock ORFS flow, routed and timed at both Liberty corners."""
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ramres import flow  # noqa: E402

DESIGN = os.path.join(ROOT, "flow", "ramres_ctrl")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = "2"


def fail(message):
    print(f"flow: {message}", flush=True)
    sys.exit(1)


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    return os.environ["FLOW_HOME"], os.environ["PDK_ROOT"]


def run_orfs(flow_home, work):
    """Run the flow from synthesis to the final report, echoing each stage as it starts."""
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN}/config.mk", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    log_path = os.path.join(work, "orfs.log")
    print(f"flow: {' '.join(command)}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running \S+, stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage.group(1)}", flush=True)
        process.wait()
    if process.returncode:
        with open(log_path) as log:
            tail = log.readlines()[-20:]
        sys.stdout.write("".join(tail))
        fail(f"ORFS stopped with status {process.returncode} (see {log_path})")


def run_timing(corner, liberty, results, work):
    """Time the routed block at one Liberty corner, alone in its own openroad session."""
    print(f"flow: timing at the {corner} corner", flush=True)
    settings = dict(os.environ, RAMRES_TIMING_CORNER=corner, RAMRES_LIBERTY=liberty, RAMRES_RESULTS=results)
    log_path = os.path.join(work, f"timing_{corner}.log")
    with open(log_path, "w") as log:
        status = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(DESIGN, "timing.tcl")],
                                 stdout=log, stderr=subprocess.STDOUT, env=settings)
    if status:
        fail(f"timing at the {corner} corner stopped with status {status} (see {log_path})")
    return flow.timing(flow.read(log_path))


def main():
    flow_home, pdk_root = environment()
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    orfs_work = os.path.join(work, "orfs")

    # start from an empty work folder, so that no earlier result is read
    shutil.rmtree(orfs_work, ignore_errors=True)
    os.makedirs(orfs_work)
    run_orfs(flow_home, orfs_work)

    base = os.path.join("ihp-sg13g2", "ramres_ctrl", "base")
    results = os.path.join(orfs_work, "results", base)
    reports = os.path.join(orfs_work, "reports", base)
    logs = os.path.join(orfs_work, "logs", base)

    # routing and antenna violations of the detailed router
    try:
        route_log = flow.read(os.path.join(logs, "5_2_route.log"))
        drc = flow.drc_violations(flow.read(os.path.join(reports, "5_route_drc.rpt")), route_log)
        antenna = flow.antenna_violations(route_log, flow.read(os.path.join(reports, "drt_antennas.log")))
    except flow.FlowError as error:
        fail(str(error))
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")

    # slack at each Liberty corner
    library = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    worst = {}
    for corner, liberty in CORNERS.items():
        try:
            figures = run_timing(corner, os.path.join(library, liberty), results, work)
        except flow.FlowError as error:
            fail(f"{corner}: {error}")
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
        worst[corner] = min(figures["setup_slack_ns"], figures["hold_slack_ns"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"violations = {drc + antenna}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")


if __name__ == "__main__":
    main()
