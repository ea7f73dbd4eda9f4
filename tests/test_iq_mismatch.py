import math

import pytest

from kedlo import iq_mismatch
from kedlo.measure import MeasurementError


def sample_run(out, name, text):
    folder = out / "spec" / "lock" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("free-running at code 30\n")
    (folder / "post.log").write_text(text)
    return folder


def test_summary_known_answer():
    result = iq_mismatch.summary({"a": 1.0, "b": 3.0, "c": 2.0})
    assert result["mean"] == pytest.approx(2.0)
    assert result["sigma"] == pytest.approx(1.0)
    assert result["worst"] == 3.0 and result["worst_run"] == "b"


@pytest.mark.parametrize("errors", [{"a": -2.0, "b": 1.5}, {"b": 1.5, "a": -2.0}])
def test_worst_is_the_largest_magnitude_in_either_order(errors):
    result = iq_mismatch.summary(errors)
    assert result["worst"] == -2.0 and result["worst_run"] == "a"
    assert result["mean"] == pytest.approx(-0.25)
    assert result["sigma"] == pytest.approx(3.5 / math.sqrt(2))


def test_one_sample_is_refused():
    with pytest.raises(MeasurementError):
        iq_mismatch.summary({"a": 1.0})


def test_signed_errors_from_post_logs(tmp_path):
    sample_run(tmp_path, "tt_point_3.0_sample_1", "iq_error_deg = 0.4\nsigned_iq_error_deg = -0.4\n")
    sample_run(tmp_path, "tt_point_3.0_sample_2", "iq_error_deg = 0.9\nsigned_iq_error_deg = 0.9\n")
    errors = iq_mismatch.signed_errors(iq_mismatch.sample_folders(tmp_path))
    assert errors == {"tt_point_3.0_sample_1": -0.4, "tt_point_3.0_sample_2": 0.9}


def test_run_without_figure_fails(tmp_path):
    sample_run(tmp_path, "tt_point_3.0_sample_1", "signed_iq_error_deg = 0.2\n")
    folder = sample_run(tmp_path, "tt_point_3.0_sample_2", "")
    (folder / "run.log").write_text("error: no full-swing free-running LO at code 16\n")
    with pytest.raises(MeasurementError, match="no full-swing"):
        iq_mismatch.signed_errors(iq_mismatch.sample_folders(tmp_path))


def test_garbled_figure_fails(tmp_path):
    sample_run(tmp_path, "tt_point_3.0_sample_1", "signed_iq_error_deg = nan-ish\n")
    with pytest.raises(MeasurementError):
        iq_mismatch.signed_errors(iq_mismatch.sample_folders(tmp_path))


def test_no_runs_fails(tmp_path):
    with pytest.raises(MeasurementError):
        iq_mismatch.sample_folders(tmp_path)
