import pytest

from joist_tally import codes as reader
from joist_tally import figures, patterns
from vcd_writer import vcd

PATTERN = patterns.DIGITIZER_PATTERN


def ideal_codes(step=11.0, offset_b=0.0, bottom=8.0, flip=False):
    """One code per window of the digitizer pattern, as an ideal integrator and SAR would give."""
    found = []
    for window, slots in enumerate(PATTERN):
        integrator = "A" if window % 2 == 0 else "B"
        value = bottom + step * patterns.count(slots) + (offset_b if integrator == "B" else 0)
        if flip:
            value = 127 - value
        found.append((round(value), window >= 1, integrator))
    # the output register's first code comes from a window before the pattern and is never valid
    return [(64, False, "B")] + found


def read(text):
    return reader.codes(reader.read_vcd(text), "xdig.")


def windows_of(code_list):
    """Codes as the reader returns them, shifted so that window numbers match the pattern."""
    return [reader.Code(code.window - 1, code.integrator, code.value, code.valid) for code in read(vcd(code_list))]


def test_known_pattern_gives_its_codes():
    found = windows_of(ideal_codes())
    assert [code.value for code in found][2:5] == [8, 96, 19]
    assert [code.integrator for code in found][2:5] == ["B", "A", "B"]
    result = figures.count_figures(found, PATTERN)
    assert result["min_step_codes"] == 11
    assert result["lowest_code"] == 8
    assert result["highest_code"] == 96
    assert result["windows_a_count0"] == 1 and result["windows_b_count8"] == 1


def test_half_gain_halves_the_step():
    result = figures.count_figures(windows_of(ideal_codes(step=5.5)), PATTERN)
    assert result["min_step_codes"] in (5, 6)


def test_swapped_sign_is_not_monotonic():
    result = figures.count_figures(windows_of(ideal_codes(flip=True)), PATTERN)
    assert result["min_step_codes"] == -11


def test_worst_integrator_in_both_orders():
    low_b = figures.count_figures(windows_of(ideal_codes(step=11, offset_b=0)), PATTERN)
    found = windows_of(ideal_codes(step=11))
    # shrink one step on B, then on A: the figure must find it either way
    for side in ("A", "B"):
        changed = [reader.Code(code.window, code.integrator, code.value - 4 if code.integrator == side and patterns.count(PATTERN[code.window]) == 8 else code.value, code.valid) for code in found]
        assert figures.count_figures(changed, PATTERN)["min_step_codes"] == 7
    assert low_b["min_step_codes"] == 11


def test_lowest_and_highest_in_both_orders():
    for side, other in (("A", "B"), ("B", "A")):
        found = windows_of(ideal_codes())
        changed = [reader.Code(code.window, code.integrator, 2 if code.integrator == side and patterns.count(PATTERN[code.window]) == 0 else code.value, code.valid) for code in found]
        changed = [reader.Code(code.window, code.integrator, 125 if code.integrator == other and patterns.count(PATTERN[code.window]) == 8 else code.value, code.valid) for code in changed]
        result = figures.count_figures(changed, PATTERN)
        assert result["lowest_code"] == 2
        assert result["highest_code"] == 125


def test_swapped_source_fails():
    swapped = [(value, valid, "A" if src == "B" else "B") for value, valid, src in ideal_codes()]
    with pytest.raises(figures.JudgeError):
        figures.count_figures(windows_of(swapped), PATTERN)


def test_edge_order_of_the_read():
    # the code is read where smp falls; a reader that took the rising edge would see the old code
    text = vcd([(10, True, "A"), (20, True, "B")])
    assert [code.value for code in read(text)] == [10, 20]


def test_missing_signal_fails():
    with pytest.raises(reader.ReadError):
        read(vcd(ideal_codes(), drop=("code3",)))


def test_garbled_time_fails():
    with pytest.raises(reader.ReadError):
        read(vcd(ideal_codes(), garble_time=True))


def test_empty_and_missing_files_fail(tmp_path):
    with pytest.raises(reader.ReadError):
        reader.read(tmp_path / "absent.vcd")
    (tmp_path / "empty.vcd").write_text("")
    with pytest.raises(reader.ReadError):
        reader.read(tmp_path / "empty.vcd")


def test_too_few_windows_fail():
    with pytest.raises(reader.ReadError):
        read(vcd([], windows=2))


def test_unknown_valid_code_fails():
    text = vcd([(10, True, "A")]).replace("$dumpvars\n", "$dumpvars\n", 1)
    lines = text.split("\n")
    # turn code bit 0 of the valid code into x
    identifier = next(line.split()[3] for line in lines if line.endswith("xdig.code0 $end"))
    text = "\n".join(("x" + identifier) if line in ("0" + identifier, "1" + identifier) and index > 20 else line for index, line in enumerate(lines))
    with pytest.raises(reader.ReadError):
        read(text)


def test_missing_count_fails():
    found = [code for code in windows_of(ideal_codes()) if not (code.integrator == "A" and patterns.count(PATTERN[code.window]) == 5)]
    with pytest.raises(figures.JudgeError):
        figures.count_figures(found, PATTERN)


def test_interleave_difference_both_orders():
    pattern = patterns.INTERLEAVE_PATTERN
    for a_value, b_value in ((40, 42), (42, 40)):
        listed = [(64, False, "B"), (90, False, "A"), (b_value, True, "B"), (a_value, True, "A"), (b_value, True, "B")]
        found = [reader.Code(code.window - 1, code.integrator, code.value, code.valid) for code in read(vcd(listed))]
        assert figures.interleave_figures(found, pattern)["code_difference_lsb"] == 2
