import pytest

from joist_tally import codes as reader
from joist_tally import figures, overrange_figures, patterns
from vcd_writer import vcd

PATTERN = patterns.OVERRANGE_PATTERN
WINDOW = patterns.OVERRANGE_WINDOW


def window_codes(values):
    """Codes by window as the reader returns them, from {window: code}; every other window gets 64."""
    listed = [(64, False, "B")]
    for window in range(len(PATTERN)):
        listed.append((values.get(window, 64), window >= 1, "A" if window % 2 == 0 else "B"))
    found = reader.codes(reader.read_vcd(vcd(listed)), "xdig.")
    return [reader.Code(code.window - 1, code.integrator, code.value, code.valid) for code in found]


def recovery(values):
    return overrange_figures.recovery_figures(window_codes(values), PATTERN, WINDOW)


def test_overrange_level_is_twice_full_scale():
    # eight impulses at 0.4 V fill 70 % of full scale, so full scale needs 0.571 V in every slot
    assert patterns.OVERRANGE_SWING == pytest.approx(1.142857, abs=1e-6)
    # the six inner slots carry what the two edge slots at 0.4 V leave of 8 x 1.142857 V
    assert patterns.OVERRANGE_INNER_SWING == pytest.approx(1.390476, abs=1e-6)


def test_slot_levels_hold_the_overrange_window():
    levels = patterns.slot_levels(PATTERN, WINDOW)
    inner = patterns.OVERRANGE_INNER_SWING
    assert levels[WINDOW * 8:WINDOW * 8 + 8] == [0.4, inner, inner, inner, inner, inner, inner, 0.4]
    assert sum(levels[WINDOW * 8:WINDOW * 8 + 8]) == pytest.approx(8 * patterns.OVERRANGE_SWING)
    assert levels[2 * 8:3 * 8] == [-0.4, 0.4, 0.4, -0.4, 0.4, -0.4, 0.4, 0.4]
    with pytest.raises(ValueError):
        patterns.slot_levels(PATTERN, len(PATTERN))


def area(points):
    return sum((t1 - t0) * ((v0 + v1) / 2 + patterns.PIN_SWING) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def test_overrange_window_timing_and_area():
    period = patterns.BIT_PERIOD
    points = patterns.level_points(patterns.slot_levels(PATTERN, WINDOW), first_edge=10e-9, t_w=0.5e-9)
    rise = [time for time, volts in points if volts == patterns.OVERRANGE_INNER_SWING][0]
    assert rise == pytest.approx(10e-9 + 0.5e-9 + (WINDOW * 8 + 1) * period + patterns.EDGE / 2)
    # against the same slots at the normal level, the window adds its extra swing for 8 slots
    normal = patterns.level_points(patterns.slot_levels(PATTERN), first_edge=10e-9, t_w=0.5e-9)
    extra = area(points + [(1e-6, -patterns.PIN_SWING)]) - area(normal + [(1e-6, -patterns.PIN_SWING)])
    assert extra == pytest.approx(8 * period * (patterns.OVERRANGE_SWING - patterns.PIN_SWING), rel=1e-9)


def test_level_points_match_the_count_pattern_without_overrange():
    pattern = patterns.DIGITIZER_PATTERN[:4]
    assert patterns.level_points(patterns.slot_levels(pattern), 5e-9) == patterns.differential(pattern, 5e-9)


def test_overrange_sources_are_antiphase():
    text = patterns.overrange_sources(PATTERN, WINDOW, first_edge=5e-9)
    p_line, n_line = text.strip().split("\n")
    p_values = [float(word) for word in p_line.split("pwl(")[1].rstrip(")").split()[1::2]]
    n_values = [float(word) for word in n_line.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert max(p_values) == pytest.approx(patterns.COMMON_MODE + patterns.OVERRANGE_INNER_SWING, abs=1e-6)
    assert all(p + n == pytest.approx(2 * patterns.COMMON_MODE) for p, n in zip(p_values, n_values))


def test_equal_windows_before_and_after():
    assert PATTERN[WINDOW - 2] == PATTERN[WINDOW + 2] and PATTERN[WINDOW - 1] == PATTERN[WINDOW + 1]
    assert WINDOW % 2 == 0


def test_known_recovery():
    result = recovery({2: 70, 6: 71, 3: 58, 5: 58, WINDOW: 127})
    assert result["recovery_error_codes"] == 1
    assert result["overrange_code"] == 127
    assert (result["before_a_code"], result["after_a_code"]) == (70, 71)


def test_worst_integrator_in_both_orders_and_signs():
    assert recovery({2: 70, 6: 73, 3: 58, 5: 58})["recovery_error_codes"] == 3
    assert recovery({2: 70, 6: 70, 3: 58, 5: 55})["recovery_error_codes"] == 3
    assert recovery({2: 70, 6: 68, 3: 58, 5: 59})["recovery_error_codes"] == 2


def test_missing_code_fails():
    found = [code for code in window_codes({}) if code.window != WINDOW + 2]
    with pytest.raises(figures.JudgeError):
        overrange_figures.recovery_figures(found, PATTERN, WINDOW)
    found = [code for code in window_codes({}) if code.window != WINDOW]
    with pytest.raises(figures.JudgeError):
        overrange_figures.recovery_figures(found, PATTERN, WINDOW)


def test_window_without_neighbours_fails():
    with pytest.raises(figures.JudgeError):
        overrange_figures.recovery_figures(window_codes({}), PATTERN, 2)


def test_garbled_or_missing_run_fails(tmp_path):
    (tmp_path / "codes.vcd").write_text(vcd([(64, True, "A")] * 9, garble_time=True))
    assert overrange_figures.main([str(tmp_path)]) == 1
    assert overrange_figures.main([str(tmp_path / "nowhere")]) == 1
