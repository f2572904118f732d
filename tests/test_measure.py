import math
import os

import numpy
import pytest

import measure


def write(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = numpy.asarray(values)
        if numpy.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in numpy.array(data).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return measure.read_table(str(path))


def pulse(time, start, stop):
    return ((time >= start) & (time < stop)).astype(float)


# Tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "waves.txt"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vdd)\n0 1\n1e-6 nan?\n2e-6 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_ragged_table_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vdd)\n0 1\n1e-6\n2e-6 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_missing_column_fails(tmp_path):
    table = write(tmp_path / "waves.txt", {"time": [0, 1, 2], "v(vdd)": [0, 1, 2]})
    with pytest.raises(measure.MeasureError):
        measure.trip(table, 0.5, 1.5)


def test_complex_columns_join(tmp_path):
    table = write(tmp_path / "ac.txt", {"frequency": [1.0, 10.0], "v(x)": [1 + 2j, 3 - 4j]})
    assert table["v(x)"][1] == 3 - 4j


# Primitives

def test_crossings_tell_the_edges_apart():
    time = numpy.linspace(0, 4, 401)
    value = numpy.interp(time, [0, 1, 2, 3, 4], [0, 2, 0, 2, 0])
    assert measure.crossings(time, value, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, value, 1.0, "fall") == pytest.approx([1.5, 3.5])


def test_average_of_a_step():
    time = numpy.linspace(0, 2, 2001)
    value = numpy.where(time < 1, 1.0, 3.0)
    assert measure.average(time, value, 0.5, 1.5) == pytest.approx(2.0, abs=2e-3)


# Trip

def trip_table(tmp_path, vfall=2.90, vrise=2.96, delay=170e-6):
    time = numpy.linspace(0, 2.5e-3, 25001)
    rail = numpy.interp(time, [0, 10e-6, 0.5e-3, 1.5e-3, 2.5e-3], [0, 3.3, 3.3, 2.6, 3.3])
    falling = time[numpy.argmax((time > 0.5e-3) & (rail < vfall))]
    rising = time[numpy.argmax((time > 1.5e-3) & (rail > vrise))]
    good = pulse(time, 20e-6, falling) + pulse(time, rising, 1.0)
    reset = pulse(time, 200e-6, falling) + pulse(time, rising + delay, 1.0)
    share = numpy.where(reset > 0.5, 0.6 / 2.90, 0.6 / 2.96)
    return write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset, "v(rail_ok)": rail * good,
                                          "tap": share * rail, "vref": numpy.full_like(time, 0.6)})


def test_trip_known_thresholds(tmp_path):
    figures = measure.trip(trip_table(tmp_path), 0.5e-3, 1.5e-3)
    assert figures["vfall"] == pytest.approx(2.90, abs=1e-3)
    assert figures["vrise"] == pytest.approx(2.96, abs=1e-3)
    assert figures["hyst_mv"] == pytest.approx(60, abs=2)
    assert figures["release_us"] == pytest.approx(170, abs=1)


def test_trip_release_counts_from_the_static_threshold(tmp_path):
    figures = measure.trip(trip_table(tmp_path, vrise=2.98), 0.5e-3, 1.5e-3)
    assert figures["vrise"] == pytest.approx(2.98, abs=1e-3)
    # the comparator's 20 mV of lag on a 0.7 mV/us ramp is 29 us of the delay
    assert figures["release_us"] == pytest.approx(170 + 20 / 0.7, abs=1)


def test_trip_release_passes_over_a_dip_of_the_rail_at_the_flip(tmp_path):
    table = trip_table(tmp_path, vrise=2.962)
    time = table["time"]
    flip = time[numpy.argmax((time > 1.5e-3) & (table["v(vdd)"] > 2.962))]
    table["v(vdd)"] = table["v(vdd)"] - 0.004 * pulse(time, flip, flip + 1e-6)
    # the static threshold is 2.96 V, passed 2 mV before the flip at 0.7 mV/us
    assert measure.trip(table, 0.5e-3, 1.5e-3)["release_us"] == pytest.approx(170 + 2 / 0.7, abs=0.5)


def test_trip_without_release_prints_nothing(tmp_path):
    table = trip_table(tmp_path)
    table["v(rst_n)"] = numpy.zeros_like(table["time"])
    assert measure.trip(table, 0.5e-3, 1.5e-3) == {}


# Fall

