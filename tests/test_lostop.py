import subprocess
import sys

import numpy as np
import pytest

from snapbalun import lostop, wrdata

PERIOD = 1 / 2.44e9
STOP = 20.13e-9
VB = 0.75
SWING = 0.93  # the gate's swing, from vb - SWING/4 to vb + 3 SWING/4
THRESHOLD = 0.85


def grid(end=STOP + 80e-9):
    # fine steps while the LO runs, coarse ones after it stops
    running = np.arange(0.0, STOP, 2e-12)
    stopped = np.arange(STOP, end, 20e-12)
    return np.concatenate((running, stopped, [end]))


def gate(time, phase, tau=6e-9, free_running=False, held=None):
    """A 25% pulse train on vb that freezes at the stop and decays back to vb, or to held."""
    fraction = (time / PERIOD - phase / 4) % 1
    pulses = VB - SWING / 4 + SWING * (fraction < 0.25)
    if free_running:
        return pulses
    frozen = np.interp(STOP, time, pulses)
    rest = VB if held is None else held
    after = rest + (frozen - rest) * np.exp(-(time - STOP) / tau)
    return np.where(time < STOP, pulses, after)


def columns(time, **settings):
    data = {}
    for index, name in enumerate(lostop.GATES):
        data[name] = gate(time, index, **settings.get(name, {}))
        data[f"threshold{name[1:]}"] = np.full_like(time, settings.get("threshold", {}).get(name, THRESHOLD))
    data["stop_time"] = np.full_like(time, STOP)
    return data


def frozen_high():
    """The gate whose pulse is up at the stop."""
    time = grid()
    for name, index in zip(lostop.GATES, range(4)):
        if gate(time, index)[np.searchsorted(time, STOP) - 1] > THRESHOLD:
            return name
    raise AssertionError("no gate is high at the stop")


def test_known_answer():
    time = grid()
    verdict, margin, settle = lostop.stopped(time, columns(time))
    assert verdict == 1
    top = VB + 3 * SWING / 4
    assert settle == pytest.approx(6e-9 * np.log((top - VB) / (THRESHOLD - VB)), abs=0.3e-9)
    assert margin == pytest.approx(THRESHOLD - VB, abs=1e-3)


def test_slow_decay_misses_the_limit():
    time = grid()
    high = frozen_high()
    # 6 ns gives about 11 ns, 25 ns about 47 ns and 30 ns about 57 ns
    assert lostop.stopped(time, columns(time, **{high: {"tau": 25e-9}}))[0] == 1
    verdict, _, settle = lostop.stopped(time, columns(time, **{high: {"tau": 30e-9}}))
    assert verdict == 0
    assert settle == pytest.approx(57e-9, abs=1.5e-9)


def test_free_running_divider_fails():
    time = grid()
    verdict, margin, settle = lostop.stopped(time, columns(time, g180={"free_running": True}))
    assert verdict == 0
    assert settle is None or settle > 75e-9
    assert margin <= THRESHOLD - VB + 1e-3


def test_gate_held_high_fails_with_negative_margin():
    time = grid()
    verdict, margin, settle = lostop.stopped(time, columns(time, **{frozen_high(): {"held": 1.08}}))
    assert verdict == 0
    assert settle is None
    assert margin == pytest.approx(THRESHOLD - 1.08, abs=1e-3)


@pytest.mark.parametrize("first, second", [("g90", "g270"), ("g270", "g90")])
def test_worst_margin_in_either_order(first, second):
    time = grid()
    data = columns(time, threshold={first: 0.80, second: 0.82})
    assert lostop.stopped(time, data)[1] == pytest.approx(0.80 - VB, abs=1e-3)


def test_dead_lo_fails():
    time = grid()
    data = columns(time)
    data["g90"] = np.full_like(time, VB)
    with pytest.raises(ValueError):
        lostop.stopped(time, data)


def test_short_record_fails():
    time = grid(end=STOP + 45e-9)
    with pytest.raises(ValueError):
        lostop.stopped(time, columns(time))


def test_varying_stop_time_fails():
    time = grid()
    data = columns(time)
    data["stop_time"][-1] += 1e-9
    with pytest.raises(ValueError):
        lostop.stopped(time, data)


def write(path, time, data):
    np.savetxt(path, np.column_stack([block for name in lostop.NAMES for block in (time, data[name])]))


def command(tmp_path, name):
    return subprocess.run([sys.executable, "-m", "snapbalun.lostop", name], cwd=tmp_path, capture_output=True,
                          text=True, env={"PYTHONPATH": str(lostop.__file__).rsplit("/snapbalun/", 1)[0],
                                          "SIGNOFF_DIR": str(tmp_path)})


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_command_prints_the_figures(tmp_path):
    time = grid()
    write(tmp_path / "lostop.dat", time, columns(time))
    result = command(tmp_path, "lostop.dat")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert set(figures) == {"lo_stopped", "stopped_margin_mv", "stopped_settle_ns"}
    assert int(figures["lo_stopped"]) == 1
    assert float(figures["stopped_margin_mv"]) == pytest.approx(1e3 * (THRESHOLD - VB), abs=1)


def test_command_leaves_out_a_settle_that_never_came(tmp_path):
    time = grid()
    write(tmp_path / "lostop.dat", time, columns(time, g0={"free_running": True}))
    result = command(tmp_path, "lostop.dat")
    assert result.returncode == 0, result.stderr
    assert printed(result)["lo_stopped"] == "0"


def test_missing_file_fails(tmp_path):
    assert command(tmp_path, "absent.dat").returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "lostop.dat").write_text("0 1 0 2\nnot numbers\n")
    assert command(tmp_path, "lostop.dat").returncode != 0


def test_one_column_short_fails(tmp_path):
    time = grid()
    data = columns(time)
    np.savetxt(tmp_path / "lostop.dat", np.column_stack([block for name in lostop.NAMES[:-1]
                                                          for block in (time, data[name])]))
    assert command(tmp_path, "lostop.dat").returncode != 0
    with pytest.raises(wrdata.ReadError):
        wrdata.read(tmp_path / "lostop.dat", lostop.NAMES, complex_values=False)
