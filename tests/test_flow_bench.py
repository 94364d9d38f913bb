import pytest

from pictil import flow_bench as fb

SLOW = """\
[INFO RCX-0443] 1499 nets finished
corner slow cells 1506
corner slow cell_area_um2 21174.0
corner slow setup_slack_ns 1.8737
corner slow hold_slack_ns -0.0450
corner fast setup_slack_ns 9.9999
"""


# CORNER FIGURES

def test_corner_figures_known():
    found = fb.corner_figures(SLOW, "slow", ("cells", "setup_slack_ns", "hold_slack_ns"))
    assert found["cells"] == 1506
    assert found["setup_slack_ns"] == pytest.approx(1.8737)
    assert found["hold_slack_ns"] == pytest.approx(-0.045)


def test_corner_figures_keep_corners_apart():
    assert fb.corner_figures(SLOW, "fast", ("setup_slack_ns",))["setup_slack_ns"] == pytest.approx(9.9999)
    with pytest.raises(fb.FlowError, match="hold_slack_ns"):
        fb.corner_figures(SLOW, "fast", ("setup_slack_ns", "hold_slack_ns"))


def test_corner_figures_missing():
    with pytest.raises(fb.FlowError, match="power_w"):
        fb.corner_figures(SLOW, "slow", ("setup_slack_ns", "power_w"))
    with pytest.raises(fb.FlowError):
        fb.corner_figures("", "slow", ("setup_slack_ns",))


@pytest.mark.parametrize("line", ["corner slow setup_slack_ns nan-ish",
                                  "corner slow setup_slack_ns nan",
                                  "corner slow setup_slack_ns inf",
                                  "corner slow setup_slack_ns",
                                  "corner slow setup_slack_ns 1.0 ns"])
def test_corner_figures_garbled(line):
    with pytest.raises(fb.FlowError, match="cannot read"):
        fb.corner_figures(line + "\n", "slow", ("setup_slack_ns",))


def test_corner_figures_nothing_timed():
    text = "corner slow setup_slack_ns 1000000000000000019884624838656.0000\n"
    with pytest.raises(fb.FlowError, match="no path"):
        fb.corner_figures(text, "slow", ("setup_slack_ns",))


def test_corner_figures_twice():
    text = "corner slow setup_slack_ns 1.0\ncorner slow setup_slack_ns 2.0\n"
    with pytest.raises(fb.FlowError, match="twice"):
        fb.corner_figures(text, "slow", ("setup_slack_ns",))


# ROUTE VIOLATIONS

def test_route_violations_sum():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__route__drc_errors__iter:0": 464}
    assert fb.route_violations(metrics) == 5
    metrics["detailedroute__route__drc_errors"] = 0
    metrics["detailedroute__antenna__violating__nets"] = 0
    assert fb.route_violations(metrics) == 0


def test_route_violations_missing_or_garbled():
    with pytest.raises(fb.FlowError, match="antenna"):
        fb.route_violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(fb.FlowError):
        fb.route_violations({"detailedroute__route__drc_errors": "0",
                             "detailedroute__antenna__violating__nets": 0})
    with pytest.raises(fb.FlowError):
        fb.route_violations({"detailedroute__route__drc_errors": -1,
                             "detailedroute__antenna__violating__nets": 0})


# ACTIVITY RUN

def test_simulation_lock():
    text = "VCD info: dumpfile activity.vcd opened for output.\nlock_us = 36.583\nwindow_us = 46.583\n"
    assert fb.simulation_lock(text) == pytest.approx(36.583)


@pytest.mark.parametrize("text", [
    "error: no lock within 60 us of reset\n",
    "lock_us = 36.583\nerror: lock lost in the recorded window\n",
    "lock_us = 36.583\n",
    "window_us = 46.583\n",
    "",
])
def test_simulation_lock_fails(text):
    with pytest.raises(fb.FlowError):
        fb.simulation_lock(text)
