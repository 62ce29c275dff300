"""Real-number models and cases of the logic bench: build, run, check, and training for the lane bench."""
import concurrent.futures
import math
import pathlib
import re
import subprocess
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
LANES = 17
CODES = 64
TAP_CODES = 41
CASE_FOLDER = ROOT / "tests" / "cases" / "logic"
PARAMS_FOLDER = ROOT / "model" / "params"
BENCH_SOURCES = ("tb/link_model.sv", "tb/logic_bench.sv")
RESET_SOURCES = ("tb/reset_bench.sv",)
VVP_TIMEOUT = 1800

# keys of the model's parameter file and their value counts (0: any count); the short-mode keys come as a set
# of three or not at all, because a set made for long mode alone leaves them out
PARAMETER_KEYS = {
    "ui_s": 1, "step_s": 1, "long_zeros_below_rail_v": 1, "long_pulse_v": 0, "long_crosstalk_v": 0,
    "long_rail_pulse_v": 0, "long_rail_ripple_v": 0, "sampling_delay_s": CODES, "line_delay_s": CODES,
    "clock_period_s": 1, "ladder_tap_below_rail_v": TAP_CODES, "ladder_settle_s": 1, "slicer_offset_sigma_v": 1,
    "slicer_noise_rms_v": 1, "clock_jitter_rms_s": 1, "lanes": 1, "rail_difference_pp_v": 1,
}
SHORT_KEYS = {"short_zeros_below_rail_v": 1, "short_pulse_v": 0, "short_crosstalk_v": 0}


def read_numbers(text, source):
    """Lines of `name count value ...`; # starts a comment line. Returns name -> array."""
    values = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{source} line {line_number}"
        if len(fields) < 3:
            raise ValueError(f"{where}: not `name count value ...`")
        name = fields[0]
        try:
            count = int(fields[1])
            numbers = np.array([float(field) for field in fields[2:]])
        except ValueError:
            raise ValueError(f"{where}: {name}: a count or value is not a number") from None
        if count != len(numbers):
            raise ValueError(f"{where}: {name} announces {count} values and holds {len(numbers)}")
        if not np.all(np.isfinite(numbers)):
            raise ValueError(f"{where}: {name} holds a value that is not finite")
        if name in values:
            raise ValueError(f"{where}: {name} appears twice")
        values[name] = numbers
    return values


def read_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"parameter file {path} does not exist")
    values = read_numbers(path.read_text(), path.name)
    short = [name for name in SHORT_KEYS if name in values]
    if short and len(short) != len(SHORT_KEYS):
        raise ValueError(f"{path.name}: holds {', '.join(short)} but not every short-mode key")
    for name, count in {**PARAMETER_KEYS, **(SHORT_KEYS if short else {})}.items():
        if name not in values:
            raise ValueError(f"{path.name}: {name} is missing")
        if count and len(values[name]) != count:
            raise ValueError(f"{path.name}: {name} has {len(values[name])} values, not {count}")
    for name in ("sampling_delay_s", "line_delay_s"):
        if np.any(np.diff(values[name]) <= 0):
            raise ValueError(f"{path.name}: {name} does not rise with the code")
    if values["ui_s"][0] <= 0 or values["step_s"][0] <= 0:
        raise ValueError(f"{path.name}: ui_s and step_s must be positive")
    # the rail pulse is one lane's share of the network, and its periodic part spans one clock period
    if values["lanes"][0] != LANES:
        raise ValueError(f"{path.name}: lanes is {values['lanes'][0]:g}, not {LANES}")
    steps = values["clock_period_s"][0] / values["step_s"][0]
    if abs(len(values["long_rail_ripple_v"]) - steps) > 0.01:
        raise ValueError(f"{path.name}: long_rail_ripple_v holds {len(values['long_rail_ripple_v'])} steps, "
                         f"not one clock period of {steps:g}")
    return values


def prbs7(count=127, seed=0x7F):
    """x^7 + x^6 + 1, bit k = bit k-7 xor bit k-6, as prbs_gen sends it."""
    state = [(seed >> i) & 1 for i in range(7)]
    bits = list(state)
    while len(bits) < count + 7:
        bits.append(bits[-7] ^ bits[-6])
    return np.array(bits[7:count + 7], dtype=np.int8)


