# Buttress-Gear

Buttress-Gear is a 480 to 800 MHz integer-N bang-bang digital PLL in SKY130 at 1.8 V that clocks a switch ASIC's network-on-chip. It multiplies a 40 MHz reference by N = 12, 16 or 20. A four-stage pseudo-differential ring with a 5-bit bank of MIM capacitors and a 10-bit fine current DAC is the oscillator, a StrongARM flop is the phase detector, and a controller at 40 MHz turns the detector's one bit into band and fine codes. Its loop filter shifts gears: it starts at high proportional and integral gains and steps down to beta = 1, alpha = 1/4 LSB as the integral ripple settles.

```
 ref_clk ──> ref_buffer ──┬──────────────────────────────> controller (40 MHz, SystemVerilog)
                          │                                  │ band[4:0] fine_therm[30:0] fine_bin[4:0]
                          v                                  │ n_sel[1:0] div_sync bias_en ring_en
                    strongarm_bbpd <── fb ──┐                v (kit buffers)
                          │ early           │          ┌── fine_dac ──┐
                          └──> controller   │   bias ──┴──────> dco_core (ring + bank)
                                            │                        │ ring nodes
                                 div_counter <── tspc_div2 <── d2s_buffer (divider copy)
                                 (÷N/2, 50 % duty, div_sync)         │
                                                            d2s_buffer (output copy) ──> clk_out, 100 fF
```

## Results

Every figure below comes from the schematic (the transistor netlists of `analog/` with junction areas and estimated wire loads). Nothing comes from an extracted layout or from the loop model yet. The column "Run" names where each figure was read: "CI" is the sign-off run of `.ci/run` on a fresh clone of this revision, and "sim" a `signoff sim` of that bench. Every oscillator frequency is a settled reading (the start-up bypass held from a preset timer, two windows agreeing).

| Row | Limit | Figure | Run |
|---|---|---|---|
| Coarse bands (row 1): band_low, band_high, overlap, fine range, LSB | 480 MHz, 800 MHz, 20 %, 1.2, 200 ppm | 412.2 MHz (ff), 935.6 MHz (ss), 30.8 % (ss), 1.29 (ss), 111.0 to 123.1 ppm | CI |
| Band 0 at ss, -40 C and band 31 at ff, 125 C (row 1 at the crossings) | 800 MHz, 480 MHz | 903.2 MHz, 437.6 MHz | CI |
| Margins for extraction (own rows) | 900 and 440 MHz | 903.2 MHz and 437.6 MHz | CI |
| Fine DAC steps under mismatch (row 1, 10 samples, 3 sigma) | largest 200 ppm, smallest 0 | largest 143.9 ppm (ff), smallest 60.2 ppm (ff) | CI |
| Rise at fixed codes, -40 to 125 C (own rows) | 0 to 10 % | 0.28 (ff) to 9.33 % (ss) | CI |
| Supply pushing (own row) | 1 % per 100 mV | 0.38 to 0.48 % | CI |
| Ring start from the latched state (own row) | 2000 ns | 481 to 744 ns | CI |
| Ring L(1 MHz) at 800 MHz (own row) | -94 to -90 dBc/Hz | -91.3 (ss) to -90.9 dBc/Hz (ff) | CI |
| Disabled core current (own rows) | 10 uA | 0.012 to 0.33 uA, 9.27 uA at ff and 125 C | CI |
| Static phase error, whole path (row 2, 30 samples) | +/-50 ps, 3 sigma | -33.8 to +14.2 ps | CI |
| Duty cycle at 800 MHz (row 3, 20 samples) | 46 to 54 %, 3 sigma | 47.5 to 52.6 % at 798.4 to 800.9 MHz | CI |
| Reference buffer against the real feedback stage | +/-10 ps | -5.4 to -2.0 ps | CI |
| Divider at 1.4 GHz and 190 MHz (count errors, duty, restart) | 0, 48 to 52 %, 3 ns | 0, 49.93 to 50.08 %, 1.28 to 1.44 ns | CI |
| Bias unit current, header and ring settling from the enables (own rows) | 9 to 12 uA, 2000 ns, 3000 ns | 10.21 uA and 800 / 1300 ns at tt, 9.14 uA and 1000 / 1650 ns at ss, 11.70 uA and 600 / 1100 ns at ff | CI |
| Transistor run (judged cycles, count errors, wrong corrections) | at least 10, 0, 0 | 18 at every corner (6 of 6 final-gear decisions judged); 0; 0 | CI |
| Settling run, locked cycles (lock_transistors) | at least 16 | 69 (tt), 85 (ss), 109 (ff) | CI |
| Whole loop from a cold start, tt | | locked 1.6 us after the release, 20 locked cycles (circuits before the bias trim) | make loop |
| Lock time, jitter, spur (rows 4 to 6) | 12 us, 15 ps, -35 dBc | not built | model |
| Power at 800 MHz, tt (row 7) | 40 mW | not built | power |
| Model agreement (row 8) | 20 % | transistor side only | loop |

