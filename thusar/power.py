"""Conversion power at 1 MS/s: one frame of the core and one of the conversion logic,
run side by side on transistors, and the held logic's leakage from its operating point."""

import os
import re
import subprocess
import sys
from pathlib import Path

from thusar.logfile import FigureError, read_figures

CLOCK_NS = 1000.0 / 14.0
CLOCK_DELAY_NS = 20.0                     # first rising edge, 1 ns long
FRAME_CLOCKS = 14
FIRST_STROBE_CLOCK = 3                    # falling edges of clocks 3 to 12 strobe bits 9 to 0
VALID_CLOCK = 13                          # valid rises on the rising edge of frame clock 13
STOP_NS = 1110.0

# Reset is released after the first falling edge, so the frame starts on the second
# rising edge. Icarus applies an asynchronous reset only on an event, and a release
# before any clock edge left the controller in d_cosim unknown (no strobe at all).
RESET_RELEASE_NS = 60.0
FRAME_START_NS = CLOCK_DELAY_NS + 0.5 + CLOCK_NS

# The frame converts code 682 (1010101010) at tt, half an LSB from both its transitions
# (dc8 at tt: 1008.2 codes/V, offset 9.6 codes). Every trial after the first is kept
# or cleared in turn, so the SAR register, the plate codes and the bottom plates switch
# as for a busy input.
VIN = 0.6669
PATTERN_CODE = 682
CODE_TOLERANCE = 1                        # LSB between the core's code and the pattern
CMP_DELAY_NS = 3.0                        # strobe to cmp, for the logic run's pattern
CLOCK_ROOT = "clk_root"                   # the logic's clock before its root buffer

# Estimated wire of a logic net: a stub plus a share for every pin on it. The routed
# controller's conversion nets carry 3254 fF on 2739 pins of 819 nets (flow bench),
# 1.04 fF a pin over the stub; its clock nets 1.29 fF a pin.
WIRE_BASE_FF = 0.5
WIRE_PIN_FF = 1.0

SYNTH_NETLIST = "build/synth/thusar_ctrl.spice"
SYNTH_VERILOG = "build/synth/thusar_ctrl.v"
CORE_WIRING = "benches/core.inc"
CONTROLLER_WIRING = "benches/ctrl.inc"
COSIM_CONTROLLER = "build/rtl/thusar_ctrl.vvp"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# The held logic gives the conversion logic these weights, static while converting.
NOMINAL_WEIGHTS = {"weight0": 64, "weight1": 128, "weight2": 256,
                   "weight3": 512, "weight4": 1024, "weight5": 2048}
TIED_LOW = {"cal_en", "test_req", "mct_index", "count_outside"}
CORE_NODES = {"ota_en": "ota", "isd_p2": "p2", "int_rst": "irst"}
GATE_NODES = {"gclk": "held_clk", "enable": "held_enable"}
SUPPLY_NAMES = {"VDD", "VSS"}

RAW_BITS = [f"raw_{bit}" for bit in range(9, -1, -1)]
CORE_BIT_NODES = [f"r{bit}" for bit in range(9, -1, -1)]
CORE_CURRENTS = {"i_core": "vdd", "i_ref": "vrefs"}
LOGIC_CURRENTS = {"i_logic": "vddl"}
WHOLE_CURRENTS = {**CORE_CURRENTS, **LOGIC_CURRENTS}
HELD_FIGURES = ["i_held"]


def frame_figures(currents):
    return list(currents) + ["t_start"] + RAW_BITS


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


def instance_pins(body):
    """{net: number of instance pins on it} of a subcircuit body."""
    pins = {}
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if not nodes:
            raise NetlistError(f"an instance without nodes: {line!r}")
        for node in nodes:
            pins[node] = pins.get(node, 0) + 1
    return pins


