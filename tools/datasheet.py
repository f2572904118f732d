"""Draws the datasheet's curves from a sign-off run, the recorded tables in runs/ and the loop runs with and without Rz."""

import math
import os
import re
import sys
import tomllib

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure

CORNERS = ("tt", "ss_cold", "ff_hot")
SCHEMATIC = "schematic"
EXTRACTED = "extracted core"
MODEL = "model"
NOT_RUN = None
FAILED = "FAILED"
DESIGNED = "designed"
SHORTED = "rz_shorted"
WIDTH, HEIGHT, DPI = 7.0, 3.5, 90

MODEL_RAMPS = ("corner", "fall_us", "vfall_model_v", "vfall_transistor_v")
DIP_DEPTH = ("corner", "depth_mv", "asserted_us", "passed_us")
LOOP_BARE = ("corner", "variant", "pm_deg", "ugf_hz", "gm_db", "psr_db")


class DatasheetError(Exception):
    pass


# Netlists of a run

def netlist(path):
    """The lines of a SPICE file without comments, with continuation lines joined."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such netlist")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(lines, name, path):
    """The instance lines of one subcircuit."""
    inside, body = False, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if body is not None:
                raise DatasheetError(f"{path}: two subcircuits named {name}")
            inside, body = True, []
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if body is None:
        raise DatasheetError(f"{path}: no subcircuit {name}")
    if inside:
        raise DatasheetError(f"{path}: subcircuit {name} has no .ends")
    return body


def instances(body):
    """Each X instance as its nodes and the subcircuit or device it instantiates."""
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and len(words) >= 3:
            found.append((words[1:-1], words[-1].lower()))
    return found


def core_source(path):
    """Whether the reference core in a run's cells.spice is its schematic or its extraction.

    The schematic instantiates the bandgap and the amplifier, and Magic's extraction is one flat
    subcircuit of devices.
    """
    lines = netlist(path)
    used = [model for _, model in instances(subcircuit(lines, "refcore", path))]
    blocks = {"bandgap", "refamp"} & set(used)
    if blocks == {"bandgap", "refamp"}:
        return SCHEMATIC
    if not blocks and any(model.startswith("sg13_hv_") for model in used):
        return EXTRACTED
    raise DatasheetError(f"{path}: the reference core is neither its schematic nor a flat extraction")


def nulling_resistor(path):
    """Whether Rz joins two nodes in the amplifier of a run's cells.spice, or is shorted."""
    lines = netlist(path)
    for line in subcircuit(lines, "refamp", path):
        words = line.split()
        if words[0].lower() == "xzero" and len(words) >= 3:
            return DESIGNED if words[1] != words[2] else SHORTED
    raise DatasheetError(f"{path}: the amplifier has no Rz (xzero)")


def run_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such run of {bench} at {corner}")
    return folder


def waves(run, bench, corner, columns):
    """The waves of a bench's run and the source of its reference core."""
    folder = run_folder(run, bench, corner)
    path = os.path.join(folder, "waves.txt")
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in ("time",) + columns if name not in table]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    return table, core_source(os.path.join(folder, "cells.spice"))


POWERUPS = ("pwrup_fast", "pwrup_30us", "pwrup_100us", "pwrup_300us", "pwrup_mid", "pwrup_slow")


def ramp_time(table):
    """How long the rail takes from 0 V to 99.9 % of where it ends."""
    rail = table["v(vdd)"]
    top = float(rail[-1])
    if top <= 0.0 or rail[0] > 0.01 * top:
        raise DatasheetError("the rail does not rise from 0 V")
    return float(table["time"][numpy.nonzero(rail >= 0.999 * top)[0][0]])


def releases(run):
    """The release delay after each power-up bench's ramp, by corner, as (ramp, delay or FAILED) in us."""
    points, sources = {}, []
    for bench in POWERUPS:
        for corner in corners_of(run, bench):
            table, source = waves(run, bench, corner, ("v(vdd)", "v(rst_n)", "vref", "ibias", "ibg"))
            sources.append(source)
            try:
                delay = measure.powerup(table).get("release_us", FAILED)
            except measure.MeasureError as error:
                raise DatasheetError(f"{bench} at {corner}: {error}") from None
            points.setdefault(corner, []).append((1e6 * ramp_time(table), delay))
    return {corner: sorted(values) for corner, values in points.items()}, described(sources)


