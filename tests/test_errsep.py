"""Error separation on frame sets with planted copy errors."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from basalt import errsep

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "errsep"

_spec = importlib.util.spec_from_file_location("make_sets", CASES / "make_sets.py")
make_sets = importlib.util.module_from_spec(_spec)
sys.modules["make_sets"] = make_sets
_spec.loader.exec_module(make_sets)

# a figure is recovered when it lies within this many standard deviations
SIGMAS = 4
SETS = list(make_sets.SETS)


def count(gain, repeat, power=1):
    return sum(gain ** (power * (y - 1)) for y in range(1, repeat + 1))


def count_slope(gain, repeat):
    return sum((y - 1) * gain ** (y - 2) for y in range(2, repeat + 1))


class Spread:
    """Standard deviations of the separated figures for a plant, linearised at
    its planted values. Variances are used for the sigmas, because their
    estimates are unbiased and may come out near zero."""

    def __init__(self, plant, r_high=None):
        gain = plant.gain
        repeats = list(plant.repeats)
        r_high = r_high or repeats[-1]
        high, low = repeats.index(r_high), repeats.index(1)
        elements = plant.rows * plant.cols
        pairs = plant.pairs
        loaded = plant.loaded
        offset = plant.offset
        codes = len(plant.codes)

        # readout noise, with the file's rounding
        rounding = (10.0 ** -make_sets.DECIMALS) ** 2 / 12
        noise_a = plant.readout_noise[0] ** 2 + rounding
        noise_b = plant.readout_noise[1] ** 2 + rounding
        eps = np.array(plant.noise) ** 2
        sums = np.array([count(gain, r) for r in repeats])
        powers = np.array([count(gain, r, 2) for r in repeats])
        slopes = np.array([count_slope(gain, r) for r in repeats])
        exponent = np.array(repeats, dtype=float)

        # temporal variance of one element of A - G^R B, and of its frame mean
        adjusted = eps[:, None] * powers + noise_a + gain ** (2 * exponent) * noise_b
        mean_variance = adjusted / (elements * pairs)

        # gain, from the model's slope with e and F(c) projected out
        slope = exponent * gain ** (exponent - 1) * loaded[:, None] + offset.mean() * slopes
        design = np.zeros((codes * len(repeats), codes + 1))
        design[:, 0] = np.tile(sums, codes)
        for k in range(codes):
            design[k * len(repeats):(k + 1) * len(repeats), k + 1] = 1
        flat = slope.ravel()
        projected = flat - design @ np.linalg.lstsq(design, flat, rcond=None)[0]
        weights = (projected / np.sum(projected ** 2)).reshape(slope.shape)
        self.gain = math.sqrt(np.sum(weights ** 2 * mean_variance))

        # E0(c) and F(c) as linear sums of the frame means and the gain
        s_high = sums[high]
        self.offset, self.readout = [], []
        for k in range(codes):
            e0 = np.zeros_like(mean_variance)
            e0[k, high] += 1 / (s_high - 1)
            e0[k, low] -= 1 / (s_high - 1)
            e0 -= ((r_high * gain ** (r_high - 1) - 1) * loaded[k] + offset[k] * slopes[high]) \
                / (s_high - 1) * weights
            readout = -e0 - loaded[k] * weights
            readout[k, low] += 1
            self.offset.append(math.sqrt(np.sum(e0 ** 2 * mean_variance)))
            self.readout.append(math.sqrt(np.sum(readout ** 2 * mean_variance)))

        # random noise variance, from per-element variances over Q of A - B
        difference = eps[:, None] * powers + noise_a + noise_b
        spread = difference * math.sqrt(2 / ((pairs - 1) * elements))
        self.noise_variance = np.hypot(spread[:, high], spread[:, low]) / (powers[high] - 1)

        # FPN variance: the draw itself, its overlap with F, and the temporal part
        fpn = np.array(plant.fpn) ** 2
        readout_fpn = plant.readout_fpn ** 2
        temporal = np.zeros(codes)
        for r in (high, low):
            fixed = sums[r] ** 2 * fpn + readout_fpn
            left = adjusted[:, r] / pairs
            temporal += 4 * fixed * left / elements \
                + left ** 2 * (2 / (elements - 1) + 2 / ((pairs - 1) * elements))
        draw = fpn ** 2 * 2 / (elements - 1)
        overlap = (2 * np.sqrt(fpn * readout_fpn / elements) / (s_high + 1)) ** 2
        self.fpn_variance = np.sqrt(draw + overlap + temporal / (s_high ** 2 - 1) ** 2)


def agrees(measured, planted, spread):
    return abs(measured - planted) <= SIGMAS * spread


def frame_set(plant):
    a, b = make_sets.simulate(plant)
    return errsep.FrameSet(list(plant.codes), list(plant.repeats), a, b)


@pytest.fixture(scope="module")
def sets():
    loaded = {}
    for name, plant in make_sets.SETS.items():
        frames = errsep.read_frames(CASES / name)
        loaded[name] = (plant, frames, errsep.separate(frames), Spread(plant))
    return loaded


# recovery of the planted errors

@pytest.mark.parametrize("name", SETS)
def test_file_holds_the_planted_layout(sets, name):
    plant, frames, _, _ = sets[name]
    assert frames.codes == plant.codes
    assert frames.repeats == plant.repeats
    assert frames.a.shape == (len(plant.codes), len(plant.repeats), plant.pairs, plant.rows, plant.cols)
    first = (CASES / name).read_text().splitlines()[0]
    assert first.startswith("# made by tests/cases/errsep/make_sets.py")


@pytest.mark.parametrize("name", SETS)
def test_gain(sets, name):
    plant, _, result, spread = sets[name]
    assert agrees(result.gain, plant.gain, spread.gain)
    assert result.gain_error_pct == pytest.approx((1 - result.gain) * 100)


@pytest.mark.parametrize("name", SETS)
def test_offset_per_code_and_mean(sets, name):
    plant, _, result, spread = sets[name]
    for k, code in enumerate(plant.codes):
        assert agrees(result.offset_pct[code], plant.offset[k], spread.offset[k]), code
    mean_spread = math.sqrt(sum(value ** 2 for value in spread.offset)) / len(plant.codes)
    assert agrees(result.offset_mean_pct, plant.offset.mean(), mean_spread)


@pytest.mark.parametrize("name", SETS)
def test_readout_offset(sets, name):
    plant, _, result, spread = sets[name]
    for k, code in enumerate(plant.codes):
        assert agrees(result.readout_fpn[code], plant.readout_offset[k], spread.readout[k]), code


@pytest.mark.parametrize("name", SETS)
def test_fpn(sets, name):
    plant, _, result, spread = sets[name]
    for k, code in enumerate(plant.codes):
        assert agrees(result.fpn_sigma_pct[code] ** 2, plant.fpn[k] ** 2, spread.fpn_variance[k]), code
    assert result.fpn_worst_pct == max(result.fpn_sigma_pct.values())


@pytest.mark.parametrize("name", SETS)
def test_noise(sets, name):
    plant, _, result, spread = sets[name]
    for k, code in enumerate(plant.codes):
        assert agrees(result.noise_pct[code] ** 2, plant.noise[k] ** 2, spread.noise_variance[k]), code
    assert result.noise_mean_pct == pytest.approx(np.mean(list(result.noise_pct.values())))


def test_lower_r_high_is_selectable(sets):
    plant, frames, default, _ = sets["lossy.frames"]
    assert default.r_high == 6
    assert errsep.separate(frames, r_high=6) == default

    result = errsep.separate(frames, r_high=3)
    spread = Spread(plant, r_high=3)
    assert result.r_high == 3
    assert result.gain == default.gain
    for k, code in enumerate(plant.codes):
        assert agrees(result.offset_pct[code], plant.offset[k], spread.offset[k])
        assert agrees(result.fpn_sigma_pct[code] ** 2, plant.fpn[k] ** 2, spread.fpn_variance[k])
        assert agrees(result.noise_pct[code] ** 2, plant.noise[k] ** 2, spread.noise_variance[k])


# the tolerances above must catch a wrong separation

def wrong_results(plant, result):
    """Figures off by a factor of 2 or with a swapped sign, with the planted value
    and spread each is checked against."""
    wrong = []
    if plant.gain != 1:
        error = 1 - result.gain
        for value in (1 - 2 * error, 1 - error / 2, 1 + error):
            wrong.append(("gain", value, plant.gain, "gain"))
    for k, code in enumerate(plant.codes):
        if plant.offset[k] != 0:
            for value in (2 * result.offset_pct[code], result.offset_pct[code] / 2,
                          -result.offset_pct[code]):
                wrong.append(("offset", value, plant.offset[k], k))
        if plant.readout_offset[k] != 0:
            for value in (2 * result.readout_fpn[code], result.readout_fpn[code] / 2):
                wrong.append(("readout", value, plant.readout_offset[k], k))
        if plant.fpn[k] != 0:
            for factor in (2, 0.5):
                wrong.append(("fpn_variance", (factor * result.fpn_sigma_pct[code]) ** 2,
                              plant.fpn[k] ** 2, k))
        for factor in (2, 0.5):
            wrong.append(("noise_variance", (factor * result.noise_pct[code]) ** 2,
                          plant.noise[k] ** 2, k))
    return wrong


@pytest.mark.parametrize("name", SETS)
def test_factor_two_or_sign_is_caught(sets, name):
    plant, _, result, spread = sets[name]
    wrong = wrong_results(plant, result)
    assert wrong
    for figure, value, planted, k in wrong:
        deviation = spread.gain if k == "gain" else getattr(spread, figure)[k]
        assert not agrees(value, planted, deviation), (figure, k, value, planted)


@pytest.mark.parametrize("name", ["lossy.frames", "near_unity.frames"])
def test_swapped_frames_are_caught(sets, name):
    plant, frames, _, spread = sets[name]
    swapped = errsep.separate(errsep.FrameSet(frames.codes, frames.repeats, frames.b, frames.a))

    # B now looks like A run backwards, so the gain inverts and E0 turns over
    assert not agrees(swapped.gain, plant.gain, spread.gain)
    assert swapped.gain == pytest.approx(1 / plant.gain, rel=1e-3)
    for k, code in enumerate(plant.codes):
        assert not agrees(swapped.offset_pct[code], plant.offset[k], spread.offset[k])
        assert swapped.offset_pct[code] * plant.offset[k] < 0


# worst of the codes, in both orders

def quiet_plant(offset_shape, fpn):
    return make_sets.Plant(
        seed=7, gain=0.95, repeats=[1, 4], pairs=2, rows=8, cols=8,
        offset_shape=offset_shape, fpn=fpn, noise=[0.0] * 5, readout_noise=(0.0, 0.0),
        readout_offset=[0.01, -0.02, 0.03, 0.0, 0.02], readout_fpn=0.0)


def test_noise_free_set_is_exact():
    plant = quiet_plant([0.3, 0.1, 0.0, 0.1, 0.25], [0.1] * 5)
    result = errsep.separate(frame_set(plant))
    assert result.gain == pytest.approx(plant.gain, abs=1e-12)
    for k, code in enumerate(plant.codes):
        assert result.offset_pct[code] == pytest.approx(plant.offset[k], abs=1e-9)
        assert result.readout_fpn[code] == pytest.approx(plant.readout_offset[k], abs=1e-9)
        assert result.noise_pct[code] == 0


@pytest.mark.parametrize("shape, sign", [([0, -0.3, 0, 0.2, 0], -1), ([0, 0.3, 0, -0.2, 0], 1)])
def test_offset_worst_keeps_the_larger_and_its_sign(shape, sign):
    plant = quiet_plant(shape, [0.1] * 5)
    planted = plant.offset
    # the larger at code 64, the smaller of the other sign at code 192
    assert abs(planted[1]) > abs(planted[3]) and planted[1] * planted[3] < 0
    assert np.sign(planted[1]) == sign

    result = errsep.separate(frame_set(plant))
    assert result.offset_worst_pct == result.offset_pct[64]
    assert result.offset_worst_pct == pytest.approx(planted[1], abs=1e-9)
    assert errsep.figures(result)["errsep.offset_worst_pct"] == result.offset_worst_pct


@pytest.mark.parametrize("fpn, worst", [([0.1, 0.15, 0.2, 0.25, 0.3], 255),
                                        ([0.3, 0.25, 0.2, 0.15, 0.1], 0)])
def test_fpn_worst_is_the_largest(fpn, worst):
    result = errsep.separate(frame_set(quiet_plant([0.0] * 5, fpn)))
    assert result.fpn_worst_pct == result.fpn_sigma_pct[worst]
    assert all(result.fpn_worst_pct > value for code, value in result.fpn_sigma_pct.items()
               if code != worst)
    assert errsep.figures(result)["errsep.fpn_sigma_pct"] == result.fpn_worst_pct


# local fixed pattern over 5 x 5 windows

def plane_plant(slopes, fpn=0.0, rows=16, cols=16):
    plant = quiet_plant([0.0] * 5, [fpn] * 5)
    plant.rows, plant.cols, plant.fpn_plane = rows, cols, slopes
    return plant


def test_plane_leaves_only_its_window_variance():
    # A plane of slopes gr and gc has the variance (gr^2 + gc^2) 50 / 24 in every
    # 5 x 5 window, but over a 16 x 16 array it is much larger.
    slopes = (0.02, -0.03)
    result = errsep.separate(frame_set(plane_plant(slopes)))
    local = math.sqrt((slopes[0] ** 2 + slopes[1] ** 2) * 50 / 24)
    tilt = make_sets.plane(slopes, (16, 16))
    for code in result.codes:
        assert result.fpn_local_pct[code] == pytest.approx(local, rel=1e-9)
        assert result.fpn_sigma_pct[code] == pytest.approx(np.std(tilt, ddof=1), rel=1e-9)
    assert result.fpn_local_worst_pct < result.fpn_worst_pct / 3


def test_independent_elements_read_alike_locally_and_globally(sets):
    plant, _, result, _ = sets["lossy.frames"]
    for k, code in enumerate(plant.codes):
        assert result.fpn_local_pct[code] == pytest.approx(plant.fpn[k], rel=0.25)
        assert result.fpn_local_pct[code] == pytest.approx(result.fpn_sigma_pct[code], rel=0.15)


def test_local_figure_sees_through_a_plane():
    plant = plane_plant((0.05, 0.05), fpn=0.1)
    result = errsep.separate(frame_set(plant))
    window = (0.05 ** 2 * 2) * 50 / 24
    for code in result.codes:
        assert result.fpn_sigma_pct[code] > 0.3
        assert result.fpn_local_pct[code] == pytest.approx(math.sqrt(0.1 ** 2 + window), rel=0.15)


def test_small_frames_have_no_local_figure():
    plant = plane_plant((0.0, 0.0), fpn=0.1, rows=4, cols=8)
    result = errsep.separate(frame_set(plant))
    assert all(value is None for value in result.fpn_local_pct.values())
    assert result.fpn_local_worst_pct is None
    assert "errsep.fpn_local_pct" not in errsep.figures(result)
    assert "errsep.fpn_sigma_pct" in errsep.figures(result)


# file format

def test_write_and_read_back(sets, tmp_path):
    _, frames, _, _ = sets["lossy.frames"]
    errsep.write_frames(tmp_path / "copy.frames", frames, comments=["round trip"])
    back = errsep.read_frames(tmp_path / "copy.frames")
    assert back.codes == frames.codes and back.repeats == frames.repeats
    assert np.allclose(back.a, frames.a, rtol=0, atol=1e-9)
    assert np.allclose(back.b, frames.b, rtol=0, atol=1e-9)


def test_line_order_does_not_matter(sets, tmp_path):
    _, frames, _, _ = sets["lossy.frames"]
    lines = (CASES / "lossy.frames").read_text().splitlines()
    header = [line for line in lines if line.startswith(("#", "frames"))]
    body = [line for line in lines if not line.startswith(("#", "frames"))]
    (tmp_path / "reversed.frames").write_text("\n".join(header + body[::-1]) + "\n")
    back = errsep.read_frames(tmp_path / "reversed.frames")
    assert np.array_equal(back.a, frames.a) and np.array_equal(back.b, frames.b)


# refused input

def small_lines(repeats=(1, 2), pairs=2, rows=2, cols=3):
    plant = make_sets.Plant(
        seed=11, gain=0.97, repeats=list(repeats), pairs=pairs, rows=rows, cols=cols,
        offset_shape=[0.2, 0.1, 0.05, 0.1, 0.2], fpn=[0.05] * 5, noise=[0.05] * 5,
        readout_noise=(0.05, 0.05), readout_offset=[0.0] * 5, readout_fpn=0.0)
    a, b = make_sets.simulate(plant)
    return [f"frames rows {rows} cols {cols}"] + make_sets.frame_lines(plant, a, b)


def refused(tmp_path, lines, match):
    path = tmp_path / "garbled.frames"
    path.write_text("\n".join(lines) + "\n" if lines else "")
    with pytest.raises(errsep.FrameError, match=match):
        errsep.read_frames(path)


def test_small_set_is_accepted(tmp_path):
    path = tmp_path / "small.frames"
    path.write_text("\n".join(small_lines()) + "\n")
    result = errsep.separate(errsep.read_frames(path))
    assert 0.9 < result.gain < 1.05


def test_refuses_one_value_of_r(tmp_path):
    refused(tmp_path, small_lines(repeats=(1,)), "at least two values")


def test_refuses_without_r_one(tmp_path):
    refused(tmp_path, small_lines(repeats=(2, 3)), "R = 1 is missing")


@pytest.mark.parametrize("kind", ["A", "B"])
def test_refuses_a_missing_frame(tmp_path, kind):
    lines = [line for line in small_lines() if not line.startswith(f"128 2 1 {kind} ")]
    refused(tmp_path, lines, f"no frame {kind} for code 128, R = 2, q = 1")


def test_refuses_frames_of_unequal_shape(tmp_path):
    lines = small_lines()
    lines.insert(5, "frames rows 3 cols 2")
    refused(tmp_path, lines, "frames of 3 x 2 after 2 x 3")


def test_set_of_unequal_frame_shapes_is_refused():
    a = np.zeros((2, 2, 2, 2, 3))
    with pytest.raises(errsep.FrameError, match="shape"):
        errsep.separate(errsep.FrameSet([0, 255], [1, 2], a, np.zeros((2, 2, 2, 3, 2))))


@pytest.mark.parametrize("change", [lambda fields: fields[:-1], lambda fields: fields + ["0.5"]])
def test_refuses_a_wrong_count_of_values(tmp_path, change):
    lines = small_lines()
    lines[3] = " ".join(change(lines[3].split()))
    refused(tmp_path, lines, "values, a 2 x 3 frame has 6")


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf"])
def test_refuses_nan_and_infinite_values(tmp_path, value):
    lines = small_lines()
    fields = lines[4].split()
    fields[6] = value
    lines[4] = " ".join(fields)
    refused(tmp_path, lines, "NaN or infinite")


def test_refuses_one_frame_pair(tmp_path):
    refused(tmp_path, small_lines(pairs=1), "has 1 frame pair")


def test_refuses_one_frame_pair_at_one_code_and_r(tmp_path):
    lines = [line for line in small_lines(pairs=3) if not line.startswith(("255 2 1 ", "255 2 3 "))]
    refused(tmp_path, lines, "code 255, R = 2 has 1 frame pair")


@pytest.mark.parametrize("repeat", [0, 7, -1])
def test_refuses_r_out_of_range(tmp_path, repeat):
    lines = small_lines()
    extra = lines[1].split()
    extra[1] = str(repeat)
    refused(tmp_path, lines + [" ".join(extra)], "outside 1..6")


@pytest.mark.parametrize("line", [
    "0 1 x A 1 2 3 4 5 6",
    "0 1.5 1 A 1 2 3 4 5 6",
    "0 1 1 C 1 2 3 4 5 6",
    "0 1 1 A 1 2 three 4 5 6",
    "0 1 1",
    "frames rows 2",
    "frames rows two cols 3",
])
def test_refuses_an_unparsable_line(tmp_path, line):
    lines = small_lines()
    lines.insert(2, line)
    refused(tmp_path, lines, "expected|unparsable|not an integer")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_refuses_an_empty_file(tmp_path, text):
    path = tmp_path / "empty.frames"
    path.write_text(text)
    with pytest.raises(errsep.FrameError, match="empty file"):
        errsep.read_frames(path)


def test_refuses_a_file_of_comments(tmp_path):
    refused(tmp_path, ["# nothing yet", "frames rows 2 cols 3"], "no frames")


def test_refuses_a_frame_before_the_size_line(tmp_path):
    lines = small_lines()
    refused(tmp_path, lines[1:2] + lines, "before the 'frames rows M cols N' line")


def test_refuses_a_repeated_frame(tmp_path):
    lines = small_lines()
    refused(tmp_path, lines + [lines[1]], "second frame")


def test_refuses_a_code_without_every_r(tmp_path):
    lines = [line for line in small_lines() if not line.startswith("64 2 ")]
    refused(tmp_path, lines, "code 64 has no frames at R = 2")


def test_refuses_a_single_code(tmp_path):
    lines = [line for line in small_lines() if line.startswith(("frames", "128 "))]
    refused(tmp_path, lines, "one code only")


@pytest.mark.xfail(strict=True, reason="with R = 1 and 4 only, G = 0.4 fits exactly as well as "
                   "its twin G = 0.81 inside the search range, so it cannot be refused")
def test_refuses_a_gain_outside_the_search_range():
    plant = quiet_plant([0.0] * 5, [0.1] * 5)
    plant.gain = 0.4
    with pytest.raises(errsep.FrameError, match="end of its range"):
        errsep.separate(frame_set(plant))


def test_refuses_a_gain_below_the_search_range_with_three_r():
    plant = quiet_plant([0.0] * 5, [0.1] * 5)
    plant.gain = 0.4
    plant.repeats = [1, 2, 4]
    with pytest.raises(errsep.FrameError, match="end of its range"):
        errsep.separate(frame_set(plant))


@pytest.mark.parametrize("gain", [0.6, 0.8])
def test_refuses_a_gain_with_a_twin(gain):
    plant = quiet_plant([0.0] * 5, [0.1] * 5)
    plant.gain = gain
    plant.repeats = [1, 6]
    with pytest.raises(errsep.FrameError, match="fit equally, a third R is needed"):
        errsep.separate(frame_set(plant))


@pytest.mark.parametrize("r_high", [1, 4, 7])
def test_refuses_an_unusable_r_high(sets, r_high):
    _, frames, _, _ = sets["lossy.frames"]
    with pytest.raises(errsep.FrameError, match=f"R = {r_high} cannot be the high count"):
        errsep.separate(frames, r_high=r_high)


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "basalt.errsep", *map(str, arguments)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


def test_cli_prints_the_figures(sets):
    _, _, result, _ = sets["lossy.frames"]
    run = run_cli(CASES / "lossy.frames")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    names = ["errsep.gain", "errsep.gain_error_pct", "errsep.offset_mean_pct",
             "errsep.offset_worst_pct", "errsep.fpn_sigma_pct", "errsep.fpn_local_pct",
             "errsep.noise_pct"]
    assert [line.split(" = ")[0] for line in lines[:7]] == names
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines[:7]}
    for name, value in errsep.figures(result).items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-9)
    assert printed["errsep.gain_error_pct"] == pytest.approx((1 - printed["errsep.gain"]) * 100, rel=1e-4)
    table = lines[7:]
    assert table and all(line.startswith("#") for line in table)
    assert sum(line.split()[1] in ("0", "64", "128", "192", "255") for line in table) == 5


def test_cli_r_high(sets):
    _, frames, _, _ = sets["lossy.frames"]
    run = run_cli(CASES / "lossy.frames", "--r-high", 3)
    assert run.returncode == 0, run.stderr
    expected = errsep.report(errsep.separate(frames, r_high=3))
    assert run.stdout.strip() == expected


@pytest.mark.parametrize("arguments", [("missing.frames",), ("garbled.frames",),
                                       ("good.frames", "--r-high", "5")])
def test_cli_refuses_with_one_line(tmp_path, arguments):
    (tmp_path / "garbled.frames").write_text("frames rows 2 cols 3\n0 1 1 A 1 2 3\n")
    (tmp_path / "good.frames").write_text("\n".join(small_lines()) + "\n")
    run = run_cli(*[tmp_path / argument if argument.endswith(".frames") else argument
                    for argument in arguments])
    assert run.returncode == 2
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1 and run.stderr.startswith("errsep: ")
