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
    assert stage["b2"] == pytest.approx(1.85e-12, rel=0.01, abs=0)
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
    beta = handcalc.feedback(frequency, 0.5e-6, 0.0, 3e-6, 1e-12, 0.0, 1e-12, 0.0, 0.7e6, 3e-6, 1e-12, 9e6)
    assert beta.real[0] > 0
    assert abs(beta[0]) == pytest.approx(0.5e-6 * (1 / (1 / 9e6 + 1 / (0.7e6 + 1 / 3e-6)) - 1 / (3e-6 + 1 / 9e6)), rel=1e-6)


def test_mirror_transcapacitance_is_a_right_half_plane_zero():
    # With no capacitance on the nodes, the zero at gm/cdg lags the feedback by 45 degrees at its frequency.
    gm, cdg = 0.4e-6, 0.4e-12
    zero = gm / (2 * math.pi * cdg)
    values = dict(ga=3e-6, ca=0.0, gb=0.0, cb=0.0, c_pair=0.0, r1=0.7e6, gq2=3e-6, cq2=0.0, r2=9e6)
    beta = handcalc.feedback(numpy.array([1.0, zero]), gm, cdg, **values)
    assert numpy.degrees(numpy.angle(beta[1] / beta[0])) == pytest.approx(-45.0, abs=0.01)


def test_pair_coupling_matches_the_nodal_solution():
    frequency = 2e4
    s = 2j * math.pi * frequency
    gm, ga, ca, gb, cb, c_pair, r1, gq2, cq2, r2 = 0.4e-6, 3e-6, 2e-12, 0.0, 1.5e-12, 1.3e-12, 0.7e6, 3e-6, 2e-12, 9e6
    ya = ga + 1 / r2 + s * ca
    yb = gb + 1 / r2 + 1 / (r1 + 1 / (gq2 + s * cq2)) + s * cb
    nodes = numpy.linalg.solve(numpy.array([[ya + s * c_pair, -s * c_pair], [-s * c_pair, yb + s * c_pair]]), numpy.array([gm, gm]))
    beta = handcalc.feedback(numpy.array([frequency]), gm, 0.0, ga, ca, gb, cb, c_pair, r1, gq2, cq2, r2)
    assert beta[0] == pytest.approx(nodes[1] - nodes[0], rel=1e-9)
    uncoupled = handcalc.feedback(numpy.array([frequency]), gm, 0.0, ga, ca, gb, cb, 0.0, r1, gq2, cq2, r2)
    assert beta[0] != pytest.approx(uncoupled[0], rel=0.1)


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


EXTRACTED = """* The cells of bench handcalc
* bias
.subckt bias vdd vss ib_ref ib_cmp ib_tmr
xm1 nbias nbias vss vss sg13_hv_nmos w=40u l=8u
.ends bias

* refcore
.SUBCKT refcore vdd vss ib ampout pgate vref iref irdy
X$1 vref pgate vdd vdd sg13_hv_pmos w=3u l=112.5u
X$2 vref vss vss rppd w=0.5u l=8981u b=0
X$3 va va vss vss npn13G2
+ le=0.9u we=0.07u
.ENDS refcore

* divider
.subckt divider vdd vss hys tap
xr1 vdd tap vss rhigh w=0.5u l=100u
.ends divider
"""


def test_schematic_core_replaces_the_extracted_core():
    text = handcalc.schematic_core(EXTRACTED, root="/project")
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by benches/handcalc.py")
    for path in ("circuit/refcore.spice", "circuit/bandgap.spice", "circuit/npn_array.spice", "circuit/refamp.spice"):
        assert f".include /project/{path}" in lines
    assert not any(word in text for word in ("X$", "refcore vdd", "le=0.9u"))
    assert ".subckt bias vdd vss ib_ref ib_cmp ib_tmr" in lines
    assert ".subckt divider vdd vss hys tap" in lines
    assert ".ends divider" in lines


def test_schematic_core_drops_the_schematic_subcircuits_too():
    schematic = EXTRACTED.replace(".SUBCKT refcore", ".subckt bandgap vdd vss\nxr3 vref vss vss rppd\n.ends bandgap\n.SUBCKT refcore")
    text = handcalc.schematic_core(schematic, root="/project")
    assert ".subckt bandgap" not in text and "xr3" not in text
    assert ".subckt bias vdd vss ib_ref ib_cmp ib_tmr" in text


def test_schematic_core_needs_the_core():
    without = EXTRACTED.replace("refcore", "other")
    with pytest.raises(measure.MeasureError):
        handcalc.schematic_core(without, root="/project")


def test_unit_counts_come_from_the_schematic(tmp_path):
    (tmp_path / "circuit").mkdir()
    array = ".subckt npn_array q1 q2 vss\n" + "xq1_001 q1 q1 vss vss npn13G2\n" * 2 + "xq2_001 q2 q2 vss vss npn13G2\n" * 7 + ".ends\n"
    (tmp_path / "circuit" / "npn_array.spice").write_text(array)
    assert handcalc.schematic_counts(str(tmp_path)) == {"q1": 2, "q2": 7}
    with pytest.raises(measure.MeasureError):
        handcalc.unit_counts(EXTRACTED)


def test_operating_point_on_the_schematic_and_loop_on_the_netlist():
    loop_bench = f"{handcalc.ROOT}/benches/loop.sp"
    point, loop = handcalc.decks("header.spice", "extracted.spice", "schematic.spice", loop_bench)
    assert ".include schematic.spice" in point and "extracted.spice" not in point
    assert ".include extracted.spice" in loop and "schematic.spice" not in loop
    assert "\nop\n" in point and "ac dec" not in point
    assert "hand_pair_plus_gm" in point and "hand_" not in loop and "ac dec" in loop


WIRED = """* refcore, extracted
.subckt refcore vdd vss ib ampout pgate vref iref irdy
C0 va vss 30f
C1 vss vb 10f
C2 va vb 4f
C3 va xamplifier_tail 8f
C4 pgate ampout 5f
C5 pgate vdd 7f
C6 r2a_node_001 vss 9f
C7 r1_node_002 r1_node_003 6f
C8 rz_node_001 vdd 3f
C9 xamplifier_stage1 vss 2f
.ends refcore
.subckt divider vdd vss hys tap
C0 va vss 1p
.ends divider
"""


def test_wiring_joins_each_capacitor_to_its_value():
    added = handcalc.wiring(WIRED)
    femto = {name: round(value * 1e15, 6) for name, value in added.items()}
    assert femto == {"ca": 33.0, "cb": 10.0, "c_pair": 6.0, "cl": 7.0, "c1": 3.0}


def test_wiring_of_a_schematic_is_the_estimated_pgate_wire():
    assert handcalc.wiring(EXTRACTED) == {"cl": handcalc.PGATE_WIRE}


@pytest.mark.parametrize("text, value", [("1.8e-14", 1.8e-14), ("30f", 30e-15), ("2.5P", 2.5e-12), ("1meg", 1e6), (".5u", 0.5e-6)])
def test_spice_number(text, value):
    assert handcalc.spice_number(text) == pytest.approx(value)


def test_wiring_fails_on_a_garbled_capacitor():
    with pytest.raises(measure.MeasureError):
        handcalc.wiring(WIRED.replace("C9 xamplifier_stage1 vss 2f", "C9 xamplifier_stage1 vss 2q"))
    with pytest.raises(measure.MeasureError):
        handcalc.wiring(WIRED.replace("C9 xamplifier_stage1 vss 2f", "C9 xamplifier_stage1"))
