bias testbench: unit currents, power-up and enable settling, in place
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.spice
.include ../analog/dco_core.spice
.include ../analog/fine_dac.spice
.param vdd=1.8
.options method=trap

* SUPPLIES
* The bias block has its own source so that i_supply_ua excludes the mirrors below.
* Both ramp from 0 V in 100 ns, and settling is timed from the start of the ramp.
vsupply vdd 0 pwl(0 0 100n {vdd})
vsupply_bias vdd_bias 0 pwl(0 0 100n {vdd})

* ENABLE DRIVER
* en is high from power-up, low from 4 us to 5 us, then high again. It drives the bias, the
* ring and the DAC together, which is the slowest start for the ring current.
vrequest request 0 pwl(0 0 4u 0 4.1u {vdd} 5u {vdd} 5.1u 0)
xdriver request 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xdut vdd_bias 0 en pbias nbias bias

* LOADS IN PLACE
* The ring core and the DAC take pbias as in pll_core, at band 31 and fine code 512. A large
* capacitor on every ring node holds the ring near its latched state, so the run needs no ring
* time steps, and the header still draws its full current.
xdco vdd 0 en pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd 0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 vring fine_dac
cw_vring vring 0 5f
cw_pbias pbias 0 10f
chold_r0p r0p 0 1n
chold_r0n r0n 0 1n
chold_r1p r1p 0 1n
chold_r1n r1n 0 1n
chold_r2p r2p 0 1n
chold_r2n r2n 0 1n
chold_r3p r3p 0 1n
chold_r3n r3n 0 1n

* CODE LINES
rband0 band0 vdd 1k
rband1 band1 vdd 1k
rband2 band2 vdd 1k
rband3 band3 vdd 1k
rband4 band4 vdd 1k
rt0 t0 vdd 1k
rt1 t1 vdd 1k
rt2 t2 vdd 1k
rt3 t3 vdd 1k
rt4 t4 vdd 1k
rt5 t5 vdd 1k
rt6 t6 vdd 1k
rt7 t7 vdd 1k
rt8 t8 vdd 1k
rt9 t9 vdd 1k
rt10 t10 vdd 1k
rt11 t11 vdd 1k
rt12 t12 vdd 1k
rt13 t13 vdd 1k
rt14 t14 vdd 1k
rt15 t15 vdd 1k
rt16 t16 0 1k
rt17 t17 0 1k
rt18 t18 0 1k
rt19 t19 0 1k
rt20 t20 0 1k
rt21 t21 0 1k
rt22 t22 0 1k
rt23 t23 0 1k
rt24 t24 0 1k
rt25 t25 0 1k
rt26 t26 0 1k
rt27 t27 0 1k
rt28 t28 0 1k
rt29 t29 0 1k
rt30 t30 0 1k
rb0 b0 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rb3 b3 0 1k
rb4 b4 0 1k

* UNIT MIRRORS
vmeasure_p unit_p_drain 0 {vdd/2}
xunit_p unit_p_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
vmeasure_n vdd unit_n_drain {vdd/2}
xunit_n unit_n_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HEADER REPLICA
* One header unit driven from a copy of the filtered header gate, with its drain 0.4 V below
* vdd as in the running ring, gives the header current.
bheader_gate replica_gate 0 v=v(xdco.header_gate)
xheader_replica replica_drain replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 ad=20.88 as=20.88 pd=144.58 ps=144.58
vheader_level vdd header_level 0.4
vmeasure_header replica_drain header_level 0

.control
set num_threads=1
tran 2n 9u

* STEADY STATE
meas tran power_p find i(vmeasure_p) at=3.9u
meas tran power_n find i(vmeasure_n) at=3.9u
meas tran power_header find i(vmeasure_header) at=3.9u
meas tran final_p find i(vmeasure_p) at=8.9u
meas tran final_n find i(vmeasure_n) at=8.9u
meas tran final_header find i(vmeasure_header) at=8.9u
meas tran supply avg i(vsupply_bias) from=8u to=8.9u
meas tran off_p find i(vmeasure_p) at=4.9u
meas tran off_n find i(vmeasure_n) at=4.9u
meas tran supply_level find v(vdd) at=8.9u
let half_supply = supply_level / 2
meas tran enable_edge when v(en)=half_supply rise=1 from=5u

* SETTLING TO 2 PERCENT
let error_p = abs(i(vmeasure_p) / power_p - 1)
let error_n = abs(i(vmeasure_n) / power_n - 1)
let error_header = abs(i(vmeasure_header) / power_header - 1)
meas tran power_settle_p when error_p=0.02 cross=last from=0 to=3.95u
meas tran power_settle_n when error_n=0.02 cross=last from=0 to=3.95u
meas tran power_settle_header when error_header=0.02 cross=last from=0 to=3.95u
let error_p = abs(i(vmeasure_p) / final_p - 1)
let error_n = abs(i(vmeasure_n) / final_n - 1)
let error_header = abs(i(vmeasure_header) / final_header - 1)
meas tran enable_settle_p when error_p=0.02 cross=last from=5u to=8.95u
meas tran enable_settle_n when error_n=0.02 cross=last from=5u to=8.95u
meas tran enable_settle_header when error_header=0.02 cross=last from=5u to=8.95u

* FIGURES
let i_unit_p_ua = final_p * 1e6
let i_unit_n_ua = final_n * 1e6
let i_header_ua = final_header * 1e6
let i_supply_ua = -supply * 1e6
let i_off_na = (abs(off_p) + abs(off_n)) * 1e9
* larger of two as (a + b + |a - b|) / 2
let bias_powerup_ns = (power_settle_p + power_settle_n + abs(power_settle_p - power_settle_n)) * 0.5e9
let enable_settle = (enable_settle_p + enable_settle_n + abs(enable_settle_p - enable_settle_n)) / 2
let bias_enable_ns = (enable_settle - enable_edge) * 1e9
let header_powerup_ns = power_settle_header * 1e9
let header_enable_ns = (enable_settle_header - enable_edge) * 1e9
let header_settle_ns = (header_powerup_ns + header_enable_ns + abs(header_powerup_ns - header_enable_ns)) / 2
let bias_only_ns = (bias_powerup_ns + bias_enable_ns + abs(bias_powerup_ns - bias_enable_ns)) / 2
let bias_settle_ns = (bias_only_ns + header_settle_ns + abs(bias_only_ns - header_settle_ns)) / 2
print i_unit_p_ua i_unit_n_ua i_header_ua i_supply_ua i_off_na
print bias_powerup_ns bias_enable_ns header_settle_ns bias_settle_ns
.endc
.end
