import pytest

from joist_tally import codes as reader
from joist_tally import held_samples, patterns
from vcd_writer import PHASE, WINDOW, vcd

PATTERN = patterns.INTERLEAVE_PATTERN
LSB = 1 / 128


def waveform(levels, junk=0.3, drop=None, garble=False):
    """wrdata text of top plates that hold levels[w] through the sampling phase after window w, and junk elsewhere."""
    names = ["time", "v(xdig.top_p)", "v(xdig.top_n)"]
    if drop:
        names.remove(drop)
    rows = [(0.0, junk)]
    for window, level in enumerate(levels):
        rise = 1e-9 + (window + 1) * WINDOW + 0.3e-9
        fall = rise + PHASE
        rows += [(rise - 50e-12, junk), (rise, level), (fall, level), (fall + 50e-12, junk)]
    rows.append((rows[-1][0] + 1e-9, junk))
    lines = [" ".join(names)]
    for time, difference in rows:
        values = {"time": time, "v(xdig.top_p)": 0.5 + difference / 2, "v(xdig.top_n)": 0.5 - difference / 2}
        lines.append(" ".join(f"{values[name]:.9e}" for name in names))
    if garble:
        lines[3] = lines[3].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


def figures_of(levels):
    smp = reader.read_vcd(vcd([], windows=len(levels) + 1))["xdig.d_smp"]
    times, differences = held_samples.read_waveform(waveform(levels))
    return held_samples.held_figures(held_samples.held(smp, times, differences), PATTERN)


def test_known_difference_in_lsb():
    # windows 1 to 5: B 5, A 5, B 5, A 2, B 2; window 0 is the discarded one
    levels = [0.9, 0.1, 0.1 + 0.5 * LSB, 0.1, -0.2, -0.2 - 1.5 * LSB]
    result = figures_of(levels)
    assert result["held_difference_count5_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert result["held_difference_count2_lsb"] == pytest.approx(1.5, abs=1e-6)
    assert result["held_difference_lsb"] == pytest.approx(1.5, abs=1e-6)


def test_the_worst_pattern_wins_in_either_order():
    first = figures_of([0.9, 0.1, 0.1 + 0.8 * LSB, 0.1, -0.2, -0.2 + 0.3 * LSB])
    second = figures_of([0.9, 0.1, 0.1 + 0.3 * LSB, 0.1, -0.2, -0.2 - 0.8 * LSB])
    assert first["held_difference_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert second["held_difference_lsb"] == pytest.approx(0.8, abs=1e-6)


def test_the_worst_pair_of_one_pattern_wins_in_either_order():
    # count 5 goes through B, A and B, so A meets two B samples
    assert figures_of([0.9, 0.1 + 0.7 * LSB, 0.1, 0.1 + 0.2 * LSB, 0, 0])["held_difference_count5_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert figures_of([0.9, 0.1 + 0.2 * LSB, 0.1, 0.1 + 0.7 * LSB, 0, 0])["held_difference_count5_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_the_sample_is_read_before_the_switch_opens():
    # after the sampling phase the plates move by 0.3 V, which a read after the edge would take
    result = figures_of([0.9, 0.1, 0.1, 0.1, 0.0, 0.0])
    assert result["held_difference_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_a_run_too_short_for_both_integrators_fails():
    with pytest.raises(held_samples.HeldError):
        figures_of([0.9, 0.1])


@pytest.mark.parametrize("text", [
    "",
    waveform([0.1] * 6, drop="v(xdig.top_n)"),
    waveform([0.1] * 6, garble=True),
    "time v(xdig.top_p) v(xdig.top_n)\n0 0.5 0.5\n",
    "time v(xdig.top_p) v(xdig.top_n)\n0 0.5 0.5\n1e-9 nan 0.5\n",
    "time v(xdig.top_p) v(xdig.top_n)\n1e-9 0.5 0.5\n0 0.5 0.5\n",
    "time v(xdig.top_p) v(xdig.top_n)\n0 0.5\n1e-9 0.5 0.5\n",
])
def test_a_garbled_waveform_fails(text):
    with pytest.raises(held_samples.HeldError):
        held_samples.read_waveform(text)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(held_samples.HeldError):
        held_samples.read(tmp_path / "held.txt")
