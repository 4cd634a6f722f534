Design notes
============

Each failure met while the converter was built, with its cause and its fix. Figures are from the schematic at the corner named, from ``signoff sim`` runs of the bench named, unless the note says otherwise.

Comparator
----------

Operating point at ss_cold
   The PMOS input pair stays in saturation at ss_cold (1.71 V, -40 C) with the 0.6 V common mode: ``|Vgs|`` is 0.98 to 1.01 V against a threshold of 0.91 to 0.95 V, Vdsat is about 0.1 V and Vds is 0.7 to 1.3 V through integration. The tail cannot be saturated there, since that would need an input ``|Vgs|`` below the threshold, so it works as a switch in its linear region (Vds 0.10 to 0.13 V against a Vdsat of 0.56 V). The input current per side then spreads from 13.6 uA at ss_cold to 74 uA at ff_hot, and the delay and noise rows carry that spread.

Delay at ss_cold
   A 0.42 um tail made the ss_cold decision take 13 ns. The tail is 1.5 / 0.18 um now, which gives 6.0 ns and raises the ff_hot noise from 0.289 to 0.309 mV.

Offset over mismatch
   With an 8 um input pair and a 2 um cross-coupled PMOS pair, the offset of five fixed-seed samples at tt had a sigma of 9.1 mV, so 3 sigma (27 mV) exceeded the 24 mV (10 LSB) that the range leaves at each end. Doubling the input pair alone gave 7.0 mV, and the wider NMOS cross pair did not help. The input pair is 16 um and the PMOS cross pair 4 um now, which gives 6.4 mV (``comparator_offset``, three sigma 17 mV). The input capacitance rose from 4.2 to 8.4 fF a side, which only scales the top-plate voltage now that the input is sampled on the bottom plates. The ss_cold delay is 5.9 ns and the tt noise estimate 0.16 mV.

Power-down leakage
   PMOS at 0.15 um leak 5.8 nA/um at ff_hot, so the comparator alone drew 56 nA. The tail and latch PMOS are 0.18 um long now, and the comparator leaks 4.1 nA.

Latch undershoot
   qb dipped to -0.105 V at ss_cold when q and the comparator output fell together into a lightly loaded node. The 2 fF wire estimate on q and qb keeps the dip at -0.077 V.

Front end
---------

Range with top-plate sampling
   With the input sampled on the top plates, the top-plate parasitic attenuated the array but not the input, so the codes covered 2.30 to 2.33 Vpp against the 2.4 Vpp of full scale. The input is sampled on the bottom plates of d10 to d5 now, through the input bus, with the top plates clamped to VCM. The codes cover 2.48 Vpp at every corner (``input_range``).

Top plate below ground while tracking
   With a minimum 0.42 / 0.15 um top switch, a 1.2 V jump of the bottom plates at the start of tracking pulled top_n to -0.16 V at ss_cold, because the switch (3.5 to 4.4 kOhm) was weak next to the 2 kOhm input path. The top switch is 1 um wide in two fingers now, and the low point is 0.10 V. Settling alone would allow the minimum device.

LSB node above VDDA
   With the 2 / 0.15 um PMOS of the first LSB reset, 31 LSB units rising in 1 ns at the start of tracking took lsb_n to 1.93 V at ss_cold. The clamp is 6 um in four fingers now, and the node reaches 1.61 V in the block bench.

Top plates dragged below ground at the end of tracking
   A first sampling driver that opened its transmission gate and enabled its output stage on the same edge joined the bus to VREF or ground for a moment, which dragged the other plates and the floating top plates to -0.29 V at tt and -0.36 V at ss_cold. The sampling driver interlocks its gate and its output stage now (break before make in both directions), and the top plates stay above -0.02 V in the dc bench. With that first driver the dither pair of the dc bench also read 1.55 LSB apart from its dither at ss_cold, and with the interlocked driver it reads 0.64 LSB.

