# ANIDI

ANIDI is a 10-bit fully differential SAR ADC hard macro on SKY130 1.8 V devices. It converts at 1 MS/s from a 16 MHz clock with one redundant decision, takes a 2.4 Vpp differential input around a 0.6 V common mode against a 1.2 V reference from the board, and powers down between bursts of conversions. The input is sampled on the bottom plates of the six largest capacitor groups (d10 to d5) while the top plates are clamped to VCM. Pseudo-random dither from a 16-bit LFSR sets the tracking level of the P-side LSB capacitors at each sample, so that the four largest weights can later be calibrated in the background from dither-sorted code histograms.

```
                          input bus
 VINP --[bootstrap_switch]---+---- 6 x [sampling_driver] --> b10..b5 P --+
                                                                        [cdac P]--top_p--+
                                       5 x [ref_driver] --> b4..b0 P ---+   lsb_p         |
                               [top_switch]: top_p, top_n to vcm; lsb_p, lsb_n to VREF    [comparator]--[output_latch]--> decision
                                       5 x [ref_driver] --> b4..b0 N ---+   lsb_n         |                                   |
                                                                        [cdac N]--top_n--+                                   v
 VINN --[bootstrap_switch]---+---- 6 x [sampling_driver] --> b10..b5 N --+                          sar_sequencer, lfsr16 (SystemVerilog)
                          input bus
 VREF --+-- [vref_decap]   +-- [vcm_divider] --> vcm             VDDA -- [vdda_decap]

 [sampling_phases]: one break-before-make sequence for all twelve sampling drivers, from the sample signal
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one cell a file, wired by `spice/anidi_core.sp`. The capacitor array is drawn by `layout/cdac.py` (a gdstk script), and every converter bench simulates its extracted netlist. The sequencer and LFSR in `rtl/` run inside ngspice through d_cosim and Verilator. The conversion part of the Python model (`anidi/model.py`) is built. The estimator, the corrected output DOUT, the rest of the model and the datasheet are not built yet, and `signoff/pending` lists them with every other open item.

## Results

The figures below come from `signoff run` as `.ci/run` ran it on a clean clone of commit 63a42fc on 2026-12-20. Every converter row is a transistor-level simulation in which the capacitor array is the extracted netlist of its drawn layout and every other cell is its schematic (marked *extracted array*). The comparator rows simulate the comparator's schematic alone. The model, logic and flow rows are not built yet and stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| dc_linearity: worst code error at 8 DC inputs, endpoint fit, before calibration | at most 1.5 LSB | 0.53 | 0.93 | 0.72 | extracted array |
| dc_linearity_mismatch: the same in 5 fixed-seed mismatch samples at tt | at most 1.5 LSB | 0.42 to 0.79 | | | extracted array |
| sine_burst: SNDR of a 32-conversion sine burst, -1 dBFS, 406.25 kHz | at least 56 dB | 60.2 | | | extracted array |
| wakeup: first code after 100 us of power-down against the next four | at most 1 LSB | 0.29 | 0.55 | 0.27 | extracted array |
| comparator_noise: input-referred noise, a .noise estimate | at most 0.5 mV | 0.16 | 0.11 | 0.24 | schematic |
| power: VDDA and VREF at 1 MS/s, logic excluded | at most 150 uW | 11.6 | | | extracted array |
| powerdown_current: VDDA and VREF in power-down | at most 2 uA | | | 0.39 | extracted array |
| array_linearity: the drawn array alone, 8 codes against the endpoint line | at most 1.5 LSB | 0.40 | 0.48 | 0.28 | extracted array |
| DRC (KLayout and Magic) and LVS (Netgen) of the drawn array | clean, matched | clean, matched | | | layout |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| input_range: differential input that the codes cover | at least 2.4 Vpp | 2.481 | 2.482 | 2.481 | extracted array |
| overrange_low and overrange_high: raw codes at -105% and +105% | 0 and 1023 | 0, 1023 | 0, 1023 | 0, 1023 | extracted array |
| dither_reach: raw-code shift of one input at dithers 3.5 LSB apart, against the dither | at most 1 LSB | 0.03 | 0.07 | 0.70 | extracted array |
| lsb_array_coverage: d4 to d0 against d5 at 32 LSB | at least 31 LSB | 31.55 | 31.63 | 31.44 | extracted array |
| node_floor_dc and node_ceiling_dc: lowest of top_p, top_n, lsb_p, lsb_n, and VDDA less the highest, in the dc frames | at least -0.1 V each | 0.008, 0.244 | -0.017, 0.253 | 0.018, 0.258 | extracted array |
| node_floor_wakeup and node_ceiling_wakeup: the same through power-down and wake-up | at least -0.1 V each | 0.068, 0.244 | 0.056, 0.273 | 0.081, 0.259 | extracted array |
| comparator_offset: mean plus and minus 3 sigma over 5 fixed-seed samples at tt | within 24 mV (10 LSB) | -21.2 to 17.0 | | | schematic |

The DC inputs run from -1.195 V to +1.195 V differential. The codes cover 2.48 Vpp, because only d10 to d5 (992 of 1023 LSB) take the input while the LSB sub-array tracks at VREF, and a zero input lands on code 508 plus half the dither.

## Using it

The commands below need the tools listed under *Tools* on the PATH and `PDK_ROOT` pointing at the kits.

| Command | What it does |
|---|---|
| `make dc` | builds the logic library and the array, converts the eight DC inputs, the dither pair and the overrange inputs at tt, then prints the codes |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |
| `.ci/run` | what CI runs: installs the Python packages in `build/venv`, prints `signoff/pending` and calls `make check` |
| `make layout` | draws the array into `build/gds/cdac.gds`; `make layout-png` redraws `doc/cdac_layout.png` from it |
| `make tables` | gm/ID, on-resistance and inverter-delay tables of the 1.8 V devices in `build/tables/` |
| `make crossed` | every block bench at the crossed corners (sf, fs, slow and cold with low passives, fast and hot at 1.71 V), outside the sign-off |
| `signoff sim signoff/anidi.toml BENCH --corner tt --samples 0` | one bench at one corner while designing (also `block_comparator`, `comparator_offset`, `block_bootstrap`, `block_top_switch`, `block_vcm_noise`, `block_sampling_driver`, `block_ref_driver`) |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, GNU make, g++, Python 3.11 with numpy, scipy, pytest and gdstk (installed from PyPI into `build/venv` by the Makefile), the sky130A kit, and `signoff`, the sign-off command. It runs the benches at every corner, checks the drawn array with DRC and LVS, extracts it, and judges each figure against the locked limits in `signoff/anidi.limits.toml` and `signoff/cdac.limits.toml`. The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Simulation cost

The benches hold the fewest conversions that their figures need: 13 for the DC inputs, 33 for the sine burst (one warm-up), 8 around the 100 us power-down, and 5 for power. They use ngspice's default tolerances with a 1 ns maximum step.

The clean-clone run of `.ci/run` at commit 63a42fc on 2026-12-20 took 41 min 23 s of wall time and 187 CPU-minutes on 8 cores: about 1 min to build and test, 26 min for the rows of `signoff/anidi.toml`, 15 min for its planted faults, and 10 s for `signoff/cdac.toml`. That meets the aim of 45 minutes of wall time but not the aim of 170 CPU-minutes, so a 2-core machine would need about 94 min. signoff starts the runs in the order of the rows, so the eight dc runs go first, and the sine burst and the three wakeup runs follow them. The times below are the wall times of single-threaded runs in that run, read from its run folders.

| Bench | Conversions | Runs | Minutes a run | CPU-minutes |
|---|---|---|---|---|
| dc | 13 | 3 corners and 5 mismatch samples | 7.2 to 7.8 | 59.6 |
| sine | 33 | tt | 17.5 | 17.5 |
| wakeup | 8, and 100 us of power-down | 3 corners | 17.0 to 17.6 | 51.8 |
| wakeup, planted fault | 8, and 100 us of power-down | 3 corners | 14.7 to 15.0 | 44.6 |
| powerdown | 3, and 30 us of power-down | ff_hot, and once more for the planted fault | 4.7 and 5.6 | 10.3 |
| power | 5 | tt | 2.6 | 2.6 |
| comparator_offset, comparator_noise | none | 5 samples, 3 corners | 0.3 | 1.7 |

The first interlocked sampling drivers (40 transistors each, 3,571 circuit equations in all) gave way to a shared sequence (9 transistors a driver, 1,871 equations), and the first 3.9 us of the wakeup deck at tt then took 85.1 s of analysis against 202.8 s, both decks on one thread and run side by side on the same machine. On that machine the wakeup bench with the first drivers ran past its 30 minute limit with three other runs beside it, where it had taken 16 to 17 minutes in the clean-clone run of commit 65da9f3 (44 min 36 s and 184 CPU-minutes in all), so the machine ran at about half the speed of that day. The wakeup bench spends about two thirds of its time in the 100 us of power-down, where the 1 ns maximum step sets about 100,000 timepoints. A 2 ns maximum step, and ngspice's KLU solver in place of Sparse (13% faster), each moved a code of the wakeup bench at ss_cold by one LSB and so the row by a quarter of a LSB, and neither is used.

The reference and supply decoupling is damped inside the macro (`vref_decap`, `vdda_decap`), because the package's 1 nH and 0.5 Ohm against undamped decoupling rang at about 1.3 GHz and held ngspice's step near 44 ps. Measured on three conversions of the dc deck at tt on the first converter, before the front end changed:

| Decoupling | Timepoints (rejected) | Analysis time | dc bench at tt, 13 conversions |
|---|---|---|---|
| undamped, 15.5 pF on VREF | 47,858 (15,072) | 81.7 s | 5 min 33 s of CPU |
| damped, VREF 10 pF and 60 pF behind 7 Ohm, VDDA 5 pF and 40 pF behind 9 Ohm | 10,869 (1,916) | 17.7 s | 1 min 37 s of CPU |

Every code of the dc bench at tt stayed within 0.01 LSB of the undamped run.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | leaf cells and the analog core |
| `layout/` | the script that draws the capacitor array |
| `rtl/` | sequencer, LFSR and the d_cosim wrapper |
| `benches/` | ngspice decks of the signed-off rows, the block benches in `blocks/`, and the crossed-corner configuration |
| `anidi/` | Python: device tables, array weights and code reconstruction, linearity, SNDR, SFDR and INL measurement, the sine weight fit, bench post-processing, the conversion part of the model |
| `tests/` | pytest cases and the sequencer testbench; `tests/faults/` holds planted faults |
| `doc/` | design review, design notes, calibration rules, the drawn array |
| `signoff/` | configurations, locked limits and the pending list |
