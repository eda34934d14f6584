import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_array_is_the_generator_output(tmp_path):
    written = tmp_path / "cdac_array.sp"
    subprocess.run([sys.executable, str(ROOT / "tools/cdac_array.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "cells/cdac_array.sp").read_text()


def test_every_bit_has_its_binary_count_of_units():
    lines = (ROOT / "cells/cdac_array.sp").read_text().splitlines()
    for bit in range(8):
        units = [line for line in lines if line.startswith(f"XC{bit}_") and " bottom{bit} ".format(bit=bit) in line]
        assert len(units) == 2**bit
    assert sum(line.startswith("XC") for line in lines) == 256