def supply_rejection(run):
    """vref over vdd against frequency at each corner of the psrr bench, and the source of its core."""
    curves, sources = {}, []
    for corner in corners_of(run, "psrr"):
        folder = run_folder(run, "psrr", corner)
        try:
            curves[corner] = measure.rejection(measure.read_table(os.path.join(folder, "psrr.txt")))
        except measure.MeasureError as error:
            raise DatasheetError(f"{folder}: {error}") from None
        sources.append(core_source(os.path.join(folder, "cells.spice")))
    return curves, described(sources)


def corners_of(run, bench):
    """The specification's corners at which a run holds a bench, tt first; tt must be there."""
    present = [corner for corner in CORNERS if os.path.isdir(os.path.join(run, "spec", bench, corner))]
    if "tt" not in present:
        raise DatasheetError(f"{os.path.join(run, 'spec', bench, 'tt')}: no such run of {bench} at tt")
    return present


def loop_gain(folder):
    """Frequency and return ratio of the loop bench's two injections."""
    tables = []
    for name in ("voltage.txt", "current.txt"):
        try:
            tables.append(measure.read_table(os.path.join(folder, name)))
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
    names = ("i(vprobe)", "v(ampout)")
    try:
        frequency, other = (numpy.real(measure.column(table, "frequency")) for table in tables)
        columns = [[measure.column(table, name) for name in names] for table in tables]
    except measure.MeasureError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if len(frequency) != len(other) or not numpy.allclose(frequency, other):
        raise DatasheetError(f"{folder}: the two injections were run at different frequencies")
    return frequency, measure.tian(*columns)


# Recorded tables

def heading(line, path):
    """The script and the configuration that the first line of a table names."""
    found = re.search(r"generated by (\S+) from (\S+?)[,;:.)]?(?:\s|$)", line)
    if not line.startswith("#") or not found:
        raise DatasheetError(f"{path}: the first line does not say by which script and from which configuration it was generated")
    return found.group(1), found.group(2)


def number(word, path, number_of_line):
    try:
        value = float(word)
    except ValueError:
        raise DatasheetError(f"{path}, line {number_of_line}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}, line {number_of_line}: {word!r} is not finite")
    return value


def entry(word, path, number_of_line):
    """A figure, NOT_RUN for '-', or FAILED."""
    if word == "-":
        return NOT_RUN
    if word == FAILED:
        return FAILED
    return number(word, path, number_of_line)


