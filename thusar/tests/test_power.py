import shutil
import subprocess

import pytest

from thusar import power
from thusar.logfile import FigureError, read_figures

FRAME = {"i_core": -50e-6, "i_logic": -30e-6, "i_ref": -10e-6, "t_start": 1e-7}
HELD = {"i_held": -0.1e-6}


# FIGURES
def test_known_currents_give_known_power():
    figures = power.power_figures(FRAME, HELD, vdd=1.2, vref=1.0)
    assert figures["core_uw"] == pytest.approx(60.0, rel=1e-9)
    assert figures["logic_uw"] == pytest.approx(36.0, rel=1e-9)
    assert figures["ref_uw"] == pytest.approx(10.0, rel=1e-9)
    assert figures["held_uw"] == pytest.approx(0.12, rel=1e-9)
    assert figures["conv_uw"] == pytest.approx(106.12, rel=1e-9)


def test_reference_power_uses_the_reference_voltage():
    low = power.power_figures(FRAME, HELD, vdd=1.2, vref=0.5)
    assert low["ref_uw"] == pytest.approx(5.0, rel=1e-9)
    assert low["core_uw"] == pytest.approx(60.0, rel=1e-9)


def test_doubled_current_doubles_its_share_only():
    doubled = dict(FRAME, i_logic=2 * FRAME["i_logic"])
    figures = power.power_figures(doubled, HELD, vdd=1.2, vref=1.0)
    assert figures["logic_uw"] == pytest.approx(72.0, rel=1e-9)
    assert figures["conv_uw"] == pytest.approx(142.12, rel=1e-9)


def test_a_supply_taking_power_back_fails():
    with pytest.raises(FigureError):
        power.power_figures(dict(FRAME, i_core=5e-6), HELD, vdd=1.2, vref=1.0)


def test_log_without_a_current_fails(tmp_path):
    log = tmp_path / "frame.log"
    log.write_text("t_start = 1e-07\ni_core = -5e-05\ni_logic = -3e-05\n")
    with pytest.raises(FigureError):
        read_figures(log, power.frame_figures(power.WHOLE_CURRENTS))


def test_garbled_current_fails(tmp_path):
    log = tmp_path / "held.log"
    log.write_text("i_held = failed\n")
    with pytest.raises(FigureError):
        read_figures(log, power.HELD_FIGURES)


