import shutil
from pathlib import Path

import pytest

from hubrotor import flow_report
from hubrotor.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"
SESSION_FILES = tuple(f"timing_{corner}_{duty}.{kind}" for corner in ("slow", "fast") for duty in (40, 60)
                      for kind in ("rpt", "time"))
RUN_FILES = {
    **{name: name for name in SESSION_FILES},
    flow_report.LOGS / "5_2_route.log": "5_2_route.log",
    flow_report.LOGS / "6_report.log": "6_report.log",
    flow_report.REPORTS / "6_finish.rpt": "6_finish.rpt",
    "flow.time": "flow.time",
}
SESSION_CPU_S = 18.2 + 1.2 + 17.9 + 1.1 + 0.9 + 1.1 + 16.5 + 1.0
SESSION_WALL_S = 24.0 + 23.5 + 22.1 + 21.8


def case(name):
    return (CASES / name).read_text()


def make_run(folder, **texts):
    """A run folder from the cases, with some files replaced by texts (None leaves a file out)."""
    for target, source in RUN_FILES.items():
        path = folder / target
        text = texts.get(source.replace(".", "_"), case(source))
        if text is None:
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


# KNOWN ANSWER
def test_known_run(tmp_path):
    figures = flow_report.read_run(make_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.08365, abs=1e-6)
    assert figures["setup_session"] == ("slow", 40)
    assert figures["hold_slack_ns"] == pytest.approx(0.00735, abs=1e-6)
    assert figures["hold_session"] == ("fast", 60)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 0
    assert figures["cells"] == 11873
    assert figures["area_um2"] == pytest.approx(1330.6)
    assert figures["utilisation_pct"] == pytest.approx(51.0)
    assert figures["power_corner"] == "fast"
    assert figures["power_mw"] == pytest.approx(2.21, abs=1e-6)
    assert figures["cpu_s"] == pytest.approx(1201.5 + 20.1 + SESSION_CPU_S)
    assert figures["wall_s"] == pytest.approx(1250.3 + SESSION_WALL_S)


def test_known_duties_and_corners(tmp_path):
    figures = flow_report.read_run(make_run(tmp_path))
    duties, corners = figures["duties"], figures["corners"]
    assert duties[40]["setup_slack_ns"] == pytest.approx(0.08365, abs=1e-6)
    assert duties[40]["hold_slack_ns"] == pytest.approx(0.00927, abs=1e-6)
    assert duties[60]["setup_slack_ns"] == pytest.approx(0.14210, abs=1e-6)
    assert duties[60]["setup_path"]["start"] == "pi_filter.integ[1]$_DFF_NN0_"
    assert duties[60]["hold_slack_ns"] == pytest.approx(0.00735, abs=1e-6)
    assert corners["slow"]["setup_slack_ns"] == pytest.approx(0.08365, abs=1e-6)
    assert corners["slow"]["hold_slack_ns"] == pytest.approx(0.02510, abs=1e-6)
    assert corners["fast"]["setup_slack_ns"] == pytest.approx(1.19055, abs=1e-6)
    assert corners["fast"]["hold_slack_ns"] == pytest.approx(0.00735, abs=1e-6)


def test_session_paths():
    slow = flow_report.session_timing(case("timing_slow_40.rpt"))
    assert slow["duty_pct"] == pytest.approx(40.0)
    assert slow["setup"]["start"] == "early"
    assert slow["setup"]["end"] == "pi_filter.fine[0]$_DFF_PN0_"
    assert slow["hold"]["slack_ns"] == pytest.approx(0.0251, abs=1e-6)
    assert flow_report.session_timing(case("timing_fast_60.rpt"))["duty_pct"] == pytest.approx(60.0)


# WORST OF THE SESSIONS
def sessions():
    return {(corner, duty): flow_report.session_timing(case(f"timing_{corner}_{duty}.rpt"))
            for corner, duty in flow_report.SESSIONS}


