"""Hand prediction of the reference loop from the typical operating point, against ngspice's loop gain."""

import math
import os
import re
import sys

import numpy

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The reference core's schematic, for the operating point. An extracted core is flat and renumbers
# its devices, so the prediction reads its devices in the schematic of the same corner.
CORE = "refcore"
CORE_CELLS = ("refcore", "bandgap", "refamp", "npn_array")
CORE_SCHEMATIC = ("circuit/refcore.spice", "circuit/bandgap.spice", "circuit/npn_array.spice", "circuit/refamp.spice")
NPN_SCHEMATIC = "circuit/npn_array.spice"

# Devices whose operating point the prediction reads, by their place in the loop bench
AMPLIFIER = "xreference.xamplifier"
BANDGAP = "xreference.xbandgap"
PMOS, NMOS = "nsg13_hv_pmos", "nsg13_hv_nmos"
DEVICES = {
    "pair_plus": f"n.{AMPLIFIER}.xinput_plus.{PMOS}",
    "pair_minus": f"n.{AMPLIFIER}.xinput_minus.{PMOS}",
    "sink": f"n.{AMPLIFIER}.xsink_plus.{NMOS}",
    "cascode": f"n.{AMPLIFIER}.xcascode_plus.{NMOS}",
    "load": f"n.{AMPLIFIER}.xload_stage1.{PMOS}",
    "load_diode": f"n.{AMPLIFIER}.xload_mirror.{PMOS}",
    "cascode_mirror": f"n.{AMPLIFIER}.xcascode_minus.{NMOS}",
    "second": f"n.{AMPLIFIER}.xsecond.{PMOS}",
    "sink_out": f"n.{AMPLIFIER}.xsink_out.{NMOS}",
    "mirror_a": f"n.{BANDGAP}.xma.{PMOS}",
    "mirror_b": f"n.{BANDGAP}.xmb.{PMOS}",
    "mirror_c": f"n.{BANDGAP}.xmc.{PMOS}",
    "copy_ref": f"n.{BANDGAP}.xmiref.{PMOS}",
    "copy_ready": f"n.{BANDGAP}.xmirdy.{PMOS}",
    "start_sense": f"n.{BANDGAP}.xstart_sense.{PMOS}",
}
MOS_VALUES = ("gm", "gmb", "gds", "cgg", "cdd", "cdg")
UNITS = {"q1": f"q.{BANDGAP}.xq.xq1_001.qnpn13g2", "q2": f"q.{BANDGAP}.xq.xq2_001.qnpn13g2"}
NPN_VALUES = ("gm", "cbe", "cbep", "cbcp")
RESISTORS = {"rz": f"n.{AMPLIFIER}.xzero.nr1", "r_one": f"n.{BANDGAP}.xr1.nr1", "r_two": f"n.{BANDGAP}.xr2a.nr1"}
RESISTOR_VALUES = ("r_dc", "a1", "p1")
CAPACITOR = f"c.{AMPLIFIER}.xmiller.c1"

# rppd parasitics per end of the kit's model card (ca, cp) and each npn13G2 unit's substrate capacitor,
# which the collector reaches only through its collector-substrate junction (cbcp)
RPPD_AREA = 90e-18 / 1e-12
RPPD_PERIMETER = 25e-18 / 1e-6
NPN_SUBSTRATE = 2.30e-14 - 1.50e-15
PGATE_WIRE = 20e-15

# Nets of the drawn core on the loop, and the value of the prediction that each one's capacitance joins
WIRED_NETS = {"pgate": "cl", "ampout": "cl", "va": "ca", "vb": "cb", "xbandgap_q2": "cq2",
              "xamplifier_stage1": "c1", "xamplifier_mirror": "c_mirror"}
# Drawn resistor units, named after their resistor, and the values at the resistor's ends on the loop
WIRED_CHAINS = {"r2a": ("ca",), "r2b": ("cb",), "r1": ("cb", "cq2"), "rz": ("c1",)}
TAIL = "xamplifier_tail"


# Two-node analysis

