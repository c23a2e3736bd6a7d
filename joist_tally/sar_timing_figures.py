"""DAC settling, clock-to-output and codes of the sar_timing bench, from the waveforms that its deck writes."""

import math
import os
import sys
from pathlib import Path

from . import held_samples

# The specification's LSB: 1 Vpp of differential full scale over 7 bits, at the top plates
LSB = 1.0 / 128
BAND = LSB / 2

# final value of a bit cycle: mean over the last 0.1 ns before the next rising edge
FINAL_SPAN = 0.1e-9

# codes, decisions and bits are read 0.1 ns before the edge that takes them
READ_AHEAD = 0.1e-9

TIMING_OUTPUTS = ("mux_a", "mux_b", "smp", "en")
BIT_OUTPUTS = tuple(f"bit_{side}{bit}" for side in "np" for bit in range(6, -1, -1))
COLUMNS = ("vddd", "clk", "rst_n", "top_p", "top_n", "comp") + TIMING_OUTPUTS + BIT_OUTPUTS
WAVEFORM_FILE = "sar_timing.txt"


class FigureError(ValueError):
    """The run's waveforms can't be read as conversions."""


def read_waveforms(text, names=COLUMNS):
    """(times, {name: values}) from an ngspice wrdata file with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FigureError("the waveform file is empty")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [f"v({name})" for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise FigureError(f"the waveform file lacks {', '.join(missing)}")
    columns = [header.index(name) for name in wanted]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise FigureError(f"line {number} of the waveform file has {len(words)} values for {len(header)} names")
        try:
            row = [float(words[column]) for column in columns]
        except ValueError:
            raise FigureError(f"line {number} of the waveform file has no number") from None
        if not all(map(math.isfinite, row)):
            raise FigureError(f"line {number} of the waveform file is not finite")
        if rows and row[0] < rows[-1][0]:
            raise FigureError(f"time runs backwards at line {number} of the waveform file")
        rows.append(row)
    if len(rows) < 2:
        raise FigureError("the waveform file holds fewer than two time points")
    times = [row[0] for row in rows]
    signals = {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}
    return times, signals


def crossings(times, values, level):
    """[(time, rising)] of every crossing of level, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after >= 0))
    return found


def value_at(times, values, when):
    """Linear interpolation of a waveform at one time inside the run."""
    try:
        return held_samples.value_at(times, values, when)
    except held_samples.HeldError as error:
        raise FigureError(str(error)) from None


def piece(times, values, start, end):
    """The waveform's points from start to end, with interpolated end points."""
    inner = [(time, value) for time, value in zip(times, values) if start < time < end]
    return [(start, value_at(times, values, start))] + inner + [(end, value_at(times, values, end))]


def mean_over(times, values, start, end):
    """Time average of a waveform from start to end (trapezoids)."""
    points = piece(times, values, start, end)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def settling(times, difference, start, fall, next_rise, band=BAND, span=FINAL_SPAN):
    """(margin, final) of one bit cycle: fall minus the last time after start that the plates lay
    outside final +- band, with final the mean over span before next_rise. Plates that stay inside
    the band from start on count from start."""
    if not start < fall < next_rise:
        raise FigureError(f"the cycle's edges at {start:.4e}, {fall:.4e} and {next_rise:.4e} s are out of order")
    final = mean_over(times, difference, next_rise - span, next_rise)
    points = piece(times, difference, start, fall)
    last = start
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        error0, error1 = abs(v0 - final), abs(v1 - final)
        if error1 > band:
            last = t1
        elif error0 > band:
            # enters the band between the two points
            last = t0 + (error0 - band) / (error0 - error1) * (t1 - t0)
    return fall - last, final


def clock_to_output(rises, edges, limit):
    """Delays from the last rising clock crossing to each output crossing; an output that moves more
    than limit after a rising edge, or before the first, did not come from the clock."""
    delays = []
    for time, _ in edges:
        earlier = [rise for rise in rises if rise <= time]
        if not earlier or time - earlier[-1] > limit:
            raise FigureError(f"an output crossed half VDDD at {time:.4e} s, not within {limit:.3e} s of a rising clock edge")
        delays.append(time - earlier[-1])
    return delays


def worst_delay(times, signals, names, half, rises, release, limit):
    """The largest clock-to-output delay over the named outputs; each must rise and fall after reset."""
    delays = []
    for name in names:
        edges = [(time, rising) for time, rising in crossings(times, signals[name], half) if time > release]
        if not any(rising for _, rising in edges) or all(rising for _, rising in edges):
            raise FigureError(f"{name} does not both rise and fall after reset")
        delays += clock_to_output(rises, edges, limit)
    return max(delays)