def wire_loads(body):
    """Capacitor lines, one a logic net, for its estimated wire: WIRE_BASE_FF plus
    WIRE_PIN_FF for every pin on it. Supplies get none. Returns (lines, total in fF)."""
    lines = []
    total = 0.0
    pins = instance_pins(body)
    for index, net in enumerate(sorted(pins)):
        if net in SUPPLY_NAMES:
            continue
        value = WIRE_BASE_FF + WIRE_PIN_FF * pins[net]
        lines.append(f"cwire{index} {net} VSS {value:.2f}f")
        total += value
    return lines, total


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
def frame_measurements(vdd, stop_ns, currents, bit_nodes=RAW_BITS):
    """Average supply currents over the first frame after reset, from the rising edge
    of its clock 0 to that of the next frame, and the raw code's bits after valid.
    currents maps each figure to its voltage source."""
    clock = CLOCK_NS * 1e-9
    saves = " ".join([f"{source}#branch" for source in currents.values()] + ["valid"] + bit_nodes)
    reads = "".join(f"meas tran {bit} find v({node}) at=$&t_read\necho \"{bit} = $&{bit}\"\n"
                    for bit, node in zip(RAW_BITS, bit_nodes))
    averages = "".join(f"meas tran {name} avg {source}#branch from=$&t_start to=$&t_stop\n"
                       f"echo \"{name} = $&{name}\"\n" for name, source in currents.items())
    return f"""save {saves}
tran 2n {stop_ns}n
meas tran t_valid when v(valid)={vdd / 2} rise=1
let t_start = t_valid - {VALID_CLOCK} * {clock:.6e}
let t_stop = t_start + {FRAME_CLOCKS * clock:.6e}
let t_read = t_valid + {clock / 2:.6e}
echo "t_start = $&t_start"
{averages}{reads}"""


def clock_sources(clock_node="clk"):
    """Clock and reset through their source impedances, with 1 ns edges."""
    clock = CLOCK_NS
    return f"""vclks clk_s 0 pulse(0 {{vdd}} {CLOCK_DELAY_NS}n 1n 1n {clock / 2 - 1:.3f}n {clock:.3f}n)
rclk clk_s {clock_node} 50
vrsts rst_s 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 1}n {{vdd}})
rrst rst_s rst_n 1k"""


def strobe_times_ns():
    """Middle of the falling clock edge of each bit's strobe, bit 9 first."""
    return [FRAME_START_NS + (FIRST_STROBE_CLOCK + index + 0.5) * CLOCK_NS for index in range(10)]


def pattern_source(code, vdd):
    """PWL of the comparator decisions that convert to code: each bit's level 1 ns
    after CMP_DELAY_NS past its strobe, held until the next decision."""
    if not 0 <= code < 1024:
        raise ValueError(f"code {code} is not a 10-bit code")
    points = ["0 0"]
    level = 0.0
    for strobe, bit in zip(strobe_times_ns(), f"{code:010b}"):
        start = strobe + CMP_DELAY_NS
        points.append(f"{start:.3f}n {level:g}")
        level = vdd * int(bit)
        points.append(f"{start + 1:.3f}n {level:g}")
    return f"pwl({' '.join(points)})"


def core_deck(header, netlist, root, vdd, vin=VIN):
    return f"""power core: the core for one frame with the controller in d_cosim
.include {header}
.include {netlist}

* SUPPLIES AND SOURCES
vdd vdd 0 {{vdd}}
vrefs vref_s 0 {{vref}}
rref vref_s vref 50
{clock_sources()}
vins vin_s 0 {vin}
rin vin_s vin 1k

* CONTROLLER AND CORE
vcal cal 0 0
vtreq treq 0 0
vmi3 mi3 0 0
vmi2 mi2 0 0
vmi1 mi1 0 0
vmi0 mi0 0 0
.model ctrl d_cosim simulation="ivlng" sim_args=["{root}/{COSIM_CONTROLLER}"]
.include {root}/{CONTROLLER_WIRING}
.include {root}/{CORE_WIRING}

.control
{frame_measurements(vdd, STOP_NS, CORE_CURRENTS, CORE_BIT_NODES)}.endc
.end
"""


