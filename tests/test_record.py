import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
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
    assert record.dwell_held(figures) is held


def test_dwell_verdict_needs_every_dwell():
    with pytest.raises(KeyError):
        record.dwell_held({"rst_max_2v0": 0.01, "rst_max_2v2": 0.02})


MET = "fall ff_wcs: t_assert_us=7.5\nrow assert_time, met on the schematic: 7.5 us (at most 10) at ff_wcs\nNot a sign-off.\n"
MISSED = "fall ff_wcs: t_assert_us=12.5\nrow assert_time, missed on the schematic: 12.5 us (at most 10) at ff_wcs\n"
CRASHED = "fall ff_wcs: ngspice: Error: timestep too small\nrow assert_time, not measured: 1 of 1 runs gave no value\n"


@pytest.mark.parametrize("output, worked", [(MET, True), (MISSED, False), (CRASHED, False), ("", False)])
def test_crossing_takes_signoffs_verdict(monkeypatch, output, worked):
    monkeypatch.setattr(record, "simulate", lambda configuration, bench, corner: output)
    result, text = record.crossing("runs/crossings.toml", "fall", "ff_wcs")
    assert result is worked
    assert text.split()[2] == ("met" if worked else "FAILED")


def test_rows_keep_only_the_verdicts():
    assert record.rows(MISSED) == ["row assert_time, missed on the schematic: 12.5 us (at most 10) at ff_wcs"]


@pytest.mark.parametrize("arguments", [[], ["late_fall"], ["dwell", "tt"]])
def test_main_needs_one_known_case(arguments):
    assert record.main(arguments) == 2
