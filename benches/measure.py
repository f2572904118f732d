"""Figures of the chrono-warden benches, read from the tables that each deck writes."""

import argparse
import math
import os
import subprocess
import sys

import numpy


class MeasureError(Exception):
    pass


# Tables

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under one name; it is returned as one complex array.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names, rows = lines[0], lines[1:]
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of the header")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    scale = columns[names[0]]
    if numpy.any(numpy.diff(numpy.real(scale)) <= 0):
        raise MeasureError(f"{path}: the scale {names[0]} does not increase")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


def simulate(folder, name, text):
    """Runs a deck with ngspice in the folder and returns what it printed; a failed run raises."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise MeasureError(f"ngspice failed; see {name}.log")
    return result.stdout


# Waveform primitives

def crossings(time, value, level, edge):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = value > level
    if edge == "rise":
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for k in found:
        step = value[k + 1] - value[k]
        share = (level - value[k]) / step if step else 0.0
        times.append(time[k] + share * (time[k + 1] - time[k]))
    return times


def first_crossing(time, value, level, edge, after=-math.inf, before=math.inf):
    for moment in crossings(time, value, level, edge):
        if after <= moment <= before:
            return moment
    return None


def last_crossing(time, value, level, edge, after=-math.inf, before=math.inf):
    found = [moment for moment in crossings(time, value, level, edge) if after <= moment <= before]
    return found[-1] if found else None


def value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"t = {moment:g} s lies outside the run")
    return float(numpy.interp(moment, time, value))


def window(time, value, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    if stop <= start:
        raise MeasureError("an empty window")
    inside = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return times, values


def average(time, value, start, stop):
    times, values = window(time, value, start, stop)
    return float(numpy.trapezoid(values, times) / (stop - start))


def fraction(rail, signal):
    """A signal as a share of the rail, held at zero where the rail is too low to judge."""
    return numpy.where(rail > 0.1, signal / numpy.maximum(rail, 0.1), 0.0)


# Bench figures

HALF = 0.5


def rising_threshold(table, released):
    """The static rising threshold in force up to a release, as a rail voltage.

    It is the settled vref over the tap's share of the rail, both read 1 us before the release
    while the rising ratio still applies, so the comparator's lag counts in the delay.
    """
    time, rail = column(table, "time"), column(table, "v(vdd)")
    before = released - 1e-6
    share = value_at(time, column(table, "tap"), before) / value_at(time, rail, before)
    return value_at(time, column(table, "vref"), before) / share


def crossing_into(time, rail, threshold, after, before, band=0.01):
    """The rail's rise through the threshold, the first one after it was last `band` below it.

    The comparator's own flip dips the rail by a few millivolts through the source resistance,
    and the dip's recrossing is not the crossing.
    """
    low = numpy.nonzero((rail < threshold - band) & (time > after) & (time < before))[0]
    if not len(low):
        return None
    return first_crossing(time, rail, threshold, "rise", after=time[low[-1]], before=before)


def rising_crossing(table, released, band=0.01):
    """When the rail passed the static rising threshold that was in force up to the release."""
    time, rail = column(table, "time"), column(table, "v(vdd)")
    return crossing_into(time, rail, rising_threshold(table, released), -math.inf, released, band)


def trip(table, down, up):
    """Thresholds, hysteresis and release delay on the slow ramp down from `down` and back up from `up`."""
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    good = fraction(rail, column(table, "v(rail_ok)"))
    figures = {}
    if value_at(time, reset, down) < 0.9:
        return figures
    asserted = first_crossing(time, reset, HALF, "fall", after=down, before=up)
    if asserted is not None:
        vfall = value_at(time, rail, asserted)
        figures["vfall"] = vfall
    crossed = first_crossing(time, good, HALF, "rise", after=up)
    if crossed is not None:
        vrise = value_at(time, rail, crossed)
        figures["vrise"] = vrise
        if asserted is not None:
            figures["hyst_mv"] = 1e3 * (vrise - vfall)
    released = first_crossing(time, reset, HALF, "rise", after=up)
    if released is not None:
        static = rising_crossing(table, released)
        if static is not None and static > up:
            figures["release_us"] = 1e6 * (released - static)
    return figures


def fall(table, start, threshold=2.90):
    """Time from the rail passing the threshold to reset asserting, on a fall that begins at `start`."""
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    if value_at(time, reset, start) < 0.9:
        return {}
    crossed = first_crossing(time, rail, threshold, "fall", after=start)
    asserted = first_crossing(time, reset, HALF, "fall", after=start)
    if crossed is None or asserted is None:
        return {}
    return {"t_assert_us": 1e6 * (asserted - crossed)}


def settling(time, rail, reference, start=2.0):
    """Overshoot of vref above its final value in percent, and its deepest return below it in millivolts.

    Both are read from the rail's first pass through `start`. Below it the rail qualifier holds
    reset at every corner, and vref's level there is the bandgap's at a starved rail rather than
    its start. The final value is the last sample. The return below it counts only once vref has
    reached it, so the rise itself is not an undershoot.
    """
    final = float(reference[-1])
    if final <= 0.0:
        raise MeasureError("vref ends at or below 0 V")
    passed = numpy.nonzero(rail >= start)[0]
    if not len(passed):
        raise MeasureError(f"the rail never reaches {start:g} V")
    watched = reference[passed[0]:]
    reached = numpy.nonzero(watched >= final)[0][0]
    return {"vref_over_pct": 100.0 * (float(numpy.max(watched)) - final) / final,
            "vref_under_mv": 1e3 * (final - float(numpy.min(watched[reached:])))}


def powerup(table, low=1.2):
    """Highest reset from the rail passing `low` up to the rising threshold, start-up currents at the end, release delay.

    Without a release the hold is watched to the end of the run, and a release that comes before
    the rail has crossed the threshold ends the watch just before it and gives no delay.
    """
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    figures = {}
    released = first_crossing(time, reset, HALF, "rise")
    crossed = rising_crossing(table, released) if released is not None else None
    if crossed is not None:
        figures["release_us"] = 1e6 * (released - crossed)
        stop = crossed
    else:
        stop = time[-1] if released is None else released - 1e-6
    start = first_crossing(time, rail, low, "rise")
    if start is not None and stop > start:
        figures["rst_max_frac"] = float(numpy.max(window(time, reset, start, stop)[1]))
    figures.update(settling(time, rail, column(table, "vref")))
    figures["ibias_na"] = 1e9 * abs(float(column(table, "ibias")[-1]))
    figures["ibg_na"] = 1e9 * abs(float(column(table, "ibg")[-1]))
    return figures


def held(table, low=1.2):
    """Highest reset from the rail passing `low` to the end of a run that must stay in reset."""
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    start = first_crossing(time, rail, low, "rise")
    if start is None:
        return {}
    figures = {"rst_max_frac": float(numpy.max(window(time, reset, start, time[-1])[1]))}
    figures.update(settling(time, rail, column(table, "vref")))
    return figures


def cycle(table, low=1.2):
    """Release delay and highest reset on the return from a loss of the rail below `low` after a release.

    The threshold is the static rising one of the first release, since vref has not settled again
    when a fault releases early on the return. The hold is watched from the rail's return through
    `low` up to its rise through the threshold. The release is the first rise of reset after the
    return, or the return itself where reset is already high there, so an early release gives a
    delay below zero.
    """
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    first = first_crossing(time, reset, HALF, "rise")
    if first is None:
        raise MeasureError("reset is not released before the loss of the rail")
    threshold = rising_threshold(table, first)
    lost = first_crossing(time, rail, low, "fall", after=first)
    if lost is None:
        raise MeasureError(f"the rail does not fall below {low:g} V after the release")
    back = first_crossing(time, rail, low, "rise", after=lost)
    if back is None:
        raise MeasureError(f"the rail does not return above {low:g} V")
    crossed = crossing_into(time, rail, threshold, back, time[-1])
    if crossed is None:
        raise MeasureError(f"the rail does not return above its rising threshold of {threshold:.3f} V")
    figures = {"rst_max_frac": float(numpy.max(window(time, reset, back, crossed)[1]))}
    released = back if value_at(time, reset, back) > HALF else first_crossing(time, reset, HALF, "rise", after=back)
    if released is not None:
        figures["release_us"] = 1e6 * (released - crossed)
    return figures


def dips(table):
    """Shortest delay from the comparator's return to the release, over every release after the first."""
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    good = fraction(rail, column(table, "v(rail_ok)"))
    delays = []
    for released in crossings(time, reset, HALF, "rise")[1:]:
        crossed = last_crossing(time, good, HALF, "rise", before=released)
        if crossed is None:
            return {}
        delays.append(released - crossed)
    if not delays:
        return {}
    return {"release_min_us": 1e6 * min(delays), "resets": len(delays)}