def amplifier(gm1, gm2, r1, rl, c1, cl, cc, rz):
    """Poles, zero and gain of the two-stage Miller amplifier with Cc in series with Rz.

    The denominator is that of the worked solution (Miller Compensation of a Two-Pole Op Amp,
    step 3), extended by Rz, which adds the s^3 term and moves the zero to 1/(Cc (1/gm2 - Rz)).
    A zero or pole frequency is positive in the left half-plane, and a complex pair comes as two
    complex frequencies.
    """
    b1 = c1 * r1 + cl * rl + cc * (gm2 * r1 * rl + r1 + rl) + cc * rz
    b2 = r1 * rl * (c1 * cl + cc * (c1 + cl)) + rz * cc * (c1 * r1 + cl * rl)
    b3 = r1 * rl * rz * cc * c1 * cl
    coefficients = [b3, b2, b1, 1.0] if b3 > 0 else [b2, b1, 1.0]
    poles = sorted(-numpy.roots(coefficients) / (2 * math.pi), key=abs)
    zero = 1.0 / (2 * math.pi * cc * (rz - 1.0 / gm2))
    return {"gain": gm1 * gm2 * r1 * rl, "b1": b1, "b2": b2, "b3": b3, "poles_hz": poles, "zero_hz": zero}


def response(gain, poles_hz, zeros_hz, frequency):
    s = 1j * numpy.asarray(frequency)
    value = numpy.full(s.shape, gain, dtype=complex)
    for zero in zeros_hz:
        value *= 1 + s / zero
    for pole in poles_hz:
        value /= 1 + s / pole
    return value


def feedback(frequency, gm_mirror, cdg_mirror, ga, ca, gb, cb, c_pair, r1, gq2, cq2, r2):
    """Mirror gate to the amplifier's differential input, through the two diode nodes of the core.

    Each mirror's gate-drain transcapacitance puts a right-half-plane zero at gm/cdg in its output
    current. The pair's gates and wells sit on the tail, which follows the common mode of va and vb,
    so the pair ties the two nodes together through half a gate's capacitance.
    """
    s = 2j * math.pi * numpy.asarray(frequency)
    source = gm_mirror - s * cdg_mirror
    node_a = ga + 1.0 / r2 + s * ca
    diode_b = r1 + 1.0 / (gq2 + s * cq2)
    node_b = gb + 1.0 / r2 + 1.0 / diode_b + s * cb
    coupling = s * c_pair
    return source * (node_a - node_b) / (node_a * node_b + coupling * (node_a + node_b))


def predict(point, frequency):
    """The hand loop gain and its figures from the operating point's small-signal values."""
    stage = amplifier(point["gm1"], point["gm2"], point["r1"], point["rl"], point["c1"], point["cl"], point["cc"], point["rz"])
    forward = response(stage["gain"], stage["poles_hz"], [stage["zero_hz"]], frequency)
    # Half of the signal passes the load's mirror node, which gives a pole there and a zero at twice it.
    mirror_pole = point["g_mirror"] / (2 * math.pi * point["c_mirror"])
    forward = forward * response(1.0, [mirror_pole], [2 * mirror_pole], frequency)
    loop = forward * feedback(frequency, point["gm_mirror"], point["cdg_mirror"], point["ga"], point["ca"], point["gb"],
                              point["cb"], point["c_pair"], point["r_one"], point["gq2"], point["cq2"], point["r_two"])
    figures = measure.margins(numpy.asarray(frequency), loop)
    figures.update({"p1_hz": abs(stage["poles_hz"][0]), "p2_hz": abs(stage["poles_hz"][1]), "z_hz": stage["zero_hz"]})
    return figures


def compare(hand, simulated):
    for name in ("pm_deg", "ugf_hz"):
        for side, figures in (("hand", hand), ("ngspice", simulated)):
            if name not in figures:
                raise measure.MeasureError(f"the {side} loop gain has no {name}")
    return {
        "pm_err_deg": abs(hand["pm_deg"] - simulated["pm_deg"]),
        "ugf_err_pct": 100.0 * abs(hand["ugf_hz"] / simulated["ugf_hz"] - 1.0),
    }


# Operating point