def test_fall_known_delay(tmp_path):
    time = numpy.linspace(0, 20e-6, 20001)
    rail = numpy.interp(time, [0, 5e-6, 5.6e-6, 20e-6], [3.3, 3.3, 2.7, 2.7])
    crossing = 5e-6 + 0.4e-6
    reset = numpy.where(time < crossing + 4e-6, 1.0, 0.0)
    table = write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset})
    assert measure.fall(table, 5e-6)["t_assert_us"] == pytest.approx(4.0, abs=0.01)


def test_fall_needs_a_release_first(tmp_path):
    time = numpy.linspace(0, 20e-6, 2001)
    rail = numpy.interp(time, [0, 5e-6, 5.6e-6, 20e-6], [3.3, 3.3, 2.7, 2.7])
    table = write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": 0 * rail})
    assert measure.fall(table, 5e-6) == {}


# Power-up

def test_powerup_watches_up_to_the_rising_threshold(tmp_path):
    table = powerup_table(tmp_path, [(9.5e-6, 0.3)])
    # the bump at 9.5 us comes after the rail passed 2.97 V at 9 us
    assert measure.powerup(table)["rst_max_frac"] == pytest.approx(0.0, abs=1e-9)
    table = powerup_table(tmp_path, [(8.5e-6, 0.3)])
    assert measure.powerup(table)["rst_max_frac"] == pytest.approx(0.3)


def test_powerup_without_release_watches_to_the_end(tmp_path):
    table = powerup_table(tmp_path, [(400e-6, 0.2)])
    table["v(rst_n)"] = table["v(vdd)"] * 0.2 * pulse(table["time"], 400e-6, 400.2e-6)
    figures = measure.powerup(table)
    assert figures["rst_max_frac"] == pytest.approx(0.2)
    assert "release_us" not in figures


def powerup_table(tmp_path, bumps):
    time = numpy.linspace(0, 500e-6, 50001)
    rail = numpy.interp(time, [0, 10e-6, 500e-6], [0, 3.3, 3.3])
    reset = numpy.zeros_like(time)
    for start, height in bumps:
        reset += height * pulse(time, start, start + 0.2e-6)
    reset += pulse(time, 190e-6, 1.0)
    return write(tmp_path / "waves.txt", {
        "time": time, "v(vdd)": rail, "v(rst_n)": rail * reset, "tap": rail * 0.6 / 2.97,
        "vref": numpy.interp(time, [0, 100e-6, 500e-6], [0, 0.6, 0.6]),
        "ibias": numpy.full_like(time, -47e-9), "ibg": numpy.full_like(time, 130e-9)})


@pytest.mark.parametrize("bumps", [[(4e-6, 0.05), (6e-6, 0.3)], [(4e-6, 0.3), (6e-6, 0.05)]])
def test_powerup_takes_the_highest_bump(tmp_path, bumps):
    figures = measure.powerup(powerup_table(tmp_path, bumps))
    assert figures["rst_max_frac"] == pytest.approx(0.3, abs=1e-6)
    assert figures["ibias_na"] == pytest.approx(47)
    assert figures["ibg_na"] == pytest.approx(130)
    # the rail passes the static threshold of 2.97 V at 9 us
    assert figures["release_us"] == pytest.approx(181, abs=0.1)
    assert figures["vref_over_pct"] == pytest.approx(0.0, abs=1e-9)


def start_table(tmp_path, events):
    time = numpy.linspace(0, 500e-6, 50001)
    rail = numpy.interp(time, [0, 20e-6, 500e-6], [0, 3.3, 3.3])
    reference = numpy.interp(time, [0, 40e-6, 500e-6], [0, 0.6, 0.6])
    for start, height in events:
        reference += height * numpy.sin(numpy.pi * numpy.clip((time - start) / 20e-6, 0, 1))
    return write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "vref": reference})


def settled(table):
    return measure.settling(table["time"], table["v(vdd)"], table["vref"])


