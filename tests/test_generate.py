# ------------------------------------------------------------------ #
# test_generate.py  committed fixtures against their generator        #
# ------------------------------------------------------------------ #

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import generate  # noqa: E402


def test_committed_fixtures_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "generate.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_read_rows_timing():
    # row 0 is read in the cycle from 90 ns, row 15 in the one from 690 ns
    assert generate.rising_edge_ns(generate.read_cycle(0)) == 90.0
    assert generate.rising_edge_ns(generate.read_cycle(15)) == 690.0
    text = generate.read_rows()
    # ROW0 rises at the falling edge before its cycle and falls at the next
    row0 = text[text.index("irow0_s"):text.index("rrow0_s")]
    assert "80.30n 0 80.40n" in row0 and "100.30n {1.8/100} 100.40n 0" in row0
    power0 = text[text.index("irowpwr0_s"):text.index("rrowpwr0_s")]
    assert "90.30n 0 90.40n" in power0 and "110.30n {1.8/100} 110.40n 0" in power0


def test_every_array_node_held_once():
    text = generate.array_holds()
    for column in (0, 15):
        for row in (0, 15):
            node = f"xarr.xcol{column}.xcell{row}.x"
            assert text.count(f" {node} i =") == 2
    assert text.count("\nbh") == 256 and text.count("\nbs") == 256


def test_readout_deck_is_current():
    import make_readout
    assert (ROOT / "benches" / "readout.sp").read_text() == make_readout.deck()


def test_whole_circuit_fixture_is_current():
    import make_whole_circuit as whole
    lines = whole.header() + whole.supplies() + whole.stimulus() + whole.settle_clock()
    lines += whole.sequencer() + whole.reference() + whole.drivers() + whole.columns() + whole.fixtures()
    assert (ROOT / "benches" / "whole_circuit.spice").read_text() == "\n".join(lines) + "\n"
