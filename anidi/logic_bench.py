"""Logic bench: anidi_logic in Verilator against the estimator reference, conversion by conversion."""
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from anidi import estimator, model
from anidi.bench import BenchError, run_folder

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "rtl" / "anidi_weights.svh"
TESTBENCH = "tests/logic_tb.sv"
RTL = ["rtl/anidi_logic.sv", "rtl/weight_estimator.sv", "rtl/output_adder.sv", "rtl/sar_sequencer.sv", "rtl/lfsr16.sv"]

# input-referred noise of the conversions, in LSB rms
NOISE_LSB = 0.1

# errors of the simulated array at each calibrated transition, in LSB, on top of its mismatch
PLANTED = {7: 0.5, 8: -0.5, 9: 0.5, 10: -0.5}

# one calibrated transition of each bit in nominal raw code, both halves of the range among them
TRANSITIONS = {10: 512, 9: 752, 8: 400, 7: 560}
DC_OFFSETS = (-2.0, -1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0, 2.0)

SINE_RECORDS = 4
DC_CONVERSIONS = 4096
MOVE_LIMIT_LSB = 0.25


@dataclass
class Stream:
    """Inputs or raw codes of one simulation, with the segment and CAL_EN of each conversion."""
    name: str
    segments: list
    inputs: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    cal_en: list = field(default_factory=list)
    raw_codes: list = field(default_factory=list)

    def add(self, segment, fraction=None, raw=None, cal_en=None):
        count = len(fraction) if raw is None else len(raw)
        self.inputs.append(np.full(count, np.nan) if fraction is None else np.asarray(fraction, float))
        self.raw_codes.append(raw)
        self.labels.append(np.full(count, self.segments.index(segment)))
        self.cal_en.append(np.ones(count, bool) if cal_en is None else np.asarray(cal_en, bool))


def header_weights(path=HEADER):
    """Default weights of anidi_logic, b0..b10 and the dither, as the header gives them."""
    values = dict(re.findall(r"^`define ANIDI_(\w+) (-?\d+)$", Path(path).read_text(), re.M))
    try:
        weights = np.array([int(values[f"WEIGHT{bit}"]) for bit in range(11)], np.int64)
        dither_weights = np.array([int(values[f"DITHER_WEIGHT{bit}"]) for bit in range(3)], np.int64)
    except KeyError as missing:
        raise BenchError(f"{path}: no {missing}") from None
    return weights, dither_weights


def side_weights(weights, planted=None, rng=None):
    """Top-plate steps of both sides for an array of the given weights, mismatched if rng is given.

    The planted jump errors are turned into weight errors smallest bit first, because each
    calibrated weight holds the weights below it.
    """
    side = np.asarray(weights, float) / np.sum(weights)
    sides = [side.copy(), side.copy()]
    if rng is not None:
        errors = model.unit_errors(rng, 1, "tt")[0]
        sides = [model.mismatched_weights(side, errors[0])[0], model.mismatched_weights(side, errors[1])[0]]
    lsb = 1.0 / 1023
    added = 0.0
    for bit in estimator.CALIBRATED:
        step = (planted or {}).get(bit, 0.0) * lsb + added
        for weights_side in sides:
            weights_side[bit] += step
        added += step
    return sides


def fraction_of(code):
    """Input fraction whose raw code averages the given code over the dither."""
    return (np.asarray(code, float) - 1.75 - model.ZERO_CODE) / model.SPAN_CODE


def convert(stream, sides, seed):
    """Raw decisions of a whole stream, with the dither of each completed conversion."""
    fraction = np.concatenate(stream.inputs)
    count = fraction.size
    dither = model.dither_bits(model.lfsr_states(count))
    rng = np.random.default_rng([seed, 0x10C1C])
    noise = NOISE_LSB * 2.0 / 1023
    raw = np.zeros((count, 11), np.int64)
    start = 0
    for part, given in zip(stream.inputs, stream.raw_codes):
        stop = start + part.size
        if given is None:
            raw[start:stop] = model.convert(part, dither[start:stop], sides[0], sides[1], noise=noise, rng=rng)
        else:
            raw[start:stop] = given
        start = stop
    return raw, dither, np.concatenate(stream.labels), np.concatenate(stream.cal_en)


