import os

import pytest

import bare
import loop_bare

ROOT = os.path.join(os.path.dirname(__file__), "..")


def amplifier():
    with open(os.path.join(ROOT, "circuit", "refamp.spice")) as handle:
        return handle.read()


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_rz_is_shorted_onto_stage_1():
    text = bare.shorted(amplifier())
    assert instance(text, "xzero")[1:4] == ["stage1", "stage1", "vdd"]
    assert instance(text, "xmiller")[1:3] == ["stage1", "out"]
    assert instance(text, "xsecond")[1:3] == ["out", "stage1"]
    assert "compensation" not in " ".join(line.split("$")[0] for line in text.splitlines() if not line.startswith("*"))


def test_the_rest_of_the_amplifier_is_unchanged():
    before, after = amplifier().splitlines(), bare.shorted(amplifier()).splitlines()
    changed = [old.split()[0] for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and changed == ["xzero", "xmiller"]


@pytest.mark.parametrize("old, new", [("xzero stage1 compensation", "xnull stage1 compensation"),
                                      ("xzero stage1 compensation", "xzero stage1 stage1"),
                                      ("vdd rppd w=1u l=7446u", "vdd rhigh w=1u l=7446u")])
def test_an_unexpected_amplifier_fails(old, new):
    text = amplifier()
    assert old in text
    with pytest.raises(bare.BareError):
        bare.shorted(text.replace(old, new))


def test_a_second_rz_fails():
    text = amplifier()
    line = next(line for line in text.splitlines() if line.startswith("xzero "))
    with pytest.raises(bare.BareError):
        bare.shorted(text.replace(line, line + "\n" + line))


def test_row_of_a_run():
    output = "loop ss_cold: pm_deg=72.71, ugf_hz=8213.4, gm_db=21.4, psr_db=-47.02\n"
    worked, line = loop_bare.row("ss_cold", "rz_shorted", output)
    assert worked
    assert line.split() == ["ss_cold", "rz_shorted", "72.71", "8213", "21.4", "-47.02"]


def test_row_of_a_failed_run():
    worked, line = loop_bare.row("tt", "designed", "loop tt: ngspice: Error: timestep too small\n")
    assert not worked
    assert line.split() == ["tt", "designed"] + ["FAILED"] * 4


def test_row_without_a_gain_margin():
    worked, line = loop_bare.row("ff_hot", "designed", "loop ff_hot: pm_deg=64.8, ugf_hz=10200, psr_db=-46\n")
    assert not worked
    assert line.split() == ["ff_hot", "designed", "64.8", "1.02e+04", "-", "-46"]
