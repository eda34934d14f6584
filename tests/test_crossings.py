import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

DECK = """* run at ss_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
"""


def test_passives_swapped_and_transistors_kept(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    crossings.swap_passives(deck, "wcs", "bcs")
    text = deck.read_text()
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert "mos_ss" in text and "hbt_wcs" in text


def test_swap_fails_where_the_corner_is_not_there(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    with pytest.raises(crossings.CrossingError):
        crossings.swap_passives(deck, "bcs", "wcs")


def test_swap_fails_on_a_deck_without_passive_libraries(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* no libraries\n.end\n")
    with pytest.raises(crossings.CrossingError):
        crossings.swap_passives(deck, "wcs", "bcs")


def test_figures_keep_every_value_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("startup_ns = 150\nnoise line\nphase_margin_deg = 61.5\nphase_margin_deg = 48.25\n")
    found = crossings.figures_of(log)
    assert found == {"startup_ns": ["150"], "phase_margin_deg": ["61.5", "48.25"]}


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.figures_of(tmp_path / "run.log")
