import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]


def test_no_unknown_output_after_reset():
    result = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS controller reset test" in result.stdout


def test_sampling_window_counts_known_answer():
    """The bench counts ready for exactly the 2500-clock window and no code after it."""
    result = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "ready_window_clocks = 2500" in lines
    assert "codes_after_window = 0" in lines
