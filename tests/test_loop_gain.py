import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "loop_gain"
SIGN_FAULT = ROOT / "tests" / "faults" / "double_injection_sign.patch"

# 5 mS into 20 kohm, fed back through 300 ohm into 10 kohm: the divider loads the output about as
# much as its own resistor does, so a formula that drops either injection is far off
LOOP = dict(gm=5e-3, ra=20e3, ca=0.2e-12, rfb=300, rx=10e3, cx=1e-12)


def closed_form(frequency, gm, ra, ca, rfb, rx, cx):
    s = 2j * np.pi * np.asarray(frequency)
    output = ra / (1 + s * ra * ca)
    shunt = rx / (1 + s * rx * cx)
    divider = rfb + shunt
    return gm * (output * divider / (output + divider)) * shunt / divider


def crossing(**loop):
    """Unity-gain frequency and phase margin of the closed form, on a grid far finer than the benches'."""
    frequency = np.logspace(3, 10, 700001)
    gain = closed_form(frequency, **loop)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    index = np.nonzero(np.abs(gain) < 1)[0][0]
    return frequency[index], 180 + phase[index]


def ngspice(deck, folder, root=ROOT):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": str(root)}, timeout=120)
    return result.returncode, result.stdout + result.stderr


def printed(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)}


def single_ended(folder, root=ROOT):
    deck = folder / "single_ended.sp"
    params = "".join(f".param {name}={value}\n" for name, value in LOOP.items())
    text = (CASES / "single_ended.sp").read_text()
    title, body = text.split("\n", 1)
    deck.write_text(f"{title}\n{params}{body}")
    status, output = ngspice(deck, folder, root)
    assert status == 0, output
    data = np.loadtxt(folder / "loop.txt", skiprows=1)
    frequency = data[:, 0]
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def differential(folder, ca_integrating, ca_reset, root=ROOT, gm=LOOP["gm"]):
    params = {**LOOP, "gm": gm, "ca_integrating": ca_integrating, "ca_reset": ca_reset, "vdd": 2.5, "vddd": 1.2}
    params.pop("ca")
    deck = folder / "differential.sp"
    deck.write_text("linear differential loop through the op-amp loop analysis\n"
                    + "".join(f".param {name}={value}\n" for name, value in params.items())
                    + f'.include "{CASES / "differential_pair.sp"}"\n'
                    + '.include "$ROOT/benches/loop_analysis.sp"\n')
    return ngspice(deck, folder, root)


def planted_root(folder):
    """A copy of the benches with the deliberate sign fault applied to the loop-gain formula."""
    root = folder / "planted"
    shutil.copytree(ROOT / "benches", root / "benches")
    subprocess.run(["patch", "-s", "-p1", "-d", str(root), "-i", str(SIGN_FAULT)], check=True)
    return root


def test_single_ended_loop_gain_is_the_closed_form(tmp_path):
    frequency, gain, _ = single_ended(tmp_path)
    expected = closed_form(frequency, **LOOP)
    assert np.max(np.abs(gain / expected - 1)) < 1e-5


def test_voltage_injection_alone_misses_the_closed_form(tmp_path):
    frequency, _, voltage_only = single_ended(tmp_path)
    expected = closed_form(frequency, **LOOP)
    assert np.max(np.abs(voltage_only / expected - 1)) > 0.5


def test_the_sign_fault_is_caught_single_ended(tmp_path):
    frequency, gain, _ = single_ended(tmp_path, root=planted_root(tmp_path))
    expected = closed_form(frequency, **LOOP)
    assert np.max(np.abs(gain / expected - 1)) > 0.5


@pytest.mark.parametrize("worse", ["integrating", "reset"])
def test_differential_margin_and_unity_gain_in_either_order(tmp_path, worse):
    # the heavier load gives both the lower unity gain and the lower margin
    heavy, light = 1e-12, 0.2e-12
    loads = (heavy, light) if worse == "integrating" else (light, heavy)
    status, output = differential(tmp_path, *loads)
    assert status == 0, output
    figures = printed(output)
    for configuration, load in zip(["integrating", "reset"], loads):
        unity, margin = crossing(**{**LOOP, "ca": load})
        assert figures[f"pm_{configuration}_deg"] == pytest.approx(margin, abs=0.3)
        assert figures[f"ugf_{configuration}_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    unity, margin = crossing(**{**LOOP, "ca": heavy})
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


def test_differential_curve_is_the_closed_form(tmp_path):
    status, output = differential(tmp_path, 1e-12, 0.2e-12)
    assert status == 0, output
    data = np.loadtxt(tmp_path / "loop_integrating.txt", skiprows=1)
    expected = closed_form(data[:, 0], **{**LOOP, "ca": 1e-12})
    # the benches' 100 Mohm shunt on every node lowers the 20 kohm load by 0.02 %, 0.002 dB
    assert np.max(np.abs(data[:, 1] - 20 * np.log10(np.abs(expected)))) < 0.01
    assert np.max(np.abs(data[:, 2] - np.degrees(np.unwrap(np.angle(expected))))) < 1e-2


def test_the_sign_fault_is_caught_differential(tmp_path):
    status, output = differential(tmp_path, 1e-12, 0.2e-12, root=planted_root(tmp_path))
    assert status == 0, output
    unity, margin = crossing(**{**LOOP, "ca": 1e-12})
    assert abs(printed(output)["phase_margin_deg"] - margin) > 10


def test_a_loop_without_a_unity_gain_crossing_prints_no_margin(tmp_path):
    status, output = differential(tmp_path, 1e-12, 0.2e-12, gm=1e-5)
    assert "phase_margin_deg" not in printed(output)
