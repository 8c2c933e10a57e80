bias testbench: unit currents, power-up and enable settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.spice
.param vdd=1.8
.options method=trap

* SUPPLIES
* The bias block has its own source so that i_supply_ua excludes the mirrors below.
* Both ramp from 0 V in 100 ns, and settling is timed from the start of the ramp.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_bias vdd_bias 0 pwl(0 0 100n {vdd})

* ENABLE DRIVER
* en is high from power-up, low from 4 us to 5 us, then high again
vrequest request 0 pwl(0 0 4u 0 4.1u {vdd} 5u {vdd} 5.1u 0)
xdriver request 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd_bias 0 en pbias nbias bias

* UNIT MIRRORS
vmeasure_p unit_p_drain 0 {vdd/2}
xunit_p unit_p_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmeasure_n vdd unit_n_drain {vdd/2}
xunit_n unit_n_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CONSUMER LOADS
* ring header at 0.8 mA, fine DAC mirror at 0.32 mA, tail mirrors on nbias
xheader ring pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=80 ad=0.58 as=0.58 pd=4.58 ps=4.58
xring_load ring 0 0 sky130_fd_pr__res_high_po_5p73 l=25
cw_ring ring 0 2p
xdac_mirror dac pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_load dac 0 0 sky130_fd_pr__res_high_po_5p73 l=50
xtails vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
tran 2n 9u

* STEADY STATE
meas tran power_p find i(vmeasure_p) at=3.9u
meas tran power_n find i(vmeasure_n) at=3.9u
meas tran final_p find i(vmeasure_p) at=8.9u
meas tran final_n find i(vmeasure_n) at=8.9u
meas tran supply avg i(vsupply_bias) from=8u to=8.9u
meas tran off_p find i(vmeasure_p) at=4.9u
meas tran off_n find i(vmeasure_n) at=4.9u
meas tran supply_level find v(vdd) at=8.9u
let half_supply = supply_level / 2
meas tran enable_edge when v(en)=half_supply rise=1 from=5u

* SETTLING TO 2 PERCENT
let error_p = abs(i(vmeasure_p) / power_p - 1)
let error_n = abs(i(vmeasure_n) / power_n - 1)
meas tran power_settle_p when error_p=0.02 cross=last from=0 to=3.95u
meas tran power_settle_n when error_n=0.02 cross=last from=0 to=3.95u
let error_p = abs(i(vmeasure_p) / final_p - 1)
let error_n = abs(i(vmeasure_n) / final_n - 1)
meas tran enable_settle_p when error_p=0.02 cross=last from=5u to=8.95u
meas tran enable_settle_n when error_n=0.02 cross=last from=5u to=8.95u

* FIGURES
let i_unit_p_ua = final_p * 1e6
let i_unit_n_ua = final_n * 1e6
let i_supply_ua = -supply * 1e6
let i_off_na = (abs(off_p) + abs(off_n)) * 1e9
* larger of two as (a + b + |a - b|) / 2
let bias_powerup_ns = (power_settle_p + power_settle_n + abs(power_settle_p - power_settle_n)) * 0.5e9
let enable_settle = (enable_settle_p + enable_settle_n + abs(enable_settle_p - enable_settle_n)) / 2
let bias_enable_ns = (enable_settle - enable_edge) * 1e9
let bias_settle_ns = (bias_powerup_ns + bias_enable_ns + abs(bias_powerup_ns - bias_enable_ns)) / 2
print i_unit_p_ua i_unit_n_ua i_supply_ua i_off_na
print bias_powerup_ns bias_enable_ns bias_settle_ns
.endc
.end
