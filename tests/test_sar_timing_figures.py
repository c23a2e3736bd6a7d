import math

import pytest

from joist_tally import sar_timing_figures as sar

PERIOD = 2.003e-9
FIRST_EDGE = 1.025e-9
VDDD = 1.2
STEP = 2e-12


def clock(time):
    """Bit clock with 50 ps edges, rising through half VDDD at FIRST_EDGE + k PERIOD."""
    phase = (time - FIRST_EDGE + 25e-12) % PERIOD
    if phase < 50e-12:
        return VDDD * phase / 50e-12
    if phase < PERIOD / 2:
        return VDDD
    if phase < PERIOD / 2 + 50e-12:
        return VDDD * (1 - (phase - PERIOD / 2) / 50e-12)
    return 0.0


def edge(index):
    return FIRST_EDGE + index * PERIOD


def grid(end):
    return [index * STEP for index in range(int(end / STEP) + 1)]


def test_settling_of_an_exponential():
    # plates step 0.2 ns after the edge and settle with 50 ps: 0.1 V reaches 0.5 LSB after 50 ps * ln(25.6)
    start, fall, next_rise = edge(0), edge(0) + PERIOD / 2, edge(1)
    times = grid(edge(2))
    final = 0.02
    plates = [final + (0.1 * math.exp(-(time - start - 0.2e-9) / 50e-12) if time > start + 0.2e-9 else 0.1) for time in times]
    margin, found = sar.settling(times, plates, start, fall, next_rise)
    assert found == pytest.approx(final, abs=1e-6)
    assert margin == pytest.approx(fall - (start + 0.2e-9 + 50e-12 * math.log(0.1 / sar.BAND)), abs=3e-12)


def test_settling_counts_a_late_excursion():
    # settled early, then a 10 mV kick 0.3 ns before the fall; the margin runs from the kick's end
    start, fall, next_rise = edge(0), edge(0) + PERIOD / 2, edge(1)
    times = grid(edge(2))
    kick = (fall - 0.3e-9, fall - 0.25e-9)
    plates = [0.01 if kick[0] <= time <= kick[1] else 0.0 for time in times]
    margin, _ = sar.settling(times, plates, start, fall, next_rise)
    assert margin == pytest.approx(0.25e-9, abs=STEP)


def test_plates_settled_all_cycle_count_from_the_rising_edge():
    times = grid(edge(2))
    margin, _ = sar.settling(times, [0.003] * len(times), edge(0), edge(0) + PERIOD / 2, edge(1))
    assert margin == pytest.approx(PERIOD / 2, abs=1e-15)


def test_settling_uses_the_falling_edge_not_the_rising_one():
    # a swapped edge would give a margin shorter by a whole period's half or a negative one
    times = grid(edge(2))
    plates = [0.0 if time > edge(0) + 0.4e-9 else 0.2 for time in times]
    margin, _ = sar.settling(times, plates, edge(0), edge(0) + PERIOD / 2, edge(1))
    assert margin == pytest.approx(PERIOD / 2 - 0.4e-9, abs=STEP)


def test_edges_out_of_order_fail():
    times = grid(edge(2))
    with pytest.raises(sar.FigureError):
        sar.settling(times, [0.0] * len(times), edge(0), edge(1) + 0.1e-9, edge(1))


def test_clock_to_output_known_delays():
    rises = [edge(0), edge(1), edge(2)]
    delays = sar.clock_to_output(rises, [(edge(0) + 0.12e-9, True), (edge(2) + 0.3e-9, False)], PERIOD / 2)
    assert delays == pytest.approx([0.12e-9, 0.3e-9], abs=1e-15)


def test_clock_to_output_fails_away_from_an_edge():
    with pytest.raises(sar.FigureError):
        sar.clock_to_output([edge(0)], [(edge(0) + 1.5e-9, True)], PERIOD / 2)
    with pytest.raises(sar.FigureError):
        sar.clock_to_output([edge(1)], [(edge(0), True)], PERIOD / 2)


