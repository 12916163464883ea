import numpy as np
import pytest

from snapbalun import lo, wrdata

PERIOD = 1 / 2.44e9
THRESHOLD = 0.9
EDGE = 20e-12
SUPPLY = 1.2

# Each pulse rises over EDGE, holds the supply for PERIOD / 4 - 2 EDGE and falls over EDGE. The
# drive above the threshold is a quarter of the swing, so each edge adds EDGE / 8 at full drive.
IDEAL_DUTY = (PERIOD / 4 - 2 * EDGE + 2 * EDGE / 8) / PERIOD


def pulse_train(time, start, width):
    """Trapezoidal 1.2 V pulses once a period, rising at start."""
    phase = np.mod(time - start, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((width + EDGE - phase) / EDGE, 0, 1)
    return 1.2 * np.minimum(rise, fall)


def record(shifts=(0, 0, 0, 0), width=PERIOD / 4 - EDGE, order=(0, 1, 2, 3), periods=24,
           narrowing=(0, 0, 0, 0)):
    time = np.arange(0, periods * PERIOD, 0.25e-12)
    phases = [pulse_train(time, 50e-12 + slot * PERIOD / 4 + shifts[slot], width - narrowing[slot])
              for slot in range(4)]
    return time, [phases[index] for index in order]


def write(path, time, phases, period=PERIOD, supply=SUPPLY):
    columns = []
    fixed = [np.full_like(time, THRESHOLD), np.full_like(time, period), np.full_like(time, supply)]
    for values in list(phases) + fixed:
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


def test_weighted_duty_of_trapezoids(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["lo_duty"] == pytest.approx(IDEAL_DUTY, abs=2e-4)
    assert 0.16 < result["lo_duty"] < 0.17


def test_weighted_duty_is_referred_to_the_supply_column(tmp_path, monkeypatch, capsys):
    time, phases = record()
    write(tmp_path / "lo.dat", time, phases, supply=1.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo.main(["lo.dat"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["lo_duty"]) == pytest.approx(IDEAL_DUTY * 0.3 / 0.6, abs=2e-4)


@pytest.mark.parametrize("narrowing", [(0, 4e-12, 2e-12, 0), (0, 2e-12, 4e-12, 0)])
def test_weighted_duty_takes_the_narrowest_phase_in_both_orders(tmp_path, monkeypatch, capsys, narrowing):
    result = figures(tmp_path, monkeypatch, capsys, narrowing=narrowing)
    assert result["lo_duty"] == pytest.approx(IDEAL_DUTY - 4e-12 / PERIOD, abs=2e-4)


def test_supply_at_the_threshold_fails(tmp_path, monkeypatch):
    time, phases = record()
    write(tmp_path / "lo.dat", time, phases, supply=THRESHOLD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lo.main(["lo.dat"])


def test_missing_supply_column_fails(tmp_path, monkeypatch):
    time, phases = record()
    columns = []
    for values in list(phases) + [np.full_like(time, THRESHOLD), np.full_like(time, PERIOD)]:
        columns += [time, values]
    np.savetxt(tmp_path / "lo.dat", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        lo.main(["lo.dat"])


def test_exchanged_quadrature_phases_do_not_divide(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys, order=(0, 3, 2, 1))
    assert result["lo_divides"] == 0
    assert "lo_quadrature_deg" not in result


def test_wide_pulses_overlap_once_a_period_and_pair(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys, width=PERIOD / 4 + EDGE)
    assert result["lo_divides"] == 1
    assert 4 * 19 <= result["lo_overlap"] <= 4 * 20


def test_pulses_below_threshold_do_not_divide(tmp_path, monkeypatch, capsys):
    time, phases = record()
    write(tmp_path / "lo.dat", time, [0.7 * phase for phase in phases])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo.main(["lo.dat"]) == 0
    assert capsys.readouterr().out.strip().split("\n") == ["lo_duty = 0.0000", "lo_divides = 0"]


def test_doubled_period_does_not_divide(tmp_path, monkeypatch, capsys):
    time, phases = record(periods=48)
    write(tmp_path / "lo.dat", time, phases, period=2 * PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo.main(["lo.dat"])
    assert capsys.readouterr().out.strip().split("\n")[-1] == "lo_divides = 0"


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
    varying = np.linspace(PERIOD, 2 * PERIOD, len(time))
    for values in list(phases) + [np.full_like(time, THRESHOLD), varying, np.full_like(time, SUPPLY)]:
        columns += [time, values]
    np.savetxt(tmp_path / "lo.dat", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lo.main(["lo.dat"])
