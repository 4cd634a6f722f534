# ANIDI

ANIDI is a 10-bit fully differential SAR ADC hard macro on SKY130 1.8 V devices. It converts at 1 MS/s from a 16 MHz clock with one redundant decision, takes a 2.4 Vpp differential input around a 0.6 V common mode against a 1.2 V reference from the board, and powers down between bursts of conversions. Pseudo-random dither from a 16-bit LFSR is loaded onto the P-side LSB capacitors at each sample, so that the four largest weights can later be calibrated in the background from dither-sorted code histograms.

```
 VINP --[bootstrap_switch]--+-- top_p --+----------------+
                            |  [cdac P] |                |
            lsb_reset ------+-- lsb_p   |           [comparator]--[output_latch]--> decision
                            |  [cdac N] |                |                            |
 VINN --[bootstrap_switch]--+-- top_n --+----------------+                            v
                                                                       sar_sequencer (SystemVerilog)
 VREF --+-- 22 x [ref_driver] --> bottom plates b0..b10, P and N  <---- trial bits
        +-- [vref_decap]                                                lfsr16 -> dither
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one cell a file, wired by `spice/anidi_core.sp`. The sequencer and LFSR in `rtl/` run inside ngspice through d_cosim and Verilator. The estimator, the corrected output DOUT, the Python model and the drawn array are not built yet; `signoff/pending` lists them with every other open item.

## Results

All figures below are transistor-level simulations of the schematic (no layout is drawn yet), from `signoff run signoff/anidi.toml` as run by `.ci/run` on a clean clone on 2026-12-19. RESULTS_TABLE

## Using it

The commands below need the tools listed under *Tools* on the PATH and `PDK_ROOT` pointing at the kits.

| Command | What it does |
|---|---|
| `make dc` | builds the logic library and converts the eight DC inputs, the dither pair and the overrange inputs at tt, then prints the codes |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |
| `.ci/run` | what CI runs: installs the Python packages in `build/venv`, prints `signoff/pending` and calls `make check` |
| `make tables` | gm/ID, on-resistance and inverter-delay tables of the 1.8 V devices in `build/tables/` |
| `signoff sim signoff/anidi.toml BENCH --corner tt --samples 0` | one bench at one corner while designing (also `block_comparator`, `block_bootstrap`, `block_array`) |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, GNU make, g++, Python 3.11 with numpy, scipy and pytest, the sky130A kit, and `signoff`, the sign-off command, which runs the benches at every corner and judges each figure against the locked limits in `signoff/anidi.limits.toml`. The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## CPU budget

CPU_SECTION

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | leaf cells and the analog core |
| `rtl/` | sequencer, LFSR and the d_cosim wrapper |
| `benches/` | ngspice decks of the signed-off rows and of the block benches |
| `anidi/` | Python: device tables, array weights and code reconstruction, linearity and SNDR measurement, bench post-processing |
| `tests/` | pytest cases and the sequencer testbench; `tests/faults/` holds planted faults |
| `doc/` | design review, design notes, calibration rules |
| `signoff/` | configuration, locked limits and the pending list |
