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
    """{code: {1: (b, a), 6: (b, a)}} from the frames deck's lines
    'frames code C b1 B a1 A b6 B a6 A'."""
    pattern = r"^frames code (\d+) b1 (\S+) a1 (\S+) b6 (\S+) a6 (\S+)$"
    frames = {}
    for code, b1, a1, b6, a6 in re.findall(pattern, log, re.MULTILINE):
        if int(code) in frames:
            raise FitError(f"code {code} printed twice")
        frames[int(code)] = {1: (_number(b1), _number(a1)), 6: (_number(b6), _number(a6))}
    if len(frames) < 3:
        raise FitError(f"frames at {len(frames)} codes, at least 3 needed")
    return frames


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
    gain = _slope([frames[code][1] for code in sorted(frames)])
    offsets = {code: frames[code][1][1] - gain * frames[code][1][0] for code in sorted(frames)}
    return gain, offsets


def repeat_gain(frames):
    """Per-iteration gain from the pairs at R = 1 and R = 6.

    A_R = G^R B + S_R E, so the slope of A on B over the codes is G^6 at R = 6
    and G at R = 1, and their ratio is G^5 whatever offset the codes share. An
    offset that grows with the code counts as gain, as in basalt.errsep.
    """
    slope_1 = _slope([frames[code][1] for code in sorted(frames)])
    slope_6 = _slope([frames[code][6] for code in sorted(frames)])
    ratio = slope_6 / slope_1
    if ratio <= 0:
        raise FitError("the slope changes sign between R = 1 and R = 6")
    return ratio ** (1 / 5)


def first_and_steady(frames):
    """The first iteration's map and the steady one, from the pairs at R = 1 and 6.

    The R = 1 pairs give G_1 and E0_1(c). At R = 6 the first iteration takes
    B to G_1 B + E0_1(c), and five steady ones follow, so

        A_6 = G^5 (G_1 B + E0_1(c)) + S_5(G) E0(c),  S_5(G) = 1 + G + ... + G^4,

    and G^5 is the ratio of the two slopes, as in repeat_gain. Returns
    (G_1, {code: E0_1}, G, {code: E0}).
    """
    gain_first, offsets_first = iteration_map(frames)
    gain = repeat_gain(frames)
    count = sum(gain ** y for y in range(5))
    offsets = {}
    for code in sorted(frames):
        b, a = frames[code][6]
        offsets[code] = (a - gain ** 5 * (gain_first * b + offsets_first[code])) / count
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
