"""Print the figures of a crossed-corner run as one table, corners across."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from basalt.logs import read_figures, simple_table  # noqa: E402

CONFIG = Path(__file__).with_name("crossed.toml")

# bench, figure, label
FIGURES = [
    ("pattern", "error_pct", "pattern error (% FS, spec at most 3.5)"),
    ("pattern", "code0_residual_pct", "code 0 after 255 (% FS)"),
    ("pattern", "code0_source_pct", "  of which the source's 10 Mohm"),
    ("pattern", "icode_255_v", "icode at full scale (V)"),
    ("loop", "pm_coarse_high_deg", "coarse loop, Mc at J_c + FS (deg, spec 45)"),
    ("loop", "pm_coarse_low_deg", "coarse loop, Mc at J_c - FS (deg, spec 45)"),
    ("loop", "pm_fine_deg", "fine loop (deg, spec 45)"),
    ("loop", "node_max_v", "highest switched node (V)"),
    ("loop", "overdrive_sc_v", "overdrive sc (V, plan 0.15)"),
    ("loop", "overdrive_sf_v", "overdrive sf (V, plan 0.15)"),
    ("loop", "overdrive_bus_v", "overdrive bus (V, plan 0.15)"),
    ("loop", "overdrive_ld_v", "overdrive ld (V, plan 0.15)"),
    ("loop", "overdrive_rd_v", "overdrive rd (V, plan 0.15)"),
    ("bias", "vbp_v", "vbp (V)"),
    ("bias", "vcasp_v", "vcasp (V)"),
    ("bias", "vcasn_v", "vcasn (V)"),
    ("bias", "vref_v", "vref (V)"),
    ("bias", "vbr_v", "vbr (V)"),
    ("bias", "margin_bias_min_v", "least bias_gen Vds - Vdsat (V)"),
    ("bias", "margin_source_v", "register source Vds - Vdsat (V)"),
    ("bias", "margin_cascode_v", "register cascode Vds - Vdsat (V)"),
]


def least_margin_device(figures):
    margins = {name: value for name, value in figures.items()
               if name.startswith("margin_xm") and name.endswith("_v")}
    if not margins:
        return "none"
    name = min(margins, key=margins.get)
    return name[len("margin_"):-len("_v")]


def main(folder):
    corners = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]
    logs = {(bench, corner): read_figures(folder / "spec" / bench / corner / "run.log")
            for bench in {bench for bench, _, _ in FIGURES} for corner in corners}

    rows = []
    for bench, name, label in FIGURES:
        cells = []
        for corner in corners:
            value = logs[bench, corner].get(name)
            cells.append("none" if value is None else f"{value:.3g}")
        rows.append([label] + cells)
    rows.append(["least bias_gen device"] + [least_margin_device(logs["bias", corner]) for corner in corners])

    header = ["figure"] + corners
    print(simple_table(header, rows))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossed"))
