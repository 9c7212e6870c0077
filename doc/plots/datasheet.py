"""Datasheet plots from a sign-off run folder of signoff/bank.toml."""

import argparse
import csv
import re
import sys

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from basalt import noise_rank  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot", "sf_cold", "fs_cold"]
NOTE = "untrimmed, every block of the bank drawn and extracted"


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{log}: {name} printed {len(found)} times")
    return float(found[0])


def frames_plot(run, out):
    """Frame A after six iterations less frame B, over the 17 codes."""
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        points = []
        for folder in (run / "spec" / "copy").glob(f"{corner}_code_*"):
            log = folder / "run.log"
            points.append((printed(log, "frame_b_pct"),
                           printed(log, "frame_a6_pct") - printed(log, "frame_b_pct")))
        if len(points) != 17:
            raise SystemExit(f"copy at {corner}: {len(points)} codes, 17 expected")
        points.sort()
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    axes.axhline(3.5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-3.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(-4, 4)
    axes.set_xlabel("frame B (% FS)")
    axes.set_ylabel("A6 - B (% FS)")
    axes.set_title("Frame A after six iterations less frame B (copy bench)", fontsize=9)
    axes.text(0.01, 0.02, NOTE, transform=axes.transAxes, fontsize=6, color="grey")
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "copy_frames.png", dpi=110)


def gain_plot(run, out):
    """Per-iteration gain error at each corner."""
    values = {}
    with open(run / "spec" / "values.csv") as table:
        for row in csv.DictReader(table):
            if row["row"] == "gain_error":
                values[row["where"]] = float(row["value"])
    if sorted(values) != sorted(CORNERS):
        raise SystemExit(f"gain_error at {sorted(values)}, five corners expected")
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.bar(CORNERS, [values[corner] for corner in CORNERS], color="tab:blue")
    axes.axhline(0.3, color="tab:red", linestyle="--", linewidth=1, label="limit 0.3 %")
    axes.axhline(0.1, color="grey", linestyle=":", linewidth=1, label="stretch 0.1 %")
    axes.set_ylabel("gain error (%)")
    axes.set_title("Per-iteration copy gain error (gain bench)", fontsize=9)
    axes.set_ylim(0, 0.35)
    axes.legend(fontsize=7, loc="upper left")
    axes.tick_params(labelsize=8)
    figure.text(0.01, 0.01, NOTE, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "gain_corners.png", dpi=110)


def short(label):
    """A contributor's label without its length, gate first"""
    model = label.split(" L=")[0]
    if ", gate " in label:
        gate, _, nets = label.split(", gate ")[1].partition(", between ")
        return f"{model}, gate {gate}, {nets.replace(' and ', ' / ')}"
    if ", between " in label:
        return f"{model}, {label.split(', between ')[1]}"
    return label


def noise_plot(run, out, corner="fast_hot", count=10):
    """The largest contributors to the loop term of the noise estimate."""
    folder = run / "spec" / "noise" / corner
    vectors = noise_rank.read_raw(folder / "noise_loop.raw")
    gm_f = noise_rank.read_gm_f(folder / "run.log")
    shares = noise_rank.rank(noise_rank.contributors(vectors, folder / "cells.spice"), gm_f,
                             count=count)
    labels = [short(label) for label, _ in shares]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.barh(range(len(shares))[::-1], [value for _, value in shares], color="tab:green")
    axes.set_yticks(range(len(shares))[::-1], labels, fontsize=6)
    axes.set_xlabel("share of copy noise per transfer (% FS rms)")
    axes.set_title(f"Largest noise contributors at {corner} (.noise estimate)", fontsize=9)
    figure.text(0.01, 0.01, NOTE, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "noise_contributors.png", dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder, build/signoff/bank")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args(argv)
    frames_plot(args.run, args.out)
    gain_plot(args.run, args.out)
    noise_plot(args.run, args.out)


if __name__ == "__main__":
    main()
