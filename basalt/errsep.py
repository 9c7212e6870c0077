"""Register-copy error separation from frame pairs.

We follow sections II and III of the register-copy error characterisation
paper. Every code c is acquired at several repeat counts R: load X with c,
read frame B, run R copy iterations (two transfers each), read frame A, and
do that Q times. Offsets and sigmas come out in % FS per iteration.

A lossy cell scales its content by G on every iteration, and for G near 1 the
term G^R * B and an offset R * E0(c) are nearly collinear at one code. So the
gain is only defined across codes, and we take G to be the part of the
per-iteration error that is linear in the signal. It is fitted once by least
squares over every code and R, on the array- and Q-averaged frames, with the
model

    mean A(c, R) = G^R * mean B(c, R) + e * S_R(G) + F(c),
    S_R(G) = sum over y = 1..R of G^(y - 1),

where e is one offset common to all codes and F(c) a readout offset per code.
An offset that varies with the code but has no linear trend over B is left
to E0(c), so a linear trend in E0(c) shows up as gain instead.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MAX_REPEATS = 6
LOCAL_WINDOW = 5
GAIN_RANGE = (0.5, 1.5)
GAIN_GRID = 1001


class FrameError(ValueError):
    pass


@dataclass
class FrameSet:
    """Frame pairs in % FS, a and b of shape (codes, repeats, Q, rows, cols).

    b[k, r, q] is frame B of the same pair as a[k, r, q].
    """
    codes: list
    repeats: list
    a: np.ndarray
    b: np.ndarray

    @property
    def pairs(self):
        return self.a.shape[2]

    @property
    def frame_shape(self):
        return self.a.shape[3:]


@dataclass
class Separation:
    """Copy errors per iteration in % FS, per code where given as a dict."""
    gain: float
    offset_pct: dict
    offset_mean_pct: float
    offset_worst_pct: float
    fpn_sigma_pct: dict
    fpn_worst_pct: float
    fpn_local_pct: dict
    fpn_local_worst_pct: float
    noise_pct: dict
    noise_mean_pct: float
    readout_fpn: dict
    common_offset_pct: float
    r_high: int
    codes: list = field(default_factory=list)

    @property
    def gain_error_pct(self):
        return (1 - self.gain) * 100


def gain_sum(gain, repeats):
    """S_R, the gain-adjusted count of iterations, for each R."""
    return np.array([sum(gain ** (y - 1) for y in range(1, r + 1)) for r in repeats])


def power_sum(gain, repeats):
    """sum over y = 1..R of G^(2(y - 1)), the count for terms that add in power."""
    return np.array([sum(gain ** (2 * (y - 1)) for y in range(1, r + 1)) for r in repeats])


# reading and writing

def _header_shape(fields, where):
    if len(fields) != 5 or fields[1] != "rows" or fields[3] != "cols":
        raise FrameError(f"{where}: expected 'frames rows M cols N'")
    try:
        rows, cols = int(fields[2]), int(fields[4])
    except ValueError as error:
        raise FrameError(f"{where}: frame size is not an integer") from error
    if rows < 1 or cols < 1:
        raise FrameError(f"{where}: frame size {rows} x {cols}")
    return rows, cols


def read_frames(path):
    """Frame pairs from the text format of the register bank's model."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FrameError(f"cannot read {path}: {error}") from error
    if not text.strip():
        raise FrameError(f"{path}: empty file")

    shape = None
    frames = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        if fields[0] == "frames":
            size = _header_shape(fields, where)
            if shape is not None and size != shape:
                raise FrameError(f"{where}: frames of {size[0]} x {size[1]} after "
                                 f"{shape[0]} x {shape[1]}")
            shape = size
            continue

        if shape is None:
            raise FrameError(f"{where}: frame before the 'frames rows M cols N' line")
        if len(fields) < 4 or fields[3] not in ("A", "B"):
            raise FrameError(f"{where}: expected '<code> <R> <q> <A|B> values'")
        try:
            code, repeat, pair = int(fields[0]), int(fields[1]), int(fields[2])
            values = np.array([float(token) for token in fields[4:]])
        except ValueError as error:
            raise FrameError(f"{where}: unparsable line: {error}") from error
        if not 1 <= repeat <= MAX_REPEATS:
            raise FrameError(f"{where}: R = {repeat} is outside 1..{MAX_REPEATS}")
        if values.size != shape[0] * shape[1]:
            raise FrameError(f"{where}: {values.size} values, a {shape[0]} x {shape[1]} "
                             f"frame has {shape[0] * shape[1]}")
        if not np.all(np.isfinite(values)):
            raise FrameError(f"{where}: NaN or infinite value")
        key = (code, repeat, pair, fields[3])
        if key in frames:
            raise FrameError(f"{where}: second frame {fields[3]} for code {code}, "
                             f"R = {repeat}, q = {pair}")
        frames[key] = values.reshape(shape)

    if not frames:
        raise FrameError(f"{path}: no frames")

    # every pair complete
    for code, repeat, pair, kind in list(frames):
        other = "B" if kind == "A" else "A"
        if (code, repeat, pair, other) not in frames:
            raise FrameError(f"{path}: no frame {other} for code {code}, R = {repeat}, q = {pair}")

    codes = sorted({key[0] for key in frames})
    repeats = sorted({key[1] for key in frames})
    pairs = {}
    for code, repeat, pair, _ in frames:
        pairs.setdefault((code, repeat), set()).add(pair)
    for code in codes:
        for repeat in repeats:
            if (code, repeat) not in pairs:
                raise FrameError(f"{path}: code {code} has no frames at R = {repeat}")
    counts = {key: len(value) for key, value in pairs.items()}
    for (code, repeat), count in sorted(counts.items()):
        if count < 2:
            raise FrameError(f"{path}: code {code}, R = {repeat} has {count} frame pair, "
                             "at least 2 are needed")
    if len(set(counts.values())) > 1:
        low = min(counts, key=counts.get)
        high = max(counts, key=counts.get)
        raise FrameError(f"{path}: code {low[0]}, R = {low[1]} has {counts[low]} frame pairs, "
                         f"code {high[0]}, R = {high[1]} has {counts[high]}")

    size = (len(codes), len(repeats), counts[(codes[0], repeats[0])]) + shape
    a = np.empty(size)
    b = np.empty(size)
    for k, code in enumerate(codes):
        for r, repeat in enumerate(repeats):
            for q, pair in enumerate(sorted(pairs[(code, repeat)])):
                a[k, r, q] = frames[(code, repeat, pair, "A")]
                b[k, r, q] = frames[(code, repeat, pair, "B")]
    frame_set = FrameSet(codes, repeats, a, b)
    check(frame_set)
    return frame_set


