"""Largest device contributors to the noise bench's loop term.

The noise deck writes the noise plot of its loop term as an ASCII raw file, with
every device's output noise density. We integrate each device with the deck's
own weight, 1 - cos(2 pi f T), scale it by gm_f into current, and print the
three largest in % of full scale per transfer. Devices of an extracted netlist
have no schematic names, so their fingers and resistor parts are merged by
model and nets, and each is named by its terminals.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE = 1.7e-6
TRANSFER = 400e-9

MOS_TOTAL = re.compile(r"^onoise\.m\.(?P<path>.+)\.m(?P<model>sky130_fd_pr__\w+)$")
RESISTOR_PART = re.compile(r"^onoise_r\.(?P<path>.+)\.(rbody|rhead|rtail)$")
PLAIN_RESISTOR = re.compile(r"^onoise_(?P<name>r[a-z0-9]*)$")


class RankError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RankError(f"cannot read {path}: {error}") from error

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RankError(f"{path}: no variable or point count in the header") from error
    if "complex" in header.get("Flags", ""):
        raise RankError(f"{path}: complex plot, expected noise densities")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise RankError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise RankError(f"{path}: variable list cut short")

    values = [token for line in lines[index + 1:] for token in line.split()]
    # each point is its index followed by one value per variable
    if len(values) < points * (count + 1):
        raise RankError(f"{path}: {points} points expected, the file is cut short")
    columns = [[] for _ in range(count)]
    try:
        for point in range(points):
            row = values[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise RankError(f"{path}: point {point} is out of order")
            for column, token in zip(columns, row[1:]):
                column.append(float(token))
    except ValueError as error:
        raise RankError(f"{path}: garbled value: {error}") from error
    return dict(zip(names, columns))


def read_gm_f(log_path):
    """gm_f in siemens, as the noise deck printed it."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise RankError(f"cannot read {log_path}: {error}") from error
    found = re.findall(r"^gm_f_us = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise RankError(f"{log_path}: no gm_f_us line")
    gm_f = float(found[-1]) * 1e-6
    if not gm_f > 0:
        raise RankError(f"{log_path}: gm_f_us is not positive")
    return gm_f


def weighted_power(frequency, density):
    """Integral of density^2 (1 - cos 2 pi f T) df, by trapezoids."""
    total = 0.0
    for k in range(1, len(frequency)):
        left = density[k - 1] ** 2 * (1 - math.cos(2 * math.pi * frequency[k - 1] * TRANSFER))
        right = density[k] ** 2 * (1 - math.cos(2 * math.pi * frequency[k] * TRANSFER))
        total += (frequency[k] - frequency[k - 1]) * (left + right) / 2
    return total


def extracted_devices(cells_path, subckt):
    """Extracted device lines of one subcircuit: name -> (model, nets, length)."""
    devices = {}
    inside = False
    for line in Path(cells_path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == subckt
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "Xx":
            # a MOS device has four terminals before its model, a resistor three
            model_at = next((k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
            if model_at is None:
                continue
            length = next((field[2:] for field in fields if field.startswith("l=")), "?")
            model = fields[model_at].replace("sky130_fd_pr__", "")
            devices[fields[0].lower()] = (model, tuple(fields[1:model_at]), length)
    return devices


def layout_label(device):
    """A drawn device by its model and nets: a MOS has four terminals, a resistor three."""
    model, nets, length = device
    if len(nets) >= 4:
        # the extractor may swap drain and source between fingers of one device
        channel = sorted((nets[0], nets[2]))
        return f"{model} L={length}, gate {nets[1]}, between {channel[0]} and {channel[1]}"
    return f"{model} L={length}, between {nets[0]} and {nets[1]}"


def contributors(vectors, cells_path=None):
    """Weighted noise power per device, fingers of extracted devices merged."""
    if "frequency" not in vectors:
        raise RankError("the noise plot has no frequency vector")
    frequency = vectors["frequency"]
    layout = {}
    if cells_path is not None and Path(cells_path).exists():
        layout = extracted_devices(cells_path, "core")

    powers = {}
    for name, density in vectors.items():
        match = MOS_TOTAL.match(name)
        if match:
            path = match.group("path")
            instance, _, local = path.rpartition(".")
            label = layout_label(layout[local]) if instance == "xcore" and local in layout else path
        elif RESISTOR_PART.match(name):
            path = RESISTOR_PART.match(name).group("path")
            parts = path.split(".")
            in_layout = len(parts) >= 2 and parts[0] == "xcore" and parts[1] in layout
            label = layout_label(layout[parts[1]]) if in_layout else path
        elif PLAIN_RESISTOR.match(name) and not name.endswith(("_spectrum", "_total")):
            label = PLAIN_RESISTOR.match(name).group("name")
        else:
            continue
        powers[label] = powers.get(label, 0.0) + weighted_power(frequency, density)
    if not powers:
        raise RankError("the noise plot holds no device contributions")
    return powers


def rank(powers, gm_f, count=3):
    """The largest contributors as (label, % FS per transfer), largest first."""
    shares = [(label, gm_f * math.sqrt(power) / FULL_SCALE * 100)
              for label, power in powers.items()]
    shares.sort(key=lambda item: item[1], reverse=True)
    return shares[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding noise_loop.raw, run.log and cells.spice")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    try:
        vectors = read_raw(folder / "noise_loop.raw")
        gm_f = read_gm_f(folder / "run.log")
        powers = contributors(vectors, folder / "cells.spice")
    except RankError as error:
        print(f"noise_rank: {error}", file=sys.stderr)
        return 1

    for place, (label, share) in enumerate(rank(powers, gm_f), start=1):
        print(f"top{place}_pct = {share:.4g}")
        print(f"top{place} device: {label}")
    total = gm_f * math.sqrt(sum(powers.values())) / FULL_SCALE * 100
    print(f"devices_sum_pct = {total:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
