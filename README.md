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

All figures below are transistor-level simulations of the schematic (no layout is drawn yet), from `signoff run signoff/anidi.toml` as run by `.ci/run` on a clean clone on 2026-12-20 (two runs, with equal figures).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| DC linearity: worst code error at 8 inputs, endpoint fit, before calibration | at most 1.5 LSB | 0.77 | 0.58 | 0.49 | schematic array weights, since the array is not drawn yet |
| DC linearity, 5 fixed-seed mismatch samples | at most 1.5 LSB | 0.57 to 1.41 | | | schematic |
| SNDR of a 32-conversion sine burst, -1 dBFS, 406.25 kHz | at least 56 dB | 60.5 | | | schematic |
| first code after power-down against the settled code | at most 1 LSB | 0.34 | 0.39 | 0.13 | schematic |
| comparator input-referred noise | at most 0.5 mV | 0.20 | 0.12 | 0.31 | schematic, a .noise estimate |
| power from VDDA and VREF at 1 MS/s, logic excluded | at most 150 uW | 7.98 | | | schematic |
| power-down current from VDDA and VREF | at most 2 uA | | | 0.004 | schematic |
| d4 to d0 against d5 at 32 LSB (the project's own row) | at least 31 LSB | 32.09 | 32.08 | 32.08 | schematic array netlist |
| differential input range covered by the codes (the project's own row) | at least 2.4 Vpp | 2.31 | 2.33 | 2.30 | schematic, missed and listed in `signoff/pending` |

The model rows (SNDR after calibration over 100 seeds, model against transistors, SFDR and convergence), the logic rows and the flow rows are not built yet. With the array at 290 fF a side, top-plate sampling attenuates the array against the input by the top-plate parasitic, so the codes cover 2.30 to 2.33 Vpp instead of the 2.4 Vpp of full scale. That row stays open until the sampling scheme is changed.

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

One conversion of the whole converter at tt takes about 34 s of CPU in ngspice 45 on one thread: `signoff sim signoff/anidi.toml dc --corner tt --samples 0` (13 conversions) took 7 min 22 s of CPU. The benches hold the fewest conversions that their figures need, which are 13 for the DC inputs, 33 for the sine burst (one warm-up), 8 around the 100 us power-down, and 5 for power. The whole of `.ci/run` on a clean clone took 33 min of wall time and 128 to 132 min of CPU on 8 cores, in two runs on 2026-12-20. The rows took 24 min, set by the sine burst, the longest single run, and the planted faults took 8 min after them. From the CPU total, 2 cores would need about 65 min.

The budget below counts conversions at the measured 34 s each. The power-down stretches and the start of each run make up the rest of the 128 to 132 min of CPU of the clean-clone runs.

| Bench | Conversions | Runs in CI | CPU, estimated (min) |
|---|---|---|---|
| dc | 13 | 3 corners and 5 mismatch samples | 59 |
| sine | 33 | tt | 19 |
| wakeup | 8, with 100 us of power-down | 3 corners, and 3 more for the planted fault | 27 |
| power | 5 | tt | 3 |
| powerdown | 3, with 30 us of power-down | ff_hot, and once more for the planted fault | 4 |
| comparator_noise | none (.noise) | 3 corners | under 1 |
| total | | | 112 |

The converter benches use ngspice's default tolerances with a 1 ns maximum step. In a one-conversion run at tt during design, reltol = 1e-4 moved the top-plate residue by a constant 0.11 mV (0.05 LSB) and doubled the run time. A 5 ns maximum step changed one DC code and saved no time (7 min 23 s of CPU for the dc bench at tt).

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
