#!/usr/bin/env python3
# Datasheet plots

import subprocess
import sys
from pathlib import Path

import numpy

BUILD = Path("build/plots")
DOC = Path("doc")

# Vectors that each bench's plot copy writes, added before the end of its control block
PLOTS = {
    "loopgain": "wrdata loopgain.dat loop_db loop_deg",
    "loadstep": "wrdata loadstep.dat v(vout)",
    "psr": "wrdata psr.dat rejection",
    "dropout": "wrdata dropout.dat v(vout)",
    "noise": "setplot noise1\nwrdata noise.dat onoise_spectrum",
    "powerdown": "wrdata powerdown.dat v(vout)",
}

# Runs of each plot, as signoff sim arguments
RUNS = {
    "loopgain": ["--corner", "tt", "--at", "iload=10u,200u,2m"],
    "loadstep": ["--corner", "tt,slow,fast"],
    "psr": ["--corner", "tt,slow,fast", "--at", "vdd=2.4", "--at", "temp=85"],
    "dropout": ["--corner", "slow", "--at", "temp=-20,85"],
    "noise": ["--corner", "tt", "--at", "iload=10u,200u,2m"],
    "powerdown": ["--corner", "tt,slow,fast", "--at", "iload=10u"],
}

CONFIG = """# vielle-rail datasheet plots, written by tools/plots.py
include = "signoff/ldo.limits.toml"

[library]
cells = ["ldo_bias", "ldo_core", "ldo_divider", "ldo_comparator"]
schematic = "circuits/{{cell}}.spice"
bench = "function"
reason = "an analog block with no logic function; the regulator's benches judge it"

[[cell]]
name = "ldo_core"
layout = "build/layout/ldo_core.gds"

[spice]
options = "method=gear reltol=1e-4 rshunt=1e14 klu"
{benches}"""


class PlotError(Exception):
    pass


def plot_deck(text, line):
    """A bench deck with one wrdata line added at the end of its control block."""
    if text.count(".endc") != 1:
        raise PlotError("a bench deck must have exactly one .endc")
    return text.replace(".endc", f"{line}\n.endc")


def write_decks():
    BUILD.mkdir(parents=True, exist_ok=True)
    benches = []
    for name, line in PLOTS.items():
        deck = BUILD / f"{name}.spice"
        deck.write_text(plot_deck(Path(f"benches/{name}.spice").read_text(), line))
        benches.append(f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\n')
    config = BUILD / "plots.toml"
    config.write_text(CONFIG.format(benches="".join(benches)))
    return config


def simulate(config, name):
    out = BUILD / "runs" / name
    command = ["signoff", "sim", str(config), name, *RUNS[name], "-j", "2", "--out", str(out)]
    print("plots: " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PlotError(f"signoff sim {name} failed, see {BUILD / (name + '.log')}")
    return out


def read_runs(out, name):
    """Each run's data file, keyed by the run folder's name."""
    files = sorted(out.rglob(f"{name}.dat"))
    if not files:
        raise PlotError(f"no {name}.dat under {out}")
    runs = {}
    for path in files:
        data = numpy.loadtxt(path)
        if data.ndim != 2 or len(data) < 10:
            raise PlotError(f"{path} holds too few points")
        runs[path.parent.name] = data
    return runs


def label(folder):
    """A legend label from a run folder's name, such as tt_iload_10u."""
    return folder.replace("_", " ")


def draw_loopgain(pyplot, runs):
    figure, (gain, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 5))
    for folder, data in runs.items():
        gain.semilogx(data[:, 0], data[:, 1], label=label(folder))
        phase.semilogx(data[:, 2], data[:, 3], label=label(folder))
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Loop phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.legend(fontsize=8)
    return figure


def draw_noise(pyplot, runs):
    figure, axis = pyplot.subplots(figsize=(6, 3.5))
    for folder, data in runs.items():
        axis.loglog(data[:, 0], 1e9 * data[:, 1], label=label(folder))
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    return figure


# Axes of the single-panel plots: x scale, x unit factor, x window and labels
SINGLE = {
    "loadstep": ("linear", 1e6, (55e-6, 140e-6), "Time (us), 10 uA to 2 mA at 60 us, back at 100 us",
                 "VOUT (V)"),
    "psr": ("log", 1.0, None, "Frequency (Hz)", "PSR at 2 mA (dB)"),
    "dropout": ("linear", 1.0, None, "VIN (V)", "VOUT at 2 mA (V)"),
    "powerdown": ("linear", 1e6, (25e-6, 140e-6), "Time (us), PD high at 30 us, low at 110 us",
                  "VOUT at 10 uA (V)"),
}


def draw_single(pyplot, runs, name):
    scale, factor, window, xlabel, ylabel = SINGLE[name]
    figure, axis = pyplot.subplots(figsize=(6, 3.5))
    for folder, data in runs.items():
        keep = numpy.ones(len(data), dtype=bool)
        if window:
            keep = (data[:, 0] > window[0]) & (data[:, 0] < window[1])
        axis.plot(factor * data[keep, 0], data[keep, 1], label=label(folder))
    axis.set_xscale(scale)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=8)
    return figure


def main():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    config = write_decks()
    drawers = {"loopgain": draw_loopgain, "noise": draw_noise}
    drawers.update({name: lambda pyplot, runs, name=name: draw_single(pyplot, runs, name) for name in SINGLE})
    names = sys.argv[1:] or list(drawers)
    unknown = [name for name in names if name not in drawers]
    if unknown:
        raise PlotError(f"no plot named {', '.join(unknown)}")
    for name in names:
        draw = drawers[name]
        runs = read_runs(simulate(config, name), name)
        figure = draw(pyplot, runs)
        figure.tight_layout()
        path = DOC / f"datasheet_{name}.png"
        figure.savefig(path, dpi=90)
        pyplot.close(figure)
        print(f"plots: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as problem:
        print(f"plots: {problem}", file=sys.stderr)
        sys.exit(1)
