"""Slot patterns and the PWL sources that drive the benches."""

import argparse
import sys
from pathlib import Path

# bit clock and window
BIT_PERIOD = 1 / 499.2e6
SLOTS = 8
WINDOW = SLOTS * BIT_PERIOD

# pins: +0.4 V differential for an impulse, -0.4 V for an empty slot, 200 ps edges from 50 ohm
PIN_SWING = 0.4
EDGE = 200e-12
COMMON_MODE = 1.35

# Bench clock: first rising edge 25 ps after 1 ns (50 ps edges). rst_n is released before the 6th
# edge, and the reset synchronizer takes two more, so window 0 starts at the 8th.
CLOCK_START = 1e-9 + 25e-12
RELEASE_EDGES = 8
FIRST_WINDOW_EDGE = CLOCK_START + RELEASE_EDGES * BIT_PERIOD

# Clock edge to integration window at the typical corner. It was set where the first and the last
# slot of a window weigh the same in a least-squares fit of the digitizer codes at tt (schematic),
# about 0.1 ns before the steering gates' crossing, and follows that crossing: 0.37 ns at tt in the
# whole circuit with the drivers retiming their controls on the bit clock (extracted slice). The
# benches keep it at every corner, so a corner's own shift shows up in the first- and last-slot
# patterns.
TYPICAL_T_W = 0.27e-9


def slots(text):
    """'10000001' -> (True, False, ..., True): one character a slot, slot 0 first."""
    if len(text) != SLOTS or set(text) - {"0", "1"}:
        raise ValueError(f"a window pattern is {SLOTS} characters of 0 and 1, not {text!r}")
    return tuple(character == "1" for character in text)


# Counts 0 to 8 on both integrators (B in odd windows, A in even ones), with impulses in the
# first and the last slot, and count 8 handing over to an empty first slot both ways.
DIGITIZER_PATTERN = tuple(slots(text) for text in (
    "00001111",  # 0 discarded after reset
    "00000000",  # 1 B 0
    "11111111",  # 2 A 8
    "00000001",  # 3 B 1, empty first slot after A's 8
    "10000000",  # 4 A 1
    "11111111",  # 5 B 8
    "00010001",  # 6 A 2, empty first slot after B's 8
    "10000001",  # 7 B 2
    "01010100",  # 8 A 3
    "10100010",  # 9 B 3
    "11110000",  # 10 A 4
    "01010101",  # 11 B 4
    "10110101",  # 12 A 5
    "11111000",  # 13 B 5
    "01111110",  # 14 A 6
    "11011011",  # 15 B 6
    "11111110",  # 16 A 7
    "01111111",  # 17 B 7
    "00000000",  # 18 A 0
    "11111111",  # 19 latency
    "00000000",  # 20 latency
))

# The same pattern through B, A and B after a count of 8, for the interleave bench. Windows 4 and
# 5 fill the codes' latency, and their held samples compare a count of 2 with impulses in the
# first and the last slot.
INTERLEAVE_PATTERN = tuple(slots(text) for text in (
    "11111111",  # 0 discarded after reset
    "01101011",  # 1 B
    "01101011",  # 2 A
    "01101011",  # 3 B
    "10000001",  # 4 A, held sample only
    "10000001",  # 5 B, held sample only
))


# Overrange: one window on A that integrates to twice the differential full scale, between windows
# that repeat on each integrator, so the codes after it can be compared with the same codes before
# it. Eight impulses fill 70 % of full scale, so a window held at PIN_SWING / 0.7 fills it. The
# window's first and last slot stay at the impulse level and the six between carry the rest, because
# a corner's own window edge moves part of those two slots into the neighbouring windows, and at
# the overrange level that alone would shift the next window's code by a code or two at fast.
FULL_SCALE_FILL = 0.7
OVERRANGE_SWING = 2 * PIN_SWING / FULL_SCALE_FILL
OVERRANGE_INNER_SWING = (SLOTS * OVERRANGE_SWING - 2 * PIN_SWING) / (SLOTS - 2)
OVERRANGE_WINDOW = 4
OVERRANGE_PATTERN = tuple(slots(text) for text in (
    "00001111",  # 0 discarded after reset
    "01010101",  # 1 B 4
    "01101011",  # 2 A 5, before
    "01010101",  # 3 B 4, before
    "11111111",  # 4 A overrange, the inner six slots at OVERRANGE_INNER_SWING
    "01010101",  # 5 B 4, after
    "01101011",  # 6 A 5, after
    "00000000",  # 7 latency
    "00000000",  # 8 latency
))

