import subprocess
import sys

import numpy as np
import pytest

from snapbalun import rotation, wrdata

BASEBAND = 40e6


def grid():
    # uneven steps, as a transient writes them
    steps = np.random.default_rng(11).uniform(1e-12, 5e-12, 12000)
    time = 34e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= 60.5e-9]


def columns(time, q_phase=-90.0, i_amp=4e-3, q_amp=4e-3, start_phase=0.7):
    w = 2 * np.pi * BASEBAND
    # a decaying step and LO ripple, as the baseband nodes show them
    common = 2e-4 * np.exp(-(time - 25e-9) / 10e-9) + 2e-4 * np.cos(2 * np.pi * 2.44e9 * time)
    return {
        "i_diff": i_amp * np.cos(w * time + start_phase) + common,
        "q_diff": q_amp * np.cos(w * time + start_phase + np.radians(q_phase)) + common,
    }


def run(time, data, floor=1e-4):
    return rotation.rotation(time, data, BASEBAND, 35e-9, 60e-9, floor)


def test_known_answer():
    time = grid()
    direction, angle = run(time, columns(time))
    assert direction == 1
    assert angle == pytest.approx(-90.0, abs=0.5)


def test_exchanged_phases_reverse():
    time = grid()
    direction, angle = run(time, columns(time, q_phase=90.0))
    assert direction == -1
    assert angle == pytest.approx(90.0, abs=0.5)


def test_divider_start_flips_both_and_keeps_the_direction():
    time = grid()
    assert run(time, columns(time, start_phase=0.7 + np.pi))[0] == 1


def test_both_signs_at_the_decision_edges():
    time = grid()
    assert run(time, columns(time, q_phase=-50.0))[0] == 1
    assert run(time, columns(time, q_phase=-130.0))[0] == 1
    assert run(time, columns(time, q_phase=50.0))[0] == -1
    assert run(time, columns(time, q_phase=130.0))[0] == -1


def test_in_phase_or_opposite_is_undecided():
    time = grid()
    assert run(time, columns(time, q_phase=0.0))[0] == 0
    assert run(time, columns(time, q_phase=-30.0))[0] == 0
    assert run(time, columns(time, q_phase=180.0))[0] == 0
    assert run(time, columns(time, q_phase=150.0))[0] == 0


def test_missing_tone_is_undecided():
    time = grid()
    assert run(time, columns(time, q_amp=2e-5))[0] == 0
    assert run(time, columns(time, i_amp=2e-5))[0] == 0
    assert run(time, columns(time, i_amp=0.0, q_amp=0.0))[0] == 0


def test_floor_follows_a_factor_of_two():
    time = grid()
    assert run(time, columns(time, i_amp=1.5e-4, q_amp=1.5e-4), floor=1e-4)[0] == 1
    assert run(time, columns(time, i_amp=1.5e-4, q_amp=1.5e-4), floor=3e-4)[0] == 0


def test_window_of_broken_periods_fails():
    time = grid()
    with pytest.raises(ValueError):
        rotation.rotation(time, columns(time), BASEBAND, 35e-9, 55e-9, 1e-4)


def test_short_record_fails():
    time = grid()
    short = time < 50e-9
    data = {name: values[short] for name, values in columns(time).items()}
    with pytest.raises(wrdata.ReadError):
        run(time[short], data)


def write(path, time, data):
    table = np.column_stack([block for name in rotation.NAMES for block in (time, data[name])])
    np.savetxt(path, table)


def command(tmp_path, name):
    return subprocess.run([sys.executable, "-m", "snapbalun.rotation", name], cwd=tmp_path, capture_output=True,
                          text=True, env={"PYTHONPATH": str(rotation.__file__).rsplit("/snapbalun/", 1)[0],
                                          "SIGNOFF_DIR": str(tmp_path)})


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


@pytest.mark.parametrize("q_phase, expected", [(-90.0, 1), (90.0, -1), (0.0, 0)])
def test_command_prints_the_direction(tmp_path, q_phase, expected):
    time = grid()
    write(tmp_path / "rotation.dat", time, columns(time, q_phase=q_phase))
    result = command(tmp_path, "rotation.dat")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert set(figures) == {"iq_rotation", "iq_angle"}
    assert int(figures["iq_rotation"]) == expected


def test_missing_file_fails(tmp_path):
    assert command(tmp_path, "absent.dat").returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "rotation.dat").write_text("0 1 0 2\nnot numbers\n")
    assert command(tmp_path, "rotation.dat").returncode != 0


def test_one_column_short_fails(tmp_path):
    time = grid()
    data = columns(time)
    np.savetxt(tmp_path / "rotation.dat", np.column_stack((time, data["i_diff"], time)))
    assert command(tmp_path, "rotation.dat").returncode != 0
