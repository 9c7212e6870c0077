"""Writes the noise-rank test inputs in this folder (run from the project root:
python3 tests/cases/noise_rank/make_cases.py). The files are committed.

Each device's density is chosen so that density^2 (1 - cos 2 pi f T) is a
constant c over the grid, so its weighted power is exactly c (f_last - f_first).
"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
TRANSFER = 400e-9
FREQUENCIES = [1e5 * 1.5 ** k for k in range(12)]


def density(power_per_hz, frequency):
    return math.sqrt(power_per_hz / (1 - math.cos(2 * math.pi * frequency * TRANSFER)))


def write_raw(path, powers):
    names = ["frequency", "onoise_spectrum"] + list(powers)
    lines = ["Title: noise rank test case", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCIES)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCIES):
        row = [frequency, 0.0] + [density(power, frequency) for power in powers.values()]
        lines.append(f" {point}\t{row[0]:.17e}")
        lines += [f"\t{value:.17e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def main():
    # schematic names, the larger device listed first, with a MOS sub-part that must be ignored
    write_raw(HERE / "schematic_first_larger.raw", {
        "onoise.m.xcore.xreg1.xmc.msky130_fd_pr__nfet_01v8_lvt": 4e-18,
        "onoise.m.xcore.xreg1.xmc.msky130_fd_pr__nfet_01v8_lvt.id": 4e-18,
        "onoise.m.xcore.xreg0.xmp.msky130_fd_pr__pfet_01v8_lvt": 1e-18,
        "onoise_r.xcore.xreg1.xrc.rbody": 0.5e-18,
        "onoise_r.xcore.xreg1.xrc.rhead": 0.4e-18,
        "onoise_r.xcore.xreg1.xrc.rbody_thermal": 9e-18,
        "onoise_rcode": 0.25e-18,
        "onoise_rcode_thermal": 9e-18,
    })
    # the same devices with the smaller one listed first
    write_raw(HERE / "schematic_first_smaller.raw", {
        "onoise_rcode": 0.25e-18,
        "onoise.m.xcore.xreg0.xmp.msky130_fd_pr__pfet_01v8_lvt": 1e-18,
        "onoise_r.xcore.xreg1.xrc.rbody": 0.5e-18,
        "onoise_r.xcore.xreg1.xrc.rhead": 0.4e-18,
        "onoise.m.xcore.xreg1.xmc.msky130_fd_pr__nfet_01v8_lvt": 4e-18,
    })
    # an extracted core: x0 and x1 are two fingers of one device, x2 is another
    write_raw(HERE / "extracted.raw", {
        "onoise.m.xcore.x0.msky130_fd_pr__nfet_01v8_lvt": 1.5e-18,
        "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8_lvt": 1.5e-18,
        "onoise.m.xcore.x2.msky130_fd_pr__pfet_01v8_lvt": 2e-18,
        "onoise.m.xbias.xmn0.msky130_fd_pr__nfet_01v8": 0.1e-18,
    })
    # an extracted resistor, whose body and head parts add up, above a MOS device
    write_raw(HERE / "extracted_resistor.raw", {
        "onoise_r.xcore.x3.x0.rbody": 2e-18,
        "onoise_r.xcore.x3.x0.rhead": 1e-18,
        "onoise.m.xcore.x2.msky130_fd_pr__pfet_01v8_lvt": 2e-18,
    })


if __name__ == "__main__":
    main()
