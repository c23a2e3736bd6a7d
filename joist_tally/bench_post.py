"""Post-run figures of the count benches: reads the run's codes.vcd and prints name = number lines."""

import os
import sys
from pathlib import Path

from . import codes as code_reader
from . import figures, held_samples, patterns


def report(bench, folder, prefix):
    pattern = {"digitizer": patterns.DIGITIZER_PATTERN, "interleave": patterns.INTERLEAVE_PATTERN}[bench]
    found = code_reader.read(Path(folder) / "codes.vcd", prefix)
    for code in found:
        if code.window < len(pattern):
            state = "valid" if code.valid else "not valid"
            print(f"window {code.window} integrator {code.integrator} count {patterns.count(pattern[code.window])}: code {code.value} ({state})")
    if bench == "digitizer":
        result = figures.count_figures(found, pattern)
    else:
        result = figures.interleave_figures(found, pattern)
    for name, value in result.items():
        print(f"{name} = {value}")
    if bench == "interleave":
        signals = code_reader.read_vcd(open(Path(folder) / "codes.vcd").read())
        if prefix + "d_smp" not in signals:
            raise code_reader.ReadError(f"the VCD lacks {prefix}d_smp")
        times, differences = held_samples.read(Path(folder) / "held.txt")
        samples = held_samples.held(signals[prefix + "d_smp"], times, differences)
        for window, volts in sorted(samples.items()):
            if window < len(pattern):
                print(f"window {window} integrator {'A' if window % 2 == 0 else 'B'} count {patterns.count(pattern[window])}: held {volts * 1000:.2f} mV")
        for name, value in held_samples.held_figures(samples, pattern).items():
            print(f"{name} = {value:.2f}")


def main(bench, argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("error: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        report(bench, folder, os.environ.get("JOIST_TALLY_PREFIX", "xdig."))
    except (code_reader.ReadError, figures.JudgeError, held_samples.HeldError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
