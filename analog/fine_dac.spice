.subckt fine_dac vdd vss en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 iout

* ENABLE
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter, light load
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverter, light load

* UNIT REFERENCE
* 40 uA into 760 units gives the 53 nA unit. The large reference current is there for speed:
* nref carries the gates of all 1815 units and must recover from switching kicks in a few ns.
xreference reference_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit sources, 40 uA
xreference_switch nref en_b reference_drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with the ring
xreference_diode nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=760 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 760 units, same as the cell sources
xreference_clamp nref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds every cell off

* STEERING LEVEL
* A cell that is off steers its unit current to vdd through a dump device whose gate sits at
* steer. The source then never leaves saturation, so switching does not kick nref.
xsteer_unit steer pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit source, 10 uA
xsteer_diode steer steer vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ near 0.9 V, below sum by less than a switch VGS
xsteer_clamp steer en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off with the ring

* CELLS
* Unit: source w=0.5 l=1, switch and dump w=0.42 l=0.15. A cell of n units is one device of each
* with m=n, so every unit sees the same drain voltages and the code stays linear.
xsource_t0 tail_t0 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t0 sum t0 tail_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t0 vdd steer tail_t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t1 tail_t1 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t1 sum t1 tail_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t1 vdd steer tail_t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t2 tail_t2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t2 sum t2 tail_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t2 vdd steer tail_t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t3 tail_t3 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t3 sum t3 tail_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t3 vdd steer tail_t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t4 tail_t4 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t4 sum t4 tail_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t4 vdd steer tail_t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t5 tail_t5 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t5 sum t5 tail_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t5 vdd steer tail_t5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t6 tail_t6 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t6 sum t6 tail_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t6 vdd steer tail_t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t7 tail_t7 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t7 sum t7 tail_t7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t7 vdd steer tail_t7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t8 tail_t8 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t8 sum t8 tail_t8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t8 vdd steer tail_t8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t9 tail_t9 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t9 sum t9 tail_t9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t9 vdd steer tail_t9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t10 tail_t10 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t10 sum t10 tail_t10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t10 vdd steer tail_t10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t11 tail_t11 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t11 sum t11 tail_t11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t11 vdd steer tail_t11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t12 tail_t12 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t12 sum t12 tail_t12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t12 vdd steer tail_t12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t13 tail_t13 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t13 sum t13 tail_t13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t13 vdd steer tail_t13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t14 tail_t14 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t14 sum t14 tail_t14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t14 vdd steer tail_t14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t15 tail_t15 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t15 sum t15 tail_t15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t15 vdd steer tail_t15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t16 tail_t16 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t16 sum t16 tail_t16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t16 vdd steer tail_t16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t17 tail_t17 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t17 sum t17 tail_t17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t17 vdd steer tail_t17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t18 tail_t18 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t18 sum t18 tail_t18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t18 vdd steer tail_t18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t19 tail_t19 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t19 sum t19 tail_t19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t19 vdd steer tail_t19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t20 tail_t20 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t20 sum t20 tail_t20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t20 vdd steer tail_t20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t21 tail_t21 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t21 sum t21 tail_t21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t21 vdd steer tail_t21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t22 tail_t22 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t22 sum t22 tail_t22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t22 vdd steer tail_t22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t23 tail_t23 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t23 sum t23 tail_t23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t23 vdd steer tail_t23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t24 tail_t24 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t24 sum t24 tail_t24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t24 vdd steer tail_t24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t25 tail_t25 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t25 sum t25 tail_t25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t25 vdd steer tail_t25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t26 tail_t26 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t26 sum t26 tail_t26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t26 vdd steer tail_t26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t27 tail_t27 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t27 sum t27 tail_t27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t27 vdd steer tail_t27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t28 tail_t28 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t28 sum t28 tail_t28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t28 vdd steer tail_t28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t29 tail_t29 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t29 sum t29 tail_t29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t29 vdd steer tail_t29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_t30 tail_t30 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_t30 sum t30 tail_t30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_t30 vdd steer tail_t30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xsource_b0 tail_b0 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 units
xswitch_b0 sum b0 tail_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 units
xdump_b0 vdd steer tail_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 units
xsource_b1 tail_b1 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 units
xswitch_b1 sum b1 tail_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units
xdump_b1 vdd steer tail_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units
xsource_b2 tail_b2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 units
xswitch_b2 sum b2 tail_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 units
xdump_b2 vdd steer tail_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 units
xsource_b3 tail_b3 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 units
xswitch_b3 sum b3 tail_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units
xdump_b3 vdd steer tail_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units
xsource_b4 tail_b4 nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 units
xswitch_b4 sum b4 tail_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 units
xdump_b4 vdd steer tail_b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 units
* The offset cell is on whenever en is high. It keeps the mirror diode conducting at code 0,
* where the sum node would otherwise settle on leakage alone.
xsource_offset tail_offset nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 32 units
xswitch_offset sum en tail_offset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
xdump_offset vdd steer tail_offset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units

* OUTPUT MIRROR
xmirror_diode sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 m=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ short for a sum node pole near 5 ns
xmirror_output iout sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 m=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gain 5/3, W/L 32 per unit so it saturates above vring at ss
xmirror_clamp sum en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror off with the ring

* WIRE LOADS
cw_sum sum vss 10f
cw_nref nref vss 10f
cw_steer steer vss 5f
.ends fine_dac
