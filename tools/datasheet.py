"""Draws the datasheet's curves from the typical-corner runs of a sign-off folder."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure


def run(folder, bench, corner="tt", name="waves.txt"):
    return measure.read_table(os.path.join(folder, "spec", bench, corner, name))


def rail_and_reset(axes, table, scale=1e3, unit="ms"):
    time = table["time"] * scale
    axes.plot(time, table["v(vdd)"], label="vdd")
    axes.plot(time, table["v(rst_n)"], label="rst_n")
    if "v(rail_ok)" in table:
        axes.plot(time, table["v(rail_ok)"], label="rail_ok", linestyle="--")
    axes.set_xlabel(f"time ({unit})")
    axes.set_ylabel("V")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=90)
    plot.close(figure)


def main(arguments):
    source, target = arguments
    os.makedirs(target, exist_ok=True)

    figure, axes = plot.subplots(figsize=(7, 3.5))
    rail_and_reset(axes, run(source, "trip"))
    axes.set_title("Trip: 1 ms ramps between 3.3 V and 2.6 V (schematic, tt)")
    save(figure, target, "trip.png")

    figure, (fast, slow) = plot.subplots(1, 2, figsize=(9, 3.5))
    rail_and_reset(fast, run(source, "pwrup_fast"), 1e6, "us")
    fast.set_title("Power-up in 10 us")
    rail_and_reset(slow, run(source, "pwrup_slow"))
    slow.set_title("Power-up in 10 ms")
    figure.suptitle("Schematic, tt")
    save(figure, target, "powerup.png")

    voltage, current = run(source, "loop", name="voltage.txt"), run(source, "loop", name="current.txt")
    names = ("i(vprobe)", "v(ampout)")
    loop = measure.tian([voltage[n] for n in names], [current[n] for n in names])
    frequency = numpy.real(voltage["frequency"])
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    figure, (gain, angle) = plot.subplots(2, 1, figsize=(7, 5), sharex=True)
    gain.semilogx(frequency, 20 * numpy.log10(numpy.abs(loop)))
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0, color="grey", linewidth=0.8)
    angle.semilogx(frequency, phase - 360 * round(phase[0] / 360))
    angle.set_ylabel("phase (deg)")
    angle.set_xlabel("frequency (Hz)")
    for axes in (gain, angle):
        axes.grid(True, which="both", alpha=0.3)
    gain.set_title("Reference loop gain, Tian probe at pgate (schematic, tt)")
    save(figure, target, "loop.png")

    table = run(source, "step")
    time = table["time"] * 1e6
    inside = (time > 590) & (time < 720)
    figure, (rail, reference) = plot.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    rail.plot(time[inside], table["v(vdd)"][inside], label="vdd")
    rail.plot(time[inside], table["v(rst_n)"][inside], label="rst_n")
    rail.set_ylabel("V")
    rail.legend(loc="lower right")
    reference.plot(time[inside], 1e3 * table["vref"][inside])
    reference.set_ylabel("vref (mV)")
    reference.set_xlabel("time (us)")
    for axes in (rail, reference):
        axes.grid(True, alpha=0.3)
    rail.set_title("200 mV supply step with 10 ns edges (schematic, tt)")
    save(figure, target, "step.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
