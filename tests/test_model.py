import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from joist_tally import model, model_bench, patterns, sweep
from joist_tally.model_bench import BenchError


def ideal(**changes):
    values = dict(polynomial=(0.0, 0.1), residue=0.0, opamp_gain=1e12, time_constant_slots=9.4, window_shift=0.0, offset_ab=0.0,
                  reference=0.5, unit_capacitance=3e-15, unit_sigma=0.0, top_plate_capacitance=(sum(model.BIT_UNITS) + 1) * 3e-15,
                  temperature=1e-9, comparator_offset=0.0, comparator_noise=0.0)
    values.update(changes)
    return model.Parameters(**values)


# quantizer and ENOB

def test_ideal_quantizer_gives_seven_bits():
    # A full-scale sine on an ideal 7-bit quantizer gives 7 bits, less about 0.02 because its peaks
    # touch the end codes.
    for cycles in model_bench.ENOB_CYCLES:
        frequency = model.coherent_frequency(cycles, model_bench.ENOB_SAMPLES)
        assert model.sine_enob(ideal(), frequency, model_bench.ENOB_SAMPLES) == pytest.approx(7.0, abs=0.05)


def test_interleave_offset_of_one_lsb_costs_one_bit():
    # A/B offset d adds (d/2)^2 to the quantization's 1/12 LSB^2: sqrt(1/12 + 1/4) is twice sqrt(1/12).
    parameters = ideal()
    frequency = model.coherent_frequency(1021, model_bench.ENOB_SAMPLES)
    one = model.sine_enob(replace(parameters, offset_ab=model.lsb(parameters)), frequency, model_bench.ENOB_SAMPLES)
    two = model.sine_enob(replace(parameters, offset_ab=2 * model.lsb(parameters)), frequency, model_bench.ENOB_SAMPLES)
    assert one == pytest.approx(6.0, abs=0.1)
    assert two == pytest.approx(7 - math.log2(math.sqrt(1 / 12 + 1) / math.sqrt(1 / 12)), abs=0.1)


def test_enob_is_unbounded_for_a_perfect_sine():
    samples = np.sin(2 * math.pi * 3 / 64 * np.arange(64))
    with pytest.raises(model.ModelError):
        model.enob(samples, 3, 64)


def test_sar_search_matches_the_ideal_transfer():
    parameters = ideal()
    step = model.lsb(parameters)
    held = (np.arange(-70, 70) + 0.3) * step
    codes = model.convert(held, model.bit_weights(parameters), parameters)
    assert list(codes) == [min(max(math.floor(value / step + 1e-9) + 64, 0), 127) for value in held]


def test_gain_error_moves_a_code_by_its_amount_and_sign():
    parameters = ideal()
    step = model.lsb(parameters)
    integral = 32.5 * step / 0.1
    averages = np.full((1, patterns.SLOTS), integral / patterns.SLOTS)
    weights = model.bit_weights(parameters)
    for sign, shift in ((1, 3), (-1, -3)):
        base = model.convert(model.held_samples(sign * averages, parameters), weights, parameters)[0]
        higher = replace(parameters, polynomial=(0.0, 0.11))
        moved = model.convert(model.held_samples(sign * averages, higher), weights, parameters)[0]
        assert base == (96 if sign > 0 else 31)
        assert moved - base == shift


def test_comparator_offset_shifts_codes_down():
    parameters = ideal()
    step = model.lsb(parameters)
    held = np.array([10.5 * step])
    weights = model.bit_weights(parameters)
    assert model.convert(held, weights, parameters)[0] == 74
    assert model.convert(held, weights, replace(parameters, comparator_offset=-2 * step))[0] == 72


def test_larger_unit_sigma_spreads_the_weights():
    parameters = ideal(unit_sigma=0.01)
    draws = model.unit_draws(parameters, np.random.default_rng(5))
    assert np.std(draws / parameters.unit_capacitance - 1) == pytest.approx(0.01, rel=0.2)
    weights = model.bit_weights(parameters, draws)
    assert not np.allclose(weights, model.bit_weights(parameters))


def test_ktc_of_half_a_picofarad():
    assert model.ktc_sigma(ideal(top_plate_capacitance=0.5e-12, temperature=300.0)) == pytest.approx(128.7e-6, rel=0.01)


# DAC read from its netlist

DAC = Path(__file__).resolve().parent.parent / "cells" / "sar_dac.sp"


def test_dac_structure_of_the_cell():
    assert model_bench.dac_structure(DAC.read_text()) == ((64, 32, 16, 8, 4, 2, 1), 1, 1.4, 1.4)


def test_dac_structure_follows_a_changed_group():
    text = DAC.read_text().replace("xu5 top bot5 dac_units32", "xu5 top bot5 dac_units16")
    assert model_bench.dac_structure(text)[0] == (64, 16, 16, 8, 4, 2, 1)


