"""The replayed phase lines against the logic running live in d_cosim."""

import re
import shutil
import subprocess

from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = [REPO / "rtl" / name for name in ("bank_cosim.sv", "bench_program.sv", "ctrl_phase.sv")]
LINES = ("ron frame rd ld sr3 sr2 sr1 sr0 sf3 sf2 sf1 sf0 sc3 sc2 sc1 sc0 "
         "b3 b2 b1 b0 en3 en2 en1 en0").split()
STOP_NS = 8000.0
# The recording starts at the reset levels (ron high), where d_cosim starts its
# outputs low and sets them one delay later, so before the reset release the
# live logic has one edge of its own, ron rising within the first nanosecond.
RELEASE_NS = 212.5


def run(command, **options):
    return subprocess.run(command, capture_output=True, text=True, **options)


def recorded_edges(path):
    """{line: [(time_ns, level)]} from a d_source vector file, 0.15 ns added for
    the dac_bridge's half ramp."""
    edges = {line: [] for line in LINES}
    previous = None
    for text in path.read_text().splitlines():
        if text.startswith("*"):
            continue
        fields = text.split()
        time_ns = float(fields[0].replace("e-9", ""))
        levels = [field == "1s" for field in fields[1:]]
        assert len(levels) == len(LINES), text
        if previous is not None:
            for line, old, new in zip(LINES, previous, levels):
                if old != new and time_ns < STOP_NS:
                    edges[line].append((round(time_ns + 0.15, 3), new))
        previous = levels
    return edges


def live_edges(folder):
    """The same lines from the logic in d_cosim, through phase_logic.inc."""
    cosim = folder / "build" / "cosim" / "bank_cosim.vvp"
    cosim.parent.mkdir(parents=True)
    build = run(["iverilog", "-g2012", "-o", str(cosim), *map(str, RTL)])
    assert build.returncode == 0, build.stderr

    include = (REPO / "benches" / "phase_logic.inc").read_text().replace("$ROOT", str(folder))
    lines = " ".join(LINES)
    digital = " ".join("d" + line for line in LINES)
    deck = folder / "live.sp"
    deck.write_text(f"""live phase lines of the copy program
.param trst = 0.2125u
.param pb0 = 1 pb1 = 0 pb2 = 0
{include}
aout [{digital}] [{lines}] phase_out
.model phase_out dac_bridge(out_low=0 out_high=1.8 t_rise=0.3n t_fall=0.3n)
.tran 0.1n {STOP_NS}n 0 1n
.control
run
wrdata live.txt {" ".join(f"v({line})" for line in LINES)}
.endc
.end
""")
    result = run(["ngspice", "-b", deck.name], cwd=folder, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^Error", output, re.MULTILINE), output

    rows = [list(map(float, text.split())) for text in (folder / "live.txt").read_text().splitlines()]
    edges = {}
    for k, line in enumerate(LINES):
        found = []
        for before, after in zip(rows, rows[1:]):
            t0, v0 = before[2 * k], before[2 * k + 1]
            t1, v1 = after[2 * k], after[2 * k + 1]
            if (v0 - 0.9) * (v1 - 0.9) < 0:
                crossing = t0 + (0.9 - v0) * (t1 - t0) / (v1 - v0)
                found.append((round(crossing * 1e9, 3), v1 > 0.9))
        edges[line] = found
    return edges


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_replay_matches_the_live_logic(tmp_path):
    record = tmp_path / "record.vvp"
    build = run(["iverilog", "-g2012", "-Precord.PROG=1", "-o", str(record),
                 str(REPO / "benches" / "phases" / "record.sv"), *map(str, RTL)])
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", str(record)], cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    recorded = recorded_edges(tmp_path / "phases.vec")

    live = live_edges(tmp_path)
    assert sum(len(edges) for edges in recorded.values()) > 50

    def before_release(edges):
        return {line: [edge for edge in found if edge[0] <= RELEASE_NS] for line, found in edges.items()}

    early_live, early_recorded = before_release(live), before_release(recorded)
    assert all(not found for found in early_recorded.values()), early_recorded
    assert all(not found for line, found in early_live.items() if line != "ron"), early_live
    assert len(early_live["ron"]) == 1 and early_live["ron"][0][1], early_live["ron"]
    assert early_live["ron"][0][0] < 1.0, early_live["ron"]
    live["ron"] = live["ron"][1:]

    for line in LINES:
        assert len(live[line]) == len(recorded[line]), line
        for (t_live, up_live), (t_recorded, up_recorded) in zip(live[line], recorded[line]):
            assert up_live == up_recorded, (line, t_live)
            # the adc_bridge passes the clock's crossing on at the next time
            # point, a step after the ramp's breakpoint, so the live edges come up
            # to 0.2 ns late
            assert 0 <= t_live - t_recorded <= 0.2, (line, t_live, t_recorded)
