"""Figures of the Kedlo benches from the waveforms that each deck writes.

Run after a deck, in the project root, with SIGNOFF_DIR naming the run
folder: python3 -m kedlo.post BENCH. Figures are printed as 'name = value';
any missing or garbled input exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from kedlo import measure
from kedlo.measure import MeasurementError

LOCK_SETTLE = 200e-9
WINDOW_CYCLES = 102
IF_FREQUENCY = 10e6


def read_setup(path):
    """'name = value' lines that a deck wrote with echo."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such setup file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise MeasurementError(f"{path}:{number}: no '=' in {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    return values


def setting(values, name):
    if name not in values:
        raise MeasurementError(f"setup has no {name}")
    return values[name]


def vector(waves, *names):
    """The first of several spellings of a vector that the file holds."""
    for name in names:
        if name in waves:
            return waves[name]
    raise MeasurementError(f"none of {', '.join(names)} among {', '.join(waves)}")


def node(waves, name):
    return vector(waves, f"v({name})", name)


def load_run(folder, stem):
    """The settings and waveforms that a deck wrote as STEM_setup.txt and STEM.dat."""
    return read_setup(folder / f"{stem}_setup.txt"), measure.read_wrdata(folder / f"{stem}.dat")


def locked_figures(folder):
    """Frequency error, I/Q error, conversion gain and power of a locked run."""
    setup, waves = load_run(folder, "lock")
    time = waves["time"]
    vdd = setting(setup, "vdd")
    target = setting(setup, "lo_target")
    start = setting(setup, "lock_start") + LOCK_SETTLE
    lo_i = node(waves, "xk.xmixi.gp")
    lo_q = node(waves, "xk.xmixq.gp")

    edges = measure.window_edges(time, lo_i, vdd, start, WINDOW_CYCLES)
    frequency = WINDOW_CYCLES / (edges[-1] - edges[0])
    error = measure.error_ppm(frequency, target)
    phases = measure.cycle_phases_deg(time, lo_i, lo_q, vdd, start, WINDOW_CYCLES)
    iq = measure.quadrature_error_deg(measure.circular_mean_deg(phases))

    # halves of 51 cycles, 17 reference periods each; a lock still pulling in shows as a difference
    middle = WINDOW_CYCLES // 2
    half_errors = [measure.error_ppm(middle / (edges[middle] - edges[0]), target),
                   measure.error_ppm(middle / (edges[-1] - edges[middle]), target)]
    half_iq = [measure.quadrature_error_deg(measure.circular_mean_deg(half))
               for half in measure.halves(phases)]

    # one IF period from the start of the window
    fit_start = edges[0]
    fit_stop = fit_start + 1 / IF_FREQUENCY
    rf = measure.tone_amplitude(time, node(waves, "rf_in"), target + IF_FREQUENCY, fit_start, fit_stop)
    gains = []
    for positive, negative in (("bb_ip", "bb_in"), ("bb_qp", "bb_qn")):
        baseband = node(waves, positive) - node(waves, negative)
        amplitude = measure.tone_amplitude(time, baseband, IF_FREQUENCY, fit_start, fit_stop)
        gains.append(measure.gain_db(amplitude, rf))

    current = vector(waves, "i(vdd)", "vdd#branch")
    power = measure.mean_power(time, current, vdd, edges[0], edges[-1])
    return {
        "frequency_hz": frequency,
        "error_ppm": abs(error),
        "signed_error_ppm": error,
        "iq_error_deg": abs(iq),
        "signed_iq_error_deg": iq,
        "error_half1_ppm": half_errors[0],
        "error_half2_ppm": half_errors[1],
        "iq_half1_deg": half_iq[0],
        "iq_half2_deg": half_iq[1],
        "iq_settle_deg": measure.half_difference_deg(*half_iq),
        "gain_i_db": gains[0],
        "gain_q_db": gains[1],
        "power_mw": power * 1e3,
        "code": setting(setup, "code"),
        "free_mhz": setting(setup, "free_code") / 1e6,
    }


def report(name, value):
    print(f"{name} = {value:.6g}")


def report_halves(figures):
    """Signed figures of each half of the window, and the I/Q difference between them."""
    for name in ("error_half1_ppm", "error_half2_ppm", "iq_half1_deg", "iq_half2_deg", "iq_settle_deg"):
        report(name, figures[name])


def post_lock(folder):
    figures = locked_figures(folder)
    report("error_ppm", figures["error_ppm"])
    report("iq_error_deg", figures["iq_error_deg"])
    report_halves(figures)
    report("gain_db", figures["gain_i_db"])
    report("gain_db", figures["gain_q_db"])
    report("power_mw", figures["power_mw"])
    report("signed_iq_error_deg", figures["signed_iq_error_deg"])
    print(f"signed error {figures['signed_error_ppm']:.3f} ppm, signed I/Q error "
          f"{figures['signed_iq_error_deg']:.3f} deg, code {figures['code']:.0f}, "
          f"free-running {figures['free_mhz']:.3f} MHz")


def post_lockrange(folder):
    figures = locked_figures(folder)
    report("error_ppm", figures["error_ppm"])
    report("iq_error_deg", figures["iq_error_deg"])
    report_halves(figures)
    report("signed_iq_error_deg", figures["signed_iq_error_deg"])
    print(f"signed error {figures['signed_error_ppm']:.3f} ppm, code {figures['code']:.0f}, "
          f"free-running {figures['free_mhz']:.3f} MHz")


def bus_value(waves, prefix, width, at, vdd):
    """Integer on a bus of analog bit nodes, MSB first as named prefix{width-1}..prefix0."""
    time = waves["time"]
    value = 0
    for bit in range(width):
        level = float(np.interp(at, time, node(waves, f"{prefix}{bit}")))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasurementError(f"{prefix}{bit} is at {level:.3f} V at {at:.4g} s, between levels")
        value |= int(level > vdd / 2) << bit
    return value


def post_top(folder):
    """Code step and count of the counter window, then the locked frequency error."""
    setup, waves = load_run(folder, "top")
    time = waves["time"]
    vdd = setting(setup, "vdd")
    fref = setting(setup, "fref")
    cal_start = setting(setup, "cal_start")
    cal_stop = setting(setup, "cal_stop")
    preset = round(setting(setup, "preset"))
    lo = node(waves, "xk.xmixi.gp")

    start_code = bus_value(waves, "code", 6, cal_start, vdd)
    if start_code != preset:
        raise MeasurementError(f"code {start_code} at the calibration start, preset {preset}")
    end_code = bus_value(waves, "code", 6, time[-1], vdd)
    count = bus_value(waves, "count", 9, time[-1], vdd)

    # free-running frequency inside the window, from 50 ns after it opens
    window_stop = cal_start + 256 / fref
    edges = measure.crossings(time, lo, *measure.swing_thresholds(vdd), "rise")
    inside = edges[(edges > cal_start + 50e-9) & (edges < window_stop)]
    if len(inside) < 100:
        raise MeasurementError(f"{len(inside)} full-swing LO edges in the counter window")
    free = (len(inside) - 1) / (inside[-1] - inside[0])
    expected_count = 64 * free / fref

    # locked window from the last rise of inj_en
    injection = measure.crossings(time, node(waves, "inj_en"), *measure.swing_thresholds(vdd), "rise")
    injection = injection[injection > cal_start]
    if len(injection) == 0:
        raise MeasurementError("inj_en never returns after the calibration")
    lock_start = injection[-1]
    if lock_start < cal_stop - 40 / fref:
        raise MeasurementError(f"inj_en returns at {lock_start:.4g} s, before the window ends")
    frequency = measure.mean_frequency(time, lo, vdd, lock_start + LOCK_SETTLE, WINDOW_CYCLES)
    error = measure.error_ppm(frequency, setting(setup, "lo_target"))

    report("error_ppm", abs(error))
    report("code_step", end_code - start_code)
    report("count_error", abs(count - expected_count))
    print(f"preset {preset}, code {start_code} -> {end_code}, count {count}, expected "
          f"{expected_count:.2f} from {free / 1e6:.3f} MHz free-running, signed error {error:.3f} ppm")


BENCHES = {
    "top": post_top,
    "lock": post_lock,
    "lockrange": post_lockrange,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m kedlo.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](Path(folder))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
