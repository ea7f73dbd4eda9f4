"""Waveform measurements for the Kedlo benches."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasurementError(f"no vector {name} among {', '.join(waves)}")
    return waves[name]


def crossings(time, signal, low, high, edge="rise"):
    """Times at which the signal crosses mid-way between low and high.

    A crossing counts only once the signal has swung fully past the opposite
    threshold since the last one, so ringing and small signals give none.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if high <= low:
        raise MeasurementError("high threshold must lie above low threshold")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    if edge == "fall":
        signal = -signal
        low, high = -high, -low
    middle = 0.5 * (low + high)

    found = []
    armed = False
    for index in range(1, len(signal)):
        if signal[index - 1] <= low:
            armed = True
        if armed and signal[index - 1] < middle <= signal[index]:
            fraction = (middle - signal[index - 1]) / (signal[index] - signal[index - 1])
            crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
            found.append((crossing, index))
            armed = False
    # keep a crossing only if the signal then reaches the high threshold
    confirmed = []
    for number, (crossing, index) in enumerate(found):
        stop = found[number + 1][1] if number + 1 < len(found) else len(signal)
        if np.max(signal[index:stop]) >= high:
            confirmed.append(crossing)
    return np.array(confirmed)


def swing_thresholds(vdd):
    """Full-swing thresholds at 10 % and 90 % of the supply."""
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} is not positive")
    return 0.1 * vdd, 0.9 * vdd


def window_edges(time, signal, vdd, start, cycles, before=3):
    """Rising edges of a window of cycles periods from the first edge after start.

    At least `before` full-swing edges must come ahead of the window, so a
    ring that is still starting is not measured.
    """
    low, high = swing_thresholds(vdd)
    edges = crossings(time, signal, low, high, "rise")
    ahead = edges[edges <= start]
    if len(ahead) < before:
        raise MeasurementError(
            f"{len(ahead)} full-swing edges before {start:.4g} s, {before} needed")
    inside = edges[edges > start]
    if len(inside) < cycles + 1:
        raise MeasurementError(
            f"{len(inside)} full-swing edges after {start:.4g} s, {cycles + 1} needed")
    return inside[: cycles + 1]


def mean_frequency(time, signal, vdd, start, cycles, before=3):
    """Mean frequency over whole cycles from the first rising edge after start."""
    edges = window_edges(time, signal, vdd, start, cycles, before)
    return cycles / (edges[-1] - edges[0])


def error_ppm(measured, target):
    if not target > 0:
        raise MeasurementError(f"target frequency {target} is not positive")
    return (measured - target) / target * 1e6


def cycle_phases_deg(time, reference, lagging, vdd, start, cycles, before=3):
    """Phase by which `lagging` trails `reference` in each cycle of the window, in degrees."""
    edges = window_edges(time, reference, vdd, start, cycles, before)
    low, high = swing_thresholds(vdd)
    other = crossings(time, lagging, low, high, "rise")
    phases = []
    for first, second in zip(edges[:-1], edges[1:]):
        following = other[other >= first]
        if len(following) == 0:
            raise MeasurementError("lagging signal stops inside the window")
        phases.append(360.0 * (following[0] - first) / (second - first))
    return np.array(phases)


def circular_mean_deg(phases):
    """Mean on the circle, 0 to 360, so that 359 and 1 degree give 0."""
    phases = np.asarray(phases, dtype=float)
    if len(phases) == 0:
        raise MeasurementError("no phases to average")
    angles = np.radians(phases)
    mean = math.degrees(math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))))
    return mean % 360.0


def quadrature_error_deg(phase):
    """Signed error of a phase against 90 degrees, -180 to 180."""
    return (phase - 90.0 + 180.0) % 360.0 - 180.0


def mean_phase_deg(time, reference, lagging, vdd, start, cycles, before=3):
    """Mean phase by which `lagging` trails `reference`, in degrees, 0 to 360."""
    return circular_mean_deg(cycle_phases_deg(time, reference, lagging, vdd, start, cycles, before))


