import math

import numpy as np
import pytest

from kedlo import post
from kedlo.measure import MeasurementError

VDD = 1.2


def clock(time, frequency, lag_deg=0.0):
    angle = 2 * math.pi * frequency * time - np.radians(lag_deg)
    return np.clip(VDD / 2 + 0.8 * VDD * np.sin(angle), 0.0, VDD)


def write_run(folder, stem, columns, setup):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / f"{stem}.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    (folder / f"{stem}_setup.txt").write_text("".join(f"{k} = {v}\n" for k, v in setup.items()))


def locked_run(folder, lo=900.09e6, lag=92.0, baseband=0.5, rf=0.25, current=-0.5e-3):
    """A locked run; lag is Q's lag in degrees, or a function of time giving it."""
    time = np.arange(0, 420e-9, 4e-12)
    target = 900e6
    if callable(lag):
        lag = lag(time)
    tone = baseband / 2 * np.sin(2 * math.pi * 10e6 * time)
    write_run(folder, "lock", {
        "time": time,
        "v(xk.xmixi.gp)": clock(time, lo),
        "v(xk.xmixq.gp)": clock(time, lo, lag),
        "v(bb_ip)": tone, "v(bb_in)": -tone,
        "v(bb_qp)": tone, "v(bb_qn)": -tone,
        "v(rf_in)": rf * np.sin(2 * math.pi * (target + 10e6) * time),
        "i(vdd)": np.full_like(time, current),
    }, {"vdd": VDD, "lo_target": target, "lock_start": 10e-9, "code": 20, "free_code": 901e6})


def test_locked_figures_known_answers(tmp_path):
    locked_run(tmp_path)
    figures = post.locked_figures(tmp_path)
    assert figures["signed_error_ppm"] == pytest.approx(100.0, abs=1.0)
    assert figures["signed_iq_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(0.5 / 0.25), abs=0.05)
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-6)


def test_locked_figures_signs(tmp_path):
    locked_run(tmp_path, lo=899.91e6, lag=88.0, baseband=0.125)
    figures = post.locked_figures(tmp_path)
    assert figures["signed_error_ppm"] == pytest.approx(-100.0, abs=1.0)
    assert figures["error_ppm"] == pytest.approx(100.0, abs=1.0)
    assert figures["signed_iq_error_deg"] == pytest.approx(-2.0, abs=0.05)
    assert figures["gain_q_db"] == pytest.approx(-6.02, abs=0.05)


LOCKED_LO = 900.09e6


def window_edge(number, lo=LOCKED_LO):
    """Time of the I rising edge that is cycle NUMBER of the window (from 200 ns after lock_start)."""
    first = math.ceil(210e-9 * lo)
    return (first + number) / lo