def read_recorded(path, columns, numeric_key=True):
    """A recorded table: its heading's script and configuration, and its rows keyed by corner and the second column."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such table")
    try:
        with open(path) as handle:
            lines = [(index + 1, line.rstrip("\n")) for index, line in enumerate(handle)]
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    lines = [(index, line) for index, line in lines if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    script, configuration = heading(lines[0][1], path)
    if tuple(lines[1][1].split()) != columns:
        raise DatasheetError(f"{path}: the header is not '{' '.join(columns)}'")
    rows = {}
    for index, line in lines[2:]:
        words = line.split()
        if len(words) != len(columns):
            raise DatasheetError(f"{path}, line {index}: {len(words)} fields, expected {len(columns)}")
        corner = words[0]
        second = number(words[1], path, index) if numeric_key else words[1]
        if numeric_key and second <= 0:
            raise DatasheetError(f"{path}, line {index}: {columns[1]} is not positive")
        if (corner, second) in rows:
            raise DatasheetError(f"{path}, line {index}: {corner} {words[1]} is given twice")
        rows[(corner, second)] = {name: entry(word, path, index) for name, word in zip(columns[2:], words[2:])}
    return {"script": script, "configuration": configuration, "rows": rows, "path": path}


def read_model_ramps(path):
    return read_recorded(path, MODEL_RAMPS)


def read_dip_depth(path):
    return read_recorded(path, DIP_DEPTH)


def read_loop_bare(path):
    """The loop table and the folder of its runs, which its first line names."""
    table = read_recorded(path, LOOP_BARE, numeric_key=False)
    with open(path) as handle:
        found = re.search(r"run folders in (\S+?)/?$", handle.readline().strip())
    if not found:
        raise DatasheetError(f"{path}: the first line does not name the run folders")
    for corner, variant in table["rows"]:
        if variant not in (DESIGNED, SHORTED):
            raise DatasheetError(f"{path}: unknown variant {variant}")
    for corner in CORNERS:
        for variant in (DESIGNED, SHORTED):
            if (corner, variant) not in table["rows"]:
                raise DatasheetError(f"{path}: no row for {corner} {variant}")
    table["folder"] = found.group(1)
    return table


def table_source(table, root):
    """Whether the transistors of a recorded table ran on the schematic or on the extracted core.

    Its configuration, named in its first line, gives the reference core an extraction or not.
    """
    path = os.path.join(root, table["configuration"])
    if not os.path.isfile(path):
        raise DatasheetError(f"{table['path']}: its configuration {path} is missing")
    try:
        with open(path, "rb") as handle:
            cells = tomllib.load(handle).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    core = [cell for cell in cells if cell.get("name") == "refcore"]
    if len(core) != 1:
        raise DatasheetError(f"{path}: no single cell refcore")
    return EXTRACTED if "extracted" in core[0] else SCHEMATIC


def failures(rows, columns):
    """The rows of a table with a FAILED entry in any of the columns, as (corner, key, column)."""
    return [(corner, key, name) for (corner, key), values in rows.items() for name in columns if values[name] == FAILED]


def ordered(corners):
    """The specification's corners first, in their order, then any other."""
    corners = set(corners)
    return [name for name in CORNERS if name in corners] + sorted(corners - set(CORNERS))


# Data of the figures

def collect(run, runs, root):
    """Everything that the figures need, read before any is drawn.

    The configurations and run folders that the tables name are found under root, the project's.
    """
    data = {"run": os.path.normpath(run)}
    rail = ("v(vdd)", "v(rst_n)", "v(rail_ok)")
    data["powerup"] = {bench: {corner: waves(run, bench, corner, rail) for corner in corners_of(run, bench)}
                       for bench in ("pwrup_fast", "pwrup_mid", "pwrup_slow")}
    data["releases"] = releases(run)
    data["psrr"] = supply_rejection(run)
    data["trip"] = waves(run, "trip", "tt", rail)
    data["step"] = waves(run, "step", "tt", ("v(vdd)", "v(rst_n)", "vref"))

    folder = run_folder(run, "loop", "tt")
    data["loop_core"] = (loop_gain(folder), core_source(os.path.join(folder, "cells.spice")))
    table = read_loop_bare(os.path.join(runs, "loop_bare.txt"))
    curves = {}
    for (corner, variant), values in table["rows"].items():
        if FAILED in values.values():
            continue
        folder = run_folder(os.path.join(root, table["folder"], f"{variant}_{corner}"), "loop", corner)
        cells = os.path.join(folder, "cells.spice")
        if nulling_resistor(cells) != variant:
            raise DatasheetError(f"{cells}: Rz is not {variant} as {table['path']} lists it")
        curves[(corner, variant)] = (loop_gain(folder), core_source(cells))
    table["curves"] = curves
    data["loop_bare"] = table

    for name, reader in (("model_ramps", read_model_ramps), ("dip_depth", read_dip_depth)):
        table = reader(os.path.join(runs, f"{name}.txt"))
        table["source"] = table_source(table, root)
        data[name] = table
    return data


# Drawing

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.titlesize": 8, "legend.fontsize": 7})
    return matplotlib.pyplot


def described(sources):
    return " and ".join(sorted(set(sources)))


def save(plot, figure, target, name):
    figure.savefig(os.path.join(target, name), dpi=DPI)
    plot.close(figure)


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
SIGNALS = (("v(vdd)", "vdd", "black"), ("v(rst_n)", "rst_n", "tab:red"), ("v(rail_ok)", "rail_ok", "tab:blue"))