def sine_stream(records=SINE_RECORDS):
    stream = Stream("sine", ["sine"])
    for _ in range(records):
        stream.add("sine", model.sine_fraction(model.RECORD, model.CYCLES))
    return stream


def dc_stream(length=DC_CONVERSIONS):
    """A sine to learn on, then DC inputs at and near one transition of each bit, then
    channels multiplexed in turn: the four transitions, and fine staircases about each of them."""
    stream = Stream("dc", ["dc_sine", "dc", "multiplexed_dc"])
    stream.add("dc_sine", model.sine_fraction(model.RECORD, model.CYCLES))
    for code in TRANSITIONS.values():
        for offset in DC_OFFSETS:
            stream.add("dc", np.full(length, fraction_of(code + offset)))
    channels = [
        [code for code in TRANSITIONS.values()],
        [code + 0.25 for code in TRANSITIONS.values()],
        [TRANSITIONS[10] + offset for offset in np.arange(-1.75, 2.0, 0.5)],
        [TRANSITIONS[7] + offset for offset in np.arange(-1.75, 2.0, 0.5)],
        [TRANSITIONS[8] + offset for offset in np.arange(-4.0, 4.1, 0.25)],
        [TRANSITIONS[9] + offset for offset in np.arange(-4.0, 4.1, 0.25)],
    ]
    for levels in channels:
        turn = np.arange(length) % len(levels)
        stream.add("multiplexed_dc", fraction_of(np.asarray(levels)[turn]))
    return stream


def overrange_stream():
    """Ramps past both ends, and the extreme raw codes played directly."""
    stream = Stream("overrange", ["overrange"])
    stream.add("overrange", np.linspace(-1.3, -0.9, 1500))
    stream.add("overrange", np.linspace(0.9, 1.3, 1500))
    extremes = np.array([0, 2047, 1, 2046, 1 << 10, (1 << 10) - 1] * 50)
    stream.add("overrange", raw=(extremes[:, None] >> np.arange(11)) & 1)
    return stream


def busy_inputs(rng, count, bits=estimator.CALIBRATED, span=5.0):
    """Inputs spread evenly over +-span LSB about the transitions of the given bits, a bit a block,
    so that windows close within a few thousand conversions."""
    block = count // len(bits)
    parts = [rng.uniform(-span, span, block) + TRANSITIONS[bit] for bit in bits]
    return fraction_of(np.concatenate(parts))


def cal_en_stream():
    """CAL_EN off for stretches and for single conversions, each in mid-window, and back on."""
    stream = Stream("cal_en", ["cal_en"])
    rng = np.random.default_rng(0xCA1)
    fraction = busy_inputs(rng, 32000)
    cal_en = np.ones(fraction.size, bool)
    cal_en[3000:4000] = False
    cal_en[10000] = False
    cal_en[17000:17050] = False
    cal_en[27000] = False
    stream.add("cal_en", fraction, cal_en=cal_en)
    return stream


def jump_history(weights):
    """Learned jump of each calibrated bit for rows of weights b0..b10."""
    weights = np.asarray(weights, np.int64)
    return {bit: weights[:, list(estimator.ABOVE[bit])].sum(axis=1) - weights[:, list(estimator.BELOW[bit])].sum(axis=1)
            - estimator.ONE for bit in estimator.CALIBRATED}


def code_at(bit, position):
    """Raw decisions of a code at a nominal position from the transition of one bit, with no
    higher bit set."""
    offset = estimator.NOMINAL[estimator.OFFSET_BIT[bit]]
    lower = offset + position if position >= 0 else estimator.NOMINAL[bit] + offset + position
    decisions = np.zeros(11, np.int64)
    decisions[bit] = position >= 0
    for index in range(bit - 1, -1, -1):
        if estimator.NOMINAL[index] <= lower:
            decisions[index] = 1
            lower -= estimator.NOMINAL[index]
    assert lower == 0
    return decisions


