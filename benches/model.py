"""Fits the Verilog-A model to block benches of the transistors at the corner, and compares the two on supply ramps."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "chrono_warden.va")
TOP = os.path.join(ROOT, "circuit", "chrono_warden.spice")
BENCHES = os.path.join(ROOT, "benches")
CARD = "warden"

# The falling threshold lies near RAIL_LOW. The reference settles within about 1 ms from 0 V.
RAIL_HIGH = 3.3
RAIL_LOW = 2.9
SETTLE = 2e-3
DIVIDER_SETTLE = 0.2e-3

# The trip ramp falls from 3.3 V to 2.6 V in 1 ms, and its figures are read as the trip bench reads them.
TRIP_RATE = 0.7e3
TRIP_DOWN, TRIP_UP = 0.6e-3, 1.6e-3

# The comparator's sweeps of the divider's top: slow for the offset, at the trip's rate for the
# delays, and ten times faster as a check of the integrator's square-root law
HOLD = 0.5e-3
SLOW_RATE = TRIP_RATE / 100
SLOW_SPAN = 15e-3
FAST_BELOW = 100e-3
CHECK_RATE = 10 * TRIP_RATE

# The divider's lag is read over the last stretch of the sweep before the static tap meets vref.
LAG_WINDOW = 20e-6

# Only the product of the comparator's swing and integration time sets its delay.
SWING = 1.0

# The timer's power-up, and the two levels of C_T between which its slope is taken
TIMER_RISE = 10e-3
TIMER_HOLD = 0.2e-3
CHARGE_LEVELS = (0.1, 0.4)

# The ramps of the record, each falling from 3.3 V to 2.6 V after the same hold as the trip ramp
RAMP_FALLS_US = (10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000)
RAMP_TRANSISTOR_US = (10, 100, 1000, 10000)

PARAMETERS = ("vref_nominal", "vref_slope", "rail_nominal", "ratio_fall", "ratio_rise", "offset", "divider_lag",
              "integration_time", "swing", "qualifier_level", "iref", "c_timer")


# Fitting

def slope(first, second):
    """Slope of the line through two (x, y) points."""
    (x1, y1), (x2, y2) = first, second
    if x1 == x2:
        raise measure.MeasureError("two points at the same abscissa give no slope")
    return (y2 - y1) / (x2 - x1)


def near(time, value, moment, level, tolerance, what):
    """The value at a moment, which must lie within tolerance of the level that the bench set."""
    found = measure.value_at(time, value, moment)
    if abs(found - level) > tolerance:
        raise measure.MeasureError(f"{what} is {found:.4g} at t {moment:g} s, not {level:g}")
    return found


def reference(table, settle, rail_high, rail_low):
    """vref at the lower rail and its slope against the rail, each read at the end of its hold."""
    time, rail, vref = (measure.column(table, name) for name in ("time", "v(vdd)", "v(vref)"))
    high = (near(time, rail, settle, rail_high, 0.01, "the rail"), measure.value_at(time, vref, settle))
    low = (near(time, rail, 2 * settle, rail_low, 0.01, "the rail"), measure.value_at(time, vref, 2 * settle))
    return {"vref_nominal": low[1], "vref_slope": slope(low, high), "rail_nominal": low[0]}


def ratios(table, settle):
    """tap/vdd with hys low (falling ratio) and high (rising ratio), each at the end of its half."""
    time, rail, tap, hys = (measure.column(table, name) for name in ("time", "v(vdd)", "tap", "hys"))
    found = {}
    for name, moment, level in (("ratio_fall", settle, 0.0), ("ratio_rise", 2 * settle, 1.0)):
        supply = measure.value_at(time, rail, moment)
        near(time, hys / supply, moment, level, 0.05, "hys as a share of the rail")
        found[name] = measure.value_at(time, tap, moment) / supply
    if not 0 < found["ratio_rise"] < found["ratio_fall"] < 1:
        raise measure.MeasureError(f"the ratios {found['ratio_fall']:.5f} falling and {found['ratio_rise']:.5f} rising give no hysteresis")
    return found


def flip(table, after):
    """When ok, high at `after`, falls through half the rail."""
    time, rail = measure.column(table, "time"), measure.column(table, "v(vdd)")
    good = measure.fraction(rail, measure.column(table, "v(ok)"))
    if measure.value_at(time, good, after) < 0.9:
        raise measure.MeasureError(f"ok is not high at t {after:g} s")
    moment = measure.first_crossing(time, good, 0.5, "fall", after=after)
    if moment is None:
        raise measure.MeasureError("ok does not fall")
    return moment


def offset(table, hold):
    """tap - vref at the comparator's flip on a slow sweep that starts after `hold`."""
    time = measure.column(table, "time")
    moment = flip(table, hold)
    return measure.value_at(time, measure.column(table, "tap"), moment) - measure.value_at(time, measure.column(table, "vref"), moment)


