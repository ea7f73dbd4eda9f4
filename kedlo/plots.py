"""Datasheet plots from a top run: python3 -m kedlo.plots RUN_FOLDER OUTPUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kedlo import measure
from kedlo.post import bus_value, node, read_setup, setting


def top_plot(folder, output):
    setup = read_setup(folder / "top_setup.txt")
    waves = measure.read_wrdata(folder / "top.dat")
    time = waves["time"]
    vdd = setting(setup, "vdd")
    target = setting(setup, "lo_target")

    # frequency over each group of eight LO cycles
    edges = measure.crossings(time, node(waves, "xk.xmixi.gp"), *measure.swing_thresholds(vdd), "rise")
    if len(edges) < 20:
        raise measure.MeasurementError("too few LO edges to plot")
    group = 8
    starts = edges[:-group:group]
    frequency = group / (edges[group::group][: len(starts)] - starts)

    samples = np.linspace(time[0], time[-1], 400)
    codes = [bus_value(waves, "code", 6, at, vdd) for at in samples]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    upper.plot(starts * 1e6, frequency / 1e6, lw=1)
    upper.axhline(target / 1e6, color="grey", ls="--", lw=0.8)
    upper.set_ylabel("LO frequency (MHz)")
    upper.set_title("Calibration window, then injection lock (tt, schematic)")
    lower.step(samples * 1e6, codes, where="post", lw=1)
    lower.plot(time * 1e6, node(waves, "inj_en") / vdd * 2 + min(codes) - 4, lw=0.8, label="inj_en")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m kedlo.plots RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        top_plot(Path(arguments[0]), Path(arguments[1]))
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