def limit_windows():
    """(N0, high flatness, low flatness, N0 before the first N1) of each window played to every bit."""
    window = estimator.WINDOW
    inside, outside = estimator.FLAT_LIMIT, estimator.FLAT_LIMIT + 1
    # a flatness count that wrapped instead of saturating would land on the window
    wrapped = estimator.FLAT_MAX + 1 + window
    top = estimator.DIFFERENCE_MAX
    return [
        (window, window - inside, window - inside, False), (window, window - outside, window, False),
        (window, window + inside, window, False), (window, window + outside, window, False),
        (window, window, window - outside, False), (window, window, window + inside, False),
        (window, window, window + outside, False), (window, wrapped, window, False), (window, window, wrapped, False),
        (top, window, window, True), (top + 1, window, window, True),
        (2 * window - 12, window, window, False), (10, window, window, False),
        (window + 7, window, window, False), (window - 7, window, window, False),
    ]


def limits_stream():
    """Raw codes that close windows with their counts at and beyond each limit of the counters.

    Each bin fills in step with N1 so that N0 - N1 stays small, except where N0 is to come first.
    """
    stream = Stream("limits", ["limits"])
    upper = model.dither_bits(model.lfsr_states(200000))[:, 2] == 1
    positions = {"n0": (-1, 0), "n1": (1, 2), "high": (3, 4), "low": (-3, -2)}
    codes = []
    for bit in estimator.CALIBRATED:
        for n0, high, low, n0_first in limit_windows():
            target = {"n0": n0, "high": high, "low": low, "n1": estimator.WINDOW}
            done = dict.fromkeys(target, 0)

            def behind(kind):
                return done[kind] / target[kind] if target[kind] else 2.0

            while done["n1"] < target["n1"]:
                progress = done["n1"] / target["n1"]
                last = done["n1"] == target["n1"] - 1
                others_done = all(done[kind] == target[kind] for kind in ("n0", "high", "low"))
                if upper[len(codes)]:
                    choices = [kind for kind in ("high", "n1") if done[kind] < target[kind]]
                    if last and not others_done:
                        choices.remove("n1")
                    if n0_first and done["n0"] < target["n0"]:
                        choices = []
                else:
                    choices = [kind for kind in ("n0", "low") if done[kind] < target[kind]]
                    if not (last or n0_first and done["n0"] < target["n0"]):
                        choices = [kind for kind in choices if behind(kind) <= progress]
                kind = min(choices, key=behind) if choices else None
                if kind:
                    position = positions[kind][done[kind] % 2]
                    done[kind] += 1
                else:
                    position = 6 if upper[len(codes)] else -6
                codes.append(code_at(bit, position))
    stream.add("limits", raw=np.array(codes))
    return stream


def power_down_schedule(count, rng):
    """(frame edge, periods before a stop, stop in ns, periods after) of every conversion, or -1."""
    schedule = np.full((count, 4), -1, np.int64)
    schedule[:, 1:] = 0
    events = np.arange(40, count - 40, 97)
    for number, index in enumerate(events):
        edge = number % 16
        kind = number // 16 % 4
        if kind == 0:
            # clock running through power-down
            schedule[index] = (edge, rng.integers(1, 40), 0, 0)
        elif kind == 1:
            # clock stopped and PD released while it is stopped
            schedule[index] = (edge, 0, rng.integers(200, 5000), 0)
        elif kind == 2:
            # clock stopped, restarted, and PD released a few periods later
            schedule[index] = (edge, rng.integers(0, 3), rng.integers(200, 5000), rng.integers(1, 6))
        else:
            # a pulse of 2 ns while the clock waits
            schedule[index] = (edge, 0, 5, 0)
    return schedule


def power_down_stream():
    stream = Stream("power_down", ["power_down"])
    rng = np.random.default_rng(0xD0)
    stream.add("power_down", busy_inputs(rng, 24000))
    return stream


def reference(raw, dither, cal_en, weights, dither_weights):
    """DOUT of each conversion and the weights before and after it."""
    if cal_en.all():
        dout, after = whole_record(raw, dither, weights, dither_weights)
    else:
        dout, after = estimator.run(raw, dither, weights, dither_weights, cal_en)
    before = np.vstack([np.asarray(weights, np.int64)[None, :], after[:-1]])
    return dout, before, after


