"""Model bench: register model parameters from transistor runs at this corner,
the model's frames fitted by the error separation, and its gain against a
whole-bank run at the same corner."""

import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from basalt import errsep  # noqa: E402
from basalt import model_fit  # noqa: E402

MISMATCH_SEEDS = (1, 2, 3, 4)
MISMATCH_CODE = 128

# The model's parameters come from frame pairs at R = 1 and 6, and the
# transistors' gain that it is compared with from pairs at R = 2 and 4, in
# a run of its own at the same five codes.
RUNS = {"parameters": ("repeats", 1, 6), "comparison": ("repeats_check", 2, 4)}


class BenchError(RuntimeError):
    pass


def deck(body, header, netlist, folder, name, params=None, program=None):
    """A runnable deck: title, the corner's header and netlist, the body.
    program replaces the bench program whose recorded phase lines it replays.

    An extracted core is flat, with a register's net xreg1.gc named xreg1_gc,
    so probes into it are renamed as sign-off renames them in its own decks.
    """
    lines = Path(body).read_text().splitlines()
    flat = re.search(r"\bxreg0_gc\b", Path(netlist).read_text()) is not None
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for key, value in (params or {}).items():
        text.append(f".param {key} = {value}")
    for line in lines[1:]:
        # the core comes from the sign-off netlist, extracted where drawn
        if re.match(r'\.include\s+"\$ROOT/spice/core\.spice"', line):
            continue
        overridden = re.match(r"\.param\s+(\w+)\s*=", line)
        if overridden and overridden.group(1) in (params or {}):
            continue
        line = line.replace("$ROOT", str(ROOT))
        if program:
            line = re.sub(r"build/phases/\w+\.vec", f"build/phases/{program}.vec", line)
        if flat:
            line = re.sub(r"\bxcore\.(xreg\d)\.(\w+)", r"xcore.\1_\2", line)
        text.append(line)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def ngspice(path):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True, timeout=3600)
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{path.name}: ngspice failed: {errors[:3] or result.returncode}")
    return log


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


def mismatch_header(header, folder, seed):
    text = Path(header).read_text()
    text, switched = re.subn(r"\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"\.option seed=\d+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError("header has no mismatch switch or seed to set")
    path = folder / f"header_seed_{seed}.spice"
    path.write_text(text)
    return path


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model_"))
    benches = ROOT / "benches"

    # the model's first and steady iterations from one run, the transistors'
    # gain from another
    runs = {}
    for name, (program, low, high) in RUNS.items():
        log = ngspice(deck(benches / "model" / "frames.sp", header, netlist, folder, f"frames_{name}",
                           {"r_low": low, "r_high": high}, program))
        runs[name] = model_fit.read_frames(log)
        if sorted(next(iter(runs[name].values()))) != [low, high]:
            raise BenchError(f"frames_{name}: pairs at other repeat counts than {low} and {high}")
    gain_first, offsets_first, gain, offsets = model_fit.first_and_steady(runs["parameters"])
    transistor_gain = model_fit.repeat_gain(runs["comparison"])

    # noise, the noise bench's estimate
    log = ngspice(deck(benches / "noise.sp", header, netlist, folder, "noise"))
    noise = figure(log, "copy_noise_pct")

    # mismatch sigma of the per-iteration copy error, an estimate from four samples
    errors = []
    for seed in MISMATCH_SEEDS:
        sample_header = mismatch_header(header, folder, seed)
        log = ngspice(deck(benches / "fpn.sp", sample_header, netlist, folder,
                           f"fpn_seed_{seed}", {"code": MISMATCH_CODE}))
        errors.append(figure(log, "copy_error_pct"))
    fpn_sigma = statistics.stdev(errors)

    # the model on the array
    (folder / "model_params.txt").write_text(
        model_fit.parameter_file(gain, offsets, fpn_sigma, noise, seed=1,
                                 first=(gain_first, offsets_first)))
    vvp = folder / "acquire.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(vvp),
         str(ROOT / "model" / "copy_register.sv"), str(ROOT / "rtl" / "ctrl_phase.sv"),
         str(ROOT / "rtl" / "selftest_seq.sv"), str(benches / "model" / "acquire.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("model build failed: " + build.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True,
                         timeout=3600)
    (folder / "acquire.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "misuse = 0" not in run.stdout:
        raise BenchError("model acquisition failed, see acquire.log")

    fitted = errsep.separate(errsep.read_frames(folder / "frames.txt"))

    # model figures beside the values put in
    print(f"gain_diff_pct = {(fitted.gain - transistor_gain) * 100:.6g}")
    print(f"transistor_gain = {transistor_gain:.8f}")
    print(f"model_gain = {fitted.gain:.8f}")
    print(f"model_gain_in = {gain:.8f}")
    print(f"model_gain_first_in = {gain_first:.8f}")
    print(f"model_offset_first_mean_in_pct = {sum(offsets_first.values()) / len(offsets_first):.6g}")
    print(f"model_offset_mean_pct = {fitted.offset_mean_pct:.6g}")
    print(f"model_offset_mean_in_pct = {sum(offsets.values()) / len(offsets):.6g}")
    fpn_mean = sum(fitted.fpn_sigma_pct.values()) / len(fitted.fpn_sigma_pct)
    print(f"model_fpn_sigma_pct = {fpn_mean:.6g}")
    print(f"model_fpn_sigma_in_pct = {fpn_sigma:.6g}")
    local_mean = sum(fitted.fpn_local_pct.values()) / len(fitted.fpn_local_pct)
    print(f"model_fpn_local_pct = {local_mean:.6g}")
    print(f"model_noise_pct = {fitted.noise_mean_pct:.6g}")
    print(f"model_noise_in_pct = {noise:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, errsep.FrameError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
