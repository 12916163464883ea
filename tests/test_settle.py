import numpy as np
import pytest

from snapbalun import settle, wrdata

TAU = 80e-9
RELEASE = 20e-9


def exponential(rising=True):
    time = np.linspace(0, 3e-6, 30001)
    step = 1 - np.exp(-np.clip(time - RELEASE, 0, None) / TAU)
    return time, (0.6 * step if rising else 0.9 - 0.3 * step)


def test_first_order_settles_in_ln_100_tau():
    time, signal = exponential()
    assert settle.settle_time(time, signal, RELEASE) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_falling_record_settles_in_ln_50_tau():
    time, signal = exponential(rising=False)
    assert settle.settle_time(time, signal, RELEASE) == pytest.approx(TAU * np.log(50), rel=2e-3)


def test_overshoot_counts_its_last_excursion():
    time = np.linspace(0, 2e-6, 20001)
    signal = np.ones_like(time)
    signal[(time > 0.30e-6) & (time < 0.40e-6)] = 1.05
    assert settle.settle_time(time, signal, RELEASE) == pytest.approx(0.40e-6 - RELEASE, abs=2e-10)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        settle.settle_time(time, time, RELEASE)


def test_zero_settled_value_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        settle.settle_time(time, np.zeros_like(time), RELEASE)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_signal_in_both_orders(tmp_path, monkeypatch, capsys, order):
    time, fast = exponential()
    slow = 1 - np.exp(-np.clip(time - RELEASE, 0, None) / (2 * TAU))
    pair = [fast, slow][::order]
    np.savetxt(tmp_path / "w.dat", np.column_stack([time, pair[0], time, pair[1]]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main(["w.dat", "a", "b", "--release", str(RELEASE)])
    last = capsys.readouterr().out.strip().split("\n")[-1]
    assert float(last.split("=")[1]) == pytest.approx(2 * TAU * np.log(100) * 1e9, rel=2e-3)


def test_missing_column_fails(tmp_path, monkeypatch):
    time, signal = exponential()
    np.savetxt(tmp_path / "w.dat", np.column_stack([time, signal]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        settle.main(["w.dat", "a", "b", "--release", str(RELEASE)])
