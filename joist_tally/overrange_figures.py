"""Recovery after an overrange window: codes before and after it on each integrator, from codes.vcd."""

import os
import sys
from pathlib import Path

from . import codes as code_reader
from . import figures, patterns


def recovery_figures(codes, pattern, overrange_window, discarded=1):
    """recovery_error_codes: the largest code change, over both integrators, between the last window
    before the overrange window and the first one after it, which must carry the same slots."""
    if overrange_window - 2 < discarded or overrange_window + 2 >= len(pattern) - figures.LATENCY:
        raise figures.JudgeError(f"overrange window {overrange_window} needs two judged windows either side")
    kept = {code.window: code for code in figures.judged(codes, pattern, discarded)}
    if overrange_window not in kept:
        raise figures.JudgeError(f"the overrange window {overrange_window} has no valid code")
    result = {"overrange_code": kept[overrange_window].value}
    errors = []
    # the overrange window's own integrator two windows either side, the other one next to it
    for before, after in ((overrange_window - 2, overrange_window + 2), (overrange_window - 1, overrange_window + 1)):
        if pattern[before] != pattern[after]:
            raise figures.JudgeError(f"windows {before} and {after} carry different slots, so their codes can't be compared")
        for window in (before, after):
            if window not in kept:
                raise figures.JudgeError(f"window {window} has no valid code")
        integrator = kept[after].integrator.lower()
        result[f"before_{integrator}_code"] = kept[before].value
        result[f"after_{integrator}_code"] = kept[after].value
        errors.append(abs(kept[after].value - kept[before].value))
    result["recovery_error_codes"] = max(errors)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("error: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    pattern = patterns.OVERRANGE_PATTERN
    try:
        found = code_reader.read(Path(folder) / "codes.vcd", os.environ.get("JOIST_TALLY_PREFIX", "xdig."))
        for code in found:
            if code.window < len(pattern):
                state = "valid" if code.valid else "not valid"
                print(f"window {code.window} integrator {code.integrator}: code {code.value} ({state})")
        result = recovery_figures(found, pattern, patterns.OVERRANGE_WINDOW)
    except (code_reader.ReadError, figures.JudgeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
