"""Conversion power at 1 MS/s: one frame of the core and the conversion logic on
transistors, and the held logic's leakage from its operating point."""

import os
import re
import subprocess
import sys
from pathlib import Path

from thusar.logfile import FigureError, read_figures

CLOCK_NS = 1000.0 / 14.0
FRAME_CLOCKS = 14
VALID_CLOCK = 13                          # valid rises on the rising edge of frame clock 13
RESET_RELEASE_NS = 5.0                    # before the first rising clock edge, at 20.5 ns
STOP_NS = 1040.0
# Converts to 382 at tt. Half an LSB lower (0.3690 V) the frame stopped at 306 ns
# with a timestep too small on vref under the looser step control of an earlier cut.
VIN = 0.3695
CODE_TOLERANCE = 4                        # LSB between the frame's code and 8 + 1008 vin

SYNTH_NETLIST = "build/synth/thusar_ctrl.spice"
SYNTH_VERILOG = "build/synth/thusar_ctrl.v"
CORE_WIRING = "benches/core.inc"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The held logic gives the conversion logic these weights, static while converting.
NOMINAL_WEIGHTS = {"weight0": 64, "weight1": 128, "weight2": 256,
                   "weight3": 512, "weight4": 1024, "weight5": 2048}
TIED_LOW = {"cal_en", "test_req", "mct_index", "count_outside"}
CORE_NODES = {"ota_en": "ota", "isd_p2": "p2", "int_rst": "irst"}
GATE_NODES = {"gclk": "held_clk", "enable": "held_enable"}
SUPPLY_NAMES = {"VDD", "VSS"}

RAW_BITS = [f"raw_{bit}" for bit in range(9, -1, -1)]
FRAME_FIGURES = ["i_core", "i_logic", "i_ref", "t_start"] + RAW_BITS
HELD_FIGURES = ["i_held"]


class NetlistError(ValueError):
    pass


# NETLISTS
def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a SPICE text."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance_types(body):
    """Subcircuit names instantiated in a body, in order of first use."""
    names = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX":
            name = [word for word in words if "=" not in word][-1]
            if name not in names:
                names.append(name)
    return names


def needed_cells(top_names, design, kit, defined):
    """Kit subcircuits that the named design subcircuits use and the netlist lacks.

    Inside a kit cell only other kit cells are followed, because its transistors are
    subcircuits of the kit's models, which the header loads.
    """
    wanted = []
    pending = list(top_names)
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        if name in design:
            pending.extend(instance_types(design[name][1]))
        elif name in defined:
            continue
        elif name in kit:
            wanted.append(name)
            pending.extend(used for used in instance_types(kit[name][1]) if used in kit)
        else:
            raise NetlistError(f"no subcircuit {name}")
    return sorted(wanted)


def port_directions(verilog, module):
    """{port: "input" or "output"} of one module of a Verilog netlist, by base name."""
    match = re.search(rf"^module {re.escape(module)}\b(.*?)^endmodule", verilog, re.M | re.S)
    if match is None:
        raise NetlistError(f"no module {module} in the Verilog netlist")
    directions = {}
    for direction, name in re.findall(r"^\s*(input|output|inout)\s*(?:\[[^]]*\])?\s*(\w+)\s*;",
                                      match.group(1), re.M):
        directions[name] = direction
    if not directions:
        raise NetlistError(f"module {module} declares no port")
    return directions


