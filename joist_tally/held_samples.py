"""Top-plate samples held at the end of each sampling phase, and how far A's and B's lie apart."""

import math
from collections import defaultdict

from .codes import edges
from .patterns import count

# The specification's LSB: 1 Vpp of differential full scale over 7 bits, at the top plates
LSB = 1.0 / 128


class HeldError(ValueError):
    """The run's waveforms can't be read as held samples."""


def read_waveform(text, positive="v(xdig.top_p)", negative="v(xdig.top_n)"):
    """(times, differential top-plate volts) from an ngspice wrdata file with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise HeldError("the waveform file is empty")
    names = [name.lower() for name in lines[0]]
    wanted = ["time", positive.lower(), negative.lower()]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise HeldError(f"the waveform file lacks {', '.join(missing)}")
    columns = [names.index(name) for name in wanted]
    times, differences = [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise HeldError(f"line {number} of the waveform file has {len(words)} values for {len(names)} names")
        try:
            time, high, low = (float(words[column]) for column in columns)
        except ValueError:
            raise HeldError(f"line {number} of the waveform file has no number") from None
        if not all(map(math.isfinite, (time, high, low))):
            raise HeldError(f"line {number} of the waveform file is not finite")
        if times and time < times[-1]:
            raise HeldError(f"time runs backwards at line {number} of the waveform file")
        times.append(time)
        differences.append(high - low)
    if len(times) < 2:
        raise HeldError("the waveform file holds fewer than two time points")
    return times, differences


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    if not times[0] <= when <= times[-1]:
        raise HeldError(f"{when:.4e} s lies outside the run ({times[0]:.4e} to {times[-1]:.4e} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (when - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def held(smp, times, differences):
    """{window: differential top-plate volts} of each window, read where the following sampling phase ends.

    Window j starts where smp rises for the j-th time, and the sampling phase at its start holds window j - 1."""
    starts, ends = edges(smp, "1"), edges(smp, "0")
    found = {}
    for window, start in enumerate(starts):
        end = next((time for time in ends if time > start), None)
        if end is None or end > times[-1]:
            break
        if window >= 1:
            found[window - 1] = value_at(times, differences, end)
    return found


def held_figures(samples, pattern, discarded=1):
    """held_difference_lsb, the largest |A - B| of one pattern in LSB, and the same for each count."""
    by_pattern = defaultdict(lambda: {"A": [], "B": []})
    for window, volts in samples.items():
        if discarded <= window < len(pattern):
            by_pattern[pattern[window]]["A" if window % 2 == 0 else "B"].append(volts)
    figures, worst = {}, None
    for slots, sides in sorted(by_pattern.items()):
        differences = [abs(a - b) / LSB for a in sides["A"] for b in sides["B"]]
        if not differences:
            continue
        name = f"held_difference_count{count(slots)}_lsb"
        if name in figures:
            raise HeldError(f"two patterns of count {count(slots)} leave their figures apart")
        figures[name] = max(differences)
        worst = figures[name] if worst is None else max(worst, figures[name])
    if worst is None:
        raise HeldError("no pattern was held from both integrators")
    return {"held_difference_lsb": worst, **figures}


def read(path):
    try:
        return read_waveform(open(path).read())
    except OSError as error:
        raise HeldError(f"can't read {path}: {error.strerror}") from None
