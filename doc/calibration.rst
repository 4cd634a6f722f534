Calibration and model
=====================

The conversion part of the Python model is built (``anidi.model``). The estimator, the output adder and the rest of the model are not built yet. This page holds the rules that they must follow when they are, so that the rows that depend on them are judged as intended.

Estimator
---------

The estimator sorts the raw codes into two classes by the top dither bit (d2, 2 LSB) and measures the weight error of d10, d9, d8 and d7 by the statistical histogram method of *Statistical based Piecewise Linear Calibration of Nonlinearity in SAR-ADC* (Mirhaj, section 2.5). For each calibrated transition it counts the codes of one class in the bin centred on the transition (N0) and the codes of the other class in the neighbouring bin that covers the same input range (N1). The error is Delta = NBW (N0 - N1) / N1 with NBW = 2 LSB, and the N1 counter's carry-out at 2^m latches N0 - N1, so a shift replaces the division.

A window is accepted only where the input density is flat across the bins. Two flatness bins are counted for that purpose:

* a bin of N1's class one NBW beyond the N1 bin, and
* a bin of N0's class one NBW before the N0 bin.

The window is discarded when either count differs from N1 by more than three standard deviations. The second bin is needed because a steady input a quarter LSB above a transition fills N0, N1 and the first flatness bin equally while every conversion has the bit set, which would accept Delta = 0 and erase a learned weight within a few milliseconds. The logic bench must show that weights learned on a sine survive DC and multiplexed DC inputs at and near each calibrated transition, moving by less than 0.25 LSB.

Counters saturate, and a saturated window is discarded. Delta is clamped to NBW / 2, and an accepted Delta moves the weight by one eighth of the difference. Errors found for the smaller of the four bits are added into the larger ones.

Model
-----

The model covers weight mismatch, comparator noise and offset, kT/C and dither, with its parameters taken from the block benches at each corner, and reports the SNDR before and after calibration.

Each conversion is modelled at the top plates, in units of VREF. With P-side trial bits b, the N side at 1 - b, tracking levels t (the input fraction (1 + x) / 2 or (1 - x) / 2 on d10 to d5, VREF on d4 and d3 and on the N side, the dither bit on the P-side d2 to d0) and top-plate steps w of each side, the comparator sees

   V_p - V_n = sum_k w_p,k (b_k - t_p,k) - sum_k w_n,k (1 - b_k - t_n,k) + noise + offset

and keeps the bit under test when the difference is negative. The search follows the sequencer: d10 against the start code (d10 and d5 set), d9 to d6 with d4 as offset, then d5 to d0. One LSB of code moves the difference by twice the step of b0. Each bit's weight carries the mean error of its units, drawn from the kit's sigma(dC/C) = 4.7e-3 / sqrt(area) for cap_mim_m3_1, and the input carries the differential kT/C noise of the sampled array. The dither comes from lfsr16 bit for bit (bits 5, 10 and 15 of its state).

The main figure is read from the low tail of the 100 mismatch seeds. ``model.sndr_p95_db`` is the largest SNDR that at least 95 of the 100 seeds reach, which is the sixth-lowest value, and not ``numpy.percentile(sndr, 95)``. With 94 seeds at 54 dB and 6 at 57 dB the figure is 54 dB. ``anidi.measure.reached_by`` computes it, and its tests hold such unequal sets in both orders.
