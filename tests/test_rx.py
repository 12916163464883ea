import subprocess
import sys

import numpy as np
import pytest

from snapbalun import rx, wrdata

LO = 2.44e9
TONE = 2.445e9
BASEBAND = TONE - LO


def grid():
    # uneven steps, as a transient writes them
    steps = np.random.default_rng(7).uniform(1e-12, 3e-12, 160000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= 310e-9]


def columns(time, i_amp=0.01, q_amp=0.01, q_phase=-90.0, leak=1e-4, resistance=519.0,
            capacitance=28e-15, power_w=10e-3, rf_amp=0.02):
    w_bb = 2 * np.pi * BASEBAND
    w_rf = 2 * np.pi * TONE
    rf_v = rf_amp * np.cos(w_rf * time)
    rf_i = rf_amp / resistance * np.cos(w_rf * time) - rf_amp * w_rf * capacitance * np.sin(w_rf * time)
    return {
        "i_diff": i_amp * np.cos(w_bb * time + 0.3),
        "q_diff": q_amp * np.cos(w_bb * time + 0.3 + np.radians(q_phase)),
        "rfin": leak * np.cos(2 * np.pi * LO * time + 1.0) + 5e-4 * np.cos(w_rf * time),
        "rf_v": rf_v,
        "rf_i": rf_i,
        "supply": np.full(time.shape, power_w) + 1e-3 * np.sin(w_bb * time),
    }


def run(time, data):
    return rx.figures(time, data, LO, TONE, 1e-3, 100e-9, 300e-9)


def test_known_answer():
    time = grid()
    result = run(time, columns(time))
    assert result["rx_gain"] == pytest.approx(20.0, abs=1e-3)
    assert result["iq_gain"] == pytest.approx(0.0, abs=1e-3)
    assert result["iq_phase"] == pytest.approx(0.0, abs=0.01)
    assert result["lo_leak"] == pytest.approx(-70.0, abs=0.01)
    assert result["mixer_zin"] == pytest.approx(519.0, rel=1e-3)
    assert result["mixer_cin_ff"] == pytest.approx(28.0, rel=1e-3)
    assert result["rx_power"] == pytest.approx(10.0, rel=1e-4)
    assert result["mixer_gain"] == pytest.approx(-6.0206, abs=1e-3)
    assert result["frontend_gain"] == pytest.approx(26.0206, abs=1e-3)


def test_mixer_gain_splits_the_chain_at_the_rf_voltage():
    time = grid()
    result = run(time, columns(time, rf_amp=0.01))
    assert result["mixer_gain"] == pytest.approx(0.0, abs=1e-3)
    assert result["frontend_gain"] == pytest.approx(20.0, abs=1e-3)
    assert result["mixer_gain"] + result["frontend_gain"] == pytest.approx(result["rx_gain"], abs=1e-9)
    assert result["mixer_zin"] == pytest.approx(519.0, rel=1e-3)


def test_mixer_gain_follows_i_in_both_orders():
    time = grid()
    assert run(time, columns(time, i_amp=0.005, q_amp=0.01))["mixer_gain"] == pytest.approx(-12.041, abs=1e-3)
    assert run(time, columns(time, i_amp=0.01, q_amp=0.005))["mixer_gain"] == pytest.approx(-6.0206, abs=1e-3)


def test_missing_rf_tone_fails():
    time = grid()
    with pytest.raises(ValueError):
        run(time, columns(time, rf_amp=0.0))


def test_exchanged_quadrature_reads_far_off():
    time = grid()
    assert run(time, columns(time, q_phase=90.0))["iq_phase"] == pytest.approx(180.0, abs=0.01)


def test_phase_error_in_both_directions():
    time = grid()
    assert run(time, columns(time, q_phase=-88.0))["iq_phase"] == pytest.approx(2.0, abs=0.01)
    assert run(time, columns(time, q_phase=-92.5))["iq_phase"] == pytest.approx(2.5, abs=0.01)


def test_iq_gain_is_absolute_in_both_orders():
    time = grid()
    larger_i = run(time, columns(time, i_amp=0.02, q_amp=0.01))["iq_gain"]
    larger_q = run(time, columns(time, i_amp=0.01, q_amp=0.02))["iq_gain"]
    assert larger_i == pytest.approx(6.0206, abs=1e-3)
    assert larger_q == pytest.approx(6.0206, abs=1e-3)


def test_gain_follows_i_not_q():
    time = grid()
    assert run(time, columns(time, i_amp=0.005, q_amp=0.01))["rx_gain"] == pytest.approx(13.979, abs=1e-3)


def test_zin_tracks_a_factor_of_two():
    time = grid()
    assert run(time, columns(time, resistance=1038.0))["mixer_zin"] == pytest.approx(1038.0, rel=1e-3)


def test_shunt_capacitance_tracks_a_factor_of_two_and_its_sign():
    time = grid()
    assert run(time, columns(time, capacitance=56e-15))["mixer_cin_ff"] == pytest.approx(56.0, rel=1e-3)
    assert run(time, columns(time, capacitance=-28e-15))["mixer_cin_ff"] == pytest.approx(-28.0, rel=1e-3)


def test_capacitance_leaves_the_resistance_alone():
    time = grid()
    assert run(time, columns(time, capacitance=94e-15))["mixer_zin"] == pytest.approx(519.0, rel=1e-3)


def test_leak_rejects_the_tone_next_to_it():
    time = grid()
    assert run(time, columns(time, leak=1e-5))["lo_leak"] == pytest.approx(-90.0, abs=0.05)


def test_record_of_broken_periods_fails():
    time = grid()
    with pytest.raises(ValueError):
        rx.figures(time, columns(time), LO, TONE, 1e-3, 100e-9, 290e-9)


def test_short_record_fails():
    time = grid()
    short = time < 250e-9
    data = {name: values[short] for name, values in columns(time).items()}
    with pytest.raises(wrdata.ReadError):
        run(time[short], data)


def test_tone_below_the_lo_fails():
    time = grid()
    with pytest.raises(ValueError):
        rx.figures(time, columns(time), TONE, LO, 1e-3, 100e-9, 300e-9)


def write(path, time, data):
    table = np.column_stack([block for name in rx.NAMES for block in (time, data[name])])
    np.savetxt(path, table)


def command(tmp_path, name):
    return subprocess.run([sys.executable, "-m", "snapbalun.rx", name], cwd=tmp_path, capture_output=True,
                          text=True, env={"PYTHONPATH": str(rx.__file__).rsplit("/snapbalun/", 1)[0],
                                          "SIGNOFF_DIR": str(tmp_path)})


def test_command_prints_every_figure(tmp_path):
    time = grid()[::4]
    write(tmp_path / "rx.dat", time, columns(time))
    result = command(tmp_path, "rx.dat")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"rx_gain", "mixer_gain", "frontend_gain", "iq_gain", "iq_phase", "lo_leak",
                            "mixer_zin", "mixer_cin_ff", "rx_power"}
    assert float(printed["rx_gain"]) == pytest.approx(20.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    assert command(tmp_path, "absent.dat").returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "rx.dat").write_text("0 1 0 2\nnot numbers\n")
    assert command(tmp_path, "rx.dat").returncode != 0
