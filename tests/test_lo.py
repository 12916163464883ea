import numpy as np
import pytest

from snapbalun import lo, wrdata

PERIOD = 1 / 2.44e9
THRESHOLD = 0.9
BOTTOM = 0.3
TOP = 1.5
EDGE = 20e-12

# Each gate rises over EDGE from BOTTOM to TOP, holds and falls over EDGE, so it sits between
# BOTTOM and TOP as a coupled gate does. The threshold is at the middle of the swing, where a
# gate is above it for the pulse's width less EDGE / 2 at full drive.
WIDTH = PERIOD / 4 - EDGE
IDEAL_DUTY = (WIDTH - EDGE / 2) / PERIOD


def pulse_train(time, start, width, top=TOP):
    """Trapezoidal gate pulses from BOTTOM to top once a period, rising at start."""
    phase = np.mod(time - start, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((width + EDGE - phase) / EDGE, 0, 1)
    return BOTTOM + (top - BOTTOM) * np.minimum(rise, fall)


def record(shifts=(0, 0, 0, 0), width=WIDTH, order=(0, 1, 2, 3), periods=24,
           narrowing=(0, 0, 0, 0), tops=(TOP, TOP, TOP, TOP)):
    time = np.arange(0, periods * PERIOD, 0.25e-12)
    gates = [pulse_train(time, 50e-12 + slot * PERIOD / 4 + shifts[slot], width - narrowing[slot], tops[slot])
             for slot in range(4)]
    return time, [gates[index] for index in order]


def write(path, time, gates, period=PERIOD, threshold=THRESHOLD):
    columns = []
    for values in list(gates) + [np.full_like(time, threshold), np.full_like(time, period)]:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns))


def run(tmp_path, monkeypatch, capsys, time, gates, **kwargs):
    write(tmp_path / "lo.dat", time, gates, **kwargs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo.main(["lo.dat"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def figures(tmp_path, monkeypatch, capsys, *args, **kwargs):
    return run(tmp_path, monkeypatch, capsys, *record(*args, **kwargs))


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
    assert result["lo_width_min_pct"] == pytest.approx(WIDTH / PERIOD * 100, abs=0.05)


def test_weighted_duty_of_trapezoids(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["lo_duty"] == pytest.approx(IDEAL_DUTY, abs=2e-4)
    assert 0.17 < result["lo_duty"] < 0.18


def test_weighted_duty_is_referred_to_the_gate_top(tmp_path, monkeypatch, capsys):
    # With the top at 2.1 V the threshold sits a third of the way up each edge, so each pulse
    # counts its width less EDGE / 3. Against a fixed level the figure would move with the swing.
    result = figures(tmp_path, monkeypatch, capsys, tops=(2.1, 2.1, 2.1, 2.1))
    assert result["lo_duty"] == pytest.approx((WIDTH - EDGE / 3) / PERIOD, abs=2e-4)
    assert result["lo_gate_top_v"] == pytest.approx(2.1, abs=1e-6)


@pytest.mark.parametrize("tops", [(TOP, 2.1, TOP, TOP), (2.1, TOP, TOP, TOP)])
def test_each_gate_is_referred_to_its_own_top(tmp_path, monkeypatch, capsys, tops):
    result = figures(tmp_path, monkeypatch, capsys, tops=tops)
    assert result["lo_duty"] == pytest.approx(IDEAL_DUTY, abs=2e-4)
    assert result["lo_gate_top_v"] == pytest.approx(TOP, abs=1e-6)


def test_settled_top_ignores_a_spike(tmp_path, monkeypatch, capsys):
    time, gates = record()
    spike = np.argmin(np.abs(time - (time[-1] - 5.5 * PERIOD)))
    gates[0][spike] = 3.0
    result = run(tmp_path, monkeypatch, capsys, time, gates)
    assert result["lo_gate_top_v"] == pytest.approx(TOP, abs=1e-6)


def test_settled_top_is_read_over_the_judged_periods(tmp_path, monkeypatch, capsys):
    # A gate that is still settling reads the top of its last 20 periods, not of the start.
    time, gates = record(periods=30)
    early = time < 8 * PERIOD
    gates = [np.where(early, gate + 0.4, gate) for gate in gates]
    result = run(tmp_path, monkeypatch, capsys, time, gates)
    assert result["lo_gate_top_v"] == pytest.approx(TOP, abs=1e-6)


@pytest.mark.parametrize("narrowing", [(0, 4e-12, 2e-12, 0), (0, 2e-12, 4e-12, 0)])
def test_weighted_duty_takes_the_narrowest_gate_in_both_orders(tmp_path, monkeypatch, capsys, narrowing):
    result = figures(tmp_path, monkeypatch, capsys, narrowing=narrowing)
    assert result["lo_duty"] == pytest.approx(IDEAL_DUTY - 4e-12 / PERIOD, abs=2e-4)


def test_gates_under_the_threshold_conduct_nothing_and_do_not_divide(tmp_path, monkeypatch, capsys):
    time, gates = record(tops=(0.85, 0.85, 0.85, 0.85))
    write(tmp_path / "lo.dat", time, gates)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo.main(["lo.dat"]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0] == "lo_duty = 0.0000"
    assert lines[-1] == "lo_divides = 0"


def test_stalled_gates_at_the_bias_do_not_divide(tmp_path, monkeypatch, capsys):
    time, _ = record()
    gates = [np.full_like(time, BOTTOM) for _ in range(4)]
    write(tmp_path / "lo.dat", time, gates)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo.main(["lo.dat"]) == 0
    assert capsys.readouterr().out.strip().split("\n")[-1] == "lo_divides = 0"


def test_exchanged_quadrature_phases_do_not_divide(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys, order=(0, 3, 2, 1))
    assert result["lo_divides"] == 0
    assert "lo_quadrature_deg" not in result


def test_wide_pulses_overlap_once_a_period_and_pair(tmp_path, monkeypatch, capsys):
    result = figures(tmp_path, monkeypatch, capsys, width=PERIOD / 4 + EDGE)
    assert result["lo_divides"] == 1
    assert 4 * 19 <= result["lo_overlap"] <= 4 * 20


def test_doubled_period_does_not_divide(tmp_path, monkeypatch, capsys):
    time, gates = record(periods=48)
    write(tmp_path / "lo.dat", time, gates, period=2 * PERIOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lo.main(["lo.dat"])
    assert capsys.readouterr().out.strip().split("\n")[-1] == "lo_divides = 0"


def test_short_record_fails(tmp_path, monkeypatch):
    time, gates = record(periods=10)
    write(tmp_path / "lo.dat", time, gates)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lo.main(["lo.dat"])


def test_missing_column_fails(tmp_path, monkeypatch):
    time, gates = record()
    columns = []
    for values in list(gates) + [np.full_like(time, THRESHOLD)]:
        columns += [time, values]
    np.savetxt(tmp_path / "lo.dat", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        lo.main(["lo.dat"])


def test_garbled_line_fails(tmp_path, monkeypatch):
    time, gates = record()
    write(tmp_path / "lo.dat", time, gates)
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
    time, gates = record()
    columns = []
    varying = np.linspace(PERIOD, 2 * PERIOD, len(time))
    for values in list(gates) + [np.full_like(time, THRESHOLD), varying]:
        columns += [time, values]
    np.savetxt(tmp_path / "lo.dat", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        lo.main(["lo.dat"])
