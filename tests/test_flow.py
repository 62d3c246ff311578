import json
import subprocess

import pytest

from dilinkscan import flow

CORNERS = """slack slow setup 12.50 ps
slack slow hold 40.00 ps
slack fast setup 250.00 ps
slack fast hold -3.25 ps
unconstrained endpoints 2
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_corners_known_answer(tmp_path):
    slack, unconstrained = flow.read_corners(write(tmp_path, "c.rpt", CORNERS))
    assert slack["slow", "setup"] == 12.5 and slack["fast", "hold"] == -3.25
    assert unconstrained == 2
    assert flow.worst_slack(slack, "slow") == 12.5
    assert flow.worst_slack(slack, "fast") == -3.25


def test_worst_slack_either_order():
    assert flow.worst_slack({("slow", "setup"): -5.0, ("slow", "hold"): 7.0}, "slow") == -5.0
    assert flow.worst_slack({("slow", "setup"): 7.0, ("slow", "hold"): -5.0}, "slow") == -5.0


def test_corners_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.read_corners(tmp_path / "none.rpt")
    with pytest.raises(ValueError, match="hold slack at the fast"):
        flow.read_corners(write(tmp_path, "a.rpt", CORNERS.replace("slack fast hold -3.25 ps\n", "")))
    with pytest.raises(ValueError, match="unreadable"):
        flow.read_corners(write(tmp_path, "b.rpt", CORNERS.replace("-3.25 ps", "nan ps")))
    with pytest.raises(ValueError, match="unconstrained"):
        flow.read_corners(write(tmp_path, "d.rpt", CORNERS.replace("unconstrained endpoints 2\n", "")))


def test_route_violations_last_iteration(tmp_path):
    log = "[INFO DRT-0199]   Number of violations = 3542.\n[INFO DRT-0199]   Number of violations = 7.\n"
    assert flow.read_route_violations(write(tmp_path, "r.log", log)) == 7
    with pytest.raises(ValueError):
        flow.read_route_violations(write(tmp_path, "e.log", "routing ended\n"))
    with pytest.raises(FileNotFoundError):
        flow.read_route_violations(tmp_path / "none.log")


ROUTE = """[INFO DRT-0267] cpu time = 00:00:16, elapsed time = 00:00:07, memory = 574.93 (MB), peak = 603.42 (MB)
[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 3407 violations.
    elapsed time = 00:08:17, memory = 6826.70 (MB).
[INFO DRT-0199]   Number of violations = 4278.
Viol/Layer          M1     M2
eolKeepOut           0   2112
[INFO DRT-0267] cpu time = 00:16:11, elapsed time = 00:08:18, memory = 6451.08 (MB), peak = 7310.39 (MB)
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 506.
[INFO DRT-0267] cpu time = 00:17:43, elapsed time = 00:06:20, memory = 7085.40 (MB), peak = 7865.39 (MB)
[INFO DRT-0195] Start 2nd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0267] cpu time = 01:00:02, elapsed time = 00:00:09, memory = 7085.40 (MB), peak = 7865.39 (MB)
[INFO DRT-0198] Complete detail routing.
"""


def test_route_passes_known_answer(tmp_path):
    passes = flow.read_route_passes(write(tmp_path, "r.log", ROUTE))
    assert passes == [(0, 4278, 971, 498), (1, 506, 1063, 380), (2, 0, 3602, 9)]


def test_route_passes_unfinished_or_missing(tmp_path):
    cut = ROUTE.split("[INFO DRT-0199]   Number of violations = 0.")[0]
    with pytest.raises(ValueError, match="pass 2"):
        flow.read_route_passes(write(tmp_path, "a.log", cut))
    untimed = ROUTE.replace("[INFO DRT-0267] cpu time = 00:17:43", "[INFO DRT-0267] cpu time = 17:43")
    with pytest.raises(ValueError, match="pass 1"):
        flow.read_route_passes(write(tmp_path, "b.log", untimed))
    with pytest.raises(ValueError, match="no pass"):
        flow.read_route_passes(write(tmp_path, "c.log", ROUTE.split("[INFO DRT-0195]")[0]))
    with pytest.raises(ValueError, match="order"):
        flow.read_route_passes(write(tmp_path, "d.log", ROUTE.replace("Start 1st", "Start 3rd")))
    with pytest.raises(FileNotFoundError):
        flow.read_route_passes(tmp_path / "none.log")


POWER = """==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Total                  3.75e-03   1.83e-03   2.45e-05   5.60e-03 100.0%
Corner: fast
Total                  6.00e-03   3.00e-03   6.10e-05   9.06e-03 100.0%
"""


def test_power_each_corner(tmp_path):
    power = flow.read_power(write(tmp_path, "p.rpt", POWER))
    assert power == {"slow": 5.60e-03, "fast": 9.06e-03}
    with pytest.raises(ValueError, match="fast"):
        flow.read_power(write(tmp_path, "q.rpt", POWER.split("Corner: fast")[0]))
    with pytest.raises(ValueError, match="unreadable"):
        flow.read_power(write(tmp_path, "s.rpt", POWER.replace("5.60e-03 100.0%", "")))


def test_metrics(tmp_path):
    path = write(tmp_path, "m.json", json.dumps({"finish__design__instance__count__stdcell": 15713,
                                                  "finish__design__instance__area__stdcell": 2047.2,
                                                  "finish__design__core__area": 4530.8}))
    assert flow.read_metrics(path) == (15713, 2047.2, 4530.8)
    with pytest.raises(ValueError):
        flow.read_metrics(write(tmp_path, "n.json", "{}"))


def test_unconstrained_known_answer(tmp_path):
    assert flow.read_unconstrained(write(tmp_path, "u.rpt", "unconstrained endpoints 36\n")) == 36
    assert flow.read_unconstrained(write(tmp_path, "z.rpt", "unconstrained endpoints 0\n")) == 0


def test_unconstrained_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.read_unconstrained(tmp_path / "none.rpt")
    with pytest.raises(ValueError, match="0 counts"):
        flow.read_unconstrained(write(tmp_path, "e.rpt", ""))
    with pytest.raises(ValueError, match="unreadable"):
        flow.read_unconstrained(write(tmp_path, "g.rpt", "unconstrained endpoints -3\n"))
    with pytest.raises(ValueError, match="2 counts"):
        flow.read_unconstrained(write(tmp_path, "t.rpt", "unconstrained endpoints 0\nunconstrained endpoints 4\n"))


# check_setup stands in for OpenSTA's, writing a canned report where the flow redirects it
COUNT_SCRIPT = """
proc check_setup { args } {
  set handle [open [lindex $args end] w]
  puts -nonewline $handle $::canned
  close $handle
}
source {%s}
set ::canned [read [open {%s}]]
puts [count_unconstrained {%s}]
"""


def count_unconstrained(tmp_path, text):
    canned = write(tmp_path, "canned.txt", text)
    script = write(tmp_path, "count.tcl", COUNT_SCRIPT % (flow.ROOT / "flow" / "unconstrained.tcl", canned,
                                                          tmp_path / "checks.rpt"))
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    return done.returncode, done.stdout.strip()


def test_count_unconstrained_script(tmp_path):
    assert count_unconstrained(tmp_path, "") == (0, "0")
    assert count_unconstrained(tmp_path, "Warning: There are 36 unconstrained endpoints.\n  rx_fifo/slot_0/D\n") \
        == (0, "36")
    assert count_unconstrained(tmp_path, "Warning: There is 1 unconstrained endpoint.\n") == (0, "1")
    status, _ = count_unconstrained(tmp_path, "Warning: unconstrained endpoints found\n")
    assert status != 0
