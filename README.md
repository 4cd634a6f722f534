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
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one cell a file, wired by `spice/anidi_core.sp`. The capacitor array is drawn by `layout/cdac.py` (a gdstk script), and every converter bench simulates its extracted netlist. The sequencer and LFSR in `rtl/` run inside ngspice through d_cosim and Verilator. The estimator, the corrected output DOUT, the Python model and the datasheet are not built yet, and `signoff/pending` lists them with every other open item.

## Results

RESULTS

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

CPU

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | leaf cells and the analog core |
| `layout/` | the script that draws the capacitor array |
| `rtl/` | sequencer, LFSR and the d_cosim wrapper |
| `benches/` | ngspice decks of the signed-off rows, the block benches in `blocks/`, and the crossed-corner configuration |
| `anidi/` | Python: device tables, array weights and code reconstruction, linearity and SNDR measurement, bench post-processing |
| `tests/` | pytest cases and the sequencer testbench; `tests/faults/` holds planted faults |
| `doc/` | design review, design notes, calibration rules, the drawn array |
| `signoff/` | configurations, locked limits and the pending list |
