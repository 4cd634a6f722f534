Calibration and model
=====================

The estimator measures the weight errors of d10, d9, d8 and d7 in the background by the statistical histogram method of *Statistical based Piecewise Linear Calibration of Nonlinearity in SAR-ADC* (Mirhaj, section 2.5), and the output adder applies the learned weights to every code. ``anidi.estimator`` is the bit-exact reference of both, and ``anidi.model`` runs it on the converter's modelled decisions.

Estimator
---------

The estimator is feedforward. It bins each raw code by its nominal weighted sum R (the weights 480, 256, 128, 64, 32, 32, 16, 8, 4, 2 and 1), so the histograms never depend on the weights that they train. The conversion's top dither bit (d2, 2 LSB) sorts the codes into class A (d2 low) and class B (d2 high), and NBW is 2 LSB.

Each calibrated bit k has a transition at T = H + W_k + W_offset in every conversion, where H is the nominal sum of the bits above k, W_k the bit's nominal weight and W_offset the weight of its trial offset (d5 for d10, d4 for d9 to d7). With p = R - T, four counts are kept for each bit:

.. list-table::
   :header-rows: 1

   * - Count
     - Class
     - p
     - Use
   * - N0
     - A
     - -1, 0
     - bin centred on the transition
   * - N1
     - B
     - 1, 2
     - same input range as N0, one dither step higher
   * - high flatness
     - B
     - 3, 4
     - one NBW beyond the N1 bin
   * - low flatness
     - A
     - -3, -2
     - one NBW before the N0 bin

N0 - N1 is an up/down counter, so when N1 reaches 2^8 the window closes with Delta = NBW (N0 - N1) / 2^8. The window is accepted when the up/down counter has not saturated and both flatness counts lie within 68 of 256 (three standard deviations of the difference of two counts of 256). The four counters then clear, whether or not the window was accepted. The second flatness bin is needed because a steady input just above a transition fills N0, N1 and the first flatness bin equally while every conversion has the bit set.

Delta estimates the excess step J_k of the code just below the transition, over one LSB, in the nominal code scale. An accepted window moves the learned J_k by one eighth of Delta - J_k, clamped to NBW / 2 before the division. The weights of d7 to d10 are then rebuilt from the learned steps, smallest first, because the step at a transition of d10 is the weight of d10 against d9 to d6 and the LSB sub-array:

.. list-table::
   :header-rows: 1

   * - Bit
     - Set just above the transition
     - Set just below the transition
   * - d10
     - d10, d5
     - d9, d8, d7, d6, d4, d3, d2, d1, d0
   * - d9
     - d9, d4
     - d8, d7, d6, d5, d3, d2, d1, d0
   * - d8
     - d8, d4
     - d7, d6, d5, d3, d2, d1, d0
   * - d7
     - d7, d4
     - d6, d5, d3, d2, d1, d0

J_k is the sum of the weights above less the sum below, less one LSB. Because the bins sit at their nominal places, a step that is more than about 1 LSB from its nominal value is not learned: in a run of the reference with a d10 step of -1.77 LSB, none of 11 windows in 4 x 10^6 conversions was accepted. The extracted array's steps lie within 0.5 LSB of nominal at every corner, and unit mismatch adds 0.2 LSB rms. The weights of d0 to d6 and of the three dither bits stay at the extracted array's values, and the learned steps start from the same array's, so the estimator starts from the extracted weights. CAL_EN low clears the counters and holds the weights.

Window length
~~~~~~~~~~~~~

The first estimator closed its windows at N1 = 2^6. In the model at tt over 40 seeds, its learned weights were noisier than the array's mismatch. The 95th-percentile SNDR fell from 59.01 to 58.99 dB, the mean seed lost 0.18 dB, and one seed lost 0.42 dB. At 2^7 the mean loss was 0.08 dB and the worst 0.41 dB. At 2^8 the mean loss was 0.005 dB and the worst 0.15 dB, so windows close at 2^8. The cost is a slower start, so d10 closes no window within 2^18 conversions of a -1 dBFS sine. A planted error of +0.6 LSB on d10 is recovered within 0.15 LSB when the input dwells near its transition (``tests/test_calibration.py``).