def static_crossing(table, hold, ratio, offset):
    """When the divider's static tap, ratio x top, falls through vref + offset."""
    time = measure.column(table, "time")
    static = ratio * measure.column(table, "top") - measure.column(table, "vref") - offset
    crossed = measure.first_crossing(time, static, 0.0, "fall", after=hold)
    if crossed is None:
        raise measure.MeasureError("the static tap does not pass vref + offset")
    return crossed


def delay(table, hold, ratio, offset):
    """Delay of the flip behind the moment at which the static tap passes vref + offset, on a sweep still running."""
    time, top = measure.column(table, "time"), measure.column(table, "top")
    moment = flip(table, hold)
    crossed = static_crossing(table, hold, ratio, offset)
    if crossed >= moment:
        raise measure.MeasureError(f"the comparator flips {1e6 * (crossed - moment):.3g} us before its input crosses")
    if measure.value_at(time, top, moment) < top[-1] + 1e-3:
        raise measure.MeasureError("the comparator flips after the sweep has stopped")
    return moment - crossed


def divider_lag(table, hold, ratio, offset, window=LAG_WINDOW):
    """The tap's lag behind ratio x top, and the static tap's rate, over `window` before the static crossing.

    Both are read up to the static crossing, before the comparator's flip kicks the tap.
    """
    time, top, tap = (measure.column(table, name) for name in ("time", "top", "tap"))
    stop = static_crossing(table, hold, ratio, offset)
    start = stop - window
    if start < hold:
        raise measure.MeasureError("the sweep reaches vref + offset within the lag's window")
    rate = ratio * (measure.value_at(time, top, stop) - measure.value_at(time, top, start)) / window
    if rate == 0:
        raise measure.MeasureError("the divider's top does not move before the crossing")
    behind = (ratio * measure.average(time, top, start, stop) - measure.average(time, tap, start, stop)) / rate
    if behind <= 0:
        raise measure.MeasureError(f"the tap leads its static value by {-1e6 * behind:.3g} us")
    return behind, abs(rate)


def integration(total, lag, rate):
    """swing x integration_time of the comparator whose delay behind its lagged tap is total - lag on a tap's ramp of rate."""
    if rate <= 0:
        raise measure.MeasureError("the tap's ramp has no rate")
    if total <= lag:
        raise measure.MeasureError(f"the flip comes {1e6 * (lag - total):.3g} us before the lagged tap crosses")
    return rate * (total - lag) ** 2 / 2


def predicted_delay(lag, product, rate):
    """The model's delay behind the static tap on a tap's ramp of rate."""
    if rate <= 0 or product <= 0:
        raise measure.MeasureError("the delay needs a positive rate and product")
    return lag + (2 * product / rate) ** 0.5


def comparator(table, hold, ratio, offset):
    """The flip's delay, the divider's lag and the tap's rate on one sweep of the divider's top."""
    total = delay(table, hold, ratio, offset)
    lag, rate = divider_lag(table, hold, ratio, offset)
    return {"delay": total, "divider_lag": lag, "rate": rate}


def timer(table, levels, settled=20e-6):
    """The rail at which the qualifier rises, C_T's charge slope between two levels and the copy's current.

    The copy's current is read on C_T's clamp, which carries all of it once C_T has stopped.
    """
    time, rail, ct = (measure.column(table, name) for name in ("time", "v(vdd)", "ct"))
    risen = measure.first_crossing(time, measure.fraction(rail, measure.column(table, "qualifier")), 0.5, "rise")
    if risen is None:
        raise measure.MeasureError("the qualifier does not rise")
    low, high = levels
    start = measure.first_crossing(time, ct, low, "rise", after=risen)
    stop = measure.first_crossing(time, ct, high, "rise", after=risen)
    if start is None or stop is None:
        raise measure.MeasureError(f"C_T does not charge from {low:g} to {high:g} V")
    end = time[-1]
    if abs(measure.value_at(time, ct, end) - measure.value_at(time, ct, end - settled)) > 1e-3:
        raise measure.MeasureError("C_T has not stopped on its clamp at the end")
    current = abs(measure.average(time, measure.column(table, "clamp"), end - settled, end))
    charge = slope((start, low), (stop, high))
    return {"qualifier_level": measure.value_at(time, rail, risen), "iref": current, "c_timer": current / charge}


def card(parameters, name=CARD):
    """The .model card of the fitted model."""
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise measure.MeasureError(f"no value for {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]:.8g}" for key in PARAMETERS)
    return f".model {name} chrono_warden {values}\n"


def listing(parameters):
    """The fitted parameters, one `name = value` a line."""
    return "".join(f"{key} = {parameters[key]:.8g}\n" for key in PARAMETERS)


# Decks

