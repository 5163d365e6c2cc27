# ------------------------------------------------------------------------------
# test_rawfile.py   raw file reading, whole, truncated and garbled
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mastic.measure import first_crossing
from mastic.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def ramp_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    shutil.copy(CASES / "ramp.sp", folder)
    result = subprocess.run(
        ["ngspice", "-b", "ramp.sp"], cwd=folder, capture_output=True, text=True,
        timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ramp.raw"


def test_whole_file_gives_known_crossings(ramp_raw):
    traces = read_raw(ramp_raw, ["time", "v(ramp)", "v(triangle)"])
    time = np.abs(traces["time"])
    assert first_crossing(time, traces["v(ramp)"], 0.5) == pytest.approx(5e-9, rel=1e-6)
    assert first_crossing(time, traces["v(triangle)"], 0.5, "fall") == pytest.approx(
        10e-9, rel=1e-6)


def test_truncated_file_fails(ramp_raw, tmp_path):
    data = ramp_raw.read_bytes()
    for keep in (len(data) - 8, len(data) * 3 // 4, len(data) // 2):
        cut = tmp_path / f"cut{keep}.raw"
        cut.write_bytes(data[:keep])
        with pytest.raises(RawFileError):
            read_raw(cut, ["time", "v(ramp)"])


def test_garbled_header_fails(ramp_raw, tmp_path):
    data = ramp_raw.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pixels:", 1))
    with pytest.raises(RawFileError):
        read_raw(garbled, ["time", "v(ramp)"])


def test_garbled_data_fails(ramp_raw, tmp_path):
    data = bytearray(ramp_raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 64:start + 72] = b"\xff" * 8
    garbled = tmp_path / "nan.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(RawFileError):
        read_raw(garbled, ["time", "v(ramp)", "v(triangle)"])


def test_missing_trace_and_file_fail(ramp_raw, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(ramp_raw, ["v(nothing)"])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw", ["time"])