def test_crossings_interpolate_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    assert sar.crossings(times, [0.0, 1.0, 1.0, 0.0], 0.25) == [(0.25, True), (2.75, False)]


# a whole run: three conversions made by an ideal SAR on known inputs

INPUTS = [-0.2607, 0.2841, 0.0453]


def ideal_codes(volts):
    code, trials = 0, []
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        residue = volts - (trial - 64) * sar.LSB
        trials.append(residue)
        if residue > 0:
            code = trial
    return code, trials


def run_text(delays=None, settle=None, skip=()):
    """A waveform file as the deck writes it: window k starts at edge 4 + 8k, and every output moves
    its delay after its edge. delays maps output names to (rise, fall) delays; settle maps a
    (conversion, phase) to the time after the edge at which the plates reach their level."""
    delays = delays or {}
    settle = settle or {}
    end = edge(4 + 8 * len(INPUTS)) + 0.2e-9
    times = grid(end)
    events = {name: [] for name in sar.TIMING_OUTPUTS + sar.BIT_OUTPUTS + ("comp",)}
    plates = []
    state = [True] + [False] * 6

    def move(name, index, high):
        rise, fall = delays.get(name, (0.1e-9, 0.1e-9))
        events[name].append((edge(index) + (rise if high else fall), high))

    def set_bits(index, bits):
        for bit, value in zip(range(6, -1, -1), bits):
            move(f"bit_n{bit}", index, value)
            move(f"bit_p{bit}", index, not value)

    set_bits(0, state)
    for name in sar.TIMING_OUTPUTS:
        move(name, 0, False)
    move("en", 3, True)
    for number, volts in enumerate(INPUTS):
        window = 4 + 8 * number
        move("smp", window, True)
        move("smp", window + 1, False)
        move("en", window, False)
        move("en", window + 1, True)
        move("mux_a" if number % 2 == 0 else "mux_b", window, True)
        move("mux_a" if number % 2 == 0 else "mux_b", window + 4, False)
        code, residues = ideal_codes(volts)
        bits = [True] + [False] * 6
        set_bits(window, bits)
        for phase in range(1, 8):
            level = residues[phase - 1]
            reach = settle.get((number, phase), 0.3e-9)
            plates.append((edge(window + phase), edge(window + phase) + reach, level))
            decision = level > 0
            events["comp"].append((edge(window + phase) + PERIOD / 2 + 0.3e-9, decision))
            if phase < 7:
                bits[phase - 1] = decision
                bits[phase] = True
                set_bits(window + phase + 1, bits)
        set_bits(window + 8, [True] + [False] * 6)

    def level(name, time, rest):
        value = rest
        for moment, high in sorted(events[name]):
            if moment <= time:
                value = high
        return VDDD if value else 0.0

    def plate(time):
        previous = 0.0
        for index, (begin, reach, target) in enumerate(plates):
            following = plates[index + 1][0] if index + 1 < len(plates) else math.inf
            if begin <= time < following:
                if time >= reach:
                    return target
                return previous + (target - previous) * (time - begin) / (reach - begin)
            previous = target
        return previous if time >= plates[0][0] else 0.0

    rows = []
    names = ["time"] + [f"v({name})" for name in sar.COLUMNS if name not in skip]
    rows.append(" ".join(names))
    reset_end = edge(3) + 0.5e-9
    for time in times:
        difference = plate(time)
        values = {"vddd": VDDD, "clk": clock(time), "rst_n": VDDD if time > reset_end else 0.0,
                  "top_p": 0.5 + difference / 2, "top_n": 0.5 - difference / 2}
        for name in events:
            values[name] = level(name, time, name.startswith("bit_p"))
        rows.append(" ".join([f"{time:.6e}"] + [f"{values[name]:.6e}" for name in sar.COLUMNS if name not in skip]))
    return "\n".join(rows) + "\n"


@pytest.fixture(scope="module")
def plain_run():
    return run_text()