def count(window):
    return sum(window)


def differential(pattern, first_edge, t_w=TYPICAL_T_W, swing=PIN_SWING, edge=EDGE, period=BIT_PERIOD):
    """PWL points (time, volts) of the differential pin voltage; empty before and after the pattern."""
    levels = [slot for window in pattern for slot in window]
    start = first_edge + t_w
    points = [(0.0, -swing)]
    previous = False
    for index, level in enumerate(levels + [False]):
        if level != previous:
            boundary = start + index * period
            points.append((boundary - edge / 2, swing if previous else -swing))
            points.append((boundary + edge / 2, swing if level else -swing))
        previous = level
    return points


def pwl_sources(pattern, first_edge, t_w=TYPICAL_T_W, source_p="src_p", source_n="src_n"):
    """Two SPICE voltage sources that drive the 50 ohm source resistors, open-circuit around 1.35 V.

    The source's open-circuit swing is twice the pin swing, because the 50 ohm source and the
    50 ohm termination halve it."""
    points = differential(pattern, first_edge, t_w)
    lines = []
    for name, sign in ((source_p, 1), (source_n, -1)):
        body = " ".join(f"{time:.6e} {COMMON_MODE + sign * volts:.6f}" for time, volts in points)
        lines.append(f"vpattern_{name[-1]} {name} 0 pwl({body})")
    return "\n".join(lines) + "\n"


def slot_levels(pattern, overrange_window=None, swing=PIN_SWING, inner_swing=OVERRANGE_INNER_SWING):
    """Differential pin level of every slot: +-swing, and in the overrange window +swing in its first
    and last slot and +inner_swing between them."""
    if overrange_window is not None and not 0 <= overrange_window < len(pattern):
        raise ValueError(f"overrange window {overrange_window} is outside the {len(pattern)}-window pattern")
    levels = []
    for index, window in enumerate(pattern):
        if index == overrange_window:
            levels.extend([swing] + [inner_swing] * (len(window) - 2) + [swing])
        else:
            levels.extend(swing if slot else -swing for slot in window)
    return levels


def level_points(levels, first_edge, t_w=TYPICAL_T_W, rest=-PIN_SWING, edge=EDGE, period=BIT_PERIOD):
    """PWL points (time, volts) through the given slot levels, at rest before and after them."""
    start = first_edge + t_w
    points = [(0.0, rest)]
    previous = rest
    for index, level in enumerate(list(levels) + [rest]):
        if level != previous:
            boundary = start + index * period
            points.append((boundary - edge / 2, previous))
            points.append((boundary + edge / 2, level))
        previous = level
    return points


def overrange_sources(pattern, overrange_window, first_edge, t_w=TYPICAL_T_W, source_p="src_p", source_n="src_n"):
    """The two pattern sources of pwl_sources, with the overrange window raised as slot_levels does."""
    points = level_points(slot_levels(pattern, overrange_window), first_edge, t_w)
    lines = []
    for name, sign in ((source_p, 1), (source_n, -1)):
        body = " ".join(f"{time:.6e} {COMMON_MODE + sign * volts:.6f}" for time, volts in points)
        lines.append(f"vpattern_{name[-1]} {name} 0 pwl({body})")
    return "\n".join(lines) + "\n"

def main(argv=None):
    parser = argparse.ArgumentParser(description="write a bench's pattern sources as a SPICE include")
    parser.add_argument("pattern", choices=("digitizer", "interleave", "overrange"))
    parser.add_argument("--first-edge", type=float, default=FIRST_WINDOW_EDGE, help="time of the clock edge that starts window 0 (s)")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    pattern = {"digitizer": DIGITIZER_PATTERN, "interleave": INTERLEAVE_PATTERN}.get(arguments.pattern)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    header = f"* generated by python3 -m joist_tally.patterns {arguments.pattern}; do not edit\n"
    if arguments.pattern == "overrange":
        sources = overrange_sources(OVERRANGE_PATTERN, OVERRANGE_WINDOW, arguments.first_edge)
    else:
        sources = pwl_sources(pattern, arguments.first_edge)
    arguments.out.write_text(header + sources)
    return 0


if __name__ == "__main__":
    sys.exit(main())
