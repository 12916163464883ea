import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "cases" / "known_answer_typo.patch"
SOURCES = ["model/snapbalun.sv", "model/tb_snapbalun.sv"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def build_icarus(tree):
    image = tree / "build" / "tb_snapbalun.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([tool("iverilog"), "-g2012", "-I", "model", "-s", "tb_snapbalun", "-o", str(image),
                    *SOURCES], cwd=tree, check=True)
    return [tool("vvp"), "-n", str(image)]


def build_verilator(tree):
    folder = tree / "build" / "verilator"
    folder.mkdir(parents=True)
    subprocess.run([tool("verilator"), "--binary", "-j", "2", "-Imodel", "--Mdir", str(folder),
                    "--top-module", "tb_snapbalun", *SOURCES],
                   cwd=tree, check=True, stdout=subprocess.DEVNULL)
    return [str(folder / "Vtb_snapbalun")]


BUILDERS = {"icarus": build_icarus, "verilator": build_verilator}


def run_testbench(tmp_path, simulator, patch=None):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "model", tree / "model")
    if patch is not None:
        subprocess.run([tool("patch"), "-p1", "-d", str(tree), "-i", str(patch)], check=True)
    command = BUILDERS[simulator](tree)
    run = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("simulator", sorted(BUILDERS))
def test_model_passes(tmp_path, simulator):
    status, log = run_testbench(tmp_path, simulator)
    lines = log.splitlines()
    assert status == 0, log
    assert not any(line.startswith("FAIL") for line in lines), log
    assert sum(line.startswith("PASS") for line in lines) == 8, log
    assert "tb_snapbalun: all 8 tests passed" in lines, log


@pytest.mark.parametrize("simulator", sorted(BUILDERS))
def test_planted_known_answer_fails(tmp_path, simulator):
    status, log = run_testbench(tmp_path, simulator, PLANTED)
    lines = log.splitlines()
    assert status != 0, log
    assert any(line.startswith("FAIL known answer") for line in lines), log
