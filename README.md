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

RESULTS_TABLE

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