def dip_depth(table, tolerance=5e-3):
    """Widest dip that did not assert reset and the dip that did, in a train of dips of growing width.

    Each dip runs from the rail's fall through the midpoint between the rail and the deck's level
    column to its return. An assertion belongs to the last dip that began before it, and the first
    one ends the search. Without an assertion the widest dip is the one that passed.
    """
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    threshold = float(column(table, "threshold")[0])
    level = float(column(table, "level")[0])
    middle = 0.5 * (float(numpy.max(rail)) + level)
    starts = crossings(time, rail, middle, "fall")
    if not starts:
        raise MeasureError("the rail does not dip")
    dips = []
    for start in starts:
        stop = first_crossing(time, rail, middle, "rise", after=start)
        if stop is None:
            raise MeasureError(f"the dip at {1e6 * start:.1f} us does not end")
        if abs(float(numpy.min(window(time, rail, start, stop)[1])) - level) > tolerance:
            raise MeasureError(f"the dip at {1e6 * start:.1f} us does not reach {level:.3f} V")
        dips.append((start, stop - start))
    if value_at(time, reset, dips[0][0]) < 0.9:
        return {}
    figures = {"vfall": threshold, "depth_mv": 1e3 * (threshold - level)}
    asserted = first_crossing(time, reset, HALF, "fall", after=dips[0][0])
    passed = dips
    if asserted is not None:
        index = max(k for k, (start, _) in enumerate(dips) if start <= asserted)
        figures["asserted_us"] = 1e6 * dips[index][1]
        passed = dips[:index]
    if passed:
        figures["passed_us"] = 1e6 * max(width for _, width in passed)
    return figures


