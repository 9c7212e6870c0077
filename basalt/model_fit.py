"""Register model parameters from the model bench's transistor frames.

Frames are in % of full scale with the sign restored, as the decks print them.
One copy iteration maps frame B to frame A as A = G B + E0(c); G is the part
that is linear in the signal, as in basalt.errsep, and E0(c) what is left at
each code. The first iteration after a load has its own map (G_1, E0_1(c)),
because the transistors lose more in it than in the iterations that follow.
"""

import math
import re


class FitError(ValueError):
    pass


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise FitError(f"not a finite number: {text}")
    return value


def read_frames(log):
    """{code: {R1: (b, a), R2: (b, a)}} from the frames deck's lines
    'frames code C r R1 b B a A r R2 b B a A', with R1 < R2 the same at every code."""
    pattern = r"^frames code (\d+) r (\d+) b (\S+) a (\S+) r (\d+) b (\S+) a (\S+)$"
    frames = {}
    for code, r1, b1, a1, r2, b2, a2 in re.findall(pattern, log, re.MULTILINE):
        if int(code) in frames:
            raise FitError(f"code {code} printed twice")
        if not 0 < int(r1) < int(r2):
            raise FitError(f"code {code}: repeat counts {r1} and {r2}")
        frames[int(code)] = {int(r1): (_number(b1), _number(a1)), int(r2): (_number(b2), _number(a2))}
    if len(frames) < 3:
        raise FitError(f"frames at {len(frames)} codes, at least 3 needed")
    if len({tuple(pairs) for pairs in frames.values()}) != 1:
        raise FitError("the codes carry different repeat counts")
    return frames


def _repeats(frames):
    """The two repeat counts, lower first."""
    return sorted(next(iter(frames.values())))


def _slope(pairs):
    """Least-squares slope of frame A on frame B."""
    b = [pair[0] for pair in pairs]
    a = [pair[1] for pair in pairs]
    b_mean = sum(b) / len(b)
    a_mean = sum(a) / len(a)
    spread = sum((x - b_mean) ** 2 for x in b)
    if spread < 1.0:
        raise FitError("frames B span too little of the range to give a gain")
    return sum((x - b_mean) * (y - a_mean) for x, y in zip(b, a)) / spread


def iteration_map(frames):
    """Gain G and offsets {code: E0} of one iteration, from the R = 1 pairs."""
    if _repeats(frames)[0] != 1:
        raise FitError("no frame pairs at R = 1")
    gain = _slope([frames[code][1] for code in sorted(frames)])
    offsets = {code: frames[code][1][1] - gain * frames[code][1][0] for code in sorted(frames)}
    return gain, offsets


def repeat_gain(frames):
    """Per-iteration gain from the pairs at two repeat counts R1 < R2.

    A_R = G^R B + S_R E, so the slope of A on B over the codes is G^R, and the
    ratio of the two slopes is G^(R2 - R1) whatever offset the codes share and
    whatever the first R1 iterations did. An offset that grows with the code
    counts as gain, as in basalt.errsep.
    """
    low, high = _repeats(frames)
    slope_low = _slope([frames[code][low] for code in sorted(frames)])
    slope_high = _slope([frames[code][high] for code in sorted(frames)])
    ratio = slope_high / slope_low
    if ratio <= 0:
        raise FitError(f"the slope changes sign between R = {low} and R = {high}")
    return ratio ** (1 / (high - low))


def first_and_steady(frames):
    """The first iteration's map and the steady one, from the pairs at R = 1 and R = n.

    The R = 1 pairs give G_1 and E0_1(c). At R = n the first iteration takes
    B to G_1 B + E0_1(c), and n - 1 steady ones follow, so

        A_n = G^(n-1) (G_1 B + E0_1(c)) + S_(n-1)(G) E0(c),  S_m(G) = 1 + G + ... + G^(m-1),

    and G^(n-1) is the ratio of the two slopes, as in repeat_gain. Returns
    (G_1, {code: E0_1}, G, {code: E0}).
    """
    _, high = _repeats(frames)
    gain_first, offsets_first = iteration_map(frames)
    gain = repeat_gain(frames)
    count = sum(gain ** y for y in range(high - 1))
    offsets = {}
    for code in sorted(frames):
        b, a = frames[code][high]
        offsets[code] = (a - gain ** (high - 1) * (gain_first * b + offsets_first[code])) / count
    return gain_first, offsets_first, gain, offsets


def parameter_file(gain, offsets, fpn_sigma, noise, seed, first=None):
    """The register model's parameter file. first is (G_1, {code: E0_1}) at
    the same codes as offsets; without it the first iteration is a steady one."""
    codes = sorted(offsets)
    lines = [
        "# register model parameters, written by the model bench from transistor runs",
        f"gain {gain:.9f}",
        f"offset_points {len(codes)}",
        "offset_code " + " ".join(str(code) for code in codes),
        "offset_pct " + " ".join(f"{offsets[code]:.6f}" for code in codes),
    ]
    if first:
        gain_first, offsets_first = first
        if sorted(offsets_first) != codes:
            raise FitError("the first iteration's offsets are at other codes")
        lines += [
            f"gain_first {gain_first:.9f}",
            "offset_first_pct " + " ".join(f"{offsets_first[code]:.6f}" for code in codes),
        ]
    lines += [
        f"fpn_sigma_pct {fpn_sigma:.6f}",
        f"noise_pct {noise:.6f}",
        f"seed {seed}",
    ]
    return "\n".join(lines) + "\n"
