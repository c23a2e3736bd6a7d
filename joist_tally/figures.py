"""Figures of the impulse-count benches, from the codes and the pattern that made them."""

from collections import defaultdict

from .patterns import count


class JudgeError(ValueError):
    """The codes can't be judged against the pattern."""


LATENCY = 2


def judged(codes, pattern, discarded=1):
    """The valid codes of the pattern's judged windows, checked against the window parity (A even, B odd).

    The first window after reset is discarded, and the last two only fill the latency."""
    kept = []
    for code in codes:
        if not code.valid or code.window < discarded or code.window >= len(pattern) - LATENCY:
            continue
        expected = "A" if code.window % 2 == 0 else "B"
        if code.integrator != expected:
            raise JudgeError(f"window {code.window} came from {code.integrator}, but {expected} integrated it")
        kept.append(code)
    return kept


def count_figures(codes, pattern, discarded=1):
    """min_step_codes, lowest_code, highest_code and the windows judged for each count and integrator."""
    kept = judged(codes, pattern, discarded)
    if not kept:
        raise JudgeError("no valid code falls in the pattern's windows")
    by_count = defaultdict(list)
    for code in kept:
        by_count[(code.integrator, count(pattern[code.window]))].append(code.value)
    steps = []
    for integrator in ("A", "B"):
        counts = sorted(number for side, number in by_count if side == integrator)
        if counts != list(range(9)):
            raise JudgeError(f"integrator {integrator} was judged on counts {counts}, not 0 to 8")
        for number in range(8):
            steps.append(min(by_count[(integrator, number + 1)]) - max(by_count[(integrator, number)]))
    figures = {
        "min_step_codes": min(steps),
        "lowest_code": min(code.value for code in kept),
        "highest_code": max(code.value for code in kept),
    }
    for (integrator, number), values in sorted(by_count.items()):
        figures[f"windows_{integrator.lower()}_count{number}"] = len(values)
    return figures


def interleave_figures(codes, pattern, discarded=1):
    """code_difference_lsb: the largest difference between A and B codes of one pattern."""
    kept = judged(codes, pattern, discarded)
    by_pattern = defaultdict(lambda: {"A": [], "B": []})
    for code in kept:
        by_pattern[pattern[code.window]][code.integrator].append(code.value)
    differences = [abs(a - b) for sides in by_pattern.values() for a in sides["A"] for b in sides["B"]]
    if not differences:
        raise JudgeError("no pattern reached both integrators")
    return {"code_difference_lsb": max(differences), "pairs_judged": len(differences)}
