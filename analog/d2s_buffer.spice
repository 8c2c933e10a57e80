.subckt d2s_buffer vdd vss en inp inn out

* ENABLE
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT COMPARATOR
* Both inputs drive only NMOS gates, and each node is pulled down by one input and pulled up by a
* mirror of the other. Switching follows the rising edges of inp and inn, so the ring's common
* mode and its rise/fall shape do not move the duty cycle.
xpull_inv first_inv inp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four times minimum area, for duty matching
xsense_inv mirror_inv inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdiode_inv mirror_inv mirror_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ minimum length, so the mirror adds little delay
xsource_inv first_inv mirror_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpull_true first_true inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsense_true mirror_true inp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdiode_true mirror_true mirror_true vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xsource_true first_true mirror_true vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
cw_first_inv first_inv vss 2f
cw_first_true first_true vss 2f

* STANDBY CLAMPS
* A stopped ring leaves both inputs near 0.16 V, where the comparator nodes sit mid-rail and both
* cross-coupled pairs fight, about 0.5 mA a copy. With en low the mirrors are switched off and
* first_inv and first_true are forced to opposite rails, so every later stage agrees with its
* keepers. The output is parked high, because the wide driver PMOS leaks into a low output
* (3.7 uA a copy at ff and 125 C, against 1.26 uA parked high).
xpark_mirror_inv mirror_inv en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_mirror_true mirror_true en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_first_inv first_inv en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_first_true first_true en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND STAGE
xsecond_true_p second_true first_inv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_true_n second_true first_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_inv_p second_inv first_true vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_inv_n second_inv first_true vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep_second_inv_p second_inv second_true vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ keepers at about half the driver narrow the corner spread of duty
xkeep_second_inv_n second_inv second_true vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkeep_second_true_p second_true second_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94
xkeep_second_true_n second_true second_inv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_second_true second_true vss 3f
cw_second_inv second_inv vss 3f

* THIRD STAGE
xthird_inv_p third_inv second_true vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xthird_inv_n third_inv second_true vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthird_true_p third_true second_inv vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xthird_true_n third_true second_inv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeep_third_true_p third_true third_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkeep_third_true_n third_true third_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep_third_inv_p third_inv third_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkeep_third_inv_n third_inv third_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_third_inv third_inv vss 3f
cw_third_true third_true vss 3f

* OUTPUT DRIVER
xdriver_p out third_inv vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ width trimmed to centre the duty between ss and ff
xdriver_n out third_inv vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_out out vss 5f
.ends d2s_buffer