# NETLISTS
NETLIST = """* test
.SUBCKT top a b VDD VSS
X0 n1 a VDD VSS sg13g2_inv_1
X1 b n1
+ VDD VSS sg13g2_inv_1
X2 b c VDD VSS leaf
.ENDS top
.subckt leaf p q vdd vss w=1u
.ends leaf
"""

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
X0 n A VDD VSS sg13g2_inv_1
.ends
"""


def test_subcircuits_join_continuations_and_drop_parameters():
    found = power.subcircuits(NETLIST)
    assert found["top"][0] == ["a", "b", "VDD", "VSS"]
    assert found["leaf"][0] == ["p", "q", "vdd", "vss"]
    assert power.instance_types(found["top"][1]) == ["sg13g2_inv_1", "leaf"]


def test_needed_cells_skip_what_the_netlist_has():
    design = power.subcircuits(NETLIST)
    kit = power.subcircuits(KIT)
    assert power.needed_cells(["top"], design, kit, {}) == ["sg13g2_inv_1"]
    assert power.needed_cells(["top"], design, kit, {"sg13g2_inv_1": ([], [])}) == []


def test_unknown_cell_fails():
    design = power.subcircuits(NETLIST)
    with pytest.raises(power.NetlistError):
        power.needed_cells(["top"], design, {}, {})


def test_weights_are_tied_to_their_nominal_bits():
    assert power.logic_node("weight5.11", "vddl") == "hi"
    assert power.logic_node("weight5.10", "vddl") == "lo"
    assert power.logic_node("weight0.6", "vddl") == "hi"
    assert power.logic_node("weight0.5", "vddl") == "lo"
    assert power.logic_node("weight3.9", "vddl") == "hi"


def test_ports_reach_the_core_nodes():
    assert power.logic_node("code_a.10", "vddl") == "ca10"
    assert power.logic_node("code_b.0", "vddl") == "cb0"
    assert power.logic_node("int_rst", "vddl") == "irst"
    assert power.logic_node("mct_index.2", "vddl") == "lo"
    assert power.logic_node("VDD", "vddl") == "vddl"
    assert power.logic_node("VSS", "vddl") == "0"


# DECKS
def option_lines(deck):
    return [line.lower().split()[1:] for line in deck.splitlines() if line.lower().startswith(".option")]


def test_decks_with_the_dac_run_on_the_default_solver():
    decks = [power.whole_deck("header.spice", "cells.spice", "/root", ["clk", "VDD", "VSS"],
                              ["clk", "gclk", "VDD", "VSS"], 1.2),
             power.logic_deck("header.spice", "cells.spice", ["clk", "VDD", "VSS"],
                              ["clk", "gclk", "VDD", "VSS"], 1.2),
             power.core_deck("header.spice", "cells.spice", "/root", 1.2)]
    for deck in (decks[0], decks[2]):
        assert not any("klu" in words for words in option_lines(deck))
    assert ["klu"] in option_lines(decks[1])
    assert "xconversion clk vddl 0 thusar_conversion" in decks[0]
    assert "xconversion clk vddl 0 thusar_conversion" in decks[1]
    assert "thusar_conversion" not in decks[2]
    assert "/root/build/rtl/thusar_ctrl.vvp" in decks[2]


def test_logic_run_drives_phase_gen_on_its_own_supply():
    deck = power.logic_deck("header.spice", "cells.spice", ["clk", "VDD", "VSS"],
                            ["clk", "gclk", "VDD", "VSS"], 1.2)
    load = [line for line in deck.splitlines() if line.startswith("+") and line.endswith("phase_gen")]
    assert load and load[0].split()[-3:] == ["vddp", "0", "phase_gen"]
    assert "xcmpb cmp pattern vddp 0 sg13g2_buf_1" in deck
    assert "xclockroot clk clk_root vddl 0 sg13g2_buf_4" in deck
    assert "rclk clk_s clk_root 50" in deck
    assert "avg vddl#branch" in deck and "avg vddp#branch" not in deck


def test_held_operating_point_keeps_klu():
    deck = power.held_deck("header.spice", ["clk", "VDD", "VSS"], {"clk": "input"})
    assert ["klu"] in option_lines(deck)
    assert "xheld lo vddh 0 thusar_held" in deck


# MEASUREMENT IN NGSPICE
# Loads of known current: 100 uA on vdd, and on vddl 20 uA inside the frame window and
# 1 mA for a clock on either side of it, so a window off by one clock is caught.
def test_frame_window_and_averages_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    clock = power.CLOCK_NS
    valid = 1300.0
    start = valid - power.VALID_CLOCK * clock
    stop = start + power.FRAME_CLOCKS * clock
    # code 381 appears with valid; before it the bits show its complement
    bit_sources = "".join(
        f"v{name} {name} 0 pwl(0 {1.2 * (1 - level)} {valid - 0.5}n {1.2 * (1 - level)} "
        f"{valid + 0.5}n {1.2 * level})\n"
        for name, level in zip(power.RAW_BITS, [int(c) for c in f"{381:010b}"]))
    deck = f"""frame window test
