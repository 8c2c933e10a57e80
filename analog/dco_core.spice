.subckt dco_core vdd vss en pbias vring band0 band1 band2 band3 band4 r0p r0n r1p r1n r2p r2n r3p r3n

* ENABLE
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HEADER BIAS
xheader_unit header_unit_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 m=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xheader_unit_switch header_reference en_b header_unit_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheader_reference header_reference header_reference vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, for low flicker
xheader_reference_clamp header_reference en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sink off
xheader_sink header_source header_reference vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 120 uA, l=6 so its drain swing with vdd moves the ring by under 1 % per 100 mV
xheader_diode header_source header_source vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 m=6 ad=20.88 as=20.88 pd=144.58 ps=144.58

* HEADER FILTER
* The gate is filtered well below 1 MHz, because low-frequency noise of the bias chain
* otherwise sets the phase noise of the ring. Its time constant is near 1 us, so a
* switch shorts the resistor for a microsecond or more after en rises.
xfilter_resistor header_source header_gate vss sky130_fd_pr__res_high_po_0p35 l=30 $ about 30 kohm, a corner near 170 kHz with the gate, sized so that L(1 MHz) sits near -92 dBc/Hz
xfilter_bypass header_source bypass header_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS, since the gate sits 0.6 to 1.1 V above vss, where a PMOS switch is nearly off
xfilter_cap header_gate vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3 pF beside some 29 pF of header gate
xheader_gate_clamp header_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the filter when en is low

* BYPASS TIMER
* The timer charges from a copy of the header diode, so it starts only once the bias chain
* carries current, and it starts from vss after power-up as after en rises.
xtimer_reset timer en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the timer at vss while en is low
xtimer_source timer header_source vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.14 to 0.16 uA on average from the enables to the trip
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 0.27 pF, the bypass opens 1.1 to 1.7 us after the enables (1.5 us at tt)
xbypass_p_en bypass_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor of en_b and timer
xbypass_p_timer bypass timer bypass_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor of en_b and timer
xbypass_n_en bypass en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of en_b and timer
xbypass_n_timer bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor of en_b and timer

* RING CURRENT SOURCE
xheader vring header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 m=24 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 480 uA at a diode ratio of 4, W/L 24 for a VDSAT near 0.13 V, l=3 to hold the current as vdd moves

* BANK SWITCH LOW LEVEL
* An open switch gate sits at bank_low rather than vss. The switch then sinks a mirrored
* 0.2 uA per um, which pins the floating bottom plate within 20 ns of a band change.
* With the gate at vss the plate drifted for microseconds on junction leakage.
xbank_low_unit bank_low pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbank_low_reference bank_low bank_low vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 um at the switch length, 0.2 uA per um
xbank_low_decouple bank_low vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ absorbs the switch gate charge of a band change

* BAND DRIVERS
xband0_invert_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband0_invert_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband0_drive_p band0_gate band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband0_drive_n band0_gate band0_b bank_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband1_invert_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband1_invert_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband1_drive_p band1_gate band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband1_drive_n band1_gate band1_b bank_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband2_invert_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband2_invert_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband2_drive_p band2_gate band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband2_drive_n band2_gate band2_b bank_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband3_invert_p band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband3_invert_n band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband3_drive_p band3_gate band3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband3_drive_n band3_gate band3_b bank_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xband4_invert_p band4_b band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xband4_invert_n band4_b band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xband4_drive_p band4_gate band4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xband4_drive_n band4_gate band4_b bank_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGES
* Stage 0 takes stage 3 crossed, which closes one loop of eight inverters. Its DC latch, with
* rkp equal to rkn, is broken only by the cross-coupled pairs, so the pairs are kept at half
* the main inverter. The dco_start bench starts the ring from that latch.
xstage0_main_p_n r0p r3n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ minimum length, band 0 needs the speed at ss
xstage0_main_p_p r0p r3n vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage0_main_n_n r0n r3p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage0_main_n_p r0n r3p vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage0_cross_p_n r0p r0n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage0_cross_p_p r0p r0n vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage0_cross_n_n r0n r0p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage0_cross_n_p r0n r0p vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage1_main_p_n r1p r0p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage1_main_p_p r1p r0p vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage1_main_n_n r1n r0n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage1_main_n_p r1n r0n vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage1_cross_p_n r1p r1n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage1_cross_p_p r1p r1n vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage1_cross_n_n r1n r1p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage1_cross_n_p r1n r1p vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage2_main_p_n r2p r1p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage2_main_p_p r2p r1p vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage2_main_n_n r2n r1n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage2_main_n_p r2n r1n vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage2_cross_p_n r2p r2n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage2_cross_p_p r2p r2n vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage2_cross_n_n r2n r2p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage2_cross_n_p r2n r2p vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage3_main_p_n r3p r2p vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage3_main_p_p r3p r2p vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage3_main_n_n r3n r2n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage3_main_n_p r3n r2n vring vring sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage3_cross_p_n r3p r3n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage3_cross_p_p r3p r3n vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xstage3_cross_n_n r3n r3p vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xstage3_cross_n_p r3n r3p vring vring sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* FIXED CAPACITANCE
* A fixed MIM load on every node follows the same cap corner as the bank, which keeps the
* bank ratio at ss closer to the one at ff than a ring of the same speed with longer devices.
* It also sets where the coarse range sits between the two band ends. At 1.55 um band 0 at
* ss, -40 C and band 31 at ff, 125 C keep about equal margins to 800 and 480 MHz, band 0 the
* larger, because extraction will slow the ring and the load then shrinks.
xfixed_r0p r0p vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 $ about 6 fF
xfixed_r0n r0n vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xfixed_r1p r1p vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xfixed_r1n r1n vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xfixed_r2p r2p vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xfixed_r2n r2n vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xfixed_r3p r3p vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55
xfixed_r3n r3n vss sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55

