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

Every figure below comes from the schematic (the transistor netlists of `analog/` with junction areas and estimated wire loads), or from the loop model fitted at each corner by the model bench to the schematic's blocks measured in the same run. Nothing comes from an extracted layout yet. The column "Run" names where each figure was read: "CI" is the sign-off run of `.ci/run` on a fresh clone of this revision, and "sim" a `signoff sim` of that bench. Every oscillator frequency is a settled reading (the start-up bypass held from a preset timer, two windows agreeing).

| Row | Limit | Figure | Run |
|---|---|---|---|
| Coarse bands (row 1): band_low, band_high, overlap, fine range, LSB | 480 MHz, 800 MHz, 20 %, 1.2, 200 ppm | 412.2 MHz (ff), 935.6 MHz (ss), 30.8 % (ss), 1.29 (ss), 111.0 to 123.1 ppm | CI |
| Band 0 at ss, -40 C and band 31 at ff, 125 C (row 1 at the crossings) | 800 MHz, 480 MHz | 903.2 MHz, 437.6 MHz | CI |
| Margins for extraction (own rows) | 900 and 440 MHz | 903.2 MHz and 437.6 MHz | CI |
| Fine DAC steps under mismatch (row 1, 10 samples, 3 sigma) | largest 200 ppm, smallest 0 | largest 143.9 ppm (ff), smallest 60.2 ppm (ff) | CI |
| Rise at fixed codes, -40 to 125 C (own rows) | 0 to 10 % | 0.28 (ff) to 9.33 % (ss) | CI |
| Supply pushing (own row) | 1 % per 100 mV | 0.38 to 0.48 % | CI |
| Ring start from the latched state (own row) | 2000 ns | 481 to 744 ns | CI |
| Ring L(1 MHz) at 800 MHz (own row, model bench) | -94 to -90 dBc/Hz | -91.3 (ss) to -90.9 dBc/Hz (ff) | CI |
| Disabled core current (own rows) | 10 uA | 0.012 to 0.33 uA, 9.27 uA at ff and 125 C | CI |
| Static phase error, whole path (row 2, 30 samples) | +/-50 ps, 3 sigma | -33.8 to +14.2 ps | CI |
| Duty cycle at 800 MHz (row 3, 20 samples) | 46 to 54 %, 3 sigma | 47.5 to 52.6 % at 798.4 to 800.9 MHz | CI |
| Reference buffer against the real feedback stage | +/-10 ps | -5.4 to -2.0 ps | CI |
| Divider at 1.4 GHz and 190 MHz (count errors, duty, restart) | 0, 48 to 52 %, 3 ns | 0, 49.93 to 50.08 %, 1.28 to 1.44 ns | CI |
| Bias unit current, header and ring settling from the enables (own rows) | 9 to 12 uA, 2000 ns, 3000 ns | 10.21 uA and 800 / 1300 ns at tt, 9.14 uA and 1000 / 1650 ns at ss, 11.70 uA and 600 / 1100 ns at ff | CI |
| Transistor run (judged cycles, count errors, wrong corrections) | at least 10, 0, 0 | 18 at every corner (6 of 6 final-gear decisions judged); 0; 0 | CI |
| Settling run, locked cycles (lock_transistors) | at least 16 | 69 (tt), 77 (ss), 85 (ff) | CI |
| Whole loop from a cold start, tt | | locked 1.6 us after the release, 20 locked cycles (circuits before the bias trim, controller before band search and acquisition) | make loop |
| Lock time from preset codes (acquisition start in the preset band) and a 2 % offset, worst of 192 cases (row 4) | 12 us (stretch 8 us) | 5.85 (tt), 7.05 (ss), 6.65 us (ff) | CI, model |
| Jitter, 10 kHz to 20 MHz at 640 MHz, an estimate from the ISF and .noise (row 5) | 15 ps (stretch 12 ps) | 7.7 (tt), 10.2 (ss), 8.6 ps (ff) | CI, model |
| Reference spur, limit-cycle tones included (row 6) | -35 dBc | -48.6 (tt), -46.0 (ss), -55.1 dBc (ff) | CI, model |
| Acquisition gain, gear ratio over (2D+1)/2, final-gear bandwidth | 1, above 1, 4 MHz | 0.027 to 0.036, 3.80 to 3.85 (D = 0.54 to 0.55 cycles), 1.16 to 1.79 MHz | CI, model |
| In-lock band step, largest phase and frequency excursion | | 1070 ps and 1.72 % (tt), 178 ps and 0.80 % (ss), 211 ps and 0.94 % (ff), no lock drop | CI, model |
| Drift after lock, -40 to 125 C and 1.89 to 1.71 V in 200 us | no lock drop | none at any corner, one band step at ss and ff | CI, model |
| Power at 800 MHz, tt (row 7) | 40 mW | not built | power |
| Model agreement on a 500 ps step in gear 0, first zero crossing and undershoot (row 8) | 20 % | 1.90 and 7.75 % (tt), 1.00 and 1.52 % (ss), 1.48 and 7.19 % (ff) | CI, loop |
| Controller bench around the model, reset test | 0 failures, 0 unknown outputs | 0 failures in 41 cases, 0 unknown outputs | CI, logic |

