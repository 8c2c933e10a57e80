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

Every figure below comes from the schematic (the transistor netlists of `analog/` with junction areas and estimated wire loads) in one local run of `signoff run signoff/buttress_gear.toml`, the revision that added the DCO bench, the two-run loop bench and the charge-cancelling fine DAC. Nothing comes from an extracted layout or from the loop model yet.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Coarse bands cover 480 to 800 MHz (row 1) | band 31 at most 480, band 0 at least 800 MHz | 271 to 415 MHz and 966 to 1163 MHz at tt, ss, ff | dco at tt, ss, ff |
| Band 0 at ss, -40 C (row 1 at the crossing) | at least 800 MHz | 683 MHz, not met | dco at ss, -40 C |
| Band 31 at ff, 125 C (row 1 at the crossing) | at most 480 MHz | 574 MHz, not met | dco at ff, 125 C |
| Band overlap (row 1) | at least 20 % of a step | 49 % (ss) | dco at tt, ss, ff |
| Fine LSB (row 1) | at most 200 ppm | 229 ppm at ff, not met (107 to 180 ppm at tt and ss) | dco at tt, ss, ff |
| Fine range over the largest step (row 1) | at least 1.2 | 1.48 (ss) | dco at tt, ss, ff |
| Static phase error (row 2) | +/-50 ps, 3 sigma | -17.0 to +14.8 ps (ss) | detector, 30 mismatch samples at tt, ss, ff |
| Duty cycle at 800 MHz (row 3) | 46 to 54 %, 3 sigma | 47.1 to 53.1 % (ss) | duty, 20 mismatch samples at tt, ss, ff |
| Lock time, jitter, spur (rows 4 to 6) | 12 us, 15 ps, -35 dBc | not built | model |
| Power at 800 MHz, tt (row 7) | 40 mW | not built | power |
| Model agreement (row 8) | 20 % | not built | loop and model |
| Lock, settling run (lock_transistors_tt, lock_transistors) | at least 16 cycles | 69 at tt, 93 at ss and ff | loop, settling run |
| Transistor run cycles, count errors, wrong corrections | at least 10, 0, 0 | 12, 0, 0 at tt, ss, ff | loop, transistor run |
| Divider count, N = 12, 16, 20, up to 1.6 GHz | 0 errors | 0 | divider at tt, ss, ff |
| Feedback duty | 48 to 52 % | 49.98 to 50.01 % | divider at tt, ss, ff |
| Divider restart latency | 3 ns | 1.31 ns (ss) | divider at tt, ss, ff |

The blocks' own rows (bias current and settling, D2S duty and edges, reference buffer match) are met in the same run; signoff writes the whole table to `build/signoff/buttress_gear/spec/table.md`. Rows that are not met and parts not built yet are listed in `signoff/pending`, which CI prints.

The whole transistor loop costs over an hour a corner, so the loop bench uses the specification's two-run scheme at every corner: a settling run with the ring and dividers as a phase model fitted to a tuning run of the transistors, and a 16-cycle run with every block on transistors, started at the operating point and judged cycle by cycle. `doc/loop.rst` has the runs, their cost and their results, and `doc/oscillator.rst` the tuning curves and the spread between corners.

The local sign-off run took 38 minutes of wall time on eight cores and about 194 CPU-minutes with eight ngspice runs sharing the cores: dco 88 and loop 60, as the benches print them, and the other block benches about 46. The CI run of the same sources (`.ci/run` in a fresh clone) took 37 minutes of wall time and 189 CPU-minutes. Alone, the same decks run about a third faster. This is over the aim of 180 CPU-minutes for CI, so a 2-core machine needs about 95 minutes, and the DCO bench is the one to cut (listed in `signoff/pending`).

## Running it

The project needs the `chip` machine's tools: ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog, Verilator, Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means everything that failed is on the pending list).

Build everything from source and run the loop bench at the typical corner (tuning, settling run and transistor run, about 20 minutes):

    make all && make loop-bench CORNER=tt

Run the unit tests and then the whole sign-off:

    make check

The whole transistor loop from a cold start, outside CI, is `make loop CORNER=tt`.

`bash .ci/run` does both on a fresh machine, after installing the Debian packages it uses, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the assembly `pll_core` |
| `benches/` | ngspice decks of the block benches, the DCO bench (`dco.py`) and the loop bench (`loop.py`) |
| `benches/dev/` | development decks (the behavioural loop, the fine DAC step), not part of the product |
| `rtl/` | the controller in SystemVerilog, its co-simulation top and its unit testbench |
| `meas/` | the C++ measurement tool `bg_measure` |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds inputs written by the project |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and the failure notes |
