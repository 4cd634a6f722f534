ANIDI datasheet
===============

ANIDI is a 10-bit fully differential SAR ADC hard macro on SKY130 1.8 V devices. It converts at 1 MS/s from a 16 MHz clock, with one redundant decision, and takes a 2.4 Vpp differential input around a 0.6 V common mode against a 1.2 V reference. The input is sampled on the bottom plates of the six largest capacitor groups, so the top-plate parasitic scales the input and the array alike. A 16-bit LFSR puts 0 to 3.5 LSB of dither on the P-side LSB capacitors at each sample, and a background estimator learns the weights of the four largest bits from histograms of the raw codes sorted by the top dither bit. The corrected output DOUT carries two fractional bits. The macro powers down between bursts of conversions and needs no calibration cycle after power-down.

Block diagram
-------------

::

                          input bus
   VINP --[bootstrap_switch]---+---- 6 x [sampling_driver] --> b10..b5 --+
                                                                        [cdac P]--top_p--+
                                       5 x [ref_driver] --> b4..b0 ------+   lsb_p        |
                               [top_switch]: top plates to vcm, LSB nodes to VREF       [comparator]--[output_latch]
                                       5 x [ref_driver] --> b4..b0 ------+   lsb_n        |           |
                                                                        [cdac N]--top_n--+           v decision
   VINN --[bootstrap_switch]---+---- 6 x [sampling_driver] --> b10..b5 --+
                                                             anidi_logic: sar_sequencer, lfsr16,
   VREF --[vref_decap]  --[vcm_divider]--> vcm               weight_estimator, output_adder --> DOUT
   VDDA --[vdda_decap]   [sampling_phases]: shared break-before-make sequence

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VINP, VINN
     - analog in
     - differential input, 0 to 1.2 V each, common mode 0.6 V
   * - VREF
     - analog in
     - 1.2 V reference
   * - VDDA, VDDD, VSS
     - supply
     - analog 1.8 V, logic 1.8 V, common ground
   * - CLK
     - in
     - 16 MHz, 16 periods a conversion, may stop during power-down
   * - RST_N
     - in
     - asynchronous reset, active low
   * - PD
     - in
     - power-down, active high, asynchronous
   * - CAL_EN
     - in
     - enables weight updates
   * - DOUT[11:0], VALID
     - out
     - corrected code in quarter LSB, saturated to 0 and 1023, and its strobe
   * - RAW[10:0], DITHER[2:0]
     - out
     - raw decisions (d10 first) and the dither of the same conversion

Conversion
----------

One conversion takes 16 periods of CLK. The sequencer runs on the falling edge.

.. list-table::
   :header-rows: 1

   * - Falling edge
     - Action
   * - 0
     - top plates clamped to VCM, LSB nodes to VREF
   * - 1
     - d10 to d5 bottom plates to the input bus, LSB plates to their tracking level, trial register to d10 and d5
   * - 3
     - top switches open (sampling instant), input switches open at least 1 ns later
   * - 4
     - LSB plates to the start code, comparator enabled
   * - 5 to 15
     - d10 to d0 registered, each with the next trial set
   * - 15
     - d0 registered, LFSR stepped
   * - 0 of the next frame
     - DOUT, RAW and DITHER updated and held until the next conversion, VALID high for one period

Each trial of d10 carries d5 as an offset, and each trial of d9 to d6 carries d4, so a wrong decision of up to 32 LSB at d10 and 16 LSB at d9 to d6 is recovered by the lower bits. A differential input of -1.2 V to +1.2 V lands on raw codes 12 to 1004 plus half the dither, so at least 12 LSB are left at each end for the comparator offset.

DOUT is the sum of the raw decisions times the learned weights, less the dither times its extracted weights, shifted down by 12 LSB and scaled by 33/32 so that -1.2 V and +1.2 V map to 0 and 1023. It is given in quarter LSB (DOUT/4 in LSB of 2.34 mV) and saturates at 0 and 1023.

Calibration
-----------

The estimator runs in the background on every conversion while CAL_EN is high and never stalls the converter. It starts from the weights of the extracted array and learns the step at each transition of d10, d9, d8 and d7 from histograms in bins of 2 LSB, counted until 256 codes fall in the reference bin. A window whose input density is not flat across the bins, or whose counter saturates, is discarded, so a DC input leaves the weights where they are. Two multiplexed DC channels a few LSB apart on either side of a transition of d7 can pass the flatness test. They then move d7's learned step, and with it the weights of d8 to d10 (failing in a model run). Row multiplexed_dc_weight_move takes six sets of channels at and about the four transitions (*Design review*, row R4), none of them such a pair. An accepted window moves a step by one eighth of its error, clamped to 1 LSB. The rules are given in *Calibration and model*.