def test_settled_phase_gives_equal_halves(tmp_path):
    locked_run(tmp_path, lag=92.0)
    figures = post.locked_figures(tmp_path)
    assert figures["iq_half1_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["iq_half2_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["iq_settle_deg"] < 0.02
    assert figures["error_half1_ppm"] == pytest.approx(100.0, abs=2.0)
    assert figures["error_half2_ppm"] == pytest.approx(100.0, abs=2.0)


@pytest.mark.parametrize("drift_deg", [0.6, -0.6])
def test_drifting_phase_gives_the_difference_of_the_halves(tmp_path, drift_deg):
    # Q lags 91 degrees at the window start and drifts by drift_deg every 51 cycles, so the half means
    # are drift_deg apart and the whole window reads 1 + drift_deg
    start = window_edge(0)
    rate = drift_deg * LOCKED_LO / 51
    locked_run(tmp_path, lag=lambda time: 91.0 + rate * (time - start))
    figures = post.locked_figures(tmp_path)
    assert figures["iq_half2_deg"] - figures["iq_half1_deg"] == pytest.approx(drift_deg, abs=0.03)
    assert figures["iq_settle_deg"] == pytest.approx(0.6, abs=0.03)
    assert figures["signed_iq_error_deg"] == pytest.approx(1.0 + drift_deg, abs=0.05)


@pytest.mark.parametrize("first, second", [(92.0, 90.5), (90.5, 92.0)])
def test_swapped_halves_give_the_same_difference(tmp_path, first, second):
    # the step sits a tenth of a period before the middle edge, between two Q edges
    middle = window_edge(51) - 0.1 / LOCKED_LO
    locked_run(tmp_path, lag=lambda time: np.where(time < middle, first, second))
    figures = post.locked_figures(tmp_path)
    assert figures["iq_half1_deg"] == pytest.approx(first - 90.0, abs=0.05)
    assert figures["iq_half2_deg"] == pytest.approx(second - 90.0, abs=0.05)
    assert figures["iq_settle_deg"] == pytest.approx(1.5, abs=0.05)


def test_halves_across_zero_degrees(tmp_path):
    # 89.9 and 90.1 degrees: a difference of 0.2, whatever the wrap of the error
    middle = window_edge(51) - 0.1 / LOCKED_LO
    locked_run(tmp_path, lag=lambda time: np.where(time < middle, 89.9, 90.1))
    figures = post.locked_figures(tmp_path)
    assert figures["iq_settle_deg"] == pytest.approx(0.2, abs=0.03)


def test_frequency_of_each_half(tmp_path):
    # the LO runs 300 ppm fast in the first half and on target in the second
    middle = window_edge(51, lo=900e6 * 1.0003)
    time = np.arange(0, 420e-9, 4e-12)
    frequency = np.where(time < middle, 900e6 * 1.0003, 900e6)
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    locked_run(tmp_path)
    lines = (tmp_path / "lock.dat").read_text().splitlines()
    header = lines[0].split()
    columns = {name: np.array([float(line.split()[index]) for line in lines[1:]])
               for index, name in enumerate(header)}
    columns["v(xk.xmixi.gp)"] = np.clip(VDD / 2 + 0.8 * VDD * np.sin(2 * math.pi * phase), 0.0, VDD)
    columns["v(xk.xmixq.gp)"] = np.clip(VDD / 2 + 0.8 * VDD * np.sin(2 * math.pi * phase - math.pi / 2),
                                        0.0, VDD)
    write_run(tmp_path, "lock", columns, {"vdd": VDD, "lo_target": 900e6, "lock_start": 10e-9,
                                          "code": 20, "free_code": 901e6})
    figures = post.locked_figures(tmp_path)
    assert figures["error_half1_ppm"] == pytest.approx(300.0, abs=5.0)
    assert figures["error_half2_ppm"] == pytest.approx(0.0, abs=5.0)


def test_quadrature_missing_fails(tmp_path):
    locked_run(tmp_path)
    lines = (tmp_path / "lock.dat").read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(xk.xmixq.gp)"]
    text = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "lock.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        post.locked_figures(tmp_path)


def test_quadrature_stopping_in_the_second_half_fails(tmp_path):
    locked_run(tmp_path)
    lines = (tmp_path / "lock.dat").read_text().splitlines()
    column = lines[0].split().index("v(xk.xmixq.gp)")
    stop = window_edge(60)
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) > stop:
            fields[column] = "0.0"
        rows.append(" ".join(fields))
    (tmp_path / "lock.dat").write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(MeasurementError):
        post.locked_figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    locked_run(tmp_path)
    lines = (tmp_path / "lock.dat").read_text().splitlines()
    fields = lines[4000].split()
    fields[2] = "garbage"
    lines[4000] = " ".join(fields)
    (tmp_path / "lock.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        post.locked_figures(tmp_path)


def test_lockrange_prints_the_half_figures(tmp_path, monkeypatch, capsys):
    locked_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lockrange"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("iq_half1_deg", "iq_half2_deg", "iq_settle_deg", "error_half1_ppm", "error_half2_ppm"):
        assert name in printed
    assert float(printed["iq_settle_deg"]) < 0.02


def test_missing_setup_fails(tmp_path):
    locked_run(tmp_path)
    (tmp_path / "lock_setup.txt").unlink()
    with pytest.raises(MeasurementError):
        post.locked_figures(tmp_path)


def test_garbled_setup_fails(tmp_path):
    locked_run(tmp_path)
    (tmp_path / "lock_setup.txt").write_text("vdd = 1.2\nlo_target = \n")
    with pytest.raises(MeasurementError):
        post.locked_figures(tmp_path)


def test_unlocked_flat_lo_fails(tmp_path):
    locked_run(tmp_path)
    waves = (tmp_path / "lock.dat").read_text().splitlines()
    header = waves[0].split()
    column = header.index("v(xk.xmixi.gp)")
    rows = []
    for line in waves[1:]:
        fields = line.split()
        fields[column] = "6.0e-01"
        rows.append(" ".join(fields))
    (tmp_path / "lock.dat").write_text("\n".join([waves[0]] + rows) + "\n")
    with pytest.raises(MeasurementError):
        post.locked_figures(tmp_path)


def test_bus_value_reads_msb_and_lsb():
    time = np.array([0.0, 1e-9])
    waves = {"time": time}
    # code 37 = 100101
    for bit in range(6):
        waves[f"v(code{bit})"] = np.full(2, VDD if (37 >> bit) & 1 else 0.0)
    assert post.bus_value(waves, "code", 6, 0.5e-9, VDD) == 37


def test_bus_value_between_levels_fails():
    time = np.array([0.0, 1e-9])
    waves = {"time": time, "v(code0)": np.full(2, 0.6)}
    with pytest.raises(MeasurementError):
        post.bus_value(waves, "code", 1, 0.5e-9, VDD)


def test_main_needs_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["lock"]) == 2
    assert post.main(["nonsense"]) == 2


