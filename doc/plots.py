"""Datasheet plots from one whole signoff run, the model sweeps and make mc-offset."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATES = range(16)
RANGES = {0: "fast", 1: "low-power"}


def fail(message):
    sys.exit(f"plots: {message}")


def read_text(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def columns(path, count):
    rows = []
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            fail(f"unreadable line in {path}: {line}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        fail(f"{path} holds fewer than two points")
    return list(zip(*rows))


def gain_states(sweeps, corner, out):
    curves = {}
    with open(sweeps, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["corner"] == corner:
                key = (row["range"], int(row["state"]))
                curves.setdefault(key, ([], []))
                curves[key][0].append(float(row["frequency_hz"]))
                curves[key][1].append(float(row["gain_db"]))
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True, sharey="row")
    colours = plt.get_cmap("viridis")
    for column, name in enumerate(("fast", "lp")):
        for state in STATES:
            if (name, state) not in curves:
                fail(f"no sweep of state {state}, range {name} at {corner} in {sweeps}")
            frequency, gain = curves[(name, state)]
            colour = colours(state / 15)
            axes[0][column].semilogx(frequency, gain, linewidth=0.8, color=colour)
            axes[1][column].semilogx(frequency, [g - gain[0] for g in gain], linewidth=0.8, color=colour,
                                     label=f"{state} dB" if state % 5 == 0 else None)
        axes[0][column].set_title(f"{'fast' if name == 'fast' else 'low-power'} range, {corner}")
        axes[1][column].set_xlabel("frequency (Hz)")
        for axis in (axes[0][column], axes[1][column]):
            axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("gain from the preceding stage (dB)")
    axes[0][0].set_ylim(-22, 2)
    axes[1][0].set_ylabel("gain against its own 10 kHz (dB)")
    axes[1][0].set_ylim(-4, 1)
    axes[1][0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "gain_states.png", dpi=90)


def step_error(run, corner, out):
    pattern = re.compile(
        r"^state (\d+) lp (\d) gain \S+ dB error (\S+) dB at 1 MHz \S+ dB at 100 kHz (\S+) dB"
    )
    folders = sorted((run / "spec" / "steps").glob(f"{corner}_sample_*"))
    if not folders:
        fail(f"no dies of the steps bench at {corner} under {run}")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for folder in folders:
        found = {0: {}, 1: {}}
        for line in read_text(folder / "run.log").splitlines():
            match = pattern.match(line)
            if match:
                state, lp, at_10meg, at_100k = match.groups()
                found[int(lp)][int(state)] = (float(at_10meg), float(at_100k))
        for lp, axis in zip((0, 1), axes):
            if sorted(found[lp]) != list(STATES):
                fail(f"{folder} lacks states of range {RANGES[lp]}")
            axis.plot(STATES, [found[lp][s][0] for s in STATES], "o", markersize=2, color="tab:blue")
            axis.plot(STATES, [found[lp][s][1] for s in STATES], "x", markersize=2, color="tab:orange")
    for lp, axis in zip((0, 1), axes):
        axis.set_title(f"{RANGES[lp]} range, {len(folders)} dies at {corner}")
        axis.set_xlabel("state (dB)")
        axis.set_xticks(range(0, 16, 3))
        axis.axhline(0.3, color="red", linewidth=0.6)
        axis.axhline(-0.3, color="red", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("step error after trim (dB)")
    axes[0].legend(["10 MHz", "100 kHz"], loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "step_error.png", dpi=90)


def buffer_loop(run, corner, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, label in (("fast", "fast"), ("lp", "low-power")):
        frequency, gain, phase = columns(run / "spec" / "stability" / corner / f"loop_buffer_{name}.txt", 3)
        gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, phase, label=label)
    gain_axis.axhline(0, color="black", linewidth=0.5)
    phase_axis.axhline(-180 + 55, color="red", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title(f"buffer loop, Tian probe, {corner}")
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "buffer_loop.png", dpi=90)


def thd_spectrum(run, corner, out):
    pattern = re.compile(r"^range (\d) harmonic (\d+) at (\S+) dBc")
    levels = {0: {}, 1: {}}
    for line in read_text(run / "spec" / "thd" / corner / "run.log").splitlines():
        match = pattern.match(line)
        if match:
            levels[int(match.group(1))][int(match.group(2))] = float(match.group(3))
    figure, axis = plt.subplots(figsize=(6, 3))
    for lp, offset in ((0, -0.2), (1, 0.2)):
        if not levels[lp]:
            fail(f"no harmonics of range {RANGES[lp]} in the thd log at {corner}")
        harmonics = sorted(levels[lp])
        axis.bar([h + offset for h in harmonics], [levels[lp][h] + 130 for h in harmonics],
                 bottom=-130, width=0.4, label=RANGES[lp])
    axis.set_xlabel("harmonic of 1 MHz")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"1.0 Vpp at 1 MHz, 0 dB state, {corner}")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "thd_spectrum.png", dpi=90)


def offset_histogram(mc, out):
    values = {"vos_fast_mv": [], "vos_lp_mv": []}
    folders = sorted((mc / "spec" / "offset").glob("*_sample_*"))
    for folder in folders:
        text = read_text(folder / "run.log")
        for name, found in values.items():
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                fail(f"no {name} in {folder}")
            found.append(float(match.group(1)))
    if len(folders) < 20:
        fail(f"only {len(folders)} dies in {mc}")
    corner = folders[0].name.split("_sample_")[0]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.hist([values["vos_fast_mv"], values["vos_lp_mv"]], bins=20, label=["fast", "low-power"])
    axis.set_xlabel("offset after trim, referred to the input (mV)")
    axis.set_ylabel("dies")
    axis.set_title(f"{len(folders)} dies at {corner}, make mc-offset")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "offset_histogram.png", dpi=90)


def main():
    plots = ("gain_states", "step_error", "buffer_loop", "thd_spectrum", "offset_histogram")
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="signoff output of maat_ladder.toml")
    parser.add_argument("--sweeps", type=Path, help="build/sweeps/sweeps.csv")
    parser.add_argument("--mc", type=Path, help="output of make mc-offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--only", nargs="+", choices=plots, default=plots)
    arguments = parser.parse_args()
    needs = {"gain_states": "sweeps", "step_error": "run", "buffer_loop": "run", "thd_spectrum": "run",
             "offset_histogram": "mc"}
    for plot in arguments.only:
        if getattr(arguments, needs[plot]) is None:
            fail(f"{plot} needs --{needs[plot]}")
    if "gain_states" in arguments.only:
        gain_states(arguments.sweeps, arguments.corner, arguments.out)
    for plot in ("step_error", "buffer_loop", "thd_spectrum"):
        if plot in arguments.only:
            globals()[plot](arguments.run, arguments.corner, arguments.out)
    if "offset_histogram" in arguments.only:
        offset_histogram(arguments.mc, arguments.out)


if __name__ == "__main__":
    main()
