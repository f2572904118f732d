import os
import subprocess

import numpy
import pytest

import measure
import model

TIME = numpy.linspace(0, 4e-3, 40001)


def ramp(time, points):
    return numpy.interp(time, *zip(*points))


# Reference

def reference_table(slope_per_volt, rail_at_low=2.9):
    rail = ramp(TIME, [(0, 0), (10e-6, 3.3), (2e-3, 3.3), (2.1e-3, rail_at_low), (4e-3, rail_at_low)])
    return {"time": TIME, "v(vdd)": rail, "v(vref)": 0.6 + slope_per_volt * (rail - 2.9)}


@pytest.mark.parametrize("slope_per_volt", [2e-3, -1e-3])
def test_reference_reads_both_rails(slope_per_volt):
    found = model.reference(reference_table(slope_per_volt), 2e-3, 3.3, 2.9)
    assert found["vref_nominal"] == pytest.approx(0.6, abs=1e-9)
    assert found["vref_slope"] == pytest.approx(slope_per_volt, rel=1e-6)
    assert found["rail_nominal"] == pytest.approx(2.9)


def test_reference_fails_off_its_rail():
    with pytest.raises(measure.MeasureError):
        model.reference(reference_table(1e-3, rail_at_low=2.7), 2e-3, 3.3, 2.9)


def test_reference_fails_without_vref():
    table = reference_table(1e-3)
    del table["v(vref)"]
    with pytest.raises(measure.MeasureError):
        model.reference(table, 2e-3, 3.3, 2.9)


def test_slope_of_two_points():
    assert model.slope((1.0, 2.0), (3.0, 1.0)) == pytest.approx(-0.5)
    assert model.slope((3.0, 1.0), (1.0, 2.0)) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        model.slope((1.0, 2.0), (1.0, 3.0))


# Divider

def divider_table(first, second, hys_first=0.0, hys_second=2.9):
    time = numpy.linspace(0, 0.4e-3, 4001)
    rail = numpy.full_like(time, 2.9)
    switched = time > 0.2e-3 + 5e-9
    return {"time": time, "v(vdd)": rail, "tap": rail * numpy.where(switched, second, first),
            "hys": numpy.where(switched, hys_second, hys_first)}


def test_ratios_with_hys_low_then_high():
    found = model.ratios(divider_table(42 / 203, 41 / 202), 0.2e-3)
    assert found["ratio_fall"] == pytest.approx(42 / 203, rel=1e-9)
    assert found["ratio_rise"] == pytest.approx(41 / 202, rel=1e-9)


def test_ratios_fail_without_hysteresis():
    with pytest.raises(measure.MeasureError):
        model.ratios(divider_table(41 / 202, 42 / 203), 0.2e-3)


def test_ratios_fail_with_hys_swapped():
    with pytest.raises(measure.MeasureError):
        model.ratios(divider_table(42 / 203, 41 / 202, hys_first=2.9, hys_second=0.0), 0.2e-3)


# Comparator

def comparator_table(rate, offset, delay, start=3.3, ratio=0.2, vref=0.6, hold=0.5e-3, lag=2e-6, bottom=2.8):
    """The divider's top ramps down from start at rate after hold; ok falls `delay` after the static tap
    passes vref + offset. The tap itself lags the static tap by `lag`, as the string does."""
    stop = hold + (start - bottom) / rate
    time = numpy.linspace(0, stop + 0.1e-3, 200001)
    top = ramp(time, [(0, start), (hold, start), (stop, bottom), (stop + 1, bottom)])
    crossed = hold + (start - (vref + offset) / ratio) / rate
    return {"time": time, "v(vdd)": numpy.full_like(time, 2.9), "top": top,
            "tap": ratio * ramp(time - lag, [(-1, start), (hold, start), (stop, bottom), (stop + 1, bottom)]),
            "vref": numpy.full_like(time, vref), "v(ok)": numpy.where(time < crossed + delay, 2.9, 0.0)}


@pytest.mark.parametrize("offset", [0.4e-3, -0.3e-3])
def test_offset_from_a_slow_sweep(offset):
    table = comparator_table(7.0, offset, 0.0, start=3.05)
    assert model.offset(table, 0.5e-3) == pytest.approx(offset, abs=5e-6)


