.subckt bias vdd vss en pbias nbias

* ENABLE
xinvert_p disable en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, three small gates
xinvert_n disable en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xclamp_core_p core_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small clamp, only the core gates to hold
xclamp_core_n core_n disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small clamp, only the core gates to hold
xclamp_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the decoupling capacitor up in under 100 ns
xclamp_nbias nbias disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges 0.45 pF in a few ns

* BETA MULTIPLIER
xmirror_left core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the unit density, so vdd - VSG leaves room for the degenerated side at ss
xmirror_right core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mirror_left
xdiode core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low VDSAT for the pbias sink
xdegenerated core_p core_n degen vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 8 for about 0.1 V across the resistor
xresistor degen vss vss sky130_fd_pr__res_high_po_0p69 l=17.1 $ sets 10 uA in the units at tt, 8.2 kohm
cw_core_p core_p vss 5f
cw_core_n core_n vss 5f

* START-UP
xstart_load kick disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA pull-up at ff and cold
xstart_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ senses nbias, which sits 0.25 V above core_n, to overpower the pull-up at every corner
xstart_reset kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds kick low when disabled
xstart_kick core_p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so core_p is pulled low without a large overshoot

* NBIAS OUTPUT
xsource_nbias nbias core_p vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=2 m=2 ad=2.23 as=2.23 pd=15.98 ps=15.98 $ w trimmed for 10 uA in the NMOS unit
xunit_nbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit NMOS sink
xdecouple_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pF
cw_nbias nbias vss 20f

* PBIAS OUTPUT
xsink_pbias pbias core_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ VDS is only 0.2 V at ss, hence the core_n density
xunit_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ six units for a low pbias impedance
xdecouple_pbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF to vdd, so ring kickback is filtered and VSG holds
cw_pbias pbias vss 20f
.ends bias