Sampling driver with its own interlock
   The first interlocked driver carried its whole break-before-make sequence in every instance (40 transistors). Its block bench met these failures:

   * The channel charge of a 0.42 um a unit NMOS in the track gate took the bus and plates to -0.14 V at track fall. The NMOS is 0.15 um a unit and the PMOS 1 um a unit now.
   * A grounded plate was pushed to -85 mV at track rise, because the PMOS of the track gate turned on before the NMOS conducted. The NMOS closes first and opens last now.
   * The series NMOS of the output stage had its gate coupled to 2.2 V by the plate swing. It sits on the ground side of the stack now.
   * A plate going to VREF was drained and its neighbours went to -0.24 V, because the gate rose while the series NMOS still conducted. The gate is released only after the series NMOS is off.
   * The falling gate coupled through the output NMOS into the plate at track fall (-0.14 V). The output NMOS is 0.2 um a unit now.
   * The series NMOS still conducted below threshold when the track gate closed at ff_hot (24 uA from bus to ground). The shared sequence closes the track gate only once pull is below about 0.5 V, and pull goes on to ground.
   * The d5 plate fell to -0.10 V at ff_hot when a small driver let go of its plate while the start code was still moving the top plate. The shared sequence holds every plate until pull has fallen, about 1 ns after track rise.
   * Inner nodes of its stacks overshot to 2.03 V and dipped to -0.5 V. After their fixes the margin to VDDA + 0.1 V was 4 to 6 mV.

Sampling driver cost
   Twelve of those drivers took the converter from about 230 to about 620 transistors and 3,571 circuit equations, one conversion to about 25 s of CPU in CI, and the wakeup bench at tt past its 30 minute limit when the machine carried three other runs. The sequence is now shared by all twelve drivers (``sampling_phases``), and each driver keeps only its track gate, a NAND gate drive and its output pair (9 transistors and a 4 fF MIM). The output NMOS of one side share a foot switch. The converter has 1,871 circuit equations now, and the first 3.9 us of the wakeup deck at tt took 85.1 s of analysis against 202.8 s before, at 13,571 timepoints against 13,240 (rusage, both decks on one thread, run side by side on the same loaded machine).

Shared sampling sequence
   These failures were met and fixed in ``block_sampling_driver`` with the shared sequence:

   * Long-channel switches that set the slow edges of pull coupled the edge of pull_set_b into pull through their channel, and pull and the shared foot dipped to -0.1 V. The long devices are always on now and sit next to pull, in series with minimum switches.
   * The inner nodes of the two AND-OR-INVERT gates fell to -0.17 V when the lower device of a stack turned off while the output was low. The device that turns off last sits next to the output now, which has risen by then.
   * A plate whose bit is low floats from the rise of hold until the foot is grounded, and the plates going to VREF lift it through the top plate, which lifted its gate to 1.92 V through the output pair. Its gate is held through xgate_firm until pull is high (release). The first xgate_firm sat in parallel with the gate pull-up and fought the NMOS of every high bit, whose gates stayed at 0.2 V, which slowed their plates and took the top plate to -0.06 V. It sits in series with the bit's own PMOS now.
   * The fast rise of hold let the gates of the high bits fall in 0.1 ns, and their overlap pulled every plate on the shared foot to -0.10 V at a 0 V input. hold rises through a 1 um long PMOS now, with a keeper once it is past the threshold.
   * Moving xgatep to the VDDA end of the gate pull-up, to shield gate_up, took gate and gate_mid to -0.22 V and gate_up to 1.95 V at tt, so it went back. A weaker pull_set_b PMOS, tried against the kick on pull_up, lifted pull_set_b to 1.95 V and took pull_set_mid to -0.10 V, and went back as well. A wider NMOS on hold_sense made its undershoot worse (-0.13 V at ss_cold), and a 2 um PMOS on hold gained 1 mV at sf but took inner nodes to -0.117 V at ss_cold with low passives. Neither was kept.
   * Edges coupled into neighbouring nodes: release_up reached 2.06 V, and pull_up, gate_up, pull_high_b, hold_sense, track_b and hold_b moved up to 0.1 V past a rail. Stack order, narrower devices on the fast edges, slower edges where the timing allows it, a sense inverter ahead of pull_high_b and a 4 fF MIM on gate_up fixed them.

   The block bench (schematic, ``signoff sim`` on the cells of commit 63a42fc) now reads, at tt, ss_cold and ff_hot: inner nodes from -0.079 to 1.883 V, -0.078 to 1.794 V and -0.083 to 1.978 V (12 to 17 mV inside VDDA + 0.1 V), plates from -0.084, -0.086 and -0.086 V, trial settling 3.5, 6.1 and 2.6 ns, and settling after track fall 13.9, 20.6 and 10.2 ns. At ff_hot up to 3.7 uA runs from the bus to a rail for a moment at a track edge.

Sampling switch and LSB reset
-----------------------------

