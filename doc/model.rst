Behavioural model
=================

The Python model (`joist_tally/model.py`) follows one window from the pins to its code. It stands
in for the transistors where a record is too long for ngspice: the ENOB of a sine over thousands of
windows, and all 256 eight-slot patterns at every corner. Each run of its benches takes its
parameters from short block simulations at the corner that it judges, with the slice extracted and
the other blocks as schematics. The interleave offset alone is typed in (see below).

Equations
---------

Window k is integrated by A when k is even and by B when it is odd. Its eight slots start at the
clock edge plus the pattern's typical t_w (0.27 ns) plus a window shift Δ that the path run finds.

1. Slot levels. s_kj is the differential pin level averaged over slot j of window k, taken from the
   pattern's own PWL waveform with its 200 ps edges, so an edge that straddles a window bound
   splits its charge between the two windows.
2. Slot weights. A finite op-amp gain A0 makes the integrator leak with a time constant of
   A0 R_in C_int, so slot j weighs w_j = exp(-(8 - j - 0.5) T / (A0 R_in C_int)) at the window's end
   (T is the 2.003 ns bit period).
3. Window integral. u_k = Σ_j w_j s_kj, in volt-slots.
4. Reset residue. e_k = u_k + r e_(k-2): each integrator keeps a share r of its own last window
   through its reset.
5. Integrator path. The held top-plate difference is y_k = P(e_k) + (±V_AB / 2) + n_kTC, where P is
   a cubic fitted over the whole ±0.5 V span at the DAC top plates (integrator, mux, followers and
   sampling switches included), V_AB is the interleave offset (A above B), and n_kTC is drawn with
   σ = sqrt(2 kT / C_top).
6. DAC. Each side's units are drawn with the kit's MIM matching, σ(C)/C = 1 % / sqrt(area in µm²),
   so 0.71 % for the 1.4 by 1.4 µm unit. Bit i steps the difference by
   W_i = V_ref Σ_sides C_i / C_top, where C_i is the sum of that bit's own units and C_top the side's
   whole top-plate capacitance. The number of units on each bit is read from `cells/sar_dac.sp`.
7. Search. From the mid code, bit i is kept while y - D(c) + V_os + n_cmp > 0, with
   D(c) = Σ_i b_i W_i - W_6 for the trial code c, V_os the comparator's offset and n_cmp its noise,
   drawn for every decision.

Every draw is seeded: the DAC's units from seed (1, 1), the kT/C and comparator noise from (1, 2) and
the interleave offsets of the spread from (1, 3).

Parameters and where they come from
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - tt value
   * - P, Δ, A0, R_in C_int, r
     - path run: `benches/model_path.sp`, both slices with the mux, followers and DAC top plates at
       mid code, one lead-in window and then seven windows of constant level from -1.0 to +1.0 of
       full scale, A and B alternating; A0 from the op-amp input against the held output, r from each window's start
       against the same integrator's last held output, P and Δ by least squares over the held top
       plates
     - P fitted within 0.50 mV, Δ = -0.137 ns, A0 = 305, R_in C_int = 9.58 slots, r = -0.033 %
   * - Input levels of the path run
     - `benches/model_input.sp`: R_in and one C_int unit at the corner (AC)
     - 8.70 kohm, 0.501 pF
   * - C_top, unit capacitance, V_ref, V_os, comparator noise
     - `benches/model_comparator.sp`: reference buffer, DAC at mid code, followers with open
       sampling switches and the comparator in its reset phase; AC at 10 MHz and `.noise` of the
       preamplifier from 1 MHz to 20 GHz
     - 469.6 fF, 3.164 fF, 0.543 V, 0.00002 mV, 0.58 mV rms (estimate)
   * - Bit units, unit size
     - `cells/sar_dac.sp`, read by `joist_tally.model_bench.dac_structure`
     - 64, 32, 16, 8, 4, 2, 1 and one terminating unit a side
   * - V_AB
     - held_difference_lsb of the interleave bench's ten fixed-seed mismatch samples at tt
       (extracted slice) in the clean-clone run of commit 3163271, whose op-amp had all of its
       nulling resistance in rsil: the worst, 0.59 LSB in sample 9, for enob_bits, and their rms,
       0.36 LSB, as the spread. The present slice's run (the README's) gives 0.53 LSB in sample 4
       and 0.29 LSB rms, so the model carries the larger offset.
     - 0.59 LSB

