import numpy as np
import pytest

from snapbalun import noise, wrdata

FOUR_K_T0_50 = 4 * noise.BOLTZMANN * 290.0 * 50.0


def write(path, frequency, values):
    np.savetxt(path, np.column_stack([frequency, values]))


def test_source_noise_equal_to_added_noise_reads_3_db():
    factor = noise.noise_factor([np.sqrt(FOUR_K_T0_50)], 50.0)
    assert factor[0] == pytest.approx(2.0, rel=1e-9)


def test_density_is_squared_and_resistance_divides():
    inoise = 2 * np.sqrt(FOUR_K_T0_50)
    assert noise.noise_factor([inoise], 50.0)[0] == pytest.approx(5.0, rel=1e-9)
    assert noise.noise_factor([inoise], 100.0)[0] == pytest.approx(3.0, rel=1e-9)


def test_pad_known_answer_at_105_c():
    factor = noise.pad_noise_factor(4.0, 378.15)
    assert noise.db(factor) == pytest.approx(10.055, abs=0.002)
    assert noise.db(noise.pad_noise_factor(1.0, 290.0)) == pytest.approx(3.0103, abs=1e-4)


def test_negative_density_fails():
    with pytest.raises(ValueError):
        noise.noise_factor([-1e-9], 50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_band_in_both_orders(tmp_path, monkeypatch, capsys, order):
    frequency = np.linspace(2.40e9, 2.4835e9, 5)
    inoise = np.sqrt(FOUR_K_T0_50) * np.array([1.0, 1.5, 2.0, 2.5, 3.0])[::order]
    write(tmp_path / "n.dat", frequency, inoise)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["n.dat"]) == 0
    assert capsys.readouterr().out.strip() == "nf_max_db = 10.0000"


def test_points_outside_band_are_ignored(tmp_path, monkeypatch, capsys):
    frequency = np.array([1e9, 2.40e9, 2.44e9, 2.4835e9, 4e9])
    inoise = np.sqrt(FOUR_K_T0_50) * np.array([9.0, 1.0, 1.0, 1.0, 9.0])
    write(tmp_path / "n.dat", frequency, inoise)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main(["n.dat"])
    assert capsys.readouterr().out.strip() == "nf_max_db = 3.0103"


def test_pad_figures_printed(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(2.40e9, 2.4835e9, 3)
    factor = noise.pad_noise_factor(4.0, 300.15)
    write(tmp_path / "n.dat", frequency, np.full(3, np.sqrt((factor - 1) * FOUR_K_T0_50)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise.main(["n.dat", "--pad-loss", "4"])
    lines = capsys.readouterr().out.split("\n")
    assert lines[2] == "nf_error_db = 0.0000"


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        noise.main(["absent.dat"])


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "n.dat").write_text("2.4e9 1e-9\n2.44e9 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        noise.main(["n.dat"])


def test_band_with_no_points_fails(tmp_path, monkeypatch):
    write(tmp_path / "n.dat", np.array([1e9, 2e9]), np.array([1e-9, 1e-9]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wrdata.ReadError):
        noise.main(["n.dat"])


@pytest.mark.parametrize("order", [1, -1])
def test_drop_against_reference_is_least_over_band(tmp_path, monkeypatch, capsys, order):
    frequency = np.linspace(2.40e9, 2.4835e9, 3)
    unit = np.sqrt(FOUR_K_T0_50)
    write(tmp_path / "hybrid.dat", frequency, unit * np.array([1.0, 1.0, 1.0]))
    write(tmp_path / "bare.dat", frequency, unit * np.sqrt(np.array([3.0, 1.5, 2.0])[::order]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main(["hybrid.dat", "--reference", "bare.dat"])
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[1] == "nf_reference_max_db = 6.0206"
    assert lines[2] == "nf_drop_min_db = 0.9691"


def test_reference_on_other_points_fails(tmp_path, monkeypatch):
    unit = np.sqrt(FOUR_K_T0_50)
    write(tmp_path / "hybrid.dat", np.linspace(2.40e9, 2.4835e9, 3), np.full(3, unit))
    write(tmp_path / "bare.dat", np.linspace(2.40e9, 2.4835e9, 4), np.full(4, unit))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        noise.main(["hybrid.dat", "--reference", "bare.dat"])


def test_script_exits_nonzero_on_missing_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        wrdata.exit_with(lambda: noise.main(["absent.dat"]), "noise")
    assert stop.value.code == 1
    assert capsys.readouterr().err.startswith("noise: ")
