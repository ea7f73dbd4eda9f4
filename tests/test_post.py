import math

import numpy as np
import pytest

from kedlo import post
from kedlo.measure import MeasurementError

VDD = 1.2


def clock(time, frequency, lag_deg=0.0):
    angle = 2 * math.pi * frequency * time - math.radians(lag_deg)
    return np.clip(VDD / 2 + 0.8 * VDD * np.sin(angle), 0.0, VDD)


def write_run(folder, stem, columns, setup):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / f"{stem}.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    (folder / f"{stem}_setup.txt").write_text("".join(f"{k} = {v}\n" for k, v in setup.items()))


def locked_run(folder, lo=900.09e6, lag=92.0, baseband=0.5, rf=0.25, current=-0.5e-3):
    time = np.arange(0, 420e-9, 4e-12)
    target = 900e6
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