def write_frames(path, frames, comments=(), decimals=6):
    """Frame pairs in the text format that read_frames takes, pairs numbered from 1."""
    check(frames)
    rows, cols = frames.frame_shape
    lines = [f"# {comment}" for comment in comments]
    lines.append(f"frames rows {rows} cols {cols}")
    for k, code in enumerate(frames.codes):
        for r, repeat in enumerate(frames.repeats):
            for q in range(frames.pairs):
                for kind, data in (("B", frames.b), ("A", frames.a)):
                    values = " ".join(f"{value:.{decimals}f}" for value in data[k, r, q].ravel())
                    lines.append(f"{code} {repeat} {q + 1} {kind} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def check(frames):
    """Refuse a frame set that the separation cannot use."""
    a, b = np.asarray(frames.a), np.asarray(frames.b)
    if a.shape != b.shape:
        raise FrameError(f"frames A of shape {a.shape} and frames B of shape {b.shape}")
    if a.ndim != 5:
        raise FrameError(f"frames of shape {a.shape}, expected (codes, repeats, Q, rows, cols)")
    if a.shape[0] != len(frames.codes) or a.shape[1] != len(frames.repeats):
        raise FrameError(f"frames of shape {a.shape} for {len(frames.codes)} codes "
                         f"and {len(frames.repeats)} values of R")
    if list(frames.repeats) != sorted(set(frames.repeats)):
        raise FrameError(f"R values {frames.repeats} are not sorted and distinct")
    if len(set(frames.codes)) != len(frames.codes):
        raise FrameError(f"codes {frames.codes} repeat")
    outside = [r for r in frames.repeats if not 1 <= r <= MAX_REPEATS]
    if outside:
        raise FrameError(f"R = {outside[0]} is outside 1..{MAX_REPEATS}")
    if len(frames.repeats) < 2:
        raise FrameError(f"R = {list(frames.repeats)} present, at least two values are needed")
    if frames.repeats[0] != 1:
        raise FrameError("R = 1 is missing")
    if len(frames.codes) < 2:
        raise FrameError("one code only, the gain is defined across codes")
    if a.shape[2] < 2:
        raise FrameError(f"{a.shape[2]} frame pair per code and R, at least 2 are needed")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise FrameError("NaN or infinite value in the frames")


# gain fit

def _projected_residual(gain, mean_a, mean_b, repeats):
    """Residual of the gain model at G once e and F(c) are fitted, and e."""
    powers = gain ** np.asarray(repeats, dtype=float)
    y = mean_a - powers * mean_b
    x = gain_sum(gain, repeats)

    # F(c) takes out each code's mean over R
    y = y - y.mean(axis=1, keepdims=True)
    x = x - x.mean()
    offset = float(np.sum(y @ x) / (y.shape[0] * (x @ x)))
    return y - offset * x, offset


def fit_gain(mean_a, mean_b, repeats):
    """G and the common offset e from frame means of shape (codes, repeats)."""
    def cost(gain):
        residual, _ = _projected_residual(gain, mean_a, mean_b, repeats)
        return float(np.sum(residual ** 2))

    # coarse grid first, because a golden section alone can settle in a side minimum
    grid = np.linspace(*GAIN_RANGE, GAIN_GRID)
    costs = [cost(gain) for gain in grid]
    best = int(np.argmin(costs))
    if best in (0, GAIN_GRID - 1):
        raise FrameError(f"gain fit ran to the end of its range at G = {grid[best]:.3f}")
    low, high = grid[best - 1], grid[best + 1]

    # golden section in the bracket
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    while high - low > 1e-9:
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    gain = (low + high) / 2

    # The cost is flat to rounding near its minimum, so a few Gauss-Newton steps
    # on the residual itself take G to full precision.
    step = 1e-6
    for _ in range(4):
        residual, _ = _projected_residual(gain, mean_a, mean_b, repeats)
        upper, _ = _projected_residual(gain + step, mean_a, mean_b, repeats)
        lower, _ = _projected_residual(gain - step, mean_a, mean_b, repeats)
        slope = (upper - lower) / (2 * step)
        norm = float(np.sum(slope ** 2))
        if norm == 0:
            break
        refined = gain - float(np.sum(residual * slope)) / norm
        if cost(refined) > cost(gain):
            break
        gain = refined

    # With R = 1 and one other R only, every G with the same G^R - G fits as well.
    if len(repeats) == 2:
        repeat = repeats[1]
        shifted = grid ** repeat - grid - (gain ** repeat - gain)
        crossings = grid[:-1][np.sign(shifted[:-1]) != np.sign(shifted[1:])]
        twins = crossings[np.abs(crossings - gain) > 2 * (grid[1] - grid[0])]
        if twins.size:
            raise FrameError(f"with R = 1 and R = {repeat} only, G = {gain:.4f} and "
                             f"G = {twins[0]:.4f} fit equally, a third R is needed")

    _, offset = _projected_residual(gain, mean_a, mean_b, repeats)
    return gain, offset


# separation

def _fixed_variance(difference):
    """Array variance of the Q-averaged frame, less the temporal part that survives the average."""
    pairs = difference.shape[0]
    flat = difference.reshape(pairs, -1)
    spatial = np.var(flat.mean(axis=0), ddof=1)
    temporal = np.mean(np.var(flat, axis=0, ddof=1))
    return spatial - temporal / pairs


def _local_variance(difference):
    """Variance about the local mean in every 5 x 5 window of the Q-averaged frame,
    averaged over the windows, less the temporal part that survives the average."""
    pairs = difference.shape[0]
    windows = np.lib.stride_tricks.sliding_window_view(difference.mean(axis=0),
                                                       (LOCAL_WINDOW, LOCAL_WINDOW))
    spatial = np.var(windows, axis=(-2, -1), ddof=1).mean()
    return spatial - _temporal_variance(difference) / pairs


def _temporal_variance(difference):
    """Per-element variance over the Q pairs, averaged over the array."""
    flat = difference.reshape(difference.shape[0], -1)
    return float(np.mean(np.var(flat, axis=0, ddof=1)))


def _root(value):
    return math.sqrt(max(value, 0.0))


def separate(frames, r_high=None):
    """Gain, offset, FPN and random noise of a copy iteration.

    The gain comes from the fit in the module description. The rest uses the
    largest R present (or r_high) and R = 1, as in section III of the
    register-copy error characterisation paper, with R replaced by the
    gain-adjusted count S_R of its equations (25) and (26).

    We work on the gain-adjusted difference D = A - G^R * B of each frame pair,
    so the signal's own gain term drops out element by element, and with it any
    spread of the loaded value across the array. Then, per code:

    - E0(c) follows equation (11) with S_R for R,
      E0 = (mean D(c, R) - mean D(c, 1)) / (S_R - 1). This is the paper's
      difference of frame means with (G^R - G) * mean B removed, where mean B
      is taken from each R's own frames.
    - F(c), the array mean of the readout FPN of frame A, is mean D(c, 1) - E0(c).
    - sigma_delta(c) follows equations (14), (15) and (26). The array variance
      of the Q-averaged D is taken less the per-element variance over Q divided
      by Q, which is the temporal part of equation (13) fed back as the paper
      suggests.
    - The local FPN follows equations (17) to (19): the same difference of
      variances, each taken about the mean of every 5 x 5 window and averaged
      over the windows, so a smooth pattern across the array drops out. We
      divide by 24 and not by 25 in each window, as the global figure divides
      by N M - 1. It needs frames of at least 5 by 5 and is None otherwise.
    - sigma_eps(c) follows equations (20) to (24) on A - B. Random terms add in
      power, so R is replaced by the exact count sum of G^(2(y - 1)) for
      y = 1..R and not by S_R as in the paper. At G = 0.93 this gives a noise
      about 9 % higher than the paper's count at R = 5, and 11 % higher at R = 6.

    A variance difference that comes out negative is reported as a sigma of 0.
    """
    check(frames)
    repeats = list(frames.repeats)
    r_high = repeats[-1] if r_high is None else int(r_high)
    if r_high == 1 or r_high not in repeats:
        raise FrameError(f"R = {r_high} cannot be the high count, R present: {repeats}")
    high = repeats.index(r_high)
    low = repeats.index(1)

    a = np.asarray(frames.a, dtype=float)
    b = np.asarray(frames.b, dtype=float)
    mean_a = a.mean(axis=(2, 3, 4))
    mean_b = b.mean(axis=(2, 3, 4))
    gain, common = fit_gain(mean_a, mean_b, repeats)

    count = float(gain_sum(gain, [r_high])[0])
    power_count = float(power_sum(gain, [r_high])[0])
    offset, readout, fpn, local, noise = {}, {}, {}, {}, {}
    windowed = min(a.shape[3:]) >= LOCAL_WINDOW
    for k, code in enumerate(frames.codes):
        adjusted_high = a[k, high] - gain ** r_high * b[k, high]
        adjusted_low = a[k, low] - gain * b[k, low]

        # mean offset and readout offset
        e0 = (adjusted_high.mean() - adjusted_low.mean()) / (count - 1)
        offset[code] = float(e0)
        readout[code] = float(adjusted_low.mean() - e0)

        # fixed pattern
        fixed_high = _fixed_variance(adjusted_high)
        fixed_low = _fixed_variance(adjusted_low)
        fpn[code] = _root((fixed_high - fixed_low) / (count ** 2 - 1))
        local[code] = None
        if windowed:
            local_high = _local_variance(adjusted_high)
            local_low = _local_variance(adjusted_low)
            local[code] = _root((local_high - local_low) / (count ** 2 - 1))

        # random noise
        noisy_high = _temporal_variance(a[k, high] - b[k, high])
        noisy_low = _temporal_variance(a[k, low] - b[k, low])
        noise[code] = _root((noisy_high - noisy_low) / (power_count - 1))

    worst_offset = max(offset.values(), key=abs)
    return Separation(
        gain=float(gain),
        offset_pct=offset,
        offset_mean_pct=float(np.mean(list(offset.values()))),
        offset_worst_pct=worst_offset,
        fpn_sigma_pct=fpn,
        fpn_worst_pct=max(fpn.values()),
        fpn_local_pct=local,
        fpn_local_worst_pct=max(local.values()) if windowed else None,
        noise_pct=noise,
        noise_mean_pct=float(np.mean(list(noise.values()))),
        readout_fpn=readout,
        common_offset_pct=float(common),
        r_high=r_high,
        codes=list(frames.codes),
    )


# command line

def figures(result):
    """The printed figures, name to value, in print order."""
    values = {
        "errsep.gain": result.gain,
        "errsep.gain_error_pct": result.gain_error_pct,
        "errsep.offset_mean_pct": result.offset_mean_pct,
        "errsep.offset_worst_pct": result.offset_worst_pct,
        "errsep.fpn_sigma_pct": result.fpn_worst_pct,
        "errsep.fpn_local_pct": result.fpn_local_worst_pct,
        "errsep.noise_pct": result.noise_mean_pct,
    }
    return {name: value for name, value in values.items() if value is not None}


def report(result):
    lines = [f"{name} = {value:.6g}" for name, value in figures(result).items()]
    lines.append(f"# per code, % FS per iteration, R = 1 and R = {result.r_high}")
    lines.append(f"# {'code':>4} {'offset':>9} {'fpn':>9} {'local':>9} {'noise':>9} {'readout':>9}")
    for code in result.codes:
        local = result.fpn_local_pct[code]
        local = f"{local:>9.4f}" if local is not None else f"{'-':>9}"
        lines.append(f"# {code:>4} {result.offset_pct[code]:>9.4f} {result.fpn_sigma_pct[code]:>9.4f} "
                     f"{local} {result.noise_pct[code]:>9.4f} {result.readout_fpn[code]:>9.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m basalt.errsep",
                                     description="Separate register-copy errors from frame pairs.")
    parser.add_argument("frames", help="frame file")
    parser.add_argument("--r-high", type=int, default=None,
                        help="repeat count paired with R = 1 (default: the largest present)")
    args = parser.parse_args(argv)
    try:
        result = separate(read_frames(args.frames), r_high=args.r_high)
    except FrameError as error:
        print(f"errsep: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
