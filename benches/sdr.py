#!/usr/bin/env python3
"""ramres sdr bench: the stage on a near-full-scale sine, with the estimator, its FFT reference and the power,
and the behavioural model from the blocks' runs at the same corner."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ramres import commonmode, model, noise, residue, sdr, waves  # noqa: E402

PERIOD = 20e-9
SETTLING = 4
STATIC = [0.45, 0.0, -0.45]
HELD = 2
LEAD = 1
WARMUP = SETTLING + HELD * len(STATIC) + LEAD
RECORD = 64
CYCLES = 7
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)
OVERRANGE = 0.7
NAMES = ["vinp", "vinn", "vout_p", "vout_n", "x_p", "x_n", "in_s_p", "in_s_n", "phi2", "phi1e", "d1", "d0", "cmc",
         "i_vdd", "i_vrefp", "i_vcm", "i_vrefn", "clk", "csf", "csc"]
PROBES = ["v(vinp)", "v(vinn)", "v(vout_p)", "v(vout_n)", "v(xdut.x_p)", "v(xdut.x_n)", "v(xdut.in_s_p)", "v(xdut.in_s_n)",
          "v(phi2)", "v(xdut.phi1e)", "v(d1)", "v(d0)", "v(xdut.xcore.cmc)",
          "i(vdd)", "i(vrefp_src)", "i(vcm_src)", "i(vrefn_src)", "v(clk)",
          "v(xdut.xcore.xcmfb.csf)", "v(xdut.xcore.xcmfb.csc)"]


def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+((?:[^\n]*\n\+)*[^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"sdr: no {name} subcircuit found")
    return match.group(1).replace("\n+", " ").split(), match.group(2)


def read_netlist(path):
    """A netlist's text with its .include lines expanded, as ngspice reads it."""
    lines = []
    for line in open(path).read().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            lines.append(read_netlist(os.path.join(os.path.dirname(path), match.group(1))))
        else:
            lines.append(line)
    return "\n".join(lines)


def bootstrap_devices(netlist, source=ROOT):
    """Each MOS of the p-side bootstrap switch, with its terminals as probes of the bench."""
    ports, body = subckt(read_netlist(netlist), "bootstrap_switch")
    _, stage = subckt(open(os.path.join(source, "spice/ramres_stage.spice")).read(), "ramres_stage")
    instance = next((line.split() for line in stage.splitlines() if line.lower().startswith("xboot_p ")), None)
    if instance is None:
        raise SystemExit("sdr: no xboot_p in the stage")
    outer = dict(zip(ports, instance[1:1 + len(ports)]))
    top = {"vinp": "v(vinp)", "vdd": "v(vdd)", "vss": "0"}

    def probe(net):
        if net in outer:
            return top.get(outer[net], f"v(xdut.{outer[net]})")
        return f"v(xdut.xboot_p.{net})"

    devices = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xm"):
            devices.append((fields[0].lower(), [probe(net) for net in fields[1:5]]))
    if not devices:
        raise SystemExit("sdr: bootstrap_switch has no MOS devices")
    return devices


def static_steps():
    """Input steps of the static conversions, each held for HELD conversions, as PWL points of vin_p - vin_n."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, value in enumerate(STATIC):
        # step during the amplify phase before the first held conversion tracks
        edge = (SETTLING + HELD * index - 1) * PERIOD + 12e-9
        points += [(edge, level), (edge + 1e-9, value)]
        level = value
    edge = (SETTLING + HELD * len(STATIC) - 1) * PERIOD + 12e-9
    points += [(edge, level), (edge + 1e-9, 0.0)]
    return points, edge + 1e-9


def deck(header, netlist, nets, reltol="1e-5", vntol=None, trtol="7", source=ROOT):
    stop = (WARMUP + RECORD + 1) * PERIOD + 2e-9
    fin = CYCLES / RECORD / PERIOD
    bench = open(os.path.join(source, "benches/stage_tb.inc")).read().replace("$ROOT", source)
    trapped = open(os.path.join(source, "benches/trapped_ic.inc")).read()

    # static levels first, then the sine from zero, then one conversion past full scale for the bootstrap
    points, start = static_steps()
    bump = (WARMUP + RECORD - 1) * PERIOD + 13e-9
    points += [(bump, 0.0), (bump + 1e-9, OVERRANGE), (stop, OVERRANGE)]
    pwl = {side: " ".join(f"{t:.6g} {sign * v / 2 + 0.0:.6g}" for t, v in points) for side, sign in (("p", 1), ("n", -1))}
    probes = PROBES + [net for net in nets if net != "0"]
    options = f"method=gear reltol={reltol} trtol={trtol} maxord=2 klu" + (f" vntol={vntol}" if vntol else "")
    return f"""ramres sdr: static conversions, then a near-full-scale sine, 7 cycles in 64 conversions
