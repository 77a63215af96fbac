#!/usr/bin/env python3
"""Real-number model fitted to the transistors at one corner and compared with them on the sfdr record."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import held  # noqa: E402
import modelfit  # noqa: E402
from modelfit import FitError  # noqa: E402

PERIOD = 500e-9
FIRST_RISE = 250.5e-9
FIRST_FALL = 500.5e-9
CHANGE = 125e-9
EDGE = 1e-9
TONE_STEP = 2e-9
TONE_HZ = 23 / 64 * 2e6
FIT_STOP = 26.1e-6
SFDR_SKIP = 8
SFDR_POINTS = 64
# ngspice reads .spiceinit from its working folder: one thread, as for the decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# one entry a sample: range pin, kind and level; range 2 first, since range 1 shows a slow offset tail after enable
FIT_SEQUENCE = (
    [(1, "idle", 0.0)] * 6
    + [(1, "level", v) for v in (0.3, -0.3, 0.3, 0.0, -0.15, 0.225, -0.225, 0.075)]
    + [(1, "over", 0.6), (1, "level", 0.0), (1, "level", 0.0)]
    + [(1, "over", -0.6), (1, "level", 0.0), (1, "level", 0.0)]
    + [(1, "tone", 0.275)] * 8
    + [(0, "idle", 0.0), (0, "level", 0.0)]
    + [(0, "level", v) for v in (0.6, -0.6, 0.6, 0.0, -0.3, 0.45, -0.45, 0.15)]
    + [(0, "over", 0.9), (0, "level", 0.0), (0, "level", 0.0)]
    + [(0, "over", -0.9), (0, "level", 0.0), (0, "level", 0.0)]
    + [(0, "tone", 0.55)] * 8
)

# 1.5 times full scale of each sign in each range, mid-scale around them
OVERRANGE_SEQUENCE = (
    [(0, "idle", 0.0)] * 6
    + [(0, "over", 0.9)] + [(0, "level", 0.0)] * 4
    + [(0, "over", -0.9)] + [(0, "level", 0.0)] * 4
    + [(1, "idle", 0.0), (1, "level", 0.0)]
    + [(1, "over", 0.45)] + [(1, "level", 0.0)] * 4
    + [(1, "over", -0.45)] + [(1, "level", 0.0)] * 4
)


class BenchError(Exception):
    pass


def rise(k):
    return FIRST_RISE + k * PERIOD


def sample_index(times, first):
    return np.rint((np.asarray(times) - first) / PERIOD).astype(int)


def stimulus(sequence):
    """Input points, range-pin points and the start of each tone, one level a sample changed in mid hold phase."""
    points = [(0.0, 0.0)]
    ranges = [(0.0, sequence[0][0])]
    tones = {}
    k = 0
    while k < len(sequence):
        pin, kind, level = sequence[k]
        change = k * PERIOD - CHANGE if k else 0.0
        if k and pin != ranges[-1][1]:
            ranges += [(change, ranges[-1][1]), (change + EDGE, pin)]
        if kind == "tone":
            end = k
            while end < len(sequence) and sequence[end][1:] == ("tone", level) and sequence[end][0] == pin:
                end += 1
            start = change + EDGE
            stop = end * PERIOD - CHANGE
            points.append((change, points[-1][1]))
            for t in np.arange(start, stop, TONE_STEP):
                points.append((float(t), level * math.sin(2 * math.pi * TONE_HZ * (t - start))))
            for j in range(k, end):
                tones[j] = (level, start)
            k = end
            continue
        if k and level != points[-1][1]:
            points += [(change, points[-1][1]), (change + EDGE, level)]
        k += 1
    return points, ranges, tones


def pwl(name, nodes, points, scale=1.0):
    lines = [f"{name} {nodes} pwl("]
    for t, v in points:
        lines.append(f"+ {t:.6e} {v * scale:.9g}")
    lines.append("+ )")
    return "\n".join(lines)


def start_ngspice(folder, name, deck_text):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck_text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def run_ngspice_all(runs):
    """Run each (folder, name, deck text) as its own ngspice at once, wait for all, and return their logs."""
    processes = []
    try:
        for folder, name, deck_text in runs:
            processes.append(start_ngspice(folder, name, deck_text))
        for process in processes:
            process.wait()
    except BaseException:
        # leave no simulation running behind a bench that stops
        for process in processes:
            process.kill()
            process.wait()
        raise

    logs = []
    for (folder, name, _), process in zip(runs, processes):
        log = (folder / f"{name}.log").read_text()
        if process.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
            raise BenchError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
        logs.append(log)
    return logs


def run_ngspice(folder, name, deck_text):
    return run_ngspice_all([(folder, name, deck_text)])[0]


def deck(path, header, netlist):
    """A bench deck with the corner's header and netlist, sh_top from the project."""
    lines = Path(path).read_text().splitlines()
    body = [line.replace(".include circuits/", f".include {ROOT}/circuits/") for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def load_columns(path, names):
    wave = held.load(path)
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: missing column {', '.join(missing)}")
    data = np.array(rows[1:], dtype=float)
    return wave, {name: data[:, header.index(name)] for name in names}


def held_by_index(wave):
    samples = held.held_samples(wave)
    return dict(zip(sample_index(samples.rise, FIRST_RISE), samples.vout)), samples


def held_output(outputs, k):
    if k not in outputs:
        raise FitError(f"no held sample {k} in the fit record")
    return outputs[k]


def linear_samples(sequence, pin):
    """Levels of one range that follow a sample of the same range that was not over-range."""
    indices = [k for k, (p, _, _) in enumerate(sequence) if p == pin]
    after_over = {k + 1 for k in indices if sequence[k][1] == "over"}
    return [k for k in indices if sequence[k][1] == "level" and k not in after_over and k > indices[0]]


def fit_linear(sequence, outputs, pin):
    """Gain, memory and offset of one range from the held samples of its levels."""
    linear = linear_samples(sequence, pin)
    return modelfit.linear([held_output(outputs, k) for k in linear], [held_output(outputs, k - 1) for k in linear],
                           [sequence[k][2] for k in linear])


def fit(folder, vdd, sequence=FIT_SEQUENCE):
    wave, extra = load_columns(folder / "wave.dat", ["ven", "vpok", "vp1e", "vp1", "vp2"])
    outputs, samples = held_by_index(wave)
    level = vdd / 2
    time = wave.time
    rises = held.crossings(time, wave.vclk, level, rising=True)
    falls = held.crossings(time, wave.vclk, level, rising=False)

    parameters = {
        "APERTURE_NS": modelfit.mean_delay(rises, held.crossings(time, extra["vp1e"], level, False), 20e-9),
        "HOLD_START_NS": modelfit.mean_delay(rises, held.crossings(time, extra["vp2"], level, True), 20e-9),
        "SAMPLE_START_NS": modelfit.mean_delay(falls, held.crossings(time, extra["vp1"], level, True), 40e-9),
    }
    pok = held.crossings(time, extra["vpok"], level, rising=True)
    enable = held.crossings(time, extra["ven"], level, rising=True)
    if not pok.size or not enable.size:
        raise FitError("pok or en never rises")
    parameters["WAKE_NS"] = pok[0] - enable[0]

    def output(k):
        return held_output(outputs, k)

    points, _, tones = stimulus(sequence)
    events, next_errors, clipped = [], [], []
    for pin in (0, 1):
        indices = [k for k, (p, kind, _) in enumerate(sequence) if p == pin]
        linear = linear_samples(sequence, pin)
        gain, memory, offset = fit_linear(sequence, outputs, pin)
        suffix = str(pin + 1)
        parameters["GAIN" + suffix] = gain
        parameters["MEMORY" + suffix] = memory
        parameters["OFFSET" + suffix + "_MV"] = offset * 1e3

        for k in indices:
            if sequence[k][1] == "over":
                ideal = memory * output(k - 1) + gain * sequence[k][2] + offset
                overdrive = ideal - output(k)
                expected = memory * output(k) + gain * sequence[k + 1][2] + offset
                events.append(overdrive)
                next_errors.append(output(k + 1) - expected)
                clipped.append(abs(output(k)))

        tone = [k for k in indices if k in tones]
        inputs = [(output(k) - memory * output(k - 1) - offset) / gain for k in tone]
        amplitude, start = tones[tone[0]]
        instants = rise(np.array(tone)) + parameters["APERTURE_NS"]
        parameters["TRACK" + suffix + "_NS"] = modelfit.tracking(inputs, amplitude, TONE_HZ, start, instants)

        # settling of the full-scale steps of this range
        rates, taus = [], []
        steps = [k for k in linear if abs(sequence[k][2] - sequence[k - 1][2]) >= (1.2 if pin == 0 else 0.6) - 1e-9]
        if not steps:
            raise FitError(f"no full-scale step in range {pin + 1}")
        for k in steps:
            start_time = rise(k) + parameters["HOLD_START_NS"]
            window = (time >= start_time) & (time <= start_time + 240e-9)
            rate, tau = modelfit.settling(time[window], wave.vout[window], start_time, output(k))
            rates.append(rate)
            taus.append(tau)
        parameters["TAU" + suffix + "_NS"] = float(np.mean(taus))
        parameters.setdefault("rates", []).extend(rates)

    parameters["SLEW_V_PER_US"] = float(np.mean(parameters.pop("rates"))) * 1e-6
    events = np.array(events)
    hard = np.abs(events) > 5e-3
    parameters["clipped_events"] = int(np.count_nonzero(hard))
    if hard.any():
        parameters["SWING_V"] = float(np.mean(np.array(clipped)[hard]))
        parameters["RECOVERY"] = modelfit.recovery(np.array(next_errors)[hard], events[hard])
    else:
        parameters["SWING_V"] = 10.0
        parameters["RECOVERY"] = 0.0

    for name in ("APERTURE_NS", "HOLD_START_NS", "SAMPLE_START_NS", "WAKE_NS", "TRACK1_NS", "TRACK2_NS",
                 "TAU1_NS", "TAU2_NS"):
        parameters[name] *= 1e9
    return parameters


def noise_uv(log):
    found = re.findall(r"^vn_uv = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the noise deck printed no vn_uv")
    return float(found[0])


def write_stimulus(path, points, ranges, enable_at, stop):
    """Model stimulus: time_ns vin range en iref, with the input at 1 ns or finer."""
    times = np.union1d(np.arange(0.0, stop, 1e-9), [t for t, _ in points if t < stop])
    values = np.interp(times, [t for t, _ in points], [v for _, v in points])
    range_times = np.array([t for t, _ in ranges])
    range_values = np.array([v for _, v in ranges])
    with open(path, "w") as out:
        for t, v in zip(times, values):
            pin = int(range_values[np.searchsorted(range_times, t, side="right") - 1])
            out.write(f"{t * 1e9:.4f} {v:.9f} {pin} {int(t >= enable_at)} 1\n")


def compile_model(folder, parameters, noise=False):
    defines = [f"-Pmodel_tb.{name}={value!r}" for name, value in parameters.items() if name.isupper()]
    defines.append(f"-Pmodel_tb.NOISE={int(noise)}")
    command = (["iverilog", "-g2012", "-DFUNCTIONAL", "-o", "model.vvp", "-s", "model_tb"] + defines
               + [str(ROOT / "tb/model_tb.sv"), str(ROOT / "model/sh_model.sv"), str(ROOT / "rtl/sh_seq.sv"),
                  str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")])
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed, see {folder / 'iverilog.log'}")


def run_model(folder, name):
    result = subprocess.run(["vvp", "-n", "model.vvp", f"+stimulus={name}.stim", f"+samples={name}.held"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model_tb: done" not in result.stdout:
        raise BenchError(f"the model run {name} failed, see {folder / (name + '.vvp.log')}")
    rows = [line.split() for line in (folder / f"{name}.held").read_text().splitlines()[1:]]
    try:
        data = np.array([[float(row[0]), float(row[1])] for row in rows])
    except (ValueError, IndexError):
        raise BenchError(f"unreadable model samples in {name}.held") from None
    if not data.size:
        raise BenchError(f"the model run {name} held no sample")
    return dict(zip(sample_index(data[:, 0] * 1e-9 - held.HOLD_DELAY, FIRST_FALL), data[:, 1]))


def sfdr_input(path):
    """Amplitude and frequency of the sine of the sfdr deck."""
    text = Path(path).read_text()
    match = re.search(r"^vd\s+vd\s+0\s+sin\(\s*0\s+(\S+)\s+(\S+)\s*\)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{path}: no sine source vd")
    scale = {"k": 1e3, "meg": 1e6, "": 1.0}
    frequency = re.fullmatch(r"([\d.]+)(k|meg|)", match.group(2).lower())
    if not frequency:
        raise BenchError(f"{path}: unreadable frequency {match.group(2)}")
    return float(match.group(1)), float(frequency.group(1)) * scale[frequency.group(2)]


def signoff_corner():
    """Run folder, header, netlist and supply that signoff sets for one corner; a KeyError names a missing one."""
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def main():
    try:
        folder, header, netlist, vdd = signoff_corner()
    except KeyError as error:
        print(f"model.py: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        # block simulations at this corner, each its own ngspice
        points, ranges, _ = stimulus(FIT_SEQUENCE)
        if len(FIT_SEQUENCE) * PERIOD + FIRST_FALL - PERIOD + held.HOLD_DELAY > FIT_STOP:
            raise BenchError("the fit sequence outlasts the fit deck")
        fit_folder = folder / "fit"
        noise_folder = folder / "noise"
        sfdr_folder = folder / "sfdr"
        for run_folder in (fit_folder, noise_folder, sfdr_folder):
            run_folder.mkdir(exist_ok=True)
        (fit_folder / "stimulus.sp").write_text(
            pwl("vd", "vd 0", points) + "\n" + pwl("vrange", "ranges 0", ranges, scale=vdd) + "\n")
        _, noise_log, _ = run_ngspice_all([
            (fit_folder, "run", deck(ROOT / "benches/model_fit.sp", header, netlist)),
            (noise_folder, "noise", deck(ROOT / "benches/noise.sp", header, netlist)),
            (sfdr_folder, "run", deck(ROOT / "benches/sfdr.sp", header, netlist)),
        ])
        parameters = fit(fit_folder, vdd)
        parameters["NOISE_UV"] = noise_uv(noise_log)

        transistors = held.held_samples(held.load(sfdr_folder / "wave.dat"),
                                        minimum=SFDR_SKIP + SFDR_POINTS).after(SFDR_SKIP)
        record = dict(zip(sample_index(transistors.fall[:SFDR_POINTS], FIRST_FALL), transistors.vout[:SFDR_POINTS]))

        # the model over the same records
        compile_model(folder, parameters)
        amplitude, frequency = sfdr_input(ROOT / "benches/sfdr.sp")
        times = np.arange(0.0, 36.1e-6, 1e-9)
        write_stimulus(folder / "sfdr.stim", list(zip(times, amplitude * np.sin(2 * math.pi * frequency * times))),
                       [(0.0, 0)], 200.5e-9, 36.1e-6)
        model = run_model(folder, "sfdr")
        missing = sorted(set(record) - set(model))
        if missing:
            raise BenchError(f"the model held no sample {missing[0]} of the sfdr record")
        err = modelfit.rms([model[k] - record[k] for k in record])

        write_stimulus(folder / "fit.stim", points, ranges, 200.5e-9, FIT_STOP)
        fitted = run_model(folder, "fit")
        fit_outputs, _ = held_by_index(held.load(fit_folder / "wave.dat"))
        compared = [k for k in range(6, len(FIT_SEQUENCE)) if k in fit_outputs]
        fit_err = modelfit.rms([fitted[k] - fit_outputs[k] for k in compared if k in fitted])

        over_points, over_ranges, _ = stimulus(OVERRANGE_SEQUENCE)
        write_stimulus(folder / "overrange.stim", over_points, over_ranges, 200.5e-9,
                       len(OVERRANGE_SEQUENCE) * PERIOD + FIRST_FALL)
        over = run_model(folder, "overrange")
        counts = []
        for k, (_, kind, _) in enumerate(OVERRANGE_SEQUENCE):
            if kind == "over":
                settled = over[k - 1]
                counts.append(modelfit.recovery_count([over[k + j] - settled for j in range(1, 5)]))
    except (BenchError, FitError, held.WaveError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print(f"err_mv_rms = {err * 1e3:.4f}")
    print(f"fit_err_mv_rms = {fit_err * 1e3:.4f}")
    print(f"memory = {max(abs(parameters['MEMORY1']), abs(parameters['MEMORY2'])):.6f}")
    print(f"overrange_samples = {max(counts)}")
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
