Design notes
============

Each failure met while the converter was built, with its cause and its fix. Figures are from the schematic at the corner named.

Comparator
----------

Operating point at ss_cold
   The PMOS input pair stays in saturation at ss_cold (1.71 V, -40 C) with the 0.6 V common mode: |Vgs| is 0.98 to 1.01 V against a threshold of 0.91 to 0.95 V, Vdsat is about 0.1 V and Vds is 0.7 to 1.3 V through integration. The tail cannot be saturated there, since that would need an input |Vgs| below the threshold, so it works as a switch in its linear region (Vds 0.10 to 0.13 V against a Vdsat of 0.56 V). The input current per side then spreads from 13.6 uA at ss_cold to 74 uA at ff_hot, and the delay and noise rows carry that spread.

Delay at ss_cold
   A 0.42 um tail made the ss_cold decision take 13 ns. The tail is 1.5 / 0.18 um now, which gives 6.0 ns and raises the ff_hot noise from 0.289 to 0.309 mV.

Power-down leakage
   PMOS at 0.15 um leak 5.8 nA/um at ff_hot, so the comparator alone drew 56 nA. The tail and latch PMOS are 0.18 um long now, and the comparator leaks 4.1 nA.

Latch undershoot
   qb dipped to -0.105 V at ss_cold when q and the comparator output fell together into a lightly loaded node. The 2 fF wire estimate on q and qb keeps the dip at -0.077 V.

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
   At ff_hot, on_gate to gate of the connect PMOS reaches 1.90 V, 11 to 15 mV above VDDA, for about 30 ps at the rising edge of sample, from edge coupling. In track the largest voltage across a boosted channel is 1.59 V. The stress limit of the boosted devices is checked again with the corners.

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
   The 1 nH and 0.5 Ohm of the package ring out with a 4 ns time constant whatever the decoupling, so the 15.5 pF decap is sized for the first dip and not for settling.

LSB node at the start of tracking
   When the array moved to its sampling state on the same edge that closed the sampling switches and the LSB reset, lsb_n was driven while its reset closed and dipped to -0.28 V at tt (-0.32 V at ff_hot). The top plate was pulled about 0.2 V below a low input in the same way. The sequencer now moves the array on falling edge 0, while both nodes still float, and closes the switches one period later, so tracking lasts 125 ns.

Nodes in reset
   With the switches open in reset, the reset load of the array pushed the floating lsb_n and top_p to -0.4 V until the first track, about 250 ns after power-up. The switches and the LSB reset are closed while RST_N is low now (PD still opens them), and after reset the array moves only while the nodes float at edge 0 of a frame. Below -0.1 V remain only the first 4 ns of a bench, while the bridges bring every logic output from 0 to its first value.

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

Control-language traps
   ``vector(n)`` holds 0 to n-1, not zeros, which added the frame number to every decision word, and ``<`` inside ``if`` and ``while`` is read as a redirection. The benches use ``vector(n) * 0`` and ``lt``.
