import math

import numpy as np
import pytest

from snapbalun import modelbench

EXTRACTED = """* core, extracted by the project
.subckt core rfin s1 s2 outp outn srcp srcn iref pd ilo isw vdd gnd
Cw0 gnd rfin 2e-14
Cw1 gnd s1 5e-14
Cw2 s1 s2 2.6e-14
Cw3 xaux_g1 xlna_gp 1e-15
Cw4 xlna_gp srcp 7e-14
X1 rfin xaux_g1 cap_cmim l=68u w=68u
Xxaux_xm1a vdd xaux_g1 s1 gnd sg13_lv_nmos w=2.5e-05 l=1.3e-07 ng=5
X2 s1 xlna_gp cap_cmim l=74u w=74u
Xxlna_xm3a xlna_dp xlna_gp srcp gnd sg13_lv_nmos w=4e-05 l=1.3e-07 ng=8
Xxbias_xm3rep xbias_mrep vlna gnd gnd sg13_lv_nmos w=4e-05 l=1.3e-07 ng=8
X3 vcas gnd cap_cmim l=30u w=30u
Cw5 gnd net_1
Rfloat0 net_1 0 1e15
.ends core
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def block(blocks, name):
    text = blocks.text.split(f".subckt core_{name} ")[1].split(f".ends core_{name}")[0]
    return text.splitlines()


def test_split_puts_each_element_in_its_block(tmp_path):
    text = EXTRACTED.replace("Cw5 gnd net_1\n", "Cw5 gnd net_1 1e-16\n")
    blocks, dropped_ff = modelbench.core_blocks(write(tmp_path, text))
    aux, lna, bias = block(blocks, "aux"), block(blocks, "lna"), block(blocks, "bias")
    assert blocks.aux == "core_aux" and blocks.lna_gate == "xlna_gp"
    assert any(line.startswith("X1 tap xaux_g1") for line in aux)
    assert any(line.startswith("Cw0 gnd tap") for line in aux)
    assert any(line.startswith("Xxaux_xm1a") for line in aux)
    assert {line.split()[0] for line in lna} >= {"Cw1", "Cw2", "Cw4", "X2", "Xxlna_xm3a"}
    assert {line.split()[0] for line in bias} >= {"Xxbias_xm3rep", "X3", "Cw5", "Rfloat0"}
    assert dropped_ff == pytest.approx(1.0)


def test_split_refuses_an_unread_capacitor(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.core_blocks(write(tmp_path, EXTRACTED))


def test_split_refuses_a_device_across_blocks(tmp_path):
    text = EXTRACTED.replace("Cw5 gnd net_1\n", "").replace(
        "X3 vcas gnd", "X3 xaux_g1 xlna_gp")
    with pytest.raises(modelbench.BenchError):
        modelbench.core_blocks(write(tmp_path, text))


def test_schematic_core_keeps_the_cells(tmp_path):
    text = ".subckt core rfin s1 s2 outp outn srcp srcn iref pd ilo isw vdd gnd\n" \
           "Xaux rfin s1 s2 vaux off vdd gnd auxpair\n.ends core\n"
    blocks, dropped_ff = modelbench.core_blocks(write(tmp_path, text))
    assert blocks is modelbench.SCHEMATIC_BLOCKS and dropped_ff == 0


def test_third_order_amplitude_of_a_cubic(tmp_path):
    gm1, gm3 = 0.04, 0.5
    voltage = np.linspace(0.38, 0.62, 241)
    current = 2.8e-3 + gm1 * (voltage - 0.5) + gm3 * (voltage - 0.5) ** 3
    path = tmp_path / "transfer.dat"
    np.savetxt(path, np.column_stack([voltage, current]))
    amplitude, fitted_gm1, fitted_gm3 = modelbench.third_order_amplitude(str(path), 0.5)
    assert fitted_gm1 == pytest.approx(gm1, rel=1e-6)
    assert fitted_gm3 == pytest.approx(gm3, rel=1e-6)
    assert amplitude == pytest.approx(math.sqrt(4 / 3 * gm1 / gm3), rel=1e-6)


def test_band_shape_recovers_peak_and_q():
    frequency = np.linspace(2.4e9, 2.4835e9, 18)
    peak, q = 2.385e9, 3.2
    gain = 9.5 / np.sqrt(1 + q ** 2 * (frequency / peak - peak / frequency) ** 2)
    fitted_peak, fitted_q = modelbench.band_shape(frequency, gain)
    assert fitted_peak == pytest.approx(peak, abs=0.5e6)
    assert fitted_q == pytest.approx(q, rel=0.01)


def test_series_impedance_picks_the_reactive_element():
    inductive = modelbench.series_impedance("z", "a", "b", complex(25, 20), 2.44e9)
    capacitive = modelbench.series_impedance("z", "a", "b", complex(25, -20), 2.44e9)
    assert inductive[1].startswith("Lz") and capacitive[1].startswith("Cz")
    assert float(inductive[1].split()[-1]) == pytest.approx(20 / (2 * math.pi * 2.44e9), rel=1e-5)
    assert float(capacitive[1].split()[-1]) == pytest.approx(1 / (20 * 2 * math.pi * 2.44e9), rel=1e-5)
