"""Gain error per corner with vcasn bare and with 200 fF of MIM on it."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from basalt.logs import read_figures, simple_table  # noqa: E402

LOCK = Path(__file__).resolve().parents[2] / "signoff" / "bank.limits.toml"
LOADS = ("bare", "mim")
LIMIT = 0.02


def main(folder):
    corners = [corner["name"] for corner in tomllib.loads(LOCK.read_text())["corner"]]
    header = ["corner", "bare (%)", "200 fF MIM (%)", "difference (%)"]
    rows = []
    worst = 0.0
    for corner in corners:
        errors = [read_figures(folder / load / "spec" / "gain" / corner / "run.log").get("error_pct")
                  for load in LOADS]
        if None in errors:
            rows.append([corner] + ["none" if error is None else f"{error:.4f}" for error in errors] + ["none"])
            worst = float("inf")
            continue
        difference = errors[1] - errors[0]
        worst = max(worst, abs(difference))
        rows.append([corner, f"{errors[0]:.4f}", f"{errors[1]:.4f}", f"{difference:+.4f}"])

    print(simple_table(header, rows))
    verdict = "within" if worst < LIMIT else "NOT within"
    print(f"largest move {worst:.4f} % per iteration, {verdict} {LIMIT} %")
    return 0 if worst < LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/vcasn")))