The loop bench's rows are read in the CI run, and the figures are in `doc/oscillator.rst`, `doc/loop.rst`, `doc/model.rst` and `doc/logic.rst` with the run that made them. Rows that are not met and parts not built yet are listed in `signoff/pending`, which CI prints; signoff writes the whole table to `build/signoff/buttress_gear/spec/table.md`.

The whole transistor loop costs over an hour a corner, so the loop bench uses the specification's two-run scheme at every corner: a settling run with the ring and dividers as a phase model fitted to a tuning run of the transistors, and a run of about 20 reference cycles with every block on transistors, started in lock in the final gear and then stepped by 500 ps in gear 0, each detector decision judged against the phase it saw, the code step that follows and the ring period. `doc/loop.rst` has the runs, their cost and their results, `doc/oscillator.rst` the ring current, the DCO benches and the tuning curves, and `doc/crossings.rst` the crossing corners.

The CI run of commit f4534dd (`.ci/run` in a fresh clone on eight cores, with the machine otherwise idle) took 52 minutes of wall time and 301 CPU-minutes of user time. Its benches printed 293 CPU-minutes: loop 65, dco 62, model 60, bias 31, duty 21, detector 14, dac 14, dco_drift 8, dco_supply 7, dco_start 5, divider 5 and the small decks and the logic bench 1; the two fault runs took 3 minutes of wall time more. This is over the budget of about 200 CPU-minutes for the whole specification, and on two cores CI would take about 150 minutes, so the item stays listed in `signoff/pending`.

## Running it

The project needs the `chip` machine's tools: ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog, Verilator, Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means everything that failed is on the pending list).

Build everything from source and run the model bench at the typical corner, which measures the blocks on transistors, fits the loop model and prints lock time, jitter, reference spur and bandwidth with the block figures they come from (about 25 CPU-minutes):

    make all && signoff sim signoff/buttress_gear.toml model --corner tt

The loop bench at one corner (tuning, settling run, transistor run and the model comparison, about 30 CPU-minutes) is `make loop-bench CORNER=tt`.

Run the unit tests and then the whole sign-off:

    make check

The whole transistor loop from a cold start, outside CI, is `make loop CORNER=tt`. The ring's phase noise at one corner is `make ring-noise CORNER=tt` (the model bench runs the same script at the sign-off corner), and `make crossings` runs each block's shortest bench at the crossing corners of `benches/crossings.toml`.

`bash .ci/run` does both on a fresh machine, after installing the Debian packages it uses, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the assembly `pll_core` |
| `benches/` | ngspice decks of the block benches and the command benches (`dco.py`, `dco_drift.py` for the `dco_drift` and `dco_supply` benches, `dco_start.py`, `dac.py`, `bias.py`, `duty.py`, `model.py` with the ring-noise script `ring_noise.py`, `loop.py` with its model comparison `loop_compare.py`, `logic.py`) |
| `benches/dev/` | development decks (the behavioural loop, the fine DAC step), not part of the product |
| `rtl/` | the controller in SystemVerilog, its co-simulation top, its unit testbench and the Icarus reset test |
| `model/` | the event-driven C++ loop model around the Verilated controller (`bg_model`) |
| `meas/` | the C++ measurement tool `bg_measure` |
| `tests/` | unit tests of the measurement code, the model and the bench arithmetic, and the controller bench around the model (`tests/logic/`, `bg_logic`); `tests/cases/` holds inputs written by the project (the logic bench's plant files come from `make plants`), `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and the failure notes |