def draw_powerup(plot, data, target):
    figure, panels = plot.subplots(1, 3, figsize=(WIDTH, HEIGHT), sharey=True)
    ramps = (("pwrup_fast", "10 us ramp", 1e6, "us"), ("pwrup_mid", "1 ms ramp", 1e3, "ms"), ("pwrup_slow", "10 ms ramp", 1e3, "ms"))
    sources = []
    for axes, (bench, title, scale, unit) in zip(panels, ramps):
        for corner, (table, source) in data["powerup"][bench].items():
            sources.append(source)
            time = table["time"] * scale
            if corner == "tt":
                for name, label, colour in SIGNALS:
                    axes.plot(time, table[name], color=colour, linewidth=1.0, label=f"{label}, tt",
                              linestyle="--" if label == "rail_ok" else "-")
            else:
                style = {"ss_cold": ":", "ff_hot": "-."}[corner]
                axes.plot(time, table["v(rst_n)"], color="tab:red", linewidth=0.8, linestyle=style, label=f"rst_n, {corner}")
        axes.axhline(1.2, color="grey", linewidth=0.6, linestyle=":", label="1.2 V")
        axes.set_title(title)
        axes.set_xlabel(f"time ({unit})")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("V")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), frameon=False)
    figure.suptitle(f"Power-up from 0 V, {described(sources)}, run {data['run']}")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(plot, figure, target, "powerup.png")


def draw_trip(plot, data, target):
    table, source = data["trip"]
    figure, axes = plot.subplots(figsize=(WIDTH, HEIGHT))
    time = table["time"] * 1e3
    for name, label, colour in SIGNALS:
        axes.plot(time, table[name], color=colour, linewidth=1.0, label=label, linestyle="--" if label == "rail_ok" else "-")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"Trip, 1 ms ramps between 3.3 V and 2.6 V, tt, {source}, run {data['run']}")
    figure.tight_layout()
    save(plot, figure, target, "trip.png")


def step_window(table):
    """The step down and back up, found on the rail as its first 0.1 V drop after the release."""
    time, rail = table["time"], table["v(vdd)"]
    settled = rail[-1]
    down = measure.first_crossing(time, rail, settled - 0.1, "fall", after=time[0] + 0.1 * (time[-1] - time[0]))
    up = measure.first_crossing(time, rail, settled - 0.1, "rise", after=down) if down is not None else None
    if down is None or up is None:
        raise DatasheetError("the step bench's rail has no step of 0.1 V or more")
    return down, up


def draw_step(plot, data, target):
    table, source = data["step"]
    down, up = step_window(table)
    time = table["time"]
    inside = (time > down - 10e-6) & (time < up + 150e-6)
    time = time[inside] * 1e6
    figure, (rail, reference) = plot.subplots(2, 1, figsize=(WIDTH, HEIGHT), sharex=True)
    rail.plot(time, table["v(vdd)"][inside], color="black", linewidth=1.0, label="vdd")
    rail.plot(time, table["v(rst_n)"][inside], color="tab:red", linewidth=1.0, linestyle="--", label="rst_n")
    rail.set_ylabel("V")
    rail.legend(loc="center right")
    reference.plot(time, 1e3 * table["vref"][inside], color="tab:purple", linewidth=1.0)
    reference.set_ylabel("vref (mV)")
    reference.set_xlabel("time (us)")
    for axes in (rail, reference):
        axes.grid(True, alpha=0.3)
    rail.set_title(f"200 mV supply step with 10 ns edges, tt, {source}, run {data['run']}")
    figure.tight_layout()
    save(plot, figure, target, "step.png")


def bode(loop):
    frequency, transfer = loop
    phase = numpy.degrees(numpy.unwrap(numpy.angle(transfer)))
    return frequency, 20 * numpy.log10(numpy.abs(transfer)), phase - 360 * round(phase[0] / 360)


