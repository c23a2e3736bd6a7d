"""Command benches of the model: block runs at the corner, then the model's ENOB or its agreement with the transistors."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from . import model, patterns
from .patterns import BIT_PERIOD, SLOTS, TYPICAL_T_W

ROOT = Path(__file__).resolve().parent.parent

# Path run: windows from edge 3, one level a window, A in the even ones. The first window is only a
# lead-in. A enters it straight from the reset that rst_n forced, and at cold its start sat 10 mV
# from where a regular reset leaves it, so every integrator's judged window follows a regular reset.
LEAD_IN = 1
FIRST_EDGE = 3 * BIT_PERIOD
READ_AFTER = 1.5 * BIT_PERIOD
START_BEFORE = 100e-12
CALIBRATION_FILL = (-1.0, 2 / 3, 1.0, -2 / 3, -1 / 3, 0.0, 1 / 3)
CALIBRATION_REST = 0.0
CALIBRATION_REACH = 1.12
INTEGRATING_UNITS = 4
FIT_ORDER = 3
SHIFT_RANGE = (-0.5e-9, 0.5e-9)

# Eight-slot patterns of the agreement run after an empty lead-in window, counts 0 and 8 first, with
# impulses in the first and the last slot among them. The pins rest at the empty level before it.
AGREEMENT_PATTERN = tuple(patterns.slots(text) for text in (
    "00000000", "11111111", "10000000", "01111111", "10000001",
    "11111100", "00100101", "10110101", "11110000",
))

# Interleave offset of A less B on the held top plates, in LSB. Both figures come from the
# held_difference_lsb of the interleave bench's ten fixed-seed mismatch samples (tt, extracted slice)
# of the slice whose nulling resistors were all rsil: the worst, 0.59 LSB in sample 9, and their rms,
# 0.36 LSB. The present slice gives 0.53 LSB and 0.29 LSB rms, so these are the larger.
OFFSET_WORST_LSB = 0.59
OFFSET_SPREAD_LSB = 0.36
SPREAD_PARTS = 200
ENOB_LIMIT = 5.5

# coherent sine: cycles in ENOB_SAMPLES windows, the last just below half the window rate
ENOB_SAMPLES = 4096
ENOB_CYCLES = (101, 1021, 1531, 2047)

# the kit's matching of one cmim: sigma of C is this share over the square root of its area in um2
KIT_MIM_MODEL = "libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
DAC_UNIT = re.compile(r"^\s*xcu\s+top\s+bottom\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.M | re.I)
KIT_MIM_MATCHING = re.compile(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([\d.eE+-]+)\s*,")


class BenchError(RuntimeError):
    """A block run failed or its output can't be read."""


# runs

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff sim")
    return {name: os.environ[name] for name in names}


def pdk_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / relative
    if not path.is_file():
        raise BenchError(f"the kit's {relative} is missing under {root}")
    return path


def write_deck(folder, name, template, header, netlist):
    """The template's title line, then the corner's header and the slice's netlist, then its body."""
    text = (ROOT / "benches" / template).read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    return deck


# A failed operating point that ngspice quietly replaces by a transient one, and any error, void a run.
FAILURES = ("Error", "error:", "Transient op", "transient fallback", "Timestep too small", "timestep too small", "simulation(s) aborted")


