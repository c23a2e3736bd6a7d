"""Codes per window, with their integrator, from the VCD that a digitizer run writes."""

import re
from dataclasses import dataclass

CODE_BITS = 7
_TIMESCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class ReadError(ValueError):
    """The run's output can't be read as codes."""


@dataclass(frozen=True)
class Code:
    window: int      # the window that was integrated
    integrator: str  # "A" or "B", as code_src says
    value: int
    valid: bool


def read_vcd(text):
    """{signal name: [(time in s, '0' | '1' | 'x' | 'z'), ...]} of the one-bit signals of a VCD."""
    match = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", text)
    if not match or match[2] not in _TIMESCALE:
        raise ReadError("the VCD has no readable $timescale")
    unit = int(match[1]) * _TIMESCALE[match[2]]
    names = {}
    for width, identifier, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        if width != "1":
            raise ReadError(f"signal {name} is {width} bits wide; the reader takes single bits")
        names[identifier] = name
    if not names:
        raise ReadError("the VCD declares no signals")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise ReadError("the VCD has no $enddefinitions")
    signals = {name: [] for name in names.values()}
    time = 0.0
    for word in body[1].split()[1:]:
        if word in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if word[0] == "#":
            try:
                time = int(word[1:]) * unit
            except ValueError:
                raise ReadError(f"bad time stamp {word!r} in the VCD") from None
        elif word[0] in "01xXzZ" and word[1:] in names:
            signals[names[word[1:]]].append((time, word[0].lower()))
        else:
            raise ReadError(f"unreadable VCD change {word!r}")
    return signals


def value_at(changes, time):
    """The value of a signal just before a time."""
    value = None
    for when, level in changes:
        if when >= time:
            break
        value = level
    return value


def edges(changes, level):
    """Times at which a signal changes to a level."""
    found, previous = [], None
    for when, value in changes:
        if value == level and previous not in (None, level):
            found.append(when)
        previous = value
    return found


def codes(signals, prefix=""):
    """Codes in the order they were produced, one for each window after the first two.

    Windows start where the logic side of smp (d_smp) rises; the output register changes at that edge, so every code is
    read where smp falls again. A code read in window m comes from window m - 2."""
    wanted = ["d_smp", "code_valid", "code_src"] + [f"code{bit}" for bit in range(CODE_BITS)]
    missing = [name for name in wanted if prefix + name not in signals]
    if missing:
        raise ReadError(f"the VCD lacks {', '.join(prefix + name for name in missing)}")
    smp = signals[prefix + "d_smp"]
    starts, reads = edges(smp, "1"), edges(smp, "0")
    if len(starts) < 3:
        raise ReadError(f"the run has {len(starts)} sampling phases; a code needs at least 3 windows")
    found = []
    for window, start in enumerate(starts):
        if window < 2:
            continue
        read = next((time for time in reads if time > start), None)
        if read is None:
            break
        levels = {name: value_at(signals[prefix + name], read) for name in wanted[1:]}
        unknown = sorted(name for name, level in levels.items() if level not in ("0", "1"))
        valid = levels["code_valid"] == "1"
        if unknown and valid:
            raise ReadError(f"window {window - 2}: {', '.join(unknown)} unknown in a code flagged valid")
        if unknown:
            continue
        value = sum((levels[f"code{bit}"] == "1") << bit for bit in range(CODE_BITS))
        integrator = "B" if levels["code_src"] == "1" else "A"
        found.append(Code(window - 2, integrator, value, valid))
    return found


def read(path, prefix=""):
    try:
        text = open(path).read()
    except OSError as error:
        raise ReadError(f"can't read {path}: {error.strerror}") from None
    return codes(read_vcd(text), prefix)