@pytest.mark.parametrize("events", [[(60e-6, 0.06), (100e-6, -0.005)], [(60e-6, -0.005), (100e-6, 0.06)]])
def test_settling_takes_overshoot_and_return_in_either_order(tmp_path, events):
    figures = settled(start_table(tmp_path, events))
    assert figures["vref_over_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["vref_under_mv"] == pytest.approx(5.0, abs=0.01)


def test_settling_does_not_count_the_rise(tmp_path):
    figures = settled(start_table(tmp_path, [(10e-6, -0.1)]))
    assert figures["vref_over_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vref_under_mv"] == pytest.approx(0.0, abs=1e-9)


def test_settling_starts_where_the_rail_passes_2_volts(tmp_path):
    # the rail passes 2 V at 12.1 us, from where a hump that began at 0 us stays under the final value
    table = start_table(tmp_path, [(0.0, 0.3)])
    assert settled(table)["vref_over_pct"] == pytest.approx(0.0, abs=1e-9)
    table = start_table(tmp_path, [(14e-6, 0.3)])
    assert settled(table)["vref_over_pct"] > 10.0


def test_settling_needs_a_reference_and_a_rail(tmp_path):
    table = start_table(tmp_path, [])
    with pytest.raises(measure.MeasureError):
        measure.settling(table["time"], table["v(vdd)"], -table["vref"])
    with pytest.raises(measure.MeasureError):
        measure.settling(table["time"], 0.5 * table["v(vdd)"], table["vref"])
    table = powerup_table(tmp_path, [])
    del table["vref"]
    with pytest.raises(measure.MeasureError):
        measure.powerup(table)
    with pytest.raises(measure.MeasureError):
        measure.held(table)


# Loss of the rail

def cycle_table(tmp_path, delay=200e-6, low=0.0, back=10e-6, bumps=(), early=None):
    """Released at 190 us, the rail lost to `low` from 600 us and back over `back`; reset `delay` after the return's crossing of 2.97 V."""
    returned = 630e-6 + back
    time = numpy.union1d(numpy.round(numpy.linspace(0, 1.2e-3, 120001), 12), numpy.round([600e-6, 610e-6, 630e-6, returned], 12))
    rail = numpy.interp(time, [0, 10e-6, 600e-6, 610e-6, 630e-6, returned, 1.2e-3], [0, 3.3, 3.3, low, low, 3.3, 3.3])
    crossed = 630e-6 + back * (2.97 - low) / (3.3 - low)
    reset = pulse(time, 190e-6, 601e-6) + pulse(time, crossed + delay, 1.0)
    for start, height in bumps:
        reset += height * pulse(time, start, start + 0.2e-6)
    if early is not None:
        reset += pulse(time, early, early + 3e-6)
    # vref is still starting when a fault releases early, so only the first release's threshold is good
    reference = numpy.interp(time, [0, 100e-6, 605e-6, 640e-6, 700e-6, 1.2e-3], [0, 0.6, 0.6, 0.1, 0.6, 0.6])
    return write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset,
                                          "tap": rail * 0.6 / 2.97, "vref": reference}), crossed


@pytest.mark.parametrize("back", [10e-6, 100e-6])
def test_cycle_counts_from_the_first_release_threshold(tmp_path, back):
    table, crossed = cycle_table(tmp_path, delay=200e-6, back=back)
    figures = measure.cycle(table)
    assert figures["release_us"] == pytest.approx(200, abs=0.1)
    assert figures["rst_max_frac"] == pytest.approx(0.0, abs=1e-9)


def test_cycle_early_release_gives_a_short_delay(tmp_path):
    # an early pulse 1 us after the return's crossing comes before the proper release
    table, crossed = cycle_table(tmp_path, low=0.5)
    table, crossed = cycle_table(tmp_path, low=0.5, early=crossed + 1e-6)
    assert measure.cycle(table)["release_us"] == pytest.approx(1.0, abs=0.05)


def test_cycle_release_below_the_threshold_is_negative_and_not_held(tmp_path):
    # on a 100 us return the rail passes 1.75 V at 683 us, 33 us before it crosses 2.97 V
    table, crossed = cycle_table(tmp_path, back=100e-6, early=683e-6)
    figures = measure.cycle(table)
    assert figures["release_us"] == pytest.approx(1e6 * (683e-6 - crossed), abs=0.05)
    assert figures["release_us"] < -30
    assert figures["rst_max_frac"] == pytest.approx(1.0)


def test_cycle_reset_high_at_the_return(tmp_path):
    table, crossed = cycle_table(tmp_path, back=100e-6)
    time = table["time"]
    table["v(rst_n)"] = numpy.where((time > 630e-6) & (time < 680e-6), table["v(vdd)"], table["v(rst_n)"])
    figures = measure.cycle(table)
    # the rail passes 1.2 V on its way back at 630 + 100 * 1.2 / 3.3 us
    assert figures["release_us"] == pytest.approx(1e6 * (630e-6 + 100e-6 * 1.2 / 3.3 - crossed), abs=0.05)
    assert figures["rst_max_frac"] == pytest.approx(1.0)