def conversions(times, signals, half, rises, falls, release):
    """A conversion for every sampling phase after reset that has seven bit cycles and its read edge in the run."""
    difference = [high - low for high, low in zip(signals["top_p"], signals["top_n"])]
    found = []
    for start, rising in crossings(times, signals["smp"], half):
        if not rising or start < release:
            continue
        first = max((index for index, rise in enumerate(rises) if rise <= start), default=None)
        if first is None:
            raise FigureError(f"smp rose at {start:.4e} s before any rising clock edge")
        if first + 8 >= len(rises) or rises[first + 8] + READ_AHEAD > times[-1]:
            continue
        cycles = []
        for phase in range(1, 8):
            begin, end = rises[first + phase], rises[first + phase + 1]
            inside = [fall for fall in falls if begin < fall < end]
            if len(inside) != 1:
                raise FigureError(f"the bit cycle from {begin:.4e} s holds {len(inside)} falling clock edges")
            margin, final = settling(times, difference, begin, inside[0], end)
            plates = value_at(times, difference, inside[0])
            decision = value_at(times, signals["comp"], end - READ_AHEAD) > half
            cycles.append({"phase": phase, "fall": inside[0], "margin": margin, "final": final,
                           "plates": plates, "decision": decision})
        read = rises[first + 8] - READ_AHEAD
        bits = [value_at(times, signals[f"bit_n{bit}"], read) > half for bit in range(6, 0, -1)]
        bits.append(value_at(times, signals["comp"], read) > half)
        complements = [value_at(times, signals[f"bit_p{bit}"], read) > half for bit in range(6, -1, -1)]
        trial = [value_at(times, signals[f"bit_n{bit}"], read) > half for bit in range(6, -1, -1)]
        found.append({"cycles": cycles, "bits": bits, "code": int("".join("1" if bit else "0" for bit in bits), 2),
                      "complement_errors": sum(high == low for high, low in zip(trial, complements))})
    return found


def figures(times, signals):
    """Figures of the run, and the lines that describe each conversion."""
    half = mean_over(times, signals["vddd"], times[0], times[-1]) / 2
    if half < 0.3:
        raise FigureError(f"VDDD averages {2 * half:.3f} V")
    clock = crossings(times, signals["clk"], half)
    rises = [time for time, rising in clock if rising]
    falls = [time for time, rising in clock if not rising]
    if len(rises) < 10:
        raise FigureError(f"the clock rises {len(rises)} times")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    release = next((time for time, rising in crossings(times, signals["rst_n"], half) if rising), None)
    if release is None:
        raise FigureError("rst_n is never released")

    found = conversions(times, signals, half, rises, falls, release)
    if len(found) < 2:
        raise FigureError(f"the run holds {len(found)} whole conversions, fewer than two")
    lines = []
    decision_errors = register_errors = complement_errors = 0
    worst = None
    for number, conversion in enumerate(found):
        for cycle in conversion["cycles"]:
            if abs(cycle["plates"]) > BAND and cycle["decision"] != (cycle["plates"] > 0):
                decision_errors += 1
            if worst is None or cycle["margin"] < worst[0]:
                worst = (cycle["margin"], number, cycle["phase"])
        decisions = [cycle["decision"] for cycle in conversion["cycles"]]
        register_errors += sum(bit != decision for bit, decision in zip(conversion["bits"], decisions))
        complement_errors += conversion["complement_errors"]
        plates = " ".join(f"{cycle['plates'] * 1e3:.1f}" for cycle in conversion["cycles"])
        lines.append(f"conversion {number}: code {conversion['code']}, plates at each evaluation {plates} mV")
    lines.append(f"least settling margin in conversion {worst[1]}, phase {worst[2]}")

    result = {"dac_settling_margin_ns": worst[0] * 1e9}
    limit = period / 2
    result["timing_clk_to_out_ns"] = worst_delay(times, signals, TIMING_OUTPUTS, half, rises, release, limit) * 1e9
    result["register_clk_to_out_ns"] = worst_delay(times, signals, BIT_OUTPUTS, half, rises, release, limit) * 1e9
    for number, conversion in enumerate(found):
        result[f"conversion_{number}_code"] = conversion["code"]
    result["residue_lsb"] = max(abs(conversion["cycles"][-1]["plates"]) for conversion in found) / LSB
    result["decision_errors"] = decision_errors
    result["register_errors"] = register_errors
    result["complement_errors"] = complement_errors
    return result, lines


def report(folder):
    try:
        text = open(Path(folder) / WAVEFORM_FILE).read()
    except OSError as error:
        raise FigureError(f"can't read {Path(folder) / WAVEFORM_FILE}: {error.strerror}") from None
    result, lines = figures(*read_waveforms(text))
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    wrong = result["decision_errors"] + result["register_errors"] + result["complement_errors"]
    if wrong:
        raise FigureError(f"{wrong} decisions or bits disagree with the plates, so the conversions are wrong")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("error: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        report(folder)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
