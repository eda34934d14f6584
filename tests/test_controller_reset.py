import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]


def test_no_unknown_output_after_reset():
    result = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS controller reset test" in result.stdout
