Statistical-eye model and link model
====================================

1. Design
---------

The model predicts the slicer decisions and the timing margin of the lane from pulse responses and tables that the benches extract from transistors at each corner. It runs no simulation itself. mocpamrx/model.py holds the statistical eye, the bathtub and the margin, and mocpamrx/link.py holds the model cases and the decisions that the logic bench asks for every 1 ns cycle.

The slicer input is built from the pulse response p(t) of one symbol raised by one level unit, taken from the TX bench source to the slicer input through the channel, pads, termination and CTLE. For levels a_n in 0..3, with symbol n launched at n ui,

.. code-block:: text

   x(t) = C( mid_v + sum_n (a_n - 1.5) p(t - n ui) )

where mid_v is the input with every symbol at level 1.5 and C is the case's compression table, applied with linear interpolation. A slicer decides 1 when x plus its noise lies above its threshold.

A slicer of phase p at delay code c samples at instants_s[c][p] plus whole clock periods. Phase 0 decides the even symbols and phase 1 the odd ones, so phase 1's instants are taken one UI back. Each sample is given to the symbol of its phase whose pulse peak lies within one UI of it, which places the sampling offset in [t_peak - ui, t_peak + ui). A delay that passes that window makes the slicer decide the symbol two UI earlier, as the lane does.

At a sampling offset o the cursors are c_k = p(o + k ui), with k = 0 the decided symbol. The ISI of all other cursors is found by convolving their discrete distributions, four equiprobable values (a - 1.5) c_k each, on a voltage grid of 0.1 mV. A value between two grid points is split between them in proportion, which keeps the mean exact. The main cursor is then added for each sent level, and the sum goes through the compression table before it is placed on the output grid. Gaussian input noise is convolved last, directly rather than by FFT, because an FFT's rounding floor lies within a decade of the 1e-12 target.

The BER of an eye at a threshold is the error probability of its slicer for the worst of the four sent levels. Levels at or below the eye fail above the threshold, and the others below it. With Gaussian noise, the 1e-12 contour then lies Q^-1(1e-12) = 7.03 sigma inside a level that carries no ISI. Clock jitter acts on the phase axis. The BER is averaged over the jitter distribution, with log10 BER interpolated linearly between phase points 1/128 UI apart. BER values below 1e-40 are read as 1e-40, so a noise-free edge is placed 0.7 of the way between phase points. The 1e-12 contour of each eye gives, for each phase, the lowest and highest thresholds at which the BER stays at or below 1e-12.

2. Model cases
--------------

A model case is a JSON object with exactly the keys below, one case a corner and trace. load_case and check_case raise ValueError naming the key that is missing, unknown, of the wrong shape or not finite. They also check that instants lie within one clock period, that both leg tables fall strictly with the code and that the compression input rises.