With a -1 dBFS sine, d7 and d8 close windows within 2^18 conversions and d10 needs 357,000 to 372,000 conversions for its first (model, long record of the model bench in the clean-clone run at commit c039334), so, with the learned weights held, the SNDR after 2^18 conversions is close to the uncalibrated one. DOUT itself uses the weights as they move, and each accepted window of d7 also moves the weights of d8 to d10, and with them the gain of DOUT. With CAL_EN high, DOUT's SNDR over the conversions that follow is therefore lower than with CAL_EN low, and its SFDR fails the stretch row (model). The array's mismatch is small (0.24% for each unit), and the uncalibrated SNDR already meets the specification at the 95th percentile. The estimator corrects a weight error that grows later, for example a +0.6 LSB error on d10, within 0.15 LSB when the input dwells near the transition of d10 (model, inputs spread over raw codes 490 to 535, 2^20 conversions, a case of ``tests/test_calibration.py``). Because d10 closes its first window that late under a -1 dBFS sine, the correction takes millions of conversions. With a tone near a multiple of f_s / 65535, the period of the LFSR, the learned steps settle off their truth, and such an error is not learned within 0.15 LSB (failing in a model run).

Power-down and wake-up
----------------------

PD acts at once, whatever the state of CLK. The comparator clock stops, the input switches open, the top plates are clamped to VCM and the LSB nodes to VREF, and every bottom plate is driven to its trial bit, so no node leaves the rails however long the power-down lasts. The frame in progress is dropped without VALID. The estimator, the learned weights and the LFSR keep their state. Release is synchronised to CLK and starts a new frame with a full track phase, so the first code after release is valid.

Electrical characteristics
--------------------------

Every row of the specification and of the project is listed at the three corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, resistors and capacitors high) and ff_hot (1.89 V, 85 C, resistors and capacitors low). The margin is taken at the worst corner or sample. Converter rows are transistor-level simulations in which the capacitor array is the extracted netlist of its layout and every other cell is its schematic. Model rows come from the model bench at each corner's block parameters, logic rows from the RTL in Verilator and Icarus, and flow rows from the routed logic top at the slow and fast Liberty corners with a 5% derate. dc_linearity_mismatch and comparator_offset run five fixed-seed mismatch samples at tt, and the comparator_offset figures are the mean less and plus three sigma. The comparator noise is a .noise estimate.

.. include:: electrical.rst

model_sndr, model_sfdr and calibration_loss apply the weights learned by the end of the record to every conversion of it. They describe DOUT with the weights held, not DOUT while CAL_EN is high.

The drawn array alone is judged by ``signoff/cdac.toml`` on its extracted netlist, with DRC, LVS and a planted layout fault. ``bit_share`` holds each of d0 to d6 within 0.05 LSB of its share of its own sub-array.

.. include:: array_electrical.rst

The figures come from the clean-clone run of ``.ci/run`` at commit c039334 on 2026-12-21, except the noise-limit figures below.

Unmet rows
~~~~~~~~~~

Every row of the specification is met. model_convergence, a stretch row, is unmet as planned, because d10 closes its first window only after 357,000 to 372,000 conversions of a -1 dBFS sine (model, the model bench's long record for the seed at the 95th percentile of each corner, clean-clone run at commit c039334). model_sfdr, a stretch row, is met with the learned weights held and fails on DOUT while CAL_EN is high (model).

The model is compared with the transistors at the eight DC inputs with its parameters from block runs of the front end and of the comparator on the same run's models and cells, and every raw code agrees at every corner. The dc bench runs at a reltol of 2e-4 for it, because at ngspice's default the comparator in the converter decided against the sign of its own top plates up to 0.57 mV from balance.

With the comparator noise at its 0.5 mV limit in place of the simulated figure, the model gives 58.0 dB at tt, 58.2 dB at ss_cold and 57.9 dB at ff_hot at the 95th percentile (bench ``model_noise_limit``, ``signoff sim`` of each corner at commit c6a2076, whose model bench is that of c039334).

Plots
-----

The plots are drawn by ``doc/plots.py`` from the run folders of the same run.

.. figure:: dc_error.png

   DC transfer error at the eight inputs, extracted array, endpoint fit, before calibration.

.. figure:: model_spectrum.png

   Calibrated spectrum of the model at the worst corner, the seed at the 95th percentile, 2^18 conversions.

.. figure:: model_seeds.png

   SNDR of the 100 model seeds before and after calibration at each corner. The dotted vertical line marks the sixth-lowest seed, which sets the row.

.. figure:: model_steps.png

   Learned steps of d7 to d10 over 2^22 conversions of a -1 dBFS sine for the same seed, against the seed's true steps.

.. figure:: cdac_layout.png

   One side of the drawn capacitor array.