@pytest.mark.parametrize("offset, delay", [(0.4e-3, 5e-6), (-0.3e-3, 9e-6)])
def test_delay_from_the_trip_rate(offset, delay):
    table = comparator_table(700.0, offset, delay)
    assert model.delay(table, 0.5e-3, 0.2, offset) == pytest.approx(delay, abs=0.05e-6)


def test_delay_fails_when_the_flip_comes_first():
    table = comparator_table(700.0, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        model.delay(table, 0.5e-3, 0.2, -1e-3)


def test_delay_fails_when_the_sweep_stops_first():
    table = comparator_table(700.0, 0.0, 20e-6, bottom=2.995)
    with pytest.raises(measure.MeasureError):
        model.delay(table, 0.5e-3, 0.2, 0.0)


@pytest.mark.parametrize("rate, lag", [(700.0, 3.6e-6), (7000.0, 1.5e-6)])
def test_divider_lag_and_rate_on_a_sweep(rate, lag):
    table = comparator_table(rate, 0.0, lag + 3e-6, lag=lag)
    found, tap_rate = model.divider_lag(table, 0.5e-3, 0.2, 0.0)
    assert found == pytest.approx(lag, rel=0.01)
    assert tap_rate == pytest.approx(0.2 * rate, rel=1e-3)


def test_divider_lag_fails_when_the_tap_leads():
    table = comparator_table(700.0, 0.0, 5e-6, lag=-2e-6)
    with pytest.raises(measure.MeasureError):
        model.divider_lag(table, 0.5e-3, 0.2, 0.0)


def test_divider_lag_fails_without_the_tap():
    table = comparator_table(700.0, 0.0, 5e-6)
    del table["tap"]
    with pytest.raises(measure.MeasureError):
        model.divider_lag(table, 0.5e-3, 0.2, 0.0)


def test_divider_lag_fails_when_the_crossing_comes_within_its_window():
    table = comparator_table(700.0, 0.0, 5e-6, start=3.005)
    with pytest.raises(measure.MeasureError):
        model.divider_lag(table, 0.5e-3, 0.2, 0.0)


@pytest.mark.parametrize("lag, product, rate", [(3.6e-6, 7e-10, 140.0), (2.5e-6, 5e-10, 1400.0)])
def test_integration_inverts_the_delay(lag, product, rate):
    total = model.predicted_delay(lag, product, rate)
    assert total - lag == pytest.approx((2 * product / rate) ** 0.5, rel=1e-12)
    assert model.integration(total, lag, rate) == pytest.approx(product, rel=1e-9)


def test_comparator_part_of_the_delay_goes_as_one_over_the_root_of_the_rate():
    slow = model.predicted_delay(3e-6, 7e-10, 140.0) - 3e-6
    fast = model.predicted_delay(3e-6, 7e-10, 1400.0) - 3e-6
    assert slow / fast == pytest.approx(10 ** 0.5, rel=1e-9)


def test_predicted_delay_fails_without_a_rate():
    with pytest.raises(measure.MeasureError):
        model.predicted_delay(3e-6, 7e-10, 0.0)


def test_integration_of_a_sweep():
    lag, product, rate = 3e-6, 6e-10, 700.0
    table = comparator_table(rate, 0.2e-3, model.predicted_delay(lag, product, 0.2 * rate), lag=lag)
    found = model.comparator(table, 0.5e-3, 0.2, 0.2e-3)
    assert found["divider_lag"] == pytest.approx(lag, rel=0.01)
    assert model.integration(found["delay"], found["divider_lag"], found["rate"]) == pytest.approx(product, rel=0.03)


@pytest.mark.parametrize("total, lag, rate", [(3e-6, 3.5e-6, 140.0), (5e-6, 3e-6, 0.0)])
def test_integration_fails_without_a_comparator_delay_or_a_rate(total, lag, rate):
    with pytest.raises(measure.MeasureError):
        model.integration(total, lag, rate)


def test_flip_needs_ok_high_at_the_start():
    table = comparator_table(700.0, 0.0, 5e-6)
    table["v(ok)"] = numpy.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        model.offset(table, 0.5e-3)


def test_flip_needs_ok_to_fall():
    table = comparator_table(700.0, 0.0, 5e-6)
    table["v(ok)"] = numpy.full_like(table["time"], 2.9)
    with pytest.raises(measure.MeasureError):
        model.offset(table, 0.5e-3)


# Timer

def timer_table(level=2.5, current=10e-9, capacitance=2e-12, clamp=1.2, stop=10.2e-3):
    time = numpy.linspace(0, stop, 51001)
    rail = ramp(time, [(0, 0), (10e-3, 3.3), (stop, 3.3)])
    risen = level / 3.3 * 10e-3
    ct = numpy.clip((time - risen - 3e-6) * current / capacitance, 0, clamp)
    return {"time": time, "v(vdd)": rail, "ct": ct, "qualifier": numpy.where(time > risen, rail, 0.0),
            "clamp": numpy.where(ct >= clamp, -current, 0.0)}


@pytest.mark.parametrize("level, current, capacitance", [(2.5, 10e-9, 2e-12), (2.2, 12e-9, 1.5e-12)])
def test_timer_reads_level_current_and_capacitance(level, current, capacitance):
    found = model.timer(timer_table(level, current, capacitance), (0.1, 0.4))
    assert found["qualifier_level"] == pytest.approx(level, abs=1e-3)
    assert found["iref"] == pytest.approx(current, rel=1e-6)
    assert found["c_timer"] == pytest.approx(capacitance, rel=1e-3)


def test_timer_fails_before_c_t_stops():
    with pytest.raises(measure.MeasureError):
        model.timer(timer_table(clamp=50.0), (0.1, 0.4))


def test_timer_fails_without_the_qualifier():
    table = timer_table()
    table["qualifier"] = numpy.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        model.timer(table, (0.1, 0.4))


# Card and decks

PARAMETERS = {"vref_nominal": 0.6, "vref_slope": 2e-3, "rail_nominal": 2.9, "ratio_fall": 0.2, "ratio_rise": 0.196,
              "offset": 1e-3, "divider_lag": 2e-6, "integration_time": 1e-9, "swing": 1.0, "qualifier_level": 2.4,
              "iref": 10e-9, "c_timer": 2e-12}


def test_card_and_listing_hold_every_parameter():
    card = model.card(PARAMETERS)
    assert card.startswith(".model warden chrono_warden ")
    assert "ratio_rise=0.196 " in card and "divider_lag=2e-06 " in card and "integration_time=1e-09 " in card
    assert "offset = 0.001\n" in model.listing(PARAMETERS)


def test_card_fails_with_a_parameter_missing():
    parameters = dict(PARAMETERS)
    del parameters["integration_time"]
    with pytest.raises(measure.MeasureError):
        model.card(parameters)


def test_model_deck_replaces_the_top_level():
    deck = model.model_deck(model.trip_text(), "/x/chrono_warden.osdi", "/x/card.spice")
    assert "pre_osdi /x/chrono_warden.osdi" in deck and ".include /x/card.spice" in deck
    assert "ndut vdd 0 rst_n rail_ok warden\n" in deck
    assert "xdut" not in deck and "v(ndut#tap)" in deck
    assert deck.index("pre_osdi") < deck.index("ndut vdd")


def test_decks_fail_on_an_unknown_bench():
    with pytest.raises(measure.MeasureError):
        model.model_deck("* other\nxdut vdd 0 rst_n rail_ok chrono_warden\n", "a.osdi", "card.spice")
    with pytest.raises(measure.MeasureError):
        model.transistor_deck("* other\n", "header.spice", "cells.spice")


def test_ramp_deck_sets_its_fall():
    assert ".param fall=1e-05\n" in model.ramp_deck(10e-6)


# The model itself on ngspice

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return str(folder), model.compile_model(str(folder))


# The simulator options of the sign-off configuration
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-11 vntol=5e-5 trtol=1\n"


def run(folder, name, deck, parameters=PARAMETERS):
    title, body = deck.split("\n", 1)
    deck = f"{title}\n{OPTIONS}{body}"
    card = os.path.join(folder, f"{name}_card.spice")
    with open(card, "w") as handle:
        handle.write(model.card(parameters))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck.replace("CARD", card))
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=run_folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_table(os.path.join(run_folder, "waves.txt"))


