#!/usr/bin/env python3
import argparse
import bisect
import csv
import math
import os
import random
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from string import Template

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from channel_errors import LIGHT_SHARE, crossings, value_at  # noqa: E402
from track_errors import host_reads  # noqa: E402

RECORDS = os.path.join(ROOT, "build", "records")
OSDI = os.path.join(ROOT, "build", "lunet_channel.osdi")
VVP = os.path.join(ROOT, "build", "lunet_cal.vvp")
DECK = os.path.join(ROOT, "model", "records", "channel.sp")
FIXTURE = os.path.join(ROOT, "benches", "fixture.sp")
CONFIG = "signoff/lunet.toml"
BENCH_CONFIG = {"comparator": "signoff/lunet_comparator.toml"}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
JOBS = 4

# SCHEDULE
# The clock falls at 100 ns and every 100 ns after, so a light edge 30 ns before a falling edge
# leaves the next one counted, 130 ns into the pulse, even in a 150 ns pulse.
EDGE = 2e-9
TRAIN_START = 2.47e-6
TRAIN_PERIOD = 1e-6
TRAIN_PULSES = 4
TRAIN_AMBIENT = 2.5e-6
TRAINS = ((1e-6, 150e-9), (1e-6, 400e-9), (0.6e-6, 150e-9), (0.6e-6, 400e-9))

STAIR_START = 2.45e-6
STAIR_LENGTH = 1e-6
STAIR_STEP = 20e-9
STAIRS = 40
STAIR_PULSE = (1e-6, 400e-9)
STAIR_PULSE_DELAY = 20e-9
AMBIENTS = (0.0, 2e-6, 4e-6)

CAL_STOP = 2.4e-6
CAL_COUNT = 200
CAL_SEED = 1
CAL_AMBIENT = 4e-6                  # uniform from 0
CAL_OFFSET_SIGMA = 0.28e-6          # input-referred current
CAL_COMPARATOR_SIGMA = 1.33e-3
# Ends of the range, apart from the draws: 4 uA of ambient with 1.1 uA of offset either way
# (design review R8), and inputs beyond both ends, which must end at code 63 or 0 with overrange.
CAL_ENDS = ((4e-6, 1.1e-6, False), (0.0, -1.1e-6, False), (4e-6, 3e-6, True), (0.0, -7e-6, True))
RESIDUAL_WINDOW = (150e-9, 350e-9)  # after done, as in benches/cal.sp
RESIDUAL_LIMIT = 15e-3

# Host schedule of benches/track.sp. Every period from HOST_START a light slot starts 2 ns after
# a rising clock edge, the beam is blocked in the odd slots, and track is high from the end of
# each slot to the start of the next.
HOST_START = 1.952e-6
HOST_PERIOD = 1e-6
HOST_SLOT = 400e-9
HOST_LIGHT = 1e-6
TRACK_EDGE = 1e-9
DRIFT_AMBIENT = 2.5e-6
DRIFT_SLOPES = (0.05, 0.085, 0.1, 0.13, 0.17, 0.2, 0.25, 0.3, 0.4, 0.5)  # uA/us
DRIFT_RATED = 0.085                 # uA/us, half a step a re-trim
RISE_WITHOUT_TRIM = 220e-9          # worst rise tolerated in the ambient record
RAMP_START = HOST_START + HOST_PERIOD
RAMP_HEIGHT = 1.2e-6
SETTLE_PERIODS = 6
DRIFT_WINDOW = (150e-9, 350e-9)     # in the last slot, which is dark
FLICKER_MEAN = 2e-6
FLICKER_AMPLITUDE = 1e-6
FLICKER_PERIOD = 80e-6              # peak slope under the rated drift
FLICKER_POINT = 0.5e-6
MAINS_FLICKER = 100.0
# Drift keeps the deck's 0.5 ns print step and 20 ns limit. The clock edges set the time step, so
# a 10 ns print step or a 50 ns limit changed neither the points (31k) nor the CPU time (3 s) of
# the 83 us flicker run at tt.

NGSPICE_ERRORS = re.compile(r"\berror\b|\bwarning\b|\bfatal\b|aborted|singular matrix|timestep too small"
                            r"|no such|not found|unable|mismatched|can't|cannot", re.I)
COLUMNS = ["time", "clk", "rst_n", "comp", "track", "done", "guard", "ambient", "light", "difference",
           "code5", "code4", "code3", "code2", "code1", "code0", "round", "overrange"]
CODE_BITS = ("code5", "code4", "code3", "code2", "code1", "code0")


class RecordError(Exception):
    pass


