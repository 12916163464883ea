import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("regroup", Path(__file__).parent.parent / "layout" / "regroup.py")
regroup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(regroup)

SCHEMATIC = """.subckt top a b vdd gnd
Xpair a b vdd gnd pair
.ends top
.subckt pair in out vdd gnd
XMa out in mid gnd sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMb mid in gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1
.ends pair
"""

FINGERS = [
    "X0 b a xpair_mid gnd sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1",
    "X1 xpair_mid a b gnd sg13_lv_nmos ad=5p pd=6u as=9p ps=12u w=5u l=0.13u pre_layout=0 rfmode=1",
    "X2 xpair_mid a gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u pre_layout=0",
    "X3 gnd gnd gnd gnd sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.13u pre_layout=0",
    "Cw0 gnd b 1e-15",
]


def schematic(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(SCHEMATIC)
    cells = regroup.read_subcircuits([path])
    devices = []
    regroup.flatten(cells, "top", {p: p for p in cells["top"][0]}, "", devices)
    return devices


def test_fingers_join_their_instance_and_flipped_areas_swap(tmp_path):
    kept, cards = regroup.regroup(FINGERS, schematic(tmp_path))
    card = next(c for c in cards if c.startswith("Xxpair_xma "))
    assert card.split()[1:6] == ["b", "a", "xpair_mid", "gnd", "sg13_lv_nmos"]
    assert "ng=2" in card and "w=1e-05" in card and card.endswith("rfmode=1")
    # X1 has drain and source the other way round, so its as counts as drain area
    assert "ad=1e-11" in card and "as=8e-12" in card
    assert "pd=1.4e-05" in card and "ps=1e-05" in card


def test_plain_device_keeps_no_rf_flag_and_dummies_stay(tmp_path):
    kept, cards = regroup.regroup(FINGERS, schematic(tmp_path))
    card = next(c for c in cards if c.startswith("Xxpair_xmb "))
    assert "rfmode" not in card
    assert any(line.startswith("X3 ") for line in kept)
    assert any(line.startswith("Cw0 ") for line in kept)


def test_missing_finger_fails(tmp_path):
    with pytest.raises(SystemExit, match="need 2 fingers"):
        regroup.regroup(FINGERS[1:], schematic(tmp_path))


def test_garbled_value_fails(tmp_path):
    garbled = [FINGERS[0].replace("ad=1p", "ad=1q")] + FINGERS[1:]
    with pytest.raises(ValueError):
        regroup.regroup(garbled, schematic(tmp_path))
