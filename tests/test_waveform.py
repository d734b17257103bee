"""wrdata reader tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gamutpixel.errors import WaveformError
from gamutpixel.tot import leading_edge, tot
from gamutpixel.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["v(hit)", "v(out)"]
NS = 1e-9

TIME = np.array([0.0, 0.4, 1.0, 1.05, 1.1, 3.0, 5.0, 5.05, 5.1, 8.0]) * NS
HIT = np.array([0.0, 0.0, 0.0, 0.6, 1.2, 1.2, 1.2, 0.6, 0.0, 0.0])
OUT = np.array([0.4, 0.4, 0.45, 0.55, 0.62, 0.66, 0.6, 0.58, 0.57, 0.5])


# Good files

@pytest.mark.parametrize(
    "name, names",
    [
        ("wrdata_pairs.txt", NAMES),
        ("wrdata_pairs_names.txt", None),
        ("wrdata_pairs_names.txt", NAMES),
        ("wrdata_single.txt", NAMES),
        ("wrdata_single_names.txt", None),
        ("wrdata_single_names.txt", ["v(out)"]),
    ],
)
def test_good_layouts(name, names):
    wave = read_wrdata(CASES / name, names)
    assert wave.scale_name == "time"
    np.testing.assert_allclose(wave["time"], TIME, rtol=1e-12)
    np.testing.assert_allclose(wave["v(out)"], OUT, rtol=1e-12)
    if names is None or "v(hit)" in names:
        np.testing.assert_allclose(wave["V(HIT)"], HIT, rtol=1e-12)


def test_pulse_from_file():
    wave = read_wrdata(CASES / "wrdata_single_names.txt")
    assert leading_edge(wave["time"], wave["v(hit)"], 0.6, after=0.0) == pytest.approx(1.05 * NS, rel=1e-9)
    assert tot(wave["time"], wave["v(hit)"], 0.6, after=0.0) == pytest.approx(4.0 * NS, rel=1e-9)


def test_scale_name_of_headerless_file():
    wave = read_wrdata(CASES / "wrdata_single.txt", NAMES, scale_name="frequency")
    assert "frequency" in wave
    assert "time" not in wave


# Garbled files

@pytest.mark.parametrize(
    "name, match",
    [
        ("bad_truncated.txt", r"bad_truncated.txt:5: 3 columns, 4 expected"),
        ("bad_token.txt", r"bad_token.txt:6: 'high' is not a number"),
        ("empty.txt", r"empty"),
        ("no_such_file.txt", r"no such file"),
        ("bad_time_order.txt", r"bad_time_order.txt:6: scale is not monotonic"),
        ("bad_nan.txt", r"bad_nan.txt:4: value 'nan' is not finite"),
        ("bad_one_point.txt", r"1 data lines, at least 2"),
        ("bad_complex.txt", r"complex"),
        ("bad_mixed_scales.txt", r"differs from the first scale"),
    ],
)
def test_garbled_files_raise(name, match):
    with pytest.raises(WaveformError, match=match):
        read_wrdata(CASES / name, NAMES)


def test_headerless_file_needs_names():
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(CASES / "wrdata_pairs.txt")


def test_names_must_fit_columns():
    with pytest.raises(WaveformError, match="do not fit 4 vectors"):
        read_wrdata(CASES / "wrdata_pairs.txt", ["v(hit)", "v(out)", "v(comp)", "v(bias)"])


def test_pairs_not_read_as_one_scale():
    with pytest.raises(WaveformError, match="pairs of 2 vectors, not one scale and 3"):
        read_wrdata(CASES / "wrdata_pairs.txt", ["v(hit)", "v(out)", "v(comp)"])


def test_header_must_hold_names():
    with pytest.raises(WaveformError, match="no vector v\\(comp\\)"):
        read_wrdata(CASES / "wrdata_single_names.txt", ["v(comp)"])


def test_unknown_vector_raises():
    wave = read_wrdata(CASES / "wrdata_single_names.txt")
    with pytest.raises(WaveformError, match="no vector 'v\\(comp\\)'"):
        wave["v(comp)"]


# Files written by ngspice

DECK = """wrdata layouts
v1 in 0 pulse(0 1.2 1n 0.1n 0.1n 3n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.05n 8n
wrdata pairs.txt v(in) v(out)
set wr_vecnames
wrdata pairs_names.txt v(in) v(out)
set wr_singlescale
wrdata single_names.txt v(in) v(out)
unset wr_vecnames
wrdata single.txt v(in) v(out)
.endc
.end
"""


def test_ngspice_layouts(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on the PATH"
    (tmp_path / "layouts.sp").write_text(DECK)
    result = subprocess.run(
        [ngspice, "-b", "layouts.sp"], cwd=tmp_path, capture_output=True, text=True, check=False
    )
    assert result.returncode == 0, result.stdout + result.stderr

    # Compare layouts
    reference = read_wrdata(tmp_path / "pairs.txt", ["v(in)", "v(out)"])
    assert reference.scale.size > 20
    for name in ["pairs_names.txt", "single_names.txt"]:
        wave = read_wrdata(tmp_path / name)
        for vector in ["time", "v(in)", "v(out)"]:
            np.testing.assert_array_equal(wave[vector], reference[vector])
    wave = read_wrdata(tmp_path / "single.txt", ["v(in)", "v(out)"])
    np.testing.assert_array_equal(wave["v(out)"], reference["v(out)"])

    # Check the source pulse
    assert leading_edge(reference["time"], reference["v(in)"], 0.6, after=0.0) == pytest.approx(1.05 * NS, rel=1e-3)
    assert tot(reference["time"], reference["v(in)"], 0.6, after=0.0) == pytest.approx(3.1 * NS, rel=1e-3)


def test_repeated_last_point_keeps_the_later_one():
    wave = read_wrdata(CASES / "wrdata_repeated_end.txt")
    assert list(wave["time"]) == [0.0, 1e-9, 2e-9, 3e-9]
    assert wave["v(hit)"][-1] == 1.2
