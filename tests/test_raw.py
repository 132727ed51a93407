import numpy as np
import pytest

from homeward_rail.raw import RawFileError, read
from homeward_rail.stb import loop_gain
from homeward_rail.loop import margins


def expected_margin():
    first, second, gain = 1e3, 1e6, 1e3
    frequency = np.logspace(3, 8, 200001)
    magnitude = gain / np.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))
    place = frequency[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(place / first) + np.arctan(place / second)), place


def test_stb_reads_a_two_pole_loop(ngspice_raw):
    folder = ngspice_raw("two_pole_loop.sp")
    frequency, gain = loop_gain(folder / "stb.raw")
    found = margins(frequency, gain)
    margin, place = expected_margin()
    assert found.unity_hz == pytest.approx(place, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.3)
    assert found.dc_gain_db == pytest.approx(60, abs=0.1)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read(tmp_path / "stb.raw", ["frequency", "v(fb)"])


def test_garbled_raw_file_fails(ngspice_raw):
    folder = ngspice_raw("two_pole_loop.sp")
    whole = (folder / "stb.raw").read_bytes()
    (folder / "cut.raw").write_bytes(whole[: len(whole) // 2])
    with pytest.raises(RawFileError):
        read(folder / "cut.raw", ["frequency", "v(fb)", "v(fbin)"])
    (folder / "noise.raw").write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RawFileError):
        read(folder / "noise.raw", ["frequency", "v(fb)"])


def test_missing_vector_fails(ngspice_raw):
    folder = ngspice_raw("two_pole_loop.sp")
    with pytest.raises(RawFileError):
        read(folder / "stb.raw", ["frequency", "v(out)"])


def run_post(folder):
    import os
    import subprocess
    import sys

    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "homeward_rail.stb"], env=environment, capture_output=True, text=True)


def test_post_script_prints_the_margin(ngspice_raw):
    folder = ngspice_raw("two_pole_loop.sp")
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected_margin()[0], abs=0.3)
    assert printed["crossings"] == "1"


def test_post_script_fails_without_raw_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
