"""Behavioural model of the digitizer: window integral, integrator path, sampled top plates, DAC and SAR search."""

import math
from dataclasses import dataclass

import numpy as np

from .patterns import BIT_PERIOD, SLOTS, TYPICAL_T_W

BOLTZMANN = 1.380649e-23
BITS = 7
CODES = 2 ** BITS
WINDOW = SLOTS * BIT_PERIOD
FULL_RANGE = 1.0  # differential full scale at the top plates (V)

# units of bits 6 to 0 on each side of the array; one more unit terminates it on vrefn
BIT_UNITS = (64, 32, 16, 8, 4, 2, 1)


class ModelError(ValueError):
    """The model can't be evaluated with these parameters or inputs."""


@dataclass(frozen=True)
class PathParameters:
    polynomial: tuple            # top-plate volts from the effective window integral e (volt-slots), constant term first
    residue: float               # share of the same integrator's last window that its reset leaves
    opamp_gain: float            # open-loop DC gain of the integrator op-amp
    time_constant_slots: float   # R_in C_int in slots
    window_shift: float          # the integrating window's edges after the pattern's own at TYPICAL_T_W (s)

    def __post_init__(self):
        if len(self.polynomial) < 2 or self.polynomial[1] <= 0:
            raise ModelError("the integrator path needs a rising polynomial of at least first order")
        if self.opamp_gain <= 1 or self.time_constant_slots <= 0:
            raise ModelError("the op-amp gain must exceed 1 and the integrator time constant be positive")


@dataclass(frozen=True)
class Parameters(PathParameters):
    offset_ab: float             # held top-plate difference of A less B (V)
    reference: float             # vrefp - vrefn (V)
    unit_capacitance: float      # one DAC unit (F)
    unit_sigma: float            # relative sigma of one unit's capacitance
    top_plate_capacitance: float  # one top plate with its units and parasitics (F)
    temperature: float           # K
    comparator_offset: float     # V at the comparator input
    comparator_noise: float      # V rms at the comparator input, an estimate from .noise
    bit_units: tuple = BIT_UNITS  # units on the bottom-plate bus of bits 6 to 0, one side
    terminating_units: int = 1    # units whose bottom plates stay on vrefn
    seed: int = 1

    @property
    def side_units(self):
        return sum(self.bit_units) + self.terminating_units

    def __post_init__(self):
        super().__post_init__()
        if len(self.bit_units) != BITS or min(self.bit_units) < 1:
            raise ModelError(f"the DAC needs units on each of its {BITS} bits, not {self.bit_units}")
        if self.top_plate_capacitance <= self.side_units * self.unit_capacitance * 0.5 or self.unit_capacitance <= 0:
            raise ModelError("the top-plate capacitance must hold the DAC's own units")
        if min(self.reference, self.temperature) <= 0 or min(self.unit_sigma, self.comparator_noise) < 0:
            raise ModelError("reference and temperature must be positive, sigmas not negative")


# window integral

def slot_weights(parameters):
    """Weight of each slot at the window's end: a finite op-amp gain makes the integrator leak with
    a time constant of A0 R_in C_int, so early slots have decayed a little by the time it is held."""
    leak_slots = parameters.opamp_gain * parameters.time_constant_slots
    return np.exp(-(SLOTS - np.arange(SLOTS) - 0.5) / leak_slots)


def _integral_at(times, volts, t):
    """Integral of a piecewise linear waveform from its first point to each time t."""
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    if np.any(np.diff(times) < 0):
        raise ModelError("waveform points are not in time order")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(times) * (volts[1:] + volts[:-1]) / 2)))
    t = np.clip(np.asarray(t, float), times[0], times[-1])
    index = np.clip(np.searchsorted(times, t, side="right") - 1, 0, len(times) - 2)
    level = np.interp(t, times, volts)
    return cumulative[index] + (t - times[index]) * (volts[index] + level) / 2