* BANK
* Every bit is built from one 1.1 um x 1.1 um unit, so the bits stay binary at every cap corner.
* The unit is sized for band 31 at fine 0 to reach 440 MHz at ff, 125 C, with low passives. Band 0
* hardly sees it, because an open switch's junction is in series with the unit. Switches above
* bit 1 are narrower than the unit scaling, because their off-state junction sets the speed of
* band 0. Bit 4 still reaches about 20 ps of RC.
xcap_r0p_0 r0p bank_r0p_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r0p_0 bank_r0p_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r0p_1 r0p bank_r0p_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r0p_1 bank_r0p_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r0p_2 r0p bank_r0p_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r0p_2 bank_r0p_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r0p_3 r0p bank_r0p_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r0p_3 bank_r0p_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r0p_4 r0p bank_r0p_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r0p_4 bank_r0p_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcap_r0n_0 r0n bank_r0n_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r0n_0 bank_r0n_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r0n_1 r0n bank_r0n_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r0n_1 bank_r0n_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r0n_2 r0n bank_r0n_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r0n_2 bank_r0n_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r0n_3 r0n bank_r0n_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r0n_3 bank_r0n_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r0n_4 r0n bank_r0n_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r0n_4 bank_r0n_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcap_r1p_0 r1p bank_r1p_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r1p_0 bank_r1p_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r1p_1 r1p bank_r1p_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r1p_1 bank_r1p_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r1p_2 r1p bank_r1p_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r1p_2 bank_r1p_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r1p_3 r1p bank_r1p_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r1p_3 bank_r1p_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r1p_4 r1p bank_r1p_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r1p_4 bank_r1p_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcap_r1n_0 r1n bank_r1n_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r1n_0 bank_r1n_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r1n_1 r1n bank_r1n_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r1n_1 bank_r1n_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r1n_2 r1n bank_r1n_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r1n_2 bank_r1n_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r1n_3 r1n bank_r1n_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r1n_3 bank_r1n_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r1n_4 r1n bank_r1n_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r1n_4 bank_r1n_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcap_r2p_0 r2p bank_r2p_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r2p_0 bank_r2p_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r2p_1 r2p bank_r2p_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r2p_1 bank_r2p_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r2p_2 r2p bank_r2p_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r2p_2 bank_r2p_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r2p_3 r2p bank_r2p_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r2p_3 bank_r2p_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r2p_4 r2p bank_r2p_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r2p_4 bank_r2p_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcap_r2n_0 r2n bank_r2n_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r2n_0 bank_r2n_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r2n_1 r2n bank_r2n_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r2n_1 bank_r2n_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r2n_2 r2n bank_r2n_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r2n_2 bank_r2n_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r2n_3 r2n bank_r2n_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r2n_3 bank_r2n_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r2n_4 r2n bank_r2n_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r2n_4 bank_r2n_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcap_r3p_0 r3p bank_r3p_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r3p_0 bank_r3p_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r3p_1 r3p bank_r3p_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r3p_1 bank_r3p_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r3p_2 r3p bank_r3p_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r3p_2 bank_r3p_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r3p_3 r3p bank_r3p_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r3p_3 bank_r3p_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r3p_4 r3p bank_r3p_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r3p_4 bank_r3p_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xcap_r3n_0 r3n bank_r3n_0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xswitch_r3n_0 bank_r3n_0 band0_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r3n_1 r3n bank_r3n_1 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=2
xswitch_r3n_1 bank_r3n_1 band1_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_r3n_2 r3n bank_r3n_2 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=4
xswitch_r3n_2 bank_r3n_2 band2_gate vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap_r3n_3 r3n bank_r3n_3 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=8
xswitch_r3n_3 bank_r3n_3 band3_gate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xcap_r3n_4 r3n bank_r3n_4 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=16
xswitch_r3n_4 bank_r3n_4 band4_gate vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98

* WIRE LOADS
cw_r0p r0p vss 6f
cw_r0n r0n vss 6f
cw_r1p r1p vss 6f
cw_r1n r1n vss 6f
cw_r2p r2p vss 6f
cw_r2n r2n vss 6f
cw_r3p r3p vss 6f
cw_r3n r3n vss 6f
cw_vring vring vss 20f
cw_header_gate header_gate vss 10f
cw_bank_low bank_low vss 5f
.ends dco_core