def dwell(table, levels, start, length):
    """Highest reset through each dwell of the rail on the way up; dwells follow each other from `start`."""
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    figures = {}
    for index, level in enumerate(levels):
        begin = start + index * length
        if abs(value_at(time, rail, begin + 0.5 * length) - level) > 0.05:
            raise MeasureError(f"the rail is not at {level} V in its dwell")
        figures[f"rst_max_{level:.1f}".replace(".", "v")] = float(numpy.max(window(time, reset, begin, begin + length)[1]))
    return figures


def late(table, start=None):
    """Reset through a fall that begins at `start`, before the release: the highest reset after it.

    Without `start`, the deck's own fall_begin column gives it. A run that released before the fall
    did not see its case, so it gives no highest reset.
    """
    time, rail = column(table, "time"), column(table, "v(vdd)")
    if start is None:
        start = float(column(table, "fall_begin")[0])
    reset = fraction(rail, column(table, "v(rst_n)"))
    released = bool(numpy.max(window(time, reset, time[0] + 1e-6, start)[1]) > HALF)
    figures = {"released_before": float(released)}
    if not released:
        figures["rst_max_frac"] = float(numpy.max(window(time, reset, start, time[-1])[1]))
    return figures


NAND_INPUTS = {"ok": "ok_min_frac", "qual": "qual_min_frac", "ready": "ready_min_frac"}


def step(table, down, up, settle=50e-6):
    """Lowest reset from release to the end of the run, and the reference's largest excursion through the step.

    The lowest of each of the NAND's inputs (ok, the qualifier and the ready flag) from the release
    to the end of the run comes with them, since a short low on any of them is a full reset.
    """
    time, rail = column(table, "time"), column(table, "v(vdd)")
    reset = fraction(rail, column(table, "v(rst_n)"))
    reference = column(table, "vref")
    inputs = {figure: fraction(rail, column(table, name)) for name, figure in NAND_INPUTS.items()}
    if value_at(time, reset, down) < 0.9:
        return {}
    released = first_crossing(time, reset, HALF, "rise")
    if released is None:
        return {}
    figures = {"rst_min_frac": float(numpy.min(window(time, reset, released + 1e-6, time[-1])[1]))}
    before = value_at(time, reference, down - 1e-6)
    excursion = window(time, reference, down, min(up + settle, time[-1]))[1] - before
    figures["vref_dev_mv"] = 1e3 * float(numpy.max(numpy.abs(excursion)))
    for figure, signal in inputs.items():
        figures[figure] = float(numpy.min(window(time, signal, released, time[-1])[1]))
    return figures


def supply(table, start, stop, settled="ct", drift=0.01):
    """Average supply current over a window, once the timing capacitor has stopped moving."""
    time = column(table, "time")
    capacitor = column(table, settled)
    if abs(value_at(time, capacitor, stop) - value_at(time, capacitor, start)) > drift:
        return {}
    return {"idd_ua": -1e6 * average(time, column(table, "i(vsupply)"), start, stop)}


# Loop gain

def tian(voltage_run, current_run):
    """Loop gain by Tian's method from the two injections at the break point.

    The series source has its positive node on the load side and the shunt source drives the
    driver side. In the first run the series source injects 1 V and the shunt source 0 A, in the
    second the reverse. Each run gives the series source's current and the driver side's voltage.
    The result is the return ratio T, so a negative-feedback loop has a positive T at low frequency.
    """
    current_1, voltage_1 = voltage_run
    current_2, voltage_2 = current_run
    determinant = current_1 * voltage_2 - voltage_1 * current_2
    return -1.0 / (1.0 - 1.0 / (2.0 * determinant - voltage_1 - current_2))


