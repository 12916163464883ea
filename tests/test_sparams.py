import numpy as np
import pytest

from snapbalun import sparams, wrdata


def balun(points, through, reflection=0.0, input_reflection=0.0):
    """Ideal balun: rfin to outp at +through, to outn at -through, reciprocal."""
    s = np.zeros((points, 3, 3), dtype=complex)
    s[:, 0, 0] = input_reflection
    s[:, 1, 0] = s[:, 0, 1] = through
    s[:, 2, 0] = s[:, 0, 2] = -np.asarray(through)
    s[:, 1, 1] = s[:, 2, 2] = reflection
    return s


def test_ideal_balun_known_answer():
    frequency = np.array([1e9, 2e9])
    s2 = sparams.mixed_mode(frequency, balun(2, 0.5))
    assert abs(s2[0, 1, 0]) == pytest.approx(np.sqrt(2) * 0.5, rel=1e-9)
    k, delta = sparams.rollett(s2)
    assert k[0] == pytest.approx(1.25, rel=1e-9)
    assert delta[0] == pytest.approx(0.5, rel=1e-9)


def test_in_phase_outputs_carry_no_differential_signal():
    frequency = np.array([1e9, 2e9])
    s = balun(2, 0.5)
    s[:, 2, 0] = s[:, 0, 2] = 0.5
    s2 = sparams.mixed_mode(frequency, s)
    assert abs(s2[0, 1, 0]) < 1e-12


def test_output_reflection_becomes_differential_reflection():
    frequency = np.array([1e9, 2e9])
    s2 = sparams.mixed_mode(frequency, balun(2, 0.1, reflection=0.4, input_reflection=0.2))
    assert s2[0, 1, 1] == pytest.approx(0.4, rel=1e-9)
    assert s2[0, 0, 0] == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figures_in_both_orders(order):
    frequency = np.array([0.1e9, 1e9, 2.40e9, 2.44e9, 2.4835e9, 10e9])
    through = np.array([0.5, 0.4, 0.3, 0.2, 0.1, 0.6])
    reflection = np.array([0.0, 0.0, 0.1, 0.2, 0.4, 0.9])
    index = slice(None, None, order)
    s = balun(6, through[index], input_reflection=reflection[index])
    figures = sparams.figures(frequency, s)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.4 if order == 1 else 0.2), abs=1e-6)
    k_each, delta_each = sparams.rollett(sparams.mixed_mode(frequency, s))
    assert figures["k_min"] == pytest.approx(np.min(k_each), rel=1e-12)
    assert figures["delta_max"] == pytest.approx(np.max(delta_each), rel=1e-12)


def test_span_excludes_points_outside():
    frequency = np.array([0.05e9, 0.1e9, 2.40e9, 2.4835e9, 10e9, 20e9])
    through = np.array([5.0, 0.3, 0.3, 0.3, 0.3, 5.0])
    figures = sparams.figures(frequency, balun(6, through))
    assert figures["k_min"] == pytest.approx((1 + 4 * 0.3 ** 4) / (4 * 0.3 ** 2), rel=1e-9)


def write(path, frequency, s):
    columns = []
    for row in range(3):
        for col in range(3):
            columns += [frequency, s[:, row, col].real, s[:, row, col].imag]
    np.savetxt(path, np.column_stack(columns))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    frequency = np.array([0.1e9, 2.40e9, 2.44e9, 2.4835e9, 10e9])
    write(tmp_path / "s.dat", frequency, balun(5, 0.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sparams.main(["s.dat"]) == 0
    out = capsys.readouterr().out
    assert "k_min = 1.25\n" in out
    assert "delta_max = 0.5\n" in out


def test_short_file_fails(tmp_path, monkeypatch):
    np.savetxt(tmp_path / "s.dat", np.ones((4, 6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        sparams.main(["s.dat"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        sparams.main(["absent.dat"])
