import math

import numpy as np
import pytest

from kedlo import measure
from kedlo.measure import MeasurementError

VDD = 1.2


def square_wave(frequency, stop, delay=0.0, step=2e-12, vdd=VDD, phase_deg=0.0):
    """Clipped sine: a full-swing clock with finite edges."""
    time = np.arange(0.0, stop, step)
    angle = 2 * math.pi * frequency * (time - delay) - math.radians(phase_deg)
    signal = vdd / 2 + 0.8 * vdd * np.sin(angle)
    return time, np.clip(signal, 0.0, vdd)


def test_frequency_known_answer():
    time, signal = square_wave(850e6, 200e-9)
    frequency = measure.mean_frequency(time, signal, VDD, 20e-9, 102)
    assert frequency == pytest.approx(850e6, rel=1e-5)


def test_rising_edge_is_not_falling_edge():
    # rising mid-crossing of sin at t = 0 mod T, falling at T/2
    time, signal = square_wave(100e6, 60e-9)
    rising = measure.crossings(time, signal, 0.12, 1.08, "rise")
    falling = measure.crossings(time, signal, 0.12, 1.08, "fall")
    assert rising[0] == pytest.approx(10e-9, abs=5e-12)
    assert falling[0] == pytest.approx(5e-9, abs=5e-12)


def test_error_ppm_sign():
    assert measure.error_ppm(850.085e6, 850e6) == pytest.approx(100.0, rel=1e-6)
    assert measure.error_ppm(849.915e6, 850e6) == pytest.approx(-100.0, rel=1e-6)


def test_flat_signal_fails():
    time = np.linspace(0, 200e-9, 10001)
    with pytest.raises(MeasurementError):
        measure.mean_frequency(time, np.full_like(time, 0.6), VDD, 20e-9, 102)


def test_small_signal_fails():
    time = np.linspace(0, 200e-9, 100001)
    signal = 0.6 + 0.2 * np.sin(2 * math.pi * 850e6 * time)
    with pytest.raises(MeasurementError):
        measure.mean_frequency(time, signal, VDD, 20e-9, 102)


def test_late_start_fails():
    # oscillation only after 100 ns: no full-swing edges ahead of a window at 20 ns
    time, signal = square_wave(850e6, 300e-9)
    signal = np.where(time < 100e-9, 0.6, signal)
    with pytest.raises(MeasurementError):
        measure.mean_frequency(time, signal, VDD, 20e-9, 102)


def test_too_few_cycles_fail():
    time, signal = square_wave(850e6, 100e-9)
    with pytest.raises(MeasurementError):
        measure.mean_frequency(time, signal, VDD, 20e-9, 102)


@pytest.mark.parametrize("lag, expected", [(93.0, 3.0), (87.0, -3.0), (270.0, 180.0)])
def test_iq_error_sign(lag, expected):
    time, in_phase = square_wave(850e6, 200e-9)
    _, quadrature = square_wave(850e6, 200e-9, phase_deg=lag)
    error = measure.iq_error_deg(time, in_phase, quadrature, VDD, 20e-9, 102)
    assert abs(error) == pytest.approx(abs(expected), abs=0.05)
    if abs(expected) < 90:
        assert math.copysign(1, error) == math.copysign(1, expected)


def test_tone_amplitude_known_answer():
    time = np.linspace(0, 300e-9, 300001)
    tone = 0.3 * np.sin(2 * math.pi * 10e6 * time + 0.4)
    interference = 0.2 * np.sin(2 * math.pi * 850e6 * time) + 0.05
    amplitude = measure.tone_amplitude(time, tone + interference, 10e6, 50e-9, 150e-9)
    assert amplitude == pytest.approx(0.3, rel=0.01)


def test_tone_outside_run_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(time, np.zeros_like(time), 10e6, 50e-9, 150e-9)


def test_gain_db_known_answer():
    assert measure.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasurementError):
        measure.gain_db(0.0, 1.0)


def test_power_sign_and_scale():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert measure.mean_power(time, current, 1.2, 10e-9, 90e-9) == pytest.approx(1.2e-3, rel=1e-9)


def test_settle_time_known_answer():
    time = np.linspace(0, 10e-6, 100001)
    current = 10e-6 * (1 - np.exp(-time / 1e-6))
    # within 5 % once exp(-t/tau) < 0.05, t = 3.0 us
    settle = measure.settle_time(time, current, 0.0)
    assert settle == pytest.approx(1e-6 * math.log(20), rel=0.01)


def test_settle_stuck_at_zero():
    time = np.linspace(0, 10e-6, 1001)
    assert measure.settle_time(time, np.full_like(time, 1e-12), 0.0, stuck_below=1e-9) is None


@pytest.mark.parametrize("currents, expected", [
    ([10.0, 10.1, 10.4, 10.5], 100 * 0.3 / 10.1),
    ([10.0, 10.3, 10.4, 10.5], 100 * 0.3 / 10.0),
])
def test_max_step_both_orders(currents, expected):
    # frequency proportional to current: gain 1, line through the origin
    step = measure.max_step_pct(currents, 1.0, currents[0], currents[0])
    assert step == pytest.approx(expected, rel=1e-9)


def test_max_step_needs_positive_gain():
    with pytest.raises(MeasurementError):
        measure.max_step_pct([1.0, 2.0], -1.0, 1.0, 1.0)


def test_first_start():
    time, signal = square_wave(500e6, 300e-9)
    signal = np.where(time < 100e-9, 0.0, signal)
    start = measure.first_start(time, signal, VDD, 20e-9)
    assert start == pytest.approx(100e-9 - 20e-9, abs=2.1e-9)
    assert measure.first_start(time, np.zeros_like(time), VDD, 20e-9) is None


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_wrdata_garbled(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path)
    path.write_text("time v(a)\n0 1\n1e-9 2 3\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path)


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time  v(a)  i(vdd)\n 0 1 -2\n 1e-9 3 -4\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "i(vdd)"]
    assert waves["i(vdd)"][1] == -4
