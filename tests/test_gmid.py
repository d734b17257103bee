# gm/ID look-up tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gmid import lookup  # noqa: E402


def test_size_matches_hand_interpolation():
    # midway between the rows at VGS 0.28 V (6.2069e-07 A/um, 20.37) and 0.30 V (9.1339e-07 A/um, 18.30)
    gm_id = (20.37 + 18.30) / 2
    id_per_w = (6.2069e-07 * 9.1339e-07) ** 0.5
    width, vgs = lookup.size("sg13_lv_nmos", 1, gm_id, 10e-6, corner="tt")
    assert width == pytest.approx(10e-6 / id_per_w, rel=0.02)
    assert vgs == pytest.approx(0.29, abs=0.002)
    assert lookup.gm_id_at("nmos", 1, id_per_w, "tt") == pytest.approx(gm_id, rel=0.02)


def test_outside_table_raises():
    with pytest.raises(lookup.OutsideTable):
        lookup.size("nmos", 1, 40, 1e-6)
    with pytest.raises(lookup.OutsideTable):
        lookup.size("nmos", 0.4, 15, 1e-6)
    with pytest.raises(lookup.OutsideTable):
        lookup.gm_id_at("pmos", 1, 1e-3, "ss")


def test_garbled_table_raises(tmp_path):
    lines = (ROOT / "gmid" / "tables" / "nmos_tt.csv").read_text().splitlines()
    lines[20] = lines[20].rsplit(",", 1)[0]
    garbled = tmp_path / "nmos_tt.csv"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(lookup.TableError):
        lookup.load_table(garbled)
