import pytest

from thusar import flow
from thusar.logfile import FigureError

DRC_REPORT = """violation type: Metal Spacing
	srcs: net:clk net:VDD
	bbox = (278.0000, 37.4800) - (278.3000, 37.7000) on Layer Metal3
violation type: Short
	srcs: net:_12_ net:_13_
	bbox = (10.0000, 10.0000) - (10.2000, 10.2000) on Layer Metal2
"""

ROUTE_LOG = """    Completing 90% with 1 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 3 net violations.
"""


def sta_log(setup, hold, electrical=0, problems=0):
    return (f"check_setup_lines {problems}\ncorner slow\nsetup_slack {setup}\nhold_slack {hold}\n"
            f"electrical_violations {electrical}\n\nStartpoint: rst_n (input port clocked by clk)\n")


# clk -> root buffer -> conversion gate and held gate; each gate clocks one register.
NET_TABLE = """net clk clock 1 wire_ff 10.0 driver port loads root:sg13g2_buf_8
net clknet clock 1 wire_ff 4.0 driver root:sg13g2_buf_8 loads conversion/_1_:sg13g2_lgcp_1 held_gate/latch_gate:sg13g2_lgcp_1 conversion/_2_:sg13g2_dfrbpq_1
net conversion/gclk clock 1 wire_ff 2.0 driver conversion/_1_:sg13g2_lgcp_1 loads conversion/_3_:sg13g2_dfrbpq_1
net held_clk clock 1 wire_ff 100.0 driver held_gate/latch_gate:sg13g2_lgcp_1 loads held/_4_:sg13g2_dfrbpq_1
net conversion/_5_ clock 0 wire_ff 3.0 driver conversion/_2_:sg13g2_dfrbpq_1 loads conversion/_3_:sg13g2_dfrbpq_1 output1:sg13g2_buf_1
net weight clock 0 wire_ff 5.0 driver held/_4_:sg13g2_dfrbpq_1 loads conversion/_1_:sg13g2_lgcp_1
net held/_6_ clock 0 wire_ff 50.0 driver held/_4_:sg13g2_dfrbpq_1 loads held/_4_:sg13g2_dfrbpq_1
net raw clock 0 wire_ff 7.0 driver output1:sg13g2_buf_1 loads port
"""


# ROUTING
def test_drc_report_counts_its_violations():
    assert flow.drc_count(DRC_REPORT) == 2


def test_empty_drc_report_is_clean():
    assert flow.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FigureError):
        flow.drc_count("Metal Spacing at (1, 2)\n")


def test_route_log_gives_its_last_counts():
    assert flow.route_log_counts(ROUTE_LOG) == (2, 3)


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FigureError):
        flow.route_log_counts("[INFO DRT-0199]   Number of violations = 0.\n")


# TIMING
def test_sta_log_figures():
    figures = flow.read_sta_log(sta_log(0.3862, -0.0215, electrical=2))
    assert figures["setup_slack"] == 0.3862
    assert figures["hold_slack"] == -0.0215
    assert figures["electrical_violations"] == 2


@pytest.mark.parametrize("setup, hold", [(0.40, -0.25), (-0.25, 0.40)])
def test_worst_of_setup_and_hold(setup, hold):
    assert flow.worst_slack(flow.read_sta_log(sta_log(setup, hold))) == -0.25


def test_missing_hold_slack_fails():
    text = sta_log(0.4, 0.3).replace("hold_slack 0.3\n", "")
    with pytest.raises(FigureError):
        flow.read_sta_log(text)


def test_garbled_slack_fails():
    with pytest.raises(FigureError):
        flow.read_sta_log(sta_log("INF", 0.3))


def test_unconstrained_paths_fail():
    with pytest.raises(FigureError):
        flow.read_sta_log(sta_log(0.4, 0.3, problems=3))


