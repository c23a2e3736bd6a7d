"""Finger merge of the extracted slice: known totals, either order, separate devices, bad input."""
import pytest

from joist_tally import merge_fingers

FINGERS = [
    "X1 d g s b sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0\n",
    "X2 s g d b sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0\n",
    "X3 d g s b sg13_lv_pmos ad=1p pd=4u as=0.5p ps=3u w=2u l=0.13u pre_layout=0\n",
]


def fields(line):
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_three_fingers_make_one_device_with_the_sums():
    out = merge_fingers.merge([".subckt top d g s b\n", *FINGERS, ".ends top\n"])
    devices = [line for line in out if line.startswith("X")]
    assert len(devices) == 1
    nets, params = fields(devices[0])
    assert nets == ["d", "g", "s", "b", "sg13_lv_pmos"]
    assert float(params["w"]) == pytest.approx(6e-6)
    assert params["ng"] == "3"
    # drain net d: 1p + 1p (X2's source side) + 1p; source net s: 2p + 3p + 0.5p
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert float(params["as"]) == pytest.approx(5.5e-12)
    assert float(params["pd"]) == pytest.approx(12e-6)
    assert float(params["ps"]) == pytest.approx(17e-6)
    assert out[0].startswith(".subckt") and out[-1].startswith(".ends")


def test_order_of_the_fingers_does_not_change_the_totals():
    first = fields([line for line in merge_fingers.merge(FINGERS) if line.startswith("X")][0])[1]
    flipped = merge_fingers.merge(FINGERS[::-1])
    device = [line for line in flipped if line.startswith("X")][0]
    nets, params = fields(device)
    # the merged device takes its orientation from its first finger, here X3 (drain d)
    assert nets[0] == "d" and nets[2] == "s"
    for key in ("w", "ad", "as", "pd", "ps"):
        assert float(params[key]) == pytest.approx(float(first[key]))


def test_devices_on_other_nets_or_lengths_stay_apart():
    other_gate = FINGERS[0].replace(" g s ", " h s ").replace("X1", "X4")
    other_length = FINGERS[0].replace("l=0.13u", "l=0.2u").replace("X1", "X5")
    out = merge_fingers.merge([*FINGERS, other_gate, other_length])
    assert len([line for line in out if line.startswith("X")]) == 3


def test_other_lines_pass_unchanged():
    lines = ["C1 a b 1f\n", "X9 c e b vss npn13g2 nx=1\n", "X8 a b cap_cmim l=8u w=8u\n"]
    assert merge_fingers.merge(lines) == lines


def test_a_device_with_no_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([FINGERS[0].replace("w=2u ", "")])


def test_a_garbled_number_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([FINGERS[0], FINGERS[1].replace("ad=3p", "ad=3x")])


def test_a_file_with_no_subcircuit_fails(tmp_path):
    netlist = tmp_path / "in.spice"
    netlist.write_text("".join(FINGERS))
    with pytest.raises(SystemExit) as stop:
        merge_fingers.main(["merge_fingers", str(netlist), str(tmp_path / "out.spice")])
    assert "no .subckt" in str(stop.value)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
