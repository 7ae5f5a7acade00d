# ------------------------------------------------------------------ #
# test_flow.py  Report parsers of the sequencer's flow                #
# ------------------------------------------------------------------ #

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CORNERS = ["slow", "fast"]


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- timing

def test_timing_known_slow_setup_fast_hold():
    setup, hold = flow.parse_timing(case("flow_timing_slow_setup.txt"), CORNERS)
    assert setup == {"slow": 3.512, "fast": 9.876}
    assert hold == {"slow": 0.315, "fast": 0.142}
    assert min(setup.values()) == 3.512
    assert min(hold.values()) == 0.142


def test_timing_other_order_and_negative_slack():
    setup, hold = flow.parse_timing(case("flow_timing_fast_setup.txt"), CORNERS)
    assert setup == {"slow": 1.25, "fast": -0.083}
    assert hold == {"slow": 0.061, "fast": 0.44}
    assert min(setup.values()) == -0.083
    assert min(hold.values()) == 0.061


def test_timing_garbled_path_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_timing(case("flow_timing_garbled.txt"), CORNERS)


def test_timing_missing_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_timing(case("flow_timing_one_corner.txt"), CORNERS)


def test_timing_empty_report_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_timing("", CORNERS)


def test_timing_sign_against_verdict_fails():
    text = case("flow_timing_slow_setup.txt").replace("3.5120   slack (MET)", "3.5120   slack (VIOLATED)")
    with pytest.raises(flow.ReportError):
        flow.parse_timing(text, CORNERS)


# ---------------------------------------------------------------- route

def test_antennas_known():
    assert flow.parse_antennas(case("flow_timing_slow_setup.txt")) == 0
    assert flow.parse_antennas(case("flow_timing_fast_setup.txt")) == 3


def test_antennas_missing_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_antennas(case("flow_timing_garbled.txt").replace("Found 0 net violations.", ""))


def test_route_drc_known_and_missing():
    assert flow.parse_route_drc({"detailedroute__route__drc_errors": 5,
                                 "detailedroute__route__drc_errors__iter:0": 194}) == 5
    with pytest.raises(flow.ReportError):
        flow.parse_route_drc({"detailedroute__route__drc_errors__iter:0": 194})
    with pytest.raises(flow.ReportError):
        flow.parse_route_drc({"detailedroute__route__drc_errors": "ERR"})


# ---------------------------------------------------------------- power

def test_power_known():
    total, leakage = flow.parse_power(case("flow_power_known.txt"))
    assert total == pytest.approx(4.0e-7)
    assert leakage == pytest.approx(4.0e-9)


def test_power_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_power(case("flow_power_garbled.txt"))


def test_power_unannotated_pins_fail():
    with pytest.raises(flow.ReportError):
        flow.parse_power(case("flow_power_unannotated.txt"))


def test_run_known_and_missing():
    span, edges = flow.parse_run(case("flow_power_run.txt"))
    assert span == pytest.approx(3234313.0)
    assert edges == 265
    with pytest.raises(flow.ReportError):
        flow.parse_run(case("flow_power_run.txt").replace("read_edges = 265\n", ""))


def test_energy_known():
    # 1 uW over 1 ms is 1 nJ
    assert flow.energy_pj(1e-6, 1e6) == pytest.approx(1000.0)
    assert flow.energy_pj(4.0e-7, 3234313.0) == pytest.approx(1293.7252)