def test_dac_structure_garbled_fails():
    text = DAC.read_text()
    for garbled in (text.replace(".subckt dac_side", ".subckt dac_half"),
                    text.replace("xu4 top bot4 dac_units16", "xu4 top bot9 dac_units16"),
                    text.replace("cap_cmim w=1.4u", "cap_cmim w=?")):
        with pytest.raises(BenchError):
            model_bench.dac_structure(garbled)


def test_group_of_half_its_units_costs_codes():
    parameters = ideal()
    broken = replace(parameters, bit_units=(64, 16, 16, 8, 4, 2, 1))
    frequency = model.coherent_frequency(1021, model_bench.ENOB_SAMPLES)
    assert model.sine_enob(broken, frequency, model_bench.ENOB_SAMPLES) < 5.5 < model.sine_enob(parameters, frequency, model_bench.ENOB_SAMPLES)


# window integral

def test_constant_level_gives_its_own_slot_average():
    points = patterns.level_points([0.4] * 16, 3e-9, rest=0.4)
    assert np.allclose(model.slot_averages(points, 3e-9, 2), 0.4)


def test_single_impulse_lands_in_its_slot():
    levels = [-0.4] * 8
    levels[0] = 0.4
    averages = model.slot_averages(patterns.level_points(levels, 3e-9), 3e-9, 1)[0]
    # The 200 ps edges are centred on the slot bounds, so an edge moves an eighth of its 200 ps times
    # the step between the two slots. Slot 0 has one at either end.
    assert averages[0] == pytest.approx(0.4 - 2 * 0.8 * 200e-12 / 8 / patterns.BIT_PERIOD, abs=1e-6)
    assert averages[1] == pytest.approx(-0.4 + 0.8 * 200e-12 / 8 / patterns.BIT_PERIOD, abs=1e-6)
    assert np.allclose(averages[2:], -0.4)


def test_finite_opamp_gain_weighs_early_slots_less():
    weights = model.slot_weights(ideal(opamp_gain=100.0, time_constant_slots=10.0))
    assert weights[0] < weights[-1] < 1
    assert weights[0] == pytest.approx(math.exp(-7.5 / 1000), rel=1e-9)


def test_residue_reaches_the_same_integrator_only():
    effective = model.effective_integrals([1.0, 0.0, 0.0, 0.0], ideal(residue=0.1))
    assert list(effective) == pytest.approx([1.0, 0.0, 0.1, 0.0])


def test_window_response_follows_the_window_sinc():
    parameters = ideal()
    for frequency in (1e6, 15.6e6, 31.2e6):
        expected = patterns.SLOTS * abs(math.sin(math.pi * frequency * model.WINDOW) / (math.pi * frequency * model.WINDOW))
        assert model.window_response(frequency, parameters) == pytest.approx(expected, rel=1e-6)


# parameter fit

def synthetic_reads(gain=0.106, residue=0.01, opamp_gain=800.0, shift=-0.08e-9, polynomial=(-0.003, 0.104, 0.0, -0.0004)):
    levels = model_bench.calibration_levels(0.6)
    points = patterns.level_points(levels, model_bench.FIRST_EDGE, rest=model_bench.CALIBRATION_REST)
    windows = model_bench.calibration_windows()
    truth = ideal(polynomial=polynomial, residue=residue, opamp_gain=opamp_gain, time_constant_slots=1 / gain, window_shift=shift)
    integrals = model.window_integrals(model.pattern_averages(points, model_bench.FIRST_EDGE, windows, truth), truth)
    effective = model.effective_integrals(integrals, truth)
    start = np.zeros(windows)
    held = np.zeros(windows)
    for index in range(windows):
        start[index] = residue * held[index - 2] if index >= 2 else 0.0
        held[index] = start[index] + gain * integrals[index]
    reads = {"start": start, "held": held, "plates": model.top_plates(effective, truth), "opamp_input": -held / opamp_gain}
    return reads, points, windows


@pytest.mark.parametrize("shift", [-0.08e-9, 0.12e-9])
def test_fit_recovers_known_path(shift):
    reads, points, windows = synthetic_reads(shift=shift)
    fit = model_bench.fit_path(reads, points, windows)
    assert fit["window_shift"] == pytest.approx(shift, abs=2e-12)
    assert fit["opamp_gain"] == pytest.approx(800.0, rel=1e-6)
    assert fit["time_constant_slots"] == pytest.approx(1 / 0.106, rel=1e-3)
    assert fit["residue"] == pytest.approx(0.01, abs=1e-6)
    assert fit["polynomial"] == pytest.approx((-0.003, 0.104, 0.0, -0.0004), abs=2e-5)


def test_fit_needs_enough_windows():
    reads, points, windows = synthetic_reads()
    short = {name: values[:5] for name, values in reads.items()}
    with pytest.raises(BenchError):
        model_bench.fit_integrator(short, model.slot_averages(points, model_bench.FIRST_EDGE, 5))


