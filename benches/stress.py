"""Largest gate, drain and bulk voltages of every sg13_hv device of the macro, through power-up, fall and step."""

import os
import sys

import numpy

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "circuit/chrono_warden.spice"
WORST_FILE = "stress_worst.txt"

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
# Kit devices without a MOS inside, which the walk passes over
PASSIVE = ("rppd", "rhigh", "cap_cmim", "npn13g2")
GROUND = ("0", "gnd")

# The bench's top, as in the other decks
DUT = ("xdut", ("vdd", "0", "rst_n", "rail_ok"), "chrono_warden")

# Terminal pairs of each figure, as (positive, negative) among drain, gate, source and bulk
FIGURES = {
    "vgs_max_v": (1, 2),
    "vds_max_v": (0, 2),
    "vgd_max_v": (1, 0),
    "vbs_max_v": (3, 2),
}


class StressError(measure.MeasureError):
    pass


# Netlist

def logical_lines(text):
    """Lines with comments dropped and continuations joined, lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"a continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_circuits(text, circuits=None):
    """Subcircuits by name, each with its ports and its x instances as (name, nodes, model)."""
    circuits = {} if circuits is None else circuits
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current[0]}")
            if len(words) < 3:
                raise StressError(f"a subcircuit without ports: {line}")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(f"an .ends outside any subcircuit: {line}")
            circuits[current[0]] = {"ports": current[1], "instances": current[2]}
            current = None
        elif "=" in words[0]:
            raise StressError(f"parameters without an instance: {line}")
        elif words[0][0] in "mn" and current is not None:
            raise StressError(f"a transistor outside the kit's subcircuits: {line}")
        elif words[0].startswith("x") and current is not None:
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 2:
                raise StressError(f"an instance without nodes or model: {line}")
            current[2].append((words[0], terminals[:-1], terminals[-1]))
        elif words[0].startswith("."):
            if words[0] in (".include", ".inc", ".lib"):
                raise StressError(f"the netlist includes another file, which the walk does not follow: {line}")
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return circuits


def devices(circuits, top=DUT):
    """Every MOS below the top instance, as (path, model, [drain, gate, source, bulk] vector names)."""
    found = []

    def walk(path, model, nodes):
        circuit = circuits.get(model)
        if circuit is None:
            raise StressError(f"{path}: no subcircuit {model}")
        if len(nodes) != len(circuit["ports"]):
            raise StressError(f"{path}: {len(nodes)} nodes for the {len(circuit['ports'])} ports of {model}")
        mapping = dict(zip(circuit["ports"], nodes))

        def node(name):
            if name in GROUND:
                return "0"
            return mapping.get(name, f"{path}.{name}")

        for name, terminals, kind in circuit["instances"]:
            child = f"{path}.{name}"
            if kind in MOS:
                if len(terminals) != 4:
                    raise StressError(f"{child}: {len(terminals)} nodes for a MOS")
                found.append((child, kind, [node(terminal) for terminal in terminals]))
            elif kind in PASSIVE:
                continue
            else:
                walk(child, kind, [node(terminal) for terminal in terminals])

    name, nodes, model = top
    walk(name, model, ["0" if node in GROUND else node for node in nodes])
    if not found:
        raise StressError("the netlist has no sg13_hv MOS")
    return found


def nodes_of(found):
    return sorted({node for _, _, terminals in found for node in terminals if node != "0"})


# Figures

def worst(found, table):
    """Largest magnitude of each figure over every device and time point, with its device and time."""
    time = measure.column(table, "time")
    ground = numpy.zeros_like(time)

    def voltage(node):
        if node == "0":
            return ground
        name = f"v({node})"
        if name not in table:
            raise StressError(f"node {node} is not among the saved vectors")
        return table[name]

    figures, places = {}, {}
    for figure, (plus, minus) in FIGURES.items():
        best = None
        for path, _, terminals in found:
            magnitude = numpy.abs(voltage(terminals[plus]) - voltage(terminals[minus]))
            index = int(numpy.argmax(magnitude))
            if best is None or magnitude[index] > best[0]:
                best = (float(magnitude[index]), path, float(time[index]))
        figures[figure] = best[0]
        places[figure] = (best[1], best[2])
    return figures, places


def released(table, moments, share=0.9):
    """Fails unless the run reached its end with reset released at each moment, so that the scenario ran as planned."""
    time = measure.column(table, "time")
    if time[-1] < STOP * (1 - 1e-6):
        raise StressError(f"the run stopped at {1e6 * time[-1]:.1f} us")
    rail = measure.column(table, "v(vdd)")
    reset = measure.fraction(rail, measure.column(table, "v(rst_n)"))
    for moment in moments:
        if measure.value_at(time, reset, moment) < share:
            raise StressError(f"reset is not released at {1e6 * moment:.0f} us")


# Deck

# Power-up, release, a 1 V/us fall to 2.7 V and back, a second release, then the 200 mV step
FALL_START = 0.4e-3
STEP_START = 0.75e-3
STEP_LENGTH = 50e-6
STOP = 0.9e-3


def deck(header, netlist, vectors):
    saved = " ".join(f"v({node})" for node in vectors)
    return f"""* chrono-warden device voltages
.include {header}
.include {netlist}
.include {os.path.join(ROOT, TOP)}
xdut vdd 0 rst_n rail_ok chrono_warden

.param fall_start={FALL_START} step_start={STEP_START} step_length={STEP_LENGTH}
vsupply source 0 pwl(0 0 10u {{vdd}} {{fall_start}} {{vdd}} {{fall_start + (vdd - 2.7) * 1u}} 2.7
+ {{fall_start + (vdd - 2.7) * 1u + 20u}} 2.7 {{fall_start + 2 * (vdd - 2.7) * 1u + 20u}} {{vdd}}
+ {{step_start}} {{vdd}} {{step_start + 10n}} {{vdd - 0.2}} {{step_start + step_length}} {{vdd - 0.2}}
+ {{step_start + step_length + 10n}} {{vdd}} {STOP} {{vdd}})
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f

.control
save {saved}
tran 0.1u {STOP} 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata stress.txt {saved}
.endc
.end
"""


def report(figures, places):
    """One line a figure with its device and time, kept free of "name = value" so that it is not read as a figure."""
    return "".join(f"{figure}: {value:.4f} V on {places[figure][0]} at {1e6 * places[figure][1]:.3f} us\n"
                   for figure, value in figures.items())


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("stress: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        circuits = {}
        for path in (netlist, os.path.join(ROOT, TOP)):
            with open(path) as handle:
                read_circuits(handle.read(), circuits)
        found = devices(circuits)
        vectors = ["vdd", "rst_n"] + [node for node in nodes_of(found) if node not in ("vdd", "rst_n")]
        measure.simulate(folder, "stress", deck(header, netlist, vectors))
        table = measure.read_table(os.path.join(folder, "stress.txt"))
        released(table, (FALL_START - 1e-6, STEP_START - 1e-6))
        figures, places = worst(found, table)
    except (OSError, measure.MeasureError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2
    text = report(figures, places)
    with open(os.path.join(folder, WORST_FILE), "w") as handle:
        handle.write(f"# {len(found)} sg13_hv devices\n" + text)
    sys.stderr.write(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