POWER_REPORT = """Annotated 5308 pin activities.
vcd          5308
unannotated   764
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.520350e-05 8.838291e-07 1.563865e-07 5.624371e-05  47.4%
Total                9.609785e-05 2.223697e-05 4.272059e-07 1.187620e-04 100.0%
                            80.9%        18.7%         0.4%
"""


def test_liberty_power_is_the_total_in_microwatts():
    assert flow.liberty_power_uw(POWER_REPORT) == pytest.approx(118.762)


def test_power_without_annotation_fails():
    with pytest.raises(FigureError):
        flow.liberty_power_uw(POWER_REPORT.replace("vcd          5308", "vcd          0"))


def test_power_without_total_fails():
    with pytest.raises(FigureError):
        flow.liberty_power_uw(POWER_REPORT.replace("Total    ", "Sum      "))


# NETS
def test_conversion_nets_leave_out_the_held_clock():
    clocks, others = flow.conversion_nets(flow.read_net_table(NET_TABLE))
    assert sorted(net.name for net in clocks) == ["clk", "clknet", "conversion/gclk"]
    assert sorted(net.name for net in others) == ["conversion/_5_", "weight"]


def test_net_figures():
    figures = flow.net_figures(flow.read_net_table(NET_TABLE))
    assert figures["clock_net_ff"] == pytest.approx(16.0)
    assert figures["clock_nets"] == 3
    assert figures["logic_wire_ff"] == pytest.approx(24.0)
    assert figures["mean_net_ff"] == pytest.approx(4.0)
    # pins: clk 1, clknet 4, gclk 2, _5_ 3, weight 2
    assert figures["estimate_clock_ff"] == pytest.approx(3 * 0.5 + 7 * 1.0)
    assert figures["estimate_total_ff"] == pytest.approx(5 * 0.5 + 12 * 1.0)


def test_garbled_net_line_fails():
    with pytest.raises(FigureError):
        flow.read_net_table(NET_TABLE + "net broken clock 1 wire_ff\n")


def test_clock_net_without_a_source_fails():
    orphan = "net stray clock 1 wire_ff 1.0 driver lost:sg13g2_buf_1 loads conversion/_9_:sg13g2_dfrbpq_1\n"
    with pytest.raises(FigureError):
        flow.conversion_nets(flow.read_net_table(NET_TABLE + orphan))


# WHOLE RUN
def write_run(work, slow, fast, drc=""):
    reports = work / "reports" / flow.DESIGN_PATH
    logs = work / "logs" / flow.DESIGN_PATH
    for folder in (reports, logs, work / "sta"):
        folder.mkdir(parents=True, exist_ok=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    count = drc.count("violation type:")
    (logs / "5_2_route.log").write_text(
        f"[INFO DRT-0199]   Number of violations = {count}.\n[INFO ANT-0002] Found 0 net violations.\n")
    (work / "sta" / "slow.log").write_text(slow)
    (work / "sta" / "fast.log").write_text(fast)
    (work / "sta" / "nets.txt").write_text(NET_TABLE)
    (work / "sta" / "power.log").write_text(POWER_REPORT)


def test_each_corner_keeps_its_own_slack(tmp_path):
    write_run(tmp_path, sta_log(1.5, 0.8, electrical=1), sta_log(2.0, -0.1), DRC_REPORT)
    figures = flow.figures(tmp_path)
    assert figures["slack_slow_ns"] == 0.8
    assert figures["slack_fast_ns"] == -0.1
    assert figures["violations"] == 3


def test_drc_report_and_log_must_agree(tmp_path):
    write_run(tmp_path, sta_log(1.0, 1.0), sta_log(1.0, 1.0))
    (tmp_path / "reports" / flow.DESIGN_PATH / "5_route_drc.rpt").write_text(DRC_REPORT)
    with pytest.raises(FigureError):
        flow.figures(tmp_path)


def test_missing_corner_log_fails(tmp_path):
    write_run(tmp_path, sta_log(1.0, 1.0), sta_log(1.0, 1.0))
    (tmp_path / "sta" / "fast.log").unlink()
    assert flow.main(["flow", str(tmp_path)]) == 1