The loop bench's rows are read in the CI run, and the figures of both tables are in `doc/oscillator.rst` and `doc/loop.rst` with the run that made them. Rows that are not met and parts not built yet are listed in `signoff/pending`, which CI prints; signoff writes the whole table to `build/signoff/buttress_gear/spec/table.md`.

The whole transistor loop costs over an hour a corner, so the loop bench uses the specification's two-run scheme at every corner: a settling run with the ring and dividers as a phase model fitted to a tuning run of the transistors, and a run of about 20 reference cycles with every block on transistors, started in lock in the final gear and then stepped by 500 ps in gear 0, each detector decision judged against the phase it saw, the code step that follows and the ring period. `doc/loop.rst` has the runs, their cost and their results, `doc/oscillator.rst` the ring current, the DCO benches and the tuning curves, and `doc/crossings.rst` the crossing corners.

The CI run of commit 232f451 (`.ci/run` in a fresh clone on eight cores, alone on the machine) took 53 minutes of wall time and 330 CPU-minutes of user time. Its benches printed 317 CPU-minutes: loop 79, dco 70, bias 43, ring_noise 42, duty 24, detector 14, dac 13, dco_supply 9, dco_drift 9, dco_start 6, divider 6 and the small decks 2; the fault run took about 5 minutes of wall time more. This is over the budget of about 200 CPU-minutes for the whole specification, and on two cores CI would take about 165 minutes, so the item stays listed in `signoff/pending`.

## Running it

The project needs the `chip` machine's tools: ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog, Verilator, Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means everything that failed is on the pending list).

Build everything from source and run the loop bench at the typical corner (tuning, settling run and transistor run, about 20 minutes):

    make all && make loop-bench CORNER=tt

Run the unit tests and then the whole sign-off:

    make check

The whole transistor loop from a cold start, outside CI, is `make loop CORNER=tt`. The ring's phase noise at one corner is `make ring-noise CORNER=tt`, and `make crossings` runs each block's shortest bench at the crossing corners of `benches/crossings.toml`.

`bash .ci/run` does both on a fresh machine, after installing the Debian packages it uses, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the assembly `pll_core` |
| `benches/` | ngspice decks of the block benches and the command benches (`dco.py`, `dco_drift.py` for the `dco_drift` and `dco_supply` benches, `dco_start.py`, `dac.py`, `bias.py`, `ring_noise.py`, `duty.py`, `loop.py`) |
| `benches/dev/` | development decks (the behavioural loop, the fine DAC step), not part of the product |
| `rtl/` | the controller in SystemVerilog, its co-simulation top and its unit testbench |
| `meas/` | the C++ measurement tool `bg_measure` |
| `tests/` | unit tests of the measurement code and the bench arithmetic; `tests/cases/` holds inputs written by the project, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and the failure notes |
