Controller co-simulation cost with no analog load

* written by loop_behavioural.py --cost: stop_time, with_controller and the
* register_bus model
.include cost_stimulus.spice

.options method=trap minbreak=0.1p
.tran 5p {stop_time} 0 20p

vreference ref 0 pulse(0 1.8 0 50p 50p 12.45n 25n)
rreference ref 0 1k
aclock [ref] [ref_clk] cost_input

* DETECTOR STAND-IN
* early toggles every reference cycle, so the gears see both signs
adetector early_b ref_clk NULL NULL early early_b cost_flop

abus [rst_n reg_write reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9
+ reg_wdata8 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1
+ reg_wdata0] register_bus

.if (with_controller == 1)
acontroller [rst_n ref_clk early reg_write
+ reg_addr3 reg_addr2 reg_addr1 reg_addr0 reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12
+ reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [bias_en ring_en
+ band4 band3 band2 band1 band0 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 sel1 sel0 div_sync
+ lock loss_of_lock cal_fail gear1 gear0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 rdata15 rdata14 rdata13 rdata12 rdata11 rdata10 rdata9 rdata8 rdata7 rdata6
+ rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 integral11 integral10 integral9 integral8
+ integral7 integral6 integral5 integral4 integral3 integral2 integral1 integral0 window5
+ window4 window3 window2 window1 window0] controller_model
.endif

.model cost_input adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model cost_flop d_dff clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model controller_model d_cosim simulation="ivlng" sim_args=["build/cosim/controller.vvp"] delay=300p

.control
set num_threads=1
run
rusage trantime
.endc

.end
