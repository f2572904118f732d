"""Hand prediction of the reference loop from the typical operating point, against ngspice's loop gain."""

import math
import os
import re
import subprocess
import sys

import numpy

import measure

# Devices whose operating point the prediction reads, by their place in the loop bench
AMPLIFIER = "xreference.xamplifier"
BANDGAP = "xreference.xbandgap"
ROLES = {
    "pair": f"n.{AMPLIFIER}.xpair_minus.nsg13_hv_pmos",
    "second": f"n.{AMPLIFIER}.xsecond.nsg13_hv_pmos",
    "sink": f"n.{AMPLIFIER}.xsink.nsg13_hv_nmos",
    "mirror": f"n.{BANDGAP}.xmirror_a.nsg13_hv_pmos",
}
NODE_ONE = ()
PARAMETERS = ("gm", "gds", "cgg", "cdd", "cjd")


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


def feedback(frequency, gm_mirror, ga, ca, gb, cb, r1, gq2, cq2, r2):
    """Mirror gate to the amplifier's differential input, through the two diode nodes of the core."""
    s = 2j * math.pi * numpy.asarray(frequency)
    node_a = 1.0 / (ga + 1.0 / r2 + s * ca)
    diode_b = r1 + 1.0 / (gq2 + s * cq2)
    node_b = 1.0 / (gb + 1.0 / r2 + 1.0 / diode_b + s * cb)
    return gm_mirror * (node_b - node_a)


def predict(point, frequency):
    """The hand loop gain and its figures from the operating point's small-signal values."""
    stage = amplifier(point["gm1"], point["gm2"], point["r1"], point["rl"], point["c1"], point["cl"], point["cc"], point["rz"])
    forward = response(stage["gain"], stage["poles_hz"], [stage["zero_hz"]], frequency)
    loop = forward * feedback(frequency, point["gm_mirror"], point["ga"], point["ca"], point["gb"], point["cb"],
                              point["r_one"], point["gq2"], point["cq2"], point["r_two"])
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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("handcalc: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    raise SystemExit("handcalc: the operating-point read-out is not wired yet")


if __name__ == "__main__":
    sys.exit(main())