@pytest.mark.parametrize("bumps", [[(670e-6, 0.05), (690e-6, 0.3)], [(670e-6, 0.3), (690e-6, 0.05)]])
def test_cycle_takes_the_highest_bump_on_the_return(tmp_path, bumps):
    # on its 100 us return the rail passes 1.2 V at 666 us and 2.97 V at 720 us
    table, crossed = cycle_table(tmp_path, back=100e-6, bumps=list(bumps) + [(650e-6, 0.8), (725e-6, 0.9)])
    assert measure.cycle(table)["rst_max_frac"] == pytest.approx(0.3, abs=1e-6)


def test_cycle_needs_a_release_a_loss_and_a_return(tmp_path):
    table, crossed = cycle_table(tmp_path)
    never = dict(table, **{"v(rst_n)": numpy.zeros_like(table["time"])})
    with pytest.raises(measure.MeasureError):
        measure.cycle(never)
    kept = dict(table, **{"v(vdd)": numpy.maximum(table["v(vdd)"], 1.5)})
    with pytest.raises(measure.MeasureError):
        measure.cycle(kept)
    time = table["time"]
    lost = dict(table, **{"v(vdd)": numpy.where(time > 620e-6, 0.0, table["v(vdd)"])})
    with pytest.raises(measure.MeasureError):
        measure.cycle(lost)
    short = dict(table, **{"v(vdd)": numpy.where(time > 620e-6, numpy.minimum(table["v(vdd)"], 2.5), table["v(vdd)"])})
    with pytest.raises(measure.MeasureError):
        measure.cycle(short)
    del table["tap"]
    with pytest.raises(measure.MeasureError):
        measure.cycle(table)


def test_cycle_on_the_command_line(tmp_path, capsys):
    cycle_table(tmp_path, delay=150e-6)
    assert measure.main(["cycle", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["release_us"]) == pytest.approx(150, abs=0.1)
    (tmp_path / "waves.txt").write_text("time v(vdd) v(rst_n) tap vref\n0 0 0 0 0\n1e-6 3.3 x 0.6 0.6\n2e-6 3.3 0 0.6 0.6\n")
    assert measure.main(["cycle", "--folder", str(tmp_path)]) == 2


# Held and dips

def test_held_sees_a_late_release(tmp_path):
    time = numpy.linspace(0, 500e-6, 5001)
    rail = numpy.interp(time, [0, 10e-6, 500e-6], [0, 2.93, 2.93])
    reset = pulse(time, 300e-6, 1.0)
    table = write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset,
                                           "vref": numpy.interp(time, [0, 100e-6, 500e-6], [0, 0.6, 0.6])})
    assert measure.held(table)["rst_max_frac"] == pytest.approx(1.0)
    table["v(rst_n)"] = 0.02 * rail
    assert measure.held(table)["rst_max_frac"] == pytest.approx(0.02)


def dip_table(tmp_path, delays):
    time = numpy.linspace(0, 2e-3, 200001)
    rail = numpy.full_like(time, 3.3)
    good = numpy.ones_like(time)
    reset = numpy.zeros_like(time)
    reset += pulse(time, 200e-6, 400e-6)
    start = 400e-6
    for delay in delays:
        good -= pulse(time, start, start + 5e-6)
        reset += pulse(time, start + 5e-6 + delay, start + 500e-6)
        start += 500e-6
    return write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset, "v(rail_ok)": rail * good})


@pytest.mark.parametrize("delays", [[180e-6, 30e-6, 150e-6], [150e-6, 180e-6, 30e-6]])
def test_dips_take_the_shortest_release(tmp_path, delays):
    figures = measure.dips(dip_table(tmp_path, delays))
    assert figures["release_min_us"] == pytest.approx(30, abs=0.1)
    assert figures["resets"] == 3


def test_dips_without_a_reset_print_nothing(tmp_path):
    table = dip_table(tmp_path, [])
    assert measure.dips(table) == {}


# Dip against depth

def dip_depth_table(tmp_path, widths, asserted=None, lag=1e-6, level=2.85, bottom=None, release=200e-6):
    """Dips to `level` every 50 us from 300 us, with 10 ns edges; reset falls `lag` after dip `asserted` begins."""
    time = numpy.linspace(0, 300e-6 + 50e-6 * len(widths) + 50e-6, 50001)
    points, values = [0, 10e-6], [0, 3.3]
    starts = []
    for index, width in enumerate(widths):
        start = 300e-6 + 50e-6 * index
        starts.append(start)
        points += [start, start + 10e-9, start + width, start + width + 10e-9]
        values += [3.3, level if bottom is None else bottom, level if bottom is None else bottom, 3.3]
    points.append(time[-1])
    values.append(3.3)
    time = numpy.union1d(numpy.round(time, 12), numpy.round(points, 12))
    rail = numpy.interp(time, points, values)
    reset = pulse(time, release, 1.0)
    if asserted is not None:
        reset = reset * (time < starts[asserted] + lag)
    return write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset,
                                          "threshold": numpy.full_like(time, 2.90), "level": numpy.full_like(time, level)})