def response_at(samples, step, times):
    """Linear interpolation of a response sampled every step from the launch, zero outside it."""
    grid = np.arange(len(samples)) * step
    return np.interp(times, grid, samples, left=0.0, right=0.0)


def eye(pulse, crosstalk, step, ui, *, phases=256, width=0.5, pattern=None):
    """PRBS7 eye of one lane with its neighbours sending the same pattern in step, measured as the lane
    bench measures its eye: the worst opening over a window `width` UI wide about each phase.

    The sample is taken at tau + j*ui after the launch of the bit j before. Returns the centre (tau
    modulo ui, in seconds) of the window with the tallest worst opening, that opening as the height,
    the middle level of the window above the zeros level, and the width of the open phases about the
    centre in UI, each the worst over zero, one and two neighbours."""
    pattern = prbs7() if pattern is None else np.asarray(pattern)
    taps = int(math.ceil(len(pulse) * step / ui)) + 1
    # matrix of bit k-j for sample k
    shifted = np.array([np.roll(pattern, j) for j in range(taps)]).T
    low_one = np.full(phases, np.inf)
    high_zero = np.full(phases, -np.inf)
    for index in range(phases):
        times = index * ui / phases + np.arange(taps) * ui
        victim = response_at(pulse, step, times)
        aggressor = response_at(crosstalk, step, times)
        ones = shifted[:, int(np.argmax(victim))] == 1
        for neighbours in (0, 1, 2):
            level = shifted @ (victim + neighbours * aggressor)
            low_one[index] = min(low_one[index], level[ones].min())
            high_zero[index] = max(high_zero[index], level[~ones].max())

    # worst over the window about each phase, on a circle of one UI
    half = int(round(width * phases / 2))
    window_one = low_one.copy()
    window_zero = high_zero.copy()
    for shift in range(1, half + 1):
        for direction in (shift, -shift):
            window_one = np.minimum(window_one, np.roll(low_one, direction))
            window_zero = np.maximum(window_zero, np.roll(high_zero, direction))
    worst = window_one - window_zero

    # a flat top ties over many phases, so the centre is the middle of the tied run
    best = int(np.argmax(worst))
    tied = worst >= worst[best] - 1e-12
    before = after = 0
    if not np.all(tied):
        while tied[(best - before - 1) % phases]:
            before += 1
        while tied[(best + after + 1) % phases]:
            after += 1
    centre = (best + (after - before) // 2) % phases
    height = float(worst[centre])
    if height <= 0:
        return {"centre_s": float("nan"), "height_v": height, "middle_v": float("nan"), "width_ui": 0.0}
    opening = low_one - high_zero
    open_phases = 1
    while open_phases < phases and opening[(centre + open_phases // 2 + open_phases % 2) % phases] > 0 \
            and opening[(centre - open_phases // 2 - 1) % phases] > 0:
        open_phases += 2
    return {"centre_s": centre * ui / phases, "height_v": height,
            "middle_v": float((window_one[centre] + window_zero[centre]) / 2), "width_ui": open_phases / phases}


def phase_error_ui(instant, centre, ui):
    """Distance of a sampling instant from the nearest of the eye centres centre + n*ui, in UI, signed."""
    offset = (instant - centre) / ui
    return offset - round(offset)


def scaled_table(values, span):
    """A table stretched about its first code to span the given delay."""
    values = np.asarray(values, dtype=float)
    return values[0] + (values - values[0]) * span / (values[-1] - values[0])


def linear_table(first, span):
    return first + span * np.arange(CODES) / (CODES - 1)


# registers and status fields of slice_regs
REGISTERS = {"mode": 0, "control": 1, "interval": 2, "status": 3, "repair": 4, "trim": 5, "dead": 6,
             "trim_flags": 7, "hop_flags": 8}
STATES = ("reset", "clock_detect", "coarse_trim", "deskew", "fine_trim", "word_align", "repair", "active", "failed")
CAUSES = ("none", "timeout", "no_clock", "no_eye", "trim", "align", "two_dead", "spare_dead", "clock_lost")


def decode_status(value):
    value = int(value)
    state = value & 0xF
    cause = (value >> 4) & 0xF
    where = (value >> 8) & 0xF
    return {
        "state": STATES[state] if state < len(STATES) else f"state{state}",
        "cause": CAUSES[cause] if cause < len(CAUSES) else f"cause{cause}",
        "failed_state": STATES[where] if where < len(STATES) else f"state{where}",
        "active": (value >> 12) & 1, "failed": (value >> 13) & 1,
        "payload_valid": (value >> 14) & 1, "refused": (value >> 15) & 1,
    }


def decode_repair(value):
    value = int(value)
    return {"valid": value & 1, "lane": (value >> 1) & 0xF, "no_spare": (value >> 5) & 1}


# case files: `key value ...` a line; `expect key value ...` lines hold the checks
CASE_KEYS = {
    "params": 1, "drift": 3, "mode": 1, "table_span_ui": 1, "table_shape": 1, "skew_ui": LANES,
    "dead_lanes": None, "eye_mv": 1, "centre_below_rail_mv": 1, "offset_seed": 1, "offsets": 1, "noise_seed": 1,
    "rx_clock_phase_ps": 1, "sideband_delay_ns": 1, "stuck": 3, "clock": 1, "clock_stop_us": 2,
    "clock_gap_ns": 1, "write": 3, "run_us": 1, "settle_us": 1, "trace_lane": 1,
}
EXPECT_KEYS = {
    "state": 1, "status": 1, "failed_state": 1, "eye_centre_ui": 1, "trim_mv": 1, "payload_errors": 1,
    "payload_words_min": 1, "repair_lane": 1, "no_spare": 1, "dead_lanes": None, "active_within_us": 1,
    "activations": 1, "hops_min": 1, "refused_pulses": 1, "refused_flag": 1, "register": 2,
    "stopped_errors": 1,
}


def parse_case(text, name):
    """Returns (settings, expectations): settings key -> list of words (write: a list of triples)."""
    settings = {"write": []}
    expectations = []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"case {name} line {line_number}"
        if fields[0] == "expect":
            if len(fields) < 2 or fields[1] not in EXPECT_KEYS:
                raise ValueError(f"{where}: unknown expectation {' '.join(fields[1:2])!r}")
            count = EXPECT_KEYS[fields[1]]
            values = fields[2:]
            if (count is not None and len(values) != count) or (count is None and not values):
                raise ValueError(f"{where}: expect {fields[1]} takes {count or 'one or more'} values")
            expectations.append((fields[1], values))
            continue
        key, values = fields[0], fields[1:]
        if key not in CASE_KEYS:
            raise ValueError(f"{where}: unknown key {key!r}")
        count = CASE_KEYS[key]
        if (count is not None and len(values) != count) or (count is None and not values):
            raise ValueError(f"{where}: {key} takes {count or 'one or more'} values")
        if key == "write":
            settings["write"].append(values)
        elif key in settings:
            raise ValueError(f"{where}: {key} given twice")
        else:
            settings[key] = values
    if "params" not in settings:
        raise ValueError(f"case {name}: no params line")
    if "run_us" not in settings:
        raise ValueError(f"case {name}: no run_us line")
    if not expectations:
        raise ValueError(f"case {name}: no expectations")
    return settings, expectations


def params_path(name):
    """A committed set by corner name (tt, ss, ff), or a file relative to the repository."""
    if re.fullmatch(r"[a-z]{2}", name):
        return PARAMS_FOLDER / f"tb_{name}.txt"
    return ROOT / name


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def lane_list(values, where):
    if values == ["none"]:
        return []
    lanes = [int(number(value, where)) for value in values]
    if any(lane < 0 or lane >= LANES for lane in lanes):
        raise ValueError(f"{where}: lane outside 0..{LANES - 1}")
    return lanes


class Case:
    """A case with its model: the tables, skews and offsets that the bench runs and the checks use."""

    def __init__(self, name, text):
        self.name = name
        self.settings, self.expectations = parse_case(text, name)
        where = f"case {name}"
        get = self.settings.get
        self.params_file = params_path(get("params")[0])
        self.params = read_params(self.params_file)
        self.drift_file = None
        if "drift" in self.settings:
            self.drift_file = params_path(get("drift")[0])
            read_params(self.drift_file)
            self.drift_start = number(get("drift")[1], where) * 1e-6
            self.drift_time = number(get("drift")[2], where) * 1e-6
            if self.drift_time <= 0:
                raise ValueError(f"{where}: drift needs a positive duration")
        self.mode = get("mode", ["short"])[0]
        if self.mode not in ("long", "short"):
            raise ValueError(f"{where}: mode is long or short")
        short_writes = [triple for triple in self.settings["write"] if triple[1] == "mode" and triple[2] == "0"]
        if (self.mode == "short" or short_writes) and "short_pulse_v" not in self.params:
            raise ValueError(f"{where}: {self.params_file.name} holds no short-mode keys, so a case that "
                             "trains in short mode cannot run on it")
        self.ui = float(self.params["ui_s"][0])
        self.sampling = np.array(self.params["sampling_delay_s"], dtype=float)
        self.line = np.array(self.params["line_delay_s"], dtype=float)
        self.table_changed = "table_span_ui" in self.settings
        if self.table_changed:
            span = number(get("table_span_ui")[0], where) * self.ui
            shape = get("table_shape", ["scaled"])[0]
            if shape == "scaled":
                self.sampling = scaled_table(self.sampling, span)
                self.line = scaled_table(self.line, span)
            elif shape == "linear":
                self.sampling = linear_table(self.sampling[0], span)
                self.line = linear_table(self.line[0], span)
            else:
                raise ValueError(f"{where}: table_shape is scaled or linear")
        self.skew = np.zeros(LANES)
        if "skew_ui" in self.settings:
            self.skew = np.array([number(value, where) for value in get("skew_ui")]) * self.ui
        self.dead = lane_list(get("dead_lanes", ["none"]), where)
        sigma = float(self.params["slicer_offset_sigma_v"][0])
        if get("offsets", ["drawn"])[0] == "zero":
            self.offsets = np.zeros(LANES)
        else:
            seed = int(number(get("offset_seed", ["1"])[0], where))
            self.offsets = np.random.default_rng(seed).normal(0.0, sigma, LANES)
        self.noise_seed = int(number(get("noise_seed", ["1"])[0], where))
        self.run = number(get("run_us")[0], where) * 1e-6
        self.settle = number(get("settle_us", ["-1"])[0], where) * 1e-6

        # eye of the trained mode, then the scale and level shift that set its height and centre
        prefix = "long" if self.mode == "long" else "short"
        step = float(self.params["step_s"][0])
        self.eye = eye(self.params[f"{prefix}_pulse_v"], self.params[f"{prefix}_crosstalk_v"], step, self.ui)
        if not self.eye["height_v"] > 0:
            raise ValueError(f"{where}: the parameter set's {self.mode}-mode eye is closed")
        zeros = float(self.params[f"{prefix}_zeros_below_rail_v"][0])
        self.scale = 1.0
        if "eye_mv" in self.settings:
            self.scale = number(get("eye_mv")[0], where) * 1e-3 / self.eye["height_v"]
        centre = zeros - self.scale * self.eye["middle_v"]
        self.shift = 0.0
        if "centre_below_rail_mv" in self.settings:
            self.shift = number(get("centre_below_rail_mv")[0], where) * 1e-3 - centre
        self.centre_below_rail = centre + self.shift
        self.writes = []
        if self.mode == "long":
            self.writes.append((0.05e-6, REGISTERS["mode"], 1))
        for triple in self.settings["write"]:
            if triple[1] not in REGISTERS:
                raise ValueError(f"{where}: unknown register {triple[1]!r}")
            self.writes.append((number(triple[0], where) * 1e-6, REGISTERS[triple[1]], int(number(triple[2], where))))
        self.writes.sort()
        self.reset_release = 20e-9
        self.writes = [(time_s + self.reset_release, address, data) for time_s, address, data in self.writes]

    def bench_settings(self):
        """The settings file that both bench modules read."""
        get = self.settings.get
        where = f"case {self.name}"
        lines = {}
        lines["stop_s"] = [self.run]
        if self.settle >= 0:
            # an activation counts only after the last planned event, so the case runs past it
            events = [time_s for time_s, _, _ in self.writes]
            if "stuck" in self.settings:
                events.append(number(get("stuck")[1], where) * 1e-6)
            if "clock_stop_us" in self.settings:
                events.append(number(get("clock_stop_us")[0], where) * 1e-6)
            lines["settle_stop_s"] = [self.settle, max(events, default=0.0)]
        lines["reset_release_s"] = [self.reset_release]
        lines["rx_clock_phase_s"] = [number(get("rx_clock_phase_ps", ["317"])[0], where) * 1e-12]
        lines["sideband_delay_s"] = [number(get("sideband_delay_ns", ["2"])[0], where) * 1e-9]
        if "stuck" in self.settings:
            direction, at, value = get("stuck")
            if direction not in ("rx_to_tx", "tx_to_rx"):
                raise ValueError(f"{where}: stuck is rx_to_tx or tx_to_rx")
            level = -1 if value == "held" else int(number(value, where))
            lines[f"stuck_{direction}_s"] = [number(at, where) * 1e-6, level]
        if "trace_lane" in self.settings:
            lines["trace_s"] = [50e-9]
            lines["trace_lane"] = [int(number(get("trace_lane")[0], where))]
        if self.writes:
            lines["writes"] = [value for write in self.writes for value in write]
        lines["signal_scale"] = [self.scale]
        lines["level_shift_v"] = [self.shift]
        lines["skew_s"] = list(self.skew)
        lines["offset_v"] = list(self.offsets)
        lines["dead"] = [1 if lane in self.dead else 0 for lane in range(LANES)]
        clock = get("clock", ["present"])[0]
        if clock not in ("present", "missing"):
            raise ValueError(f"{where}: clock is present or missing")
        lines["clock_missing"] = [1 if clock == "missing" else 0]
        if "clock_stop_us" in self.settings:
            start, stop = (number(value, where) * 1e-6 for value in get("clock_stop_us"))
            lines["clock_stop_s"] = [start, stop]
        lines["clock_gap_s"] = [number(get("clock_gap_ns", ["100"])[0], where) * 1e-9]
        if self.drift_file is not None:
            lines["drift_s"] = [self.drift_start, self.drift_time]
        lines["noise_seed"] = [self.noise_seed]
        if self.table_changed:
            lines["sampling_delay_s"] = list(self.sampling)
            lines["line_delay_s"] = list(self.line)
        return "".join(f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values) + "\n"
                       for name, values in lines.items())

    def tap_voltage(self, code):
        return float(self.params["ladder_tap_below_rail_v"][min(int(code), TAP_CODES - 1)])


def read_results(text, source):
    """`result name count value ...` lines of a bench log, which must end with `result end 1 1`."""
    lines = [line[len("result "):] for line in text.splitlines() if line.startswith("result ")]
    if not lines:
        raise ValueError(f"{source}: no result lines")
    results = read_numbers("\n".join(lines), source)
    if "end" not in results:
        raise ValueError(f"{source}: the results stop before their end line")
    return results


def read_trace(text, source):
    """`trace time_ps state trim code errors` lines: an array of rows."""
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("trace "):
            continue
        fields = line.split()[1:]
        if len(fields) != 5:
            raise ValueError(f"{source} line {line_number}: a trace line holds five numbers")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{source} line {line_number}: a trace value is not a number") from None
    return np.array(rows)


def lane_phase_errors(case, codes):
    """Each lane's sampling instant at its code against the nearest eye centre, in UI (signed)."""
    errors = []
    for lane, code in enumerate(codes):
        instant = case.sampling[int(code)] - case.skew[lane]
        errors.append(phase_error_ui(instant, case.eye["centre_s"], case.ui))
    return np.array(errors)


def middle_errors(case, codes):
    """How much further from the middle of the line each lane's chosen eye centre lies than the
    centre nearest the middle does, in UI; centres cut by an end of the line are not candidates."""
    first, last = case.sampling[0], case.sampling[-1]
    middle = (first + last) / 2
    half_open = case.eye["width_ui"] * case.ui / 2
    excess = []
    for lane, code in enumerate(codes):
        centre = case.eye["centre_s"] + case.skew[lane]
        candidates = centre + case.ui * np.arange(math.floor((first - centre) / case.ui) - 1,
                                                  math.ceil((last - centre) / case.ui) + 2)
        inside = candidates[(candidates - half_open >= first) & (candidates + half_open <= last)]
        if len(inside) == 0:
            excess.append(0.0)
            continue
        chosen = candidates[np.argmin(np.abs(candidates - case.sampling[int(code)]))]
        excess.append((abs(chosen - middle) - np.min(np.abs(inside - middle))) / case.ui)
    return np.array(excess)


def evaluate(case, results):
    """Each expectation of the case against the results: a list of (check, passed, detail)."""
    checks = []
    registers = results["registers"]
    status = decode_status(registers[REGISTERS["status"]])
    repair = decode_repair(registers[REGISTERS["repair"]])
    dead = [lane for lane in range(LANES) if (int(registers[REGISTERS["dead"]]) >> lane) & 1]
    codes = [int(code) for code in results["codes"]]
    working = [lane for lane in range(LANES) if lane not in case.dead and lane not in dead]
    starts = results["active_times_s"]
    for key, values in case.expectations:
        label = f"{key} {' '.join(values)}"
        if key == "state":
            state = "active" if results["active"][0] else "failed" if results["failed"][0] else status["state"]
            checks.append((label, state == values[0], f"state {state}"))
        elif key == "status":
            checks.append((label, status["cause"] == values[0], f"cause {status['cause']}"))
        elif key == "failed_state":
            checks.append((label, status["failed_state"] == values[0], f"failed in {status['failed_state']}"))
        elif key == "eye_centre_ui":
            limit = number(values[0], label)
            errors = lane_phase_errors(case, codes)[working]
            excess = middle_errors(case, codes)[working]
            worst = float(np.max(np.abs(errors))) if len(errors) else float("nan")
            checks.append((label, len(errors) > 0 and worst <= limit,
                           f"worst {worst:.3f} UI from an eye centre over lanes {working}"))
            far = float(np.max(excess)) if len(excess) else float("nan")
            checks.append((f"{label} (nearest the middle)", len(excess) > 0 and far <= limit,
                           f"worst {far:.3f} UI further from the middle than the nearest centre"))
        elif key == "trim_mv":
            limit = number(values[0], label) * 1e-3
            targets = case.centre_below_rail - case.offsets[working]
            target = (targets.max() + targets.min()) / 2
            tap = case.tap_voltage(results["trim"][0])
            checks.append((label, abs(tap - target) <= limit,
                           f"trim {int(results['trim'][0])} at {tap * 1e3:.1f} mV, centre of the lanes "
                           f"{target * 1e3:.1f} mV below the rail"))
        elif key == "payload_errors":
            errors = int(results["payload_errors"][0]) + int(results["payload_unlocked"][0])
            lanes = [lane for lane, count in enumerate(results.get("payload_lane_errors", [])) if count]
            checks.append((label, errors <= number(values[0], label),
                           f"{int(results['payload_errors'][0])} lane words wrong (lanes {lanes or 'none'}), "
                           f"{int(results['payload_unlocked'][0])} words matched no sent word"))
        elif key == "stopped_errors":
            # valid payload words after the forwarded clock stops, each compared whole with the word sent
            if "stopped_words" not in results or "stopped_errors" not in results:
                raise ValueError(f"case {case.name}: the bench gave no count of the words after the clock stop")
            words = int(results["stopped_words"][0])
            errors = int(results["stopped_errors"][0])
            if words < 0:
                checks.append((label, False, "the case stops no clock"))
            else:
                checks.append((label, errors <= number(values[0], label),
                               f"{errors} of {words} valid words after the stop differ from the words sent"))
        elif key == "payload_words_min":
            words = int(results["payload_words"][0])
            checks.append((label, words >= number(values[0], label), f"{words} words checked"))
        elif key == "repair_lane":
            if values[0] == "none":
                checks.append((label, repair["valid"] == 0, f"repair valid {repair['valid']} lane {repair['lane']}"))
            else:
                checks.append((label, repair["valid"] == 1 and repair["lane"] == int(values[0]),
                               f"repair valid {repair['valid']} lane {repair['lane']}"))
        elif key == "no_spare":
            checks.append((label, repair["no_spare"] == int(values[0]), f"no_spare {repair['no_spare']}"))
        elif key == "dead_lanes":
            wanted = lane_list(values, label)
            checks.append((label, sorted(wanted) == dead, f"dead lanes {dead or 'none'}"))
        elif key == "active_within_us":
            limit = number(values[0], label) * 1e-6
            events = [case.reset_release] + [time_s for time_s, address, data in case.writes
                                             if address == REGISTERS["mode"]]
            delays = []
            for event in events:
                later = [time_s for time_s in starts[1:] if time_s > event]
                delays.append(later[0] - event if later else float("inf"))
            # a mode write during training restarts it, so each event is timed to the next activation
            worst = max(delays)
            checks.append((label, worst <= limit, "active after " + ", ".join(f"{delay * 1e6:.2f}" for delay in delays)
                           + " us"))
        elif key == "activations":
            count = len(starts) - 1
            checks.append((label, count == int(values[0]), f"{count} activations"))
        elif key == "hops_min":
            kept = int(np.sum(np.abs(results["net_hops"])))
            checks.append((label, kept >= int(values[0]),
                           f"{kept} moves of a clock period kept, {int(results['hops'][0])} made after the first activation"))
        elif key == "refused_pulses":
            pulses = int(results["refused_pulses"][0])
            checks.append((label, pulses == int(values[0]), f"{pulses} refusals"))
        elif key == "refused_flag":
            checks.append((label, status["refused"] == int(values[0]), f"sticky flag {status['refused']}"))
        elif key == "register":
            if values[0] not in REGISTERS:
                raise ValueError(f"case {case.name}: unknown register {values[0]!r}")
            value = int(registers[REGISTERS[values[0]]])
            checks.append((label, value == int(values[1]), f"{values[0]} reads {value}"))
    return checks


# build and run

def sources(names):
    return [str(ROOT / name) for name in names] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def build(folder):
    """Compile the bench and the reset test into folder; returns both vvp files."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    targets = []
    for top, names in (("logic_bench", BENCH_SOURCES), ("reset_bench", RESET_SOURCES)):
        target = folder / f"{top}.vvp"
        try:
            result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", str(target)]
                                    + sources(names), capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ValueError(f"iverilog could not build {top}: {error}") from None
        (folder / f"{top}_build.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not target.is_file():
            raise ValueError(f"iverilog failed on {top}, see {folder / f'{top}_build.log'}")
        targets.append(target)
    return tuple(targets)


def run_vvp(vvp, folder, arguments, timeout=VVP_TIMEOUT):
    """Run a compiled bench in its own folder; returns its log text, raising ValueError on any failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "log.txt"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ValueError(f"vvp timed out after {timeout} s, see {log}") from None
    except OSError as error:
        raise ValueError(f"vvp could not run: {error}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "FATAL" in text or "VVP ERROR" in text:
        raise ValueError(f"vvp failed, see {log}")
    return text


def run_case(vvp, case, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.txt").write_text(case.bench_settings())
    arguments = ["+settings=settings.txt", f"+params={case.params_file}"]
    if case.drift_file is not None:
        arguments.append(f"+drift={case.drift_file}")
    started = time.monotonic()
    text = run_vvp(vvp, folder, arguments)
    results = read_results(text, f"{folder / 'log.txt'}")
    results["cpu_s"] = np.array([time.monotonic() - started])
    return results, text


def current_build(folder):
    """The bench in folder if it is newer than every source, else a fresh build."""
    folder = pathlib.Path(folder)
    targets = (folder / "logic_bench.vvp", folder / "reset_bench.vvp")
    newest = max(pathlib.Path(path).stat().st_mtime for path in sources(BENCH_SOURCES + RESET_SOURCES)
                 + [str(ROOT / "tb" / "parameter_reader.svh")])
    if all(target.is_file() and target.stat().st_mtime > newest for target in targets):
        return targets
    return build(folder)


def train(params_path, folder, mode="long", lanes_alike=True):
    """Train the logic on one parameter set with every lane alike and no skew.

    Returns codes (17 deskew codes), trim, state ("active" or "failed"), status (the failed
    cause, 0 when none) and train_us (reset release to the last activation or to the failure).
    Raises ValueError on any failure to build, run or parse."""
    if mode not in ("long", "short"):
        raise ValueError(f"train: mode is long or short, not {mode!r}")
    folder = pathlib.Path(folder)
    text = "\n".join([f"params {pathlib.Path(params_path).resolve()}", f"mode {mode}",
                      "offsets zero" if lanes_alike else "offset_seed 1",
                      "run_us 60", "settle_us 0.2", "expect state active"])
    case = Case("train", text)
    vvp, _ = current_build(folder)
    results, _ = run_case(vvp, case, folder / f"train_{mode}")
    status = decode_status(results["registers"][REGISTERS["status"]])
    if results["active"][0]:
        state = "active"
        starts = [time_s for time_s in results["active_times_s"][1:]
                  if time_s > max(time_s for time_s, _, _ in case.writes or [(0.0, 0, 0)])]
        if not starts:
            raise ValueError("train: the logic is active with no activation after its mode write")
        finished = starts[0]
    elif results["failed"][0]:
        state = "failed"
        finished = results["failed_time_s"][0]
    else:
        raise ValueError(f"train: the logic neither trained nor failed within 60 us (state {status['state']})")
    codes = [int(code) for code in results["codes"]]
    if len(codes) != LANES:
        raise ValueError("train: the bench reported the wrong number of codes")
    return {"codes": codes, "trim": int(results["trim"][0]), "state": state,
            "status": CAUSES.index(status["cause"]) if status["cause"] in CAUSES else -1,
            "train_us": float((finished - case.reset_release) * 1e6)}


def trace_plot(trace, path, lane):
    """Training trace of one lane: state, trim code, deskew code and PRBS7 errors against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    time_us = trace[:, 0] * 1e-6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6))
    axes[0].step(time_us, trace[:, 1], where="post")
    axes[0].set_yticks(range(len(STATES)))
    axes[0].set_yticklabels(STATES, fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(time_us, trace[:, 2], where="post")
    axes[1].set_ylabel("trim code")
    axes[2].step(time_us, trace[:, 3], where="post")
    axes[2].set_ylabel(f"lane {lane} code")
    training = trace[:, 1] != STATES.index("active")
    axes[3].plot(time_us[training], trace[training, 4], ".", markersize=3)
    axes[3].set_ylabel("PRBS7 errors\nper 50 ns")
    axes[3].set_xlabel("time (us)")
    axes[0].set_title("training with one dead lane repaired onto the spare (model)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def load_cases(folder=CASE_FOLDER):
    """Every case file of the folder, by name; a case that cannot be read raises ValueError."""
    paths = sorted(pathlib.Path(folder).glob("*.case"))
    if not paths:
        raise ValueError(f"no cases in {folder}")
    return [Case(path.stem, path.read_text()) for path in paths]


def reset_test(vvp, folder):
    """Unknown output bits of both reset tests, with the lane clocks running and with no forwarded clock.

    The log holds `name = count` lines and the end of the run, and nothing else."""
    text = run_vvp(vvp, pathlib.Path(folder) / "reset", [], timeout=300)
    names = ("unknown_outputs_clocked", "unknown_outputs_no_clock")
    results = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in names and match.group(1) not in results:
            results[match.group(1)] = int(match.group(2))
        elif line.strip() and "$finish called" not in line:
            raise ValueError(f"reset test: unparsed line {line.strip()!r}")
    if "$finish called" not in text:
        raise ValueError("reset test: the run stopped before its end")
    missing = [name for name in names if name not in results]
    if missing:
        raise ValueError(f"reset test: no {' or '.join(missing)} result")
    return results["unknown_outputs_clocked"] + results["unknown_outputs_no_clock"]


def run_bench(folder, jobs=2, names=None):
    """Every case under a time-out, at most jobs simulations at once. Returns the figures, the checks
    of each case and the errors that stopped a case."""
    folder = pathlib.Path(folder)
    cases = load_cases()
    if names:
        cases = [case for case in cases if case.name in names]
    vvp, reset_vvp = build(folder)
    outcome = {"errors": [], "checks": {}, "cpu_s": {}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        reset_job = pool.submit(reset_test, reset_vvp, folder)
        jobs_by_case = {case.name: pool.submit(run_case, vvp, case, folder / case.name) for case in cases}
        try:
            outcome["reset_unknown_outputs"] = reset_job.result()
        except ValueError as error:
            outcome["errors"].append(f"reset test: {error}")
            outcome["reset_unknown_outputs"] = None
        for case in cases:
            try:
                results, text = jobs_by_case[case.name].result()
                checks = evaluate(case, results)
                outcome["cpu_s"][case.name] = float(results["cpu_s"][0])
            except ValueError as error:
                outcome["errors"].append(f"case {case.name}: {error}")
                checks = [(f"{key} {' '.join(values)}", False, "not run") for key, values in case.expectations]
                text = None
            outcome["checks"][case.name] = checks
            if case.name == "repair_one_dead_lane" and text is not None:
                starts = results["active_times_s"]
                outcome["train_repair_us"] = (starts[1] - starts[0]) * 1e6 if len(starts) > 1 else None
                trace = read_trace(text, case.name)
                if len(trace):
                    lane = int(case.settings.get("trace_lane", ["0"])[0])
                    trace_plot(trace, folder / "training_trace.png", lane)
    return outcome
