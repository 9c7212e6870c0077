"""RTL checks: Icarus testbench, latch-free synthesis and the d_cosim smoke deck."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "rtl"
COSIM_SOURCES = [RTL / "bank_cosim.sv", RTL / "bench_program.sv", RTL / "ctrl_phase.sv"]


def run(command, cwd=None, timeout=600):
    # Yosys's abc can hang when TMPDIR is long, so it gets a short one
    env = dict(os.environ, TMPDIR="/tmp")
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)


def test_ctrl_phase_testbench(tmp_path):
    binary = tmp_path / "tb_ctrl_phase.vvp"
    build = run(["iverilog", "-g2012", "-o", str(binary),
                 str(REPO / "tests" / "rtl" / "tb_ctrl_phase.sv"),
                 str(RTL / "bench_program.sv"), str(RTL / "ctrl_phase.sv")])
    assert build.returncode == 0, build.stderr

    result = run(["vvp", "-n", str(binary)])
    output = result.stdout + result.stderr
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert summary, output
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, output
    assert passed > 0, output
    assert result.returncode == 0, output


@pytest.mark.parametrize("top", ["ctrl_phase", "bench_program"])
def test_synthesis_has_no_latches(top):
    script = (f"read_slang {RTL / (top + '.sv')}; synth -top {top}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR_*; stat")
    result = run(["yosys", "-q", "-p", script])
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Latch inferred" not in log


def test_cosim_model_builds(tmp_path):
    binary = tmp_path / "bank_cosim.vvp"
    build = run(["iverilog", "-g2012", "-o", str(binary), *map(str, COSIM_SOURCES)])
    assert build.returncode == 0, build.stderr
    assert not build.stderr.strip(), build.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_cosim_smoke_deck(tmp_path):
    # The deck names the model relative to the working directory, so we run it in a
    # scratch folder that holds its own build/cosim/bank_cosim.vvp.
    binary = tmp_path / "build" / "cosim" / "bank_cosim.vvp"
    binary.parent.mkdir(parents=True)
    build = run(["iverilog", "-g2012", "-o", str(binary), *map(str, COSIM_SOURCES)])
    assert build.returncode == 0, build.stderr

    result = run(["ngspice", "-b", str(REPO / "tests" / "cases" / "cosim_smoke.sp")], cwd=tmp_path,
                 timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "mismatched XSPICE/co-simulator" not in output, output

    values = {name: float(value) for name, value in
              re.findall(r"^(t_rd|t_en0|t_sc0|t_frame|t0) = (\S+)$", output, re.MULTILINE)}
    assert set(values) == {"t_rd", "t_en0", "t_sc0", "t_frame", "t0"}, output

    # rst_n is seen at the 1025 ns clock edge, so slot 0 starts at 1475 ns. The bridges
    # and the clock ramp add 0.3 ns, and the adc_bridge resolves to the 20 ps step.
    assert values["t0"] == pytest.approx(1475.3e-9, abs=0.05e-9)
    # en rises in the last half period before its transfer, sc one half period into it
    assert values["t_sc0"] - values["t_en0"] == pytest.approx(25e-9, abs=0.05e-9)
    assert values["t_en0"] - values["t_rd"] == pytest.approx(787.5e-9, abs=0.05e-9)
    assert values["t_frame"] - values["t_rd"] == pytest.approx(300e-9, abs=0.05e-9)