def slot_averages(points, first_edge, windows, t_w=TYPICAL_T_W, period=BIT_PERIOD):
    """Average differential pin level of every slot, shape (windows, SLOTS), from PWL points (t, V).

    Points past the last one hold its level."""
    times = [time for time, _ in points]
    volts = [level for _, level in points]
    end = first_edge + t_w + windows * SLOTS * period
    if times[-1] < end:
        times, volts = times + [end + period], volts + [volts[-1]]
    bounds = first_edge + t_w + np.arange(windows * SLOTS + 1) * period
    integral = _integral_at(times, volts, bounds)
    return (np.diff(integral) / period).reshape(windows, SLOTS)


def sine_slot_averages(amplitude, frequency, windows, phase=0.0, period=BIT_PERIOD):
    """Average of amplitude * sin(2 pi f t + phase) over every slot, t from the first window's edge."""
    omega = 2 * math.pi * frequency
    start = np.arange(windows * SLOTS) * period
    average = amplitude * (np.cos(omega * start + phase) - np.cos(omega * (start + period) + phase)) / (omega * period)
    return average.reshape(windows, SLOTS)


def pattern_averages(points, first_edge, windows, parameters):
    """Slot averages over the window that the integrators actually take."""
    return slot_averages(points, first_edge, windows, TYPICAL_T_W + parameters.window_shift)


def window_integrals(averages, parameters):
    """u_k = sum_j w_j s_kj in volt-slots."""
    return np.asarray(averages) @ slot_weights(parameters)


def window_response(frequency, parameters, period=BIT_PERIOD):
    """Amplitude of u_k for a unit sine at the pins."""
    omega = 2 * math.pi * frequency
    half = omega * period / 2
    phases = np.exp(1j * omega * (np.arange(SLOTS) + 0.5) * period)
    return abs(np.sum(slot_weights(parameters) * phases)) * abs(math.sin(half) / half)


# integrator path and sampling

def effective_integrals(integrals, parameters):
    """e_k = u_k + r e_(k-2): each integrator keeps a share r of its own last window through reset."""
    effective = np.array(integrals, float)
    for index in range(2, len(effective)):
        effective[index] += parameters.residue * effective[index - 2]
    return effective


def top_plates(effective, parameters):
    """Held top-plate difference P(e) through the integrator, mux, followers and sampling switches."""
    return np.polynomial.polynomial.polyval(effective, parameters.polynomial)


def interleave_offsets(windows, parameters, first_integrator=0):
    """+offset/2 on A's windows (even), -offset/2 on B's."""
    sign = np.where((np.arange(windows) + first_integrator) % 2 == 0, 1.0, -1.0)
    return sign * parameters.offset_ab / 2


def ktc_sigma(parameters):
    """kT/C of both sampled top plates, differential (V rms)."""
    return math.sqrt(2 * BOLTZMANN * parameters.temperature / parameters.top_plate_capacitance)


def path_samples(averages, path):
    """Top-plate difference held for every window by the integrator path alone."""
    return top_plates(effective_integrals(window_integrals(averages, path), path), path)


def held_samples(averages, parameters, rng=None, first_integrator=0):
    """Top-plate difference held for every window with the interleave offset; kT/C noise is drawn when rng is given."""
    held = path_samples(averages, parameters) + interleave_offsets(len(averages), parameters, first_integrator)
    if rng is not None:
        held = held + ktc_sigma(parameters) * rng.standard_normal(held.shape)
    return held


# DAC and SAR search

def unit_draws(parameters, rng=None):
    """Capacitance of every unit on both sides, shape (2, side units); each unit draws its own mismatch."""
    units = np.full((2, parameters.side_units), parameters.unit_capacitance)
    if rng is not None:
        units = units * (1 + parameters.unit_sigma * rng.standard_normal(units.shape))
    return units