def test_worst_of_either_order():
    timings = sessions()
    worst = flow_report.worst_of(timings)
    assert (worst["setup_session"], worst["hold_session"]) == (("slow", 40), ("fast", 60))

    swapped = dict(timings)
    swapped["slow", 40], swapped["fast", 40] = timings["fast", 40], timings["slow", 40]
    swapped["slow", 60], swapped["fast", 60] = timings["fast", 60], timings["slow", 60]
    worst = flow_report.worst_of(swapped)
    assert (worst["setup_session"], worst["hold_session"]) == (("fast", 40), ("slow", 60))
    assert worst["setup_slack_ns"] == pytest.approx(0.08365, abs=1e-6)
    assert worst["hold_slack_ns"] == pytest.approx(0.00735, abs=1e-6)
    assert worst["duties"][60]["setup_slack_ns"] == pytest.approx(0.14210, abs=1e-6)


def test_worst_duty_either_order():
    timings = sessions()
    assert flow_report.worst_of(timings)["duties"][60]["setup_slack_ns"] == pytest.approx(0.14210, abs=1e-6)
    lower = case("timing_slow_60.rpt").replace("worst slack max 142.10", "worst slack max 12.10")
    lower = lower.replace("         142.10   slack (MET)", "          12.10   slack (MET)")
    timings["slow", 60] = flow_report.session_timing(lower)
    worst = flow_report.worst_of(timings)
    assert worst["duties"][60]["setup_slack_ns"] == pytest.approx(0.01210, abs=1e-6)
    assert worst["duties"][40]["setup_slack_ns"] == pytest.approx(0.08365, abs=1e-6)
    assert worst["setup_session"] == ("slow", 60)


def test_session_at_the_wrong_duty_fails():
    timings = sessions()
    timings["fast", 60] = flow_report.session_timing(case("timing_fast_40.rpt"))
    with pytest.raises(FlowReportError):
        flow_report.worst_of(timings)


def test_missing_session_fails():
    timings = sessions()
    del timings["slow", 60]
    with pytest.raises(FlowReportError):
        flow_report.worst_of(timings)


def test_negative_slack_keeps_its_sign():
    text = case("timing_slow_40.rpt").replace("worst slack max 83.65", "worst slack max -83.65")
    text = text.replace("          83.65   slack (MET)", "         -83.65   slack (VIOLATED)")
    assert flow_report.session_timing(text)["setup"]["slack_ns"] == pytest.approx(-0.08365, abs=1e-6)


RECOVERY_PATH = """Startpoint: reset_sync.rst_sync_n$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk_ref)
Endpoint: sequencer.count_above[13]$_DFFE_PN0P_
          (recovery check against rising-edge clock clk_ref)
Path Group: asynchronous
Path Type: max
        4154.02   data required time
        -4166.02   data arrival time
---------------------------------------------------------
         -12.00   slack (VIOLATED)

"""


def test_worst_of_several_path_groups():
    text = case("timing_slow_40.rpt").replace("worst slack max 83.65\n", "worst slack max -12.00\n" + RECOVERY_PATH)
    setup = flow_report.session_timing(text)["setup"]
    assert setup["slack_ns"] == pytest.approx(-0.012, abs=1e-6)
    assert setup["end"] == "sequencer.count_above[13]$_DFFE_PN0P_"
    with pytest.raises(FlowReportError):
        flow_report.session_timing(case("timing_slow_40.rpt").replace("worst slack max 83.65\n",
                                                                      "worst slack max 83.65\n" + RECOVERY_PATH))


def test_time_unit_in_ns():
    text = case("timing_slow_40.rpt").replace(" time 1ps", " time 1ns")
    assert flow_report.session_timing(text)["setup"]["slack_ns"] == pytest.approx(83.65)


