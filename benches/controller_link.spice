.subckt controller_link vdd vss ref_clk early fb rst_n reg_write reg_addr0 reg_addr1 reg_addr2 reg_addr3
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_wdata8 reg_wdata9 reg_wdata10 reg_wdata11 reg_wdata12 reg_wdata13 reg_wdata14
+ reg_wdata15 bias_en ring_en band0 band1 band2 band3 band4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 b0
+ b1 b2 b3 b4 sel0 sel1 div_sync lock loss_of_lock cal_fail gear0 gear1 fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ integral0 integral1 integral2 integral3 integral4 integral5 integral6 integral7 integral8
+ integral9 integral10 integral11 window0 window1 window2 window3 window4 window5
+ state0 state1 state2 state3 band_step0 band_step1 band_step2 band_step3 band_step4
+ band_step5 band_step6 supply=1.8

* INPUT CELLS
* An adc_bridge draws no current, so the clock and detector inputs are
* loaded by the cells that receive them on silicon and bridged behind them.
xinputs vdd vss ref_clk early fb ref_clk_cell early_cell fb_cell controller_inputs
ainput [ref_clk_cell early_cell fb_cell] [ref_clk_d early_d fb_d] link_input

* CONTROLLER
* d_cosim maps its vectors onto the ports of controller_cosim in declaration
* order, MSB first
acontroller [rst_n ref_clk_d early_d fb_d reg_write
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0 reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12
+ reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [bias_en_d ring_en_d
+ band4_d band3_d band2_d band1_d band0_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d
+ t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d
+ t5_d t4_d t3_d t2_d t1_d t0_d b4_d b3_d b2_d b1_d b0_d sel1_d sel0_d div_sync_d lock_d
+ loss_of_lock_d cal_fail_d gear1_d gear0_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d
+ fine3_d fine2_d fine1_d fine0_d rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ integral11_d integral10_d integral9_d integral8_d integral7_d integral6_d integral5_d
+ integral4_d integral3_d integral2_d integral1_d integral0_d window5_d window4_d window3_d
+ window2_d window1_d window0_d state3_d state2_d state1_d state0_d band_step6_d band_step5_d
+ band_step4_d band_step3_d band_step2_d band_step1_d band_step0_d] controller_model

* DRIVERS
adrive [bias_en_d ring_en_d
+ band4_d band3_d band2_d band1_d band0_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d
+ t21_d t20_d t19_d t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d
+ t5_d t4_d t3_d t2_d t1_d t0_d b4_d b3_d b2_d b1_d b0_d sel1_d sel0_d div_sync_d]
+ [bias_en_a ring_en_a
+ band4_a band3_a band2_a band1_a band0_a t30_a t29_a t28_a t27_a t26_a t25_a t24_a t23_a t22_a
+ t21_a t20_a t19_a t18_a t17_a t16_a t15_a t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a
+ t5_a t4_a t3_a t2_a t1_a t0_a b4_a b3_a b2_a b1_a b0_a sel1_a sel0_a div_sync_a] link_output
xbias_en bias_en_a vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xring_en ring_en_a vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_2
xband4 band4_a vss vss vdd vdd band4 sky130_fd_sc_hd__buf_2
xband3 band3_a vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xband2 band2_a vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xband1 band1_a vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xband0 band0_a vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2
xt30 t30_a vss vss vdd vdd t30 sky130_fd_sc_hd__buf_2
xt29 t29_a vss vss vdd vdd t29 sky130_fd_sc_hd__buf_2
xt28 t28_a vss vss vdd vdd t28 sky130_fd_sc_hd__buf_2
xt27 t27_a vss vss vdd vdd t27 sky130_fd_sc_hd__buf_2
xt26 t26_a vss vss vdd vdd t26 sky130_fd_sc_hd__buf_2
xt25 t25_a vss vss vdd vdd t25 sky130_fd_sc_hd__buf_2
xt24 t24_a vss vss vdd vdd t24 sky130_fd_sc_hd__buf_2
xt23 t23_a vss vss vdd vdd t23 sky130_fd_sc_hd__buf_2
xt22 t22_a vss vss vdd vdd t22 sky130_fd_sc_hd__buf_2
xt21 t21_a vss vss vdd vdd t21 sky130_fd_sc_hd__buf_2
xt20 t20_a vss vss vdd vdd t20 sky130_fd_sc_hd__buf_2
xt19 t19_a vss vss vdd vdd t19 sky130_fd_sc_hd__buf_2
xt18 t18_a vss vss vdd vdd t18 sky130_fd_sc_hd__buf_2
xt17 t17_a vss vss vdd vdd t17 sky130_fd_sc_hd__buf_2
xt16 t16_a vss vss vdd vdd t16 sky130_fd_sc_hd__buf_2
xt15 t15_a vss vss vdd vdd t15 sky130_fd_sc_hd__buf_2
xt14 t14_a vss vss vdd vdd t14 sky130_fd_sc_hd__buf_2
xt13 t13_a vss vss vdd vdd t13 sky130_fd_sc_hd__buf_2
xt12 t12_a vss vss vdd vdd t12 sky130_fd_sc_hd__buf_2
xt11 t11_a vss vss vdd vdd t11 sky130_fd_sc_hd__buf_2
xt10 t10_a vss vss vdd vdd t10 sky130_fd_sc_hd__buf_2
xt9 t9_a vss vss vdd vdd t9 sky130_fd_sc_hd__buf_2
xt8 t8_a vss vss vdd vdd t8 sky130_fd_sc_hd__buf_2
xt7 t7_a vss vss vdd vdd t7 sky130_fd_sc_hd__buf_2
xt6 t6_a vss vss vdd vdd t6 sky130_fd_sc_hd__buf_2
xt5 t5_a vss vss vdd vdd t5 sky130_fd_sc_hd__buf_2
xt4 t4_a vss vss vdd vdd t4 sky130_fd_sc_hd__buf_2
xt3 t3_a vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2
xt2 t2_a vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt1 t1_a vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt0 t0_a vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xb4 b4_a vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xb3 b3_a vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xb2 b2_a vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xb1 b1_a vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xb0 b0_a vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xsel1 sel1_a vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel0 sel0_a vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xdiv_sync div_sync_a vss vss vdd vdd div_sync sky130_fd_sc_hd__buf_2

* MONITORS
amonitor [lock_d loss_of_lock_d cal_fail_d gear1_d gear0_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [lock loss_of_lock cal_fail gear1 gear0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] link_output
astate [integral11_d integral10_d integral9_d integral8_d integral7_d integral6_d integral5_d
+ integral4_d integral3_d integral2_d integral1_d integral0_d window5_d window4_d window3_d
+ window2_d window1_d window0_d]
+ [integral11 integral10 integral9 integral8 integral7 integral6 integral5 integral4 integral3
+ integral2 integral1 integral0 window5 window4 window3 window2 window1 window0] link_output
aprogress [state3_d state2_d state1_d state0_d band_step6_d band_step5_d band_step4_d band_step3_d
+ band_step2_d band_step1_d band_step0_d]
+ [state3 state2 state1 state0 band_step6 band_step5 band_step4 band_step3 band_step2 band_step1
+ band_step0] link_output

* The adc_bridge reports a crossing at the first time point after it, so an
* input edge can move by up to one time step. The d_cosim delay stands for the
* flop clock-to-output, and the path is relative to the directory that ngspice
* runs in.
.model link_input adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p
.model link_output dac_bridge out_low=0 out_high={supply} t_rise=100p t_fall=100p
.model controller_model d_cosim simulation="ivlng" sim_args=["build/cosim/controller.vvp"] delay=300p
.ends

.subckt controller_inputs vdd vss ref_clk early fb ref_clk_cell early_cell fb_cell
xref_clk_root ref_clk vss vss vdd vdd ref_clk_cell sky130_fd_sc_hd__clkbuf_4
xearly_input early vss vss vdd vdd early_cell sky130_fd_sc_hd__buf_1
xfb_root fb vss vss vdd vdd fb_cell sky130_fd_sc_hd__clkbuf_1
.ends
