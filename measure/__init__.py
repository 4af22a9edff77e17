import math
from pathlib import Path

import numpy as np


def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return array


def _edges(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def _waveform(t, v):
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size}, {v.size})")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    return t, v


def _level(level):
    try:
        level = float(level)
    except (TypeError, ValueError) as error:
        raise ValueError("level is not a number") from error
    if not math.isfinite(level):
        raise ValueError("level is not finite")
    return level


def read_wrdata(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    header = [token.lower() for token in lines[0].split()]
    if not header or _is_number(header[0]):
        raise ValueError(f"{path} has no vector names (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path} repeats a column name (set wr_singlescale)")
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")
    columns = {}
    for name in names:
        key = str(name).lower()
        if key not in header:
            raise ValueError(f"{path} has no column {name}")
        columns[name] = header.index(key)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise ValueError(f"{path} line {number} has {len(tokens)} fields, expected {len(header)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError as error:
            raise ValueError(f"{path} line {number} holds a non-number") from error
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data rows")

    table = np.array(rows)
    return {name: table[:, index].copy() for name, index in columns.items()}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def crossings(t, v, level, edge):
    t, v = _waveform(t, v)
    level = _level(level)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level):
    rises = crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings, so no whole period")
    return np.diff(rises)


def mean_frequency(t, v, level):
    rises = crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings, so no whole period")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_pct(t, v, level):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings, so no whole cycle")

    # one fall must lie inside each whole cycle, from one rise to the next
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"cycle at {start:.6g} s has {inside.size} falling crossings")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])


def _nearest(ref_edges, fb_edges):
    position = np.searchsorted(fb_edges, ref_edges)
    before = fb_edges[np.clip(position - 1, 0, fb_edges.size - 1)]
    after = fb_edges[np.clip(position, 0, fb_edges.size - 1)]
    return np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges),
                    before - ref_edges, after - ref_edges)


def phase_errors(ref_edges, fb_edges):
    ref_edges = _edges(ref_edges, "ref_edges", 2)
    fb_edges = _edges(fb_edges, "fb_edges")
    half_period = 0.5 * np.median(np.diff(ref_edges))
    errors = _nearest(ref_edges, fb_edges)
    matched = np.abs(errors) <= half_period
    return ref_edges[matched], errors[matched]


