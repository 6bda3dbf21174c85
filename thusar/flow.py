"""Figures of the controller's OpenROAD flow from its reports and sign-off timing logs."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from thusar.logfile import FigureError
from thusar.power import WIRE_BASE_FF, WIRE_PIN_FF

DESIGN_PATH = "ihp-sg13g2/thusar_ctrl/base"
CORNERS = ("slow", "fast")


CONVERSION_PREFIX = "conversion/"
HELD_GATE = "held_gate/latch_gate"


# ROUTING
def drc_count(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FigureError("the DRC report is not empty and lists no violation")
    return count


def route_log_counts(text):
    """(DRC violations, antenna nets) from the last lines of the routing log that give them."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise FigureError("the routing log gives no final violation count (DRT-0199)")
    if not antenna:
        raise FigureError("the routing log gives no antenna check (ANT-0002)")
    return int(drc[-1]), int(antenna[-1])


# TIMING
STA_NAMES = ("check_setup_lines", "setup_slack", "hold_slack", "electrical_violations")


def read_sta_log(text):
    """The labelled figures of one corner's sign-off timing log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in STA_NAMES:
            try:
                value = float(words[1])
            except ValueError:
                raise FigureError(f"{words[0]} is not a number: {words[1]!r}") from None
            if not math.isfinite(value):
                raise FigureError(f"{words[0]} is not finite")
            found[words[0]] = value
    missing = [name for name in STA_NAMES if name not in found]
    if missing:
        raise FigureError(f"not in the timing log: {', '.join(missing)}")
    if found["check_setup_lines"]:
        raise FigureError("check_setup found paths that are not fully constrained")
    return found


def worst_slack(figures):
    """The worse of setup and hold slack of one corner."""
    return min(figures["setup_slack"], figures["hold_slack"])


def liberty_power_uw(text):
    """Total of OpenSTA's report_power in uW, once the frame's VCD has annotated some pins."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated or int(annotated.group(1)) == 0:
        raise FigureError("the frame's VCD annotated no pin")
    total = re.search(r"^Total((?:\s+\S+){4})\s+100\.0%\s*$", text, re.MULTILINE)
    if not total:
        raise FigureError("the power report has no total")
    try:
        watts = float(total.group(1).split()[3])
    except ValueError:
        raise FigureError(f"the power total is not a number: {total.group(1).split()[3]!r}") from None
    if not math.isfinite(watts) or watts <= 0:
        raise FigureError(f"the power total {watts} W is not a power")
    return watts * 1e6


# NETS
@dataclass
class Net:
    name: str
    clock: bool
    wire_ff: float
    driver: str                         # INSTANCE:CELL, or "port"
    loads: list

    def instance_pins(self):
        return sum(1 for pin in [self.driver, *self.loads] if pin != "port")

    def instances(self):
        return [pin.rsplit(":", 1)[0] for pin in [self.driver, *self.loads] if pin != "port"]


def read_net_table(text):
    """Nets of the lines 'net NAME clock 0|1 wire_ff X driver PIN loads PIN ...'."""
    nets = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if (len(words) < 9 or words[0] != "net" or words[2] != "clock" or words[3] not in ("0", "1")
                or words[4] != "wire_ff" or words[6] != "driver" or words[8] != "loads"):
            raise FigureError(f"net table line {number} is garbled: {line!r}")
        try:
            wire = float(words[5])
        except ValueError:
            raise FigureError(f"net table line {number}: wire_ff is not a number") from None
        if not math.isfinite(wire) or wire < 0:
            raise FigureError(f"net table line {number}: wire_ff {wire} is not a capacitance")
        nets.append(Net(words[1], words[3] == "1", wire, words[7], words[9:]))
    if not nets:
        raise FigureError("the net table is empty")
    return nets


def conversion_nets(nets):
    """(clock nets, other nets) of the conversion logic. Its clock nets are the clock
    network from clk to the conversion registers and gates, less what lies behind
    the held logic's gate. Its other nets are those with a pin on a conversion cell."""
    feeding = {}                                    # instance: clock net on its input
    for net in nets:
        if net.clock:
            for load in net.loads:
                feeding[load.rsplit(":", 1)[0]] = net

    def behind_held_gate(net):
        seen = set()
        while net.driver != "port":
            driver = net.driver.rsplit(":", 1)[0]
            if driver == HELD_GATE:
                return True
            if driver in seen or driver not in feeding:
                raise FigureError(f"clock net {net.name} does not lead back to a port")
            seen.add(driver)
            net = feeding[driver]
        return False

    clocks = [net for net in nets if net.clock and not behind_held_gate(net)]
    others = [net for net in nets if not net.clock
              and any(name.startswith(CONVERSION_PREFIX) for name in net.instances())]
    if not clocks or not others:
        raise FigureError("the net table holds no conversion logic")
    if not any(net.name == "clk" for net in clocks):
        raise FigureError("clk is not among the clock nets")
    return clocks, others


def estimate_ff(nets):
    return sum(WIRE_BASE_FF + WIRE_PIN_FF * net.instance_pins() for net in nets)


def net_figures(nets):
    clocks, others = conversion_nets(nets)
    return {
        "clock_net_ff": sum(net.wire_ff for net in clocks),
        "clock_nets": len(clocks),
        "logic_wire_ff": sum(net.wire_ff for net in clocks + others),
        "logic_nets": len(clocks) + len(others),
        "mean_net_ff": sum(net.wire_ff for net in others) / len(others),
        "estimate_clock_ff": estimate_ff(clocks),
        "estimate_total_ff": estimate_ff(clocks + others),
    }


# FIGURES
def figures(work):
    """Every figure of a finished flow under the work folder build/flow."""
    work = Path(work)
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    drc = drc_count((reports / "5_route_drc.rpt").read_text())
    logged_drc, antenna = route_log_counts((logs / "5_2_route.log").read_text())
    if drc != logged_drc:
        raise FigureError(f"the DRC report lists {drc} violations, the routing log {logged_drc}")

    timing = {corner: read_sta_log((work / "sta" / f"{corner}.log").read_text()) for corner in CORNERS}
    electrical = sum(int(timing[corner]["electrical_violations"]) for corner in CORNERS)

    result = {
        "violations": drc + antenna + electrical,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack"]
        result[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack"]
        result[f"slack_{corner}_ns"] = worst_slack(timing[corner])
    result.update(net_figures(read_net_table((work / "sta" / "nets.txt").read_text())))
    result["liberty_power_uw"] = liberty_power_uw((work / "sta" / "power.log").read_text())
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m thusar.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except (OSError, FigureError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
