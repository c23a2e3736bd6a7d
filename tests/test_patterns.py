import pytest

from joist_tally import patterns


def test_counts_cover_both_integrators():
    counts = {"A": set(), "B": set()}
    for window, slots in enumerate(patterns.DIGITIZER_PATTERN[1:19], start=1):
        counts["A" if window % 2 == 0 else "B"].add(patterns.count(slots))
    assert counts == {"A": set(range(9)), "B": set(range(9))}


def test_first_and_last_slots_and_handover():
    pattern = patterns.DIGITIZER_PATTERN[1:19]
    assert any(slots[0] for slots in pattern) and any(slots[-1] for slots in pattern)
    handovers = [(side, window) for window in range(1, 18) for side in "AB"
                 if patterns.count(patterns.DIGITIZER_PATTERN[window]) == 8 and not patterns.DIGITIZER_PATTERN[window + 1][0]]
    assert {("A" if window % 2 == 0 else "B") for _, window in handovers} == {"A", "B"}


def test_impulse_area_and_timing():
    pattern = (patterns.slots("01000000"),)
    points = patterns.differential(pattern, first_edge=10e-9, t_w=0.5e-9)
    period = patterns.BIT_PERIOD
    # the impulse sits in slot 1, a clock period after the window's edge plus t_w
    rise = [time for time, volts in points if volts == patterns.PIN_SWING][0]
    assert rise == pytest.approx(10e-9 + 0.5e-9 + period + patterns.EDGE / 2)
    # area above the empty level: 2 x 0.4 V for one slot, edges included
    area = sum((t1 - t0) * ((v0 + v1) / 2 + patterns.PIN_SWING) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    assert area == pytest.approx(2 * patterns.PIN_SWING * period, rel=1e-9)


def test_sources_are_antiphase_around_the_common_mode():
    text = patterns.pwl_sources((patterns.slots("10000000"),), first_edge=5e-9)
    p_line, n_line = text.strip().split("\n")
    p_values = [float(word) for word in p_line.split("pwl(")[1].rstrip(")").split()[1::2]]
    n_values = [float(word) for word in n_line.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert max(p_values) == pytest.approx(patterns.COMMON_MODE + patterns.PIN_SWING)
    assert all(p + n == pytest.approx(2 * patterns.COMMON_MODE) for p, n in zip(p_values, n_values))


def test_bad_pattern_text_fails():
    for text in ("1000000", "100000001", "1000000x"):
        with pytest.raises(ValueError):
            patterns.slots(text)
