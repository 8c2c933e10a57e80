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

Every figure below comes from the schematic (the transistor netlists of `analog/` with junction areas and estimated wire loads). Nothing comes from an extracted layout or from the loop model yet. The column "Run" names where each figure was read: "sim" is a `signoff sim` of that bench on this revision's circuits, "CI" the sign-off run of `.ci/run`, and "dev deck" a development deck under `benches/dev/`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Band 0 at ss, -40 C (row 1 at the crossing) | at least 800 MHz | 854.4 MHz | dco_drift sim, tt/ss/ff |
| Band 31 at ff, 125 C (row 1 at the crossing) | at most 480 MHz | 431.2 MHz | dco_drift sim |
| Margins for extraction (own rows) | 900 and 440 MHz | 854.4 MHz (not met) and 431.2 MHz | dco_drift sim |
| Rise at fixed codes, -40 to 125 C (own rows) | 0 to 10 % | 0.8 to 9.2 % | dco_drift sim |
| Supply pushing (own row) | 1 % per 100 mV | 0.85 to 0.95 % | dco_supply sim |
| Coarse bands (row 1): band_low, band_high, overlap, fine range, LSB | 480 MHz, 800 MHz, 20 %, 1.2, 200 ppm | 406.1 MHz, 880.5 MHz, 34.2 %, 1.32, 110.0 ppm | CI |
| Ring start from the latched state (own row) | 2000 ns | 548 to 1034 ns | dco_start sim |
| Ring L(1 MHz) at 800 MHz (own row) | -94 to -90 dBc/Hz | -91.7 to -91.4 dBc/Hz | ring_noise sim |
| Disabled core current (own rows) | 10 uA | 0.016 to 0.35 uA, 9.1 uA at ff and 125 C | standby sim |
| Static phase error, whole path (row 2) | +/-50 ps, 3 sigma | -33.5 to +13.8 ps | CI, 30 samples |
| Duty cycle at 800 MHz (row 3) | 46 to 54 %, 3 sigma | 47.4 to 52.7 % at 799.3 to 800.1 MHz | CI, 20 samples |
| Reference buffer against the real feedback stage | +/-10 ps | -5.4 to -2.0 ps | CI |
| Bias unit current and settling | 9 to 12 uA, 2000 ns | 9.02 to 11.73 uA, 1122 to 1803 ns (2061 to 3107 ns at 1.71 V, tt and ff, -40 to 27 C, not met) | CI; bias sim with --at |
| Lock time, jitter, spur (rows 4 to 6) | 12 us, 15 ps, -35 dBc | not built | model |
| Power at 800 MHz, tt (row 7) | 40 mW | not built | power |
| Model agreement (row 8) | 20 % | not built | loop and model |

The loop bench's rows are read in the CI run, and the figures of both tables are in `doc/oscillator.rst` and `doc/loop.rst` with the run that made them. Rows that are not met and parts not built yet are listed in `signoff/pending`, which CI prints; signoff writes the whole table to `build/signoff/buttress_gear/spec/table.md`.

The whole transistor loop costs over an hour a corner, so the loop bench uses the specification's two-run scheme at every corner: a settling run with the ring and dividers as a phase model fitted to a tuning run of the transistors, and a run of about 20 reference cycles with every block on transistors, started in lock in the final gear and then stepped by 500 ps in gear 0, each detector decision judged against the phase it saw, the code step that follows and the ring period. `doc/loop.rst` has the runs, their cost and their results, `doc/oscillator.rst` the ring current, the DCO benches and the tuning curves, and `doc/crossings.rst` the crossing corners.

A CI run of these sources (`.ci/run` in a fresh clone, before the DCO and loop-tuning decks took the KLU solver) took 34 minutes of wall time on eight cores and 223 CPU-minutes, summed over every process of the run with eight simulations sharing the cores. The benches printed dco 61, loop 45, duty 40, ring_noise 19, dco_drift 7, dco_supply 6 and dco_start 4 minutes, and the detector, the other block decks, the fault and the build took the rest. A second CI run, of the committed sources with KLU and while one crossing simulation shared the machine, took 43 minutes and 229 CPU-minutes (dco 57, loop 47, duty 45, ring_noise 21, dco_drift 8, dco_supply 6, dco_start 4), so KLU bought no clear saving at that load. The same decks run about a third faster alone. This is over the aim of 180 CPU-minutes for CI, so it stays listed in `signoff/pending`; a 2-core machine would need about 75 to 110 minutes.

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
