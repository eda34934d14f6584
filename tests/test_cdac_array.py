import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cdac_array  # noqa: E402

UNIT = 2.24


def test_committed_array_is_the_generator_output(tmp_path):
    written = tmp_path / "cdac_array.sp"
    subprocess.run([sys.executable, str(ROOT / "tools/cdac_array.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "cells/cdac_array.sp").read_text()


@pytest.mark.parametrize("units", [1, 2, 3, 64, 128])
def test_strip_has_the_area_and_perimeter_of_its_units(units):
    width, length = cdac_array.strip(units)
    assert width * length == pytest.approx(units * UNIT**2, rel=1e-9)
    assert 2 * (width + length) == pytest.approx(units * 4 * UNIT, rel=1e-9)
    assert width >= length > 0


def test_every_bit_has_its_binary_count_of_units():
    lines = (ROOT / "cells/cdac_array.sp").read_text().splitlines()
    instances = [line.split() for line in lines if line.startswith("XC")]
    assert len(instances) == 9
    for bit in range(8):
        (words,) = [words for words in instances if words[2] == f"bottom{bit}"]
        width = float(words[4].removeprefix("w=").removesuffix("u"))
        length = float(words[5].removeprefix("l=").removesuffix("u"))
        assert width * length == pytest.approx(2**bit * UNIT**2, rel=1e-5)
        assert width + length == pytest.approx(2**bit * 2 * UNIT, rel=1e-5)
