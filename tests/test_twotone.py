import numpy as np
import pytest

from snapbalun import twotone

START = 100e-9
LENGTH = 100e-9
LOW, HIGH = twotone.TONES_HZ


def cubic_record(emf, a1=4.0, a3=-40.0, extra=None):
    """Output of y = a1 x + a3 x^3 for two equal tones of peak emf, on an uneven time grid."""
    rng = np.random.default_rng(1)
    time = np.cumsum(rng.uniform(2e-12, 6e-12, 80000))
    x = emf * (np.sin(2 * np.pi * LOW * time) + np.sin(2 * np.pi * HIGH * time))
    y = a1 * x + a3 * x**3
    if extra is not None:
        frequency, amplitude = extra
        y = y + amplitude * np.cos(2 * np.pi * frequency * time)
    return time, y


def write_levels(folder, levels, **kwargs):
    for index, emf in enumerate(levels):
        time, y = cubic_record(emf, **kwargs)
        np.savetxt(folder / f"twotone_{index}.dat", np.column_stack([time, y, time, np.full_like(y, emf)]))


def test_cubic_gives_its_intercept(tmp_path, monkeypatch, capsys):
    a1, a3 = 4.0, -40.0
    write_levels(tmp_path, [2e-3, 4e-3, 8e-3])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main(["twotone", "--record-start", str(START), "--record-length", str(LENGTH)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = twotone.available_dbm(np.sqrt(4 / 3 * a1 / abs(a3)))
    assert float(printed["iip3_dbm"]) == pytest.approx(expected, abs=0.05)
    assert float(printed["gain_db"]) == pytest.approx(20 * np.log10(a1), abs=0.01)


def test_amplitude_of_a_known_tone():
    time, y = cubic_record(1e-3, a1=1.0, a3=0.0)
    assert twotone.tone_amplitude(time, y, LOW, START, LENGTH) == pytest.approx(1e-3, rel=1e-3)
    assert twotone.tone_amplitude(time, y, 2 * LOW - HIGH, START, LENGTH) < 1e-8


@pytest.mark.parametrize("product", [2 * LOW - HIGH, 2 * HIGH - LOW])
def test_larger_product_is_taken_on_either_side(product):
    time, y = cubic_record(1e-3, a1=1.0, a3=0.0, extra=(product, 5e-5))
    fund, im3 = twotone.products(time, y, START, LENGTH)
    assert im3 == pytest.approx(5e-5, rel=1e-2)
    assert fund == pytest.approx(1e-3, rel=1e-3)


def test_partial_period_record_fails():
    time, y = cubic_record(1e-3)
    with pytest.raises(ValueError):
        twotone.tone_amplitude(time, y, 2.435e9, START, LENGTH)


def test_record_shorter_than_the_window_fails():
    time, y = cubic_record(1e-3)
    with pytest.raises(ValueError):
        twotone.tone_amplitude(time[time < 150e-9], y[time < 150e-9], LOW, START, LENGTH)


def test_too_few_levels_fail(tmp_path):
    write_levels(tmp_path, [2e-3, 4e-3])
    with pytest.raises(ValueError):
        twotone.level_files(str(tmp_path), "twotone")


def test_garbled_record_fails(tmp_path, monkeypatch):
    write_levels(tmp_path, [2e-3, 4e-3, 8e-3])
    (tmp_path / "twotone_1.dat").write_text("0 1 0\nnot a number\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        twotone.main(["twotone", "--record-start", str(START), "--record-length", str(LENGTH)])


def test_compressed_points_refuse_the_fit():
    pin = np.array([-30.0, -25.0, -20.0])
    with pytest.raises(ValueError):
        twotone.intercept(pin, pin + 10, 2 * pin)
