from pathlib import Path

import pytest

from bpsdm.flow import antenna_violations, cell_count, drc_violations, worst_slack
from bpsdm.records import RecordError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_drc_counts_the_final_report():
    # the router stopped after its 1st iteration: 45 spacing and 13 short entries
    assert drc_violations(read("drc_iter1.rpt"), read("route_iter1.log")) == 58


def test_drc_clean_route():
    # a clean route leaves an empty report; the log's last iteration says 0
    assert drc_violations(read("drc_clean.rpt"), read("route_clean.log")) == 0


def test_drc_report_and_log_must_agree():
    with pytest.raises(RecordError, match="lists 58 violations"):
        drc_violations(read("drc_iter1.rpt"), read("route_clean.log"))


def test_drc_without_router_count_fails():
    # an empty report alone can't tell a clean route from a router that never ran
    with pytest.raises(RecordError, match="Number of violations"):
        drc_violations(read("drc_clean.rpt"), "")


def test_sta_figures():
    log = read("sta_slow.log")
    assert antenna_violations(log) == (0, 0)
    assert cell_count(log) == 457
    assert worst_slack(log, "setup") == pytest.approx(17.0053)
    assert worst_slack(log, "hold") == pytest.approx(0.3410)


@pytest.mark.parametrize("name", ["antennas", "cells", "setup", "hold"])
def test_missing_section_fails(name):
    log = read("sta_slow.log").replace(f"=== end {name}\n", "")
    reader = {
        "antennas": antenna_violations,
        "cells": cell_count,
        "setup": lambda text: worst_slack(text, "setup"),
        "hold": lambda text: worst_slack(text, "hold"),
    }[name]
    with pytest.raises(RecordError, match=f"no section '{name}'"):
        reader(log)


def test_unconstrained_slack_fails():
    # OpenSTA's slack with no path at all is 1e+30
    log = read("sta_slow.log").replace("worst slack min 0.3410", "worst slack min 1e+30")
    with pytest.raises(RecordError, match="no constrained path"):
        worst_slack(log, "hold")


def test_antenna_section_without_counts_fails():
    log = read("sta_slow.log").replace("[INFO ANT-0001] Found 0 pin violations.\n", "")
    with pytest.raises(RecordError, match="no net or pin count"):
        antenna_violations(log)
