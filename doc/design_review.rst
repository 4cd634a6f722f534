Design review
=============

The plan was reviewed against the specification before design (rows R1 to R14), and a second set of cases was later raised from the plan alone (rows S1 to S4). Rows D1 to D4 come from simulation of the converter. Rows B1 to B4 come from the review of the move to bottom-plate sampling, and rows V1 to V6 from the review of the landed converter, which read its netlists, its extracted array and four of its transistor conversions as waveforms. Row M1 comes from model runs of the shipped logic. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it with its state.

Figures come from ``signoff run signoff/anidi.toml`` in CI, where the converter benches simulate the extracted array with every other cell from its schematic. The model rows come from the model bench in the same run, at each corner's block parameters. Rows whose part is not built yet are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and state
   * - R1
     - Dither loaded into a capacitor that keeps its sampled state never reaches the residue. A d1 dither lost the d1 step and biased every MSB estimate by 2 LSB.
     - Serious
     - A slot after the switches open moves the LSB plates to the start code before the first comparison, which shifts the residue by 12 + D/2 LSB.
     - The sequencer testbench checks every code of a ramp against the input plus its dither, with an ideal array, and fails on a dither that does not reach the residue. Row ``dither_reach``: the dc bench converts one input at dithers of 0 and 3.5 LSB, and the raw codes must move by the dither within 1 LSB. In the model, a +0.6 LSB error planted on d10 is recovered by the estimator within 0.15 LSB when the input dwells near the d10 transition (``tests/test_calibration.py``, met).
   * - R2
     - Sampling at code 480 put a zero input off centre, clipped one end inside full scale, and DOUT wrapped.
     - Serious
     - Sampling at code 512 (d10 and d5). DOUT saturation comes with the output adder.
     - dc bench prints both end codes and the raw codes at 105% of full scale at each end (0 and 1023 at tt). DOUT saturation at 0 and 1023 LSB is a pytest case of the output adder's reference (``tests/test_calibration.py``) and a case of the logic bench, whose DOUT must equal the reference's at every conversion (row ``logic_bench``). Met.
   * - R3
     - A set-and-test trial recovers errors of one sign only, so an unsettled trial was fatal.
     - Serious
     - Each MSB trial carries half its redundancy as an offset (d5 for d10, d4 for d9 to d6).
     - The sequencer testbench converts a ramp with an ideal array. In the model, decision errors of +12 and -12 LSB at d9 leave the code within 1 LSB (``tests/test_model.py``, met).
   * - R4
     - DC inputs near a transition corrupt the histogram estimator.
     - Serious
     - Flatness bins, saturating counters, clamped and leaky updates, three-bit dither. See *Calibration and model*.
     - pytest cases on the estimator's reference: DC inputs 1.2 LSB below to 1.1 LSB above each calibrated transition, and six multiplexed DC channels at and near the d10 and d9 transitions, move no weight by 0.25 LSB (``tests/test_calibration.py``, met). The logic bench runs DC inputs and six sets of multiplexed DC channels on the RTL, each for 4096 conversions, started from weights learned on a sine. The sets are the four transitions, the same plus 0.25 LSB, eight levels 0.5 LSB apart within 1.75 LSB of the d10 and of the d7 transition, and 33 levels 0.25 LSB apart within 4 LSB of the d8 and of the d9 transition. Rows ``dc_weight_move`` and ``multiplexed_dc_weight_move`` hold the largest move within 0.25 LSB. Met (0 and 0.031 LSB). No set is a lone pair of channels astride a transition of d7, which can move the weights (M1).
   * - R5
     - Calibration noisier than the mismatch it corrects, and rounding to 10 bits costs 1.4 to 2 dB.
     - Serious
     - DOUT with two fractional bits, leaky updates, the model prints SNDR before and after calibration.
     - The model bench prints the uncalibrated SNDR beside the calibrated one at every corner, and the project's row ``calibration_loss`` holds the largest drop of any seed within 0.5 dB. Bench ``model_noise_limit`` runs the model with 0.5 mV of comparator noise (58.0, 58.2 and 57.9 dB at tt, ss_cold and ff_hot, README). Windows close at N1 = 2^8 because 2^6 lost up to 0.61 dB (*Calibration and model*). Met (largest loss 0.09 dB at commit c039334).
   * - R6
     - Moving the bottom plates to VSS at power-down entry pushed a floating top plate to -0.56 V.
     - Serious
     - Power-down clamps the top plates to VCM and the LSB nodes to VREF, and drives every bottom plate to its trial bit, so no plate floats.
     - Rows ``node_floor_wakeup`` and ``node_ceiling_wakeup`` at every corner. Met (lowest 0.056 V, at ss_cold).
   * - R7
     - Power-down at a frame boundary with a clock that stops never entered power-down.
     - Serious
     - PD acts at once and drops the frame. Release is synchronised and starts a full frame.
     - wakeup bench (PD mid-frame, clock stopped two periods later, input stepped from -90% to +90%). Met at every corner with the extracted array (0.27 to 0.55 LSB).
   * - R8
     - The model had no front-end gain, so model agreement was out of reach.
     - Serious
     - The model takes its gain, offset and step scale from the ``front_end`` block deck (input switches, sampling drivers, reference drivers, top switch, both extracted arrays and the comparator as a load, driven with the converter's timing at the eight dc inputs), which the dc post-processing runs on the run's own models and cells, and nothing from the converter run (V2).
     - dc bench prints ``front_end_gain`` and the gain, offset and step scale that the model uses (``model_gain``, ``model_offset_lsb``, ``model_step_scale``) at every corner. Row ``model_agreement`` met at every corner (0 LSB in the clean-clone run at commit c039334), see *Design notes*.
   * - R9
     - The CPU budget left out mismatch samples and fault reruns.
     - Serious
     - One conversion was measured first, and benches hold the fewest conversions that their figures need.
     - The README's CPU table names each bench with its conversions and minutes. The clean-clone run at commit c039334 took 19 min 7 s and 113.8 CPU-minutes on 8 cores, within the specification's 30 minutes (see V5). Met.
   * - R10
     - The convergence stretch row cannot be met for d10 with a -1 dBFS sine.
     - Minor
     - None. It stays a printed stretch row.
     - The model bench prints ``convergence_conversions`` at every corner. Unmet, as expected: d10 closes no window within 2^18 conversions.
   * - R11
     - C_p reaches 3.6% of the array at ff_hot, so the claimed 2.33 Vpp range failed there.
     - Minor
     - C_p budget of 4% at every corner, and the datasheet gives the measured range.
     - dc bench prints ``front_end_gain`` and ``range_vpp`` at every corner (2.48 Vpp at each). See S4 for the range itself.
   * - R12
     - A wakeup bench with one DC level cannot see a switch that fails after release.
     - Minor
     - Input stepped during power-down, as in R7.
     - wakeup bench. Met at every corner with the extracted array.
   * - R13
     - The PMOS-input StrongARM has only 1.11 V between VDDA and the common mode at ss_cold.
     - Minor
     - Operating point run before sizing. The input pair stays saturated. The tail runs as a linear-region switch. See *Design notes*.
     - block_comparator bench at ss_cold, and the comparator_noise and delay figures at every corner. Met (noise 0.105 to 0.245 mV).
   * - R14
     - A model sine that is not coherent with many phases leaves most bins empty.
     - Minor
     - 4099 cycles in 2^18 conversions.
     - pytest case on the model's sine (``tests/test_calibration.py``, met).
   * - S1
     - ``numpy.percentile(sndr, 95)`` reads the high tail, so 94 seeds at 54 dB and 6 at 57 dB would pass the SNDR row.
     - Serious
     - The figure is the largest SNDR that 95 of 100 seeds reach (``anidi.measure.reached_by``).
     - pytest with that unequal set in both orders. Row ``model_sndr`` uses it at every corner. Met (59.0 dB at ff_hot, the lowest, at commit c039334).
   * - S2
     - A steady input a quarter LSB above a transition passes the single flatness bin with Delta = 0 and erases a learned weight.
     - Serious
     - A second flatness bin of N0's class one NBW before the N0 bin. See *Calibration and model*.
     - pytest cases on the estimator's reference, started from learned weights, under DC inputs near each transition (``tests/test_calibration.py``, met). The logic bench runs the same cases on the RTL (rows ``dc_weight_move`` and ``multiplexed_dc_weight_move``). Met (0 and 0.031 LSB).
   * - S3
     - Parasitic capacitance on the LSB node lowers d4 to d0 below d5, which opens gaps that no weight closes.
     - Serious
     - The bridge is 2.05 x 2.05 um, so d4 to d0 weigh at least 31 LSB with up to 11.5 fF on the LSB node. The LSB node is budgeted at 8 fF.
     - Row ``lsb_array_coverage`` (dc bench, from the extracted array that the run simulates) at every corner, 31.4 LSB or more. Met.
   * - S4
     - With top-plate sampling, C_p attenuates the array but not the input, so no C_p above zero covers 2.4 Vpp. The DC inputs stopped at 90%.
     - Serious
     - The input is sampled on the bottom plates of d10 to d5, so C_p scales the input and the array alike. Reviewed again as B1 to B4.
     - Row ``input_range`` (dc bench) at every corner. The DC inputs now run from -1.195 V to +1.195 V. Met.
   * - D1
     - Moving the array to its sampling state on the edge that closes the switches and the LSB reset drove lsb_n to -0.28 V and pulled the top plate below a low input.
     - Serious
     - With bottom-plate sampling the top switches and LSB clamps close on edge 0, and the plates move on edge 1, so tracking lasts 125 ns.
     - The node rows of B1. Met.
   * - D2
     - A power-down that empties the bootstrap capacitor, which the plan expected the wakeup bench to catch.
     - Minor
     - None needed. The capacitor recharges within 3 ns of hold, and release leaves two periods of hold before the first track, so the first code does not move. The same slip draws 342 uA in power-down at ff_hot.
     - Planted fault ``tests/faults/bootstrap_discharge.patch``. Against wakeup it is a listed miss (0.36 to 0.37 LSB at the three corners, the same as without the fault, extracted array, in the fault run of the clean-clone run at commit c039334). Against powerdown_current it is caught in ``signoff run``.
   * - D3
     - With the switches open in reset, the reset load of the array pushed the floating lsb_n and top_p to -0.4 V until the first track.
     - Minor
     - In reset and in power-down the top switches and LSB clamps are closed and the input switches open, so every plate is driven.
     - The sequencer testbench checks the switches in reset and in power-down (pytest, met). The node rows of B1 start after the first frame has begun.
   * - D4
     - Twelve sampling drivers, each with its own break-before-make interlock, took the converter to about 620 transistors and 3,571 circuit equations, and a wakeup run past its 30 minute limit on a loaded machine.
     - Major
     - The drivers share one sequence (``sampling_phases``: pull, hold and release, pass and pass_b, and a foot switch a side), each step started from the driven net of the step before. A driver keeps its track gate, gate drive and output pair. The converter has 1,871 equations.
     - ``block_sampling_driver`` at the three corners and the crossings: at most 3.7 uA from bus to a rail at a track edge (ff_hot), plates above -0.098 V (sf), inner nodes inside -0.1 V and VDDA + 0.1 V. Every converter row met in the clean-clone run at commit 63a42fc.
   * - B1
     - With d4 and d3 on the input and the LSB node held at VCM, an input at +full scale with 3.5 LSB of dither drops lsb_p to -0.56 V at the start code, and the off reset switch conducts.
     - Serious
     - Only d10 to d5 take the input (992 of 1023 LSB). The LSB bottom plates track at VREF (the P-side d2 to d0 at their dither level), and both LSB nodes are held at VREF.
     - Rows ``node_floor_dc``, ``node_ceiling_dc``, ``node_floor_wakeup`` and ``node_ceiling_wakeup`` (extremes of top_p, top_n, lsb_p and lsb_n in the dc and wakeup benches) at every corner. Met (lowest -0.017 V, at ss_cold).
   * - B2
     - The sampling drivers drive the trial register when they leave the input bus. Loaded with the start code only at edge 4, they drove the previous code for 61 ns, and a floating top plate went to -0.59 V.
     - Serious
     - The trial register holds the start code's MSB part from edge 1.
     - The sequencer testbench fails on any trial code other than the start code while the input is tracked. The dc bench steps from -105% to +105% between two frames, and the wakeup bench steps the input during power-down, both under the node rows of B1. Met.
   * - B3
     - With the transfer starting at code D/2, +105% gave a raw code of 1023 - D/2, so the top end clipped at a dither-dependent level.
     - Minor
     - The LSB tracking levels centre the transfer, with 12 LSB spare at the bottom and 15.5 or more at the top. DOUT saturation comes with the output adder.
     - Rows ``overrange_low`` and ``overrange_high`` (raw codes 0 and 1023 at -105% and +105%) at every corner. DOUT saturates at 0 and 1023 LSB in the output adder's reference (``tests/test_calibration.py``) and in the logic bench. Met.
   * - B4
     - With no room below the transfer, a comparator offset beyond -5 mV clipped the -1.195 V input.
     - Minor
     - The 12 LSB of B3 and a comparator offset budget of 10 LSB at 3 sigma.
     - Row ``comparator_offset`` (3 sigma of five fixed-seed samples, block bench) and ``dc_linearity_mismatch``, whose post-processing prints the raw codes at both end inputs. Met (mean less and plus 3 sigma -21.2 to 17.0 mV, and 0.79 LSB).
   * - V1
     - The bridge's met3 plate was the top node and sat beside a d2 unit and a d4 unit. A bottom plate coupled straight into the top plate weighs 32 times what it would on lsb, so d2 read 4.30 to 4.37 LSB and d4 16.21 to 16.32 LSB over the corners, every d2 step was 1.29 to 1.41 LSB wide, and each model_agreement miss at tt and ss_cold was one decision at such a step.
     - Serious
     - The bridge's met3 plate is on lsb and its capm on top, so no bottom plate faces a met3 plate of the top node. The largest coupling from a plate of d0 to d4 into top fell from 0.109 to 0.025 fF.
     - Row ``bit_share`` of ``signoff/cdac.toml``, of the project's own: the array bench holds each of d0 to d6 within 0.05 LSB of its share of its sub-array at every corner. Met (0.033, 0.027 and 0.040 LSB at tt, ss_cold and ff_hot, d2 at 4.04 LSB). The first drawing reads 0.26, 0.22 and 0.31 LSB on the same bench.
   * - V2
     - The model's front-end gain, offset and step scale were fitted to the top plates of the converter run that model_agreement compares it with.
     - Serious
     - The dc post-processing runs two block decks on the run's own models and cells: ``front_end`` (input switches, sampling drivers and their sequence, reference drivers, top switch, both extracted arrays and the comparator as a load, driven by sources with the converter's timing, at the eight dc inputs) for gain, offset and step scale, and ``comparator_trip`` (the comparator clocked at 16 MHz with its enable, from capacitive sources of the top plates' size at VCM) for the trip after kept and cleared decisions. Nothing in the model comes from the converter run.
     - Row ``model_agreement`` at every corner, with the residue comparison printed beside it (see *Design notes*). Met at every corner (0 LSB at tt, ss_cold and ff_hot in the clean-clone runs at commits a0b9305 and e2f5ccc with the dc deck at a reltol of 1e-4, and at c039334 with 2e-4). The residue-corrected difference is 0.019, 0.032 and 0.018 LSB, and the residues after the last decision agree within 0.07 mV.
   * - V3
     - The 2.05 um bridge put 31.44 to 31.63 LSB under d5, so d10's systematic jump sat near -0.57 LSB, and with unit mismatch about one array in twenty fell outside the estimator's reach of NBW / 2 = 1 LSB.
     - Moderate
     - A 2.01 x 2.02 um bridge and a fixed drawn coupling between lsb and top, which holds the coverage within 0.1 LSB over the cap corners.
     - Row ``lsb_array_coverage`` at every corner (31.08, 31.12 and 31.03 LSB, met, within the plan's 31.0 to 31.2). The model bench prints the largest true jump of d7 to d10 over its 100 seeds beside NBW / 2 (``largest_true_jump_lsb``, 0.749, 0.771 and 0.779 LSB at tt, ss_cold and ff_hot against 1 LSB).
   * - V4
     - The model bench's long record (2^22 conversions, 65537 cycles) was one cycle from a sixty-fourth of the sample rate, and 65537 cycles nearly repeat against the LFSR's period, which biased the learned d9 step of a mismatch-free array by about 0.24 LSB.
     - Minor
     - 1234577 cycles, a prime far from every fraction p / q of the sample rate with q up to 256 (for c cycles in N conversions, abs(q c - p N) is at least 9,096).
     - ``tests/test_calibration.py::test_long_record_learns_the_true_steps``: a mismatch-free array over the bench's long record at eight alignments of the dither, each bit with at least eight accepted windows, the mean end error of every bit within 0.05 LSB and every end within 0.15 LSB. Met (at most 0.019 LSB in the mean). 65537 cycles fails it (d9 at +0.12 LSB in the mean). One record alone is not held to 0.05 LSB, because the one-eighth update leaves each learned step about 0.044 LSB rms from its truth.
   * - V5
     - CI took 49 to 53 minutes against the specification's 30, because two thirds of the wakeup bench and of its planted fault was 100 us of power-down at a 1 ns maximum step, and the five planted faults shared the cores one each.
     - Minor
     - The wakeup and powerdown decks take a 20 ns maximum step in power-down and hold 1 ns while the converter runs. Each conversion's raw code less its top-plate residue agrees with the 1 ns deck within 0.0043 LSB, except one conversion at a decision boundary (0.050 LSB), see *Design notes*. ``signoff run`` is given twice the cores, so the sine run starts at once and each fault gets more than one core.
     - The README's CPU table and the wall time of the clean-clone run. Met: 19 min 7 s and 113.8 CPU-minutes at commit c039334 on 8 cores, against 30 minutes and 150 CPU-minutes. With the dc deck at a reltol of 1e-4, three runs took 22 to 24 minutes and 140.6 to 152.2 CPU-minutes, so the deck runs at 2e-4, which gives the same raw codes.
   * - V6
     - ``settled_at`` counted a calibrated bit that never closed a window as settled when its start lay within 0.25 LSB of the truth, so convergence could read early.
     - Minor
     - A bit settles only at an accepted window of its own, and a bit with none has not settled.
     - ``tests/test_calibration.py``: a trace in which d10 closes no window reads unsettled, and one in which it closes windows settles at its own. Met. The row ``model_convergence`` is unmet, as R10 expects.
   * - M1
     - The datasheet overstated the calibration. Moving weights cost DOUT SNDR, two DC channels astride a d7 transition move weights, and tones near multiples of f_s / 65535 bias the learned steps.
     - Moderate
     - Datasheet narrowed, logic unchanged.
     - No test. Open in the logic.
