import numpy as np
import pytest

from snapbalun import lo, wrdata

PERIOD = 1 / 2.44e9
THRESHOLD = 0.9
EDGE = 20e-12


def pulse_train(time, start, width):
    """Trapezoidal 1.2 V pulses once a period, rising at start."""
    phase = np.mod(time - start, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((width + EDGE - phase) / EDGE, 0, 1)
    return 1.2 * np.minimum(rise, fall)


def record(shifts=(0, 0, 0, 0), width=PERIOD / 4 - EDGE, order=(0, 1, 2, 3), periods=24):
    time = np.arange(0, periods * PERIOD, 0.25e-12)
    phases = [pulse_train(time, 50e-12 + slot * PERIOD / 4 + shifts[slot], width) for slot in range(4)]
    return time, [phases[index] for index in order]


def write(path, time, phases, period=PERIOD):
    columns = []
    for values in list(phases) + [np.full_like(time, THRESHOLD), np.full_like(time, period)]:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns))


def figures(tmp_path, monkeypatch, capsys, *args, **kwargs):
    time, phases = record(*args, **kwargs)
    write(tmp_path / "lo.dat", time, phases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo.main(["lo.dat"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_ideal_four_phases_divide_without_error(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["lo_divides"] == 1
    assert result["lo_quadrature_deg"] == pytest.approx(0, abs=1e-3)
    assert result["lo_overlap"] == 0


def test_shifted_phase_reads_its_delay_in_degrees(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys, shifts=(0, 3e-12, 0, 0))
    assert result["lo_quadrature_deg"] == pytest.approx(3e-12 / PERIOD * 360, rel=1e-3)


@pytest.mark.parametrize("shifts", [(0, 2e-12, -4e-12, 0), (0, -4e-12, 2e-12, 0)])
def test_worst_phase_in_both_orders(tmp_path, monkeypatch, capsys, shifts):
    result = figures(tmp_path, monkeypatch, capsys, shifts=shifts)
    assert result["lo_quadrature_deg"] == pytest.approx(4e-12 / PERIOD * 360, rel=1e-3)


def test_pulse_width_is_read_at_the_threshold(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys)
    expected = (PERIOD / 4 - EDGE + (1 - 2 * THRESHOLD / 1.2) * EDGE) / PERIOD * 100
    assert result["lo_width_min_pct"] == pytest.approx(expected, abs=0.05)


def test_exchanged_quadrature_phases_do_not_divide(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys, order=(0, 3, 2, 1))
    assert result == {"lo_divides": 0}


def test_wide_pulses_overlap_once_a_period_and_pair(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys, width=PERIOD / 4 + EDGE)
    assert result["lo_divides"] == 1
    assert 4 * 19 <= result["lo_overlap"] <= 4 * 20


def test_pulses_below_threshold_do_not_divide(tmp_path, monkeypatch, capsys):
    time, phases = record()
    write(tmp_path / "lo.dat", time, [0.7 * phase for phase in phases])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo.main(["lo.dat"]) == 0
    assert capsys.readouterr().out.strip() == "lo_divides = 0"


def test_doubled_period_does_not_divide(tmp_path, monkeypatch, capsys):
    time, phases = record(periods=48)
    write(tmp_path / "lo.dat", time, phases, period=2 * PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo.main(["lo.dat"])
    assert capsys.readouterr().out.strip() == "lo_divides = 0"


def test_short_record_fails(tmp_path, monkeypatch):
    time, phases = record(periods=10)
    write(tmp_path / "lo.dat", time, phases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lo.main(["lo.dat"])


def test_missing_column_fails(tmp_path, monkeypatch):
    time, phases = record()
    columns = []
    for values in phases:
        columns += [time, values]
    np.savetxt(tmp_path / "lo.dat", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        lo.main(["lo.dat"])


def test_garbled_line_fails(tmp_path, monkeypatch):
    time, phases = record()
    write(tmp_path / "lo.dat", time, phases)
    with open(tmp_path / "lo.dat", "a") as handle:
        handle.write("1e-9 0.5 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        lo.main(["lo.dat"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        lo.main(["lo.dat"])


def test_varying_period_column_fails(tmp_path, monkeypatch):
    time, phases = record()
    columns = []
    for values in list(phases) + [np.full_like(time, THRESHOLD), np.linspace(PERIOD, 2 * PERIOD, len(time))]:
        columns += [time, values]
    np.savetxt(tmp_path / "lo.dat", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lo.main(["lo.dat"])
