# ------------------------------------------------------------------ #
# test_readpath.py  Known answers for the read path figures          #
# ------------------------------------------------------------------ #

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))

import measure
import readpath


# ------------------------------------------------------------------ #
# figures files                                                      #
# ------------------------------------------------------------------ #

def test_read_figures_known_answer():
    text = (CASES / "readpath_figures_read.txt").read_text()
    f = readpath.figures(text, ["diff1", "diff2", "kick_x_mv", "qout2"])
    assert f["diff1"] == pytest.approx(35.86)
    assert f["diff2"] == pytest.approx(-48.64)
    assert f["kick_x_mv"] == pytest.approx(52.54)
    assert f["qout2"] == pytest.approx(1.79999)


def test_failed_measure_fails():
    text = (CASES / "readpath_figures_failed.txt").read_text()
    assert readpath.figures(text, ["start_mv"])["start_mv"] == pytest.approx(3.668)
    with pytest.raises(measure.MeasureError, match="failed"):
        readpath.figures(text, ["start_mv", "c_x_ff"])


def test_garbled_line_fails():
    text = (CASES / "readpath_figures_garbled.txt").read_text()
    with pytest.raises(measure.MeasureError, match="line 2"):
        readpath.figures(text, ["start_mv"])


def test_missing_figure_fails():
    text = (CASES / "readpath_figures_read.txt").read_text()
    with pytest.raises(measure.MeasureError, match="missing"):
        readpath.figures(text, ["diff7"])


def test_repeated_figure_fails():
    with pytest.raises(measure.MeasureError, match="twice"):
        readpath.parse_figures("a = 1\na = 2\n")


# ------------------------------------------------------------------ #
# amplifier offset                                                   #
# ------------------------------------------------------------------ #

def test_staircase_runs_down_from_the_span():
    steps = readpath.offset_steps()
    assert steps[0] == pytest.approx(readpath.OFFSET_SPAN_MV)
    assert steps[-1] == pytest.approx(-readpath.OFFSET_SPAN_MV)
    assert steps[1] - steps[0] == pytest.approx(-readpath.OFFSET_STEP_MV)


def test_offset_from_flip_known_answer():
    # Decision 23 starts at 234 ns with INP - INN = 80 - 92 = -12 mV, and
    # decision 22 gave 0 at -8 mV: Q = 1 needs INP below INN by 10 mV, so the
    # offset is +10 mV with the sign of INP - INN at the switching point inverted.
    flip = (23 * readpath.DECISION_NS + 4.0 + 0.8) * 1e-9
    assert readpath.offset_from_flip(flip, 0.0, 1.8) == pytest.approx(10.0)


def test_offset_sign_follows_the_flip_time():
    early = (5 * readpath.DECISION_NS + 4.5) * 1e-9
    late = (35 * readpath.DECISION_NS + 4.5) * 1e-9
    assert readpath.offset_from_flip(early, 0.0, 1.8) == pytest.approx(-62.0)
    assert readpath.offset_from_flip(late, 0.0, 1.8) == pytest.approx(58.0)


def test_offset_outside_the_span_fails():
    with pytest.raises(measure.MeasureError, match="already 1"):
        readpath.offset_from_flip(1e-7, 1.8, 1.8)
    with pytest.raises(measure.MeasureError, match="never rose"):
        readpath.offset_from_flip(readpath.SENTINEL, 0.0, 1.8)


def test_offset_statistics_known_answer():
    values = [-3.0, -1.0, 1.0, 3.0, -3.0, -1.0, 1.0, 3.0]
    mean, sigma = readpath.offset_statistics(values)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(2.390, abs=1e-3)
    shifted = [value + 5 for value in reversed(values)]
    assert readpath.offset_statistics(shifted)[0] == pytest.approx(5.0)


def test_too_few_offsets_fail():
    with pytest.raises(measure.MeasureError):
        readpath.offset_statistics([1.0, 2.0])


# ------------------------------------------------------------------ #
# island card                                                        #
# ------------------------------------------------------------------ #

def test_island_card_known_answer():
    text = (CASES / "readpath_island_cell.txt").read_text()
    geometry, card = readpath.island_card(text)
    assert geometry == "area=2.8067 pj=6.96"
    assert len(card) == 3
    assert card[0].startswith(".model island_pw2dn")
    assert not any("is=1e-14" in line or "n=2" == line.strip("+ ") for line in card)


def test_island_card_missing_fails():
    text = (CASES / "readpath_island_cell.txt").read_text()
    without_diode = "\n".join(line for line in text.splitlines() if not line.startswith("disland"))
    with pytest.raises(measure.MeasureError, match="no island"):
        readpath.island_card(without_diode)
    without_card = text.replace("island_pw2dn d", "island_other d")
    with pytest.raises(measure.MeasureError, match="no island"):
        readpath.island_card(without_card)
    with pytest.raises(measure.MeasureError, match="one area"):
        readpath.island_card(text.replace(" pj=6.96", ""))