def whole_record(raw, dither, weights, dither_weights):
    """estimator.run with CAL_EN held high, from the accepted windows of estimator.calibrate."""
    trace, _ = estimator.calibrate(raw, dither, weights)
    count = raw.shape[0]
    learned = estimator.jumps(weights)
    changes = sorted((int(end), bit, int(value)) for bit in estimator.CALIBRATED
                     for end, value in zip(*trace[bit]))
    after = np.empty((count, 11), np.int64)
    dout = np.empty(count, np.int64)
    start = 0
    current = estimator.weights_from_jumps(weights, learned)
    for end in sorted({change[0] for change in changes}) + [count - 1]:
        dout[start:end + 1] = estimator.output(raw[start:end + 1], dither[start:end + 1], current, dither_weights)
        after[start:end] = current
        for when, bit, value in changes:
            if when == end:
                learned[bit] = value
        current = estimator.weights_from_jumps(weights, learned)
        after[end] = current
        start = end + 1
    return dout, after


def write_case(folder, name, raw, dither, cal_en, labels, schedule, dout, before, after):
    words = raw @ (1 << np.arange(11))
    dither_words = dither @ (1 << np.arange(3))
    stimulus = np.column_stack([words, cal_en.astype(np.int64), labels, schedule])
    expected = np.column_stack([dout, words, dither_words, before[:, 7:]])
    stimulus_path = folder / f"{name}.stimulus"
    expected_path = folder / f"{name}.expected"
    with open(stimulus_path, "w") as handle:
        handle.write(f"conversions {raw.shape[0]}\n")
        np.savetxt(handle, stimulus, fmt="%d")
    with open(expected_path, "w") as handle:
        handle.write("weights " + " ".join(str(value) for value in after[-1, 7:]) + "\n")
        np.savetxt(handle, expected, fmt="%d")
    return stimulus_path, expected_path


def build(folder):
    """The testbench with anidi_logic as the header sets it, in folder/obj."""
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", "-O3", "-CFLAGS", "-O2",
               "-Irtl", "--top-module", "logic_tb", "-o", "logic_tb", "--Mdir", str(objects), TESTBENCH, *RTL]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = objects / "logic_tb"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"Verilator build failed, see {folder / 'build.log'}:\n{result.stderr[-2000:]}")
    return binary


def simulate(binary, stimulus_path, expected_path, log_path):
    result = subprocess.run([str(binary), f"+stimulus={stimulus_path}", f"+expected={expected_path}"],
                            capture_output=True, text=True, timeout=1800)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "done at" not in result.stdout:
        raise BenchError(f"{log_path.name}: the simulation did not finish (exit {result.returncode})")
    counts = {}
    for segment, checked, failures in re.findall(r"^segment (\d+) conversions (\d+) failures (\d+)$",
                                                 result.stdout, re.M):
        counts[int(segment)] = (int(checked), int(failures))
    power_downs = re.search(r"^power downs (\d+) dropped (\d+)$", result.stdout, re.M)
    misses = [line for line in result.stdout.splitlines() if line.startswith("miss:")]
    return counts, power_downs and (int(power_downs.group(1)), int(power_downs.group(2))), misses


def largest_move(after, labels, segment, start_weights):
    """Largest departure of the calibrated weights from start_weights within a segment, in LSB."""
    rows = after[labels == segment][:, 7:]
    if rows.size == 0:
        return 0.0
    return float(np.abs(rows - start_weights[7:]).max()) / estimator.ONE


@dataclass
class Run:
    """One simulation: its stream, the conversions played and the reference's answer."""
    stream: Stream
    raw: np.ndarray
    dither: np.ndarray
    labels: np.ndarray
    cal_en: np.ndarray
    schedule: np.ndarray
    dout: np.ndarray
    before: np.ndarray
    after: np.ndarray
    paths: tuple = ()


