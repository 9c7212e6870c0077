"""Writes the error-separation test sets in this folder (run from the project
root: python3 tests/cases/errsep/make_sets.py). The files are committed.

Each set is acquired as on the chip: per code and q, X is loaded with c and
read as frame B, then every element runs R iterations of
A <- G * A + E0(c) + delta_ij(c) + eps, and A is read with its readout offset
F_ij(c). Both reads add their own readout noise.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECIMALS = 3
CODES = [0, 64, 128, 192, 255]


@dataclass
class Plant:
    seed: int
    gain: float
    repeats: list
    pairs: int
    rows: int
    cols: int
    offset_shape: list
    fpn: list
    noise: list
    readout_noise: tuple
    readout_offset: list
    readout_fpn: float
    codes: list = None
    shuffle: bool = False
    fpn_plane: tuple = (0.0, 0.0)

    def __post_init__(self):
        if self.codes is None:
            self.codes = list(CODES)

    @property
    def loaded(self):
        return np.array(self.codes) / 255 * 100

    @property
    def offset(self):
        """E0(c) with its linear trend over the loaded value taken out."""
        shape = np.array(self.offset_shape, dtype=float)
        x = self.loaded - self.loaded.mean()
        return shape - (shape - shape.mean()) @ x / (x @ x) * x


SETS = {
    "lossy.frames": Plant(
        seed=9301, gain=0.93, repeats=[1, 3, 6], pairs=8, rows=16, cols=16,
        offset_shape=[0.50, 0.15, 0.05, 0.20, 0.45],
        fpn=[0.10, 0.12, 0.15, 0.18, 0.22],
        noise=[0.08, 0.08, 0.09, 0.10, 0.10],
        readout_noise=(0.05, 0.06),
        readout_offset=[0.12, 0.08, 0.05, -0.06, -0.10], readout_fpn=0.03),
    "near_unity.frames": Plant(
        seed=9982, gain=0.998, repeats=[1, 6], pairs=10, rows=16, cols=16,
        offset_shape=[0.08, 0.04, 0.02, 0.035, 0.075],
        fpn=[0.03, 0.04, 0.04, 0.05, 0.05],
        noise=[0.05] * 5,
        readout_noise=(0.04, 0.04),
        readout_offset=[0.0] * 5, readout_fpn=0.0, shuffle=True),
    "noise_only.frames": Plant(
        seed=1003, gain=1.0, repeats=[1, 2, 3, 4, 5, 6], pairs=12, rows=8, cols=8,
        offset_shape=[0.0] * 5, fpn=[0.0] * 5, noise=[0.06] * 5,
        readout_noise=(0.05, 0.05),
        readout_offset=[0.0] * 5, readout_fpn=0.0),
}


def centred(rng, sigma, shape):
    draw = rng.normal(0.0, sigma, shape) if sigma > 0 else np.zeros(shape)
    return draw - draw.mean()


def plane(slopes, frame):
    """A centred plane across the array, slopes in % FS per row and per column."""
    rows, cols = np.meshgrid(np.arange(frame[0]), np.arange(frame[1]), indexing="ij")
    tilt = slopes[0] * rows + slopes[1] * cols
    return tilt - tilt.mean()


def simulate(plant):
    """Frames A and B of shape (codes, repeats, Q, rows, cols), in % FS."""
    rng = np.random.default_rng(plant.seed)
    frame = (plant.rows, plant.cols)
    size = (len(plant.codes), len(plant.repeats), plant.pairs) + frame
    a, b = np.empty(size), np.empty(size)
    noise_a, noise_b = plant.readout_noise

    for k, loaded in enumerate(plant.loaded):
        # the array means of delta and F are E0 and F(c) by definition
        delta = centred(rng, plant.fpn[k], frame) + plane(plant.fpn_plane, frame)
        readout = plant.readout_offset[k] + centred(rng, plant.readout_fpn, frame)
        step = plant.offset[k] + delta

        for r, repeat in enumerate(plant.repeats):
            for q in range(plant.pairs):
                stored = np.full(frame, loaded)
                b[k, r, q] = stored + rng.normal(0.0, noise_b, frame)
                for _ in range(repeat):
                    stored = plant.gain * stored + step + rng.normal(0.0, plant.noise[k], frame)
                a[k, r, q] = stored + readout + rng.normal(0.0, noise_a, frame)
    return a, b


def frame_lines(plant, a, b):
    lines = []
    for k, code in enumerate(plant.codes):
        for r, repeat in enumerate(plant.repeats):
            for q in range(plant.pairs):
                for kind, data in (("B", b), ("A", a)):
                    values = " ".join(f"{value:.{DECIMALS}f}" for value in data[k, r, q].ravel())
                    lines.append(f"{code} {repeat} {q + 1} {kind} {values}")
    return lines


def write_set(name, plant):
    a, b = simulate(plant)
    lines = frame_lines(plant, a, b)
    if plant.shuffle:
        order = np.random.default_rng(plant.seed + 1).permutation(len(lines))
        lines = [lines[index] for index in order]
    header = [f"# made by tests/cases/errsep/make_sets.py, set {name}",
              f"# G = {plant.gain}, R = {plant.repeats}, Q = {plant.pairs}",
              f"frames rows {plant.rows} cols {plant.cols}"]
    (HERE / name).write_text("\n".join(header + lines) + "\n")


def main():
    for name, plant in SETS.items():
        write_set(name, plant)


if __name__ == "__main__":
    main()
