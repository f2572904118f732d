import pytest

import record


def test_parse_a_result_line():
    output = "dwell tt: rst_max_2v0=0.01, rst_max_2v2=0.02, rst_max_2v4=0.5\nNot a sign-off.\n"
    assert record.parse("dwell", "tt", output) == {"rst_max_2v0": 0.01, "rst_max_2v2": 0.02, "rst_max_2v4": 0.5}


def test_parse_a_line_with_parameters():
    output = "late_fall tt fall_start=1.8e-04: released_before=0, rst_max_frac=0.0012\n"
    assert record.parse("late_fall", "tt", output) == {"released_before": 0.0, "rst_max_frac": 0.0012}


@pytest.mark.parametrize("output", ["dwell tt: ngspice: Error: timestep too small\n", "dwell ss_cold: a=1\n", ""])
def test_parse_fails_without_figures(output):
    with pytest.raises(record.RecordError):
        record.parse("dwell", "tt", output)


@pytest.mark.parametrize("values, held", [((0.01, 0.5, 0.0), False), ((0.5, 0.01, 0.0), False), ((0.01, 0.02, 0.09), True)])
def test_dwell_verdict(values, held):
    figures = dict(zip(("rst_max_2v0", "rst_max_2v2", "rst_max_2v4"), values))
    assert record.verdict("dwell", figures) is held


def test_late_fall_needs_the_fall_before_the_release():
    assert record.verdict("late_fall", {"released_before": 0.0, "rst_max_frac": 0.02})
    assert not record.verdict("late_fall", {"released_before": 1.0, "rst_max_frac": 0.02})
    assert not record.verdict("late_fall", {"released_before": 0.0, "rst_max_frac": 0.95})
    with pytest.raises(KeyError):
        record.verdict("late_fall", {"rst_max_frac": 0.02})


def test_main_needs_a_corner(capsys):
    assert record.main(["dwell"]) == 2
