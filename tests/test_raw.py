import numpy as np
import pytest

from measure import MeasureError, read_raw

TIME = np.linspace(0, 1e-6, 101)


def test_traces_are_found_by_bare_name(tmp_path, write_raw):
    path = write_raw(tmp_path / "wake.raw", TIME, {"v(en)": TIME * 1e6, "i(ivdd)": -TIME * 1e3, "vbst": TIME * 2e6})
    time, traces = read_raw(path, ["en", "ivdd", "VBST"])
    assert time == pytest.approx(TIME)
    assert traces["en"] == pytest.approx(TIME * 1e6, rel=1e-6)
    assert traces["ivdd"] == pytest.approx(-TIME * 1e3, rel=1e-6)
    assert traces["VBST"] == pytest.approx(TIME * 2e6, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        read_raw(tmp_path / "wake.raw", ["en"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "wake.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(path, ["en"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.raw"
    path.write_text("this is not a raw file\n" * 20)
    with pytest.raises(MeasureError, match="wake.raw"):
        read_raw(path, ["en"])


def test_truncated_file_fails(tmp_path, write_raw):
    path = write_raw(tmp_path / "wake.raw", TIME, {"v(en)": TIME})
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasureError, match="not a readable raw file"):
        read_raw(path, ["en"])


def test_missing_trace_fails(tmp_path, write_raw):
    path = write_raw(tmp_path / "wake.raw", TIME, {"v(en)": TIME})
    with pytest.raises(MeasureError, match="no trace named pg"):
        read_raw(path, ["en", "pg"])
