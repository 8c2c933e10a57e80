.subckt strongarm_bbpd vdd vss clk inp inn early late

* CLOCK BUFFER
xclock_bn clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same pin load as inp and inn
xclock_bp clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xclock_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xclock_p clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36

* LATCH ENABLE
* The foot devices turn on some gate delays after the clock net, once the inputs have turned, and
* turn off one gate after clk falls.
xdelay_n delayed_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdelay_p delayed_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xgate_na enable clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgate_nb enable delayed_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgate_pa gate_stack clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36 $ wide stacked pull-up sets the enable delay
xgate_pb enable delayed_b gate_stack vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xfoot_p drain_p enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot_n drain_n enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DATA DELAY
* Four stages delay the data by the clock path plus the aperture of the latch, so the decision
* flips where clk and fb cross at the pins. Stages two to four carry most of the offset mismatch,
* so they are twice minimum width.
xfb1_n fb1 inp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xfb1_p fb1 inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xfb2_n fb2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ length centres the offset over the corners
xfb2_p fb2 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfb3_n fb3 fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb3_p fb3 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfb4_n data_p fb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb4_p data_p fb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.6 times the pull-down for equal edges
xfbb1_n fbb1 inn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xfbb1_p fbb1 inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xfbb2_n fbb2 fbb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbb2_p fbb2 fbb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfbb3_n fbb3 fbb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbb3_p fbb3 fbb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfbb4_n data_n fbb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbb4_p data_n fbb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DATA ALIGNER
* Cross-coupled inverters hold the crossing of data_p and data_n near mid-rail. Without them the
* pair sees both gates low for 15 ps at each fb edge and the aperture moves with the corner.
xalign_pn data_p data_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xalign_pp data_p data_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xalign_nn data_n data_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xalign_np data_n data_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* STRONGARM LATCH
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ strong tail keeps the aperture short
xinput_p drain_p data_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ area for matching
xinput_n drain_n data_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcross_np set_b reset_b drain_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_nn reset_b set_b drain_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_pp set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcross_pn reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge_sp set_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, with half a reference period to precharge
xprecharge_sn reset_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_dp drain_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprecharge_dn drain_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT INVERTERS
xset_n set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold ignores the common dip
xset_p set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* Precharge brings set and reset low together, and the NOR latch then holds the decision.
xearly_nr early reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xearly_nl early late vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xearly_pr early_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xearly_pl early late early_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlate_ns late set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlate_ne late early vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlate_ps late_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xlate_pe late early late_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* WIRE LOADS
cw_clock clock vss 2f
cw_data_p data_p vss 1f
cw_data_n data_n vss 1f
cw_set_b set_b vss 1f
cw_reset_b reset_b vss 1f
cw_early early vss 2f
cw_late late vss 2f
.ends