def test_whole_run_known_figures(plain_run):
    result, lines = sar.figures(*sar.read_waveforms(plain_run))
    assert [result[f"conversion_{number}_code"] for number in range(3)] == [ideal_codes(volts)[0] for volts in INPUTS]
    assert result["decision_errors"] == 0 and result["register_errors"] == 0 and result["complement_errors"] == 0
    # plates ramp to their level 0.3 ns after each edge, so they enter the band just before
    assert result["dac_settling_margin_ns"] == pytest.approx((PERIOD / 2 - 0.3e-9) * 1e9, abs=0.02)
    assert result["timing_clk_to_out_ns"] == pytest.approx(0.1, abs=0.005)
    assert result["register_clk_to_out_ns"] == pytest.approx(0.1, abs=0.005)


@pytest.mark.parametrize("slow", [(0, 2), (2, 2)])
def test_whole_run_takes_the_least_settling_margin(slow):
    # one cycle 0.3 ns later than the rest, early in one run and late in the other
    result, lines = sar.figures(*sar.read_waveforms(run_text(settle={slow: 0.6e-9})))
    assert result["dac_settling_margin_ns"] == pytest.approx((PERIOD / 2 - 0.6e-9) * 1e9, abs=0.02)
    assert f"least settling margin in conversion {slow[0]}, phase {slow[1]}" in lines


@pytest.mark.parametrize("slow", ["smp", "mux_b"])
def test_whole_run_takes_the_worst_timing_output(slow):
    result, _ = sar.figures(*sar.read_waveforms(run_text(delays={slow: (0.1e-9, 0.17e-9)})))
    assert result["timing_clk_to_out_ns"] == pytest.approx(0.17, abs=0.005)


@pytest.mark.parametrize("slow", ["bit_n6", "bit_p0"])
def test_whole_run_takes_the_worst_bit_output(slow):
    result, _ = sar.figures(*sar.read_waveforms(run_text(delays={slow: (0.21e-9, 0.1e-9)})))
    assert result["register_clk_to_out_ns"] == pytest.approx(0.21, abs=0.005)


def test_swapped_bits_are_caught(plain_run):
    # bits 2 and 1 wired to each other's outputs: codes 100 and 69 hold them unequal, code 30 does not
    lines = plain_run.splitlines()
    names = lines[0].split()
    pairs = [(names.index(f"v(bit_{side}2)"), names.index(f"v(bit_{side}1)")) for side in "np"]
    rows = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        for first, second in pairs:
            words[first], words[second] = words[second], words[first]
        rows.append(" ".join(words))
    result, _ = sar.figures(*sar.read_waveforms("\n".join(rows)))
    assert [result[f"conversion_{number}_code"] for number in range(3)] == [30, 98, 67]
    assert result["register_errors"] == 4


def test_missing_column_fails():
    with pytest.raises(sar.FigureError, match="lacks v\\(top_n\\)"):
        sar.read_waveforms(run_text(skip=("top_n",)))


def test_garbled_line_fails(plain_run):
    lines = plain_run.splitlines()
    lines[50] = lines[50].replace(lines[50].split()[3], "nan(ind)", 1)
    with pytest.raises(sar.FigureError):
        sar.read_waveforms("\n".join(lines))
    lines = plain_run.splitlines()
    lines[60] = " ".join(lines[60].split()[:-1])
    with pytest.raises(sar.FigureError):
        sar.read_waveforms("\n".join(lines))


def test_empty_or_short_run_fails(plain_run):
    with pytest.raises(sar.FigureError):
        sar.read_waveforms("")
    # cut after the first conversion: fewer than two whole conversions
    cut = plain_run.splitlines()[: int((edge(13) + 0.5e-9) / STEP)]
    with pytest.raises(sar.FigureError, match="fewer than two"):
        sar.figures(*sar.read_waveforms("\n".join(cut)))


def test_missing_file_fails(tmp_path, capsys):
    assert sar.main([str(tmp_path)]) == 1
    assert "can't read" in capsys.readouterr().err
