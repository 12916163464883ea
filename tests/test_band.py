import subprocess
import sys

import numpy as np
import pytest

from snapbalun import band, wrdata

EMF = 1e-3
START = 35e-9


def frequencies(lo, cycles):
    record = cycles / lo
    return lo, lo + 1 / record, START + record


def grid(stop):
    # uneven steps, as a transient writes them
    steps = np.random.default_rng(5).uniform(1e-12, 5e-12, 20000)
    time = 34e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 0.3e-9]


def columns(time, lo, tone, stop, i_amp=9e-3, q_amp=8e-3, q_phase=-90.0, rf_amp=12e-3, shunt_ohm=500.0,
            shunt_farad=90e-15):
    w_bb = 2 * np.pi * (tone - lo)
    w_rf = 2 * np.pi * tone
    # LO ripple and a settling step, as the baseband nodes show them
    common = 3e-4 * np.cos(2 * np.pi * lo * time) + 2e-4 * np.exp(-(time - 25e-9) / 10e-9)
    rf_v = rf_amp * np.cos(w_rf * time + 0.3)
    rf_i = rf_v / shunt_ohm - shunt_farad * rf_amp * w_rf * np.sin(w_rf * time + 0.3)
    constant = np.ones_like(time)
    return {
        "i_diff": i_amp * np.cos(w_bb * time + 1.1) + common,
        "q_diff": q_amp * np.cos(w_bb * time + 1.1 + np.radians(q_phase)) + common,
        "rf_v": rf_v + 1e-3 * np.cos(2 * np.pi * 2 * lo * time),
        "rf_i": rf_i,
        "lo_frequency": lo * constant,
        "tone_frequency": tone * constant,
        "record_start": START * constant,
        "record_stop": stop * constant,
    }


@pytest.mark.parametrize("lo, cycles", [(2.40e9, 60), (2.4835e9, 62)])
def test_known_answer(lo, cycles):
    lo, tone, stop = frequencies(lo, cycles)
    time = grid(stop)
    results = band.figures(time, columns(time, lo, tone, stop), EMF)
    assert results["rx_band"] == pytest.approx(20 * np.log10(9.0), abs=0.01)
    assert results["rx_band_q"] == pytest.approx(20 * np.log10(8.0), abs=0.03)
    assert results["band_lo_ghz"] == pytest.approx(lo / 1e9, rel=1e-9)
    assert results["band_mixer_zin"] == pytest.approx(500.0, rel=0.01)
    assert results["band_mixer_cin_ff"] == pytest.approx(90.0, rel=0.01)


def test_gain_follows_a_factor_of_two_and_the_emf():
    lo, tone, stop = frequencies(2.40e9, 60)
    time = grid(stop)
    low = band.figures(time, columns(time, lo, tone, stop, i_amp=4.5e-3), EMF)["rx_band"]
    high = band.figures(time, columns(time, lo, tone, stop), EMF)["rx_band"]
    assert high - low == pytest.approx(6.02, abs=0.02)
    assert band.figures(time, columns(time, lo, tone, stop), 2 * EMF)["rx_band"] == pytest.approx(low, abs=0.02)


def test_inductive_input_reads_negative():
    lo, tone, stop = frequencies(2.40e9, 60)
    time = grid(stop)
    results = band.figures(time, columns(time, lo, tone, stop, shunt_farad=-40e-15), EMF)
    assert results["band_mixer_cin_ff"] == pytest.approx(-40.0, rel=0.01)


def test_tone_below_the_lo_fails():
    lo, tone, stop = frequencies(2.40e9, 60)
    time = grid(stop)
    data = columns(time, lo, tone, stop)
    data["tone_frequency"][:] = lo - (tone - lo)
    with pytest.raises(ValueError):
        band.figures(time, data, EMF)


def test_frequency_off_its_bin_fails():
    lo, tone, stop = frequencies(2.4835e9, 62)
    time = grid(stop)
    data = columns(time, lo, tone, stop)
    data["record_stop"][:] = START + 25e-9
    with pytest.raises(ValueError):
        band.figures(time, data, EMF)


def test_shared_bin_fails():
    lo, _, stop = frequencies(2.40e9, 60)
    time = grid(stop)
    data = columns(time, lo, 2 * lo, stop)
    with pytest.raises(ValueError):
        band.figures(time, data, EMF)


def test_missing_tone_fails():
    lo, tone, stop = frequencies(2.40e9, 60)
    time = grid(stop)
    with pytest.raises(ValueError):
        band.figures(time, columns(time, lo, tone, stop, i_amp=0.0, q_amp=0.0) | {
            "i_diff": np.zeros_like(time)}, EMF)


def test_short_record_fails():
    lo, tone, stop = frequencies(2.40e9, 60)
    time = grid(stop)
    short = time < stop - 5e-9
    data = {name: values[short] for name, values in columns(time, lo, tone, stop).items()}
    with pytest.raises(wrdata.ReadError):
        band.figures(time[short], data, EMF)


def write(path, time, data):
    np.savetxt(path, np.column_stack([block for name in band.NAMES for block in (time, data[name])]))


def command(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "snapbalun.band", *arguments], cwd=tmp_path, capture_output=True,
                          text=True, env={"PYTHONPATH": str(band.__file__).rsplit("/snapbalun/", 1)[0],
                                          "SIGNOFF_DIR": str(tmp_path)})


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_command_prints_the_figures(tmp_path):
    lo, tone, stop = frequencies(2.4835e9, 62)
    time = grid(stop)
    write(tmp_path / "band.dat", time, columns(time, lo, tone, stop))
    result = command(tmp_path, "band.dat")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert set(figures) == {"rx_band", "rx_band_q", "band_lo_ghz", "band_mixer_zin", "band_mixer_cin_ff"}
    assert float(figures["rx_band"]) == pytest.approx(19.08, abs=0.01)


def test_command_suffix(tmp_path):
    lo, tone, stop = frequencies(2.44e9, 61)
    time = grid(stop)
    write(tmp_path / "centre.dat", time, columns(time, lo, tone, stop))
    result = command(tmp_path, "centre.dat", "--suffix", "_centre")
    assert result.returncode == 0, result.stderr
    assert "rx_band_centre" in printed(result)


def test_missing_file_fails(tmp_path):
    assert command(tmp_path, "absent.dat").returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "band.dat").write_text("0 1 0 2\nnot numbers\n")
    assert command(tmp_path, "band.dat").returncode != 0


def test_one_column_short_fails(tmp_path):
    lo, tone, stop = frequencies(2.40e9, 60)
    time = grid(stop)
    data = columns(time, lo, tone, stop)
    np.savetxt(tmp_path / "band.dat", np.column_stack([block for name in band.NAMES[:-1]
                                                        for block in (time, data[name])]))
    assert command(tmp_path, "band.dat").returncode != 0