def run_ngspice(deck, folder):
    folder = Path(folder)
    shutil.copy(pdk_file("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    log = folder / f"{Path(deck).stem}.log"
    kit = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=kit, stdout=handle, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise BenchError(f"can't run ngspice: {error.strerror}") from None
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice stopped with status {status} on {deck} (see {log})")
    found = [word for word in FAILURES if word in text]
    if found:
        raise BenchError(f"{deck}: the log reports {found[0]!r} (see {log})")
    return text


def printed(text, names):
    """Values of 'name = number' lines, each of which must be there once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name} was printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {found[0]}")
    return values


PATH_COLUMNS = ("v(out_a_p)", "v(out_a_n)", "v(out_b_p)", "v(out_b_n)", "v(top_p)", "v(top_n)", "v(vrefp)", "v(vrefn)",
                "v(xint.xa.ip)", "v(xint.xa.in)", "v(xint.xb.ip)", "v(xint.xb.in)")


def read_waveforms(path, columns=PATH_COLUMNS):
    """wrdata's table with one time column: {column: array}, time under 'time'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    if names != ["time", *columns]:
        raise BenchError(f"{path} has the columns {names}, not time and {list(columns)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 10:
        raise BenchError(f"{path} has no complete table")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path} has a value that is not finite or times out of order")
    return {name: table[:, index] for index, name in enumerate(names)}


def source_lines(points, stop):
    """The two pattern sources, open-circuit about 1.35 V, and the run's stop time."""
    lines = []
    for name, sign in (("src_p", 1), ("src_n", -1)):
        body = " ".join(f"{time:.6e} {patterns.COMMON_MODE + sign * volts:.6f}" for time, volts in points)
        lines.append(f"vpattern_{name[-1]} {name} 0 pwl({body})")
    lines.append(f".csparam stop_cs={stop:.6e}")
    return "\n".join(lines) + "\n"


def window_reads(waveforms, windows, first_edge=FIRST_EDGE):
    """Per window: start and held output of the integrator that took it, held top plates, op-amp input."""
    time = waveforms["time"]
    window = SLOTS * BIT_PERIOD
    if time[-1] < first_edge + windows * window + READ_AFTER:
        raise BenchError(f"the run ends at {time[-1]:.3e} s, before the last window is held")

    def difference(positive, negative, at):
        return np.interp(at, time, waveforms[positive]) - np.interp(at, time, waveforms[negative])

    reads = {"start": [], "held": [], "plates": [], "opamp_input": []}
    for index in range(windows):
        side = "a" if index % 2 == 0 else "b"
        begin = first_edge + index * window - START_BEFORE
        read = first_edge + (index + 1) * window + READ_AFTER
        reads["start"].append(difference(f"v(out_{side}_p)", f"v(out_{side}_n)", begin))
        reads["held"].append(difference(f"v(out_{side}_p)", f"v(out_{side}_n)", read))
        reads["plates"].append(difference("v(top_p)", "v(top_n)", read))
        reads["opamp_input"].append(difference(f"v(xint.x{side}.ip)", f"v(xint.x{side}.in)", read))
    return {name: np.array(values) for name, values in reads.items()}


def transient(folder, name, points, windows, header, netlist):
    stop = FIRST_EDGE + windows * SLOTS * BIT_PERIOD + 2 * BIT_PERIOD
    (Path(folder) / "sources.sp").write_text(f"* {name}: generated by joist_tally.model_bench\n" + source_lines(points, stop))
    deck = write_deck(folder, name, "model_path.sp", header, netlist)
    run_ngspice(deck, folder)
    written, target = Path(folder) / "path.txt", Path(folder) / f"{name}.txt"
    if not written.is_file():
        raise BenchError(f"the {name} run wrote no {written}")
    written.replace(target)
    return read_waveforms(target)


def calibration_levels(scale):
    return [CALIBRATION_REST] * SLOTS * LEAD_IN + [fill * scale for fill in CALIBRATION_FILL for _ in range(SLOTS)]


def calibration_windows():
    return LEAD_IN + len(CALIBRATION_FILL)


# parameters

def fit_integrator(reads, averages, window_shift=0.0):
    """Op-amp gain, integrator time constant, residue and the top-plate polynomial for one window
    edge, from every window after the lead-in."""
    judged = slice(LEAD_IN, None)
    held, start, plates = reads["held"], reads["start"], reads["plates"]
    if len(held[judged]) < FIT_ORDER + 3:
        raise BenchError(f"{len(held[judged])} windows can't fit a polynomial of order {FIT_ORDER}, the residue and the window edge")

    slope = np.polyfit(held[judged], reads["opamp_input"][judged], 1)[0]
    if slope == 0:
        raise BenchError("the op-amp input does not follow the output, so its gain can't be read")
    opamp_gain = 1 / abs(slope)

    residue = np.polyfit(held[:-2], start[2:], 1)[0]

    # The slot weights depend on the time constant that they help to fit; a few passes settle it.
    integrated = (held - start)[judged]
    time_constant = np.ptp(averages.sum(axis=1)[judged]) / np.ptp(integrated)
    for _ in range(3):
        trial = model.PathParameters(polynomial=(0.0, 1.0), residue=residue, opamp_gain=opamp_gain,
                                     time_constant_slots=time_constant, window_shift=window_shift)
        integrals = model.window_integrals(averages, trial)
        gain = np.polyfit(integrals[judged], integrated, 1)[0]
        if gain <= 0:
            raise BenchError("the integrated output does not rise with the input")
        time_constant = 1 / gain

    effective = model.effective_integrals(integrals, trial)[judged]
    polynomial = np.polynomial.polynomial.polyfit(effective, plates[judged], FIT_ORDER)
    fit_error = plates[judged] - np.polynomial.polynomial.polyval(effective, polynomial)
    return {"opamp_gain": opamp_gain, "residue": residue, "time_constant_slots": time_constant, "window_shift": window_shift,
            "polynomial": tuple(float(value) for value in polynomial), "fit_error_mv": 1000 * float(np.max(np.abs(fit_error))),
            "fit_rms_mv": 1000 * float(np.sqrt(np.mean(fit_error ** 2))),
            "plates_low_v": float(plates[judged].min()), "plates_high_v": float(plates[judged].max())}


def fit_path(reads, points, windows):
    """The fit of fit_integrator at the window edge that leaves the least error. Neighbouring windows
    hold different levels, so an edge off the pattern's own moves charge between them."""
    def fit(shift):
        averages = model.slot_averages(points, FIRST_EDGE, windows, TYPICAL_T_W + shift)
        return fit_integrator(reads, averages, shift)

    best = min((fit(shift) for shift in np.linspace(*SHIFT_RANGE, 41)), key=lambda result: result["fit_rms_mv"])
    step = (SHIFT_RANGE[1] - SHIFT_RANGE[0]) / 40
    for _ in range(3):
        best = min((fit(shift) for shift in np.linspace(best["window_shift"] - step, best["window_shift"] + step, 11)),
                   key=lambda result: result["fit_rms_mv"])
        step /= 5
    if best["window_shift"] in SHIFT_RANGE:
        raise BenchError(f"the window edge fit ends at the edge of its range, {best['window_shift']:.3e} s")
    return best


def subcircuits(text):
    """{name: [(child, nodes), ...]} of a SPICE file's subcircuits, x instances only."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            current.append((nodes[-1], nodes[:-1]))
    return found


def dac_structure(text):
    """Units on each bottom-plate bus of one DAC side, read from the DAC's subcircuits: (units of bits
    6 to 0, units on vrefn, unit width and length in um)."""
    cells = subcircuits(text)
    match = DAC_UNIT.search(text)
    if "dac_unit" not in cells or "dac_side" not in cells or not match:
        raise BenchError("the DAC netlist lacks dac_unit, dac_side or the unit's cap_cmim")

    def units(name):
        if name == "dac_unit":
            return 1
        return sum(units(child) for child, _ in cells.get(name, ()) if child in cells)

    bits, terminating = [0] * model.BITS, 0
    for child, nodes in cells["dac_side"]:
        count = units(child) if child in cells else 0
        if not count:
            continue
        if nodes[0] != "top" or len(nodes) != 2:
            raise BenchError(f"DAC units {child} on {nodes} do not hang between top and one bottom plate")
        bus = re.fullmatch(r"bot(\d)", nodes[1])
        if bus and int(bus[1]) < model.BITS:
            bits[model.BITS - 1 - int(bus[1])] += count
        elif nodes[1] == "vrefn":
            terminating += count
        else:
            raise BenchError(f"DAC units {child} sit on {nodes[1]}, which is no bit's bottom plate")
    return tuple(bits), terminating, float(match[1]), float(match[2])


def unit_sigma(width_um, length_um):
    """Relative sigma of one DAC unit from the kit's cmim matching and the unit's drawn area."""
    kit = KIT_MIM_MATCHING.search(pdk_file(KIT_MIM_MODEL).read_text())
    if not kit:
        raise BenchError("the kit's cmim matching (cap_carea_mm) was not found")
    return float(kit[1]) / math.sqrt(width_um * length_um)


def path_parameters(folder, header, netlist, report):
    """The integrator path's parameters from its own run at this corner."""
    folder = Path(folder)

    # Input levels that take the top plates past both ends of their +-0.5 V at this corner's
    # R_in C_int. The switch and the op-amp add about 0.45 kohm to R_in.
    text = run_ngspice(write_deck(folder, "input", "model_input.sp", header, netlist), folder)
    inputs = printed(text, ("input_resistor_ohm", "integrating_unit_f"))
    if min(inputs.values()) <= 0:
        raise BenchError(f"the input run gave R_in {inputs['input_resistor_ohm']} ohm and C_int {inputs['integrating_unit_f']} F")
    time_constant = (inputs["input_resistor_ohm"] + 450) * INTEGRATING_UNITS * inputs["integrating_unit_f"]
    levels = calibration_levels(CALIBRATION_REACH * model.FULL_RANGE / 2 / SLOTS * time_constant / BIT_PERIOD)

    points = patterns.level_points(levels, FIRST_EDGE, rest=CALIBRATION_REST)
    waveforms = transient(folder, "path", points, calibration_windows(), header, netlist)
    reads = window_reads(waveforms, calibration_windows())
    fit = fit_path(reads, points, calibration_windows())
    report(f"integrator path: top plates {fit['plates_low_v']:.4f} to {fit['plates_high_v']:.4f} V over {len(CALIBRATION_FILL)} windows, "
           f"polynomial fit within {fit['fit_error_mv']:.3f} mV")
    if fit["plates_low_v"] > -0.5 or fit["plates_high_v"] < 0.5:
        raise BenchError(f"the path run's top plates span {fit['plates_low_v']:.3f} to {fit['plates_high_v']:.3f} V, "
                         "short of the +-0.5 V that the polynomial must cover")
    return model.PathParameters(polynomial=fit["polynomial"], residue=fit["residue"], opamp_gain=fit["opamp_gain"],
                                time_constant_slots=fit["time_constant_slots"], window_shift=fit["window_shift"])


def converter_parameters(folder, header, netlist, path, temperature_c, report):
    """The path's parameters with the DAC's, the references' and the comparator's at this corner."""
    folder = Path(folder)
    text = run_ngspice(write_deck(folder, "comparator", "model_comparator.sp", header, netlist), folder)
    blocks = printed(text, ("reference_v", "preamp_rest_v", "top_plate_f", "unit_f", "preamp_gain", "onoise_total"))
    if blocks["preamp_gain"] >= 0 or blocks["top_plate_f"] <= 0 or blocks["unit_f"] <= 0:
        raise BenchError(f"comparator run gave a gain of {blocks['preamp_gain']} and capacitances {blocks['top_plate_f']}, {blocks['unit_f']} F")
    comparator_offset = -blocks["preamp_rest_v"] / blocks["preamp_gain"]
    comparator_noise = blocks["onoise_total"] / abs(blocks["preamp_gain"])
    report(f"comparator noise {1000 * comparator_noise:.3f} mV rms is an estimate from .noise of the preamplifier, "
           "because ngspice has no periodic noise analysis and its devices are silent in transient")

    bit_units, terminating_units, width, length = dac_structure((ROOT / "cells" / "sar_dac.sp").read_text())
    lsb_nominal = 2 * blocks["reference_v"] * blocks["unit_f"] * bit_units[-1] / blocks["top_plate_f"]
    return model.Parameters(
        **asdict(path), offset_ab=OFFSET_WORST_LSB * lsb_nominal,
        reference=blocks["reference_v"], unit_capacitance=blocks["unit_f"], unit_sigma=unit_sigma(width, length),
        top_plate_capacitance=blocks["top_plate_f"], temperature=temperature_c + 273.15,
        comparator_offset=comparator_offset, comparator_noise=comparator_noise,
        bit_units=bit_units, terminating_units=terminating_units)


def print_path_parameters(path):
    figures = {
        "integrator_gain": path.polynomial[1],
        "time_constant_slots": path.time_constant_slots,
        "window_shift_ns": 1e9 * path.window_shift,
        "opamp_gain": path.opamp_gain,
        "reset_residue_pct": 100 * path.residue,
        "path_offset_mv": 1000 * path.polynomial[0],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def print_parameters(parameters):
    lsb = model.lsb(parameters)
    figures = {
        "path_inl_pct": model.integrator_inl_pct(parameters),
        "reference_v": parameters.reference,
        "lsb_mv": 1000 * lsb,
        "unit_ff": 1e15 * parameters.unit_capacitance,
        "unit_sigma_pct": 100 * parameters.unit_sigma,
        "top_plate_ff": 1e15 * parameters.top_plate_capacitance,
        "ktc_noise_mv": 1000 * model.ktc_sigma(parameters),
        "comparator_offset_mv": 1000 * parameters.comparator_offset,
        "comparator_noise_estimate_mv": 1000 * parameters.comparator_noise,
        "offset_ab_lsb": parameters.offset_ab / lsb,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def save_parameters(folder, parameters):
    (Path(folder) / "parameters.json").write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load_parameters(path):
    try:
        values = json.loads(Path(path).read_text())
        values["polynomial"] = tuple(values["polynomial"])
        values["bit_units"] = tuple(values["bit_units"])
        return model.Parameters(**values)
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise BenchError(f"can't read model parameters from {path}: {error}") from None


# figures

def worst(results):
    """(key, value) of the lowest value."""
    return min(results.items(), key=lambda item: item[1])


def worst_difference(predicted, measured):
    return float(np.max(np.abs(np.asarray(predicted, float) - np.asarray(measured, float))))


def enob_figures(parameters, report):
    rate = 1 / model.WINDOW
    results = {}
    for cycles in ENOB_CYCLES:
        frequency = model.coherent_frequency(cycles, ENOB_SAMPLES, rate)
        results[frequency] = model.sine_enob(parameters, frequency, ENOB_SAMPLES)
        report(f"{frequency / 1e6:.3f} MHz: {results[frequency]:.3f} bits at {parameters.offset_ab / model.lsb(parameters):.2f} LSB of interleave offset")
    worst_frequency, worst_enob = worst(results)
    no_offset = replace(parameters, offset_ab=0.0)
    spread = np.random.default_rng([parameters.seed, 3]).standard_normal(SPREAD_PARTS) * OFFSET_SPREAD_LSB * model.lsb(parameters)
    parts = [model.sine_enob(replace(parameters, offset_ab=offset), worst_frequency, ENOB_SAMPLES) for offset in spread]
    curve = {f"enob_{frequency / 1e6:.3f}".replace(".", "p") + "mhz_bits": enob for frequency, enob in results.items()}
    return {
        **curve,
        "enob_bits": worst_enob,
        "worst_frequency_mhz": worst_frequency / 1e6,
        "enob_no_offset_bits": model.sine_enob(no_offset, worst_frequency, ENOB_SAMPLES),
        "enob_spread_median_bits": float(np.median(parts)),
        "parts_under_limit_pct": 100 * float(np.mean(np.array(parts) < ENOB_LIMIT)),
    }


def agreement_levels():
    windows = [(False,) * SLOTS] * LEAD_IN + list(AGREEMENT_PATTERN)
    return [patterns.PIN_SWING if slot else -patterns.PIN_SWING for window in windows for slot in window]


def agreement_figures(path, waveforms, points, report):
    windows = LEAD_IN + len(AGREEMENT_PATTERN)
    measured = window_reads(waveforms, windows)["plates"][LEAD_IN:]
    predicted = model.path_samples(model.pattern_averages(points, FIRST_EDGE, windows, path), path)[LEAD_IN:]
    for index, window in enumerate(AGREEMENT_PATTERN):
        text = "".join("1" if slot else "0" for slot in window)
        report(f"window {LEAD_IN + index} {'AB'[(LEAD_IN + index) % 2]} {text}: transistors {1000 * measured[index]:.2f} mV, "
               f"model {1000 * predicted[index]:.2f} mV")
    return {"difference_pct": 100 * worst_difference(predicted, measured) / model.FULL_RANGE,
            "difference_mean_mv": 1000 * float(np.mean(predicted - measured))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="model benches: block runs at the corner, then the model")
    parser.add_argument("bench", choices=("enob", "agreement"))
    arguments = parser.parse_args(argv)
    report = lambda line: print(line, flush=True)
    try:
        settings = environment()
        folder, header, netlist = settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
        path = path_parameters(folder, header, netlist, report)
        print_path_parameters(path)
        if arguments.bench == "enob":
            parameters = converter_parameters(folder, header, netlist, path, float(settings["SIGNOFF_TEMP"]), report)
            save_parameters(folder, parameters)
            print_parameters(parameters)
            figures = enob_figures(parameters, report)
        else:
            points = patterns.level_points(agreement_levels(), FIRST_EDGE)
            waveforms = transient(folder, "patterns", points, LEAD_IN + len(AGREEMENT_PATTERN), header, netlist)
            figures = agreement_figures(path, waveforms, points, report)
    except (BenchError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