def threshold(ratio, slew, parameters=PARAMETERS):
    """The rail at which the comparator flips on a ramp of the rail at slew.

    The tap, ratio x rail lagged by divider_lag, meets vref(rail) + offset at the rail crossed below,
    and x then integrates the overdrive, which grows at (ratio - vref_slope) x slew, from one clamp to zero.
    """
    p = parameters
    crossed = (p["vref_nominal"] - p["vref_slope"] * p["rail_nominal"] + p["offset"] + ratio * slew * p["divider_lag"]) / (ratio - p["vref_slope"])
    if slew == 0:
        return crossed
    return crossed + slew * (2 * p["swing"] * p["integration_time"] / ((ratio - p["vref_slope"]) * abs(slew))) ** 0.5


def flipped(time, rail, ratio, edge, parameters=PARAMETERS):
    """When x passes zero, from the tap's first-order lag and the integrator that leaves its clamp as the overdrive
    changes sign, computed on a piecewise-linear rail."""
    p = parameters
    lag = p["divider_lag"]
    target = ratio * rail
    slope = numpy.diff(target) / numpy.diff(time)
    tap = numpy.empty_like(rail)
    tap[0] = target[0]
    for k in range(1, len(time)):
        decay = numpy.exp(-(time[k] - time[k - 1]) / lag)
        tap[k] = target[k] + (tap[k - 1] - target[k - 1]) * decay - slope[k - 1] * lag * (1 - decay)

    def overdrive(moments):
        segment = numpy.clip(numpy.searchsorted(time, moments, side="right") - 1, 0, len(time) - 2)
        since = moments - time[segment]
        decay = numpy.exp(-since / lag)
        level = target[segment] + slope[segment] * since
        lagged = level + (tap[segment] - target[segment]) * decay - slope[segment] * lag * (1 - decay)
        supply = numpy.interp(moments, time, rail)
        return lagged - p["vref_nominal"] - p["vref_slope"] * (supply - p["rail_nominal"]) - p["offset"]

    coarse = numpy.linspace(time[0], time[-1], 200001)
    start = measure.first_crossing(coarse, overdrive(coarse), 0.0, edge)
    fine = numpy.linspace(start - 0.1e-6, start + 50e-6, 500001)
    swept = numpy.abs(overdrive(fine))
    fine, swept = fine[fine >= start], swept[fine >= start]
    integral = numpy.concatenate(([0.0], numpy.cumsum((swept[1:] + swept[:-1]) / 2 * numpy.diff(fine))))
    return measure.first_crossing(fine, integral, p["swing"] * p["integration_time"], "rise")


