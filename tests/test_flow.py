# flow.py report parsing tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    """A case report without its leading comment line."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    assert lines[0].startswith("# ")
    return "".join(lines[1:])


def test_router_last_count():
    # The router's log counts 11 violations in an early iteration and 0 at the end
    print("reading the detailed router's log")
    text = case("router.log")
    assert "Number of violations = 11." in text
    assert flow.router_violations(text) == 0


def test_router_last_count_other_order():
    text = case("router.log")
    swapped = text.replace("Number of violations = 11.", "Number of violations = @.")
    swapped = swapped.replace("Number of violations = 0.", "Number of violations = 11.").replace("@", "0")
    print("reading the router's log with the counts swapped")
    assert flow.router_violations(swapped) == 11


def test_router_log_without_count():
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.router_violations(case("router.log").replace("DRT-0199", "DRT-0000"))


def test_route_clean():
    print("reading the route check of the routed design")
    assert flow.route_check(case("route_clean.log"), case("drc_clean.rpt")) == (0, 0)


def test_route_moved_cell():
    print("reading the route check with a cell moved over its wires")
    assert flow.route_check(case("route_moved_cell.log"), case("drc_moved_cell.rpt")) == (7, 0)
    assert flow.drc_report_count(case("drc_moved_cell.rpt")) == 7


def test_route_antenna_nets():
    log = case("route_clean.log").replace("Found 0 net violations", "Found 2 net violations")
    log = log.replace("antenna nets 0", "antenna nets 2")
    print("reading a route check with two antenna nets")
    assert flow.route_check(log, case("drc_clean.rpt")) == (0, 2)


@pytest.mark.parametrize("name, log, report", [
    ("report against markers", case("route_clean.log"), case("drc_moved_cell.rpt")),
    ("markers against report", case("route_moved_cell.log"), case("drc_clean.rpt")),
    ("unfinished", case("route_clean.log").replace("final_check: done", ""), case("drc_clean.rpt")),
    ("no antenna count", case("route_clean.log").replace("final_check: antenna nets 0", ""), case("drc_clean.rpt")),
    ("antenna counts apart", case("route_clean.log").replace("antenna nets 0", "antenna nets 1"), case("drc_clean.rpt")),
    ("garbled count", case("route_clean.log").replace("drc markers 0", "drc markers none"), case("drc_clean.rpt")),
    ("error", case("route_clean.log") + "[ERROR DRT-0001] something\n", case("drc_clean.rpt")),
    ("cut report", case("route_moved_cell.log"), "\n".join(case("drc_moved_cell.rpt").splitlines()[:-1])),
    ("garbled report", case("route_moved_cell.log"), case("drc_moved_cell.rpt").replace("bbox = ", "box: ", 1)),
])
def test_route_broken(name, log, report):
    print(f"reading a route check that is {name}")
    with pytest.raises(flow.FlowError):
        flow.route_check(log, report)


def test_corner_slack_known():
    print("reading the slow and fast timing logs")
    assert flow.corner_slack(case("slow.log"), "slow") == (5.1291, 0.595)
    assert flow.corner_slack(case("fast.log"), "fast") == (5.6418, 0.3632)


def test_corner_slack_negative():
    print("reading a slow timing log with setup and hold violated")
    assert flow.corner_slack(case("slow_tight.log"), "slow") == (-0.3709, -0.405)


@pytest.mark.parametrize("name, change", [
    ("of the other corner", lambda text: text.replace("corner slow", "corner fast")),
    ("unfinished", lambda text: text.replace("final_check: done", "")),
    ("unconstrained", lambda text: text.replace("worst slack max 5.1291", "worst slack max INF")),
    ("without setup slack", lambda text: text.replace("worst slack max 5.1291", "")),
    ("without parasitics", lambda text: text.replace("Found 0 unannotated drivers.", "Found 29 unannotated drivers.")),
    ("without annotation report", lambda text: text.replace("Found 0 partially unannotated drivers.", "")),
    ("with a warning", lambda text: text.replace("worst slack min", "[WARNING STA-1234] net not found\nworst slack min")),
    ("garbled slack", lambda text: text.replace("worst slack min 0.5950", "worst slack min 0.59S0")),
    ("empty", lambda text: ""),
])
def test_corner_broken(name, change):
    print(f"reading a slow timing log that is {name}")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(change(case("slow.log")), "slow")


def test_route_figure_takes_larger_count():
    print("combining router and final drc counts in both orders")
    assert flow.route_figure(3, 1, 2) == 5
    assert flow.route_figure(1, 3, 2) == 5
    assert flow.route_figure(0, 0, 0) == 0
