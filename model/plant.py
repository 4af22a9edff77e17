"""Ring, divider, pump, filter and detector around the control logic, one reference cycle at a time.

Every array holds one value for each of several independent loops, so one logic simulation can close many
loops at once. The ring runs at f(band, vctrl) from a band table, the divider gives fb rising edges where
the ring's phase divided by N crosses a whole number, and the tristate detector drives the pump while
loop_en is high. A pump pulse is applied to the filter as one charge packet when it ends, and it takes vctrl
no closer than compliance_v to either rail, where the pump stops. Between packets the filter relaxes in
closed form: the charge on C1 and C2 is conserved and the difference of their voltages decays with
tau = R·C1·C2/(C1 + C2). While preset_en is high, vc1 is pulled to the preset tap through the preset's
output resistance and vctrl follows through R.

The ring starts bias_start_s after bias_en rises and runs at its table from then on, unless bias_speed gives
its speed while the bias settles: pairs (seconds after bias_en, factor on the table frequency), the first time
being when the ring starts, linear between the pairs and held at the last factor after them.
"""

import numpy as np

DEFAULTS = {
    "f_ref": 50e6,
    "icp": 15.3e-6,
    "icp_trim_step": 0.0625,
    "r": 22e3,
    "c1": 24e-12,
    "c2": 0.5e-12,
    "vdd": 1.2,
    "bias_start_s": 0.5e-6,
    "bias_speed": (),
    "preset_r": 2e3,
    "preset_fractions": (0.3, 0.5, 0.7),
    "lockwin_s": 1e-9,
    "compliance_v": 0.3,
}

MAX_TOGGLES = 16
F_FLOOR = 1e6


class PlantError(RuntimeError):
    pass


def band_arrays(bands):
    """A band table {band: [(vctrl_volts, f_hz), ...]} as sorted arrays of shape (8, points)."""
    if sorted(bands) != list(range(8)):
        raise PlantError("a band table needs bands 0 to 7")
    sizes = {len(points) for points in bands.values()}
    if len(sizes) != 1 or sizes.pop() < 2:
        raise PlantError("every band needs the same number of points, at least two")
    volts = np.array([[v for v, _ in sorted(bands[band])] for band in range(8)], dtype=float)
    freqs = np.array([[f for _, f in sorted(bands[band])] for band in range(8)], dtype=float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) or np.any(np.diff(volts, axis=1) <= 0):
        raise PlantError("band table has a non-positive frequency or repeated vctrl points")
    return volts, freqs


def table_frequency(volts, freqs, band, vctrl):
    """Piecewise-linear f(band, vctrl) with the end segments extended; volts and freqs are (loops, 8, points)."""
    loops = np.arange(len(band))
    grid = volts[loops, band]
    values = freqs[loops, band]
    segment = np.clip((vctrl[:, None] > grid[:, 1:-1]).sum(axis=1), 0, grid.shape[1] - 2)
    v0, v1 = grid[loops, segment], grid[loops, segment + 1]
    f0, f1 = values[loops, segment], values[loops, segment + 1]
    return np.maximum(f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0), F_FLOOR)


def speed_schedule(pairs):
    """bias_speed as arrays of times and factors; the times must rise from zero or later, the factors be positive."""
    try:
        times = np.array([float(t) for t, _ in pairs])
        factors = np.array([float(f) for _, f in pairs])
    except (TypeError, ValueError):
        raise PlantError(f"bias_speed must be pairs of time and factor ({pairs!r})") from None
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(factors))) or np.any(times < 0) \
            or np.any(np.diff(times) <= 0) or np.any(factors <= 0):
        raise PlantError(f"bias_speed needs rising times from zero or later and positive factors ({pairs!r})")
    return times, factors