.include {header}
.include {netlist}
.param period={PERIOD}
{bench}
{trapped}
vclk clk_s 0 pulse(0 {{vdd}} 0 50p 50p {{period/2-50p}} {{period}})

* static levels {", ".join(f"{v:+.2f}" for v in STATIC)} V, then the sine at -0.5 dBFS, then one conversion at {OVERRANGE} V
vsin_p sin_p 0 sin({{vcm}} {AMPLITUDE / 2} {fin} {start:.6g} 0 0)
vsin_n sin_n 0 sin({{vcm}} {-AMPLITUDE / 2} {fin} {start:.6g} 0 0)
vstep_p vin_p sin_p pwl({pwl["p"]})
vstep_n vin_n sin_n pwl({pwl["n"]})

.control
set num_threads=1
option {options}
save {" ".join(probes)}
tran 10p {stop:.6g} 0 50p uic
linearize
wrdata sdr.dat {" ".join(probes)}
echo "sdr: waveforms written"
.endc
.end
"""


def start_ngspice(path):
    print(f"sdr: running {path}", flush=True)
    log = open(path + ".log", "w")
    return subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                            stdout=log, stderr=subprocess.STDOUT, text=True)


# An aborted analysis, a failed measure that keeps its old value, or a dropped preset still lets a
# control block run on to its last echo, so the log is read for them too.
NGSPICE_TROUBLE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                             r"ic on non-existent node|measure .* failed", re.I | re.M)


def finish_ngspice(process, path, done):
    code = process.wait()
    log = open(path + ".log").read()
    trouble = NGSPICE_TROUBLE.search(log)
    if code != 0 or done not in log or trouble:
        tail = trouble.group(0) if trouble else "\n".join(log.splitlines()[-15:])
        raise SystemExit(f"sdr: ngspice failed on {os.path.basename(path)}\n{tail}")
    return log


def spice_number(text):
    """A SPICE value such as 6.4u, 6.4e-6 or 0.5 in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def block_deck(name, header, netlist, folder, source=ROOT, code=None):
    """A block bench of benches/ with the corner's models and the stage's cells, in a folder of its own."""
    title, body = open(os.path.join(source, f"benches/{name}.sp")).read().split("\n", 1)
    if code is not None:
        body, count = re.subn(r"\bbias_code=\d+", f"bias_code={code}", body)
        if name != "offset" and count != 1:
            raise SystemExit(f"sdr: benches/{name}.sp sets bias_code {count} times, once expected")
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    path = os.path.join(folder, name, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n{body}")
    return path


def array_ratios(netlist):
    """(Cs + Cf) / Cf and Cs / Cf of the array, from the areas of its cap_cmim units on both sides."""
    _, body = subckt(read_netlist(netlist), "mdac_array")
    area = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            continue
        values = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        try:
            size = spice_number(values["w"]) * spice_number(values["l"]) * spice_number(values.get("m", "1"))
        except (KeyError, ValueError) as error:
            raise SystemExit(f"sdr: cannot read the size of {fields[0]} in mdac_array: {error}")
        for plate in fields[1:3]:
            area[plate.lower()] = area.get(plate.lower(), 0.0) + size
    sampling = [area.get(f"in_s_{side}", 0.0) for side in "pn"]
    flip = [area.get(f"in_f_{side}", 0.0) for side in "pn"]
    if min(sampling + flip) <= 0:
        raise SystemExit("sdr: mdac_array has no cap_cmim on one of in_s_p, in_f_p, in_s_n, in_f_n")
    cs, cf = sum(sampling), sum(flip)
    return (cs + cf) / cf, cs / cf


def loop_transfer(path, vdd, warmup=6):
    """The loop run's settled summing node against its output, fitted as the model's transfer."""
    names = ["vin_p", "vin_n", "vout_p", "vout_n", "x_p", "x_n", "phi1e", "phi2", "clk", "cmc"]
    time, wave = waves.read_wrdata(path, names)
    half = vdd / 2
    samples = waves.edges(time, wave["phi1e"], half, rising=False)
    starts = waves.edges(time, wave["phi2"], half, rising=True)
    ends = waves.edges(time, wave["clk"], half, rising=True)
    pairs = [(starts[starts > s][0], ends[ends > s][0]) for s in samples if np.any(ends > s) and np.any(starts > s)]
    if len(pairs) < warmup + 18:
        raise SystemExit(f"sdr: the loop run holds {len(pairs)} conversions, {warmup + 18} expected")
    vx_wave = wave["x_p"] - wave["x_n"]
    vo_wave = wave["vout_p"] - wave["vout_n"]
    vo = np.array([waves.at(time, vo_wave, end) for _, end in pairs[warmup:]])
    vx = np.array([waves.at(time, vx_wave, end) for _, end in pairs[warmup:]])
    beta = beta_of(time, vx_wave, vo_wave, pairs[warmup:])
    return model.fit_transfer(vo, vx, beta)


def offsets(log):
    """Threshold errors of the two comparators in volts, from the offset bench's log."""
    found = {}
    for name in ("upper_mv", "lower_mv"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise SystemExit(f"sdr: the offset run printed no {name}")
        found[name] = 1e-3 * float(match.group(1))
    return found["upper_mv"], found["lower_mv"]


def run_blocks(header, netlist, folder, vdd, temp, source=ROOT, code=None):
    """Block runs of the corner, one after another, and the model's stage from them."""
    print("sdr: block runs for the model: loop, noise, offset", flush=True)
    logs = {}
    for name, done in (("loop", "loop: waveforms written"), ("noise", "noise: runs done"),
                       ("offset", "resolution_mv = ")):
        path = block_deck(name, header, netlist, folder, source, code)
        logs[name] = finish_ngspice(start_ngspice(path), path, done)
    try:
        terms = noise.read(os.path.join(folder, "noise", "noise.dat"), temp, vdd)
    except (OSError, waves.WaveError, ValueError) as error:
        raise SystemExit(f"sdr: {error}")
    upper, lower = offsets(logs["offset"])
    sampling, dac = array_ratios(netlist)
    transfer = loop_transfer(os.path.join(folder, "loop", "loop.dat"), vdd)
    return model.Stage(sampling, dac, transfer, 1e-6 * terms["input_uv"], upper, lower)


def model_figures(stage):
    transfer = stage.transfer
    level = 0.3 / stage.sampling
    vo, _, _ = model.convert(stage, np.array([-level, level]), code=0)
    missing, dnl = model.linearity(stage)
    return {
        "model_sdr_db": model.stage_sdr(stage, RECORD, CYCLES),
        "pipeline_missing_codes": missing,
        "pipeline_dnl_lsb": dnl,
        "pipeline_sndr_db": model.pipeline_sndr(stage),
        "model_hd3_dbc": model.hd3_dbc(stage),
        "model_settle_mv": 1e3 * model.settling_error(stage),
        "model_gain": float(vo[1] - vo[0]) / (2 * level),
        "model_open_loop_gain": abs(transfer.gain),
        "model_cube_per_v2": transfer.cube,
        "model_scatter_uv": 1e6 * transfer.scatter,
        "model_beta": transfer.beta,
        "model_noise_uv": 1e6 * stage.noise,
        "model_upper_offset_mv": 1e3 * stage.upper_offset,
        "model_lower_offset_mv": 1e3 * stage.lower_offset,
        "model_sampling_ratio": stage.sampling,
    }


def beta_of(time, vx, vo, windows):
    """Feedback factor from how the summing node follows the output inside amplify phases."""
    slopes = []
    for start, end in windows:
        span = (time > start + 0.5e-9) & (time < end - 0.2e-9)
        if np.ptp(vo[span]) > 0.05:
            slopes.append(np.polyfit(vo[span], vx[span], 1)[0])
    if not slopes:
        raise SystemExit("sdr: no amplify phase moved enough to measure beta")
    return abs(float(np.median(slopes)))


def code_of(time, wave, when, half):
    if waves.at(time, wave["d1"], when) > half:
        return 1
    return 0 if waves.at(time, wave["d0"], when) > half else -1


def measure(time, wave, vdd, devices):
    half = vdd / 2
    samples = waves.edges(time, wave["phi1e"], half, rising=False)
    # amplify ends at the clock edge that starts the phases, before they disturb the outputs
    ends = waves.edges(time, wave["clk"], half, rising=True)
    starts = waves.edges(time, wave["phi2"], half, rising=True)
    # number each conversion by the clock period in which it samples
    pairs = {}
    for sample in samples:
        later = ends[ends > sample]
        begun = starts[(starts > sample)]
        if later.size and begun.size:
            pairs[int(sample // PERIOD)] = (sample, begun[0], later[0])
    missing = [k for k in range(SETTLING, WARMUP + RECORD + 1) if k not in pairs]
    if missing:
        raise SystemExit(f"sdr: conversions {missing} are missing from the record")
    record = [pairs[k] for k in range(WARMUP, WARMUP + RECORD)]
    over = pairs[WARMUP + RECORD]
    static = [pairs[SETTLING + HELD * (index + 1) - 1] for index in range(len(STATIC))]

    vx_wave = wave["x_p"] - wave["x_n"]
    vo_wave = wave["vout_p"] - wave["vout_n"]
    vin = np.array([waves.at(time, wave["vinp"] - wave["vinn"], s) for s, _, _ in record])
    vo = np.array([waves.at(time, vo_wave, e) for _, _, e in record])
    vx = np.array([waves.at(time, vx_wave, e) for _, _, e in record])
    code = np.array([code_of(time, wave, e, half) for _, _, e in record])
    sampled = np.array([waves.at(time, wave["in_s_p"] - wave["in_s_n"], s) for s, _, _ in record])

    # stage DC gain from the last of each static level's conversions, against the source's own levels
    # because the input pin carries millivolts of sampling glitch around the sampling instant
    static_out = [waves.at(time, vo_wave, e) for _, _, e in static]
    static_code = [code_of(time, wave, e, half) for _, _, e in static]
    dc_gain, static_errors = sdr.dc_gain(static_out, STATIC, static_code)

    beta = beta_of(time, vx_wave, vo_wave, [(b, e) for _, b, e in record])
    sdr_db, a_ol = sdr.estimate(vx, vo, beta)
    sine_gain, _ = residue.fit(vo, vin, code)
    fft_db = sdr.fft_sdr(vo, code, residue.VREF, dc_gain, CYCLES)
    dac_gain, free_db = sdr.free_staircase(vo, code, residue.VREF, CYCLES)
    half_a, _ = sdr.estimate(vx[:RECORD // 2], vo[:RECORD // 2], beta)
    half_b, _ = sdr.estimate(vx[RECORD // 2:], vo[RECORD // 2:], beta)

    # sampler distortion from the bottom-plate voltage held at the sampling instant
    spectrum = np.abs(np.fft.rfft(sampled - sampled.mean())) ** 2
    tone = spectrum[CYCLES]
    harmonics = [spectrum[(h * CYCLES) % RECORD if (h * CYCLES) % RECORD <= RECORD // 2 else RECORD - (h * CYCLES) % RECORD]
                 for h in range(2, 6)]
    thd = 10 * np.log10(sum(harmonics) / tone)

    # power of the stage and its phase drivers over the record, references included
    t0, t1 = record[0][0], record[-1][0]
    span = (time >= t0) & (time <= t1)
    supply = {"i_vdd": vdd, "i_vrefp": 0.9, "i_vcm": 0.6, "i_vrefn": 0.3}
    supply["i_vrefp"] = float(os.environ.get("SIGNOFF_VREFP", 0.9))
    supply["i_vcm"] = float(os.environ.get("SIGNOFF_VCM", 0.6))
    supply["i_vrefn"] = float(os.environ.get("SIGNOFF_VREFN", 0.3))
    power = sum(-np.trapezoid(wave[name][span], time[span]) * volts for name, volts in supply.items()) / (t1 - t0)

    # largest voltage across any two terminals of a bootstrap device, over the whole run
    largest = 0.0
    for _, nets in devices:
        for i in range(4):
            for j in range(i + 1, 4):
                a, b = wave.get(nets[i]), wave.get(nets[j])
                if a is not None and b is not None:
                    largest = max(largest, float(np.max(np.abs(a - b))))

    common = (wave["vout_p"] + wave["vout_n"]) / 2
    return {
        "sdr_db": sdr_db,
        "fft_sdr_db": fft_db,
        "fft_gap_db": abs(sdr_db - fft_db),
        "power_mw": 1e3 * power,
        "beta": beta,
        "a_ol": a_ol,
        "dc_gain": dc_gain,
        "sine_gain": sine_gain,
        "dac_gain": dac_gain,
        "step_error_uv": 1e6 * (dac_gain - dc_gain) * residue.VREF,
        "fft_free_sdr_db": free_db,
        **{f"static_{'mzp'[int(c) + 1]}_error_mv": 1e3 * e for c, e in zip(static_code, static_errors)},
        "sdr_first_half_db": half_a,
        "sdr_second_half_db": half_b,
        "sampler_thd_dbc": thd,
        "boot_vmax_v": largest,
        "overrange_code": 1 if waves.at(time, wave["d1"], over[2]) > half else 0,
        "cm_first_mv": 1e3 * (waves.at(time, common, record[0][2]) - 0.6),
        "cm_last_mv": 1e3 * (waves.at(time, common, record[-1][2]) - 0.6),
        "cmc_first_v": waves.at(time, wave["cmc"], record[0][0]),
        "cmc_last_v": waves.at(time, wave["cmc"], record[-1][0]),
        "cmc_move_mv": commonmode.cmc_move_mv(time, wave["cmc"], [s for s, _, _ in record]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", default="1e-5")
    parser.add_argument("--vntol", help="ngspice's default unless given")
    # The FFT agreement is judged at tt only, and trtol=50 moved its reference there by 1.6 dB, so tt keeps
    # ngspice's default; the other corners judge the estimator alone and take trtol=50 like settle.
    tight = os.environ.get("SIGNOFF_CORNER", "tt") == "tt"
    parser.add_argument("--trtol", default="7" if tight else "50")
    parser.add_argument("--source", default=ROOT, help="a tree whose stage netlist and bench includes are simulated")
    parser.add_argument("--model-only", action="store_true", help="run the block runs and the model, not the stage")
    parser.add_argument("--check", action="store_true", help="fail when the model's pipeline misses a code")
    parser.add_argument("--code", type=int, choices=range(16), help="bias code of the block runs (model only)")
    args = parser.parse_args()
    if args.code is not None and not args.model_only:
        raise SystemExit("sdr: --code applies to the model's block runs alone")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        raise SystemExit("sdr: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # start the stage's transient, and run the blocks beside it on a second core
    if not args.model_only:
        devices = bootstrap_devices(netlist, args.source)
        nets = sorted({net for _, pins in devices for net in pins})
        path = os.path.join(folder, "sdr.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, nets, args.reltol, args.vntol, args.trtol, args.source))
        stage_run = start_ngspice(path)
    try:
        stage = run_blocks(header, netlist, folder, vdd, temp, args.source, args.code)
        figures = model_figures(stage)
    except (ArithmeticError, ValueError) as error:
        # A loop that does not settle has no transfer to fit, so the model gives no figure at this corner,
        # and the rows on its figures fail here.
        print(f"sdr: the model has no figures at this corner: {error}", flush=True)
        figures = {}
    except BaseException:
        if not args.model_only:
            stage_run.kill()
        raise

    if not args.model_only:
        finish_ngspice(stage_run, path, "sdr: waveforms written")
        probes = [net for net in nets if net != "0"]
        time, wave = waves.read_wrdata(os.path.join(folder, "sdr.dat"), NAMES + probes)
        wave["0"] = np.zeros_like(time)
        figures = {**measure(time, wave, vdd, devices), **figures}
        if "model_sdr_db" in figures:
            figures["model_gap_db"] = abs(figures["model_sdr_db"] - figures["sdr_db"])
    if args.model_only and not figures:
        raise SystemExit("sdr: the model has no figures")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.check and figures.get("pipeline_missing_codes", 1) != 0:
        raise SystemExit(f"sdr: the model's pipeline has {figures.get('pipeline_missing_codes', 'unknown')} missing codes")


if __name__ == "__main__":
    main()