vdd vdd 0 1.2
rcore vdd 0 12k
vddl vddl 0 1.2
iinside vddl 0 pwl(0 0 {start - clock}n 0 {start - clock + 0.01}n 1m {start - 0.01}n 1m
+ {start}n 20u {stop - 0.01}n 20u {stop}n 1m {stop + clock - 0.01}n 1m {stop + clock}n 0)
vrefs vrefs 0 1.0
iref vrefs 0 5u
vvalid valid 0 pwl(0 0 {valid - 0.5}n 0 {valid + 0.5}n 1.2)
{bit_sources}.control
{power.frame_measurements(1.2, stop + 2 * clock, power.WHOLE_CURRENTS)}.endc
.end
"""
    (tmp_path / "window.sp").write_text(deck)
    with open(tmp_path / "window.log", "w") as log:
        subprocess.run(["ngspice", "-b", "window.sp"], cwd=tmp_path, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    figures = read_figures(tmp_path / "window.log", power.frame_figures(power.WHOLE_CURRENTS))
    assert figures["t_start"] == pytest.approx(start * 1e-9, abs=0.2e-9)
    assert figures["i_core"] == pytest.approx(-100e-6, rel=1e-3)
    assert figures["i_logic"] == pytest.approx(-20e-6, rel=0.02)
    assert figures["i_ref"] == pytest.approx(-5e-6, rel=1e-3)
    assert power.frame_code(figures, 1.2, expected=381) == 381


def levels(code, vdd=1.2):
    return {name: vdd * int(c) for name, c in zip(power.RAW_BITS, f"{code:010b}")}


def test_frame_code_reads_msb_first():
    assert power.frame_code(levels(381), 1.2, expected=381) == 381
    with pytest.raises(FigureError):
        power.frame_code(levels(int(f"{381:010b}"[::-1], 2)), 1.2, expected=381)


def test_frame_code_far_from_the_pattern_fails():
    assert power.frame_code(levels(683), 1.2) == 683
    assert power.frame_code(levels(681), 1.2) == 681
    with pytest.raises(FigureError):
        power.frame_code(levels(684), 1.2)
    with pytest.raises(FigureError):
        power.frame_code(levels(683), 1.2, tolerance=0)


def test_bit_between_the_rails_fails():
    frame = dict(levels(381), raw_4=0.6)
    with pytest.raises(FigureError):
        power.frame_code(frame, 1.2, expected=381)


# WIRE LOADS
BODY = ["X0 n1 a VDD VSS sg13g2_inv_1",
        "X1 b n1 VDD VSS sg13g2_inv_1",
        "X2 y n1 b VDD VSS sg13g2_nand2_1",
        "R0 y z 1k"]


def test_wire_load_grows_with_the_pins_of_its_net():
    lines, total = power.wire_loads(BODY)
    values = {line.split()[1]: float(line.split()[3].rstrip("f")) for line in lines}
    assert values == {"a": pytest.approx(1.5), "b": pytest.approx(2.5),
                      "n1": pytest.approx(3.5), "y": pytest.approx(1.5)}
    assert total == pytest.approx(9.0)
    assert all(line.split()[2] == "VSS" for line in lines)


def test_instance_without_nodes_fails():
    with pytest.raises(power.NetlistError):
        power.wire_loads(["X0 sg13g2_inv_1"])


# COMPARATOR PATTERN
def pattern_points(text):
    words = text[text.index("(") + 1:text.rindex(")")].split()
    return [(float(time.rstrip("n")), float(value)) for time, value in zip(words[::2], words[1::2])]


def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def test_pattern_gives_each_bit_between_its_strobe_and_the_next_edge():
    points = pattern_points(power.pattern_source(682, 1.2))
    clock = power.CLOCK_NS
    first_rise = power.CLOCK_DELAY_NS + 0.5 + clock
    for index, bit in enumerate(f"{682:010b}"):
        strobe = first_rise + (power.FIRST_STROBE_CLOCK + index + 0.5) * clock
        assert level_at(points, strobe + clock / 2 - 1) == pytest.approx(1.2 * int(bit))
        if index:
            before = f"{682:010b}"[index - 1]
            assert level_at(points, strobe) == pytest.approx(1.2 * int(before))
    assert level_at(points, first_rise + power.FIRST_STROBE_CLOCK * clock) == 0


def test_pattern_of_a_code_out_of_range_fails():
    with pytest.raises(ValueError):
        power.pattern_source(1024, 1.2)


VERILOG = """module other(a, y);
  input a;
  output y;
endmodule
module held(clk, count, weight0);
  input clk;
  output [6:0] count;
  output [6:0] weight0;
endmodule
"""


def test_port_directions_of_one_module():
    assert power.port_directions(VERILOG, "held") == {"clk": "input", "count": "output",
                                                       "weight0": "output"}
    with pytest.raises(power.NetlistError):
        power.port_directions(VERILOG, "missing")


def test_held_outputs_are_never_tied():
    directions = power.port_directions(VERILOG, "held")
    assert power.held_node("clk", directions) == "lo"
    assert power.held_node("count.3", directions) == "count_3"
    with pytest.raises(power.NetlistError):
        power.held_node("unknown", directions)


def test_tying_an_output_fails():
    with pytest.raises(power.NetlistError):
        power.check_ties(["weight0.6"], {"weight0": "output"})
    power.check_ties(["weight0.6", "clk"], {"weight0": "input", "clk": "input"})


# SETTINGS AND INPUTS
ARGV = ["power", "--frame", "split"]


def settings(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2",
            "SIGNOFF_VREF": "1.0", "PDK_ROOT": str(tmp_path)}


def test_missing_setting_fails(tmp_path, monkeypatch):
    for name, value in settings(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert power.main(ARGV) == 2


def test_unknown_frame_fails(tmp_path, monkeypatch):
    for name, value in settings(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert power.main(["power", "--frame", "half"]) == 2
    assert power.main(["power"]) == 2


def test_garbled_supply_fails(tmp_path, monkeypatch):
    for name, value in settings(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "typical")
    assert power.main(ARGV) == 2


def test_missing_synthesised_netlist_fails(tmp_path, monkeypatch):
    for name, value in settings(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    assert power.main(ARGV) == 1


def test_netlist_without_the_held_logic_fails(tmp_path, monkeypatch):
    for name, value in settings(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "synth").mkdir(parents=True)
    (tmp_path / power.SYNTH_NETLIST).write_text(NETLIST)
    assert power.main(ARGV) == 1
