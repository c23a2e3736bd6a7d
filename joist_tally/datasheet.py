"""Datasheet of joist-tally (doc/datasheet.rst and its curves) from the run folders that signoff leaves."""

import argparse
import csv
import json
import math
import os
import re
import string
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import codes as code_reader
from . import figures, patterns

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path(__file__).with_name("datasheet_template.rst")
CONFIGS = ("joist_tally", "int_slice")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# figure names: "name = number" alone on a line, as the decks print them
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ENOB_NAME = re.compile(r"^enob_(\d+)(?:p(\d+))?mhz_bits$")
POST_LINE = re.compile(r"^window (\d+) integrator ([AB]) count (\d+): code (\d+) \((valid|not valid)\)$")

# command benches, which simulate no netlist of their own
COMMAND_BENCHES = {
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "logic_flow": "routed logic (OpenROAD)",
    "model_enob": "model",
    "model_agreement": "model and transistors",
}


class DatasheetError(ValueError):
    """An input of the datasheet is missing or can't be read."""


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: {path} is missing")
    return path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# signoff's tables

def read_values(path):
    """[(row, where, value, unit, netlist)] from a spec/values.csv."""
    path = need(path, "figures of the sign-off run")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {line_number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if not row or not where:
            raise DatasheetError(f"{path}, line {line_number}: no row or corner")
        values.append((row, where, number(value, f"{path}, line {line_number}"), unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def read_status(path):
    """{about: status} from a spec/table.md, signoff's own verdict on each row."""
    path = need(path, "sign-off table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or "Status" not in lines[0]:
        raise DatasheetError(f"{path}: not a sign-off table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells, not {len(header)}: {line}")
        about = cells[header.index("Row")]
        if about in status:
            raise DatasheetError(f"{path}: two rows read {about!r}")
        status[about] = cells[header.index("Status")]
    return status


def read_config(path, root=ROOT):
    """The [[spec]] rows and corner names of a configuration, its include (from the project's root) first."""
    path = need(path, "configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    rows, corners = [], []
    if "include" in config:
        rows, corners = read_config(Path(root) / config["include"], root)
    corners += [corner["name"] for corner in config.get("corner", [])]
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise DatasheetError(f"{path}: a row without a name or a BENCH.NAME figure")
        rows.append(spec)
    return rows, corners


def read_pending(path):
    """Keys of the pending list."""
    path = need(path, "pending list")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


# run folders

def run_folders(runs, config, bench):
    folder = Path(runs) / config / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"no run of the {bench} bench under {folder}")
    found = {path.name: path for path in sorted(folder.iterdir()) if path.is_dir()}
    if not found:
        raise DatasheetError(f"no run folder in {folder}")
    return found


def corner_folders(runs, config, bench, corners):
    found = run_folders(runs, config, bench)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"the {bench} bench has no run at {', '.join(missing)} under {Path(runs) / config / 'spec' / bench}")
    return {corner: found[corner] for corner in corners}


def read_figures(path, names):
    """{name: value} of the "name = number" lines of a run.log; every name must be printed, with one value."""
    path = need(path, "run log")
    seen = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            seen.setdefault(match.group(1), set()).add(number(match.group(2), f"{path}: {match.group(1)}"))
    missing = [name for name in names if name not in seen]
    if missing:
        raise DatasheetError(f"{path}: {', '.join(missing)} not printed")
    repeated = [name for name, values in seen.items() if len(values) > 1]
    if repeated:
        raise DatasheetError(f"{path}: {', '.join(repeated)} printed with different values")
    return {name: values.pop() for name, values in seen.items()}


def simulated(folder, bench, netlist):
    """What a run simulated, from its cells.spice and the netlist column of values.csv."""
    if netlist == "configured" or bench in COMMAND_BENCHES:
        if bench not in COMMAND_BENCHES:
            raise DatasheetError(f"command bench {bench} is not known to the datasheet")
        return COMMAND_BENCHES[bench]
    if netlist == "layout":
        return "extracted slice"
    cells = need(Path(folder) / "cells.spice", f"cells of the {bench} run")
    head = cells.read_text(errors="replace").splitlines()[:8]
    if any(re.match(r"^\* int_slice, extracted", line) for line in head):
        return "extracted slice, other blocks schematic"
    return "schematic"


def read_codes(path):
    """[(window, integrator, count, code, valid)] from a digitizer post.log."""
    path = need(path, "codes of the digitizer run")
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("window "):
            match = POST_LINE.match(line.strip())
            if not match:
                raise DatasheetError(f"{path}: can't read {line.strip()!r}")
            window, integrator, count, code, state = match.groups()
            found.append((int(window), integrator, int(count), int(code), state == "valid"))
    if not found:
        raise DatasheetError(f"{path}: no window codes")
    return found


def count_codes(found, where, pattern=patterns.DIGITIZER_PATTERN, discarded=1):
    """{(integrator, count): [codes]} of the windows that the count figures judge, checked against the pattern."""
    for window, integrator, count, code, valid in found:
        if window >= len(pattern):
            raise DatasheetError(f"{where}: window {window} lies outside the {len(pattern)}-window pattern")
        if count != patterns.count(pattern[window]):
            raise DatasheetError(f"{where}: window {window} reads count {count}, the pattern has {patterns.count(pattern[window])}")
    try:
        kept = figures.judged([code_reader.Code(window, integrator, code, valid) for window, integrator, _, code, valid in found],
                              pattern, discarded)
    except figures.JudgeError as error:
        raise DatasheetError(f"{where}: {error}") from None
    judged = {}
    for code in kept:
        judged.setdefault((code.integrator, patterns.count(pattern[code.window])), []).append(code.value)
    missing = [f"{integrator} {count}" for integrator in "AB" for count in range(patterns.SLOTS + 1)
               if (integrator, count) not in judged]
    if missing:
        raise DatasheetError(f"{where}: no valid code for counts {', '.join(missing)}")
    return judged


def read_linearity(path):
    """[(integrated V, deviation % of full range)] for the nine levels, and the printed inl_pct."""
    levels = range(patterns.SLOTS + 1)
    names = [f"{kind}_{level}" for level in levels for kind in ("held", "start")]
    names += [f"deviation_{level}_mv" for level in levels] + ["inl_pct"]
    values = read_figures(path, names)
    points = [(values[f"held_{level}"] - values[f"start_{level}"], values[f"deviation_{level}_mv"] / 10) for level in levels]
    worst = max(abs(deviation) for _, deviation in points)
    if not math.isclose(worst, values["inl_pct"], rel_tol=1e-3, abs_tol=1e-6):
        raise DatasheetError(f"{path}: the deviations give {worst:.6g} %, but inl_pct = {values['inl_pct']:.6g}")
    return points, values["inl_pct"]


def read_columns(path, wanted):
    """{name: [values]} of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = need(path, "curve data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in wanted}
    for line_number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DatasheetError(f"{path}, line {line_number}: {len(words)} values for {len(header)} names")
        for name in wanted:
            columns[name].append(number(words[header.index(name)], f"{path}, line {line_number}"))
    if len(lines) < 3:
        raise DatasheetError(f"{path}: fewer than two points")
    scale = columns[wanted[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DatasheetError(f"{path}: {wanted[0]} does not rise from line to line")
    return columns


def crossing(scale, values, level, falling, start=None):
    """First crossing of level after start, linearly interpolated, or None."""
    for index in range(1, len(scale)):
        if start is not None and scale[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0 >= after) if falling else (before < 0 <= after):
            share = before / (before - after)
            return scale[index - 1] + share * (scale[index] - scale[index - 1])
    return None


def read_loop(folder):
    """{configuration: (frequency, gain dB, phase deg, unity-gain Hz, margin deg)} of an opamp_loop run."""
    loops = {}
    for configuration in ("integrating", "reset"):
        columns = read_columns(Path(folder) / f"loop_{configuration}.txt", ["frequency", "tdb", "tph"])
        frequency, gain, phase = columns["frequency"], columns["tdb"], columns["tph"]
        unity = crossing(frequency, gain, 0.0, falling=True)
        if unity is None:
            raise DatasheetError(f"{folder}: the {configuration} loop gain never falls through 0 dB")
        index = next(i for i, f in enumerate(frequency) if f >= unity)
        share = (unity - frequency[index - 1]) / (frequency[index] - frequency[index - 1])
        margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
        loops[configuration] = (frequency, gain, phase, unity, margin)
    printed = read_figures(Path(folder) / "run.log", ["phase_margin_deg"])["phase_margin_deg"]
    least = min(loop[4] for loop in loops.values())
    if abs(least - printed) > 0.5:
        raise DatasheetError(f"{folder}: the loop curves give {least:.2f} deg of margin, the run printed phase_margin_deg = {printed}")
    return loops


def read_comparator(folder, vddd):
    """[(input V, resolve s, [(time from the falling edge, out)])] of every decision that moves out
    from a settled level."""
    columns = read_columns(Path(folder) / "comparator_waveforms.txt", ["time", "v(clk)", "v(out)", "vdiff"])
    time, clock, out, difference = columns["time"], columns["v(clk)"], columns["v(out)"], columns["vdiff"]
    half = vddd / 2
    decisions = []
    start = time[0]
    while True:
        fall = crossing(time, clock, half, falling=True, start=start)
        if fall is None:
            break
        rise = crossing(time, clock, half, falling=False, start=fall)
        end = rise if rise is not None else time[-1]
        before = value_at(time, out, fall)
        settled = min(before, vddd - before) < 0.1 * vddd
        flip = crossing(time, out, half, falling=before > half, start=fall)
        # The first edge of a run finds out between the rails, so it is timed only from a settled level.
        if settled and flip is not None and flip < end:
            trace = [(t - fall, v) for t, v in zip(time, out) if fall - 0.1e-9 <= t <= end]
            decisions.append((value_at(time, difference, fall), flip - fall, trace))
        if rise is None:
            break
        start = rise
    if not decisions:
        raise DatasheetError(f"{folder}: no decision moved the comparator output")
    return decisions


def value_at(scale, values, when):
    for index in range(1, len(scale)):
        if scale[index] >= when:
            share = (when - scale[index - 1]) / (scale[index] - scale[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise DatasheetError(f"{when:.4g} s lies after the end of the run")


def read_enob(runs, corners):
    """{corner: [(MHz, bits)]} from the model_enob runs."""
    folders = corner_folders(runs, "joist_tally", "model_enob", corners)
    curves = {}
    for corner, folder in folders.items():
        points = []
        # A command bench writes command.log where a deck writes run.log, so either is read.
        logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
        if not logs:
            raise DatasheetError(f"the model_enob run at {corner} left neither run.log nor command.log in {folder}")
        log = logs[0]
        for line in log.read_text(errors="replace").splitlines():
            words = line.split()
            if not words or not words[0].startswith("enob_") or "mhz" not in words[0]:
                continue
            match = FIGURE_LINE.match(line)
            name = ENOB_NAME.match(match.group(1)) if match else None
            if not name:
                raise DatasheetError(f"{log}: can't read {line.strip()!r} as enob_<freq>mhz_bits = <value>")
            frequency = float(name.group(1) + "." + (name.group(2) or "0"))
            points.append((frequency, number(match.group(2), f"{log}: {match.group(1)}")))
        if not points:
            raise DatasheetError(f"{log}: no enob_<freq>mhz_bits line")
        frequencies = [frequency for frequency, _ in points]
        if len(set(frequencies)) != len(frequencies):
            raise DatasheetError(f"{log}: a frequency is printed twice")
        curves[corner] = sorted(points)
    return curves


# ports and timing

def subckt_ports(path, name):
    text = need(path, "top-level subcircuit").read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path}: no .subckt {name}")


def rtl_outputs(path):
    """{name: width} of the output ports of a SystemVerilog module."""
    text = need(path, "conversion control").read_text()
    outputs = {}
    for match in re.finditer(r"output\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", text):
        width = abs(int(match.group(2)) - int(match.group(3))) + 1 if match.group(1) else 1
        outputs[match.group(4)] = width
    if not outputs:
        raise DatasheetError(f"{path}: no output port")
    return outputs


def spice_params(path):
    text = need(path, "routed delays").read_text()
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(n?)\s*$", text, re.M):
        params[match.group(1)] = float(match.group(2)) * (1e-9 if match.group(3) else 1)
    return params


PORTS = {
    "in_p": ("input", "analog", "baseband input at a common mode of 1.35 V, terminated on chip by 2 x 50 ohm. In the testbenches an impulse is +0.4 V differential at the pins and an empty slot -0.4 V"),
    "in_n": ("input", "analog", "complement of in_p"),
    "clk": ("input", "1.2 V", "bit clock, 499.2 MHz"),
    "rst_n": ("input", "1.2 V", "reset, active low, asserted asynchronously"),
    "vbg": ("input", "analog", "bandgap voltage, 1.2 V, sets the references, vocm, vcas and every bias current"),
    "vdda": ("supply", "2.5 V", "analog blocks"),
    "vddd": ("supply", "1.2 V", "latch, DAC drivers, retiming stages and logic"),
    "vss": ("supply", "0 V", "ground"),
    "code": ("output", "1.2 V", "code of one window, 0 to 127"),
    "code_valid": ("output", "1.2 V", "high while code holds a conversion, low for the first two codes after rst_n is released"),
    "code_src": ("output", "1.2 V", "integrator of the code (0 = A, 1 = B)"),
}
CODE_OUTPUTS = {"code": 7, "code_valid": 1, "code_src": 1}


def port_rows(root):
    analog = subckt_ports(root / "cells" / "digitizer.sp", "digitizer")
    outputs = rtl_outputs(root / "rtl" / "sar_control.sv")
    for name, width in CODE_OUTPUTS.items():
        if outputs.get(name) != width:
            raise DatasheetError(f"rtl/sar_control.sv: {name} is not an output of {width} bits")
    unknown = [name for name in analog if name not in PORTS]
    if unknown:
        raise DatasheetError(f"cells/digitizer.sp: no description of port {', '.join(unknown)}")
    rows = []
    for name in analog + list(CODE_OUTPUTS):
        direction, level, text = PORTS[name]
        label = f"{name}[{CODE_OUTPUTS[name] - 1}:0]" if CODE_OUTPUTS.get(name, 1) > 1 else name
        rows.append((label, direction, level, text))
    return rows


# results

def format_value(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.3g}"


def worst_of(spec, values):
    """(value, [where]) of the figure nearest its limit."""
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise DatasheetError(f"row {spec['name']} has no limit")

    def margin(value):
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    worst = min(margin(value) for _, value in values)
    chosen = [(where, value) for where, value in values if margin(value) == worst]
    return chosen[0][1], [where for where, _ in chosen]


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {format_value(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {format_value(spec['max'])}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def verdict(status, spec, pending_key, pending):
    if status.startswith("met"):
        text = "met"
    elif status.startswith("missed"):
        text = "not met"
    elif status.startswith("not measured"):
        text = "not measured"
    else:
        raise DatasheetError(f"row {spec['name']}: unknown status {status!r}")
    if spec.get("stretch"):
        text += " (stretch)"
    if pending_key in pending:
        text += ", pending"
    return text


def results(runs, root):
    """Rows of the results table: (name, limit, worst, where, every figure, simulated, status)."""
    pending = read_pending(root / "signoff" / "pending")
    table = []
    for config in CONFIGS:
        specs, _ = read_config(root / "signoff" / f"{config}.toml", root)
        values = read_values(Path(runs) / config / "spec" / "values.csv")
        status = read_status(Path(runs) / config / "spec" / "table.md")
        for spec in specs:
            name, bench = spec["name"], spec["figure"].split(".")[0]
            found = [(where, value) for row, where, value, _, _ in values if row == name]
            netlists = {netlist for row, _, _, _, netlist in values if row == name}
            about = spec.get("about", "")
            if about not in status:
                raise DatasheetError(f"{Path(runs) / config / 'spec' / 'table.md'}: no row {name} ({about!r})")
            pending_key = f"{config}:spec:{name}"
            if not found:
                if pending_key not in pending and not spec.get("stretch"):
                    raise DatasheetError(f"row {name} has no figure in values.csv and is not in the pending list")
                table.append((name, limit_text(spec), "none", "", "", "", verdict(status[about], spec, pending_key, pending)))
                continue
            if len(netlists) != 1:
                raise DatasheetError(f"row {name} was judged on {len(netlists)} kinds of netlist")
            folders = run_folders(runs, config, bench)
            kinds = {simulated(folder, bench, next(iter(netlists))) for folder in folders.values()}
            if len(kinds) != 1:
                raise DatasheetError(f"the runs of {bench} simulated different netlists: {', '.join(sorted(kinds))}")
            worst, places = worst_of(spec, found)
            every = ", ".join(f"{format_value(value)} ({where})" for where, value in found)
            table.append((name, limit_text(spec), format_value(worst), ", ".join(places), every,
                          kinds.pop(), verdict(status[about], spec, pending_key, pending)))
    return table


def slice_facts(runs):
    path = need(Path(runs) / "int_slice" / "report.json", "report of the slice's sign-off")
    try:
        report = json.loads(path.read_text())
        area = report["figures"]["int_slice.area_um2"]
        drc = report["checks"]["drc"]["items"][0]["text"]
        lvs = report["checks"]["lvs"]["items"][0]["text"]
        verdict_text = report["verdict"]
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise DatasheetError(f"{path}: {error!r} missing or unreadable") from None
    return area, drc, lvs, verdict_text


def comparison_rows(table, enob):
    """Published measurements beside our figures, from the results table and the ENOB curves."""
    rows = {row[0]: row for row in table}
    missing = [name for name in ("integrator_inl", "power", "count_step") if name not in rows or rows[name][2] == "none"]
    if missing:
        raise DatasheetError(f"no figure for {', '.join(missing)}, which the comparison with the published design needs")
    corner, frequency, bits = min(((corner, f, b) for corner, points in enob.items() for f, b in points), key=lambda point: point[2])
    return [
        ("Integrator nonlinearity", "under 1.5 % of full range (measured)",
         f"{rows['integrator_inl'][2]} % at {rows['integrator_inl'][3]} (integrator_linearity, {rows['integrator_inl'][5]})"),
        ("ENOB", "above 5.7 bit up to 100 MHz (measured)",
         f"{bits:.2f} bit at {frequency:g} MHz at {corner}, the least over the curves (model_enob, model)"),
        ("Core power", "42 mW (16.15 mA from 2.6 V, measured)",
         f"{rows['power'][2]} mW at {rows['power'][3]}, references and the logic's estimate included (digitizer, {rows['power'][5]})"),
        ("Impulse counts", "distinct codes, with 1 LSB of variation for some counts (measured)",
         f"at least {rows['count_step'][2]} codes between neighbouring counts, at {rows['count_step'][3]} (digitizer, {rows['count_step'][5]})"),
    ]


# curves

FILES = {
    "codes": "datasheet_codes.png",
    "integrator_inl": "datasheet_integrator_inl.png",
    "opamp_loop": "datasheet_opamp_loop.png",
    "comparator": "datasheet_comparator.png",
    "enob": "datasheet_enob.png",
    "layout": "datasheet_int_slice_blocks.png",
}
COLOURS = {"tt": "black", "slow": "tab:red", "cold": "tab:blue", "fast": "tab:green"}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "savefig.dpi": 100})
    return plt


def save(plt, figure, path):
    import io

    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    # a palette of 64 colours keeps the layout picture and the curves well under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    note = PngImagePlugin.PngInfo()
    note.add_text("Software", "joist_tally.datasheet")
    note.add_text("Comment", "Generated by joist_tally.datasheet (make datasheet); do not edit.")
    image.save(path, optimize=True, pnginfo=note)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise DatasheetError(f"{path} is {size // 1000} kB, more than the 100 kB a curve may take")


def corners_of(specs, bench, all_corners):
    """Corners at which the rows of a bench are judged."""
    found = []
    for spec in specs:
        if spec["figure"].split(".")[0] == bench:
            for corner in spec.get("corners", all_corners):
                if corner not in found:
                    found.append(corner)
    if not found:
        raise DatasheetError(f"no row of the configuration uses the {bench} bench")
    return [corner for corner in all_corners if corner in found]


def kind_of(folders, bench):
    kinds = {simulated(folder, bench, "schematic") for folder in folders.values()}
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of {bench} simulated different netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def corner_list(corners):
    return ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]


def codes_curve(runs, specs, corners, out):
    corners = corners_of(specs, "digitizer", corners)
    folders = corner_folders(runs, "joist_tally", "digitizer", corners)
    judged = {corner: count_codes(read_codes(folder / "post.log"), f"digitizer at {corner}") for corner, folder in folders.items()}
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner, codes in judged.items():
        for integrator, marker, shift in (("A", "o", -0.08), ("B", "x", 0.08)):
            counts = range(patterns.SLOTS + 1)
            values = [codes[integrator, count] for count in counts]
            axes.plot([count + shift for count in counts for _ in values[count]], [code for group in values for code in group],
                      marker, color=COLOURS.get(corner), markersize=4, fillstyle="none",
                      label=f"{corner}, {integrator}")
            axes.plot([count + shift for count in counts], [sum(group) / len(group) for group in values], "-",
                      color=COLOURS.get(corner), linewidth=0.6)
    axes.set_xlabel("impulses in the window")
    axes.set_ylabel("code")
    axes.set_xticks(range(patterns.SLOTS + 1))
    axes.set_ylim(0, 127)
    axes.grid(alpha=0.3)
    axes.legend(ncol=2, fontsize=7, loc="upper left")
    save(plt, figure, out / FILES["codes"])
    return (f"Codes against the impulse count of each window, digitizer bench at {corner_list(corners)}, "
            f"whole-circuit configuration, {kind_of(folders, 'digitizer')}. Circles are windows of integrator A and "
            f"crosses windows of B, every valid window from 1 to {len(patterns.DIGITIZER_PATTERN) - figures.LATENCY - 1} is shown, "
            f"and the lines join the mean code of each count.")


def linearity_curve(runs, specs, corners, out):
    corners = corners_of(specs, "integrator_linearity", corners)
    folders = corner_folders(runs, "joist_tally", "integrator_linearity", corners)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, folder in folders.items():
        points, inl = read_linearity(folder / "run.log")
        axes.plot([volts for volts, _ in points], [deviation for _, deviation in points], "o-", color=COLOURS.get(corner),
                  markersize=3, label=f"{corner}, INL {inl:.3g} %")
    axes.set_xlabel("integrated output of slice A (V, differential)")
    axes.set_ylabel("deviation from the end-point line (% of 1 V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(plt, figure, out / FILES["integrator_inl"])
    return (f"Integrator nonlinearity, integrator_linearity bench at {corner_list(corners)}, whole-circuit configuration, "
            f"{kind_of(folders, 'integrator_linearity')}. Each point is one of nine constant inputs integrated over a "
            f"window of slice A, against the line through both ends of the full scale.")


def loop_curve(runs, specs, corners, out):
    corners = corners_of(specs, "opamp_loop", corners)
    folders = corner_folders(runs, "joist_tally", "opamp_loop", corners)
    plt = pyplot()
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    margins = []
    for corner, folder in folders.items():
        loops = read_loop(folder)
        for configuration, style in (("integrating", "-"), ("reset", "--")):
            frequency, gain, phase, unity, margin = loops[configuration]
            gain_axes.semilogx(frequency, gain, style, color=COLOURS.get(corner), linewidth=1, label=f"{corner}, {configuration}")
            phase_axes.semilogx(frequency, phase, style, color=COLOURS.get(corner), linewidth=1)
            margins.append(margin)
    gain_axes.axhline(0, color="grey", linewidth=0.6)
    phase_axes.axhline(-180, color="grey", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_ylim(-60, 100)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    gain_axes.legend(ncol=2, fontsize=7)
    save(plt, figure, out / FILES["opamp_loop"])
    return (f"Differential loop gain and phase of the integrator op-amp, opamp_loop bench at {corner_list(corners)}, "
            f"whole-circuit configuration, {kind_of(folders, 'opamp_loop')}. The loop is broken at the out/fb pair of "
            f"slice A, integrating (solid) and in reset (dashed). The least phase margin read from these curves is "
            f"{min(margins):.1f} deg.")


def comparator_curve(runs, specs, corners, out):
    corners = corners_of(specs, "comparator", corners)
    folders = corner_folders(runs, "joist_tally", "comparator", corners)
    plt = pyplot()
    figure, (wave_axes, time_axes) = plt.subplots(1, 2, figsize=(7.2, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    for corner, folder in folders.items():
        vddd = corner_vddd(folder)
        decisions = read_comparator(folder, vddd)
        printed = read_figures(folder / "run.log", ["resolve_ns"])["resolve_ns"]
        small = [delay for volts, delay, _ in decisions if abs(volts) < 0.01]
        if not small:
            raise DatasheetError(f"{folder}: no 4 mV decision moved the output")
        if abs(max(small) * 1e9 - printed) > 0.01:
            raise DatasheetError(f"{folder}: the waveforms give {max(small) * 1e9:.3f} ns for 4 mV, the run printed resolve_ns = {printed}")
        for volts, delay, trace in decisions:
            style = "-" if abs(volts) < 0.01 else ":"
            wave_axes.plot([t * 1e9 for t, _ in trace], [v for _, v in trace], style, color=COLOURS.get(corner), linewidth=0.9)
            time_axes.plot(abs(volts) * 1000, delay * 1e9, "o" if volts > 0 else "x", color=COLOURS.get(corner), fillstyle="none")
        time_axes.plot([], [], "o", color=COLOURS.get(corner), fillstyle="none", label=corner)
    wave_axes.set_xlabel("time from the falling clock edge (ns)")
    wave_axes.set_ylabel("out (V)")
    wave_axes.set_xlim(-0.1, 1.0)
    time_axes.set_xscale("log")
    time_axes.axhline(0.7, color="grey", linewidth=0.6)
    time_axes.set_xlabel("|input| (mV)")
    time_axes.set_ylabel("resolve time (ns)")
    time_axes.set_ylim(0, 0.8)
    for axes in (wave_axes, time_axes):
        axes.grid(alpha=0.3, which="both")
    time_axes.legend(fontsize=7)
    save(plt, figure, out / FILES["comparator"])
    return (f"Comparator decisions, comparator bench at {corner_list(corners)}, whole-circuit configuration, "
            f"{kind_of(folders, 'comparator')}. Left, the output after each falling clock edge that moves it from a settled level "
            f"(solid for 4 mV, dotted for 0.5 V of input). Right, the time from the falling edge to the output's "
            f"crossing of VDDD/2 against the input (circles positive, crosses negative), with the row's 0.7 ns.")


def corner_vddd(folder):
    """VDDD of a run, from the parameter line that signoff writes into its deck."""
    deck = need(Path(folder) / "run.sp", "deck of the run").read_text(errors="replace")
    match = re.search(r"^\.param\s+vddd\s*=\s*\{?([-+0-9.eE]+)\}?", deck, re.M | re.I)
    if not match:
        raise DatasheetError(f"{folder}/run.sp: no .param vddd")
    return float(match.group(1))


def enob_curve(runs, specs, corners, out):
    corners = corners_of(specs, "model_enob", corners)
    curves = read_enob(runs, corners)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, points in curves.items():
        axes.plot([f for f, _ in points], [bits for _, bits in points], "o-", color=COLOURS.get(corner), markersize=3, label=corner)
    axes.axhline(5.5, color="grey", linewidth=0.8)
    axes.axhline(6.0, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("ENOB (bit)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(plt, figure, out / FILES["enob"])
    return (f"ENOB against the frequency of a sine input, model_enob bench at {corner_list(corners)}, whole-circuit "
            f"configuration, model. The lines mark the 5.5 bit row and the 6 bit stretch row.")


# Rows of the drawn slice, bottom to top, as layout/int_slice.py names their cells
BLOCKS = (
    ("Miller, common-mode and bias capacitors", ("caps",)),
    ("C_int array, 2 x 4 units of 0.5 pF", ("integrating_low", "integrating_high")),
    ("degeneration, Miller zero and sense resistors", ("resistors",)),
    ("tails, output sinks, CM amplifier", ("tails",)),
    ("input pair, 2 x 24 npn13G2", ("pair_low", "pair_high")),
    ("collector cascodes", ("cascodes",)),
    ("first-stage loads, second stages", ("loads",)),
    ("steering and reset switches", ("switches_n", "switches_p")),
    ("gate drivers", ("driver_hv_n", "driver_hv_p", "driver_lv_n", "driver_lv_p")),
    ("retiming stages (ena, rst_n)", ("retime_en_n", "retime_en_p", "retime_rs_n", "retime_rs_p")),
)


def block_boxes(rows, gds):
    """{label: (left, bottom, right, top)} of each block, from the boxes of its rows."""
    named = {row for _, group in BLOCKS for row in group}
    unknown = sorted(set(rows) - named)
    missing = sorted(named - set(rows))
    if unknown or missing:
        raise DatasheetError(f"{gds}: rows {', '.join(unknown) or 'none'} are not named in the picture, "
                             f"and {', '.join(missing) or 'none'} are not in the layout")
    return {label: (min(rows[row][0] for row in group), min(rows[row][1] for row in group),
                    max(rows[row][2] for row in group), max(rows[row][3] for row in group))
            for label, group in BLOCKS}


def layout_curve(gds, out, python=None):
    gds = need(gds, "layout of the slice (make all)")
    python = python or os.environ.get("PYTHON_EXE")
    if not python:
        raise DatasheetError("PYTHON_EXE (a Python with the klayout module) is not set")
    with tempfile.TemporaryDirectory() as work:
        raw, boxes_file = Path(work) / "raw.png", Path(work) / "boxes.json"
        done = subprocess.run([python, str(Path(__file__).with_name("layout_blocks.py")), str(gds), str(raw), str(boxes_file), "300"],
                              capture_output=True, text=True, env={**os.environ, "TMPDIR": work})
        if done.returncode != 0:
            raise DatasheetError(f"layout_blocks.py failed on {gds}: {done.stderr.strip()[-500:]}")
        boxes = json.loads(boxes_file.read_text())
        plt = pyplot()
        image = plt.imread(raw)
    rows = boxes["rows"]
    blocks = block_boxes(rows, gds)
    left, bottom, right, top = boxes["shown"]
    width, height = boxes["whole"][2] - boxes["whole"][0], boxes["whole"][3] - boxes["whole"][1]
    figure, axes = plt.subplots(figsize=(6.0, 6.6))
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="antialiased")
    label_x = right + 0.08 * width
    rows_right = max(box[2] for box in rows.values())
    for label, (x0, y0, x1, y1) in blocks.items():
        axes.add_patch(plt.Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="black", linewidth=1.0))
        axes.annotate(label, xy=(x1, (y0 + y1) / 2), xytext=(label_x, (y0 + y1) / 2), fontsize=8, va="center",
                      arrowprops={"arrowstyle": "-", "linewidth": 0.6, "color": "black"}, annotation_clip=False)
    axes.add_patch(plt.Rectangle((rows_right + 1, bottom), right - rows_right - 1, top - bottom, fill=False,
                                 edgecolor="black", linewidth=1.0, linestyle="--"))
    axes.annotate("metal4 spines and ports", xy=((rows_right + right) / 2, top), xytext=(label_x, top - 0.02 * height),
                  fontsize=8, va="center", arrowprops={"arrowstyle": "-", "linewidth": 0.6}, annotation_clip=False)
    axes.set_xlim(left, right + 1.05 * width)
    axes.set_ylim(bottom, top)
    axes.set_aspect("equal")
    axes.set_xticks([0, 100, 200])
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    for side in ("top", "right"):
        axes.spines[side].set_visible(False)
    save(plt, figure, out / FILES["layout"])
    return (f"The drawn integrator slice ({boxes['cell']}, {width:.0f} by {height:.0f} um) from the GDS that make all "
            f"builds, with its rows grouped into blocks. The channels between the rows hold each net's metal3 track.")


# text

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + list(rows):
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return "\n".join(lines)


def timing_rows(runs, root):
    folder = corner_folders(runs, "joist_tally", "slice_timing", ["tt"])["tt"]
    crossing_ns = read_figures(folder / "run.log", ["steering_crossing_ns"])["steering_crossing_ns"]
    delays = spice_params(root / "cells" / "logic_delays.sp")
    names = ("logic_code_typ_max", "logic_code_slow_max", "logic_code_fast_min")
    missing = [name for name in names if name not in delays]
    if missing:
        raise DatasheetError(f"cells/logic_delays.sp: no {', '.join(missing)}")
    period = patterns.BIT_PERIOD
    window = patterns.WINDOW
    return [
        ("Bit clock", f"{1e-6 / period:.1f} MHz (T = {period * 1e9:.3f} ns)", "clk"),
        ("Window", f"{patterns.SLOTS} bit cycles, {window * 1e9:.2f} ns", "conversion rate {:.1f} MS/s".format(1e-6 / window)),
        ("t_w, clock edge to slot edge, typical", f"{patterns.TYPICAL_T_W * 1e9:.2f} ns",
         "set where the first and the last slot weigh the same in the digitizer codes at tt, and kept by every testbench at every corner"),
        ("Steering crossing after the clock edge, typical", f"{crossing_ns:.3f} ns",
         "slice_timing bench at tt, " + simulated(folder, "slice_timing", "schematic") + ", and the window_edge row covers every corner"),
        ("Latency", f"{figures.LATENCY} windows",
         f"the code of window n is loaded on the clock edge that starts window n + {figures.LATENCY}"),
        ("clk to code, code_valid, code_src",
         f"{delays['logic_code_fast_min'] * 1e9:.2f} to {delays['logic_code_slow_max'] * 1e9:.2f} ns "
         f"({delays['logic_code_typ_max'] * 1e9:.2f} ns typical)",
         "routed logic, the fast library's earliest to the slow library's latest (cells/logic_delays.sp)"),
        ("code_valid", "low for 2 codes", "the first two codes after rst_n is released are not flagged valid"),
        ("code_src", "0 = A, 1 = B", "A integrates the even windows, the first window after reset included"),
    ]


def pending_text(root):
    path = need(root / "signoff" / "pending", "pending list")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        items.append(f"``{key}``\n   {reason.strip()}")
    return "\n\n".join(items) if items else "The pending list is empty."


CURVES = {
    "codes": codes_curve,
    "integrator_inl": linearity_curve,
    "opamp_loop": loop_curve,
    "comparator": comparator_curve,
    "enob": enob_curve,
}


def build(runs, out, gds, root=ROOT, only=None, python=None):
    """Writes the datasheet and its curves into out, or with only the named curves alone."""
    runs, out = Path(runs), Path(out)
    if not runs.is_dir():
        raise DatasheetError(f"no run folders at {runs}")
    specs, corners = read_config(root / "signoff" / "joist_tally.toml", root)
    names = list(CURVES) + ["layout"]
    unknown = [name for name in (only or []) if name not in names]
    if unknown:
        raise DatasheetError(f"no curve named {', '.join(unknown)} (curves: {', '.join(names)})")
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as work:
        work = Path(work)
        captions, errors = {}, []
        for name in only or names:
            try:
                if name == "layout":
                    captions[name] = layout_curve(gds, work, python)
                else:
                    captions[name] = CURVES[name](runs, specs, corners, work)
            except DatasheetError as error:
                errors.append(f"{name}: {error}")
        if errors:
            raise DatasheetError("\n".join(errors))
        if not only:
            figures_text = "\n\n".join(
                f".. figure:: {FILES[name]}\n   :width: 90%\n\n   {caption}"
                for name, caption in captions.items())
            area, drc, lvs, slice_verdict = slice_facts(runs)
            table = results(runs, root)
            comparison = comparison_rows(table, read_enob(runs, corners_of(specs, "model_enob", corners)))
            header = ("Row", "Limit", "Worst", "At", "Every figure", "Simulated", "Status")
            text = string.Template(need(TEMPLATE, "datasheet template").read_text()).substitute(
                runs=runs,
                ports=list_table(("Port", "Direction", "Level", "Function"), port_rows(root), (14, 10, 10, 66)),
                timing=list_table(("Item", "Value", "Note"), timing_rows(runs, root), (28, 22, 50)),
                results=list_table(header, table, (16, 12, 8, 9, 30, 14, 11)),
                comparison=list_table(("Figure", "Published design", "joist-tally"), comparison, (20, 35, 45)),
                slice_area=f"{area:,.0f}", slice_drc=drc, slice_lvs=lvs, slice_verdict=f"SIGNOFF {slice_verdict}",
                curves=figures_text, pending=pending_text(root))
            (work / "datasheet.rst").write_text(text)
        written = sorted(work.iterdir())
        for path in written:
            os.replace(path, out / path.name)
    return [out / path.name for path in written]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Builds the datasheet and its curves from the sign-off run folders.")
    parser.add_argument("--runs", default="build/signoff", help="folder holding joist_tally/ and int_slice/ run folders")
    parser.add_argument("--out", default="doc", help="folder for datasheet.rst and the curves")
    parser.add_argument("--gds", default="build/gds/int_slice.gds", help="the drawn slice")
    parser.add_argument("--only", action="append", metavar="CURVE",
                        help="build only this curve, and no text (repeat for more)")
    arguments = parser.parse_args(argv)
    try:
        written = build(arguments.runs, arguments.out, arguments.gds, only=arguments.only)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