def mean_power_mw(t, current, volts, t0, t1):
    t, current = _waveform(t, current)
    if np.ndim(volts) == 0:
        volts = np.full(t.size, _level(volts))
    else:
        volts = _vector(volts, "volts", 2)
        if volts.size != t.size:
            raise ValueError(f"t and volts differ in length ({t.size}, {volts.size})")
    t0, t1 = _level(t0), _level(t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s is empty or outside [{t[0]:.6g}, {t[-1]:.6g}] s")

    # ngspice reports a source's current as flowing into its + node, so a
    # supply that delivers power shows a negative current
    power = -current * volts
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return 1e3 * energy / (t1 - t0)


def split_power_mw(t, supply_current, block_currents, volts, t0, t1):
    """Mean power of the supply and of each block's zero-volt source from it, and the share by which the blocks'
    sum misses the supply's.

    Each block's source runs from the block's pin to the supply node, so that it reads negative while the
    block draws current, as the supply itself does.
    """
    if not block_currents:
        raise ValueError("no block currents to split the supply's power into")
    total = mean_power_mw(t, supply_current, volts, t0, t1)
    if not total > 0:
        raise ValueError(f"the supply delivers {total:.6g} mW, so there is no power to split")
    blocks = {name: mean_power_mw(t, current, volts, t0, t1) for name, current in block_currents.items()}
    return total, blocks, sum(blocks.values()) / total - 1


def lock_figures(ref_edges, fb_edges, out_edges, n, cycles=64):
    if cycles < 2 or cycles % 2:
        raise ValueError(f"cycles must be even and at least 2, not {cycles}")
    ref_edges = _edges(ref_edges, "ref_edges", cycles + 1)
    fb_edges = _edges(fb_edges, "fb_edges")
    out_edges = _edges(out_edges, "out_edges", 2)
    try:
        whole = float(n).is_integer() and n >= 1 and not isinstance(n, (bool, str))
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole:
        raise ValueError(f"n must be a positive integer, not {n!r}")

    # the newest reference edge only closes the last cycle, so that every
    # sampled edge has had a whole period for its fb edge to arrive
    window = ref_edges[-cycles - 1:]
    errors = _nearest(window[:-1], fb_edges)
    half = cycles // 2
    max_error = np.max(np.abs(errors))
    drift = np.mean(errors[half:]) - np.mean(errors[:half])

    # fractional output cycles between the window ends
    if window[0] < out_edges[0] or window[-1] > out_edges[-1]:
        raise ValueError("out_edges do not span the last reference cycles")
    index = np.arange(out_edges.size, dtype=float)
    out_cycles = np.interp(window[-1], out_edges, index) - np.interp(window[0], out_edges, index)

    locked = (max_error < 500e-12 and abs(drift) < 10e-12
              and abs(out_cycles - n * cycles) < 0.5)
    return {
        "locked": int(locked),
        "phase_error_ps": 1e12 * float(np.mean(errors[half:])),
        "max_error_ps": 1e12 * float(max_error),
        "drift_ps": 1e12 * float(drift),
        "cycles_per_ref": float(out_cycles / cycles),
    }


def divider_delay(clock_rises, divided_rises):
    """Mean delay from each divided rise's clock rise, taken as the latest clock rise before it."""
    clock_rises = _edges(clock_rises, "clock_rises", 2)
    divided_rises = _edges(divided_rises, "divided_rises")
    position = np.searchsorted(clock_rises, divided_rises) - 1
    if np.any(position < 0):
        raise ValueError("a divided rise comes before every clock rise")
    delays = divided_rises - clock_rises[position]
    period = np.median(np.diff(clock_rises))
    if np.any(delays > period):
        raise ValueError("a divided rise lies more than a clock period after its clock rise")
    return float(np.mean(delays))


def stage_delay(inputs, outputs):
    """Mean delay from each input edge to the first output edge that follows it within half an input period."""
    inputs = _edges(inputs, "inputs")
    outputs = _edges(outputs, "outputs")
    delays = []
    for start, stop in zip(inputs, [*inputs[1:], math.inf]):
        following = outputs[(outputs > start) & (outputs < stop)]
        if following.size:
            delays.append(following[0] - start)
    if not delays:
        raise ValueError("no output edge follows an input edge")
    if inputs.size > 1 and max(delays) > 0.5 * np.median(np.diff(inputs)):
        raise ValueError("an output edge lies more than half an input period after its input edge")
    return float(np.mean(delays))


def edge_times(t, v, swing):
    """Mean rise and fall times over the full swing, from the 20 to 80 % crossings of every whole edge."""
    t, v = _waveform(t, v)
    swing = _level(swing)
    if swing <= 0:
        raise ValueError("swing must be positive")
    times = []
    for edge, low, high in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        starts = crossings(t, v, low * swing, edge)
        ends = crossings(t, v, high * swing, edge)
        spans = []
        for start in starts:
            after = ends[ends > start]
            if after.size and not np.any((starts > start) & (starts < after[0])):
                spans.append(after[0] - start)
        if not spans:
            raise ValueError(f"no whole {edge} between 20 and 80 % of the swing")
        times.append(float(np.mean(spans)) / 0.6)
    return times[0], times[1]


def lock_point(vn, frequency, vctrl, target):
    """vn and vctrl where the piecewise-linear tuning table reaches target, and the slopes of its segment there."""
    vn = _vector(vn, "vn", 2)
    frequency = _vector(frequency, "frequency", 2)
    vctrl = _vector(vctrl, "vctrl", 2)
    if not vn.size == frequency.size == vctrl.size:
        raise ValueError("vn, frequency and vctrl differ in length")
    target = _level(target)
    order = np.argsort(vctrl)
    vn, frequency, vctrl = vn[order], frequency[order], vctrl[order]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(vn) <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("vn and frequency must rise with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"target {target:.6g} Hz lies outside the table, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    segment = min(int(np.searchsorted(frequency, target, side="right")) - 1, frequency.size - 2)
    share = (target - frequency[segment]) / (frequency[segment + 1] - frequency[segment])
    return {
        "vn": float(vn[segment] + share * (vn[segment + 1] - vn[segment])),
        "vctrl": float(vctrl[segment] + share * (vctrl[segment + 1] - vctrl[segment])),
        "kvco": float((frequency[segment + 1] - frequency[segment]) / (vctrl[segment + 1] - vctrl[segment])),
        "kvco_vn": float((frequency[segment + 1] - frequency[segment]) / (vn[segment + 1] - vn[segment])),
    }


def cycle_scatter(errors):
    """Largest change of the phase error from one reference cycle to the next."""
    errors = _vector(errors, "errors", 2)
    return float(np.max(np.abs(np.diff(errors))))


def worst_from(values, centre):
    values = _vector(values, "values")
    centre = _level(centre)
    return float(values[np.argmax(np.abs(values - centre))])


def settle_time(times, errors, limit):
    times = _vector(times, "times")
    errors = _vector(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"times and errors differ in length ({times.size}, {errors.size})")
    outside = np.nonzero(np.abs(errors) > _level(limit))[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def filter_charges(t, vc1, vctrl, c1, c2, samples):
    """Charge that entered the loop filter between successive sample times, from C1 and C2 voltages."""
    t, vc1 = _waveform(t, vc1)
    _, vctrl = _waveform(t, vctrl)
    samples = _edges(samples, "samples", 2)
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise ValueError("samples lie outside the waveform")
    held = _level(c1) * np.interp(samples, t, vc1) + _level(c2) * np.interp(samples, t, vctrl)
    return np.diff(held)


def correction_agrees(errors, charges, threshold):
    """(cycles judged, cycles whose filter charge has the sign of their phase error); fb late must charge up."""
    errors = _vector(errors, "errors")
    charges = _vector(charges, "charges")
    if errors.size != charges.size:
        raise ValueError(f"errors and charges differ in length ({errors.size}, {charges.size})")
    judged = np.abs(errors) >= _level(threshold)
    agree = judged & (np.sign(errors) == np.sign(charges))
    return int(np.count_nonzero(judged)), int(np.count_nonzero(agree))



def speed_schedule(rises, start, end, window, settled):
    """Ring speed through a start, as (seconds after start, factor) pairs for model.plant's bias_speed.

    rises: the ring's rising edges; start: when bias_en rose; end: the end of the record. The first pair is
    the first edge after start with the speed of the first window, then one pair at the middle of each
    window of `window` seconds, each window's frequency over its whole periods divided by the settled
    frequency, which is taken over the last `settled` seconds of the record, and a last pair (end, 1).
    """
    rises = _edges(rises, "rises", 2)
    start, end, window, settled = (_level(value) for value in (start, end, window, settled))
    if not (window > 0 and 0 < settled <= end - start):
        raise ValueError("window and settled must be positive, and settled no longer than the record")
    if rises[-1] > end:
        raise ValueError("an edge lies after the end of the record")
    rises = rises[rises >= start]
    tail = rises[rises >= end - settled]
    if tail.size < 3:
        raise ValueError("fewer than three edges in the settled part of the record")
    final = (tail.size - 1) / (tail[-1] - tail[0])
    pairs = []
    first = rises[0]
    edge = 0
    while first + (edge + 1) * window <= end:
        inside = rises[(rises >= first + edge * window) & (rises < first + (edge + 1) * window)]
        if inside.size < 2:
            raise ValueError(f"the window from {(first + edge * window - start) * 1e9:.0f} ns holds fewer than two edges")
        speed = (inside.size - 1) / (inside[-1] - inside[0]) / final
        if not pairs:
            pairs.append((first - start, speed))
        pairs.append((first + (edge + 0.5) * window - start, speed))
        edge += 1
    if not pairs:
        raise ValueError("the record is shorter than one window after the first edge")
    pairs.append((end - start, 1.0))
    return pairs