# DERATES
@pytest.mark.parametrize("lines, percent", [
    ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", 5.0),
    ("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n", 5.0),
    ("set_timing_derate -late 1.0500\n", 0.0),
    ("", 0.0),
    ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n", 0.0),
    ("set_timing_derate -early -data 0.9500\nset_timing_derate -late 1.0500\n", 0.0),
    ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9700\n"
     "set_timing_derate -late 1.0500\n", 3.0),
])
def test_derate(lines, percent):
    assert flow_report.derate_pct(lines) == pytest.approx(percent)


def test_instance_derate_fails():
    with pytest.raises(FlowReportError):
        flow_report.derate_pct("set_timing_derate -late 1.1000 [get_cells {u1}]\n")


# MISSING AND GARBLED REPORTS
@pytest.mark.parametrize("missing", ["timing_fast_60_rpt", "timing_slow_40_time", "5_2_route_log",
                                     "6_report_log", "6_finish_rpt", "flow_time"])
def test_missing_file_fails(tmp_path, missing):
    with pytest.raises(FlowReportError):
        flow_report.read_run(make_run(tmp_path, **{missing: None}))


def test_missing_hold_section_fails():
    text = case("timing_slow_40.rpt")
    text = text[:text.index("== hold")] + "== end\n"
    with pytest.raises(FlowReportError):
        flow_report.session_timing(text)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 83.65", "worst slack max 8365"),
    ("worst slack max 83.65", "worst slack max -83.65"),
    ("worst slack max 83.65", "worst slack max eighty"),
    ("          83.65   slack (MET)", "          83.65   slack (VIOLATED)"),
    (" time 1ps", " time 1e-12"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late"),
    ("Startpoint: early", "Startpoint early"),
    ("OpenROAD 26Q2", "[ERROR STA-0164] timing_slow.spef line 12, syntax error"),
    ("clk_ref                4000.00", "clk_ref_40             4000.00"),
    ("0.00   1600.00", "0.00   sixteen"),
    ("0.00   1600.00", "0.00   4800.00"),
    ("== clocks\n", ""),
])
def test_garbled_timing_fails(old, new):
    text = case("timing_slow_40.rpt")
    assert old in text
    with pytest.raises(FlowReportError):
        flow_report.session_timing(text.replace(old, new, 1))


def test_route_violations():
    assert flow_report.route_violations(case("5_2_route.log")) == 0
    text = case("5_2_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_report.route_violations(text) == 3
    with pytest.raises(FlowReportError):
        flow_report.route_violations(text.replace("Number of violations", "violations"))


def test_garbled_power_fails():
    text = case("6_finish.rpt").replace("1.36e-03 100.0%", "2.72e-03 100.0%", 1)
    with pytest.raises(FlowReportError):
        flow_report.power_mw(text)
    with pytest.raises(FlowReportError):
        flow_report.power_mw(case("6_finish.rpt").replace("Corner: fast", "Corner: typical"))


def test_garbled_area_fails():
    text = case("6_report.log").replace("Design area 1331 um^2", "Design area 2661 um^2")
    with pytest.raises(FlowReportError):
        flow_report.cells_and_area(text)


# NETLIST TIMING RUN
NETLIST_FILES = ("synth.time",) + SESSION_FILES


def make_netlist_run(folder, leave_out=()):
    for name in NETLIST_FILES:
        if name not in leave_out:
            (folder / name).write_text(case(name))
    return folder


def test_known_netlist_run(tmp_path):
    figures = flow_report.read_netlist_run(make_netlist_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.08365, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.00735, abs=1e-6)
    assert figures["duties"][60]["setup_slack_ns"] == pytest.approx(0.14210, abs=1e-6)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["cpu_s"] == pytest.approx(22.9 + 1.0 + SESSION_CPU_S)
    assert figures["wall_s"] == pytest.approx(27.7 + SESSION_WALL_S)


@pytest.mark.parametrize("missing", NETLIST_FILES)
def test_netlist_run_missing_file_fails(tmp_path, missing):
    with pytest.raises(FlowReportError):
        flow_report.read_netlist_run(make_netlist_run(tmp_path, leave_out=(missing,)))