def test_model_trips_where_its_equations_say(compiled):
    folder, osdi = compiled
    deck = model.model_deck(model.trip_text(), osdi, "CARD")
    table = run(folder, "trip", deck)
    figures = measure.trip(table, 0.6e-3, 1.6e-3)
    assert figures["vfall"] == pytest.approx(threshold(PARAMETERS["ratio_fall"], -0.7e3), abs=0.3e-3)
    assert figures["vrise"] == pytest.approx(threshold(PARAMETERS["ratio_rise"], 0.7e3), abs=0.5e-3)

    # C_T starts from empty as ok rises, and reset releases once it has charged to vref.
    p = PARAMETERS
    time = table["time"]
    good = measure.first_crossing(time, measure.fraction(table["v(vdd)"], table["v(rail_ok)"]), 0.5, "rise", after=1.6e-3)
    released = measure.first_crossing(time, measure.fraction(table["v(vdd)"], table["v(rst_n)"]), 0.5, "rise", after=1.6e-3)
    vref = p["vref_nominal"] + p["vref_slope"] * (measure.value_at(time, table["v(vdd)"], released) - p["rail_nominal"])
    assert 1e6 * (released - good) == pytest.approx(1e6 * p["c_timer"] * vref / p["iref"], abs=0.5)


POWERUP = """* model power-up
.control
pre_osdi {osdi}
.endc
.include CARD
ndut vdd 0 rst_n rail_ok warden
vsupply source 0 pwl(0 0 {rise} 3.3 {stop} 3.3)
rsource source vdd 10
creset rst_n 0 1p
cgood rail_ok 0 100f
.control
save v(vdd) v(rst_n) v(rail_ok)
tran 0.1u {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(rst_n) v(rail_ok)
.endc
.end
"""