.. list-table::
   :header-rows: 1

   * - Key
     - Shape or type
     - Content
   * - name, corner, source
     - text
     - source is one sentence naming the bench run, schematic
   * - trace
     - long or short
     - selects the reference trace and the expected boost
   * - vdd_v, ui_s
     - number
     - ui_s is 62.5 ps
   * - pulse_dt_s, pulse_v
     - number, n
     - time step and differential pulse response at the slicer input, at most ui/4 apart
   * - mid_v
     - number
     - slicer input with every symbol at level 1.5
   * - compression_in_v, compression_out_v
     - n, n
     - monotonic table applied to x, identity for [-1, 1] on both
   * - instants_s
     - 128 x 2
     - sampling instant of each delay code for clk0 and clk180, 0 to 2 ui
   * - thresholds_v
     - 6 x 256
     - threshold of each slicer at each DAC code at its data input, offset included
   * - leg_up_ohm, leg_dn_ohm
     - 32, 32
     - leg resistance of each trim code, code 0 the highest
   * - rref_ohm
     - number
     - reference resistor, 100 ohm
   * - noise_v_rms
     - number
     - input-referred noise at the slicer input: the root sum of the powers of the slicer's own noise (transient deck) and the front end's (.noise over the slicer's window) in the blocks bench, the front end's alone in the lane and short benches
   * - jitter_random_s_rms, jitter_correlated_s_rms, clock_data_skew_s
     - number
     - clock jitter that the model assumes and the skew between clock and data paths
   * - decision_memory_v
     - number
     - decision memory referred to the data input
   * - cal_slicer
     - 0..5
     - slicer that runs the termination searches

3. Assumptions
--------------

The model's assumptions are listed below.

.. list-table::
   :header-rows: 1

   * - Effect
     - Assumption
   * - Levels
     - Equiprobable and independent in the statistical eye. The link model uses the levels it is given.
   * - Random jitter
     - Gaussian of jitter_random_s_rms on each clock edge, shared by the three slicers of a phase.
   * - Correlated jitter
     - One tone, of which the forwarded clock tracks all but the share set by the clock-data skew (formula below).
   * - Noise
     - Gaussian of noise_v_rms at the slicer input, drawn for each decision of each slicer in the link model.
   * - Compression
     - Applied to the whole noise-free sum x, before the noise, so the outer levels are squeezed and the ISI on them with them.
   * - Decision memory
     - The last decision of a slicer moves its threshold by decision_memory_v toward repeating that decision. The statistical eye takes it from each side of every eye.
   * - Pre-cursors
     - Every decision of the link model includes all its pre-cursors. The decisions that need symbols of a later call are held back to that call (section 5).
   * - Start of the stream
     - Every symbol before the first one given to the link model is at level 0.
   * - Clock phases
     - Each phase is read at its own instant at the trained delay code, after the start of the symbol that the link model gives it, so the clk0 to clk180 spacing at that code is inside the bathtub. The spacing that mismatch leaves stands outside it.

The correlated jitter is taken as one tone that reaches the data by the skew earlier or later than the clock, so the clock follows all but

.. code-block:: text

   sigma_untracked = sigma_correlated x 2 sin(pi f_j |skew|),   f_j = 1 / (4 ui) = 4 GHz

f_j is half the 8 GHz clock rate, the highest jitter frequency that the edges of one clock phase carry, and no tone below it leaves a larger share. Where f_j times the skew reaches 1/2 the share stays at 2. The untracked tone, of amplitude sqrt(2) sigma_untracked and uniform phase, is convolved into every BER map and bathtub. The random jitter is convolved into the BER map and the bathtub.

4. Timing margin
----------------

The margin at 1e-12 is formed from the bathtub at the trained codes, over one UI either side of each phase's trained instant. The trained codes already carry the quantisation of the thresholds and of the delay, so neither is taken off again. Each slicer's own noise, random jitter and the untracked tone are convolved into the bathtub, and decision memory moves each threshold toward the level being read. Each phase is read at the instant that the link model places it, with no wrap about the pulse peak, against the symbol whose eye that instant lies in. The link model gives phase 0's sample to the even symbol whose peak lies within one UI of it, and a sample that lies nearer the eye of the next symbol decides that one. Training can centre there, and the data is then taken one symbol later. The bathtub therefore moves each instant by whole UI to within half a UI of the noise-free eye's centre c, the offset that maximises

.. code-block:: text

   h(t) = c_0(t) / 3 - sum over k != 0 of |c_k(t)|

over [peak - ui, peak + ui). An eye centred 0.55 UI after the pulse peak is read on its own symbol. In the model case of the short trace from the blocks bench at ss_hot (commit d9817f8, schematic) with 2.0 mV of noise, training centred delay code 69 at 0.99 UI after the peak, 52 ps past the centre of its own symbol's eye. Without the terms outside the bathtub, the margin read against its own symbol was -1.54 UI with a BER near 0.5 at the trained phase, and read against the symbol that it resolves -0.27 UI.

The signed reach d of a slicer's bathtub is the distance from the trained phase t0 to the 1e-12 contour. The crossings t_c are placed by linear interpolation of log10 BER between grid points.

.. code-block:: text

   d = + min |t_c - t0|                                 BER(t0) <= 1e-12
   d = - min |t_c - t0|                                 BER(t0) > 1e-12, reached elsewhere
   d = - min over t of ( |t - t0| - lambda q(t) )       1e-12 reached nowhere

q(t) = Q(BER(t)) - 7.03 is the Q slack and lambda = ui / 10 a unit of Q. The Q term stands only where no phase reaches the target, so that such a bathtub still gives a figure that follows its lowest BER. A flat floor at 1e-14 whose crossings lie at +-0.304 UI gives 0.608 UI. The worst slicer gives d, and

.. code-block:: text

   margin = 2 (d - e_spread - e_repeat) / ui

The terms outside the bathtub are listed below, printed in ps under their keys.

.. list-table::
   :header-rows: 1

   * - Term
     - Key
     - Source
   * - Spacing from mismatch
     - spacing_spread_ps
     - 3 sigma of the clk0 to clk180 spacing over the mismatch seeds, from the clock spacing deck (clock notes, section 6), until duty training is built
   * - Training repeatability
     - repeatability_ps
     - the largest move of either phase's sampling offset over the seeds, each difference wrapped to +-ui/2, so two codes one UI apart on the same eye phase count as one

Beside the margin, timing_margin returns log10_ber, the worst slicer's log10 BER at the trained codes and phase, and vertical_margin_mv, the noise sigma times the smallest Q slack of the six slicers there. Where the tail at a threshold is the noise's own Gaussian, this is the distance that the threshold can still move before the BER reaches 1e-12, and it is negative when the eye is short. It also returns distance_ps (d), worst_slicer, outside_ps, the jitter and noise figures and decision_memory_mv. bathtub_plot draws the worst slicer's BER of one or more bathtubs against phase in a PNG under 60 kB.

The phase grid is 1/128 UI (0.49 ps) by default. The noise kernels end at 9 sigma, so a BER below about 1e-19 is a lower bound.

5. Link model
-------------

LinkModel(case, seed) answers decide(levels, codes) with an int8 array of six rows, one decision of each slicer for each pair of levels. Row s is slicer 3 phase + eye. The model keeps the symbols of earlier calls as ISI history, and the last decision of each slicer for its decision memory. All noise comes from numpy.random.default_rng(seed). The sample of each symbol is the linear sum of pulses at the slicer's offset plus its slope times a Gaussian time error, then compressed, then given noise.

A decision needs the symbols after it whose pulses have begun by its sample. decide holds back the decisions whose later symbols it has not yet been given and returns them from the next call, which gives the model a fixed latency of

.. code-block:: text

   L = ceil(P / 2) symbol pairs

where P is the number of pre-cursors, the symbols after the decided one whose pulse or pulse slope is nonzero at the sample of any delay code and phase. L is set by the model case alone, so it is the same for every call, both phases and every delay code, and it is read as LinkModel.latency. Column p of a call holds the decisions of the pair sent L pairs before the call's pair p, phase 0 deciding its even and phase 1 its odd symbol. The first call returns L pairs of level 0 ahead of the stream. The codes of a call apply to every decision it returns, the held-back ones included. The synthetic link of the logic bench has P = 2 and L = 1.

A stream split into calls of any even size gives exactly the decisions of one call of the whole stream with the same seed. The noise and jitter draws are taken one symbol pair at a time in stream order for this. The cursors are also rounded onto a binary grid, with a step of about 2^-51 of their largest weighted sum, on which every partial sum of the ISI is exact. The matrix product then gives the same bits whatever order it sums in. Without the grid the sum changes in its last bit with the call size, which can flip a decision that lies on its threshold.

The input of each slicer follows its rx_calmux select as listed below. The replica voltages come from the leg tables, vcal_up = vdd rref / (rref + leg_up) and vcal_dn = vdd leg_dn / (leg_up + leg_dn), so vcal_up is vdd/2 where leg_up equals rref and vcal_dn is vdd/2 where the legs are equal.

.. list-table::
   :header-rows: 1

   * - mux_sel
     - Slicer data input
   * - 0
     - the CTLE output x from the pulse response
   * - 1
     - 0 V, both inputs on v50
   * - 2
     - vcal_up - vdd/2
   * - 3
     - vcal_dn - vdd/2

decide raises ValueError for a code out of range, a list that is not six long, levels outside 0..3 or of odd count, select 2 or 3 with cal_en low, and a slicer on the CTLE path with a boost that does not match the case's trace, since the case holds the pulse of one boost setting only. A call of 16 levels takes under 100 us with a 3 ns pulse record, because the codes are checked only when they change and the sums are one matrix product.

6. Model against transistors
----------------------------

noise_free_eye builds x(t) for the symbols that the transistor lane sends, on 64 points a UI, centres it with measure.align_eye and measures it with measure.eye_pam4, as the lane measures its own eye. Symbols before the first measured one add their ISI only. eye_errors_pct gives model_height_error_pct and model_width_error_pct as 100 times the magnitude of (model - transistor) over transistor, worst of the three eyes, and raises when a transistor eye is shut.

7. Channel from a Touchstone file
---------------------------------

touchstone_pulse replaces the package trace in a case's pulse with a two-port channel read by scikit-rf,

.. code-block:: text

   pulse_user = IFFT( FFT(pulse_case) x S21_user / S21_reference )

S21_reference is the case's trace alone from channel/fit_channel.py, because the pads are on-die and stay in the case's pulse. The delay between the two traces is fitted, taken out of the ratio before it is interpolated onto the FFT grid, and put back after, and the record is lengthened by any extra delay. Below the file's first frequency the ratio runs straight to its magnitude there at DC, and above its last frequency it holds. A file of the project's own trace gives back the case's pulse to within 1e-9 V.

8. Verification
---------------

tests/test_model.py (48 cases, under two minutes) and tests/test_link.py (61 cases, about 1.5 s) check the model on triangular pulses of one UI half-width, whose eyes are known in closed form. The known answers are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Known answer
   * - Single cursor of 0.1 V, noise-free, at the peak
     - every eye 0.1 V high, centred on its ideal threshold
   * - Post-cursor h
     - every eye closes by 3 times the magnitude of h (10, 20 and -15 mV)
   * - Noise of 1 and 2.5 mV
     - contour 7.03 sigma inside each level
   * - Compression with slope 0.8/0.9 beyond 0.1 V
     - outer levels at 0.1444 V, middle eye unchanged
   * - Untracked tone
     - bathtub narrows by sqrt(2) sigma_untracked on both sides
   * - Random jitter of 0.3 ps on a noise-free edge
     - bathtub narrows by 6.5 to 7.1 sigma
   * - Noise of 2 mV with random jitter of 0.5 ps on the triangle
     - reach within 0.25 ps of the closed form over the four patterns, which a linear budget of 7.03 sigma on each misses by 1.8 ps
   * - Twelve cursors at the peak with 1 mV of noise
     - every contour within 0.1 mV of an exact enumeration of the 4^11 ISI patterns
   * - Flat floor at 1e-14 with crossings at +-0.304 UI
     - margin 0.608 UI, and 0.608 UI less twice the outside terms with them
   * - Central hump of Q 7.06 and 7.2 between walls
     - the reach is the distance to the walls' crossing whatever the hump's slack, and minus the distance to the hump's own crossing where its Q is 7.0
   * - Eye centred 0.55 UI after the pulse peak
     - read on its own symbol and open
   * - Two seeds trained one UI apart on the same eye phase
     - repeatability under one delay step
   * - Noise raised in 1% steps through the eye's 1e-12 point
     - the margin falls through zero with every step under 0.02 UI
   * - Margin of the triangle
     - d = ui (1/6 - delta / 0.3 V), each budget term, worst middle and outer slicer in both orders, nearer side either way, negative and following the eye where shut
   * - Noise-free eye via eye_pam4
     - height 0.1 V and width 0.5 UI, with a post-cursor the closed-form width
   * - Offset search on select 1
     - toggles where each slicer's table crosses 0 V, and one code later with 0.5 mV of memory where the table is within 0.5 mV of 0 V at the crossing
   * - Termination searches on selects 2 and 3
     - toggle where leg_up passes rref and where the legs are equal
   * - ISI across calls
     - two calls of 16 levels equal one call of 32
   * - Latency
     - P of 2, 3, 4 and 0 give L of 1, 2, 2 and 0, and with L = 1 the first call returns one pair of level 0
   * - Calls of 16, of 2 and of mixed sizes, with noise, jitter and decision memory
     - exactly the decisions of one call of the whole stream
   * - Pre-cursor of 40 mV on the triangle, sampled 25 ps late in calls of 16 levels
     - every decision that of 0.06 a_n + 0.064 a_n+1 + 0.016 a_n+2, of which at least 10 flip when the symbols after each call are taken at the mid level
   * - Noise and jitter in decide
     - one-sigma thresholds give a ones fraction of 0.159
   * - Touchstone
     - own trace gives back the pulse, short trace on the long case matches the direct IFFT within 0.1% of the peak

Missing keys, NaN, infinite values, wrong shapes, unknown keys, unreadable JSON, garbled or one-port Touchstone files and codes out of range all raise ValueError in the tests.