# worst picks, both orders

def test_worst_enob_is_the_lowest_in_either_order():
    assert model_bench.worst(({1e6: 6.2, 31e6: 5.9})) == (31e6, 5.9)
    assert model_bench.worst(({31e6: 5.9, 1e6: 6.2})) == (31e6, 5.9)


def test_worst_difference_in_either_order_and_sign():
    assert model_bench.worst_difference([0.10, 0.20], [0.101, 0.23]) == pytest.approx(0.03)
    assert model_bench.worst_difference([0.20, 0.10], [0.23, 0.101]) == pytest.approx(0.03)
    assert model_bench.worst_difference([0.20, 0.10], [0.17, 0.101]) == pytest.approx(0.03)


def test_least_step_in_either_order():
    def code(text, value):
        return sweep.Code(patterns.slots(text), "A", "empty", value)
    counts = [code("0" * (8 - count) + "1" * count, 10 * count) for count in range(9)]
    close = [code("00000011", 22), code("00000111", 29)]
    for order in (counts + close, close[::-1] + counts[::-1]):
        step, below, above = sweep.least_step(order)
        assert (step, below.value, above.value) == (7, 22, 29)


# missing or garbled inputs

def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_waveforms(tmp_path / "path.txt")


def write_table(path, rows, names=("time",) + model_bench.PATH_COLUMNS):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_garbled_waveforms_fail(tmp_path):
    good = [[index * 1e-9] + [1.0] * len(model_bench.PATH_COLUMNS) for index in range(20)]
    write_table(tmp_path / "good.txt", good)
    assert len(model_bench.read_waveforms(tmp_path / "good.txt")["time"]) == 20
    garbled = [row[:] for row in good]
    garbled[5][3] = "nan"
    write_table(tmp_path / "nan.txt", garbled)
    with pytest.raises(BenchError):
        model_bench.read_waveforms(tmp_path / "nan.txt")
    (tmp_path / "word.txt").write_text((tmp_path / "good.txt").read_text().replace("1.0", "one", 1))
    with pytest.raises(BenchError):
        model_bench.read_waveforms(tmp_path / "word.txt")
    write_table(tmp_path / "columns.txt", [row[:-1] for row in good], ("time",) + model_bench.PATH_COLUMNS[:-1])
    with pytest.raises(BenchError):
        model_bench.read_waveforms(tmp_path / "columns.txt")


def test_short_run_fails(tmp_path):
    rows = [[index * 1e-9] + [1.0] * len(model_bench.PATH_COLUMNS) for index in range(20)]
    write_table(tmp_path / "short.txt", rows)
    with pytest.raises(BenchError):
        model_bench.window_reads(model_bench.read_waveforms(tmp_path / "short.txt"), 7)


def test_printed_values_must_be_there_once_and_numbers():
    assert model_bench.printed("gain = 2.5\n", ["gain"]) == {"gain": 2.5}
    for text in ("", "gain = 2.5\ngain = 2.6\n", "gain = fast\n", "gain = nan\n"):
        with pytest.raises(BenchError):
            model_bench.printed(text, ["gain"])


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    model_bench.save_parameters(tmp_path, ideal())
    assert model_bench.load_parameters(path) == ideal()
    path.write_text(path.read_text().replace('"residue"', '"remainder"'))
    with pytest.raises(BenchError):
        model_bench.load_parameters(path)
    with pytest.raises(BenchError):
        model_bench.load_parameters(tmp_path / "none.json")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["enob"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_run_log_is_not_read(tmp_path, monkeypatch):
    log = "Note: Transient op started\nreference_v = 0.54\n"

    class Finished:
        returncode = 0

    def fake_run(command, cwd, env, stdout, stderr):
        stdout.write(log)
        return Finished()

    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    monkeypatch.setattr(model_bench, "pdk_file", lambda relative: tmp_path / "spiceinit")
    (tmp_path / "spiceinit").write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n")
    with pytest.raises(BenchError):
        model_bench.run_ngspice(deck, tmp_path)


# pattern sweep

def test_sweep_of_an_ideal_path_steps_by_one_impulse():
    # 0.4 V a side of zero moves u by 0.8 volt-slots an impulse, so a slope of 0.109 V a volt-slot
    # steps 87.2 mV, 11.2 LSB of 7.8 mV
    parameters = ideal(polynomial=(0.0, 0.109))
    step, below, above = sweep.least_step(sweep.pattern_codes(parameters))
    assert 10 <= step <= 12
    assert sum(above.pattern) == sum(below.pattern) + 1


def test_sweep_document_names_its_generator():
    summary = sweep.corner_summary("tt", ideal(polynomial=(0.0, 0.109)))
    text = sweep.document([summary], [("slow", "can't read model parameters")])
    assert "generated by `make sweep`" in text
    assert "No codes at slow" in text
