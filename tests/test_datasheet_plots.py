# ------------------------------------------------------------------ #
# test_datasheet_plots.py  curves of the datasheet plots              #
# ------------------------------------------------------------------ #

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_plots as plots  # noqa: E402
import phekey_post  # noqa: E402
import sample_read_post  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- readout

def test_read_points_known_answer():
    points = plots.read_points(case("plots_readout_fs.txt"))
    assert len(points) == 20
    # read 2: row 1, X = VREF - 100 mV, BL 0.825925 V against BLR 0.790562 V
    assert any(offset == pytest.approx(-100.0) and gap == pytest.approx(35.363, abs=1e-3)
               for offset, gap in points)
    lows = [gap for offset, gap in points if offset == pytest.approx(-100.0)]
    assert len(lows) == 8
    assert min(lows) > 0 and max(gap for offset, gap in points if offset > 50) < 0


def test_read_points_complement_flips_the_offset():
    text = case("plots_readout_fs.txt")
    first = [line for line in text.splitlines() if line.startswith("read 2 ")][0]
    second = [line for line in text.splitlines() if line.startswith("read 3 ")][0]
    points = plots.read_points(text)
    gap_first = (float(first.split()[11]) - float(first.split()[13])) * 1e3
    gap_second = (float(second.split()[11]) - float(second.split()[13])) * 1e3
    assert any(offset == pytest.approx(-100.0) and gap == pytest.approx(gap_first) for offset, gap in points)
    assert any(offset == pytest.approx(100.0) and gap == pytest.approx(gap_second) for offset, gap in points)


def test_read_points_missing_read_fails():
    text = "\n".join(line for line in case("plots_readout_fs.txt").splitlines()
                     if not line.startswith("read 4 "))
    with pytest.raises(phekey_post.RecordError):
        plots.read_points(text)


# ---------------------------------------------------------------- settle

def test_settle_curve_rejects_garbled_records():
    with pytest.raises(phekey_post.RecordError):
        plots.settle_curve(case("post_settle_garbled.txt"))


def test_settle_curve_is_sorted_and_complete():
    times = plots.settle_curve(case("post_settle_four.txt"), size=4)
    assert len(times) == 4
    assert times == sorted(times)


# ---------------------------------------------------------------- stability

def test_stability_table_known_answer():
    rows = plots.stability_table(case("sample_read_four.txt"), size=4, rows=2)
    figures, _ = sample_read_post.read_figures(case("sample_read_four.txt"), size=4, rows=2)
    assert rows, "no points after the reference"
    for temp, vdd, settled, delivered in rows:
        assert 0.0 <= settled <= 100.0 and 0.0 <= delivered <= 100.0
    total = sum(figures[f"delivered_flips_p{index}"] for index in range(1, len(rows) + 1))
    assert sum(row[3] for row in rows) == pytest.approx(100.0 * total / 4)


def test_stability_table_garbled_fails():
    text = case("sample_read_four.txt").replace("read_done", "read_dne", 1)
    with pytest.raises(sample_read_post.RecordError):
        plots.stability_table(text, size=4, rows=2)