def read_point(log):
    """The `name = value` lines that the deck echoes, as floats; a missing or garbled one fails."""
    values = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*hand_(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise measure.MeasureError(f"unreadable value in: {line.strip()}") from None
    return values


def probes():
    """(name, ngspice expression) for every value the prediction reads."""
    items = [(f"{role}_{value}", f"@{path}[{value}]") for role, path in DEVICES.items() for value in MOS_VALUES]
    items += [(f"{unit}_{value}", f"@{path}[{value}]") for unit, path in UNITS.items() for value in NPN_VALUES]
    items += [(f"{name}_{value}", f"@{path}[{value}]") for name, path in RESISTORS.items() for value in RESISTOR_VALUES]
    items.append(("cc", f"@{CAPACITOR}[capacitance]"))
    return items


def resistor_end(point, name):
    """Capacitance at one end of an rppd resistor, from the areas that the model reports."""
    return RPPD_AREA * point[f"{name}_a1"] + RPPD_PERIMETER * point[f"{name}_p1"]


def unit_counts(netlist):
    """How many npn units each diode of the core has, counted in an npn array's netlist."""
    counts = {unit: len(re.findall(rf"^x{unit}_\d+ ", netlist, re.MULTILINE)) for unit in UNITS}
    if not all(counts.values()):
        raise measure.MeasureError("the netlist has no npn units for " + ", ".join(unit for unit, count in counts.items() if not count))
    return counts


def schematic_counts(root=ROOT):
    """The npn units of each diode in the schematic, which the operating point simulates."""
    with open(os.path.join(root, NPN_SCHEMATIC)) as handle:
        return unit_counts(handle.read())


def series(first, second):
    return first * second / (first + second)


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value with its scale letters, as a float; anything else fails."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALES[found.group(2)]


def core_capacitors(netlist):
    """(first net, second net, farads) of every capacitor inside the reference core's subcircuit."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt" and len(words) > 1 and words[1].lower() == CORE
        elif inside and keyword.startswith("c"):
            try:
                yield words[1], words[2], spice_number(words[3])
            except (IndexError, ValueError):
                raise measure.MeasureError(f"unreadable capacitor in the reference core: {line.strip()}") from None


def chain(net):
    """The resistor whose units a net joins, or None."""
    found = re.fullmatch(r"(\w+)_node_\d+", net)
    return found.group(1) if found else None


def wiring(netlist):
    """What the capacitors of the simulated netlist's reference core add to the prediction's values.

    A capacitor to the tail joins the coupling of va and vb as the pair's gates do, and a uniform RC
    line loads each end with a third of its capacitance. A capacitor across one resistor's units, or
    between pgate and ampout, which the probe joins, loads nothing. A core without capacitors of its
    own is a schematic, and only the estimated wire on pgate is added.
    """
    added = {}
    for first, second, value in core_capacitors(netlist):
        ends = {first, second}
        chains = {chain(net) for net in ends}
        if ends == {"va", "vb"}:
            shares = [("c_pair", 1.0)]
        elif TAIL in ends and ends & {"va", "vb"}:
            shares = [("c_pair", 0.25)]
        elif len(chains) == 1 and None not in chains or ends == {"pgate", "ampout"}:
            shares = []
        else:
            shares = [(WIRED_NETS[net], 1.0) for net in ends if net in WIRED_NETS]
            shares += [(name, 1.0 / 3.0) for name in chains if name in WIRED_CHAINS for name in WIRED_CHAINS[name]]
        for name, share in shares:
            added[name] = added.get(name, 0.0) + share * value
    return added or {"cl": PGATE_WIRE}


def small_signal(point, counts, wires):
    """The two-node and feedback network values from the operating point, with the wiring's capacitance."""
    value = point.get
    fold = value("sink_gds") + value("pair_plus_gds")
    cascode = value("cascode_gm") + value("cascode_gmb") + value("cascode_gds")
    stage_one = value("load_gds") + value("cascode_gds") * fold / (cascode + fold)
    gates = ("mirror_a", "mirror_b", "mirror_c", "copy_ref", "copy_ready", "start_sense")
    q1_count, q2_count = counts["q1"], counts["q2"]
    unit = {name: value(f"{name}_cbe") + value(f"{name}_cbep") + series(value(f"{name}_cbcp"), NPN_SUBSTRATE) for name in UNITS}
    values = {
        "gm1": 0.5 * (value("pair_plus_gm") + value("pair_minus_gm")),
        "gm2": value("second_gm"),
        "r1": 1.0 / stage_one,
        "rl": 1.0 / (value("second_gds") + value("sink_out_gds")),
        "c1": value("second_cgg") + abs(value("load_cdd")) + abs(value("cascode_cdd")) + resistor_end(point, "rz"),
        "cl": sum(value(f"{gate}_cgg") for gate in gates) + abs(value("second_cdd")) + abs(value("sink_out_cdd")),
        "cc": value("cc"),
        "rz": value("rz_r_dc"),
        "g_mirror": value("load_diode_gm") + value("load_diode_gds") + value("cascode_mirror_gds"),
        "c_mirror": value("load_diode_cgg") + value("load_cgg") + abs(value("load_diode_cdd")) + abs(value("cascode_mirror_cdd")),
        "gm_mirror": 0.5 * (value("mirror_a_gm") + value("mirror_b_gm")),
        "cdg_mirror": 0.5 * (abs(value("mirror_a_cdg")) + abs(value("mirror_b_cdg"))),
        "ga": q1_count * value("q1_gm") + value("mirror_a_gds"),
        "ca": abs(value("mirror_a_cdd")) + q1_count * unit["q1"] + 2.0 / 3.0 * resistor_end(point, "r_two"),
        "gb": value("mirror_b_gds"),
        "cb": abs(value("mirror_b_cdd")) + 2.0 / 3.0 * resistor_end(point, "r_two") + resistor_end(point, "r_one"),
        "c_pair": 0.25 * (value("pair_plus_cgg") + value("pair_minus_cgg")),
        "r_one": value("r_one_r_dc"),
        "gq2": q2_count * value("q2_gm"),
        "cq2": q2_count * unit["q2"] + resistor_end(point, "r_one"),
        "r_two": value("r_two_r_dc"),
    }
    for name, capacitance in wires.items():
        values[name] += capacitance
    return values


def schematic_core(netlist, root=ROOT):
    """The simulated netlist with the reference core's subcircuits replaced by includes of its schematic."""
    lines, skipping, depth, found = [], False, 0, False
    for line in netlist.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
                skipping = depth > 0
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in CORE_CELLS:
            found = found or words[1].lower() == CORE
            skipping, depth = True, 1
            continue
        lines.append(line)
    if not found:
        raise measure.MeasureError(f"the netlist has no {CORE} subcircuit")
    if skipping:
        raise measure.MeasureError("a subcircuit of the reference core has no .ends")
    includes = [f".include {os.path.join(root, path)}" for path in CORE_SCHEMATIC]
    heading = ["* Generated by benches/handcalc.py: the simulated cells with the reference core's schematic"]
    return "\n".join(heading + includes + lines) + "\n"


def decks(header, netlist, schematic, loop_bench):
    """The operating-point deck on the schematic core and the loop deck on the simulated netlist."""
    with open(loop_bench) as handle:
        body = handle.read()
    circuit = body[body.index("\n") + 1:body.index(".control")]
    control = body[body.index(".control"):body.index(".endc")]
    settle = control[:control.index("set wr_singlescale")]
    echoes = "\n".join(f"let value = {expression}\necho \"hand_{name} = $&value\"" for name, expression in probes())
    point = f"* handcalc operating point\n.include {header}\n.include {schematic}\n{circuit}{settle}{echoes}\n.endc\n.end\n"
    loop = f"* handcalc loop gain\n.include {header}\n.include {netlist}\n{circuit}{control}.endc\n.end\n"
    return point, loop


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("handcalc: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    loop_bench = os.path.join(ROOT, "benches", "loop.sp")
    try:
        with open(netlist) as handle:
            text = handle.read()
        schematic = os.path.join(folder, "schematic.spice")
        with open(schematic, "w") as handle:
            handle.write(schematic_core(text))
        point_deck, loop_deck = decks(header, netlist, schematic, loop_bench)
        point = read_point(measure.simulate(folder, "operating_point", point_deck))
        missing = [name for name, _ in probes() if name not in point]
        if missing:
            raise measure.MeasureError(f"the operating point lacks {', '.join(missing[:4])}")
        measure.simulate(folder, "loop_gain", loop_deck)
        voltage = measure.read_table(os.path.join(folder, "voltage.txt"))
        current = measure.read_table(os.path.join(folder, "current.txt"))
        frequency = numpy.real(voltage["frequency"])
        names = ("i(vprobe)", "v(ampout)")
        simulated = measure.margins(frequency, measure.tian([voltage[n] for n in names], [current[n] for n in names]))
        hand = predict(small_signal(point, schematic_counts(), wiring(text)), frequency)
        figures = compare(hand, simulated)
    except (OSError, measure.MeasureError) as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 2
    figures.update({"p1_hz": hand["p1_hz"], "p2_hz": hand["p2_hz"], "z_hz": hand["z_hz"],
                    "pm_hand_deg": hand["pm_deg"], "pm_ngspice_deg": simulated["pm_deg"],
                    "ugf_hand_hz": hand["ugf_hz"], "ugf_ngspice_hz": simulated["ugf_hz"]})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
