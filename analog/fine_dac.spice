.subckt fine_dac vdd vss en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 iout

* ENABLE
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* UNIT REFERENCE
* The units are long (w=1 l=8) and run near 0.5 uA in moderate inversion, because the
* spread of one unit sets the step at every carry. A unit reads about 1.3 % sigma, so a
* segment carry, which switches 63 units, stays near 0.1 LSB. The output mirror divides the
* sum by 6.5. Every device of m units also gives mult=m, because the PDK draws one mismatch
* sample per instance and scales it by the area times mult, not by m.
xreference reference_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.7 l=4 m=4 mult=4 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ narrower than a pbias unit, trims the full scale
xreference_switch nref en_b reference_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_diode nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=63 mult=63 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 80 pF of unit gates hang on nref, so with the bias enabled together the DAC reaches 99 % after 1.83 us at tt
xreference_clamp nref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STEERING LEVEL
* The dump gate of an off cell is driven to steer, one dump VGS above a copy of sum, so a tail
* sits at the sum level whether its cell is on or off. With a fixed dump gate the tail swung by
* half a volt and a cell turning on drew that charge from sum, which sped the ring up on every
* step that turns a lower cell on. The copy of sum has its own PMOS diode, so the gate charge
* that the drivers draw from steer never reaches sum.
xsteer_sink sum_replica nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=62 mult=62 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_diode sum_replica sum_replica vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one mirror unit, at the mirror density near code 400
xsteer_source steer sum_replica vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four diode units, so steer recovers from a large step within a few ns
xsteer_replica steer steer sum_replica vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=49 mult=49 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the dump density
xsteer_clamp steer en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer_decouple steer vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ keeps the dip of a 144-unit step near 50 mV

