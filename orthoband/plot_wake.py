"""Wake-up waveform plot."""

import argparse
import os
import sys

import numpy as np

from orthoband import extract, post
from orthoband.wrdata import read_wrdata

# Shown span, from the decks' time origin
SPAN = (10e-9, 110e-9)


def run_folder(folder, corner, tpre):
    """The folder holding wake.txt: the given one, or signoff's run of the corner and tpre inside it."""
    if os.path.isfile(os.path.join(folder, "wake.txt")):
        return folder
    # signoff names the run by the value as written in the configuration: 1 or 1.0
    tried = [folder]
    for text in dict.fromkeys([f"{float(tpre):g}", f"{float(tpre):.1f}"]):
        inner = os.path.join(folder, "spec", "wake", f"{corner}_tpre_{text}")
        if os.path.isfile(os.path.join(inner, "wake.txt")):
            return inner
        tried.append(inner)
    raise ValueError("no wake.txt in " + " or ".join(tried))


def final_value(time, values):
    return extract.window_mean(time, values, (post.WAKE_FINAL - post.WAKE_WINDOW, post.WAKE_FINAL))


def plot(folder, output, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Read the record
    path = os.path.join(folder, "wake.txt")
    data = read_wrdata(path, post.BENCHES["wake"][1].split())
    time = data["time"]
    print(f"plot wake: read {time.size} points from {path}")

    # Marks
    pre_fall = extract.rise_time(time, -data["pre"], -0.5, post.WAKE_ENABLE)
    rdy_rise = extract.rise_time(time, data["rdy"], 0.5, post.WAKE_ENABLE)
    print(f"plot wake: pre falls at {pre_fall * 1e9:.2f} ns, rdy rises at {rdy_rise * 1e9:.2f} ns")

    shown = (time >= SPAN[0]) & (time <= SPAN[1])
    t_ns = time[shown] * 1e9
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(8, 8.5))
    traces = [
        (axes[0], [("ia", "supply current", 1e3)], "mA"),
        (axes[1], [("vdda", "vdda inside the macro", 1.0)], "V"),
        (axes[2], [("vb1", "vb1", 1.0), ("g1", "g1", 1.0)], "V"),
    ]
    for axis, curves, unit in traces:
        for name, label, scale in curves:
            line = axis.plot(t_ns, data[name][shown] * scale, label=label, linewidth=1.0)[0]
            final = final_value(time, data[name]) * scale
            axis.axhline(final, color=line.get_color(), linestyle="--", linewidth=0.8, label=f"{label}, final")
        first = axis is axes[0]
        axis.axvline(pre_fall * 1e9, color="black", linestyle=":", linewidth=1.0, label="pre falls" if first else None)
        axis.axvline(rdy_rise * 1e9, color="grey", linestyle="-.", linewidth=1.0, label="rdy rises" if first else None)
        axis.set_ylabel(unit)
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[2].set_xlabel("time from the deck's origin, en rises at 10 ns (ns)")
    axes[0].set_title(title)
    figure.tight_layout()

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output, dpi=120)
    pyplot.close(figure)
    print(f"plot wake: wrote {output}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot the wake-up waveform from a signoff run of the wake bench.")
    parser.add_argument("run", help="signoff's run folder of the wake bench, or a folder holding wake.txt")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--tpre", type=int, default=1)
    options = parser.parse_args(arguments)
    try:
        folder = run_folder(options.run, options.corner, options.tpre)
        plot(folder, options.output, f"Wake-up at {options.corner}, tpre {options.tpre}, through 1 nH of supply wire")
    except (ValueError, KeyError) as error:
        print(f"plot wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