def test_dip_depth_known_answer(tmp_path):
    figures = measure.dip_depth(dip_depth_table(tmp_path, [0.5e-6, 1e-6, 2e-6, 5e-6], asserted=2))
    assert figures["asserted_us"] == pytest.approx(2.0, abs=0.02)
    assert figures["passed_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["vfall"] == pytest.approx(2.90)
    assert figures["depth_mv"] == pytest.approx(50.0)


def test_dip_depth_counts_a_late_assertion_to_its_dip(tmp_path):
    # reset falls 8 us after a 2 us dip began, long after the rail came back
    figures = measure.dip_depth(dip_depth_table(tmp_path, [0.5e-6, 1e-6, 2e-6, 5e-6], asserted=2, lag=8e-6))
    assert figures["asserted_us"] == pytest.approx(2.0, abs=0.02)
    assert figures["passed_us"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("widths", [[0.5e-6, 1e-6, 2e-6], [1e-6, 0.5e-6, 2e-6]])
def test_dip_depth_takes_the_widest_that_passed(tmp_path, widths):
    figures = measure.dip_depth(dip_depth_table(tmp_path, widths, asserted=2))
    assert figures["passed_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["asserted_us"] == pytest.approx(2.0, abs=0.02)


def test_dip_depth_without_an_assertion(tmp_path):
    figures = measure.dip_depth(dip_depth_table(tmp_path, [0.5e-6, 1e-6, 2e-6, 5e-6]))
    assert figures["passed_us"] == pytest.approx(5.0, abs=0.02)
    assert "asserted_us" not in figures


def test_dip_depth_when_the_first_dip_asserts(tmp_path):
    figures = measure.dip_depth(dip_depth_table(tmp_path, [0.5e-6, 1e-6, 2e-6], asserted=0))
    assert figures["asserted_us"] == pytest.approx(0.5, abs=0.02)
    assert "passed_us" not in figures


def test_dip_depth_needs_a_release_first(tmp_path):
    assert measure.dip_depth(dip_depth_table(tmp_path, [0.5e-6, 1e-6], release=320e-6)) == {}


def test_dip_depth_fails_on_a_dip_to_the_wrong_level(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.dip_depth(dip_depth_table(tmp_path, [0.5e-6, 1e-6], bottom=2.80))


@pytest.mark.parametrize("name", ["threshold", "level", "v(rst_n)"])
def test_dip_depth_fails_without_a_column(tmp_path, name):
    table = dip_depth_table(tmp_path, [0.5e-6, 1e-6], asserted=1)
    del table[name]
    with pytest.raises(measure.MeasureError):
        measure.dip_depth(table)


def test_dip_depth_fails_without_dips(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.dip_depth(dip_depth_table(tmp_path, []))


def test_dip_depth_on_the_command_line(tmp_path, capsys):
    dip_depth_table(tmp_path, [0.5e-6, 1e-6, 2e-6], asserted=1)
    assert measure.main(["dip_depth", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["asserted_us"]) == pytest.approx(1.0, abs=0.02)
    assert float(printed["passed_us"]) == pytest.approx(0.5, abs=0.02)


# Recorded cases

def dwell_table(tmp_path, heights):
    time = numpy.linspace(0, 3.5e-3, 35001)
    rail = numpy.interp(time, [0, 10e-6, 1.01e-3, 1.02e-3, 2.02e-3, 2.03e-3, 3.03e-3, 3.04e-3, 3.5e-3],
                        [0, 2.0, 2.0, 2.2, 2.2, 2.4, 2.4, 3.3, 3.3])
    reset = numpy.zeros_like(time)
    for index, height in enumerate(heights):
        reset += height * pulse(time, 0.6e-3 + index * 1e-3, 0.7e-3 + index * 1e-3)
    return write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset})


@pytest.mark.parametrize("heights", [(0.02, 0.5, 0.0), (0.5, 0.02, 0.0)])
def test_dwell_keeps_each_level_apart(tmp_path, heights):
    figures = measure.dwell(dwell_table(tmp_path, heights), (2.0, 2.2, 2.4), 0.02e-3, 1e-3)
    assert [figures["rst_max_2v0"], figures["rst_max_2v2"], figures["rst_max_2v4"]] == pytest.approx(heights, abs=1e-6)


def test_dwell_fails_on_a_wrong_schedule(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.dwell(dwell_table(tmp_path, (0, 0, 0)), (2.0, 2.2, 2.4), 0.8e-3, 1e-3)


def test_late_fall_sees_a_release_while_low(tmp_path):
    time = numpy.linspace(0, 400e-6, 40001)
    rail = numpy.interp(time, [0, 10e-6, 180e-6, 180.6e-6, 400e-6], [0, 3.3, 3.3, 2.7, 2.7])
    reset = pulse(time, 250e-6, 1.0)
    table = write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset})
    figures = measure.late(table, 180e-6)
    assert figures == {"released_before": 0.0, "rst_max_frac": pytest.approx(1.0)}
    table["v(rst_n)"] = rail * pulse(time, 170e-6, 182e-6)
    assert measure.late(table, 180e-6) == {"released_before": 1.0}
    table["fall_begin"] = numpy.full_like(time, 180e-6)
    assert measure.late(table)["released_before"] == 1.0
    del table["fall_begin"]
    with pytest.raises(measure.MeasureError):
        measure.late(table)


def test_late_fall_holds_a_low_reset(tmp_path):
    time = numpy.linspace(0, 400e-6, 40001)
    rail = numpy.interp(time, [0, 10e-6, 180e-6, 180.6e-6, 400e-6], [0, 3.3, 3.3, 2.7, 2.7])
    reset = 0.02 * pulse(time, 181e-6, 185e-6) + pulse(time, 390e-6, 1.0) * 0.05
    table = write(tmp_path / "waves.txt", {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset})
    figures = measure.late(table, 180e-6)
    assert figures["released_before"] == 0.0
    assert figures["rst_max_frac"] == pytest.approx(0.05, abs=1e-3)


# Step

def step_table(tmp_path, dips, inputs=()):
    time = numpy.linspace(0, 1e-3, 100001)
    rail = numpy.interp(time, [0, 10e-6, 400e-6, 400.01e-6, 450e-6, 450.01e-6, 1e-3], [0, 3.3, 3.3, 3.1, 3.1, 3.3, 3.3])
    reference = numpy.full_like(time, 0.6)
    reset = pulse(time, 200e-6, 1.0)
    for start, depth, excursion in dips:
        reset -= depth * pulse(time, start, start + 1e-6)
        reference += excursion * pulse(time, start, start + 1e-6)
    # the NAND's inputs rise at 20 to 40 us, long before the release
    levels = {name: pulse(time, rise, 1.0) for name, rise in (("ok", 40e-6), ("qual", 20e-6), ("ready", 30e-6))}
    for name, start, depth in inputs:
        levels[name] = levels[name] - depth * pulse(time, start, start + 0.1e-6)
    columns = {"time": time, "v(vdd)": rail, "v(rst_n)": rail * reset, "vref": reference}
    columns.update({name: rail * level for name, level in levels.items()})
    return write(tmp_path / "waves.txt", columns)


@pytest.mark.parametrize("dips", [[(401e-6, 0.05, 0.004), (451e-6, 0.4, -0.009)], [(401e-6, 0.4, -0.009), (451e-6, 0.05, 0.004)]])
def test_step_takes_the_worst_of_both_edges(tmp_path, dips):
    figures = measure.step(step_table(tmp_path, dips), 400e-6, 450e-6)
    assert figures["rst_min_frac"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vref_dev_mv"] == pytest.approx(9.0, abs=0.01)
    assert [figures["ok_min_frac"], figures["qual_min_frac"], figures["ready_min_frac"]] == pytest.approx([1.0, 1.0, 1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_step_takes_each_nand_input_apart(tmp_path, order):
    # 0.1 us glitches on the step's edges, unequal and in both orders
    glitches = [("ok", 400.02e-6, 0.2), ("ok", 450.02e-6, 0.05), ("qual", 400.5e-6, 0.6), ("ready", 451e-6, 0.3)]
    if order < 0:
        glitches = [("ok", 400.02e-6, 0.05), ("ok", 450.02e-6, 0.2), ("qual", 400.5e-6, 0.6), ("ready", 451e-6, 0.3)]
    figures = measure.step(step_table(tmp_path, [], glitches), 400e-6, 450e-6)
    assert figures["ok_min_frac"] == pytest.approx(0.8, abs=1e-3)
    assert figures["qual_min_frac"] == pytest.approx(0.4, abs=1e-3)
    assert figures["ready_min_frac"] == pytest.approx(0.7, abs=1e-3)
    assert figures["rst_min_frac"] == pytest.approx(1.0)


def test_step_watches_the_nand_inputs_from_the_release(tmp_path):
    # a low on the qualifier 100 us before the release is not part of the step
    figures = measure.step(step_table(tmp_path, [], [("qual", 100e-6, 0.9)]), 400e-6, 450e-6)
    assert figures["qual_min_frac"] == pytest.approx(1.0)
    figures = measure.step(step_table(tmp_path, [], [("qual", 201e-6, 0.9)]), 400e-6, 450e-6)
    assert figures["qual_min_frac"] == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("name", ["ok", "qual", "ready"])
def test_step_fails_without_a_nand_input(tmp_path, name):
    table = step_table(tmp_path, [])
    del table[name]
    with pytest.raises(measure.MeasureError):
        measure.step(table, 400e-6, 450e-6)


# Supply

def test_supply_known_current(tmp_path):
    time = numpy.linspace(0, 2e-3, 2001)
    table = write(tmp_path / "waves.txt", {"time": time, "i(vsupply)": numpy.full_like(time, -1.2e-6), "ct": numpy.full_like(time, 3.29)})
    assert measure.supply(table, 1.5e-3, 1.6e-3)["idd_ua"] == pytest.approx(1.2)


def test_supply_waits_for_the_capacitor(tmp_path):
    time = numpy.linspace(0, 2e-3, 2001)
    table = write(tmp_path / "waves.txt", {"time": time, "i(vsupply)": numpy.full_like(time, -1.2e-6), "ct": 3.3 * time / 2e-3})
    assert measure.supply(table, 1.5e-3, 1.6e-3) == {}


# Loop gain

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def probe_runs(loop_gain, driver=3.0 + 1.0j, load=2.0 - 0.5j):
    """The two Tian injections into a loop whose driver has output impedance `driver`."""
    runs = []
    for injected_voltage, injected_current in ((1.0, 0.0), (0.0, 1.0)):
        currents, voltages = [], []
        for gain in numpy.atleast_1d(loop_gain):
            control = gain * (driver + load) / load
            matrix = numpy.array([[-1 / driver, -control / driver, 1], [0, -1 / load, -1], [-1, 1, 0]], dtype=complex)
            driver_voltage, _, current = numpy.linalg.solve(matrix, numpy.array([-injected_current, 0, injected_voltage], dtype=complex))
            currents.append(current)
            voltages.append(driver_voltage)
        runs.append((numpy.array(currents), numpy.array(voltages)))
    return runs


def test_tian_recovers_the_return_ratio():
    loop_gain = numpy.array([50 * numpy.exp(-0.7j), 0.3 * numpy.exp(-2.5j)])
    voltage_run, current_run = probe_runs(loop_gain)
    assert measure.tian(voltage_run, current_run) == pytest.approx(loop_gain)


def test_margins_of_a_known_two_pole_loop():
    frequency = numpy.logspace(0, 8, 1601)
    gain, first = 1000.0, 1e3
    unity = 1e6
    second = unity / math.tan(math.radians(30.0))
    gain = unity / first * math.sqrt(1 + (unity / second) ** 2)
    figures = measure.margins(frequency, two_pole(frequency, gain, first, second))
    assert figures["ugf_hz"] == pytest.approx(unity, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.3)
    assert "gm_db" not in figures


@pytest.mark.parametrize("first", [1e3, 1e-3])
def test_margins_see_a_sign_error(first):
    frequency = numpy.logspace(0, 8, 801)
    assert measure.margins(frequency, -two_pole(frequency, 1000.0, first, 1e7)) == {}


def test_margins_with_the_dominant_pole_below_the_band():
    frequency = numpy.logspace(1, 8, 701)
    figures = measure.margins(frequency, two_pole(frequency, 1e7, 1e-3, 1e5))
    assert figures["ugf_hz"] == pytest.approx(1e4 * 0.995, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.5)


def test_margins_gain_margin_of_three_poles():
    frequency = numpy.logspace(0, 8, 3201)
    s = 1j * frequency / 1e5
    figures = measure.margins(frequency, 4.0 / (1 + s) ** 3)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_loop_figures_from_tables(tmp_path):
    frequency = numpy.logspace(0, 8, 801)
    voltage_run, current_run = probe_runs(two_pole(frequency, 3e3, 10.0, 3e4))
    voltage = write(tmp_path / "voltage.txt", {"frequency": frequency, "i(vprobe)": voltage_run[0], "v(ampout)": voltage_run[1]})
    current = write(tmp_path / "current.txt", {"frequency": frequency, "i(vprobe)": current_run[0], "v(ampout)": current_run[1]})
    rail = numpy.ones_like(frequency) * (1 + 0j)
    supply = write(tmp_path / "supply.txt", {"frequency": frequency, "v(vdd)": rail, "v(pgate)": rail * (1 - 0.01)})
    figures = measure.loop(voltage, current, supply)
    assert figures["psr_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(2.0e4, rel=0.2)
    assert 30 < figures["pm_deg"] < 60


# Supply rejection

PSRR_CASE = os.path.join(os.path.dirname(__file__), "cases", "psrr_zero.txt")


def test_psrr_of_a_known_zero():
    # vref / vdd = 0.01 (1 + j f / 10 kHz) on a rail of 0.5 V
    figures = measure.psrr(measure.read_table(PSRR_CASE))
    expected = {"psrr_1k_db": -39.957, "psrr_10k_db": -36.990, "psrr_100k_db": -19.957, "psrr_1m_db": 0.0004, "psrr_10m_db": 20.0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name


def test_psrr_of_a_known_pole(tmp_path):
    frequency = numpy.logspace(1, 7, 241)
    rail = numpy.full(frequency.shape, 2.0 + 0j)
    table = write(tmp_path / "psrr.txt", {"frequency": frequency, "v(vdd)": rail, "v(vref)": rail * 0.1 / (1 + 1j * frequency / 1e4)})
    figures = measure.psrr(table)
    assert figures["psrr_1k_db"] == pytest.approx(-20.043, abs=0.05)
    assert figures["psrr_10k_db"] == pytest.approx(-23.010, abs=0.05)
    assert figures["psrr_1m_db"] == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("decades, output, scale", [
    ((1, math.log10(5e6)), "v(vref)", 0.01),  # stops short of 10 MHz
    ((3.5, 7), "v(vref)", 0.01),  # starts above 1 kHz
    ((1, 7), "v(pgate)", 1.0),  # no vref
    ((1, 7), "v(vref)", 0.0),  # vref dead
])
def test_psrr_fails_on_a_short_or_dead_run(tmp_path, decades, output, scale):
    frequency = numpy.logspace(*decades, 241)
    rail = numpy.ones(frequency.shape) + 0j
    table = write(tmp_path / "psrr.txt", {"frequency": frequency, "v(vdd)": rail, output: scale * rail})
    with pytest.raises(measure.MeasureError):
        measure.psrr(table)


def test_psrr_command_line(tmp_path, capsys):
    assert measure.main(["psrr", "--folder", str(tmp_path)]) == 2
    (tmp_path / "psrr.txt").write_text("frequency v(vdd) v(vdd) v(vref) v(vref)\n1e1 1 0 0.01\n1e7 1 0 0.01 0\n")
    assert measure.main(["psrr", "--folder", str(tmp_path)]) == 2
    (tmp_path / "psrr.txt").write_text(open(PSRR_CASE).read())
    assert measure.main(["psrr", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_10k_db"]) == pytest.approx(-36.990, abs=0.05)


def test_command_line_fails_without_a_table(tmp_path, capsys):
    assert measure.main(["trip", "--folder", str(tmp_path), "--down", "0.5e-3", "--up", "1.5e-3"]) == 2


def test_command_line_prints_figures(tmp_path, capsys):
    trip_table(tmp_path)
    assert measure.main(["trip", "--folder", str(tmp_path), "--down", "0.5e-3", "--up", "1.5e-3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vfall"]) == pytest.approx(2.90, abs=1e-3)


# Simulation

def test_simulate_returns_what_ngspice_printed(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"tap = $&v(b)\"\n.endc\n.end\n"
    output = measure.simulate(str(tmp_path), "divider", deck)
    assert any(line.strip() == "tap = 0.75" for line in output.splitlines())
    assert (tmp_path / "divider.log").is_file()


def test_simulate_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a b nowhere\n.control\nop\n.endc\n.end\n"
    with pytest.raises(measure.MeasureError):
        measure.simulate(str(tmp_path), "broken", deck)