@pytest.mark.parametrize("rise, stop, step", [(10e-6, 0.4e-3, 0.1e-6), (10e-3, 10.4e-3, 0.5e-6)])
def test_model_holds_reset_through_power_up(compiled, rise, stop, step):
    folder, osdi = compiled
    table = run(folder, f"powerup_{rise:g}", POWERUP.format(osdi=osdi, rise=rise, stop=stop, step=step))
    time, rail = table["time"], table["v(vdd)"]
    reset = measure.fraction(rail, table["v(rst_n)"])
    released = measure.first_crossing(time, reset, 0.5, "rise")
    assert released is not None
    start = measure.first_crossing(time, rail, 1.2, "rise")
    assert numpy.max(measure.window(time, reset, start, released - 1e-6)[1]) < 0.1
    # The release follows the comparator's flip by the charge of C_T to vref.
    p = PARAMETERS
    charge = p["c_timer"] * (p["vref_nominal"] + p["vref_slope"] * (3.3 - p["rail_nominal"])) / p["iref"]
    assert 1e6 * (released - flipped(time, rail, p["ratio_rise"], "rise")) == pytest.approx(1e6 * charge, abs=1)


def test_model_asserts_on_a_fast_fall(compiled):
    folder, osdi = compiled
    with open(os.path.join(model.BENCHES, "fall.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = model.model_deck(f"{title}\n.param vdd=3.3\n{body}", osdi, "CARD")
    figures = measure.fall(run(folder, "fall", deck), 0.6e-3)

    # Reset asserts as x passes zero.
    time = numpy.array([0.55e-3, 0.6e-3, 0.6e-3 + 0.6e-6, 0.62e-3])
    rail = numpy.array([3.3, 3.3, 2.7, 2.7])
    expected = flipped(time, rail, PARAMETERS["ratio_fall"], "fall") - measure.first_crossing(time, rail, 2.9, "fall")
    assert figures["t_assert_us"] == pytest.approx(1e6 * expected, abs=0.1)


# Figures of the bench

def test_error_in_both_orders():
    assert model.error_mv(2.8843, 2.8850) == pytest.approx(0.7)
    assert model.error_mv(2.8850, 2.8843) == pytest.approx(0.7)


def trip_run(asserted=True, released=True):
    time = numpy.linspace(0, 2.8e-3, 28001)
    rail = ramp(time, [(0, 0), (10e-6, 3.3), (0.6e-3, 3.3), (1.6e-3, 2.6), (2.6e-3, 3.3), (2.8e-3, 3.3)])
    low = (time > 1.3e-3) & (time < 2.2e-3) if asserted else numpy.zeros_like(time, dtype=bool)
    reset = numpy.where(low | (time < 0.3e-3) | ((time > 1.3e-3) & (not released)), 0.0, rail)
    good = numpy.where((time > 1.3e-3) & (time < 2.06e-3), 0.0, rail)
    return {"time": time, "v(vdd)": rail, "v(rst_n)": reset, "v(rail_ok)": good, "tap": 0.203 * rail, "vref": numpy.full_like(time, 0.6)}


def test_trip_figures_of_a_whole_run():
    figures = model.trip_figures(trip_run(), "the model")
    assert figures["vfall"] == pytest.approx(3.3 - 0.7 * 0.7, abs=1e-3)
    assert figures["hyst_mv"] > 0


@pytest.mark.parametrize("run", [trip_run(asserted=False), trip_run(released=False)])
def test_trip_figures_fail_when_a_figure_is_missing(run):
    with pytest.raises(measure.MeasureError):
        model.trip_figures(run, "the model")


def test_falling_needs_an_assertion():
    assert model.falling(trip_run(), "the model") == pytest.approx(2.81, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        model.falling(trip_run(asserted=False), "the model")


def test_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2
