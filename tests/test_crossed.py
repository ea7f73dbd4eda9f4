import pytest

from kedlo import crossed, runs
from kedlo.measure import MeasurementError

ROWS = {
    "low_band_code2": {"max": 400}, "low_band_code61": {"min": 450},
    "high_band_code2": {"max": 800}, "high_band_code61": {"min": 900},
    "bias_startup": {"max": 5, "unit": "us"}, "ring_start": {"max": 3000, "unit": "ns"},
    "lo_frequency_error": {"max": 100},
}
CORNER = {"name": "ss_wcs_1v08_hot", "process": "ss", "res": "wcs", "vdd": 1.08, "temp": 85}


def write_log(out, bench, folder, text, post=None):
    path = out / "runs" / bench / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    if post is not None:
        (path / "post.log").write_text(post)


def crossed_point(out, tuning, settle="4.9", start="1200", lock1="12.5", lock4="150"):
    name = CORNER["name"]
    write_log(out, "tuning", name, "".join(f"{key}_mhz = {value}\n" for key, value in tuning.items()))
    write_log(out, "startup", f"{name}_ramp_us_0.1", f"settle_us = {settle}\n")
    write_log(out, "ringstart", f"{name}_code_0.0_band_0.0", f"start_ns = {start}\n")
    write_log(out, "lock", f"{name}_point_1.0", "free-running at code 20\n", f"error_ppm = {lock1}\n")
    if lock4 is not None:
        write_log(out, "lock", f"{name}_point_4.0", "free-running at code 50\n", f"error_ppm = {lock4}\n")


GOOD_TUNING = {"low_code2": 395.0, "low_code61": 455.0, "high_code2": 801.0, "high_code61": 950.0}


def test_point_known_answers(tmp_path):
    crossed_point(tmp_path, GOOD_TUNING)
    result = crossed.point_result(tmp_path, CORNER, ROWS)
    assert result["low_code2"] == 395.0 and result["high_code61"] == 950.0
    assert result["low_bracketed"] is True
    assert result["high_bracketed"] is False
    assert result["settle_us"] == 4.9 and result["start_ns"] == 1200
    assert result["lock1_ppm"] == 12.5 and result["lock4_ppm"] == 150
    assert result["failures"] == ["high band: code 2 at 801.0 MHz", "lock at point 4: 150.0 ppm"]


def test_swapped_codes_are_not_bracketed(tmp_path):
    swapped = {"low_code2": 455.0, "low_code61": 395.0, "high_code2": 950.0, "high_code61": 790.0}
    crossed_point(tmp_path, swapped, lock4="20")
    result = crossed.point_result(tmp_path, CORNER, ROWS)
    assert result["low_bracketed"] is False and result["high_bracketed"] is False
    assert len(result["failures"]) == 4


def test_limits_are_inclusive_on_neither_side(tmp_path):
    edge = {"low_code2": 400.0, "low_code61": 450.0, "high_code2": 799.9, "high_code61": 900.1}
    crossed_point(tmp_path, edge, settle="5.01", start="3000", lock4="99.9")
    result = crossed.point_result(tmp_path, CORNER, ROWS)
    assert result["low_bracketed"] is False and result["high_bracketed"] is True
    assert "startup 5.01 us" in result["failures"]
    assert not any(failure.startswith("ring start") for failure in result["failures"])


def test_missing_run_is_a_failure_with_its_error(tmp_path):
    crossed_point(tmp_path, GOOD_TUNING, lock4=None)
    write_log(tmp_path, "lock", f"{CORNER['name']}_point_4.0", "error: no code brackets 900 MHz at 1.08 V\n")
    result = crossed.point_result(tmp_path, CORNER, ROWS)
    assert result["lock4_ppm"] is None
    assert "lock at point 4 not measured error: no code brackets 900 MHz at 1.08 V" in result["failures"]
    assert "| - |" in crossed.table([result])


def test_no_run_folder_at_all(tmp_path):
    result = crossed.point_result(tmp_path, CORNER, ROWS)
    assert len(result["failures"]) == 6
    assert all("not measured" in failure for failure in result["failures"])


def test_garbled_figure_fails(tmp_path):
    crossed_point(tmp_path, GOOD_TUNING, settle="4.9.1")
    with pytest.raises(MeasurementError):
        crossed.point_result(tmp_path, CORNER, ROWS)


def test_missing_limit_fails(tmp_path):
    crossed_point(tmp_path, GOOD_TUNING)
    rows = dict(ROWS)
    del rows["ring_start"]
    with pytest.raises(MeasurementError):
        crossed.point_result(tmp_path, CORNER, rows)


def test_run_folder_tells_corners_and_points_apart(tmp_path):
    for folder in ("tt_1v08_cold_point_1.0", "tt_1v08_cold_point_4.0", "tt_point_1.0"):
        write_log(tmp_path, "lock", folder, "")
    out = tmp_path / "runs" / "lock"
    assert runs.run_folder(out, "lock", "tt_1v08_cold", point=4).name == "tt_1v08_cold_point_4.0"
    assert runs.run_folder(out, "lock", "tt", point=1).name == "tt_point_1.0"
    assert runs.run_folder(out, "lock", "tt_1v08_hot", point=1) is None


def test_crossed_configuration_has_28_points():
    entries = crossed.corners()
    assert len(entries) == 28
    assert len({entry["name"] for entry in entries}) == 28
    combinations = {(entry["process"], entry.get("res"), entry["vdd"], entry["temp"]) for entry in entries}
    assert len(combinations) == 28
    assert {entry["process"] for entry in entries if "res" not in entry} == {"tt", "sf", "fs"}


def test_table_lists_failing_points_only(tmp_path):
    crossed_point(tmp_path, GOOD_TUNING)
    failing = crossed.point_result(tmp_path, CORNER, ROWS)
    passing = dict(failing, corner=dict(CORNER, name="ff_bcs_1v32_cold"), failures=[])
    lines = crossed.failure_list([passing, failing])
    assert lines == ["ss_wcs_1v08_hot: high band: code 2 at 801.0 MHz; lock at point 4: 150.0 ppm"]


def test_run_folder_takes_values_as_given_or_as_floats(tmp_path):
    write_log(tmp_path, "startup", "tt_ramp_us_100", "")
    write_log(tmp_path, "ringstart", "tt_band_0.0_code_63.0", "")
    assert runs.run_folder(tmp_path / "runs" / "startup", "startup", "tt", ramp_us=100).name == "tt_ramp_us_100"
    found = runs.run_folder(tmp_path / "runs" / "ringstart", "ringstart", "tt", code=63, band=0)
    assert found.name == "tt_band_0.0_code_63.0"