def subcircuit_text(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


# CONNECTIONS
def logic_node(port, supply):
    """Bench node of a port of the synthesised logic."""
    base, _, bit = port.partition(".")
    if port == "VDD":
        return supply
    if port == "VSS":
        return "0"
    if base in NOMINAL_WEIGHTS:
        return "hi" if NOMINAL_WEIGHTS[base] >> int(bit) & 1 else "lo"
    if base in TIED_LOW:
        return "lo"
    if base == "code_a":
        return f"ca{bit}"
    if base == "code_b":
        return f"cb{bit}"
    if base in CORE_NODES:
        return CORE_NODES[base]
    if base in GATE_NODES:
        return GATE_NODES[base]
    return port.replace(".", "_")


def check_ties(ports, directions):
    """A tie cell may only drive an input."""
    for port in ports:
        if logic_node(port, "vddl") in ("hi", "lo") and directions.get(port.partition(".")[0]) != "input":
            raise NetlistError(f"port {port} of the conversion logic is tied but is no input")


def instance_line(instance, name, ports, node_of):
    return f"{instance} {' '.join(node_of(port) for port in ports)} {name}"


# DECKS
def frame_measurements(vdd, stop_ns):
    """Average supply currents over the first frame after reset, from the rising edge
    of its clock 0 to that of the next frame."""
    clock = CLOCK_NS * 1e-9
    bits = " ".join(RAW_BITS)
    reads = "".join(f"meas tran {bit} find v({bit}) at=$&t_read\necho \"{bit} = $&{bit}\"\n"
                    for bit in RAW_BITS)
    return f"""save vdd#branch vddl#branch vrefs#branch valid {bits}
tran 2n {stop_ns}n
meas tran t_valid when v(valid)={vdd / 2} rise=1
let t_start = t_valid - {VALID_CLOCK} * {clock:.6e}
let t_stop = t_start + {FRAME_CLOCKS * clock:.6e}
let t_read = t_valid + {clock / 2:.6e}
meas tran i_core avg vdd#branch from=$&t_start to=$&t_stop
meas tran i_logic avg vddl#branch from=$&t_start to=$&t_stop
meas tran i_ref avg vrefs#branch from=$&t_start to=$&t_stop
echo "t_start = $&t_start"
echo "i_core = $&i_core"
echo "i_logic = $&i_logic"
echo "i_ref = $&i_ref"
{reads}"""


def frame_deck(header, netlist, root, conversion_ports, gate_ports, vdd):
    clock = CLOCK_NS
    measurements = frame_measurements(vdd, STOP_NS)
    conversion = instance_line("xconversion", "thusar_conversion", conversion_ports,
                               lambda port: logic_node(port, "vddl"))
    gate = instance_line("xgate", "thusar_clock_gate", gate_ports,
                         lambda port: logic_node(port, "vddl"))
    return f"""power frame: core and conversion logic on transistors, one frame at 1 MS/s
.include {header}
.include {netlist}
.include frame_cells.spice
.include frame_logic.spice

* The frame keeps the default solver, although KLU is faster. KLU keeps the pivot order
* of the first time point for the whole run, and with the extracted DAC that order lost
* precision on the falling clock edge at 556 ns (timestep too small at clk). The step
* control stays the project's: trtol=20 with a 5 ns largest step read the core 10 % high.

* SUPPLIES AND SOURCES
* The conversion logic has its own supply source, so that its share is measured apart.
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vrefs vref_s 0 {{vref}}
rref vref_s vref 50
vclks clk_s 0 pulse(0 {{vdd}} 20n 1n 1n {clock / 2 - 1:.3f}n {clock:.3f}n)
rclk clk_s clk 50
vrsts rst_s 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 1}n {{vdd}})
rrst rst_s rst_n 1k
vins vin_s 0 {VIN}
rin vin_s vin 1k

* WEIGHTS AND MODE INPUTS
* The held logic's outputs are static in conversion, so kit tie cells stand in for
* them at the nominal weights. Their own supply keeps them out of the logic's share.
vtie vtie 0 {{vdd}}
xhi hi vtie 0 sg13g2_tiehi
xlo lo vtie 0 sg13g2_tielo

* CONVERSION LOGIC AND THE HELD LOGIC'S CLOCK GATE
{conversion}
{gate}

* CORE
.include {root}/{CORE_WIRING}

.control
{measurements}.endc
.end
"""


def held_node(port, directions):
    """Every input of the held logic low (reset and gated clock included), every
    output on a node of its own."""
    base = port.partition(".")[0]
    if port in SUPPLY_NAMES:
        return logic_node(port, "vddh")
    if base not in directions:
        raise NetlistError(f"no direction for port {port} of the held logic")
    if directions[base] == "input":
        return "lo"
    return port.replace(".", "_")


def held_deck(header, held_ports, directions):
    held = instance_line("xheld", "thusar_held", held_ports, lambda port: held_node(port, directions))
    return f"""power held: leakage of the held logic at its operating point
.include {header}
.include held_cells.spice
.include held_logic.spice

* Reset is held low, so every flip-flop sits at its reset state (the nominal weights)
* and no latch has a mid-rail solution. The gated clock and every control input are
* low, as in conversion.
.option klu
vddh vddh 0 {{vdd}}
vtie vtie 0 {{vdd}}
xlo lo vtie 0 sg13g2_tielo
{held}

.control
op
let i_held = vddh#branch
echo "i_held = $&i_held"
.endc
.end
"""


# FIGURES
def power_figures(frame, held, vdd, vref):
    """Power in uW from the currents of the two runs (ngspice's source currents are
    negative when the source delivers power)."""
    if vdd <= 0 or vref <= 0:
        raise FigureError("supply and reference must be positive")
    figures = {
        "core_uw": -frame["i_core"] * vdd * 1e6,
        "ref_uw": -frame["i_ref"] * vref * 1e6,
        "logic_uw": -frame["i_logic"] * vdd * 1e6,
        "held_uw": -held["i_held"] * vdd * 1e6,
    }
    for name, value in figures.items():
        if value < 0:
            raise FigureError(f"{name} is negative ({value:.3g} uW): a supply takes power back")
    figures["conv_uw"] = sum(figures.values())
    return figures


def frame_code(frame, vdd, vin=VIN):
    """Raw code of the frame from its bit levels; a code far from 8 + 1008 vin means
    the conversion logic did not convert, and fails."""
    code = 0
    for bit in RAW_BITS:
        level = frame[bit]
        if vdd * 0.1 < level < vdd * 0.9:
            raise FigureError(f"{bit} sits at {level:.3f} V, between the rails")
        code = 2 * code + (level > vdd / 2)
    expected = 8 + 1008 * vin
    if abs(code - expected) > CODE_TOLERANCE:
        raise FigureError(f"the frame converted {vin} V to {code}, not near {expected:.1f}")
    return code


# RUN
def write_inputs(folder, root, netlist_path, kit_root):
    """The logic's subcircuits and the kit cells that each deck lacks; returns the design."""
    design = subcircuits((root / SYNTH_NETLIST).read_text())
    for name in ("thusar_conversion", "thusar_held", "thusar_clock_gate"):
        if name not in design:
            raise NetlistError(f"{SYNTH_NETLIST} has no subcircuit {name}; run make synth")
    kit = subcircuits((Path(kit_root) / KIT_CELLS).read_text())
    defined = subcircuits(Path(netlist_path).read_text())
    if not defined:
        raise NetlistError(f"{netlist_path} holds no subcircuit")

    # The held deck has no cell netlist, so it gets every kit cell it uses.
    files = {
        "frame": (["thusar_conversion", "thusar_clock_gate"], ["sg13g2_tiehi", "sg13g2_tielo"], defined),
        "held": (["thusar_held"], ["sg13g2_tielo"], {}),
    }
    for deck, (logic, ties, present) in files.items():
        cells = needed_cells(logic + ties, design, kit, present)
        (folder / f"{deck}_logic.spice").write_text(
            "".join(subcircuit_text(name, *design[name]) for name in logic))
        (folder / f"{deck}_cells.spice").write_text(
            "".join(subcircuit_text(name, *kit[name]) for name in cells))
    return design


def main(argv):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        kit_root = os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as problem:
        print(f"power: missing or unreadable setting {problem}", file=sys.stderr)
        return 2
    root = Path.cwd()

    try:
        design = write_inputs(folder, root, netlist, kit_root)
    except (OSError, NetlistError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1
    try:
        verilog = (root / SYNTH_VERILOG).read_text()
        held_directions = port_directions(verilog, "thusar_held")
        check_ties(design["thusar_conversion"][0], port_directions(verilog, "thusar_conversion"))
        held = held_deck(header, design["thusar_held"][0], held_directions)
    except (OSError, NetlistError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1
    (folder / "held.sp").write_text(held)
    (folder / "frame.sp").write_text(frame_deck(header, netlist, root, design["thusar_conversion"][0],
                                                design["thusar_clock_gate"][0], vdd))

    # The two runs go side by side, one thread each.
    runs = {}
    for deck in ("held.sp", "frame.sp"):
        log = open(folder / deck.replace(".sp", ".log"), "w")
        runs[deck] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    failed = False
    for deck, (run, log) in runs.items():
        code = run.wait()
        log.close()
        if code != 0:
            print(f"power: ngspice exited with {code} on {deck}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    try:
        held = read_figures(folder / "held.log", HELD_FIGURES)
        frame = read_figures(folder / "frame.log", FRAME_FIGURES)
        figures = power_figures(frame, held, vdd, vref)
        code = frame_code(frame, vdd)
    except (OSError, FigureError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1
    print(f"raw_code = {code}")
    for name in ("core_uw", "ref_uw", "logic_uw", "held_uw", "conv_uw"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