def prepare(folder, stream, sides, seed, weights, dither_weights):
    raw, dither, labels, cal_en = convert(stream, sides, seed)
    count = raw.shape[0]
    schedule = np.full((count, 4), -1, np.int64)
    schedule[:, 1:] = 0
    if stream.name == "power_down":
        schedule = power_down_schedule(count, np.random.default_rng(0xD1))
    dout, before, after = reference(raw, dither, cal_en, weights, dither_weights)
    if cal_en.all() and count <= 100000:
        # both reference paths must agree where both can run
        check_dout, check_after = estimator.run(raw, dither, weights, dither_weights)
        if not (np.array_equal(check_dout, dout) and np.array_equal(check_after, after)):
            raise BenchError(f"{stream.name}: estimator.run and estimator.calibrate disagree")
    run = Run(stream, raw, dither, labels, cal_en, schedule, dout, before, after)
    run.paths = write_case(folder, stream.name, raw, dither, cal_en, labels, schedule, dout, before, after)
    return run


def report(run, counts, power_downs, misses):
    """Failures of one simulation, a line for each case, with what the reference did in it."""
    total = 0
    for index, segment in enumerate(run.stream.segments):
        planned = int(np.sum(run.labels == index))
        checked, failures = counts.get(index, (0, 0))
        failures += max(planned - checked, 0)
        total += failures
        print(f"{segment}: {failures} failures in {checked} of {planned} conversions")
    for line in misses[:3]:
        print(f"{run.stream.name} {line}")

    name = run.stream.name
    if name == "sine":
        for bit in estimator.CALIBRATED:
            ends, _, accepted = estimator.windows(run.raw, run.dither, bit)
            print(f"sine: d{bit} {accepted.sum()} of {ends.size} windows accepted, weight "
                  f"{run.before[0, bit] / estimator.ONE:.3f} to {run.after[-1, bit] / estimator.ONE:.3f} LSB")
    if name == "dc":
        start = run.before[np.flatnonzero(run.labels == 1)[0]]
        for index in (1, 2):
            move = largest_move(run.after, run.labels, index, start)
            print(f"{run.stream.segments[index]}_weight_move_lsb = {move:.4f}")
            if move >= MOVE_LIMIT_LSB:
                print(f"{run.stream.segments[index]}: learned weights moved {MOVE_LIMIT_LSB} LSB or more")
    if name == "overrange":
        print(f"overrange: DOUT at 0 in {int(np.sum(run.dout == 0))} and at {estimator.OUTPUT_MAX} in "
              f"{int(np.sum(run.dout == estimator.OUTPUT_MAX))} of {run.dout.size} conversions")
    if name in ("cal_en", "power_down"):
        history = jump_history(np.vstack([run.before[:1], run.after]))
        changes = " ".join(f"d{bit} {int(np.count_nonzero(np.diff(history[bit])))}" for bit in estimator.CALIBRATED)
        print(f"{name}: jump changes {changes}")
    if name == "power_down":
        planned = int(np.sum(run.schedule[:, 0] >= 0))
        played, dropped = power_downs or (0, 0)
        print(f"power_down: {played} of {planned} power-downs played, {dropped} frames dropped")
        if played != planned:
            total += 1
    if name == "limits":
        accepted = [int(estimator.windows(run.raw, run.dither, bit)[2].sum()) for bit in estimator.CALIBRATED]
        print("limits: windows accepted of d7 to d10 " + " ".join(map(str, accepted)) +
              f", {len(limit_windows())} played to each")
    return total


def main():
    folder = run_folder() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    weights, dither_weights = header_weights()
    clean = side_weights(weights)
    mismatched = side_weights(weights, PLANTED, np.random.default_rng([7, 0xA1D1]))
    cases = [
        (sine_stream(), mismatched, 1),
        (dc_stream(), clean, 2),
        (overrange_stream(), clean, 3),
        (cal_en_stream(), mismatched, 4),
        (power_down_stream(), mismatched, 5),
        (limits_stream(), clean, 6),
    ]

    # the build runs while the reference works out the cases
    with ThreadPoolExecutor(max_workers=1) as builder:
        building = builder.submit(build, folder)
        runs = [prepare(folder, stream, sides, seed, weights, dither_weights) for stream, sides, seed in cases]
        binary = building.result()
    print(f"logic bench: {len(runs)} runs prepared and built in {time.time() - started:.1f} s")

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, binary, *run.paths, folder / f"{run.stream.name}.log") for run in runs]
        results = [job.result() for job in jobs]

    total = sum(report(run, *result) for run, result in zip(runs, results))
    print(f"logic bench: {time.time() - started:.1f} s")
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        sys.exit(1)