class Plant:
    """Analog side of `loops` independent PLLs.

    tables: list of band tables, one per loop, or pairs (cold, hot) for a blend set through `blend`.
    phase: start phase of fb against the reference, in fb cycles (0 to 1).
    scale: factor on every table frequency (a faster or slower ring).
    """

    def __init__(self, tables, params=None, phase=None, scale=None):
        self.p = dict(DEFAULTS, **(params or {}))
        unknown = set(self.p) - set(DEFAULTS)
        if unknown:
            raise PlantError(f"unknown plant parameters {sorted(unknown)}")
        self.loops = len(tables)
        pairs = [table if isinstance(table, tuple) else (table, table) for table in tables]
        cold = [band_arrays(first) for first, _ in pairs]
        hot = [band_arrays(second) for _, second in pairs]
        self.volts_cold = np.array([v for v, _ in cold])
        self.freqs_cold = np.array([f for _, f in cold])
        self.volts_hot = np.array([v for v, _ in hot])
        self.freqs_hot = np.array([f for _, f in hot])

        self.period = 1 / self.p["f_ref"]
        c1, c2, r = self.p["c1"], self.p["c2"], self.p["r"]
        self.tau = r * c1 * c2 / (c1 + c2)
        self.share1 = c1 / (c1 + c2)

        vmid = 0.5 * self.p["vdd"]
        self.v1 = np.broadcast_to(vmid, (self.loops,)).astype(float)
        self.v2 = self.v1.copy()
        self.phase = np.zeros(self.loops) if phase is None else np.asarray(phase, dtype=float) % 1.0
        self.scale = np.ones(self.loops) if scale is None else np.asarray(scale, dtype=float)
        self.blend = np.zeros(self.loops)
        self.held = np.zeros(self.loops, dtype=bool)
        self.held_frequency = np.zeros(self.loops)
        self.bias_up_at = np.full(self.loops, np.inf)
        self.bias_en_at = np.full(self.loops, np.inf)
        self.speed_times, self.speed_factors = speed_schedule(self.p["bias_speed"])
        self.rising_count = np.zeros(self.loops, dtype=int)
        self.last_frequency = np.zeros(self.loops)
        self.time = 0.0

        # detector: +1 up, -1 down, 0 idle; pulse_start relative to this cycle's ref edge
        self.state = np.zeros(self.loops, dtype=int)
        self.pulse_start = np.zeros(self.loops)

    # ring and filter

    def ring_frequency(self, band, vctrl):
        running = table_frequency(self.volts_cold, self.freqs_cold, band, vctrl)
        if np.any(self.blend > 0):
            hot = table_frequency(self.volts_hot, self.freqs_hot, band, vctrl)
            running = (1 - self.blend) * running + self.blend * hot
        running = self.scale * running
        if self.speed_times.size:
            since = np.where(np.isfinite(self.bias_en_at), self.time - self.bias_en_at, 0.0)
            running = running * np.interp(since, self.speed_times, self.speed_factors)
        running = np.where(self.held, self.held_frequency, running)
        return np.where(self.time >= self.bias_up_at, running, 0.0)

    def hold(self, which, factor):
        """Pin the ring of the loops in `which` at `factor` times its present frequency."""
        self.held_frequency = np.where(which, factor * self.last_frequency, self.held_frequency)
        self.held = self.held | which

    def relax(self, duration, preset_on, preset_volts):
        """Filter voltages after `duration` with no pump charge, and the mean of vctrl over it."""
        decay = np.exp(-duration / self.tau)
        vbar = self.share1 * self.v1 + (1 - self.share1) * self.v2
        difference = self.v2 - self.v1
        mean_free = vbar + self.share1 * difference * self.tau * (1 - decay) / np.maximum(duration, 1e-15)
        v2_free = vbar + self.share1 * difference * decay
        v1_free = vbar - (1 - self.share1) * difference * decay

        preset_tau = self.p["preset_r"] * self.p["c1"]
        follow_tau = self.p["r"] * self.p["c2"]
        v1_preset = preset_volts + (self.v1 - preset_volts) * np.exp(-duration / preset_tau)
        v2_preset = v1_preset + (self.v2 - v1_preset) * np.exp(-duration / follow_tau)
        mean_preset = 0.5 * (self.v2 + v2_preset)

        return (np.where(preset_on, v1_preset, v1_free), np.where(preset_on, v2_preset, v2_free),
                np.where(preset_on, mean_preset, mean_free))

    # one reference cycle

    def step(self, outputs):
        """Advance one reference cycle from a ref edge, under the logic's outputs (arrays per loop).

        Returns the fb toggle times in seconds after the ref edge, shape (loops, MAX_TOGGLES) padded with
        NaN, the fb level at the ref edge, and lockwin for this cycle.
        """
        band = np.asarray(outputs["band"], dtype=int)
        ndiv = np.asarray(outputs["ndiv"], dtype=float)
        loop_on = np.asarray(outputs["loop_en"], dtype=bool) & ~np.asarray(outputs["preset_en"], dtype=bool)
        preset_on = np.asarray(outputs["preset_en"], dtype=bool)
        preset_volts = self.p["vdd"] * np.asarray(self.p["preset_fractions"])[np.clip(outputs["preset_sel"], 0, 2)]
        trim = 1 + self.p["icp_trim_step"] * (np.asarray(outputs["icp_trim"], dtype=float) - 4)
        icp = self.p["icp"] * trim
        bias_on = np.asarray(outputs["bias_en"], dtype=bool)
        self.bias_en_at = np.where(bias_on, np.minimum(self.bias_en_at, self.time), np.inf)
        start = self.speed_times[0] if self.speed_times.size else self.p["bias_start_s"]
        self.bias_up_at = np.where(bias_on, self.bias_en_at + start, np.inf)
        if np.any(ndiv <= 0):
            raise PlantError("divider modulus must be positive")

        period = self.period
        window = self.p["lockwin_s"]
        lockwin = np.zeros(self.loops, dtype=bool)
        toggles = np.full((self.loops, MAX_TOGGLES), np.nan)
        count = np.zeros(self.loops, dtype=int)
        level_at_ref = (self.phase % 1.0) < 0.5
        self.rising_count = np.zeros(self.loops, dtype=int)

        # ref edge: ends a down pulse, else starts or continues an up pulse
        ending = self.state == -1
        starting = self.state == 0
        self.charge(ending, icp * self.pulse_start, loop_on)
        self.pulse_start = np.where(starting | ending, 0.0, self.pulse_start)
        self.state = np.where(ending, 0, 1)
        was_up = self.state == 1
        first_fb = np.full(self.loops, np.inf)

        # fb half-cycle crossings up to the next ref edge
        now = np.zeros(self.loops)
        active = np.ones(self.loops, dtype=bool)
        for _ in range(MAX_TOGGLES + 1):
            frequency = self.ring_frequency(band, self.v2) / ndiv
            self.last_frequency = frequency * ndiv
            half = np.floor(2 * self.phase) + 1
            guess = np.where(frequency > 0, (half / 2 - self.phase) / np.maximum(frequency, 1e-3), np.inf)
            span = np.minimum(guess, period - now)
            _, _, mean_v = self.relax(np.maximum(span, 1e-15), preset_on, preset_volts)
            frequency = np.where(frequency > 0, self.ring_frequency(band, mean_v) / ndiv, 0.0)
            delay = np.where(frequency > 0, (half / 2 - self.phase) / np.maximum(frequency, 1e-3), np.inf)
            crossing = active & (now + delay <= period)
            span = np.where(crossing, delay, period - now)
            span = np.where(active, span, 0.0)
            v1, v2, _ = self.relax(np.maximum(span, 0.0), preset_on, preset_volts)
            self.v1 = np.where(active, v1, self.v1)
            self.v2 = np.where(active, v2, self.v2)
            # clamp below the next crossing so that rounding never passes an edge unrecorded
            self.phase = np.where(crossing, half / 2, np.minimum(self.phase + frequency * span, half / 2 - 1e-9))
            now = now + span

            if np.any(crossing & (count >= MAX_TOGGLES)):
                raise PlantError("fb toggles more often than the bench can carry in one reference cycle")
            slot = np.minimum(count, MAX_TOGGLES - 1)
            toggles[np.arange(self.loops)[crossing], slot[crossing]] = now[crossing]
            count = count + crossing

            rising = crossing & (np.round(2 * self.phase) % 2 == 0)
            first_fb = np.where(rising & np.isinf(first_fb), now, first_fb)
            self.rising_count += rising
            up_ends = rising & (self.state == 1)
            self.charge(up_ends, icp * (now - self.pulse_start), loop_on)
            lockwin |= up_ends & (now - self.pulse_start > window)
            down_starts = rising & (self.state == 0)
            lockwin |= rising & (self.state == -1)
            lockwin |= down_starts & (period - now > window)
            self.pulse_start = np.where(down_starts, now, self.pulse_start)
            self.state = np.where(up_ends, 0, np.where(down_starts, -1, self.state))

            active = crossing
            if not active.any():
                break

        # up still high 1 ns after the ref edge
        lockwin |= was_up & (first_fb > window)
        self.pulse_start = np.where(self.state != 0, self.pulse_start - period, 0.0)
        self.time += period
        return toggles, level_at_ref, lockwin

    def charge(self, which, packet, loop_on):
        """A pump charge packet onto the vctrl node (C2), clamped where the pump leaves its compliance."""
        low = self.p["compliance_v"]
        pumped = np.clip(self.v2 + packet / self.p["c2"], low, np.asarray(self.p["vdd"]) - low)
        self.v2 = np.where(which & loop_on, pumped, self.v2)