# CORNER DATA
def corner_settings():
    with open(os.path.join(ROOT, "signoff", "corners.toml"), "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    return {corner["name"]: corner for corner in corners}


def bench_product(bench, corner):
    folder = os.path.join(RECORDS, f"{bench}_{corner}", "spec", bench, corner)
    return os.path.join(folder, "params.sp" if bench == "model" else "run.log")


def bench_log(bench, corner):
    return os.path.join(RECORDS, f"{bench}_{corner}.log")


def run_bench(task):
    bench, corner = task
    log = bench_log(bench, corner)
    command = ["signoff", "sim", BENCH_CONFIG.get(bench, CONFIG), bench, "--corner", corner, "--samples", "0",
               "--out", os.path.relpath(os.path.join(RECORDS, f"{bench}_{corner}"), ROOT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}: {tail}")


def read_card(corner):
    path = bench_product("model", corner)
    with open(path) as handle:
        card = handle.read()
    if not card.startswith(".model channel lunet_channel"):
        raise RecordError(f"{path} holds no model card of lunet_channel")
    return card


def positive_value(text, pattern, source, name):
    """The last positive, finite value that pattern captures in text."""
    found = re.findall(pattern, text, re.M)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise RecordError(f"{source} gives no {name}")
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{source} gives {name} = {found[-1]}")
    return value


def read_step(corner):
    path = bench_product("comparator", corner)
    with open(path) as handle:
        return positive_value(handle.read(), r"^step_mv = (\S+)\s*$", path, "step_mv") * 1e-3


def prepare(corners, jobs):
    """Model card, threshold step and supply at each corner, from benches run afresh."""
    for path, target in ((OSDI, "model"), (VVP, "logic")):
        if not os.path.isfile(path):
            raise RecordError(f"{path} is missing; build it with 'make {target}'")
    for tool in ("ngspice", "signoff"):
        if not shutil.which(tool):
            raise RecordError(f"{tool} is not on the path")
    settings = corner_settings()
    unknown = [corner for corner in corners if corner not in settings]
    if unknown:
        raise RecordError("no such corner in signoff/corners.toml: " + ", ".join(unknown))

    # The comparator bench is the long one, so it goes first.
    tasks = [(bench, corner) for bench in ("comparator", "model") for corner in corners]
    print("running " + ", ".join(f"{bench} at {corner}" for bench, corner in tasks), flush=True)
    failures = parallel(run_bench, tasks, jobs)
    if failures:
        raise RecordError("; ".join(str(error) for error in failures.values()))
    return {corner: {"vdd": float(settings[corner]["vdd"]), "card": read_card(corner), "step": read_step(corner)}
            for corner in corners}


def parallel(function, items, jobs):
    """Runs function over items; returns the errors by item index."""
    failures = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, item) for item in items]
        for index, future in enumerate(futures):
            try:
                future.result()
            except (RecordError, OSError, ValueError) as error:
                failures[index] = error
    return failures


# SIMULATION
def pwl(points):
    pairs = [f"{moment:.6g} {value:.6g}" for moment, value in points]
    lines = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "\n+ ".join(lines)


def pulse_points(starts, current, width):
    points = [(0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, current), (start + width, current), (start + width + EDGE, 0)]
    return points


class Case:
    def __init__(self, name, corner, stop, ambient, light=((0, 0),), offset_current=0.0, comparator_offset=0.0,
                 pulse=None, track=((0, 0),), **details):
        self.name, self.corner, self.stop = name, corner, stop
        self.ambient, self.light, self.track = ambient, light, track
        self.offset_current, self.comparator_offset = offset_current, comparator_offset
        self.pulse = pulse
        self.details = details
        self.wave = None
        self.error = None


class Wave:
    def __init__(self, path, vdd, stop):
        with open(path) as handle:
            names = handle.readline().split()
        if names != COLUMNS:
            raise RecordError(f"{path} has the columns {' '.join(names)}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 10 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
            raise RecordError(f"{path} holds {data.shape[0]} x {data.shape[1]} values, or some are not finite")
        if data[-1, 0] < stop * (1 - 1e-6):
            raise RecordError(f"{path} ends at {data[-1, 0] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
        self.vdd = vdd
        self.arrays = {name: data[:, index] for index, name in enumerate(COLUMNS)}
        self.lists = {name: values.tolist() for name, values in self.arrays.items()}

    def at(self, name, moment):
        return value_at(self.lists["time"], self.lists[name], moment)

    def edges(self, name, level, rising):
        return crossings(self.lists["time"], self.lists[name], level, rising)

    def final(self, name):
        return self.arrays[name][-1] > self.vdd / 2

    def average(self, name, start, end):
        times, values = self.arrays["time"], self.arrays[name]
        if not times[0] <= start < end <= times[-1]:
            raise RecordError(f"the window {start * 1e6:.3f} to {end * 1e6:.3f} us lies outside the record")
        inside = (times > start) & (times < end)
        grid = np.concatenate([[start], times[inside], [end]])
        level = np.interp(grid, times, values)
        return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (end - start))


def simulate(case, folder, corner):
    deck = os.path.join(folder, case.name + ".sp")
    data = case.name + ".txt"
    log = os.path.join(folder, case.name + ".log")
    if os.path.exists(os.path.join(folder, data)):
        os.remove(os.path.join(folder, data))
    with open(DECK) as handle:
        template = Template(handle.read())
    text = template.substitute(
        vdd=f"{corner['vdd']:g}", fixture=FIXTURE, card=os.path.join(folder, "params.sp"), vvp=VVP, osdi=OSDI,
        ambient=pwl(case.ambient), light=pwl(case.light), track=pwl(case.track),
        offset_current=f"{case.offset_current:.6g}", comparator_offset=f"{case.comparator_offset:.6g}",
        step=f"{corner['step']:.6g}", stop=f"{case.stop:.6g}", data=data)
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"ngspice exited with {result.returncode} on {deck}")
    bad = [line.strip() for line in (result.stdout + result.stderr).splitlines() if NGSPICE_ERRORS.search(line)]
    if bad:
        raise RecordError(f"ngspice on {deck}: {bad[0]}")
    case.wave = Wave(os.path.join(folder, data), corner["vdd"], case.stop)
    os.remove(os.path.join(folder, data))


def run_cases(cases, folder, corners, jobs, evaluate):
    """Simulates and evaluates every case; a case that fails keeps its error."""
    for corner in {case.corner for case in cases}:
        os.makedirs(os.path.join(folder, "runs", corner), exist_ok=True)
        with open(os.path.join(folder, "runs", corner, "params.sp"), "w") as handle:
            handle.write(corners[corner]["card"])
    first = {}
    for case in cases:
        first.setdefault(case.corner, case)

    def work(case):
        try:
            simulate(case, os.path.join(folder, "runs", case.corner), corners[case.corner])
            case.details.update(evaluate(case))
            if first[case.corner] is case:
                write_waveform(case, folder)
        except (RecordError, OSError, ValueError) as error:
            case.error = str(error)
        finally:
            case.wave = None

    parallel(work, cases, jobs)