Bottom-plate undershoot
   In the textbook bootstrap (a boosted NMOS from the input to the capacitor's bottom plate, which sample_b grounds in hold), the bottom plate fell to -0.27 V at turn-on, because the gate drew charge from the floating stack before the input device conducted. The bottom plate now stays grounded until a delayed copy of sample has risen.

Signal-dependent hold step
   The same circuit gave a 4.5 mV differential hold step with 1 mV of nonlinearity, since grounding the bottom plate dragged the input pin through the still-conducting boosted device while the main switch turned off. A plain transmission gate now joins the bottom plate to the input. It opens on a logic edge before the plate drops, and the hold step is 1.8 mV with 0.18 mV of nonlinearity at tt.

Cascode overstress
   The gate pull-down cascode saw 1.92 V between gate and midpoint at ss_cold, because a cascode gated by VDDA cannot hold its midpoint near 1 V while the switch gate sits 1.45 V above the input. The stack is dropped first now, and the gate is pulled toward the bottom plate, so the cascode sees at most the boost voltage.

Delay node above the rail
   A weak long-channel inverter in the delay chain was pushed to 2.18 V by the gate stack it drives. It is a normal inverter loaded with a 10 fF MIM now.

Turn-off timing
   Releasing the connect PMOS early dragged the input up, and releasing it late dragged it down. The sequence above does not depend on that timing.

LSB reset at ss_cold
   A 1 / 0.25 um PMOS left lsb_p up to 330 mV short of VREF after tracking at ss_cold, since it has only 1.2 V of drive with reverse body bias at -40 C. It is 2 / 0.15 um now. Its gate is reverse-biased during conversion, so leakage stays low.

LSB reset well
   With the PMOS well on VREF, its drain junction was forward-biased when lsb_p reached 1.46 V, and lsb_p drifted 1.1 mV at ff_hot. The well is on VDDA.

Boosted devices at the sample edge (open)
   In hold, four boosted devices (connect, follow, charge and protect) sit at exactly VDDA between a node at VDDA and a node at ground, so any disturbance exceeds the plan's limit of VDDA across a boosted device. ``block_bootstrap`` reads 1.812 V at tt, 1.724 V at ss_cold and 1.901 V at ff_hot, 12 to 14 mV above VDDA for about 30 ps, and the crossed corners read the same. Three disturbances add up. The rising edge of sample couples through the gate-drain overlap of xstart (about 0.19 fF) into on_gate, which only the minimum xrelease PMOS (about 7.6 kOhm) holds, so on_gate rises 13 mV above VDDA. Then the falling pull_on couples through the wide xpull into clamp and through xprotect into gate, which dip to -18 mV. Last, VDDA rings in hold while xcharge refills the boost capacitor. A slower xcharge (0.42 / 1 um) removes the third at tt and ss_cold and leaves 1.1 mV at ff_hot, and a wider xrelease removes the first but fights xstart and reaches 1.908 V at tt, so neither was kept. A second attempt drove xstart from a slower copy of sample, or from release_b, and opened a window in which on_gate or gate floats, which reached 1.95 to 2.21 V, and with nothing else moving the falling pull_on alone pulled gate and clamp to -95 mV through the overlap of xpull after it had turned off. A third attempt reordered the turn-on. A cascode gated by VDDA between on_gate and xstart removed the coupling of sample into on_gate, a 0.5 um long pull_on fall let xconnect conduct before xpull turned off, and the logic ran from an RC-filtered supply (a 0.42 / 1.5 um PMOS into about 0.84 pF of MOS capacitance). That left 2.0 to 4.3 mV above VDDA (1.802 V at tt, 1.714 V at ss_cold, 1.892 V at ff_hot), from two disturbances not seen before. The cell's own current rings the VDDA pin by 2 mV at tt and 9 mV at ff_hot about 2 to 3 ns into hold, and at turn-on the charge of on_gate lifts the bottom plate by 10 to 50 mV, which the boost capacitor carries onto cap_top. With the gate at 0 V in hold and on_gate and cap_top at VDDA, any ringing of the pin is counted, so trimming parasitic charges only trades millivolts. A fix needs the gate to sit a little above ground in hold, or a quieter VDDA at the cell. The third attempt costs area and was not kept. The item stays open in ``signoff/pending`` with the figures of the cell as built.

Logic nodes at the sample edges (open)
   ``block_bootstrap`` now prints the extremes of the switch's logic nodes, and on the schematic they leave -0.1 V to VDDA + 0.1 V: bottom_mid and pass_mid reach -0.157 V and pass 1.902 V at tt, and bottom_mid -0.164 V at ss_cold and -0.171 V at ff_hot. In both NAND gates late turns off last and sits at the ground end of the stack, so the inner node floats at ground when late falls and its overlap kicks it down. With late next to the outputs the inner nodes stayed above -0.057 V, but the outputs then coupled into late and sample_delayed, which reached 1.916 V and -0.117 V at tt, and the highest node reached 2.025 V at ff_hot, so the cell was left as it was. The item stays open in ``signoff/pending``.

Array and reference drivers
---------------------------

Plates pulled below ground
   With plain inverters and minimum NMOS, plates held low or rising were dragged to -0.34 V whenever other plates fell fast. The output NMOS is sized per unit now, and the gate drive rises slowly, so falling plates move after rising ones.

Floating plate
   Separate gate drives for the output PMOS and NMOS left a plate floating in the gap, and it was pushed to 1.85 V. One gate with an uneven edge replaced them.

Buffer leakage
   The buffer PMOS leaked 32 nA each at ff_hot with 0.15 um length, 350 nA for the 22 drivers. At 0.25 um all 22 leak 0.85 nA.

Output PMOS well
   With its well on VREF, a plate pushed to 1.6 V forward-biased the drain junction. The well is on VDDA, and the device is 0.6 um a unit.

Reference decoupling
   The 1 nH and 0.5 Ohm of the package ring out with a 4 ns time constant whatever the decoupling, so the 15.5 pF decap was sized for the first dip and not for settling. See *Simulation cost* for the damped networks that replaced it.

LSB node at the start of tracking
   When the array moved to its sampling state on the same edge that closed the sampling switches and the LSB reset, lsb_n was driven while its reset closed and dipped to -0.28 V at tt (-0.32 V at ff_hot). The top plate was pulled about 0.2 V below a low input in the same way. The sequencer now moves the array on falling edge 0, while both nodes still float, and closes the switches one period later, so tracking lasts 125 ns.

Nodes in reset
   With the switches open in reset, the reset load of the array pushed the floating lsb_n and top_p to -0.4 V until the first track, about 250 ns after power-up. The switches and the LSB reset are closed while RST_N is low now (PD still opens them), and after reset the array moves only while the nodes float at edge 0 of a frame. Below -0.1 V remain only the first 4 ns of a bench, while the bridges bring every logic output from 0 to its first value.

Capacitor array layout
----------------------

Coupling from lsb to top
   The first drawing put 3.0 fF between lsb and top besides the bridge, from adjacent top and lsb met4 rows and an lsb spine beside the ends of the top fingers, so d4 to d0 came to 39.4 LSB and the array's code error to about 7.5 LSB. Grounded met4 shields run between the top and lsb rows now, and the two lsb halves are joined outside the ring. The coupling is 0.49 fF, which is the bridge's own rim.

Stray weight on single bits
   The bridge plate couples about 0.1 fF to each neighbouring plate, and a met4 strap that rejoined a top row passed next to the d6 and d8 plates, so d0 and d2 read about 0.35 LSB high and d8 0.3 fF high. The bridge sits at the end of a row with the ring and the spare dummy on two of its sides now, the strap is gone, and no bit lane runs under the bridge plate.

Bridge plate on the top node
   The first drawn bridge had its met3 plate on top, beside a d2 unit and a d4 unit. A bottom plate that couples straight into the top plate weighs 32 times what it would on lsb, so about 0.1 fF from each made d2 read 4.33 LSB and d4 16.27 LSB at tt, every d2 step 1.29 to 1.41 LSB wide. The bridge's met3 plate is on lsb now, its capm on top through a finger of its own across the plate, and it reaches lsb through a via3 tab and a met4 riser to the row 7 lsb finger. The largest coupling from a plate of d0 to d4 into top fell from 0.109 fF (b4) to 0.025 fF, and ``bit_share`` holds every bit of d0 to d6 within 0.05 LSB of its share of its sub-array.

Coverage over the cap corners
   With the bridge flipped, the coverage of d4 to d0 spread by 0.32 to 0.36 LSB over the cap corners, against 0.19 LSB before, because the old couplings into top had offset part of the fixed lsb parasitic (about 13.7 fF). No bridge size then fits 31.0 to 31.2 LSB at every corner. The lsb riser runs 0.355 um beside the top spine, which raises the fixed coupling between lsb and top from 0.60 to 0.84 fF and cuts the spread to 0.09 LSB. A 2.02 um square bridge read 31.17 to 31.25 LSB and a 2.01 um one fell below 31.0, so the bridge is 2.01 x 2.02 um, which reads 31.03 to 31.12 LSB. The drawn coupling is extracted at nominal only, so its own process spread is not in the corners. Thinner shields closer to the top fingers, and the outer lsb join moved past the met2 risers, were tried and not kept, because they made the MSB units of rows 2 and 5 lighter (0.052 LSB of share error at ff_hot) or added 0.57 fF to the substrate for 0.03 LSB less spread.

Bridge tab against the ring
   The first lsb tab of the flipped bridge stood 1.285 um from the capm of a ring dummy, and Magic's capm.11 rule failed. The tab is 1.34 um from it now.

Array bench without a supply
   The first array bench did not use {vdd}, which the locked corners set, and signoff refused the run. The precharge switches are driven from a {vdd} pulse now.

Simulation cost
---------------

Undamped package
   Three conversions of the dc deck at tt took 47,858 timepoints (15,072 rejected) and 81.7 s of analysis time, because the bench's 1 nH and 0.5 Ohm against 15.5 pF of VREF decoupling rang at about 1.3 GHz with a Q near 16 after every DAC step, and VDDA had no decoupling beyond device capacitance. The macro decouples both now through kit resistors that damp the 1 nH: VREF with 10 pF direct and 60 pF behind 7 Ohm (damping factor about 0.9), VDDA with 5 pF direct and 40 pF behind 9 Ohm. The same three conversions took 10,869 timepoints (1,916 rejected) and 17.7 s. The 13 conversions of the dc bench at tt took 5 min 33 s of CPU before and 1 min 37 s after, with every code within 0.01 LSB of the undamped run.

Maximum step and solver in the wakeup bench
   About two thirds of a wakeup run is the 100 us of power-down, where nothing moves and the 1 ns maximum step alone sets about 100,000 timepoints. Copies of the wakeup runs of the clean-clone run at commit 63a42fc were repeated with a 2 ns maximum step and, separately, with ngspice's KLU solver (13% less analysis time on the first 3.9 us at tt). At tt every code matched. At ss_cold the second code after release moved by one LSB in both, and with KLU two codes moved at ff_hot, which moves the wakeup row by a quarter of a LSB at that corner. The codes sit that close to a decision because the wake-up error is the quantization of one code (see below), so neither change is used.

Maximum step in power-down
   ngspice holds one maximum step for a whole run, so the wakeup and powerdown decks now take 20 ns and hold the step to 1 ns while the converter runs through the breakpoints of a square source (``benches/step_limit.inc``), which falls silent from 1 us after the clock stops until 100 ns before it restarts. The clock is built from two pulse trains, so that no source edge falls in the power-down either. A plain 20 ns maximum step was tried first and moved the value of a conversion before the power-down by 0.047 LSB at ff_hot, and a plain 5 ns step one by 0.14 LSB at tt on the first array, so the conversions keep their 1 ns step.
   Each conversion was judged by its raw code less the top-plate residue after its last decision, against the 1 ns deck on the same cells and redrawn array (``signoff sim`` of both decks at each corner). Every conversion agrees within 0.0043 LSB at tt, ss_cold and ff_hot, except the second conversion at ff_hot, which comes before the power-down and whose last decision sits at the comparator's trip. Its code moved by one step there and its value by 0.050 LSB, and by 0.047 LSB with the plain 20 ns step. The wakeup figure is unchanged at every corner (0.365, 0.367 and 0.362 LSB), and the node extremes agree within 0.3 mV. At tt the run took 196 s of analysis and 43,394 accepted timepoints, against 438 s and 157,236. The powerdown run at ff_hot took 65 s against 154 s, with the same current (0.393 uA).

Sine deck without the top plates
   The conversion reader was extended to read the top-plate difference before each comparison, and the sine deck, unlike the dc and wakeup decks, did not save top_p and top_n. The sine burst of the clean-clone run at commit e790086 therefore gave no value. The sine deck saves both nodes now, and its figure (60.15 dB) is unchanged.

Vectors of unequal length in one write
   The first reader wrote the eleven comparisons of each frame with ``wr_singlescale`` set beside the one-per-frame columns, and ngspice stopped with "Option 'singlescale' not possible". The comparisons go to their own plot and file now (``comparisons.txt``).

Planted faults on one core each
   The clean-clone run at commit 86224fb took 49 min 13 s of wall time, of which 27 min went to the planted faults and 20 min to the rows. signoff shares the cores out evenly among the faults, so with five faults each runs on one core, and the wakeup fault's three corners (about 9 min each) ran one after another while the other faults were done within 5 min. A run of commit 5a80a33, whose change is in documents alone, took 52 min 59 s with 33 min of faults and equal figures, so the wall time meets neither 50 minutes reliably nor the 45 minutes set before the model, logic and flow came in. No change was made for it then. ``make check`` now gives ``signoff run`` twice as many jobs as cores, so each of the five faults gets three of the sixteen and the wakeup fault's corners run side by side, and the sine run starts at once instead of behind the eight dc runs. With the 20 ns step in power-down, the clean-clone run at commit c039334 took 13 min 46 s for the rows and 3 min 34 s for the faults.

Wake-up against its 0.5 LSB aim
-------------------------------

In the clean-clone run of ``.ci/run`` at commit 63a42fc the wakeup row reads 0.29 LSB at tt, 0.55 LSB at ss_cold and 0.27 LSB at ff_hot, inside the 1 LSB limit but not the 0.5 LSB aim at ss_cold. With the first interlocked driver it read 0.51 LSB at ff_hot. The cause is the quantization of a single code, not the wake-up. A tt run before the last change to the sampling driver read 0.54 LSB, with codes after release of 953.66, 952.84, 953.34, 953.16 and 953.16 LSB, and the four settled codes alone spread by 0.5 LSB with their dithers. A copy of that run that also wrote the top-plate residue after the last decision of each conversion gave -0.86, -2.65, -1.56, -1.95 and -1.95 mV. Taking the raw code less the residue (about 2.2 mV a LSB at the top plates, 2.4 V over 1,090 LSB of array and parasitic) as the input plus its dither, the first conversion after release lands within 0.01 LSB of the last two and within 0.2 LSB of all four, which is the spread that the weights of different bit patterns give. No circuit change can move the row below the quantization of one code. A change to the sampling driver moved it from 0.54 to 0.29 LSB at tt, and the shared sequence from 0.51 to 0.27 LSB at ff_hot, by quantization alone, so the aim stays missed at ss_cold.

Crossed corners
---------------

Every block bench was run once at the crossings that the specification's ranges allow, outside the sign-off, with ``make crossed`` (``benches/crossed.toml``) on the cells of commit 63a42fc: sf and fs at 1.8 V and 27 C, ss at 1.71 V and -40 C with low resistors and capacitors, and ff at 1.71 V and 85 C with low resistors and capacitors. The array alone was not run there, because it holds no transistor and its capacitor corners are those of ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Block bench
     - Figure
     - sf
     - fs
     - ss, -40 C, low passives
     - ff, 85 C, 1.71 V
     - Budget
   * - block_comparator
     - delay at 0.5 LSB (ns)
     - 2.89
     - 2.06
     - 4.99
     - 1.80
     - 10
   * - comparator_noise
     - noise, .noise estimate (mV)
     - 0.15
     - 0.17
     - 0.12
     - 0.24
     - 0.5
   * - block_bootstrap
     - largest voltage across a boosted device (V)
     - 1.818
     - 1.812
     - 1.724
     - 1.723
     - VDDA
   * - block_bootstrap
     - lowest and highest logic node (V)
     - -0.171, 1.895
     - -0.156, 1.913
     - -0.170, 1.836
     - -0.166, 1.802
     - -0.1, VDDA + 0.1
   * - block_top_switch
     - lowest and highest top and LSB node (V)
     - 0.012 to 1.55
     - 0.013 to 1.50
     - 0.020 to 1.57
     - 0.020 to 1.48
     - -0.1 to VDDA + 0.1
   * - block_sampling_driver
     - lowest plate (V), trial settling (ns)
     - -0.098, 4.1
     - -0.069, 3.2
     - -0.089, 5.2
     - -0.070, 3.5
     - -0.1, 20
   * - block_sampling_driver
     - lowest and highest inner node (V)
     - -0.093, 1.877
     - -0.067, 1.892
     - -0.079, 1.796
     - -0.068, 1.785
     - -0.1, VDDA + 0.1
   * - block_ref_driver
     - settling (ns), delay (ns)
     - 4.6, 2.6
     - 4.1, 2.4
     - 4.9, 3.0
     - 4.9, 2.8
     - 20, 5

No block stopped working at a crossing. The boosted devices of the input switch exceed VDDA at every crossing by 12 to 18 mV, the same edge spike as at tt and ff_hot (see *Boosted devices at the sample edge*), and the switch's logic nodes leave the rails by as much as at the main corners (see *Logic nodes at the sample edges*). The sampling driver rows come from the shared sequence. Its plates reach -0.098 V at sf, 2 mV inside the limit, which is the smallest margin met at any corner. The first interlocked driver had reached 1.8998 V on an inner node at fs.

The block benches of the top switch and the reference drivers load them with a copy of the array's bridge, which now stands with its met3 plate on lsb at 2.01 x 2.02 um. Both were run again at the four crossings with ``make crossed CROSSED_BENCHES="block_top_switch block_ref_driver"`` on the cells of this change. Neither failed, the top plates stayed between 0.013 V (sf) and 1.573 V (ss at 1.71 V and -40 C with low passives), and the LSB nodes between 0.046 V and 1.552 V (sf). The other blocks' benches and cells are unchanged since commit 63a42fc.

Calibration and model
---------------------

Estimator windows of 64 counts
   With windows closing at N1 = 64, the learned weights were noisier than the mismatch they corrected. In the model at tt, over 40 seeds of 2^18 conversions, calibration cost the mean seed 0.18 dB and one seed 0.42 dB, and over 100 seeds one seed lost 0.61 dB. The learned steps of d7 to d9 ended 0.1 to 0.3 LSB off in every seed, because each window's estimate spreads by sqrt(8 / N1) LSB and d8 closed only 13 windows. At 128 counts the worst seed still lost 0.41 dB. Windows close at 256 counts now, where the worst seed of 40 lost 0.15 dB and the mean 0.005 dB, and the project's row ``calibration_loss`` holds the largest loss of any seed within 0.5 dB.

Comparator slip not seen by the model
   A comparator input pair sized four times too small (4 um) raised the comparator's .noise estimate from 0.163 to 0.236 mV at tt and its trip point by about 1.5 mV. Ten model seeds at tt with those figures kept 58.7 to 59.3 dB, because the model meets 56 dB even at the 0.5 mV limit (57.6 dB). The slip stays planted as a listed miss. A width typed as 1.6 um in place of 16 um on one device of the pair moves the trip point to 255 mV (a 4 mV a period ramp at tt), which clips the model's sine, and ten seeds fell to 25 dB, so that slip is planted as the caught one.

Model against transistors at the dc inputs
   The dc bench runs the model at its own inputs and dither, on the extracted array of the run, and the row ``model_agreement`` holds the largest code difference within 1 LSB. Five arrangements were run:

   1. No front-end gain or offset, and no comparator offset: up to 1.3 LSB at ss_cold and 1.4 LSB at ff_hot.
   2. The comparator trip point of the model bench (a 4 mV a period ramp, 3.0 mV at tt): up to 2 LSB at tt.
   3. The front end measured on the top plates of the run (the difference 2 ns before the first and second comparisons gives the gain, offset and scale of the sampled input), and the trip point of a second comparator inside the dc deck (ramps of 0.5 mV a period): 0.99, 1.00 and 1.41 LSB at tt, ss_cold and ff_hot. The extra comparator moved the transistor code at -0.854 V at tt by one d2 step (dc_linearity from 0.53 to 0.81 LSB), so it was not kept.
   4. The same front end, and the offset of the comparator_offset deck run by the post-processing on the run's own models and cells: 1.34, 1.29 and 0.99 LSB. It was kept until the array was redrawn.

   Each miss is one code whose last decisions sit within 0.5 mV of the comparator's trip. In the extracted array d2 weighs 4.33 LSB, so its steps are 1.33 LSB wide and one such decision costs more than 1 LSB. The top-plate difference before each comparison, read from the run, differs from the model's by up to 0.5 mV within a conversion, and the comparator in place trips between 0.07 and 0.39 mV at ff_hot, where its block run reads 0.90 mV. The model had no kickback and no voltage dependence of the top-plate parasitics, and those were the next candidates then.

   5. The model from block runs alone (``front_end`` and ``comparator_trip`` decks on the run's models and cells, see *Calibration and model*), on the redrawn array. At ngspice's default reltol of 1e-3 this gave 0, 1.0015 and 0.998 LSB at tt, ss_cold and ff_hot. The residue after the last decision, read from the transistors and computed by the model, agreed within 0.07 mV in every frame that decided alike. The raw code less that residue, against the model's unquantised value, parted by 0.015 to 0.073 LSB. Every miss was a transistor decision against the sign of its own top plates: at ss_cold d0 cleared at -0.281 mV and d1 cleared at -0.378 mV, and at ff_hot d1 kept at +0.357 mV and cleared at -0.569 mV. On the first array the tt miss was d2 kept at +0.434 mV. Copies of the same decks at reltol 1e-4 decided each of these with its sign, their raw codes equalled the model's in every frame at all three corners, and the top-plate readings moved by less than 13 uV. The comparator's regeneration needs the tighter tolerance, not the model a new term. The dc deck ran at reltol 1e-4 in the clean-clone runs at commits a0b9305 and e2f5ccc, which cost about half as much again (5.6 against 3.6 minutes at tt), and the whole run came to 140.6 to 152.2 CPU-minutes in three runs against the aim of 150. It runs at 2e-4 now, which gave the same raw codes as 1e-4 in every frame at the three corners (``signoff sim`` of a copy of the deck). A tighter tolerance in the comparator_trip deck removed 15 changes of decision in one series of steps, after which no dependence on the previous decision was left within one 0.05 mV step. That deck runs at 1e-4, which gave the trips of 1e-5 within one 0.05 mV step at the three corners in 40% less time.
   Gain and offset taken at the first comparison carry the voltage dependence of the top-plate parasitics and miss the curvature of the sampling (0.45 mV at ss_cold), so the front end is read near balance, as at the last decisions.

Logic in ngspice
----------------

d_cosim vectors wider than 32 bits
   The first wrapper had a 40-bit output vector, and the trial bits above bit 31 came out wrong. ngspice's Verilator shim builds its bit masks as ``1 << i`` on an int. The output vector is 29 bits now, and the raw code is read from the P-side trial bits while VALID is high.

Benches
-------

Default maximum step
   ngspice takes TSTEP as the maximum step when it is the smaller, so ``.tran 0.1n 13u`` forced a 0.1 ns step everywhere. The converter benches give a maximum step of 1 ns.

Second transient run
   In batch mode, with the .spiceinit that signoff writes, a deck whose control block ran ``run`` was simulated a second time after the block ended, which doubled the run time and voided the param measures. The converter benches end their control block with ``quit``.

Reset in Verilator
   Verilator sees no edge on an input that is low from the start, so an asynchronous reset held low from t = 0 took effect only at the first clock edge. The benches give RST_N a short high pulse at power-up.

Comparator delay bench
   The first run of the block bench read a 132 ns delay, because the latch powered up already holding the first decision, so q never toggled and the measure caught a later edge. The bench starts q at 0 now.

Hold-step accuracy
   At reltol = 1e-4 the hold step of the sampling switch moved by 0.3 mV between runs. The switch bench runs at 1e-5, and 1e-6 agrees with it within 5 uV.

Stale logic library
   After the sequencer's ports changed, converter benches run from a checkout whose d_cosim library had been built before the change gave codes that did not rise with the input, because ``signoff sim`` does not rebuild the library. ``make dc`` and ``make check`` build it first, and a bench run by hand must follow ``make cosim``.

Negative entries of compose
   The first front-end deck listed its input fractions with ``compose ... values`` and gave six inputs in place of nine, because compose read a minus sign after a space as a subtraction. Each negative entry is in brackets now.

Readings against their sentinel
   The front-end deck starts every reading at 99 V, because a failed meas keeps its old value. Its first check against twice half the supply also flagged a latch output of 1.80001 V as missing. Readings are tested against 50 V now.

First point of the trip deck
   The sign pulse of the comparator_trip deck first gave the opening point a positive previous trial, where the series expects a negative one, and the check of the previous decision failed. The pulse starts one point later now.

Trip of a pair far off balance
   The model bench first took its trip from the new comparator_trip deck as well. That deck steps within 0.5 mV of balance and fails when a series does not cross, so under the planted comparator slips, which trip hundreds of millivolts off balance, the model bench would have stopped instead of reporting a low SNDR, and a crash is no catch. It also needed top_switch, which the model bench does not list. The model bench keeps the 4 mV a period ramp (``benches/model/comparator_ramp.sp``), and only the dc bench uses the fine deck.

Control-language traps
   ``vector(n)`` holds 0 to n-1, not zeros, which added the frame number to every decision word, and ``<`` inside ``if`` and ``while`` is read as a redirection. The benches use ``vector(n) * 0`` and ``lt``.
