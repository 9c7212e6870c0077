"""Model parameters from transistor frames, on frames with known answers."""

import pytest

from basalt import model_fit


def frames_log(gain, offsets, loaded=None, repeats=(1, 6)):
    """Frame pairs at two repeat counts of A_R = G^R B + S_R E0(c)."""
    lines = []
    for code, e in offsets.items():
        b = loaded(code) if loaded else code / 2.55
        a = {count: gain ** count * b + e * sum(gain ** y for y in range(count))
             for count in repeats}
        low, high = repeats
        lines.append(f"frames code {code} r {low} b {b:.8f} a {a[low]:.8f} r {high} b {b:.8f} a {a[high]:.8f}")
    return "\n".join(lines) + "\n"


def test_iteration_map_recovers_gain_and_offsets():
    # codes 0 to 255 are not quite symmetric about 128, so a trace of the
    # offsets' curve counts as gain
    offsets = {0: 0.05, 64: -0.02, 128: -0.06, 192: -0.02, 255: 0.05}
    gain, fitted = model_fit.iteration_map(model_fit.read_frames(frames_log(0.9972, offsets)))
    assert gain == pytest.approx(0.9972, abs=1e-5)
    for code, e in offsets.items():
        assert fitted[code] == pytest.approx(e, abs=1e-3)


def test_a_factor_of_two_in_the_gain_error_shows():
    offsets = {0: 0.0, 128: 0.0, 255: 0.0}
    gain, _ = model_fit.iteration_map(model_fit.read_frames(frames_log(0.996, offsets)))
    assert (1 - gain) == pytest.approx(0.004, rel=0.01)
    assert (1 - gain) != pytest.approx(0.002, rel=0.3)


def test_repeat_gain_ignores_a_shared_offset_and_the_order_of_codes():
    offsets = {0: 0.2, 64: 0.2, 128: 0.2, 192: 0.2, 255: 0.2}
    frames = model_fit.read_frames(frames_log(0.9985, offsets))
    assert model_fit.repeat_gain(frames) == pytest.approx(0.9985, abs=1e-7)
    reordered = dict(reversed(list(frames.items())))
    assert model_fit.repeat_gain(reordered) == pytest.approx(0.9985, abs=1e-7)


def test_repeat_gain_sees_gain_above_and_below_one():
    for gain in (0.997, 1.002):
        frames = model_fit.read_frames(frames_log(gain, {0: 0.0, 128: 0.01, 255: 0.0}))
        assert model_fit.repeat_gain(frames) == pytest.approx(gain, abs=2e-5)


def test_repeat_gain_inverts_with_frames_a_and_b_swapped():
    frames = model_fit.read_frames(frames_log(0.997, {0: 0.0, 128: 0.0, 255: 0.0}))
    swapped = {code: {count: (a, b) for count, (b, a) in pairs.items()}
               for code, pairs in frames.items()}
    assert model_fit.repeat_gain(swapped) == pytest.approx(1 / 0.997, abs=1e-6)


@pytest.mark.parametrize("log", [
    "",
    "frames code 0 r 1 b 0 a 0 r 6 b 0 a 0\nframes code 128 r 1 b 50 a 50 r 6 b 50 a 50\n",
    ("frames code 0 r 1 b 0 a 0 r 6 b 0 a 0\nframes code 128 r 1 b 50 a nan r 6 b 50 a 50\n"
     "frames code 255 r 1 b 100 a 100 r 6 b 100 a 100\n"),
    ("frames code 0 r 1 b 0 a 0 r 6 b 0 a 0\nframes code 0 r 1 b 0 a 0 r 6 b 0 a 0\n"
     "frames code 255 r 1 b 100 a 100 r 6 b 100 a inf\n"),
    "frames code 0 r 1 b 0 a 0\nframes code 128 r 1 b 50 a 50\nframes code 255 r 1 b 100 a 100\n",
    ("frames code 0 r 1 b 0 a 0 r 6 b 0 a 0\nframes code 128 r 2 b 50 a 50 r 4 b 50 a 50\n"
     "frames code 255 r 1 b 100 a 100 r 6 b 100 a 100\n"),
    ("frames code 0 r 6 b 0 a 0 r 1 b 0 a 0\nframes code 128 r 6 b 50 a 50 r 1 b 50 a 50\n"
     "frames code 255 r 6 b 100 a 100 r 1 b 100 a 100\n"),
])
def test_short_or_garbled_frames_are_refused(log):
    with pytest.raises(model_fit.FitError):
        model_fit.read_frames(log)