The comparator noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so we take the preamplifier's static output noise, integrated from 1 MHz to
20 GHz and referred to the input by its gain at 10 MHz. The latch's own noise and offset are not in
it. The noise of the DAC drivers, which reaches the preamplifier through the top plates, is. Every bench prints it as `comparator_noise_estimate_mv` with a
line that says so. The preamplifier's loads are rppd, and they do make noise in `.noise`: in a hand
run of the tt deck the output noise was 1.57 mV with them, 1.62 mV with ideal 3.4 kohm resistors
and 1.47 mV with noiseless ones. V_os is the preamplifier's systematic offset only, because the corners run
without mismatch.

V_AB is the one parameter not simulated at the corner, because the interleave bench draws its
mismatch at tt alone. Without mismatch both slices are the same extracted cell, so the path run
shows no offset between them.

Benches
-------

Both are command benches of `signoff/joist_tally.toml` with `cell = "int_slice"`, so their decks
include the corner's header and the extracted slice. They write their decks and results into their
own run folder, run one ngspice process at a time and exit non-zero when a run fails, its log reports
an error or a transient operating point, or a value is missing or unreadable.

model_enob
   Runs the input, path and comparator decks, then converts a coherent sine of 4096 windows at
   1.54, 15.55, 23.32 and 31.18 MHz. The sine's amplitude is the one whose window integral fills the
   DAC's range at that frequency. enob_bits is the worst of the four at the worst V_AB; the bench
   also prints the ENOB without V_AB and the share of 200 parts whose V_AB, drawn from the spread,
   leaves them under 5.5 bits at the worst frequency (`parts_under_limit_pct`). It writes the parameters to
   `parameters.json` in its run folder, which `make sweep` reads.

model_agreement
   Runs the input and path decks for the parameters, then the same path deck for an empty lead-in
   window and nine eight-slot patterns of counts 0 to 8 (00000000, 11111111, 10000000, 01111111, 10000001, 11111100, 00100101,
   10110101, 11110000, A and B alternating) at ±0.4 V, and the model for the same waveform.
   difference_pct is the worst difference of the held top-plate samples in percent of the 1 V full
   range.

A pattern sweep of all 256 patterns through the model at every corner is `make sweep`, which
writes `doc/sweep.rst`.

Results
-------

The figures below come from the clean-clone run of `.ci/run` that the README's results name (model
with its parameters from the block runs at each corner, slice extracted). The sweep's steps are those
of `make sweep` on the same design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - cold
     - fast
   * - enob_bits (worst interleave offset, 0.59 LSB)
     - 6.37
     - 6.20
     - 6.27
     - 6.34
   * - ENOB without interleave offset
     - 6.76
     - 6.52
     - 6.58
     - 6.72
   * - parts_under_limit_pct (200 offsets drawn with 0.36 LSB rms)
     - 0
     - 0
     - 0
     - 0
   * - difference_pct (model_agreement)
     - 0.10
     - 0.89
     - 0.30
     - 0.09
   * - least count step of the sweep (codes)
     - 9
     - 5
     - 6
     - 11
   * - path_inl_pct (P against its end-point line over ±0.5 V)
     - 0.15
     - 0.46
     - 0.29
     - 0.07
   * - reset residue r
     - -0.033 %
     - 1.50 %
     - 1.09 %
     - -0.004 %
   * - comparator noise, estimate (mV rms)
     - 0.58
     - 0.66
     - 0.52
     - 0.52

The worst ENOB comes with the interleave offset, which puts a tone at half the window rate. The
stretch row's 6 bits are met at every corner with it. At slow and cold each window starts 1.1 to
1.5 % of the same integrator's last held output away from its reset level (the path run's starts
against its held outputs), although the reset switches were sized to leave no trace of the last
window. Its cause has not been looked into. The model carries it as r.
The model's sweep steps one to two codes less than the transistors' digitizer bench (7 codes at
slow, 8 at cold), because it adds the interleave offset and the DAC's mismatch, which the corner
runs leave out, and judges all 256 patterns between full and empty neighbours. At slow its 5 codes
miss the count rows' 6, between count 0 after a full window and count 1 after an empty one, where
the reset residue of 1.50 % counts most. The count rows are judged on the transistors, where they
hold; the sweep's miss is not repaired.

The planted fault `dac_bit_group` (`tests/faults/dac_bit5_group.patch`) gives bit 5 the 16-unit
group. The model reads the changed netlist, and model_enob fell to 2.43 bits at the four corners
in the fault run of the clean-clone run that the README's results name (extracted slice), so enob
catches it.