* CELLS
* A cell of n units is one device of each kind with m=n, so every unit sees the same drain
* voltages. A code line edge also reaches sum through the switch overlap and channel, and a
* falling line made the ring briefly faster. The cancel device, with drain and source on sum
* and as many units as the switch, is driven by the inverted line and returns that charge.
xdrive_p_t0 t0_b t0 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t0 t0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t0 tail_t0 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t0 sum t0 tail_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t0 vdd t0_b tail_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t0 sum t0_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t1 t1_b t1 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t1 t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t1 tail_t1 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t1 sum t1 tail_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t1 vdd t1_b tail_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t1 sum t1_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t2 t2_b t2 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t2 t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t2 tail_t2 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t2 sum t2 tail_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t2 vdd t2_b tail_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t2 sum t2_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t3 t3_b t3 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t3 t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t3 tail_t3 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t3 sum t3 tail_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t3 vdd t3_b tail_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t3 sum t3_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t4 t4_b t4 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t4 t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t4 tail_t4 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t4 sum t4 tail_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t4 vdd t4_b tail_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t4 sum t4_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t5 t5_b t5 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t5 t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t5 tail_t5 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t5 sum t5 tail_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t5 vdd t5_b tail_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t5 sum t5_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t6 t6_b t6 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t6 t6_b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t6 tail_t6 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t6 sum t6 tail_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t6 vdd t6_b tail_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t6 sum t6_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t7 t7_b t7 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t7 t7_b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t7 tail_t7 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t7 sum t7 tail_t7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t7 vdd t7_b tail_t7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t7 sum t7_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t8 t8_b t8 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t8 t8_b t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t8 tail_t8 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t8 sum t8 tail_t8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t8 vdd t8_b tail_t8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t8 sum t8_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t9 t9_b t9 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t9 t9_b t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t9 tail_t9 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t9 sum t9 tail_t9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t9 vdd t9_b tail_t9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t9 sum t9_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t10 t10_b t10 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t10 t10_b t10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t10 tail_t10 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t10 sum t10 tail_t10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t10 vdd t10_b tail_t10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t10 sum t10_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t11 t11_b t11 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t11 t11_b t11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t11 tail_t11 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t11 sum t11 tail_t11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t11 vdd t11_b tail_t11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t11 sum t11_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t12 t12_b t12 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t12 t12_b t12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t12 tail_t12 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t12 sum t12 tail_t12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t12 vdd t12_b tail_t12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t12 sum t12_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t13 t13_b t13 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t13 t13_b t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t13 tail_t13 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t13 sum t13 tail_t13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t13 vdd t13_b tail_t13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t13 sum t13_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t14 t14_b t14 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t14 t14_b t14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t14 tail_t14 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t14 sum t14 tail_t14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t14 vdd t14_b tail_t14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t14 sum t14_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t15 t15_b t15 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t15 t15_b t15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t15 tail_t15 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t15 sum t15 tail_t15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t15 vdd t15_b tail_t15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t15 sum t15_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t16 t16_b t16 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t16 t16_b t16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t16 tail_t16 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t16 sum t16 tail_t16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t16 vdd t16_b tail_t16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t16 sum t16_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t17 t17_b t17 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t17 t17_b t17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t17 tail_t17 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t17 sum t17 tail_t17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t17 vdd t17_b tail_t17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t17 sum t17_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t18 t18_b t18 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t18 t18_b t18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t18 tail_t18 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t18 sum t18 tail_t18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t18 vdd t18_b tail_t18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t18 sum t18_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t19 t19_b t19 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t19 t19_b t19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t19 tail_t19 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t19 sum t19 tail_t19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t19 vdd t19_b tail_t19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t19 sum t19_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t20 t20_b t20 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t20 t20_b t20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t20 tail_t20 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t20 sum t20 tail_t20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t20 vdd t20_b tail_t20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t20 sum t20_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t21 t21_b t21 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t21 t21_b t21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t21 tail_t21 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t21 sum t21 tail_t21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t21 vdd t21_b tail_t21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t21 sum t21_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t22 t22_b t22 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t22 t22_b t22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t22 tail_t22 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t22 sum t22 tail_t22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t22 vdd t22_b tail_t22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t22 sum t22_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t23 t23_b t23 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t23 t23_b t23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t23 tail_t23 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t23 sum t23 tail_t23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t23 vdd t23_b tail_t23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t23 sum t23_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t24 t24_b t24 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t24 t24_b t24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t24 tail_t24 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t24 sum t24 tail_t24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t24 vdd t24_b tail_t24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t24 sum t24_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t25 t25_b t25 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t25 t25_b t25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t25 tail_t25 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t25 sum t25 tail_t25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t25 vdd t25_b tail_t25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t25 sum t25_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t26 t26_b t26 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t26 t26_b t26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t26 tail_t26 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t26 sum t26 tail_t26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t26 vdd t26_b tail_t26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t26 sum t26_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t27 t27_b t27 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t27 t27_b t27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t27 tail_t27 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t27 sum t27 tail_t27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t27 vdd t27_b tail_t27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t27 sum t27_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t28 t28_b t28 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t28 t28_b t28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t28 tail_t28 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t28 sum t28 tail_t28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t28 vdd t28_b tail_t28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t28 sum t28_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t29 t29_b t29 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t29 t29_b t29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t29 tail_t29 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t29 sum t29 tail_t29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t29 vdd t29_b tail_t29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t29 sum t29_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_t30 t30_b t30 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_t30 t30_b t30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_t30 tail_t30 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_t30 sum t30 tail_t30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_t30 vdd t30_b tail_t30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_t30 sum t30_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_b0 b0_b b0 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_b0 b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_b0 tail_b0 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_b0 sum b0 tail_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_b0 vdd b0_b tail_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_b0 sum b0_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_b1 b1_b b1 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_b1 b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_b1 tail_b1 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_b1 sum b1 tail_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_b1 vdd b1_b tail_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_b1 sum b1_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_b2 b2_b b2 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_b2 b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_b2 tail_b2 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_b2 sum b2 tail_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_b2 vdd b2_b tail_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_b2 sum b2_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_b3 b3_b b3 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_b3 b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_b3 tail_b3 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_b3 sum b3 tail_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_b3 vdd b3_b tail_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_b3 sum b3_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_p_b4 b4_b b4 steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n_b4 b4_b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsource_b4 tail_b4 nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_b4 sum b4 tail_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump_b4 vdd b4_b tail_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcancel_b4 sum b4_b sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OFFSET CELL
* On whenever en is high. It keeps the mirror diode conducting at code 0, where sum would
* otherwise settle on leakage alone.
xsource_offset tail_offset nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_offset sum en tail_offset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT MIRROR
xmirror_diode sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 m=36 mult=36 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short, to keep sum light
xmirror_output iout sum vdd vdd sky130_fd_pr__pfet_01v8 w=8.9 l=0.25 m=5 mult=5 ad=2.581 as=2.581 pd=18.38 ps=18.38 $ 11 % wider than a diode unit, for the current lost at the low VSD under vdd
xmirror_clamp sum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cw_sum sum vss 10f
cw_nref nref vss 20f
cw_steer steer vss 5f
cw_sum_replica sum_replica vss 5f
.ends fine_dac