def test_frames_at_one_level_are_refused():
    frames = {code: {1: (50.0 + code / 1000, 50.0), 6: (50.0, 50.0)} for code in (0, 128, 255)}
    with pytest.raises(model_fit.FitError):
        model_fit.iteration_map(frames)


def test_parameter_file_lists_every_code():
    text = model_fit.parameter_file(0.998, {0: 0.01, 255: -0.02}, 0.07, 0.12, seed=3)
    assert "offset_points 2\n" in text
    assert "offset_code 0 255\n" in text
    assert "offset_pct 0.010000 -0.020000\n" in text
    assert text.startswith("# ")


def two_stage_log(gain_first, offsets_first, gain, offsets):
    """Frame pairs whose first iteration has its own map, as the transistors show."""
    lines = []
    for code in offsets:
        b = code / 2.55
        a1 = gain_first * b + offsets_first[code]
        a6 = gain ** 5 * a1 + offsets[code] * sum(gain ** y for y in range(5))
        lines.append(f"frames code {code} r 1 b {b:.8f} a {a1:.8f} r 6 b {b:.8f} a {a6:.8f}")
    return "\n".join(lines) + "\n"


def without_trend(offsets):
    """The offsets less their least-squares line over the code, which a fit
    would count as gain."""
    codes = list(offsets)
    mean_code = sum(codes) / len(codes)
    mean = sum(offsets.values()) / len(codes)
    slope = (sum((c - mean_code) * (offsets[c] - mean) for c in codes)
             / sum((c - mean_code) ** 2 for c in codes))
    return {c: offsets[c] - slope * (c - mean_code) for c in codes}


def test_first_and_steady_iterations_come_apart():
    offsets_first = without_trend({16: 0.09, 80: 0.02, 144: -0.01, 208: 0.03, 240: 0.08})
    offsets = without_trend({16: 0.04, 80: -0.02, 144: -0.03, 208: -0.01, 240: 0.03})
    frames = model_fit.read_frames(two_stage_log(0.9984, offsets_first, 0.99916, offsets))
    gain_first, fitted_first, gain, fitted = model_fit.first_and_steady(frames)
    assert gain_first == pytest.approx(0.9984, abs=1e-5)
    assert gain == pytest.approx(0.99916, abs=1e-7)
    for code in offsets:
        assert fitted_first[code] == pytest.approx(offsets_first[code], abs=2e-3)
        assert fitted[code] == pytest.approx(offsets[code], abs=2e-3)


def test_one_map_for_every_iteration_gives_equal_first_and_steady():
    offsets = {0: 0.05, 128: -0.02, 255: 0.06}
    frames = model_fit.read_frames(frames_log(0.9972, offsets))
    gain_first, fitted_first, gain, fitted = model_fit.first_and_steady(frames)
    assert gain_first == pytest.approx(gain, abs=2e-5)
    for code in offsets:
        assert fitted[code] == pytest.approx(fitted_first[code], abs=2e-3)


def test_parameter_file_carries_the_first_iteration():
    text = model_fit.parameter_file(0.999, {0: 0.01, 255: -0.02}, 0.03, 0.12, seed=1,
                                    first=(0.998, {0: 0.02, 255: -0.01}))
    assert "gain_first 0.998000000\n" in text
    assert "offset_first_pct 0.020000 -0.010000\n" in text
    with pytest.raises(model_fit.FitError):
        model_fit.parameter_file(0.999, {0: 0.01, 255: -0.02}, 0.03, 0.12, seed=1,
                                 first=(0.998, {0: 0.02, 128: -0.01}))


def test_repeat_gain_at_two_and_four_skips_a_first_iteration_of_its_own():
    # A_R = G^(R-1) (G_1 B + E0_1) + S_(R-1) E0 at R = 2 and 4: the ratio of
    # slopes is G^2 whatever G_1 is
    lines = []
    for code in (0, 64, 128, 192, 255):
        b = code / 2.55
        first = 0.9975 * b + 0.05
        a = {r: 0.9992 ** (r - 1) * first + 0.01 * sum(0.9992 ** y for y in range(r - 1)) for r in (2, 4)}
        lines.append(f"frames code {code} r 2 b {b:.8f} a {a[2]:.8f} r 4 b {b:.8f} a {a[4]:.8f}")
    frames = model_fit.read_frames("\n".join(lines) + "\n")
    assert model_fit.repeat_gain(frames) == pytest.approx(0.9992, abs=1e-7)
    assert model_fit.repeat_gain(frames) != pytest.approx(0.9975, abs=1e-4)
    with pytest.raises(model_fit.FitError):
        model_fit.iteration_map(frames)
