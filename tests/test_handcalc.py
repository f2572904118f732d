import math

import numpy
import pytest

import handcalc
import measure

# Miller Compensation of a Two-Pole Op Amp, steps 1 to 7
WORKED = {"gm1": 1.0, "gm2": 40e-3, "r1": 15.92e3, "rl": 31.83e3, "c1": 100e-12, "cl": 5e-12, "cc": 30e-12}


def test_worked_solution_poles_without_rz():
    stage = handcalc.amplifier(rz=0.0, **WORKED)
    assert stage["b1"] == pytest.approx(611e-6, rel=0.01)
    assert stage["b2"] == pytest.approx(1.85e-12, rel=0.01)
    assert stage["poles_hz"][0].real == pytest.approx(260, rel=0.01)
    assert stage["poles_hz"][1].real == pytest.approx(52.6e6, rel=0.01)
    assert stage["zero_hz"] == pytest.approx(-212e6, rel=0.01)


def test_worked_solution_margins():
    stage = handcalc.amplifier(rz=0.0, **WORKED)
    poles = stage["poles_hz"]

    # step 6 takes the crossover at A0 f'P1 = 26 MHz and reads the phase there
    crossover = 1e5 * abs(poles[0])
    assert crossover == pytest.approx(26.0e6, rel=0.01)
    phase = numpy.degrees(numpy.angle(handcalc.response(1e5, poles, [], [crossover])[0]))
    assert 180 + phase == pytest.approx(63.7, abs=0.3)
    phase = numpy.degrees(numpy.angle(handcalc.response(1e5, poles, [stage["zero_hz"]], [crossover])[0]))
    assert 180 + phase == pytest.approx(56.7, abs=0.3)

    # the exact crossover lies lower, at 23.7 MHz, where the second pole has already cut the gain
    frequency = numpy.logspace(0, 10, 4001)
    figures = measure.margins(frequency, handcalc.response(1e5, poles, [], frequency))
    assert figures["ugf_hz"] == pytest.approx(23.7e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(65.75, abs=0.2)


def test_nulling_resistor_moves_the_zero_to_the_left():
    rz = 2.0 / WORKED["gm2"]
    stage = handcalc.amplifier(rz=rz, **WORKED)
    assert stage["zero_hz"] == pytest.approx(1 / (2 * math.pi * WORKED["cc"] * (rz - 1 / WORKED["gm2"])))
    assert stage["zero_hz"] > 0
    assert len(stage["poles_hz"]) == 3


def test_response_against_node_equations():
    values = dict(WORKED, rz=300.0)
    stage = handcalc.amplifier(**values)
    frequency = numpy.array([1e3, 1e6, 3e7])
    s = 2j * math.pi * frequency
    admittance = s * values["cc"] / (1 + s * values["rz"] * values["cc"])
    exact = []
    for k in range(len(s)):
        matrix = numpy.array([[1 / values["r1"] + s[k] * values["c1"] + admittance[k], -admittance[k]],
                              [values["gm2"] - admittance[k], 1 / values["rl"] + s[k] * values["cl"] + admittance[k]]])
        node, out = numpy.linalg.solve(matrix, numpy.array([-values["gm1"], 0.0]))
        exact.append(out)
    predicted = handcalc.response(stage["gain"], stage["poles_hz"], [stage["zero_hz"]], frequency)
    assert predicted == pytest.approx(numpy.array(exact), rel=1e-6)


def test_feedback_is_positive_when_node_b_is_higher():
    frequency = numpy.array([1.0])
    beta = handcalc.feedback(frequency, 0.5e-6, 3e-6, 1e-12, 0.0, 1e-12, 0.7e6, 3e-6, 1e-12, 9e6)
    assert beta.real[0] > 0
    assert abs(beta[0]) == pytest.approx(0.5e-6 * (1 / (1 / 9e6 + 1 / (0.7e6 + 1 / 3e-6)) - 1 / (3e-6 + 1 / 9e6)), rel=1e-6)


@pytest.mark.parametrize("hand, simulated", [({"pm_deg": 60.0, "ugf_hz": 2e4}, {"pm_deg": 64.0, "ugf_hz": 1e4}),
                                             ({"pm_deg": 64.0, "ugf_hz": 1e4}, {"pm_deg": 60.0, "ugf_hz": 2e4})])
def test_compare_in_both_orders(hand, simulated):
    errors = handcalc.compare(hand, simulated)
    assert errors["pm_err_deg"] == pytest.approx(4.0)
    assert errors["ugf_err_pct"] == pytest.approx(100.0 if hand["ugf_hz"] > simulated["ugf_hz"] else 50.0)


def test_compare_fails_without_a_crossover():
    with pytest.raises(measure.MeasureError):
        handcalc.compare({"pm_deg": 60.0}, {"pm_deg": 60.0, "ugf_hz": 1e4})


def test_read_point():
    assert handcalc.read_point("x\nhand_gm1 = 5.0E-07\nother = 1\n") == {"gm1": 5e-7}
    with pytest.raises(measure.MeasureError):
        handcalc.read_point("hand_gm1 = 5.0E-07x\n")


def test_unit_counts_follow_the_netlist():
    netlist = ".subckt npn_array q1 q2 vss\n" + "xq1_001 q1 q1 vss vss npn13G2\n" * 3 + "xq2_001 q2 q2 vss vss npn13G2\n" * 5
    assert handcalc.unit_counts(netlist) == {"q1": 3, "q2": 5}
    with pytest.raises(measure.MeasureError):
        handcalc.unit_counts(netlist.replace("xq2_", "xq3_"))
