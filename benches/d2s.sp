d2s_buffer testbench: duty cycle, edges and current at 800 MHz and 1.6 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/d2s_buffer.spice
.param vdd=1.8
.param drop=0.4 period=1.25n edge=120p
.options method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vsupply_d2s vdd_d2s 0 {vdd}

* RING NODES
* Each node swings from 0 V to vring = vdd - drop with 120 ps edges, behind about 1 kohm of
* poly and 30 fF of ring wiring. inn is inp delayed by half a period, as in the ring.
vnode_p source_p 0 pulse(0 {vdd-drop} 0 {edge} {edge} {period/2-edge} {period})
vnode_n source_n 0 pulse(0 {vdd-drop} {period/2} {edge} {edge} {period/2-edge} {period})
xsource_p source_p inp 0 sky130_fd_pr__res_high_po_0p69 l=2
xsource_n source_n inn 0 sky130_fd_pr__res_high_po_0p69 l=2
cw_ring_p inp 0 30f
cw_ring_n inn 0 30f

xdut vdd_d2s 0 vdd_d2s inp inn out d2s_buffer
cload out 0 100f

.control
set num_threads=1

* 800 MHZ
tran 2p 20n
meas tran supply_level find v(vdd) at=1n
let level_half = supply_level * 0.5
let level_low = supply_level * 0.2
let level_high = supply_level * 0.8
meas tran rise_at when v(out)=level_half rise=9
meas tran fall_at when v(out)=level_half fall=9
meas tran next_rise_at when v(out)=level_half rise=10
meas tran input_cross when v(inp)=v(inn) rise=9
meas tran rise_time trig v(out) val=level_low rise=9 targ v(out) val=level_high rise=9
meas tran fall_time trig v(out) val=level_high fall=9 targ v(out) val=level_low fall=9
meas tran supply_avg avg i(vsupply_d2s) from=10n to=20n
let cycle = next_rise_at - rise_at
let high = fall_at - rise_at
* fold a fall that precedes the rise into the same cycle
let high = high + cycle * (abs(high) - high) / (2 * abs(high))
let duty_pct = 100 * high / cycle
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
let i_avg_ua = -supply_avg * 1e6
let delay = rise_at - input_cross
let delay_ps = 1e12 * (delay + cycle * (abs(delay) - delay) / (2 * abs(delay)))
print duty_pct rise_ps fall_ps i_avg_ua delay_ps

* CPU TIME
* ngspice keeps the user CPU time of its analyses and prints it only as a sentence, so the number
* is read back from a file, once before the reset clears it and once at the end.
rusage time > cpu_time.txt
set cpu_first = `tr -dc 0-9. < cpu_time.txt`

* 1.6 GHZ
alterparam period=0.625n
alterparam edge=100p
reset
tran 1p 12n
meas tran supply_level_1600 find v(vdd) at=1n
let level_half = supply_level_1600 * 0.5
let level_low = supply_level_1600 * 0.2
let level_high = supply_level_1600 * 0.8
meas tran rise_at_1600 when v(out)=level_half rise=12
meas tran fall_at_1600 when v(out)=level_half fall=12
meas tran next_rise_at_1600 when v(out)=level_half rise=13
meas tran rise_time_1600 trig v(out) val=level_low rise=12 targ v(out) val=level_high rise=12
meas tran fall_time_1600 trig v(out) val=level_high fall=12 targ v(out) val=level_low fall=12
meas tran supply_avg_1600 avg i(vsupply_d2s) from=6.25n to=11.875n
let cycle_1600 = next_rise_at_1600 - rise_at_1600
let high_1600 = fall_at_1600 - rise_at_1600
let high_1600 = high_1600 + cycle_1600 * (abs(high_1600) - high_1600) / (2 * abs(high_1600))
let duty_1600_pct = 100 * high_1600 / cycle_1600
let rise_1600_ps = rise_time_1600 * 1e12
let fall_1600_ps = fall_time_1600 * 1e12
let i_avg_1600_ua = -supply_avg_1600 * 1e6
print duty_1600_pct rise_1600_ps fall_1600_ps i_avg_1600_ua

rusage time > cpu_time.txt
set cpu_second = `tr -dc 0-9. < cpu_time.txt`
let cpu_s = $cpu_first + $cpu_second
print cpu_s
.endc
.end
