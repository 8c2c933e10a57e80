.subckt bias vdd vss en pbias nbias

* ENABLE
xinvert_p disable en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_n disable en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclamp_core_p core_p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_core_n core_n disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the decoupling capacitor up in under 100 ns
xclamp_nbias nbias disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_ctat ctat_gate disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BETA MULTIPLIER
xmirror_left core_n core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold, so core_p leaves room for the degenerated side at ss and 1.71 V
xmirror_right core_p core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ deep weak inversion, so the core current goes as 1/R and its TC holds over the resistor corners
xdegenerated degen_drain core_n degen vss sky130_fd_pr__nfet_01v8 w=60 l=4 m=8 mult=8 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ K = 8, about 70 mV across the resistor
xdegen_cascode core_p nbias degen_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds the degenerated drain near 0.6 V, which keeps the core current off vdd
xresistor degen vss vss sky130_fd_pr__res_high_po_0p69 l=15 $ about 7.6 kohm, 70 mV at the core current
cw_core_p core_p vss 5f
cw_core_n core_n vss 5f

* START-UP
xstart_load kick disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA pull-up at ff and cold
xstart_sense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so kick is released only once nbias is near 0.8 V and the core near half its current
xstart_reset kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_kick core_p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so core_p is pulled low without a large overshoot

* The second leg feeds core_n itself. Without it the core filled the 22 pF of sink and
* degenerated gates on core_n from one mirror current and reached its level only 1.3 us after
* en at ff, -40 C, 1.71 V, so the bypass timer opened on a unit current still 20 % low.
xstart_core_load core_kick disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_core_sense core_kick core_n vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ a quarter of the diode, so it outpulls the load once the core passes about 4 uA
xstart_core_reset core_kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstart_core_kick vdd core_kick core_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_core_kick core_kick vss 2f

* NBIAS OUTPUT
xsource_nbias nbias core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit_nbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecouple_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
cw_nbias nbias vss 20f

* CTAT CURRENT
* The follower holds the VGS of a wide NMOS across its own resistor, so this branch falls with
* temperature while the beta multiplier's rises. The weighting of the two sets the ring's
* temperature coefficient, and each share is trimmed by its own device count or length.
xctat_source ctat_gate core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xctat_sense ctat_gate ctat_foot vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so its VGS falls with temperature as in weak inversion
xctat_follow pbias ctat_gate ctat_foot vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xctat_resistor ctat_foot vss vss sky130_fd_pr__res_high_po_0p69 l=28.2 $ about 14 kohm, its length and the PTAT share set how fast the ring rises with temperature
xctat_compensation ctat_gate vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ about 1.6 pF, makes ctat_gate the dominant pole of the follower loop
cw_ctat_gate ctat_gate vss 5f

* SUPPLY TRIM
* A resistor from vdd feeds ctat_foot, and the follower gives up that current, so a unit on
* pbias falls by about 1.2 % per 100 mV of vdd instead of rising by 0.4 %. Without it the
* header chain and the DAC output mirror, whose drains follow vdd, raised the ring current
* by 1.2 % (band 31, fine 0) to 1.7 % (band 0, fine 1023) per 100 mV.
xtrim_switch trim_top disable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim_resistor trim_top ctat_foot vss sky130_fd_pr__res_high_po_0p35 l=112 $ about 115 kohm, 11 uA at tt

* PBIAS OUTPUT
* pbias carries the sum of both branches less the trim current, in five units. The units are
* low-threshold PMOS at W/L 6, so pbias stays 0.8 V or more above vss and every NMOS below a
* unit is saturated at 1.71 V.
xsink_pbias sink_drain core_n vss vss sky130_fd_pr__nfet_01v8 w=49.7 l=4 m=3 mult=3 ad=14.413 as=14.413 pd=99.98 ps=99.98 $ PTAT share, 2.5 core currents
xsink_cascode pbias nbias sink_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 m=5 mult=5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdecouple_pbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF to vdd, so ring kickback is filtered and VSG holds
cw_pbias pbias vss 20f
.ends bias
