import pytest

from kedlo import iq_sweep
from kedlo.measure import MeasurementError

LIMITS = {"error_ppm": 100.0, "iq_error_deg": 3.0, "iq_settle_deg": 0.2}


def sweep_run(out, corner, point, offset, text):
    folder = out / "runs" / corner / "spec" / "lockrange" / f"{corner}_point_{float(point)}_offset_pct_{float(offset)}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("free-running at code 40\n")
    (folder / "post.log").write_text(text)
    return folder


def figures(error=3.0, iq=1.2, first=1.1, second=1.3):
    return (f"error_ppm = {error}\niq_error_deg = {abs(iq)}\nerror_half1_ppm = {error}\n"
            f"error_half2_ppm = {error}\niq_half1_deg = {first}\niq_half2_deg = {second}\n"
            f"iq_settle_deg = {abs(second - first)}\nsigned_iq_error_deg = {iq}\n")


def test_run_result_reads_the_figures(tmp_path):
    sweep_run(tmp_path, "ss_cold", 4, -1.5, figures(iq=-2.1, first=-2.2, second=-2.0))
    result, note = iq_sweep.run_result(tmp_path, "ss_cold", 4, -1.5)
    assert note == ""
    assert result["signed_iq_error_deg"] == -2.1
    assert result["iq_settle_deg"] == pytest.approx(0.2)


def test_missing_run_and_missing_figures(tmp_path):
    assert iq_sweep.run_result(tmp_path, "ff_cold", 1, 2) == (None, "no run")
    folder = sweep_run(tmp_path, "ff_cold", 1, 2, "")
    (folder / "run.log").write_text("error: no code brackets 400 MHz at 1.32 V and -20 C\n")
    result, note = iq_sweep.run_result(tmp_path, "ff_cold", 1, 2)
    assert result is None and "no code brackets" in note


def test_garbled_figure_fails(tmp_path):
    sweep_run(tmp_path, "ss_cold", 4, 0, figures().replace("iq_half2_deg = 1.3", "iq_half2_deg = 1.3.1"))
    with pytest.raises(MeasurementError):
        iq_sweep.run_result(tmp_path, "ss_cold", 4, 0)


def test_failures_name_each_miss():
    settled = {"error_ppm": 3.0, "signed_iq_error_deg": 1.0, "iq_settle_deg": 0.05}
    assert iq_sweep.failures(settled, LIMITS) == []
    drifting = dict(settled, iq_settle_deg=0.35)
    assert iq_sweep.failures(drifting, LIMITS) == ["halves 0.35 deg apart"]
    unlocked = dict(settled, error_ppm=27470.0, signed_iq_error_deg=-3.5)
    assert len(iq_sweep.failures(unlocked, LIMITS)) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    runs = [(("ss_cold", 4, -2), {"signed_iq_error_deg": -2.5}), (("ss_cold", 4, 2), {"signed_iq_error_deg": 1.9}),
            (("ff_cold", 1, 0), None)]
    results = dict(runs[::order])
    assert iq_sweep.worst(results, "signed_iq_error_deg") == (("ss_cold", 4, -2), -2.5)


def test_table_and_exit_code(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "kedlo.limits.toml").write_text(
        '[[spec]]\nname = "lock_range_2pct"\nfigure = "lockrange.error_ppm"\nmax = 100\n'
        '[[spec]]\nname = "iq_residue"\nfigure = "lockrange.iq_error_deg"\nmax = 3\n')
    (tmp_path / "signoff" / "kedlo.toml").write_text("")
    for corner, point in iq_sweep.POINTS:
        for offset in iq_sweep.OFFSETS:
            sweep_run(tmp_path / "build" / "iq_sweep", corner, point, offset, figures())
    assert iq_sweep.main(["--table-only"]) == 0
    text = (tmp_path / "build" / "iq_sweep" / "table.md").read_text()
    assert text.count("| ss_cold | 4 |") == 9 and text.count("| ff_cold | 1 |") == 9
    assert "0 of 18 runs" in text

    folder = tmp_path / "build" / "iq_sweep" / "runs" / "ff_cold" / "spec" / "lockrange" / "ff_cold_point_1.0_offset_pct_0.5"
    (folder / "post.log").write_text(figures(first=0.9, second=1.3))
    assert iq_sweep.main(["--table-only"]) == 1
    text = (tmp_path / "build" / "iq_sweep" / "table.md").read_text()
    assert "halves 0.40 deg apart" in text and "1 of 18 runs" in text
