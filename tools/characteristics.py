"""Writes the datasheet's table of electrical characteristics from a sign-off run's values."""

import argparse
import csv
import glob
import math
import os
import sys
import tomllib

import datasheet

CONFIGURATION = "signoff/chrono_warden.toml"
NOMINAL = "tt"

# Each line of the table: its words, the rows whose values it gathers, and whether the figure is
# the model's or the transistors'.
MACRO = "transistors"
MODEL = "model"
LINES = [
    ("Falling threshold, 1 ms ramp", ["vfall", "vfall_mismatch"], MACRO),
    ("Rising threshold, 1 ms ramp", ["vrise_mismatch"], MACRO),
    ("Hysteresis, 1 ms ramps", ["hysteresis"], MACRO),
    ("Hysteresis, 0.1 mV/us ramps", ["hysteresis_slow"], MACRO),
    ("Release delay after the rising crossing, 1 ms ramp", ["release"], MACRO),
    ("Release delay, 10 us power-up", ["release_fast"], MACRO),
    ("Release delay, 1 ms power-up", ["release_mid"], MACRO),
    ("Release delay, 10 ms power-up", ["release_slow"], MACRO),
    ("Shortest release after dips of 4 to 30 us", ["dip_release"], MACRO),
    ("Release delay after a 20 us loss of the rail", ["cycle_zero_release", "cycle_half_release", "cycle_slow_release", "cycle_200us_release", "cycle_1us_release"], MACRO),
    ("Assertion after 2.90 V, 1 V/us fall", ["assert_time"], MACRO),
    ("Highest rst_n, 10 us power-up from 1.2 V", ["hold_fast"], MACRO),
    ("Highest rst_n, 1 ms power-up from 1.2 V", ["hold_mid"], MACRO),
    ("Highest rst_n, 10 ms power-up from 1.2 V", ["hold_slow"], MACRO),
    ("Highest rst_n, 10 us power-up to 2.93 V", ["hold_between"], MACRO),
    ("Highest rst_n, fall late in the release delay", ["late_fall_hold"], MACRO),
    ("Highest rst_n, return from a loss of the rail", ["cycle_zero_hold", "cycle_half_hold", "cycle_slow_hold", "cycle_200us_hold", "cycle_1us_hold"], MACRO),
    ("Lowest rst_n through the 200 mV step", ["step_no_reset"], MACRO),
    ("vref excursion through the 200 mV step", ["vref_step"], MACRO),
    ("Reference loop phase margin", ["phase_margin"], MACRO),
    ("Supply current, 3.3 V, 27 C", ["supply_current"], MACRO),
    ("Supply current, 3.6 V, 70 C, ff", ["supply_current_fast"], MACRO),
    ("Bias current after power-up", ["bias_start_fast", "bias_start_slow"], MACRO),
    ("Bias current at a DC operating point", ["bias_start_dc"], MACRO),
    ("Bandgap branch current after power-up", ["ref_start_fast", "ref_start_slow"], MACRO),
    ("Bandgap branch current at a DC operating point", ["ref_start_dc"], MACRO),
    ("Falling threshold of the model, 1 ms ramp", ["model_vfall"], MODEL),
    ("Model's falling threshold against the transistors", ["model_agreement"], MODEL),
]


class CharacteristicsError(Exception):
    pass


def read_values(path):
    """{row: [(where, value)]} from a run's values.csv; a missing file, column or number fails."""
    if not os.path.isfile(path):
        raise CharacteristicsError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise CharacteristicsError(f"{path}: not a table of row, where, value and unit")
        values = {}
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise CharacteristicsError(f"{path}: unreadable value {line['value']!r} of {line['row']}") from None
            if not math.isfinite(number):
                raise CharacteristicsError(f"{path}: {line['row']} at {line['where']} is not finite")
            values.setdefault(line["row"], []).append((line["where"], number))
    if not values:
        raise CharacteristicsError(f"{path}: no values")
    return values


def read_rows(configuration):
    """{row: its [[spec]] entry} from a configuration and the files it includes."""
    rows = {}
    pending = [configuration]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            text = tomllib.load(handle)
        included = text.get("include", [])
        pending += [included] if isinstance(included, str) else included
        rows.update({row["name"]: row for row in text.get("spec", [])})
    return rows


def gather(values, names):
    """Least, nominal and greatest value over every corner and sample of the named rows."""
    found = [entry for name in names for entry in values.get(name, [])]
    if not found:
        raise CharacteristicsError(f"the run has no value of {', '.join(names)}")
    numbers = [value for _, value in found]
    nominal = [value for where, value in found if where == NOMINAL]
    return min(numbers), nominal[0] if nominal else None, max(numbers)


def limit(rows, names):
    entry = rows.get(names[0])
    if entry is None:
        raise CharacteristicsError(f"the configuration has no row {names[0]}")
    parts = []
    if "min" in entry:
        parts.append(f"at least {entry['min']:g}")
    if "max" in entry:
        parts.append(f"at most {entry['max']:g}")
    return ", ".join(parts) + (" (stretch)" if entry.get("stretch") else ""), entry.get("unit", "")


def core_source(folder):
    """"extracted core" or "schematic", from the reference core that the run's benches simulated."""
    found = set()
    for path in glob.glob(os.path.join(folder, "spec", "*", "*", "cells.spice")):
        try:
            found.add(datasheet.core_source(path))
        except datasheet.DatasheetError as error:
            raise CharacteristicsError(str(error)) from None
    if len(found) != 1:
        raise CharacteristicsError(f"{folder}: the runs hold {'no reference core' if not found else 'both kinds of reference core'}")
    return found.pop()


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(values, rows, run, core):
    lines = [
        f".. Generated by tools/characteristics.py from the values of {run}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Characteristic",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Source",
    ]
    for words, names, kind in LINES:
        least, nominal, greatest = gather(values, names)
        source = core if kind == MACRO else f"model, fitted on the {core}"
        bound, unit = limit(rows, names)
        lines += [f"   * - {words}", f"     - {number(least)}", f"     - {number(nominal)}", f"     - {number(greatest)}",
                  f"     - {unit}", f"     - {bound}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sign-off run's folder, which holds spec/values.csv")
    parser.add_argument("target")
    parser.add_argument("--run", default="signoff run signoff/chrono_warden.toml")
    parser.add_argument("--configuration", default=CONFIGURATION)
    options = parser.parse_args(arguments)
    try:
        text = table(read_values(os.path.join(options.folder, "spec", "values.csv")), read_rows(options.configuration),
                     options.run, core_source(options.folder))
    except (OSError, CharacteristicsError, tomllib.TOMLDecodeError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 2
    with open(options.target, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
