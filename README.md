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

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| Coarse bands, overlap, fine LSB and range (rows 1) | 480 to 800 MHz, overlap 20 %, LSB 200 ppm, range 1.2 steps | not measured in CI yet; at tt only, 1038 MHz at band 0 and 344 MHz at band 31 (fine 512), fine range 10.6 % of f at band 16 | the loop's open-loop tuning run outside CI, earlier oscillator revision | schematic |
| Static phase error (row 2) | +/-50 ps, 3 sigma | -17.0 to +14.8 ps (ss, worst of three corners) | CI sign-off run, detector bench, 30 mismatch samples at tt, ss, ff | schematic |
| Duty cycle at 800 MHz (row 3) | 46 to 54 %, 3 sigma | 47.3 to 52.8 % (worst of tt, ss, ff) | CI sign-off run, duty bench, 20 mismatch samples at tt, ss, ff | schematic |
| Lock time, jitter, spur (rows 4 to 6) | 12 us, 15 ps, -35 dBc | not built | loop model | model |
| Power at 800 MHz, tt (row 7) | 40 mW | not built | power bench | schematic |
| Model agreement (row 8) | 20 % | not built | loop bench | model and schematic |
| Lock on transistors, tt | 16 cycles | 0, no lock | one loop run outside CI, earlier oscillator revision (doc/loop.rst) | schematic |
| Divider count, N = 12, 16, 20, up to 1.6 GHz | 0 errors | 0 | CI sign-off run, divider bench at tt, ss, ff | schematic |
| Feedback duty | 48 to 52 % | 49.98 to 50.01 % | CI sign-off run, divider bench at tt, ss, ff | schematic |
| Divider restart latency | 3 ns | 1.31 ns (ss) | CI sign-off run, divider bench at tt, ss, ff | schematic |

The blocks' own rows (bias current and settling, D2S duty and edges, reference buffer match) are met in the same CI run; signoff writes their table to `build/signoff/buttress_gear/spec/table.md`.

The transistor loop takes 83 minutes a corner (about 165,000 time points at 30 ms each), which is over the 30 minutes that CI can give it. It therefore runs outside CI with `make loop CORNER=tt`, and the specification's two-run scheme, which would stand for it in CI, is not built yet. Its one run did not lock, because the bias was still settling when the ring started; doc/loop.rst has the numbers and the fix.

Every figure names the run that made it. "Schematic" means the transistor netlists of `analog/` with junction areas and estimated wire loads; nothing here comes from an extracted layout yet, and the loop model is not built yet. Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs the `chip` machine's tools: ngspice 45 with XSPICE and the Icarus co-simulation shim, Icarus Verilog, Verilator, Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means everything that failed is on the pending list).

Build everything from source (the measurement tool and the controller's co-simulation image):

    make all

Run the unit tests and then the whole sign-off:

    make check

`bash .ci/run` does both on a fresh machine, after installing the Debian packages it uses, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit per block, and the assembly `pll_core` |
| `benches/` | ngspice decks of the block benches and the transistor loop bench (`loop.py`) |
| `benches/dev/` | the behavioural development loop, not part of the product |
| `rtl/` | the controller in SystemVerilog, its co-simulation top and its unit testbench |
| `meas/` | the C++ measurement tool `bg_measure` |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds inputs written by the project |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and the failure notes |
