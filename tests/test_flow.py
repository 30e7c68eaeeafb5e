import pytest

from bench import flow


@pytest.fixture
def reports(cases):
    return cases / "flow"


def test_setup_worse_than_hold(reports):
    found = flow.slacks(flow.read(reports / "timing_setup_negative.rpt"))
    assert found == {"max": -0.1234, "min": 0.5678}
    assert min(found.values()) == -0.1234


def test_hold_worse_than_setup(reports):
    found = flow.slacks(flow.read(reports / "timing_hold_negative.rpt"))
    assert found == {"max": 2.5, "min": -0.0321}
    assert min(found.values()) == -0.0321


def test_positive_slacks(reports):
    found = flow.slacks(flow.read(reports / "timing_positive.rpt"))
    assert min(found.values()) == 0.39


def test_worst_over_corners(reports):
    setup, hold, positive = (flow.read(reports / name) for name in
                             ("timing_setup_negative.rpt", "timing_hold_negative.rpt", "timing_positive.rpt"))
    assert flow.worst_slack([setup, hold]) == -0.1234
    assert flow.worst_slack([hold, setup]) == -0.1234
    assert flow.worst_slack([positive, hold]) == -0.0321
    assert flow.worst_slack([hold, positive]) == -0.0321


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.rpt", "could not convert"),
    ("timing_infinite.rpt", "no finite"),
    ("timing_no_hold.rpt", "no worst slack for min"),
])
def test_bad_timing_report(reports, name, message):
    with pytest.raises(ValueError, match=message):
        flow.slacks(flow.read(reports / name))


def test_missing_report(reports):
    with pytest.raises(FileNotFoundError, match="no report"):
        flow.read(reports / "timing_missing.rpt")


def test_drc_count(reports):
    assert flow.drc_violations(flow.read(reports / "drc_three.rpt")) == 3
    assert flow.drc_violations(flow.read(reports / "drc_empty.rpt")) == 0


def test_drc_garbled(reports):
    with pytest.raises(ValueError, match="no violation entries"):
        flow.drc_violations(flow.read(reports / "drc_garbled.rpt"))


def test_antenna_last_check(reports):
    assert flow.antenna_violations(flow.read(reports / "route_antenna.log")) == 2
    assert flow.antenna_violations(flow.read(reports / "route_antenna_clean.log")) == 0
    with pytest.raises(ValueError, match="no antenna check"):
        flow.antenna_violations(flow.read(reports / "route_no_antenna.log"))
