import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

INTO_PLUS = "into_plus"
OUT_OF_PLUS = "out_of_plus"

_WORD_LINE = re.compile(r"^\s*(\S+)\s+([01]{16})\s*$")


class Comparison(NamedTuple):
    errors: int
    bits: int
    latency: int


class Eye(NamedTuple):
    height_mv: float
    centre_ps: float


class AlignedEye(NamedTuple):
    height_mv: float
    centre_ps: float
    start: float
    latency: int


class Supply(NamedTuple):
    name: str
    t: object
    v: object
    i: object
    weight: float = 1.0


class Rail(NamedTuple):
    name: str
    t: object
    vdd: object
    vss: object


class Ripple(NamedTuple):
    mv: float
    die: str


# input checks

def _bit_array(bits, name):
    if isinstance(bits, (str, bytes)):
        raise ValueError(f"{name}: expected a sequence of 0/1, got text")
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D sequence of bits")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"{name}: bits must be integers 0 or 1, got {array.dtype}")
    if np.any((array != 0) & (array != 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    return array.astype(np.int8)


def _whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be an integer of {least} or more, got {value!r}")


def _trace(t, y, name):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if y.ndim == 0:
        y = np.full(t.shape, float(y))
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError(f"{name}: time and value must be 1-D of one length, two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time must rise strictly")
    return t, y


def _window(t, y, start, stop, name):
    if not stop > start:
        raise ValueError(f"{name}: window stop {stop} is not after start {start}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{name}: window {start}..{stop} s lies outside the trace {t[0]}..{t[-1]} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


# bit streams

def read_words(lines):
    """Bits of a word file (`time_ps bits` a line, 16 binary digits, bit 0 first in time)."""
    bits = []
    previous = None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = _WORD_LINE.match(line)
        if match is None:
            raise ValueError(f"word file line {number}: not `time_ps bits`: {line.rstrip()!r}")
        try:
            time = float(match.group(1))
        except ValueError:
            raise ValueError(f"word file line {number}: bad time {match.group(1)!r}") from None
        if not np.isfinite(time) or (previous is not None and time <= previous):
            raise ValueError(f"word file line {number}: time {time} does not rise")
        previous = time
        bits.extend(int(digit) for digit in match.group(2))
    if not bits:
        raise ValueError("word file holds no words")
    return np.array(bits, dtype=np.int8)


def compare_bits(sent, received, *, skip, min_bits, inverted=False):
    """Errors of received[i] against sent[i - latency] for every i >= skip, at the best latency.

    A latency is only tried where every received bit after the skip falls inside the sent
    stream, so no received bit can drop out of the comparison. Ties, as in a periodic
    stream, go to the earliest latency.
    """
    sent = _bit_array(sent, "sent")
    received = _bit_array(received, "received")
    _whole(skip, "skip", 0)
    _whole(min_bits, "min_bits", 1)
    if inverted:
        received = 1 - received

    compared = received[skip:]
    if compared.size < min_bits:
        raise ValueError(f"{compared.size} bits to compare after skipping {skip}, fewer than {min_bits}")
    if compared.size > sent.size:
        raise ValueError(f"{compared.size} received bits to compare, but only {sent.size} sent")

    first = skip - (sent.size - compared.size)
    errors = np.array([
        np.count_nonzero(compared != sent[skip - latency: skip - latency + compared.size])
        for latency in range(first, skip + 1)
    ])
    best = int(np.argmin(errors))
    return Comparison(int(errors[best]), int(compared.size), first + best)


# eye

def _openings(t, v, ui, bits, start, origin, skip, points, min_bits):
    """Vertical opening in volts at each of `points` phases after origin, every sample on its own bit."""
    count = bits.size
    lower = max(t[0], start + skip * ui)
    upper = min(t[-1], start + count * ui)
    if upper <= lower:
        raise ValueError("the waveform covers none of the bits")
    periods = np.arange(np.floor((lower - origin) / ui) - 1, np.ceil((upper - origin) / ui) + 1)
    fraction = np.arange(points) / points
    times = origin + (periods[:, None] + fraction[None, :]) * ui

    # own bit of each sample, snapped so that a sample on a bit edge belongs to the later bit
    position = (origin - start) / ui + periods[:, None] + fraction[None, :]
    nearest = np.round(position)
    position = np.where(np.abs(position - nearest) < 1e-9, nearest, position)
    index = np.floor(position).astype(int)

    valid = (index >= skip) & (index < count) & (times >= t[0]) & (times <= t[-1])
    covered = np.unique(index[valid]).size
    if covered < min_bits:
        raise ValueError(f"the waveform covers {covered} bits, fewer than {min_bits}")
    own = bits[np.clip(index, 0, count - 1)]
    ones = valid & (own == 1)
    zeros = valid & (own == 0)
    if not (np.all(ones.any(axis=0)) and np.all(zeros.any(axis=0))):
        raise ValueError("the eye needs ones and zeros at every phase")

    samples = np.interp(times, t, v)
    lowest_one = np.where(ones, samples, np.inf).min(axis=0)
    highest_zero = np.where(zeros, samples, -np.inf).max(axis=0)
    return lowest_one - highest_zero


def _widest(openings, width):
    """Worst opening over a window `width` UI wide about each phase, wrapping at the fold."""
    points = openings.size
    half = int(round(width * points / 2))
    worst = openings.copy()
    for shift in range(1, half + 1):
        worst = np.minimum(worst, np.minimum(np.roll(openings, shift), np.roll(openings, -shift)))
    return worst


def _peak_centre(worst, tolerance=1e-12):
    """Middle of the run of phases, wrapping at the fold, that ties with the tallest opening.

    A flat-topped eye ties over many phases, and the first of them would put the centre early.
    """
    points = worst.size
    first = int(np.argmax(worst))
    tied = worst >= worst[first] - tolerance
    if np.all(tied):
        return first
    before = 0
    while tied[(first - before - 1) % points]:
        before += 1
    after = 0
    while tied[(first + after + 1) % points]:
        after += 1
    return int((first + (after - before) // 2) % points)


def _eye_arguments(t, v, ui, bits, width, points, *times):
    if not all(np.isfinite(time) for time in times):
        raise ValueError(f"start and origin must be finite, got {times!r}")
    t, v = _trace(t, v, "eye waveform")
    bits = _bit_array(bits, "bits")
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be positive, got {ui!r}")
    if not 0 < width <= 1:
        raise ValueError(f"width must lie in (0, 1] UI, got {width!r}")
    if points < 8:
        raise ValueError(f"points must be 8 or more, got {points!r}")
    return t, v, bits


def eye_height(t, v, ui, bits, start, *, origin=None, skip=0, width=0.5, points=64, min_bits=32):
    """Eye height `width` UI wide, bit k of `bits` occupying start + k*ui onwards.

    Phases count from origin (start if not given) and the centre is returned in ps after it.
    """
    origin = start if origin is None else origin
    t, v, bits = _eye_arguments(t, v, ui, bits, width, points, start, origin)
    worst = _widest(_openings(t, v, ui, bits, start, origin, skip, points, min_bits), width)
    centre = _peak_centre(worst)
    return Eye(worst[centre] * 1e3, centre * ui / points * 1e12)


def search_eye(t, v, ui, bits, origin, latencies, *, offsets=16, skip=0, width=0.5, points=64,
               min_bits=32):
    """Eye height at the bit alignment that opens it most.

    Bit k is tried at origin + (k + latency + j/offsets)*ui for each latency and each j. Among
    alignments that give the same height, the one that puts the eye centre nearest the middle
    of its bit is kept, because a sample near the crossing may be counted on either bit.
    """
    t, v, bits = _eye_arguments(t, v, ui, bits, width, points, origin)
    latencies = [int(latency) for latency in latencies]
    if not latencies or offsets < 1:
        raise ValueError("the search needs latencies and one offset or more")

    found = []
    for latency in latencies:
        for step in range(offsets):
            start = origin + (latency + step / offsets) * ui
            try:
                openings = _openings(t, v, ui, bits, start, origin, skip, points, min_bits)
            except ValueError:
                continue
            worst = _widest(openings, width)
            centre = _peak_centre(worst)
            edge = (step / offsets * points) % points
            distance = abs((centre - edge) % points - points / 2)
            found.append((worst[centre], distance, start, latency, centre))
    if not found:
        raise ValueError("no alignment covers enough bits with ones and zeros at every phase")

    tallest = max(height for height, *_ in found)
    ties = [entry for entry in found if entry[0] > tallest - 1e-9]
    height, _, start, latency, centre = min(ties, key=lambda entry: entry[1])
    return AlignedEye(height * 1e3, centre * ui / points * 1e12, start, latency)


# energy and supply

def energy_per_bit_pj(supplies, start, stop, data_bits, *, current_sign):
    """Weighted sum of the energy each supply delivers over start..stop, per data bit, in pJ.

    current_sign names how the currents were recorded: INTO_PLUS for ngspice's i(vsource),
    positive into the + terminal, so a source that delivers power reads negative; OUT_OF_PLUS
    for a current that is positive when delivered.
    """
    if current_sign == INTO_PLUS:
        delivered = -1.0
    elif current_sign == OUT_OF_PLUS:
        delivered = 1.0
    else:
        raise ValueError(f"current_sign must be {INTO_PLUS!r} or {OUT_OF_PLUS!r}, got {current_sign!r}")
    _whole(data_bits, "data_bits", 1)
    supplies = list(supplies)
    if not supplies:
        raise ValueError("no supplies given")

    energy = 0.0
    for supply in supplies:
        t, v = _trace(supply.t, supply.v, supply.name)
        _, i = _trace(supply.t, supply.i, supply.name)
        if not (np.isfinite(supply.weight) and supply.weight > 0):
            raise ValueError(f"{supply.name}: weight must be positive, got {supply.weight!r}")
        times, power = _window(t, delivered * v * i, start, stop, supply.name)
        energy += supply.weight * np.trapezoid(power, times)
    if energy <= 0:
        raise ValueError(f"the supplies deliver {energy:.3e} J, so the current sign is wrong")
    return energy / data_bits * 1e12


def rail_ripple_mv(rails, start, stop):
    """Worst peak-to-peak of vdd - vss over start..stop among the dies, in mV."""
    rails = list(rails)
    if not rails:
        raise ValueError("no rails given")
    worst = None
    for rail in rails:
        t, vdd = _trace(rail.t, rail.vdd, rail.name)
        _, vss = _trace(rail.t, rail.vss, rail.name)
        _, supply = _window(t, vdd - vss, start, stop, rail.name)
        ripple = Ripple((supply.max() - supply.min()) * 1e3, rail.name)
        if worst is None or ripple.mv > worst.mv:
            worst = ripple
    return worst


# ngspice output

def read_wrdata(path, count):
    """Time and `count` vectors from ngspice wrdata text (t v t v ...; one header line allowed)."""
    _whole(count, "count", 1)
    path = Path(path)
    lines = path.read_text().splitlines()
    columns = 2 * count

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and fields[0] == "time":
            if len(fields) != columns or any(field != "time" for field in fields[::2]):
                raise ValueError(f"{path}:1: header has {len(fields)} columns, expected t v pairs for {count}")
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    time = table[:, 0]
    if np.any(table[:, 2::2] != time[:, None]):
        raise ValueError(f"{path}: the vectors do not share one time scale")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError(f"{path}: time falls")

    # wrdata prints nine digits, so two points a fraction of a femtosecond apart at a breakpoint
    # can print with one time; the later of them is kept
    keep = np.append(steps > 0, True)
    table = table[keep]
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two distinct times")
    return table[:, 0].copy(), table[:, 1::2].T.copy()


# demux outputs at the lane clock

class Groups(NamedTuple):
    times: object
    bits: object
    unstable: object


def read_at_edges(t, outputs, clock, threshold, *, window, end, width=8, min_edges=1):
    """Each output's bit at every rising crossing of clock through threshold.

    A bit whose output crosses the threshold within `window` either side of the edge is
    marked unstable. Edges too close to either end of the trace to see their whole window
    are left out. The trace must reach `end`.
    """
    t, clock = _trace(t, clock, "clock")
    outputs = list(outputs)
    if len(outputs) != width:
        raise ValueError(f"expected {width} outputs, got {len(outputs)}")
    values = [_trace(t, output, f"output {index}")[1] for index, output in enumerate(outputs)]
    if not (np.isfinite(threshold) and np.isfinite(window) and window >= 0):
        raise ValueError(f"threshold and window must be finite, window not negative: {threshold!r}, {window!r}")
    if t[-1] < end:
        raise ValueError(f"the trace stops at {t[-1]:.4e} s, before {end:.4e} s")

    edges = _rising(t, clock, threshold)
    edges = edges[(edges - window >= t[0]) & (edges + window <= t[-1])]
    if edges.size < min_edges:
        raise ValueError(f"{edges.size} clock edges, fewer than {min_edges}")

    bits = np.empty((edges.size, width), dtype=np.int8)
    unstable = np.zeros((edges.size, width), dtype=bool)
    for index, v in enumerate(values):
        bits[:, index] = np.interp(edges, t, v) > threshold
        moves = _crossings(t, v, threshold)
        if moves.size:
            nearest = np.abs(edges[:, None] - moves[None, :]).min(axis=1)
            unstable[:, index] = nearest <= window
    return Groups(edges, bits, unstable)


def _crossings(t, v, level):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def _rising(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def compare_marked_bits(sent, received, unstable, *, skip, min_bits):
    """compare_bits, with every compared bit that was marked unstable counted as an error too."""
    unstable = _bit_array(unstable, "unstable")
    received = _bit_array(received, "received")
    if unstable.size != received.size:
        raise ValueError(f"{unstable.size} unstable marks for {received.size} received bits")
    result = compare_bits(sent, received, skip=skip, min_bits=min_bits)
    sent = _bit_array(sent, "sent")
    aligned = sent[skip - result.latency: skip - result.latency + result.bits]
    wrong = (received[skip:] != aligned) | (unstable[skip:] == 1)
    return Comparison(int(np.count_nonzero(wrong)), result.bits, result.latency)


# sampling instant against the eye

def wrap_ui(value):
    """Phase in UI wrapped to [-0.5, 0.5)."""
    if isinstance(value, (str, bytes, bool)):
        raise ValueError(f"a phase must be a number, got {value!r}")
    value = np.asarray(value)
    if value.dtype.kind not in "iuf":
        raise ValueError(f"a phase must be a number, got {value!r}")
    value = value.astype(float)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"a phase to wrap is not finite: {value!r}")
    wrapped = value - np.floor(value + 0.5)
    # rounding can leave exactly +0.5, which belongs to the other end
    wrapped = np.where(wrapped >= 0.5, wrapped - 1.0, wrapped)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def circular_median_ui(phases):
    """Median of phases in UI about their circular mean, wrapped to [-0.5, 0.5).

    A plain median of wrapped phases that straddle the fold would land half a UI away.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise ValueError("no phases to take the median of")
    phases = wrap_ui(phases)
    pointer = np.mean(np.exp(2j * np.pi * phases))
    if abs(pointer) < 1e-6:
        raise ValueError("the phases spread over the whole UI, so they have no centre")
    reference = float(np.angle(pointer) / (2 * np.pi))
    return wrap_ui(reference + float(np.median(wrap_ui(phases - reference))))


def sampling_offset_ui(t, clock, level, eye_centre, ui, aperture_centre, *, start, stop, min_edges=4):
    """Signed time from the eye centre to the sampling instant, in UI wrapped to [-0.5, 0.5).

    The sampling instant is each rising crossing of clock through level in start..stop plus
    aperture_centre. eye_centre is any one eye centre in the trace's time, because the eye
    repeats every ui. The median over the edges is returned.
    """
    t, clock = _trace(t, clock, "slicer clock")
    for name, value in (("level", level), ("eye_centre", eye_centre), ("aperture_centre", aperture_centre),
                        ("start", start), ("stop", stop)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value!r}")
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be positive, got {ui!r}")
    _whole(min_edges, "min_edges", 1)
    if not stop > start or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start}..{stop} s is empty or outside the trace {t[0]}..{t[-1]} s")
    edges = _rising(t, clock, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < min_edges:
        raise ValueError(f"{edges.size} rising clock edges in the window, fewer than {min_edges}")
    return circular_median_ui((edges + aperture_centre - eye_centre) / ui)


def worst_offset(offsets):
    """Name and value of the offset of largest magnitude ({name: offset in UI}); the first wins a tie."""
    offsets = dict(offsets)
    if not offsets:
        raise ValueError("no offsets to choose the worst from")
    for name, value in offsets.items():
        if isinstance(value, bool) or not np.isfinite(value):
            raise ValueError(f"offset {name} is not a finite number: {value!r}")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, float(offsets[name])


def sampling_error_ui(measured, predicted):
    """Magnitude of the difference of two sampling offsets in UI, wrapped."""
    return abs(wrap_ui(wrap_ui(measured) - wrap_ui(predicted)))


def worst_sampling_error(measured, predicted):
    """Slicer whose measured offset lies furthest from its prediction, and that error in UI.

    measured and predicted map each slicer's name to its offset in UI and must name the same
    slicers. The first slicer of measured wins a tie.
    """
    measured, predicted = dict(measured), dict(predicted)
    if not measured or set(measured) != set(predicted):
        raise ValueError(f"measured slicers {sorted(measured)} and predicted {sorted(predicted)} differ or are none")
    errors = {}
    for name in measured:
        for value in (measured[name], predicted[name]):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"slicer {name}: offset {value!r} is not a number")
        errors[name] = sampling_error_ui(measured[name], predicted[name])
    return worst_offset(errors)