def top_run(folder, count=198, end_code=38, locked=850e6):
    fref = 283.333e6
    cal_start, cal_stop = 100e-9, 1.1e-6
    lock_start = 1.15e-6
    time = np.arange(0, 1.5e-6, 5e-12)
    free = 878.6e6
    # phase-continuous LO: free-running, then locked after lock_start
    frequency = np.where(time < lock_start, free, locked)
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    lo = np.clip(VDD / 2 + 0.8 * VDD * np.sin(2 * math.pi * phase), 0.0, VDD)
    columns = {"time": time, "v(xk.xmixi.gp)": lo,
               "v(inj_en)": np.where(time < lock_start, 0.0, VDD), "v(cal_level)": np.zeros_like(time)}
    for bit in range(6):
        before = VDD if (39 >> bit) & 1 else 0.0
        after = VDD if (end_code >> bit) & 1 else 0.0
        columns[f"v(code{bit})"] = np.where(time < cal_stop, before, after)
    for bit in range(9):
        columns[f"v(count{bit})"] = np.where(time < cal_stop, 0.0, VDD if (count >> bit) & 1 else 0.0)
    write_run(folder, "top", columns, {"fref": fref, "lo_target": 3 * fref, "vdd": VDD, "preset": 39,
                                       "cal_start": cal_start, "cal_stop": cal_stop})
    return 64 * free / fref


def test_top_known_answers(tmp_path, capsys):
    expected = top_run(tmp_path, locked=3 * 283.333e6 * (1 + 50e-6))
    post.post_top(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["code_step"]) == -1
    assert float(printed["count_error"]) == pytest.approx(abs(198 - expected), abs=0.02)
    assert float(printed["error_ppm"]) == pytest.approx(50.0, abs=2.0)


def test_top_code_step_sign(tmp_path, capsys):
    top_run(tmp_path, count=180, end_code=40)
    post.post_top(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["code_step"]) == 1
