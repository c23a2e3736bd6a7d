"""Writes .nodeset lines from an ngspice operating point saved with wrdata and wr_vecnames."""

import argparse
import sys
from pathlib import Path


class StartError(ValueError):
    """The operating point can't be read."""


def node_voltages(text, prefix, skip=()):
    """(node, volts) of every node under prefix (one or several) but those in skip; branch currents and other vectors are left out."""
    prefixes = (prefix,) if isinstance(prefix, str) else tuple(prefix)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise StartError(f"an operating point has a line of names and a line of values, not {len(lines)} lines")
    names, values = lines
    if len(names) != len(values):
        raise StartError(f"{len(names)} names but {len(values)} values")
    voltages = []
    for name, value in zip(names, values):
        if "#" in name or not name.startswith(prefixes) or name in skip:
            continue
        try:
            volts = float(value)
        except ValueError:
            raise StartError(f"{name} has no number: {value!r}") from None
        if volts != volts or abs(volts) > 100:
            raise StartError(f"{name} = {value} is no operating point")
        voltages.append((name, volts))
    if not voltages:
        raise StartError(f"no node under {', '.join(map(repr, prefixes))}")
    return voltages


def stripped(voltages, head):
    """The same nodes named without a leading instance path, for a bench that holds the block at its top."""
    return [(name[len(head):] if head and name.startswith(head) else name, volts) for name, volts in voltages]


def drawn_instance(parts, instances):
    """Index of the first drawn instance in a dotted node path that has a node below it, or None."""
    for index, part in enumerate(parts[:-2]):
        if part in instances:
            return index
    return None


def with_drawn_names(voltages, instances):
    """Adds, for each node inside a drawn block's instance, the name that its flat extracted netlist gives it.

    The extraction flattens the block and joins its inner path with underscores (xop.d1p becomes
    xop_d1p), so a start file that carries both names serves the schematic and the extracted block.
    """
    named = list(voltages)
    for name, volts in voltages:
        parts = name.split(".")
        index = drawn_instance(parts, instances)
        if index is not None:
            named.append((".".join(parts[:index + 1] + ["_".join(parts[index + 1:])]), volts))
    return named


def extracted_npn(netlist):
    """Instance names of the npn13G2 in a drawn block's flat extracted netlist (one subcircuit)."""
    lines = [line.split() for line in netlist.splitlines()]
    subcircuits = [line for line in lines if line and line[0].lower() == ".subckt"]
    if len(subcircuits) != 1:
        raise StartError(f"an extracted block is one subcircuit, not {len(subcircuits)}")
    names = [line[0].lower() for line in lines
             if line and line[0][:1].lower() == "x" and any(word.lower() == "npn13g2" for word in line)]
    if not names:
        raise StartError("the extracted netlist holds no npn13G2")
    return names


def with_extracted_thermal_nodes(voltages, instances, npn):
    """Adds a start for the thermal node of every npn13G2 of a drawn block's extracted netlist.

    The extraction renumbers the devices, so their thermal nodes (x123.t) have no schematic name. Each
    starts at the mean thermal rise of the schematic's npn13G2 in the same instance. Without these
    starts the extracted slice finds no operating point at 85 C: the thermal nodes begin at zero rise
    and Newton ends in the temperature limiter's NaN.
    """
    rises = {}
    for name, volts in voltages:
        parts = name.split(".")
        index = drawn_instance(parts, instances)
        if parts[-1] == "t" and index is not None:
            rises.setdefault(".".join(parts[:index + 1]), []).append(volts)
    if instances and not rises:
        raise StartError("no npn13G2 thermal node under a drawn instance")
    added = [(f"{path}.{device}.t", sum(values) / len(values)) for path, values in sorted(rises.items()) for device in npn]
    return list(voltages) + added


def true_operating_point(log):
    """Fails unless the ngspice log shows an operating point that Newton reached without the transient fallback."""
    if "Transient op finished" in log or "Transient op started" in log:
        raise StartError("the operating point converged only by the transient fallback")
    if "No. of Data Rows" not in log:
        raise StartError("the run shows no operating point")


def nodeset_lines(voltages, per_line=6):
    return [".nodeset " + " ".join(f"v({name})={volts:.4g}" for name, volts in voltages[start:start + per_line])
            for start in range(0, len(voltages), per_line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write .nodeset lines from an operating point")
    parser.add_argument("operating_point", type=Path)
    parser.add_argument("--prefix", action="append", help="keep nodes under this path (repeatable; default xdig.)")
    parser.add_argument("--skip", action="append", default=[], metavar="NODE",
                        help="leave this node free, for one that follows the supply")
    parser.add_argument("--strip", default="", help="drop this leading path from the names written")
    parser.add_argument("--log", type=Path, help="the run's ngspice log, which must show a true operating point")
    parser.add_argument("--drawn", action="append", default=[], metavar="INSTANCE",
                        help="instance name of a drawn block, whose inner nodes also get their extracted names")
    parser.add_argument("--extracted", type=Path,
                        help="the drawn block's extracted netlist, whose npn13G2 thermal nodes get starts too")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.log:
            true_operating_point(arguments.log.read_text(errors="replace"))
        voltages = node_voltages(arguments.operating_point.read_text(), arguments.prefix or ["xdig."], set(arguments.skip))
        voltages = with_drawn_names(voltages, set(arguments.drawn))
        if arguments.extracted:
            npn = extracted_npn(arguments.extracted.read_text())
            voltages = with_extracted_thermal_nodes(voltages, set(arguments.drawn), npn)
    except (OSError, StartError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = [
        f"* generated by make start (python3 -m joist_tally.nodesets) from a bench's operating point at {arguments.corner}",
        "* do not edit. Every node starts near its level there, so a mismatch sample",
        "* or another corner converges from it where hand-set nodes alone let Newton diverge.",
        ".option itl1=1000",
    ]
    arguments.out.write_text("\n".join(header + nodeset_lines(stripped(voltages, arguments.strip))) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