def failed_note(axes, missed):
    """A legend entry that lists the failed runs, which are drawn as missing."""
    if missed:
        axes.plot([], [], " ", label="failed, not drawn:\n" + "\n".join(missed))


def plain_log_ticks(axis):
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

    axis.set_major_locator(LogLocator(base=10, subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def draw_loop(plot, data, target):
    table = data["loop_bare"]
    figure, (gain, angle) = plot.subplots(1, 2, figsize=(WIDTH, HEIGHT))
    sources = []
    for corner in CORNERS:
        for variant, style, words in ((DESIGNED, "-", "with Rz"), (SHORTED, "--", "Rz shorted")):
            if (corner, variant) not in table["curves"]:
                continue
            loop, source = table["curves"][(corner, variant)]
            sources.append(source)
            frequency, decibels, phase = bode(loop)
            gain.semilogx(frequency, decibels, color=COLOURS[corner], linestyle=style, linewidth=1.0)
            angle.semilogx(frequency, phase, color=COLOURS[corner], linestyle=style, linewidth=1.0, label=f"{corner}, {words}")
    loop, core = data["loop_core"]
    frequency, decibels, phase = bode(loop)
    gain.semilogx(frequency, decibels, color="black", linewidth=0.8)
    angle.semilogx(frequency, phase, color="black", linewidth=0.8, label=f"tt, {core}")
    missed = sorted({(corner, variant) for corner, variant, _ in failures(table["rows"], LOOP_BARE[2:])},
                    key=lambda row: (CORNERS.index(row[0]), row[1]))
    failed_note(angle, [f"{corner}, {'with Rz' if variant == DESIGNED else 'Rz shorted'}" for corner, variant in missed])
    gain.axhline(0, color="grey", linewidth=0.6)
    angle.axhline(-180, color="grey", linewidth=0.6)
    gain.set_ylim(-60, None)
    gain.set_ylabel("loop gain (dB)")
    angle.set_ylabel("phase (deg)")
    for axes in (gain, angle):
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, alpha=0.3)
    angle.legend(loc="lower left")
    figure.suptitle(f"Reference loop gain at pgate with and without Rz, {described(sources)}, runs in {table['folder']}/,\n"
                    f"and the {core} at tt, run {data['run']}")
    figure.tight_layout()
    save(plot, figure, target, "loop.png")


def draw_psrr(plot, data, target):
    curves, source = data["psrr"]
    figure, axes = plot.subplots(figsize=(WIDTH, HEIGHT))
    for corner in ordered(curves):
        axes.semilogx(*curves[corner], color=COLOURS.get(corner), linewidth=1.0, label=corner)
    for frequency, limit in ((1e3, -50), (1e4, -28)):
        axes.plot(frequency, limit, marker="v", color="grey", linestyle="none")
    axes.plot([], [], marker="v", color="grey", linestyle="none", label="limits at 1 and 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vref / vdd (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"Supply rejection of vref with the reference loop closed, {source}, run {data['run']}")
    figure.tight_layout()
    save(plot, figure, target, "psrr.png")


def draw_trip_ramp(plot, data, target):
    table = data["model_ramps"]
    rows = table["rows"]
    figure, axes = plot.subplots(figsize=(WIDTH, HEIGHT))
    columns = (("vfall_model_v", MODEL, dict(marker=".", linewidth=1.0)),
               ("vfall_transistor_v", "transistors", dict(marker="o", linestyle="none", fillstyle="none", markersize=6)))
    for corner in ordered(name for name, _ in rows):
        falls = sorted(fall for name, fall in rows if name == corner)
        for column, words, style in columns:
            points = [(fall, rows[(corner, fall)][column]) for fall in falls if isinstance(rows[(corner, fall)][column], float)]
            if points:
                axes.semilogx(*zip(*points), color=COLOURS.get(corner), label=f"{corner}, {words}", **style)
    names = {column: words for column, words, _ in columns}
    failed_note(axes, [f"{names[column]} at {corner}, {fall:g} us" for corner, fall, column in failures(rows, MODEL_RAMPS[2:])])
    plain_log_ticks(axes.xaxis)
    axes.set_xlabel("fall from 3.3 V to 2.6 V (us)")
    axes.set_ylabel("falling threshold (V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="best", ncol=2)
    axes.set_title(f"Falling threshold against the duration of the supply ramp, {MODEL} and transistors ({table['source']})\n"
                   f"{table['path']}, by {table['script']} from {table['configuration']}")
    figure.tight_layout()
    save(plot, figure, target, "trip_ramp.png")


def draw_release_ramp(plot, data, target):
    points, source = data["releases"]
    figure, axes = plot.subplots(figsize=(WIDTH, HEIGHT))
    missed = []
    for corner in ordered(points):
        shown = [(ramp, delay) for ramp, delay in points[corner] if isinstance(delay, float)]
        missed += [f"{corner}, {ramp:.3g} us" for ramp, delay in points[corner] if not isinstance(delay, float)]
        if shown:
            axes.semilogx(*zip(*shown), color=COLOURS.get(corner), marker=".", linewidth=1.0, label=corner)
    for limit in (80, 320):
        axes.axhline(limit, color="grey", linewidth=0.6, linestyle=":")
    failed_note(axes, missed)
    plain_log_ticks(axes.xaxis)
    axes.set_xlabel("power-up ramp from 0 V to the corner's rail (us)")
    axes.set_ylabel("release after the rising crossing (us)")
    drawn = [delay for values in points.values() for _, delay in values if isinstance(delay, float)]
    axes.set_ylim(0, max([400.0] + [1.1 * delay for delay in drawn]))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="best")
    axes.set_title(f"Release delay against the power-up ramp, {source}, run {data['run']}")
    figure.tight_layout()
    save(plot, figure, target, "release_ramp.png")


def draw_dip_depth(plot, data, target):
    table = data["dip_depth"]
    rows = table["rows"]
    figure, axes = plot.subplots(figsize=(WIDTH, HEIGHT))
    bounded = False
    for corner in ordered(name for name, _ in rows):
        depths = sorted(depth for name, depth in rows if name == corner)
        points, lower = [], []
        for depth in depths:
            asserted, passed = rows[(corner, depth)]["asserted_us"], rows[(corner, depth)]["passed_us"]
            if isinstance(asserted, float):
                points.append((depth, asserted, asserted - passed if isinstance(passed, float) else 0.0))
            elif asserted is NOT_RUN and isinstance(passed, float):
                lower.append((depth, passed))
        if points:
            depth, asserted, below = zip(*points)
            axes.errorbar(depth, asserted, yerr=(below, [0] * len(below)), color=COLOURS.get(corner), marker=".",
                          linewidth=1.0, capsize=2, label=corner)
        if lower:
            axes.plot(*zip(*lower), color=COLOURS.get(corner), marker="^", linestyle="none",
                      label=None if bounded else "no dip asserted, the longest that passed")
            bounded = True
    failed_note(axes, [f"{corner}, {depth:g} mV" for corner, depth, _ in failures(rows, ("asserted_us",))])
    axes.set_xscale("log")
    axes.set_yscale("log")
    plain_log_ticks(axes.xaxis)
    plain_log_ticks(axes.yaxis)
    axes.set_xlabel("depth below the falling threshold (mV)")
    axes.set_ylabel("shortest dip that asserts reset (us)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", title="bars down to the longest dip that passed")
    axes.set_title(f"Shortest dip below the falling threshold that asserts reset, {table['source']}\n"
                   f"{table['path']}, by {table['script']} from {table['configuration']}")
    figure.tight_layout()
    save(plot, figure, target, "dip_depth.png")


def main(arguments):
    if len(arguments) != 3:
        print("usage: datasheet.py SIGNOFF_RUN RUNS TARGET", file=sys.stderr)
        return 2
    run, runs, target = arguments
    try:
        data = collect(run, runs, ".")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    plot = pyplot()
    os.makedirs(target, exist_ok=True)
    for draw in (draw_powerup, draw_release_ramp, draw_psrr, draw_trip_ramp, draw_loop, draw_step, draw_dip_depth, draw_trip):
        draw(plot, data, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