def write_waveform(case, folder):
    """The first case of a corner on a 2 ns grid (10 ns past 10 us), for the datasheet plots."""
    wave = case.wave
    step = 2e-9 if case.stop <= 10e-6 else 10e-9
    grid = np.arange(0, case.stop + step / 2, step)
    times = wave.arrays["time"]
    columns = [grid * 1e6, np.interp(grid, times, wave.arrays["ambient"]) * 1e6,
               np.interp(grid, times, wave.arrays["light"]) * 1e6,
               np.interp(grid, times, wave.arrays["difference"]) * 1e3,
               np.interp(grid, times, wave.arrays["comp"]) > wave.vdd / 2,
               np.interp(grid, times, wave.arrays["done"]) > wave.vdd / 2]
    with open(os.path.join(folder, f"wave_{case.corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["time_us", "ambient_ua", "light_ua", "difference_mv", "comp", "done"])
        for row in zip(*columns):
            writer.writerow([f"{row[0]:.4f}", f"{row[1]:.5g}", f"{row[2]:.5g}", f"{row[3]:.5g}",
                             int(row[4]), int(row[5])])


# MEASURES
def calibration_result(wave):
    level = wave.vdd / 2
    release = wave.edges("rst_n", level, True)
    done = wave.edges("done", level, True)
    if not release:
        raise RecordError("reset is never released")
    if not done:
        raise RecordError("done never rises")
    start, end = (done[0] + offset for offset in RESIDUAL_WINDOW)
    code = sum(32 >> bit for bit, name in enumerate(CODE_BITS) if wave.final(name))
    return {"done": done[0], "time_us": (done[0] - release[0]) * 1e6, "code": code,
            "round": int(wave.final("round")), "overrange": int(wave.final("overrange")),
            "residual_mv": wave.average("difference", start, end) * 1e3}


def samples(wave, done, pulse):
    """Comparator samples after done, by the rules of benches/channel_errors.py.

    Each decision is taken at a falling clock edge and read just before the next rising edge.
    The first decision after each light edge is excused.
    """
    level = wave.vdd / 2
    falls = [moment for moment in wave.edges("clk", level, False) if moment > done]
    rises = wave.edges("clk", level, True)
    excused = set()
    if pulse:
        for rising in (True, False):
            for edge in wave.edges("light", LIGHT_SHARE * pulse, rising):
                index = bisect.bisect_right(falls, edge)
                if index < len(falls):
                    excused.add(falls[index])
    found = []
    for fall in falls:
        index = bisect.bisect_right(rises, fall)
        if index == len(rises):
            break
        if fall in excused:
            continue
        decision = wave.at("comp", rises[index] - 1e-9) > level
        lit = bool(pulse) and wave.at("light", fall) > LIGHT_SHARE * pulse
        found.append((fall, decision, lit, wave.at("difference", fall)))
    if not found:
        raise RecordError("no comparator sample after done")
    return found


def check_start(result, first_edge):
    if result["done"] >= first_edge - 100e-9:
        raise RecordError(f"done rises at {result['done'] * 1e6:.3f} us, too close to the first light edge")


# PULSES
def pulse_cases(corners):
    cases = []
    for corner in corners:
        for current, width in TRAINS:
            starts = [TRAIN_START + index * TRAIN_PERIOD for index in range(TRAIN_PULSES)]
            cases.append(Case(f"{current * 1e9:.0f}na_{width * 1e9:.0f}ns", corner,
                              TRAIN_START + TRAIN_PULSES * TRAIN_PERIOD, [(0, TRAIN_AMBIENT)],
                              pulse_points(starts, current, width), pulse=current,
                              current_ua=current * 1e6, width_ns=width * 1e9, starts=starts, width=width))
    return cases


def evaluate_pulses(case, step):
    result = calibration_result(case.wave)
    check_start(result, case.details["starts"][0])
    found = samples(case.wave, result["done"], case.pulse)
    lit = [sample for sample in found if sample[2]]
    dark = [sample for sample in found if not sample[2]]
    if not lit or not dark:
        raise RecordError(f"{len(lit)} light and {len(dark)} dark samples")
    dark_level = sum(sample[3] for sample in dark) / len(dark)
    amplitudes = [case.wave.at("difference", start + case.details["width"]) - dark_level
                  for start in case.details["starts"]]
    missed = sum(not sample[1] for sample in lit)
    false_light = sum(sample[1] for sample in dark)
    return {**result, "samples": len(found), "light_samples": len(lit), "missed": missed,
            "false_light": false_light, "errors": missed + false_light, "dark_mv": dark_level * 1e3,
            "amplitude_mv": sum(amplitudes) / len(amplitudes) * 1e3, "amplitude_min_mv": min(amplitudes) * 1e3,
            "margin_mv": (dark_level + min(amplitudes) - step) * 1e3}


def record_pulses(corners, folder, jobs):
    cases = pulse_cases(corners)
    run_cases(cases, folder, corners, jobs, lambda case: evaluate_pulses(case, corners[case.corner]["step"]))
    fields = ["corner", "current_ua", "width_ns", "result", "errors", "samples", "light_samples", "missed",
              "false_light", "dark_mv", "amplitude_mv", "amplitude_min_mv", "step_mv", "margin_mv", "code",
              "overrange", "time_us", "error"]
    rows, lines, problems = [], [], []
    lines.append(f"{'corner':8} {'train':14} {'result':6} {'errors':>9} {'dark mV':>8} {'pulse mV':>9} "
                 f"{'step mV':>8} {'margin mV':>9} {'code':>4}")
    for case in cases:
        details = case.details
        step = corners[case.corner]["step"] * 1e3
        train = f"{details['current_ua']:.1f} uA {details['width_ns']:.0f} ns"
        if case.error:
            problems.append(f"{case.corner} {train}: {case.error}")
            rows.append({"corner": case.corner, "current_ua": details["current_ua"], "width_ns": details["width_ns"],
                         "result": "error", "step_mv": f"{step:.3f}", "error": case.error})
            lines.append(f"{case.corner:8} {train:14} error  {case.error}")
            continue
        result = "pass" if details["errors"] == 0 else "fail"
        if details["errors"]:
            problems.append(f"{case.corner} {train}: {details['errors']} wrong of {details['samples']} "
                            f"({details['missed']} light read dark, {details['false_light']} dark read light)")
        counts = ("errors", "samples", "light_samples", "missed", "false_light", "code", "overrange")
        levels = ("dark_mv", "amplitude_mv", "amplitude_min_mv", "margin_mv", "time_us")
        rows.append({"corner": case.corner, "current_ua": details["current_ua"], "width_ns": details["width_ns"],
                     "result": result, **{name: details[name] for name in counts},
                     **{name: f"{details[name]:.3f}" for name in levels}, "step_mv": f"{step:.3f}", "error": ""})
        lines.append(f"{case.corner:8} {train:14} {result:6} {details['errors']:>3} of {details['samples']:<3} "
                     f"{details['dark_mv']:8.2f} {details['amplitude_min_mv']:9.2f} {step:8.2f} "
                     f"{details['margin_mv']:9.2f} {details['code']:4d}")
    head = (f"Pulse trains on the model after calibration at {TRAIN_AMBIENT * 1e6:g} uA, {TRAIN_PULSES} pulses "
            f"{TRAIN_PERIOD * 1e6:g} us apart. Errors are wrong samples of all counted, pulse is the smallest "
            "output at a pulse's end above the dark level, and margin is dark + pulse - step.")
    return fields, rows, [head, ""] + lines, problems


# AMBIENT
def stair_of(moment):
    return max(0, math.floor((moment - STAIR_START) / STAIR_LENGTH))


def ambient_cases(corners):
    cases = []
    for corner in corners:
        for level in AMBIENTS:
            for sign, direction in ((1, "rise"), (-1, "fall")):
                points = [(0, level)]
                for stair in range(1, STAIRS + 1):
                    start = STAIR_START + stair * STAIR_LENGTH
                    points += [(start, level + sign * (stair - 1) * STAIR_STEP),
                               (start + EDGE, level + sign * stair * STAIR_STEP)]
                light, pulse, starts = [(0, 0)], None, []
                if direction == "fall":
                    current, width = STAIR_PULSE
                    starts = [STAIR_START + stair * STAIR_LENGTH + STAIR_PULSE_DELAY for stair in range(STAIRS + 1)]
                    light, pulse = pulse_points(starts, current, width), current
                cases.append(Case(f"{level * 1e6:g}ua_{direction}", corner,
                                  STAIR_START + (STAIRS + 1) * STAIR_LENGTH, points, light, pulse=pulse,
                                  ambient_ua=level * 1e6, direction=direction, starts=starts))
    return cases


def evaluate_ambient(case):
    result = calibration_result(case.wave)
    check_start(result, STAIR_START)
    found = samples(case.wave, result["done"], case.pulse)
    if case.details["direction"] == "rise":
        wrong = [sample for sample in found if sample[1]]
    else:
        counted = {stair_of(sample[0]) for sample in found if sample[2]}
        if counted != set(range(STAIRS + 1)):
            raise RecordError("a stair holds no counted pulse sample")
        wrong = [sample for sample in found if sample[2] and not sample[1]]
    first = stair_of(wrong[0][0]) * STAIR_STEP * 1e9 if wrong else None
    return {**result, "first_na": first, "wrong": len(wrong),
            "false_light": sum(sample[1] for sample in found if not sample[2])}


def record_ambient(corners, folder, jobs):
    cases = ambient_cases(corners)
    run_cases(cases, folder, corners, jobs, evaluate_ambient)
    top = f"{STAIRS * STAIR_STEP * 1e9:.0f}"
    fields = ["corner", "ambient_ua", "code", "overrange", "residual_mv", "step_mv", "rise_first_light_na",
              "rise_tolerated_na", "fall_first_dark_na", "fall_tolerated_na", "fall_false_light", "error"]
    rows, problems = [], []
    lines = [f"{'corner':8} {'ambient':>7} {'code':>4} {'residual mV':>11} {'rise nA':>8} {'fall nA':>8}"]
    for corner in corners:
        for ambient_level in AMBIENTS:
            pair = {case.details["direction"]: case for case in cases
                    if case.corner == corner and case.details["ambient_ua"] == ambient_level * 1e6}
            row = {"corner": corner, "ambient_ua": f"{ambient_level * 1e6:g}",
                   "step_mv": f"{corners[corner]['step'] * 1e3:.3f}", "error": ""}
            errors = [f"{direction}: {case.error}" for direction, case in pair.items() if case.error]
            if errors:
                row["error"] = "; ".join(errors)
                problems.append(f"{corner} {ambient_level * 1e6:g} uA: {row['error']}")
                rows.append(row)
                lines.append(f"{corner:8} {ambient_level * 1e6:5g} uA error  {row['error']}")
                continue
            rise, fall = pair["rise"].details, pair["fall"].details
            row.update(code=rise["code"], overrange=rise["overrange"], residual_mv=f"{rise['residual_mv']:.3f}",
                       fall_false_light=fall["false_light"])
            texts = {}
            for name, details, label in (("rise", rise, "light"), ("fall", fall, "dark")):
                if details["first_na"] is None:
                    row[f"{name}_first_{label}_na"] = "none"
                    row[f"{name}_tolerated_na"] = top
                    texts[name] = f">={top}"
                else:
                    row[f"{name}_first_{label}_na"] = f"{details['first_na']:.0f}"
                    row[f"{name}_tolerated_na"] = f"{max(details['first_na'] - STAIR_STEP * 1e9, 0):.0f}"
                    texts[name] = row[f"{name}_tolerated_na"]
                    if details["first_na"] == 0:
                        texts[name] = "fails at 0"
            rows.append(row)
            lines.append(f"{corner:8} {ambient_level * 1e6:5g} uA {rise['code']:4d} {rise['residual_mv']:11.2f} "
                         f"{texts['rise']:>8} {texts['fall']:>8}")
    head = (f"Change of ambient after calibration that the model channel tolerates, in {STAIR_STEP * 1e9:g} nA "
            f"stairs of {STAIR_LENGTH * 1e6:g} us up to {top} nA. Rise is the last stair before a dark sample reads "
            f"light, and fall the last before a sample of a {STAIR_PULSE[0] * 1e6:g} uA "
            f"{STAIR_PULSE[1] * 1e9:.0f} ns pulse reads dark. At 0 uA a fall takes the photocurrent below zero, "
            "as a drift of the offset would.")
    return fields, rows, [head, ""] + lines, problems


# CALIBRATION
def calibration_cases(corners, count, seed):
    draws = random.Random(seed)
    inputs = [(draws.uniform(0, CAL_AMBIENT), draws.gauss(0, CAL_OFFSET_SIGMA), draws.gauss(0, CAL_COMPARATOR_SIGMA))
              for _ in range(count)]
    return [Case(f"cal_{index:03d}", corner, CAL_STOP, [(0, level)], offset_current=offset,
                 comparator_offset=comparator, index=index, ambient_ua=level * 1e6, offset_ua=offset * 1e6,
                 comparator_offset_mv=comparator * 1e3)
            for corner in corners for index, (level, offset, comparator) in enumerate(inputs)] + [
        Case(f"end_{index}", corner, CAL_STOP, [(0, level)], offset_current=offset, index=f"end_{index}",
             ambient_ua=level * 1e6, offset_ua=offset * 1e6, comparator_offset_mv=0.0, beyond=beyond)
        for corner in corners for index, (level, offset, beyond) in enumerate(CAL_ENDS)]


def record_calibration(corners, folder, jobs, count, seed):
    cases = calibration_cases(corners, count, seed)
    run_cases(cases, folder, corners, jobs, lambda case: calibration_result(case.wave))
    fields = ["corner", "index", "ambient_ua", "offset_ua", "comparator_offset_mv", "code", "round", "overrange",
              "time_us", "residual_mv", "within", "error"]
    rows, problems = [], []
    lines = [f"{'corner':8} {'mean mV':>8} {'sigma mV':>8} {'min mV':>8} {'max mV':>8} {'within':>8} "
             f"{'overrange':>9} {'codes':>7} {'time us':>13}"]
    for corner in corners:
        mine = [case for case in cases if case.corner == corner and "beyond" not in case.details]
        good = [case.details for case in mine if not case.error]
        for case in mine:
            inputs = ("ambient_ua", "offset_ua", "comparator_offset_mv")
            row = {"corner": corner, "index": case.details["index"],
                   **{name: f"{case.details[name]:.4f}" for name in inputs}}
            if case.error:
                problems.append(f"{corner} case {case.details['index']}: {case.error}")
                rows.append({**row, "error": case.error})
                continue
            within = abs(case.details["residual_mv"]) <= RESIDUAL_LIMIT * 1e3
            rows.append({**row, "code": case.details["code"], "round": case.details["round"],
                         "overrange": case.details["overrange"], "time_us": f"{case.details['time_us']:.4f}",
                         "residual_mv": f"{case.details['residual_mv']:.3f}", "within": int(within), "error": ""})
        if not good:
            lines.append(f"{corner:8} no calibration ran")
            continue
        residual = np.array([details["residual_mv"] for details in good])
        codes = [details["code"] for details in good]
        times = [details["time_us"] for details in good]
        sigma = float(np.std(residual, ddof=1)) if len(residual) > 1 else 0.0
        within = int(np.sum(np.abs(residual) <= RESIDUAL_LIMIT * 1e3))
        overrange = sum(details["overrange"] for details in good)
        lines.append(f"{corner:8} {residual.mean():8.2f} {sigma:8.2f} {residual.min():8.2f} {residual.max():8.2f} "
                     f"{within:>4}/{len(mine):<3} {overrange:>9} {min(codes):>3}-{max(codes):<3} "
                     f"{min(times):.3f}-{max(times):.3f}")
        for details in good:
            if abs(details["residual_mv"]) > RESIDUAL_LIMIT * 1e3 or details["overrange"]:
                problems.append(f"{corner} case {details['index']}: code {details['code']}, overrange "
                                f"{details['overrange']}, residual {details['residual_mv']:.2f} mV "
                                f"(ambient {details['ambient_ua']:.3f} uA, offset {details['offset_ua']:.3f} uA, "
                                f"comparator {details['comparator_offset_mv']:.2f} mV)")
    lines += ["", f"{'corner':8} {'ambient uA':>10} {'offset uA':>9} {'code':>4} {'overrange':>9} {'residual mV':>11}"]
    for case in cases:
        if "beyond" not in case.details:
            continue
        details = case.details
        row = {"corner": case.corner, "index": details["index"],
               **{name: f"{details[name]:.4f}" for name in ("ambient_ua", "offset_ua", "comparator_offset_mv")}}
        if case.error:
            problems.append(f"{case.corner} case {details['index']}: {case.error}")
            rows.append({**row, "error": case.error})
            continue
        within = abs(details["residual_mv"]) <= RESIDUAL_LIMIT * 1e3
        rows.append({**row, "code": details["code"], "round": details["round"], "overrange": details["overrange"],
                     "time_us": f"{details['time_us']:.4f}", "residual_mv": f"{details['residual_mv']:.3f}",
                     "within": int(within), "error": ""})
        lines.append(f"{case.corner:8} {details['ambient_ua']:10.2f} {details['offset_ua']:9.2f} {details['code']:>4} "
                     f"{details['overrange']:>9} {details['residual_mv']:11.2f}")
        expected_code = (63 if details["offset_ua"] > 0 else 0) if details["beyond"] else None
        if details["beyond"] and (details["code"] != expected_code or not details["overrange"]):
            problems.append(f"{case.corner} case {details['index']}: beyond the range, code {details['code']} "
                            f"and overrange {details['overrange']}, where code {expected_code} with overrange is due")
        if not details["beyond"] and (not within or details["overrange"]):
            problems.append(f"{case.corner} case {details['index']}: code {details['code']}, overrange "
                            f"{details['overrange']}, residual {details['residual_mv']:.2f} mV at the end of the range")
    head = (f"{count} calibrations of the model channel at each corner, seed {seed}, the same draws at every corner: "
            f"ambient uniform over 0 to {CAL_AMBIENT * 1e6:g} uA, input offset of sigma {CAL_OFFSET_SIGMA * 1e6:g} uA, "
            f"comparator offset of sigma {CAL_COMPARATOR_SIGMA * 1e3:g} mV. The residual is the mean output from "
            f"{RESIDUAL_WINDOW[0] * 1e9:.0f} to {RESIDUAL_WINDOW[1] * 1e9:.0f} ns after done, and within counts "
            f"those within {RESIDUAL_LIMIT * 1e3:g} mV. The last table holds fixed cases at the ends of the range: "
            f"4 uA with 1.1 uA of offset either way, and inputs beyond both ends.")
    return fields, rows, [head, ""] + lines, problems


# DRIFT
def slot_starts(slots):
    return [HOST_START + index * HOST_PERIOD for index in range(slots)]


def host_schedule(slots, vdd):
    """Light and track of the host for the given number of slots, as PWL points."""
    starts = slot_starts(slots)
    light = pulse_points(starts[::2], HOST_LIGHT, HOST_SLOT)
    track = [(0, 0)]
    for start in starts:
        rise, fall = start + HOST_SLOT, start + HOST_PERIOD
        track += [(rise, 0), (rise + TRACK_EDGE, vdd), (fall, vdd), (fall + TRACK_EDGE, 0)]
    return light, track


def slots_after(moment, settle):
    """Slots up to settle periods past moment, ending on a dark one."""
    last = math.ceil((moment - HOST_START) / HOST_PERIOD - 1e-9) + settle
    return last + 2 - last % 2


def flicker_level(moment):
    # The phase starts at 30 degrees, so the sinusoid leaves the calibration ambient without a jump.
    phase = math.asin((DRIFT_AMBIENT - FLICKER_MEAN) / FLICKER_AMPLITUDE)
    return FLICKER_MEAN + FLICKER_AMPLITUDE * math.sin(2 * math.pi * (moment - HOST_START) / FLICKER_PERIOD + phase)


def flicker_slope():
    """Peak slope of the flicker in uA/us, and its ratio to mains flicker of the same depth."""
    peak = 2 * math.pi * FLICKER_AMPLITUDE / FLICKER_PERIOD
    return peak, FLICKER_PERIOD ** -1 / MAINS_FLICKER


def drift_cases(corners):
    cases = []
    for corner in corners:
        vdd = corners[corner]["vdd"]
        for sign, direction in ((1, "up"), (-1, "down")):
            for slope in DRIFT_SLOPES:
                end = RAMP_START + RAMP_HEIGHT / slope
                slots = slots_after(end, SETTLE_PERIODS)
                light, track = host_schedule(slots, vdd)
                ambient = [(0, DRIFT_AMBIENT), (RAMP_START, DRIFT_AMBIENT), (end, DRIFT_AMBIENT + sign * RAMP_HEIGHT)]
                cases.append(Case(f"ramp_{direction}_{slope:g}", corner, slot_starts(slots)[-1] + HOST_SLOT, ambient,
                                  light, pulse=HOST_LIGHT, track=track, kind=f"ramp {direction}", slope=slope,
                                  slots=slots))
        slots = slots_after(HOST_START + FLICKER_PERIOD, 1)
        stop = slot_starts(slots)[-1] + HOST_SLOT
        moments = np.arange(HOST_START, stop + FLICKER_POINT, FLICKER_POINT)
        ambient = [(0, DRIFT_AMBIENT)] + [(moment, flicker_level(moment)) for moment in moments]
        light, track = host_schedule(slots, vdd)
        cases.append(Case("flicker", corner, stop, ambient, light, pulse=HOST_LIGHT, track=track, kind="flicker",
                          slope=flicker_slope()[0], slots=slots))
    return cases


def code_at(wave, moment):
    return sum(32 >> bit for bit, name in enumerate(CODE_BITS) if wave.at(name, moment) > wave.vdd / 2)


def highest(wave, name, start, end):
    times = wave.arrays["time"]
    inside = wave.arrays[name][(times > start) & (times < end)].tolist()
    return max([wave.at(name, start), wave.at(name, end)] + inside)


def drift_result(wave, slots):
    """Host reads over the given number of slots, the codes kept in them, and the residual in the last one.

    A read is wrong where its decision differs from the light. Every slot must hold a read, and
    the last one must be dark with track low through the residual window.
    """
    lists = wave.lists
    reads = host_reads(lists["time"], lists["clk"], lists["comp"], lists["done"], lists["track"], lists["light"],
                       HOST_LIGHT)
    starts = slot_starts(slots)
    counted = [0] * slots
    for fall, _, _ in reads:
        index = math.floor((fall - HOST_START) / HOST_PERIOD)
        if 0 <= index < slots:
            counted[index] += 1
    if 0 in counted:
        raise RecordError(f"the slot at {starts[counted.index(0)] * 1e6:.3f} us holds no read")
    if slots % 2:
        raise RecordError("the last slot is lit, so it gives no residual")
    start, end = (starts[-1] + offset for offset in DRIFT_WINDOW)
    if highest(wave, "track", start, end) > wave.vdd / 2:
        raise RecordError("track is high in the residual window")
    if highest(wave, "light", start, end) > LIGHT_SHARE * HOST_LIGHT:
        raise RecordError("the residual window holds light")

    wrong = [fall for fall, decision, lit in reads if decision != lit]
    codes = [code_at(wave, moment + HOST_SLOT / 2) for moment in starts]
    return {"samples": len(reads), "dark_samples": sum(not lit for _, _, lit in reads), "errors": len(wrong),
            "missed": sum(lit and not decision for _, decision, lit in reads),
            "false_light": sum(decision and not lit for _, decision, lit in reads),
            "first_wrong_us": wrong[0] * 1e6 if wrong else None, "start_code": codes[0],
            "end_code": code_at(wave, (start + end) / 2), "code_min": min(codes), "code_max": max(codes),
            "residual_mv": wave.average("difference", start, end) * 1e3}


def evaluate_drift(case):
    result = calibration_result(case.wave)
    check_start(result, HOST_START)
    return drift_result(case.wave, case.details["slots"])


def fastest_passing(outcomes):
    """The fastest slope below the first that fails or could not be run, and that first one.

    outcomes holds (slope, result), result being pass, fail or error. Either answer is None
    where there is no such slope.
    """
    if not outcomes:
        raise RecordError("no slope was run")
    passed = None
    for slope, result in sorted(outcomes):
        if result not in ("pass", "fail", "error"):
            raise RecordError(f"slope {slope:g} has the result {result}")
        if result != "pass":
            return passed, (slope, result)
        passed = slope
    return passed, None


def card_value(card, name):
    return positive_value(card, rf"^\+\s*{name}\s*=\s*(\S+)\s*$", "the model card", name)


def record_drift(corners, folder, jobs):
    step_rates = {corner: 2 * card_value(data["card"], "iu") / HOST_PERIOD for corner, data in corners.items()}
    cases = drift_cases(corners)
    run_cases(cases, folder, corners, jobs, evaluate_drift)
    fields = ["corner", "case", "slope_ua_per_us", "result", "errors", "samples", "dark_samples", "missed",
              "false_light", "first_wrong_us", "start_code", "end_code", "code_min", "code_max", "residual_mv",
              "step_mv", "step_rate_ua_per_us", "error"]
    rows, problems = [], []
    for case in cases:
        details = case.details
        row = {"corner": case.corner, "case": details["kind"], "slope_ua_per_us": f"{details['slope']:.4g}",
               "step_mv": f"{corners[case.corner]['step'] * 1e3:.3f}",
               "step_rate_ua_per_us": f"{step_rates[case.corner]:.4f}", "error": ""}
        label = f"{case.corner} {details['kind']} {details['slope']:.4g} uA/us"
        if case.error:
            details["result"] = "error"
            problems.append(f"{label}: {case.error}")
            rows.append({**row, "result": "error", "error": case.error})
            continue
        details["result"] = "pass" if details["errors"] == 0 else "fail"
        if details["errors"]:
            problems.append(f"{label}: {details['errors']} wrong of {details['samples']} ({details['missed']} light "
                            f"read dark, {details['false_light']} dark read light), the first at "
                            f"{details['first_wrong_us']:.3f} us")
        counts = ("errors", "samples", "dark_samples", "missed", "false_light", "start_code", "end_code", "code_min",
                  "code_max")
        first = details["first_wrong_us"]
        rows.append({**row, "result": details["result"], **{name: details[name] for name in counts},
                     "first_wrong_us": "" if first is None else f"{first:.3f}",
                     "residual_mv": f"{details['residual_mv']:.3f}"})

    # ramp tables
    lines = [f"{'corner':8} {'ramp':5} {'step rate':>9} {'tolerated':>9} {'first failing':>13} {'wrong':>9} "
             f"{'residual mV':>11} {'codes':>7}"]
    grid = [f"{'corner':8} {'ramp':5} " + " ".join(f"{slope:>5g}" for slope in DRIFT_SLOPES)]
    for corner in corners:
        for direction in ("up", "down"):
            mine = {case.details["slope"]: case for case in cases
                    if case.corner == corner and case.details["kind"] == f"ramp {direction}"}
            grid.append(f"{corner:8} {direction:5} " + " ".join(
                f"{'error' if mine[slope].error else mine[slope].details['errors']:>5}" for slope in DRIFT_SLOPES))
            passed, stopped = fastest_passing([(slope, case.details["result"]) for slope, case in mine.items()])
            if passed is None or passed < DRIFT_RATED:
                problems.append(f"{corner} ramp {direction}: the rated {DRIFT_RATED:g} uA/us is not shown to be "
                                "tolerated")
            tolerated = "none" if passed is None else f"{passed:g}"
            failing, wrong = "none", ""
            if stopped:
                failing = f"{stopped[0]:g}"
                details = mine[stopped[0]].details
                wrong = "error" if stopped[1] == "error" else f"{details['errors']} of {details['samples']}"
            elif passed is not None:
                tolerated = f">={passed:g}"
            text = f"{corner:8} {direction:5} {step_rates[corner]:9.3f} {tolerated:>9} {failing:>13} {wrong:>9}"
            if passed is not None:
                details = mine[passed].details
                text += (f" {details['residual_mv']:11.2f} "
                         f"{details['start_code']:>3}-{details['end_code']:<3}")
            lines.append(text.rstrip())

    # flicker table
    peak, ratio = flicker_slope()
    flicker_stop = slot_starts(slots_after(HOST_START + FLICKER_PERIOD, 1))[-1] + HOST_SLOT
    flicker = [f"{'corner':8} {'result':6} {'wrong':>9} {'codes':>7} {'residual mV':>11} {'code':>4}"]
    for case in cases:
        if case.details["kind"] != "flicker":
            continue
        details = case.details
        if case.error:
            flicker.append(f"{case.corner:8} error  {case.error}")
            continue
        flicker.append(f"{case.corner:8} {details['result']:6} {details['errors']:>4} of {details['samples']:<4}"
                       f"{details['code_min']:>3}-{details['code_max']:<3} {details['residual_mv']:11.2f} "
                       f"{details['end_code']:>4}")

    head = (f"Ambient drift on the model channel with the background re-trim, after calibration at "
            f"{DRIFT_AMBIENT * 1e6:g} uA. From {HOST_START * 1e6:g} us the host repeats a {HOST_PERIOD * 1e6:g} us "
            f"period: a {HOST_SLOT * 1e9:.0f} ns slot with a {HOST_LIGHT * 1e6:g} uA pulse, the beam blocked in every "
            f"second slot, then track high for the rest of the period. The host reads comp only while track is low, "
            f"and a read is wrong where it differs from the light. The plan rates the drift at {DRIFT_RATED:g} uA/us. "
            f"Without the re-trim the channel tolerates a rise of {RISE_WITHOUT_TRIM * 1e9:.0f} nA (ambient record), "
            f"which the rated drift covers in {RISE_WITHOUT_TRIM / DRIFT_RATED * 1e6:.1f} us.")
    ramps = (f"Ramps of {RAMP_HEIGHT * 1e6:g} uA up and down from {RAMP_START * 1e6:g} us, then at least "
             f"{SETTLE_PERIODS} periods at the final ambient. Tolerated is the fastest slope in uA/us with no wrong "
             f"read below the first failing one. The step rate is one code step (2 Iu of the model card) a period. "
             f"A ramp above it falls behind by more every period, so it passes here only because it ends before "
             f"its lag uses up the margin under the threshold step. The residual is the mean output from "
             f"{DRIFT_WINDOW[0] * 1e9:.0f} to {DRIFT_WINDOW[1] * 1e9:.0f} ns into the last slot, which is dark, and "
             f"the codes are those of the first and last slots, both for the tolerated ramp.")
    flicker_head = (f"Lamp flicker from {(FLICKER_MEAN - FLICKER_AMPLITUDE) * 1e6:g} to "
                    f"{(FLICKER_MEAN + FLICKER_AMPLITUDE) * 1e6:g} uA with a period of {FLICKER_PERIOD * 1e6:g} us, "
                    f"run to {flicker_stop * 1e6:.2f} us. It stands for {MAINS_FLICKER:g} Hz flicker of the same "
                    f"depth, which is too long to simulate, at {ratio:.0f} times its peak slope "
                    f"({peak:.4f} uA/us against {peak / ratio:.6f} uA/us). The codes are those kept in the slots, "
                    f"and the residual and code are taken in the last slot.")
    lines = ([head, "", ramps, ""] + lines + ["", "Wrong reads at each slope in uA/us:", ""] + grid
             + ["", flicker_head, ""] + flicker)
    return fields, rows, lines, problems


# OUTPUT
def write_record(name, folder, fields, rows, lines, problems, corners):
    with open(os.path.join(folder, f"{name}.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    text = lines[:]
    text += ["", "Corners: " + ", ".join(f"{corner} (vdd {data['vdd']:g} V, step {data['step'] * 1e3:.2f} mV)"
                                          for corner, data in corners.items())]
    if problems:
        text += ["", "Listed:"] + [f"  {problem}" for problem in problems]
    summary = "\n".join(text) + "\n"
    with open(os.path.join(folder, "summary.txt"), "w") as handle:
        handle.write(summary)
    print(summary, end="")


def main():
    parser = argparse.ArgumentParser(description="Records of the LUNET channel made with its Verilog-A model")
    parser.add_argument("record", choices=["pulses", "ambient", "calibration", "drift"])
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"processes at a time, at most {JOBS}")
    parser.add_argument("--count", type=int, default=CAL_COUNT, help="calibrations at each corner")
    parser.add_argument("--seed", type=int, default=CAL_SEED, help="seed of the calibration draws")
    options = parser.parse_args()
    if not 1 <= options.jobs <= JOBS:
        parser.error(f"--jobs must lie from 1 to {JOBS}")
    if options.count < 1:
        parser.error("--count must be at least 1")
    names = list(dict.fromkeys(corner for corner in options.corner.split(",") if corner))

    folder = os.path.join(RECORDS, options.record)
    try:
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        corners = prepare(names, options.jobs)
        os.makedirs(folder)
        if options.record == "pulses":
            outcome = record_pulses(corners, folder, options.jobs)
        elif options.record == "ambient":
            outcome = record_ambient(corners, folder, options.jobs)
        elif options.record == "drift":
            outcome = record_drift(corners, folder, options.jobs)
        else:
            outcome = record_calibration(corners, folder, options.jobs, options.count, options.seed)
    except (RecordError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    fields, rows, lines, problems = outcome
    write_record(options.record, folder, fields, rows, lines, problems, corners)
    failed = [row for row in rows if row.get("error")]
    if failed:
        print(f"records: {len(failed)} cases could not be simulated or read; see {folder}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
