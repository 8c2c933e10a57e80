mult against current: one device of m=32, the same with mult=32, and a single unit
.lib dac_corners.lib tt

* CORNER
* Section tt of dac_corners.lib, no mismatch. Run from this folder with SPICE_USERINIT_DIR
* pointing at spiceinit.
vdrain drain 0 0.9
vgate gate 0 0.75
vprobe_m drain drain_m 0
vprobe_mult drain drain_mult 0
vprobe_unit drain drain_unit 0
xonly_m drain_m gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 m=32
xwith_mult drain_mult gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32
xunit drain_unit gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8

.control
op
let only_m_ua = 1e6 * i(vprobe_m)
let with_mult_ua = 1e6 * i(vprobe_mult)
let unit_ua = 1e6 * i(vprobe_unit)
print only_m_ua with_mult_ua unit_ua
.endc
.end