def margins(frequency, loop):
    """Unity-gain frequency, phase margin and gain margin of a return ratio T(f)."""
    magnitude = numpy.abs(loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    phase = phase - 360.0 * round(phase[0] / 360.0)
    figures = {}
    # A negative-feedback loop starts between 0 and -90 degrees, or a little past -90 with its
    # dominant pole below the first frequency. Anything else is a loop of the wrong sign.
    if magnitude[0] <= 1.0 or not -120.0 < phase[0] < 45.0:
        return figures
    decibels = 20.0 * numpy.log10(magnitude)
    logf = numpy.log10(frequency)
    unity = first_crossing(logf, decibels, 0.0, "fall")
    if unity is not None:
        figures["ugf_hz"] = 10.0 ** unity
        figures["pm_deg"] = 180.0 + float(numpy.interp(unity, logf, phase))
    flip = first_crossing(logf, phase, -180.0, "fall")
    if flip is not None:
        figures["gm_db"] = -float(numpy.interp(flip, logf, decibels))
    return figures


def loop(voltage_table, current_table, supply_table, at=1e6):
    frequency = numpy.real(column(voltage_table, "frequency"))
    if not numpy.allclose(frequency, numpy.real(column(current_table, "frequency"))):
        raise MeasureError("the two injections were run at different frequencies")
    names = ("i(vprobe)", "v(ampout)")
    transfer = tian([column(voltage_table, name) for name in names], [column(current_table, name) for name in names])
    figures = margins(frequency, transfer)
    supply_frequency = numpy.real(column(supply_table, "frequency"))
    ripple = column(supply_table, "v(vdd)") - column(supply_table, "v(pgate)")
    gain = numpy.abs(ripple / column(supply_table, "v(vdd)"))
    if not supply_frequency[0] <= at <= supply_frequency[-1]:
        raise MeasureError(f"the supply run does not reach {at:g} Hz")
    figures["psr_db"] = 20.0 * math.log10(float(numpy.interp(math.log10(at), numpy.log10(supply_frequency), gain)))
    return figures


# Supply rejection

PSRR_FREQUENCIES = {"psrr_1k_db": 1e3, "psrr_10k_db": 1e4, "psrr_100k_db": 1e5, "psrr_1m_db": 1e6, "psrr_10m_db": 1e7}


def rejection(table, output="v(vref)"):
    """Frequency and 20 log10 |output / vdd| of a supply run."""
    frequency = numpy.real(column(table, "frequency"))
    rail = column(table, "v(vdd)")
    if numpy.any(numpy.abs(rail) == 0):
        raise MeasureError("the supply's AC voltage is zero at some frequency")
    ratio = numpy.abs(column(table, output) / rail)
    if numpy.any(ratio == 0):
        raise MeasureError(f"{output} has no AC voltage at some frequency")
    return frequency, 20.0 * numpy.log10(ratio)


def psrr(table, output="v(vref)"):
    """20 log10 |vref / vdd| at each frequency of PSRR_FREQUENCIES, interpolated on a log axis."""
    frequency, decibels = rejection(table, output)
    figures = {}
    for name, at in PSRR_FREQUENCIES.items():
        # ngspice may end a decade sweep a rounding error short of its stop frequency.
        if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
            raise MeasureError(f"the supply run does not reach {at:g} Hz")
        figures[name] = float(numpy.interp(math.log10(at), numpy.log10(frequency), decibels))
    return figures


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("trip", "fall", "powerup", "held", "cycle", "dip", "dip_depth", "dwell", "late", "step", "supply", "loop", "psrr"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--down", type=float)
    parser.add_argument("--up", type=float)
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--length", type=float)
    options = parser.parse_args(arguments)

    def table(name="waves.txt"):
        return read_table(os.path.join(options.folder, name))

    def needed(*names):
        missing = [name for name in names if getattr(options, name) is None]
        if missing:
            raise MeasureError(f"{options.bench} needs --{' --'.join(missing)}")
        return [getattr(options, name) for name in names]

    try:
        if options.bench == "trip":
            figures = trip(table(), *needed("down", "up"))
        elif options.bench == "fall":
            figures = fall(table(), *needed("start"))
        elif options.bench == "powerup":
            figures = powerup(table())
        elif options.bench == "held":
            figures = held(table())
        elif options.bench == "cycle":
            figures = cycle(table())
        elif options.bench == "dip":
            figures = dips(table())
        elif options.bench == "dip_depth":
            figures = dip_depth(table())
        elif options.bench == "dwell":
            figures = dwell(table(), (2.0, 2.2, 2.4), *needed("start", "length"))
        elif options.bench == "late":
            figures = late(table(), options.start)
        elif options.bench == "step":
            figures = step(table(), *needed("down", "up"))
        elif options.bench == "supply":
            figures = supply(table(), *needed("start", "stop"))
        elif options.bench == "psrr":
            figures = psrr(table("psrr.txt"))
        else:
            figures = loop(table("voltage.txt"), table("current.txt"), table("supply.txt"))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