def logic_instances(conversion_ports, gate_ports):
    # The clock reaches the logic through one kit buffer on the logic's supply, so
    # that the charge of its clock pins and wire comes from vddl, as from the macro's
    # clock tree, and not from the bench's source.
    conversion = instance_line("xconversion", "thusar_conversion", conversion_ports,
                               lambda port: logic_node(port, "vddl"))
    gate = instance_line("xgate", "thusar_clock_gate", gate_ports,
                         lambda port: logic_node(port, "vddl"))
    return f"""* WEIGHTS AND MODE INPUTS
* The held logic's outputs are static in conversion, so kit tie cells stand in for
* them at the nominal weights. Their own supply keeps them out of the logic's share.
vtie vtie 0 {{vdd}}
xhi hi vtie 0 sg13g2_tiehi
xlo lo vtie 0 sg13g2_tielo

* CONVERSION LOGIC AND THE HELD LOGIC'S CLOCK GATE
xclockroot clk {CLOCK_ROOT} vddl 0 sg13g2_buf_4
{conversion}
{gate}"""


def logic_includes(header, netlist):
    return f""".include {header}
.include {netlist}
.include frame_cells.spice
.include frame_logic.spice"""


def logic_deck(header, netlist, conversion_ports, gate_ports, vdd, code=PATTERN_CODE):
    return f"""power logic: the conversion logic as kit cells for one frame, loaded by phase_gen
{logic_includes(header, netlist)}

* KLU ran this deck in 27 minutes against 45 on the default solver, with the logic's
* current within 0.04 %. Its pivot order only failed with the extracted DAC in the deck.
.option klu

* SUPPLIES AND SOURCES
* phase_gen and the cmp buffer have their own supply: the core run counts them.
vddl vddl 0 {{vdd}}
vddp vddp 0 {{vdd}}
{clock_sources(CLOCK_ROOT)}
vpattern pattern 0 {pattern_source(code, vdd)}
xcmpb cmp pattern vddp 0 sg13g2_buf_1
xmodt mod vtie 0 sg13g2_tielo

{logic_instances(conversion_ports, gate_ports)}

* LOAD
* The logic drives phase_gen's inputs as in the core; its outputs are left open.
xpg track rx ra sx sa sp ota p2 irst mstb cstb flip
+ ca10 ca9 ca8 ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+ cb10 cb9 cb8 cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ prx prxb pra prab psx psxb psa psab ppk ppkb ptg ptgb paz pazb pci pcib prst prstb
+ pst pstb pfl pflb pen penb pcclk pmclk pp9 pp8 pp7 pp6 pp5 pp4 pn9 pn8 pn7 pn6 pn5 pn4
+ pd3 pd2 pd1 pd0 pdref vddp 0 phase_gen
.nodeset v(xpg.f1)=0 v(xpg.f2)=0 v(xpg.fln)=0

.control
{frame_measurements(vdd, STOP_NS, LOGIC_CURRENTS)}.endc
.end
"""