def replace(text, old, new):
    if old not in text:
        raise measure.MeasureError(f"the deck has no {old.strip()!r}")
    return text.replace(old, new)


def block(name, header, netlist, values):
    """A block bench from benches/, with the corner's header and cells and the values that its .param line sets."""
    with open(os.path.join(BENCHES, name)) as handle:
        title, body = handle.read().split("\n", 1)
    settings = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return f"{title}\n.include {header}\n.include {netlist}\n.param {settings}\n{body}"


def transistor_deck(text, header, netlist):
    """A deck of the top level on the corner's header and cells, with the top included beside them."""
    return replace(text, ".include circuit/chrono_warden.spice\n", f".include {header}\n.include {netlist}\n.include {TOP}\n")


def model_deck(text, osdi, card_path, header=None):
    """The same deck on the model: its instance in place of the top level's, and its inner nodes by the model's names."""
    loads = f".control\npre_osdi {osdi}\n.endc\n" + (f".include {header}\n" if header else "") + f".include {card_path}\n"
    text = replace(text, ".include circuit/chrono_warden.spice\n", loads)
    text = replace(text, "xdut vdd 0 rst_n rail_ok chrono_warden\n", f"ndut vdd 0 rst_n rail_ok {CARD}\n")
    return text.replace("xdut.", "ndut#")


def ramp_deck(fall):
    """The ramp bench for a fall of `fall` seconds from 3.3 V to 2.6 V."""
    with open(os.path.join(BENCHES, "model_ramp.sp")) as handle:
        text = handle.read()
    return replace(text, ".param fall=1m\n", f".param fall={fall:.6g}\n")


def simulate(folder, name, text, table):
    """Runs one deck in its own folder under `folder` and reads the table it writes; a failed run raises."""
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    measure.simulate(run, name, text)
    return measure.read_table(os.path.join(run, table))