def iq_error_deg(time, in_phase, quadrature, vdd, start, cycles, before=3):
    """Signed error of Q trailing I by 90 degrees."""
    return quadrature_error_deg(mean_phase_deg(time, in_phase, quadrature, vdd, start, cycles, before))


def halves(values):
    """First and second half of an even number of per-cycle values."""
    values = np.asarray(values)
    if len(values) < 2 or len(values) % 2:
        raise MeasurementError(f"{len(values)} cycles do not split into two equal halves")
    middle = len(values) // 2
    return values[:middle], values[middle:]


def half_difference_deg(first, second):
    """Magnitude of the difference of two angles in degrees, on the circle."""
    return abs((second - first + 180.0) % 360.0 - 180.0)


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the tone at frequency, by least squares over [start, stop].

    The fit has a sine, a cosine and an offset, on samples resampled to a
    uniform grid, so the uneven time steps of a transient weigh nothing.
    """
    if not frequency > 0:
        raise MeasurementError(f"tone frequency {frequency} is not positive")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(
            f"fit interval {start:.4g} to {stop:.4g} s is outside the run, "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    points = max(2000, int(40 * (stop - start) * frequency))
    grid = np.linspace(start, stop, points)
    values = np.interp(grid, time, signal)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * grid), np.cos(omega * grid), np.ones_like(grid)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def gain_db(output_amplitude, input_amplitude):
    if not input_amplitude > 0:
        raise MeasurementError(f"input amplitude {input_amplitude} is not positive")
    if not output_amplitude > 0:
        raise MeasurementError(f"output amplitude {output_amplitude} is not positive")
    return 20 * math.log10(output_amplitude / input_amplitude)


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop]; current into the source is negative."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two samples in the power window")
    energy = np.trapezoid(-current[inside] * vdd, time[inside])
    return energy / (time[inside][-1] - time[inside][0])


def settle_time(time, signal, after, tolerance=0.05, stuck_below=None):
    """Time from `after` until the signal stays within tolerance of its final value.

    A final value below `stuck_below` (a zero-current state) returns None.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if after >= time[-1]:
        raise MeasurementError("settling starts after the run ends")
    tail = signal[time >= time[-1] - 0.02 * (time[-1] - time[0])]
    final = float(np.mean(tail))
    if stuck_below is not None and abs(final) < stuck_below:
        return None
    outside = np.abs(signal - final) > tolerance * abs(final)
    late = time >= after
    bad = np.nonzero(outside & late)[0]
    if len(bad) == 0:
        return 0.0
    last = bad[-1]
    if last + 1 >= len(time):
        raise MeasurementError("signal has not settled by the end of the run")
    return float(time[last + 1] - after)


def max_step_pct(currents, gain, frequency_at, current_at):
    """Largest adjacent-code frequency step, in percent.

    currents: DAC current at codes 0 to N; gain: frequency-current gain in Hz
    per ampere; frequency_at and current_at: one measured point of the line.
    """
    currents = np.asarray(currents, dtype=float)
    if len(currents) < 2:
        raise MeasurementError("fewer than two codes")
    if not gain > 0:
        raise MeasurementError(f"frequency-current gain {gain} is not positive")
    frequency = frequency_at + gain * (currents - current_at)
    if np.any(frequency <= 0):
        raise MeasurementError("line gives a frequency that is not positive")
    steps = np.abs(np.diff(frequency)) / frequency[:-1] * 100
    return float(np.max(steps))


def first_start(time, signal, vdd, after, cycles=3):
    """Time from `after` to the first of `cycles` successive full-swing rising edges."""
    low, high = swing_thresholds(vdd)
    edges = crossings(time, signal, low, high, "rise")
    edges = edges[edges >= after]
    if len(edges) < cycles:
        return None
    return float(edges[0] - after)