def bit_weights(parameters, units=None):
    """Differential top-plate step of bits 6 to 0 (V): each side's bit units over that side's total."""
    if units is None:
        units = unit_draws(parameters)
    parasitic = parameters.top_plate_capacitance - parameters.side_units * parameters.unit_capacitance
    weights = np.zeros(BITS)
    for side in units:
        total = parasitic + side.sum()
        start = 0
        for bit, count in enumerate(parameters.bit_units):
            weights[bit] += parameters.reference * side[start:start + count].sum() / total
            start += count
    return weights


def lsb(parameters):
    return bit_weights(parameters)[-1]


def convert(held, weights, parameters, rng=None):
    """7-bit search from the mid code. The comparator keeps a trial bit while the held difference
    exceeds the DAC level of the trial code, D(c) = sum_i b_i W_i - W_6."""
    held = np.asarray(held, float)
    code = np.zeros(held.shape, int)
    level = np.zeros(held.shape)
    for position, weight in enumerate(weights):
        trial = level + weight
        noise = 0.0 if rng is None else parameters.comparator_noise * rng.standard_normal(held.shape)
        keep = held - (trial - weights[0]) + parameters.comparator_offset + noise > 0
        level = np.where(keep, trial, level)
        code |= keep.astype(int) << (BITS - 1 - position)
    return code


# ENOB

def full_scale_integral(parameters):
    """The effective integral whose linear top-plate swing is half the DAC's range."""
    return CODES / 2 * lsb(parameters) / parameters.polynomial[1]


def sine_fit(samples, frequency, rate):
    """Three-parameter fit at a known frequency: amplitude and the rms of what is left."""
    samples = np.asarray(samples, float)
    if len(samples) < 4:
        raise ModelError("a sine fit needs at least four samples")
    phase = 2 * math.pi * frequency / rate * np.arange(len(samples))
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones(len(samples))))
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residue = samples - basis @ coefficients
    return math.hypot(coefficients[0], coefficients[1]), math.sqrt(np.mean(residue ** 2))


def enob(samples, frequency, rate):
    """(SINAD - 1.76 dB) / 6.02 dB from a sine fit."""
    amplitude, error = sine_fit(samples, frequency, rate)
    if error <= 1e-12 * amplitude:
        raise ModelError("the samples fit the sine exactly, so the SINAD is unbounded")
    sinad = 20 * math.log10(amplitude / math.sqrt(2) / error)
    return (sinad - 1.76) / 6.02


def coherent_frequency(cycles, samples, rate=1 / WINDOW):
    if math.gcd(cycles, samples) != 1:
        raise ModelError(f"{cycles} cycles in {samples} samples is not coherent")
    return cycles * rate / samples


def sine_codes(parameters, frequency, samples, seed=None, phase=0.3):
    """Codes of a sine whose window integral fills the integrated full scale at that frequency."""
    seed = parameters.seed if seed is None else seed
    amplitude = full_scale_integral(parameters) / window_response(frequency, parameters)
    averages = sine_slot_averages(amplitude, frequency, samples, phase)
    noise = np.random.default_rng([seed, 2])
    held = held_samples(averages, parameters, noise)
    weights = bit_weights(parameters, unit_draws(parameters, np.random.default_rng([seed, 1])))
    return convert(held, weights, parameters, noise)


def sine_enob(parameters, frequency, samples, seed=None):
    return enob(sine_codes(parameters, frequency, samples, seed), frequency, 1 / WINDOW)


def integrator_inl_pct(parameters):
    """Deviation of P from its end-point line over the e that spans the top plates' +-0.5 V, % of full range."""
    span = full_scale_integral(parameters)
    effective = np.linspace(-span, span, 201)
    plates = top_plates(effective, parameters)
    line = plates[0] + (plates[-1] - plates[0]) * (effective - effective[0]) / (effective[-1] - effective[0])
    return 100 * np.max(np.abs(plates - line)) / FULL_RANGE