Output
------

Weights are integers in 1/256 LSB. With S the sum of the raw bits times their weights, less the dither bits times the extracted dither weights,

   DOUT = ((S - 12 LSB) x 33 / 32) in quarter LSB, rounded, saturated to 0 and 1023 LSB

so that codes 12 and 1004 of the raw scale map to 0 and 1023. The product by 33 / 32 (1023 / 992) is an add and a shift. Quarter-LSB steps avoid a second rounding to whole LSBs.

Model
-----

Each conversion is modelled at the top plates, in units of VREF. With P-side trial bits b, the N side at 1 - b, tracking levels t (the input fraction (1 + x) / 2 or (1 - x) / 2 on d10 to d5, VREF on d4 and d3 and on the N side, the dither bit on the P-side d2 to d0) and top-plate steps w of each side, the comparator sees

   V_p - V_n = sum_k w_p,k (b_k - t_p,k) - sum_k w_n,k (1 - b_k - t_n,k) + noise

and keeps the bit under test when the difference lies below its trip point. The search follows the sequencer: d10 against the start code (d10 and d5 set), d9 to d6 with d4 as offset, then d5 to d0. One LSB of code moves the difference by twice the step of b0. Each bit's weight carries the mean error of its units, drawn from the kit's sigma(dC/C) = 4.7e-3 / sqrt(area) for cap_mim_m3_1, and the input carries the differential kT/C noise of the sampled array. The dither comes from lfsr16 bit for bit (bits 5, 10 and 15 of its state).

The model bench takes its parameters from simulations at the corner. The comparator's noise is the .noise estimate of the comparator_noise deck, and its trip point comes from a slow ramp (4 mV a period) through the comparator and output latch. The top-plate steps and the sampled capacitance come from the extracted array that the same run simulates. The input is a coherent sine of 4099 cycles in 2^18 conversions at -1 dBFS of the range left after the 3.5 LSB dither (454 LSB peak). Each of the 100 seeds draws its own unit mismatch, comparator noise and kT/C noise, and the same dither sequence.

The dc bench runs the model at its own inputs and dither, with parameters from two block runs on the run's own models and cells, and nothing from the converter run that it is compared with. The ``front_end`` deck drives the input switches, the sampling drivers, the reference drivers, the top switch and both extracted arrays, with the comparator as a load, from sources with the converter's timing, one frame an input. The top-plate difference after the first step gives the step scale (about 0.96 to 0.97, because the comparator and the top switches load the top plates beyond the array's netlist), and the difference with the array set to a code near balance gives the sampled input, which the model takes as a line with the measured departures from it interpolated. The ``comparator_trip`` deck clocks the comparator at 16 MHz with its enable from floating capacitive sources of the top plates' size at VCM, and steps the input by 0.05 mV after a kept and after a cleared decision. The model takes the trip after each decision. The ramp deck of the model bench finds trips far off balance, which these fine steps do not reach.

``model.sndr_p95_db`` is the largest SNDR that at least 95 of the 100 seeds reach, which is the sixth-lowest value, and not ``numpy.percentile(sndr, 95)``. With 94 seeds at 54 dB and 6 at 57 dB the figure is 54 dB. ``anidi.measure.reached_by`` computes it, and its tests hold such unequal sets in both orders. The calibrated figure uses the weights learned over the record, applied to every conversion of it. ``model.calibration_loss_db`` is the largest drop from the uncalibrated to the calibrated SNDR of any seed. ``model.convergence_conversions`` is the conversion after which every learned step stays within 0.25 LSB of the seed's true step, reached by 95 seeds, and a seed that never settles counts as the record length. A step settles only at an accepted window of its own, so a bit that closed no window has not settled, however close its extracted weight lies. The bench also prints the largest true jump of each calibrated bit over the 100 seeds beside NBW / 2, the reach of the estimator (``model.largest_true_jump_lsb``, which gates nothing).