def compile_model(folder):
    target = os.path.join(folder, "chrono_warden.osdi")
    result = subprocess.run(["openvaf", MODEL, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise measure.MeasureError(f"openvaf failed: {result.stdout.strip()} {result.stderr.strip()}")
    return target


# Runs

def fit(folder, header, netlist):
    """Every parameter of the model from the block benches at the corner, and the comparator's delays beside them."""
    parameters = {}
    deck = block("model_reference.sp", header, netlist, {"rail_high": RAIL_HIGH, "rail_low": RAIL_LOW, "settle": SETTLE})
    parameters.update(reference(simulate(folder, "reference", deck, "reference.txt"), SETTLE, RAIL_HIGH, RAIL_LOW))

    deck = block("model_divider.sp", header, netlist, {"rail": RAIL_LOW, "settle": DIVIDER_SETTLE})
    parameters.update(ratios(simulate(folder, "divider", deck, "divider.txt"), DIVIDER_SETTLE))

    # Both sweeps centre on the top at which the static tap meets vref.
    centre = parameters["vref_nominal"] / parameters["ratio_fall"]
    common = {"rail": RAIL_LOW, "vref_level": parameters["vref_nominal"], "hold": HOLD}
    deck = block("model_comparator.sp", header, netlist,
                 dict(common, top_start=centre + SLOW_SPAN, top_stop=centre - SLOW_SPAN, top_rate=SLOW_RATE))
    parameters["offset"] = offset(simulate(folder, "comparator_slow", deck, "comparator.txt"), HOLD)
    found = {}
    for name, rate in (("comparator_ramp", TRIP_RATE), ("comparator_check", CHECK_RATE)):
        deck = block("model_comparator.sp", header, netlist,
                     dict(common, top_start=RAIL_HIGH, top_stop=centre - FAST_BELOW, top_rate=rate))
        found[name] = comparator(simulate(folder, name, deck, "comparator.txt"), HOLD, parameters["ratio_fall"], parameters["offset"])

    # The fit is made at the trip's rate, and the faster sweep checks it.
    trip_rate, check = found["comparator_ramp"], found["comparator_check"]
    parameters["divider_lag"] = trip_rate["divider_lag"]
    product = integration(trip_rate["delay"], trip_rate["divider_lag"], trip_rate["rate"])
    parameters["integration_time"] = product / SWING
    parameters["swing"] = SWING
    checks = {
        "delay_trip_us": 1e6 * trip_rate["delay"],
        "delay_fast_us": 1e6 * check["delay"],
        "delay_fast_model_us": 1e6 * predicted_delay(trip_rate["divider_lag"], product, check["rate"]),
        "divider_lag_fast_us": 1e6 * check["divider_lag"],
    }

    deck = block("model_timer.sp", header, netlist, {"rail_high": RAIL_HIGH, "rise": TIMER_RISE, "hold": TIMER_HOLD})
    parameters.update(timer(simulate(folder, "timer", deck, "timer.txt"), CHARGE_LEVELS))
    return parameters, checks


def trip_text():
    with open(os.path.join(BENCHES, "trip.sp")) as handle:
        return handle.read()


def run_transistor(folder, name, text, header, netlist):
    return simulate(folder, name, transistor_deck(text, header, netlist), "waves.txt")


def run_model(folder, name, text, osdi, card_path, header):
    return simulate(folder, name, model_deck(text, osdi, card_path, header), "waves.txt")


def falling(table, what):
    figures = measure.trip(table, TRIP_DOWN, table["time"][-1])
    if "vfall" not in figures:
        raise measure.MeasureError(f"{what} does not assert reset on the ramp")
    return figures["vfall"]


def trip_figures(table, what):
    figures = measure.trip(table, TRIP_DOWN, TRIP_UP)
    missing = [name for name in ("vfall", "vrise", "hyst_mv", "release_us") if name not in figures]
    if missing:
        raise measure.MeasureError(f"the trip ramp on {what} gives no {', '.join(missing)}")
    return figures


def error_mv(model_figure, transistor_figure):
    return 1e3 * abs(model_figure - transistor_figure)


def write_model(folder, parameters):
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        handle.write(listing(parameters))
    card_path = os.path.join(folder, "model_card.spice")
    with open(card_path, "w") as handle:
        handle.write(card(parameters))
    return card_path


def printed(parameters):
    """The fitted parameters under the names and units that the bench prints."""
    return {
        "vref_v": parameters["vref_nominal"],
        "vref_slope_mv_per_v": 1e3 * parameters["vref_slope"],
        "rail_nominal_v": parameters["rail_nominal"],
        "ratio_fall": parameters["ratio_fall"],
        "ratio_rise": parameters["ratio_rise"],
        "offset_mv": 1e3 * parameters["offset"],
        "divider_lag_us": 1e6 * parameters["divider_lag"],
        "integration_time_ns": 1e9 * parameters["integration_time"],
        "qualifier_v": parameters["qualifier_level"],
        "iref_na": 1e9 * parameters["iref"],
        "c_timer_pf": 1e12 * parameters["c_timer"],
    }


def agreement(folder, header, netlist, osdi):
    """The trip ramp on the model and on the transistors; the transistors run beside the fit."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(run_transistor, folder, "trip_transistor", trip_text(), header, netlist)
        parameters, checks = fit(folder, header, netlist)
        card_path = write_model(folder, parameters)
        on_model = trip_figures(run_model(folder, "trip_model", trip_text(), osdi, card_path, header), "the model")
        on_transistors = trip_figures(transistor.result(), "the transistors")
    figures = {
        "vfall_model": on_model["vfall"],
        "vfall_transistor": on_transistors["vfall"],
        "vfall_err_mv": error_mv(on_model["vfall"], on_transistors["vfall"]),
    }
    figures.update(printed(parameters))
    figures.update(checks)
    figures.update({f"model_{name}": on_model[name] for name in ("vrise", "hyst_mv", "release_us")})
    figures.update({f"transistor_{name}": on_transistors[name] for name in ("vrise", "hyst_mv", "release_us")})
    return figures


def ramps(folder, header, netlist, osdi):
    """The falling threshold of the model on every ramp of the record, and of the transistors on some."""
    figures, failed = {}, []

    def model_ramp(fall_us, card_path):
        table = run_model(folder, f"ramp_model_{fall_us}us", ramp_deck(fall_us * 1e-6), osdi, card_path, header)
        return falling(table, "the model")

    def transistor_ramp(fall_us):
        table = run_transistor(folder, f"ramp_transistor_{fall_us}us", ramp_deck(fall_us * 1e-6), header, netlist)
        return falling(table, "the transistors")

    # The transistors' ramps run one after another beside the fit and the model's ramps, so that
    # no more than two simulations run at once.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor = {fall: pool.submit(transistor_ramp, fall) for fall in RAMP_TRANSISTOR_US}
        card_path = write_model(folder, fit(folder, header, netlist)[0])
        for fall in RAMP_FALLS_US:
            try:
                figures[f"model_vfall_{fall}us"] = model_ramp(fall, card_path)
            except measure.MeasureError as error:
                failed.append(f"the model's {fall} us ramp: {error}")
        for fall in RAMP_TRANSISTOR_US:
            try:
                figures[f"transistor_vfall_{fall}us"] = transistor[fall].result()
            except measure.MeasureError as error:
                failed.append(f"the transistors' {fall} us ramp: {error}")
    return figures, failed


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramps", action="store_true", help="the ramps of the record instead of the trip ramp")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        osdi = compile_model(folder)
        if options.ramps:
            figures, failed = ramps(folder, header, netlist, osdi)
        else:
            figures, failed = agreement(folder, header, netlist, osdi), []
    except (OSError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for reason in failed:
        print(f"model: {reason}", file=sys.stderr)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
