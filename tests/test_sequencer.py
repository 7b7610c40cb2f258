import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_sequencer_self_check(tmp_path):
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources += [str(ROOT / "tests/cases/ctrl_ring_stub.sv"), str(ROOT / "tests/cases/ctrl_sequencer_tb.sv")]
    binary = tmp_path / "sequencer_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "self-check failures: 0" in run.stdout, run.stdout
