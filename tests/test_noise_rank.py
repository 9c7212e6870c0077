"""Noise contributor ranking on written noise plots with known answers."""

import math
import shutil

from pathlib import Path

import pytest

from basalt import noise_rank

CASES = Path(__file__).resolve().parent / "cases" / "noise_rank"
DELTA_F = 1e5 * 1.5 ** 11 - 1e5
GM_F = 2e-6


def share(power_per_hz):
    return GM_F * math.sqrt(power_per_hz * DELTA_F) / 1.7e-6 * 100


def ranked(name, cells=None):
    vectors = noise_rank.read_raw(CASES / name)
    return noise_rank.rank(noise_rank.contributors(vectors, cells), GM_F)


def test_known_answer_and_parts_ignored():
    top = ranked("schematic_first_larger.raw")
    assert [label for label, _ in top] == [
        "xcore.xreg1.xmc", "xcore.xreg0.xmp", "xcore.xreg1.xrc"]
    # the .id part and the _thermal parts repeat the totals and must not add
    for (_, value), power in zip(top, [4e-18, 1e-18, 0.9e-18]):
        assert value == pytest.approx(share(power), rel=1e-9)


@pytest.mark.parametrize("name", ["schematic_first_larger.raw", "schematic_first_smaller.raw"])
def test_order_in_file_does_not_matter(name):
    top = ranked(name)
    assert top[0][0] == "xcore.xreg1.xmc"
    assert top[0][1] > top[1][1] > top[2][1]


def test_extracted_fingers_merge_and_are_named_by_nets():
    top = ranked("extracted.raw", CASES / "extracted_cells.spice")
    assert top[0][0] == "nfet_01v8_lvt L=1, gate gc, between dc and vss"
    assert top[0][1] == pytest.approx(share(3e-18), rel=1e-9)
    assert top[1][0].startswith("pfet_01v8_lvt L=6, gate vbp")
    assert top[2][0] == "xbias.xmn0"


def test_extracted_resistor_parts_merge_and_are_named_by_nets():
    top = ranked("extracted_resistor.raw", CASES / "extracted_cells.spice")
    assert top[0][0] == "res_high_po_0p35 L=25, between vss and sc_deg"
    assert top[0][1] == pytest.approx(share(3e-18), rel=1e-9)
    assert top[1][0].startswith("pfet_01v8_lvt L=6, gate vbp")


def run_folder(tmp_path, raw="schematic_first_larger.raw", log="gm_f_us = 2\n"):
    shutil.copy(CASES / raw, tmp_path / "noise_loop.raw")
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_command_prints_figures(tmp_path, capsys):
    assert noise_rank.main([str(run_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["top1_pct"]) == pytest.approx(share(4e-18), rel=1e-3)
    assert float(figures["devices_sum_pct"]) == pytest.approx(share(4e-18 + 1e-18 + 0.9e-18 + 0.25e-18), rel=1e-3)
    assert "top1 device: xcore.xreg1.xmc" in lines


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.log").write_text("gm_f_us = 2\n")
    assert noise_rank.main([str(tmp_path)]) == 1


def test_missing_gm_f_fails(tmp_path):
    assert noise_rank.main([str(run_folder(tmp_path, log="copy_noise_pct = 0.1\n"))]) == 1


def test_garbled_value_fails(tmp_path):
    lines = (CASES / "extracted.raw").read_text().splitlines()
    lines[lines.index("Values:") + 3] = "\t1.0.0e-9"
    (tmp_path / "bad.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(noise_rank.RankError):
        noise_rank.read_raw(tmp_path / "bad.raw")


def test_cut_short_fails(tmp_path):
    lines = (CASES / "extracted.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(noise_rank.RankError):
        noise_rank.read_raw(tmp_path / "short.raw")


def test_plot_without_devices_fails():
    with pytest.raises(noise_rank.RankError):
        noise_rank.contributors({"frequency": [1.0, 2.0], "onoise_spectrum": [1.0, 1.0]})


def test_fingers_with_drain_and_source_swapped_share_a_label():
    one = noise_rank.layout_label(("nfet_01v8_lvt", ("xreg1_dc", "xreg1_gc", "xreg1_sc_deg", "vss"), "1"))
    other = noise_rank.layout_label(("nfet_01v8_lvt", ("xreg1_sc_deg", "xreg1_gc", "xreg1_dc", "vss"), "1"))
    assert one == other
    assert noise_rank.layout_label(("nfet_01v8_lvt", ("xreg1_dc", "xreg1_gf", "xreg1_sc_deg", "vss"), "1")) != one