def whole_deck(header, netlist, root, conversion_ports, gate_ports, vdd, vin=VIN):
    return f"""power whole: core and conversion logic on transistors in one run, one frame
{logic_includes(header, netlist)}

* The frame keeps the default solver. KLU keeps the pivot order of the first time
* point for the whole run, and with the extracted DAC that order lost precision on a
* clock edge (timestep too small at clk).

* SUPPLIES AND SOURCES
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vrefs vref_s 0 {{vref}}
rref vref_s vref 50
{clock_sources(CLOCK_ROOT)}
vins vin_s 0 {vin}
rin vin_s vin 1k

{logic_instances(conversion_ports, gate_ports)}

* CORE
.include {root}/{CORE_WIRING}

.control
{frame_measurements(vdd, STOP_NS, WHOLE_CURRENTS)}.endc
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
    """Power in uW from the currents of the runs (ngspice's source currents are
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


def frame_code(frame, vdd, expected=PATTERN_CODE, tolerance=CODE_TOLERANCE):
    """Raw code of a frame from its bit levels; a code more than tolerance from the
    expected one means the runs did not convert the same frame, and fails."""
    code = 0
    for bit in RAW_BITS:
        level = frame[bit]
        if vdd * 0.1 < level < vdd * 0.9:
            raise FigureError(f"{bit} sits at {level:.3f} V, between the rails")
        code = 2 * code + (level > vdd / 2)
    if abs(code - expected) > tolerance:
        raise FigureError(f"the frame converted to {code}, not within {tolerance} of {expected}")
    return code


# RUN
def write_inputs(folder, root, netlist_path, kit_root):
    """The logic's subcircuits, each logic net with its wire load, and the kit cells
    that each deck lacks; returns the design and the conversion logic's wire in fF."""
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
        "frame": (["thusar_conversion", "thusar_clock_gate"],
                  ["sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1", "sg13g2_buf_4"], defined),
        "held": (["thusar_held"], ["sg13g2_tielo"], {}),
    }
    wire_ff = 0.0
    for deck, (logic, ties, present) in files.items():
        cells = needed_cells(logic + ties, design, kit, present)
        texts = []
        for name in logic:
            ports, body = design[name]
            if deck == "frame":
                loads, total = wire_loads(body)
                body = body + loads
                wire_ff += total
            texts.append(subcircuit_text(name, ports, body))
        (folder / f"{deck}_logic.spice").write_text("".join(texts))
        (folder / f"{deck}_cells.spice").write_text(
            "".join(subcircuit_text(name, *kit[name]) for name in cells))
    return design, wire_ff


def run_decks(folder, decks):
    """Every deck at once, one ngspice thread each; False if any fails."""
    runs = {}
    for deck in decks:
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
    return not failed


def main(argv):
    # --frame whole runs the core and the logic in one deck, to check the split once.
    if len(argv) != 3 or argv[1] != "--frame" or argv[2] not in ("split", "whole"):
        print("power: usage: python3 -m thusar.power --frame split|whole", file=sys.stderr)
        return 2
    whole = argv[2] == "whole"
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
        design, wire_ff = write_inputs(folder, root, netlist, kit_root)
        verilog = (root / SYNTH_VERILOG).read_text()
        held_directions = port_directions(verilog, "thusar_held")
        check_ties(design["thusar_conversion"][0], port_directions(verilog, "thusar_conversion"))
        if not (root / COSIM_CONTROLLER).is_file():
            raise NetlistError(f"{COSIM_CONTROLLER} is missing; run make rtl")
    except (OSError, NetlistError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1
    conversion_ports = design["thusar_conversion"][0]
    gate_ports = design["thusar_clock_gate"][0]
    decks = {"held.sp": held_deck(header, design["thusar_held"][0], held_directions)}
    if whole:
        decks["whole.sp"] = whole_deck(header, netlist, root, conversion_ports, gate_ports, vdd)
    else:
        decks["core.sp"] = core_deck(header, netlist, root, vdd)
        decks["logic.sp"] = logic_deck(header, netlist, conversion_ports, gate_ports, vdd)
    for name, text in decks.items():
        (folder / name).write_text(text)
    if not run_decks(folder, list(decks)):
        return 1

    try:
        held = read_figures(folder / "held.log", HELD_FIGURES)
        if whole:
            frame = read_figures(folder / "whole.log", frame_figures(WHOLE_CURRENTS))
            code = frame_code(frame, vdd)
        else:
            core = read_figures(folder / "core.log", frame_figures(CORE_CURRENTS))
            logic = read_figures(folder / "logic.log", frame_figures(LOGIC_CURRENTS))
            code = frame_code(core, vdd)
            frame_code(logic, vdd, tolerance=0)
            frame = {**core, **logic}
        figures = power_figures(frame, held, vdd, vref)
    except (OSError, FigureError) as problem:
        print(f"power: {problem}", file=sys.stderr)
        return 1
    print(f"raw_code = {code}")
    print(f"logic_wire_ff = {wire_ff:.1f}")
    for name in ("core_uw", "ref_uw", "logic_uw", "held_uw", "conv_uw"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
