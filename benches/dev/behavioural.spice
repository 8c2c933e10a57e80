* BIAS
.subckt bias vdd vss en pbias nbias
bpbias pbias_src vss v = v(vdd,vss) - 0.7*0.5*(1+tanh(40*(v(en,vss)/v(vdd,vss)-0.5)))
bnbias nbias_src vss v = 0.7*0.5*(1+tanh(40*(v(en,vss)/v(vdd,vss)-0.5)))
rpbias pbias_src pbias 1k
rnbias nbias_src nbias 1k
cpbias pbias vdd 1p
cnbias nbias vss 1p
.ends

* FINE DAC
* 100 nA a step on top of the ring's own 969.2 uA, so one step moves the ring
* by about 98 ppm near code 530
.subckt fine_dac vdd vss en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 iout
bcode code vss v = 32*(0.5*(1+tanh(40*(v(t0,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t1,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t2,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t3,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t4,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t5,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t6,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t7,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t8,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t9,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t10,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t11,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t12,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t13,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t14,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t15,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t16,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t17,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t18,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t19,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t20,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t21,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t22,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t23,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t24,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t25,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t26,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t27,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t28,vss)/v(vdd,vss)-0.5))) + 0.5*(1+tanh(40*(v(t29,vss)/v(vdd,vss)-0.5)))
+   + 0.5*(1+tanh(40*(v(t30,vss)/v(vdd,vss)-0.5))))
+ + 1*0.5*(1+tanh(40*(v(b0,vss)/v(vdd,vss)-0.5))) + 2*0.5*(1+tanh(40*(v(b1,vss)/v(vdd,vss)-0.5)))
+   + 4*0.5*(1+tanh(40*(v(b2,vss)/v(vdd,vss)-0.5))) + 8*0.5*(1+tanh(40*(v(b3,vss)/v(vdd,vss)-0.5)))
+   + 16*0.5*(1+tanh(40*(v(b4,vss)/v(vdd,vss)-0.5)))
bdac vdd iout i = 100n * v(code) * 0.5*(1+tanh(40*(v(en,vss)/v(vdd,vss)-0.5))) * (v(vdd,pbias) > 0.35)
.ends

* DCO CORE
* The ring supply node is a 1 kohm load, and the frequency follows its
* voltage. Band 16 at code 530 runs at 800 MHz, and each band step scales the
* capacitance by 7.1 % of band 0. The phase node counts cycles, and its 1 Tohm
* leak only gives it a DC path.
.subckt dco_core vdd vss en pbias vring band0 band1 band2 band3 band4
+ r0p r0n r1p r1n r2p r2n r3p r3n
bsupply vdd vring i = 969.2u * 0.5*(1+tanh(40*(v(en,vss)/v(vdd,vss)-0.5))) * (v(vdd,pbias) > 0.35)
rring vring vss 1k
cring vring vss 0.2p
bband band vss v = 1*0.5*(1+tanh(40*(v(band0,vss)/v(vdd,vss)-0.5))) + 2*0.5*(1+tanh(40*(v(band1,vss)/v(vdd,vss)-0.5)))
+   + 4*0.5*(1+tanh(40*(v(band2,vss)/v(vdd,vss)-0.5)))
+   + 8*0.5*(1+tanh(40*(v(band3,vss)/v(vdd,vss)-0.5)))
+   + 16*0.5*(1+tanh(40*(v(band4,vss)/v(vdd,vss)-0.5)))
bphase vss phase i = 1n * 800e6 * v(vring,vss) / 1.0222 * (1 + 16*0.071) / (1 + v(band)*0.071)
cphase phase vss 1n
rphase phase vss 1T
br0p r0p vss v = v(vdd,vss) * 0.5 * (1 - tanh(20*cos(2*pi*v(phase))))
br0n r0n vss v = v(vdd,vss) * 0.5 * (1 + tanh(20*cos(2*pi*v(phase))))
br1p r1p vss v = v(vdd,vss) * 0.5 * (1 - tanh(20*cos(2*pi*(v(phase) - 0.125))))
br1n r1n vss v = v(vdd,vss) * 0.5 * (1 + tanh(20*cos(2*pi*(v(phase) - 0.125))))
br2p r2p vss v = v(vdd,vss) * 0.5 * (1 - tanh(20*cos(2*pi*(v(phase) - 0.25))))
br2n r2n vss v = v(vdd,vss) * 0.5 * (1 + tanh(20*cos(2*pi*(v(phase) - 0.25))))
br3p r3p vss v = v(vdd,vss) * 0.5 * (1 - tanh(20*cos(2*pi*(v(phase) - 0.375))))
br3n r3n vss v = v(vdd,vss) * 0.5 * (1 + tanh(20*cos(2*pi*(v(phase) - 0.375))))
.ends

* BUFFERS
* The 1 kohm, 10 fF output keeps the edge finite, so the time step shrinks
* around each crossing that a bridge has to see.
.subckt d2s_buffer vdd vss inp inn out
bout drive vss v = v(vdd,vss) * 0.5 * (1 + tanh(10*v(inp,inn)/v(vdd,vss)))
rout drive out 1k
cw_out out vss 10f
.ends

.subckt ref_buffer vdd vss in out
bout drive vss v = v(vdd,vss) * 0.5 * (1 + tanh(20*(v(in,vss)/v(vdd,vss) - 0.5)))
rout drive out 1k
cw_out out vss 10f
.ends

* DIVIDER
.subckt tspc_div2 vdd vss clk out
aclock [clk] [clock] div2_input
aflop toggle clock NULL NULL state toggle div2_flop
aout [state] [out] div2_output
.model div2_input adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model div2_flop d_dff clk_delay=40p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model div2_output dac_bridge out_low=0 out_high=1.8 t_rise=30p t_fall=30p
.ends

* Johnson counter of N/4 stages from the prescaled clock. sync clears it to
* the start of the low half, and fb rises on the N/4-th clock after release.
.subckt div_counter vdd vss clk sel0 sel1 sync fb fbb
ainputs [clk sel0 sel1 sync] [clock select0 select1 clear] counter_input
astage0 first clock NULL clear q0 qb0 counter_flop
astage1 q0 clock NULL clear q1 qb1 counter_flop
astage2 q1 clock NULL clear q2 qb2 counter_flop
astage3 q2 clock NULL clear q3 qb3 counter_flop
astage4 q3 clock NULL clear q4 qb4 counter_flop
anot0 select0 select0_b counter_gate_inv
anot1 select1 select1_b counter_gate_inv
apick10 [select1 q4] pick10 counter_and
apick8 [select1_b select0 q3] pick8 counter_and
apick6 [select1_b select0_b q2] pick6 counter_and
alast [pick10 pick8 pick6] last counter_or
afirst last first counter_gate_inv
aout [last first] [fb fbb] counter_output
.model counter_input adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model counter_flop d_dff clk_delay=40p set_delay=1p reset_delay=40p rise_delay=1p fall_delay=1p
.model counter_gate_inv d_inverter rise_delay=10p fall_delay=10p
.model counter_and d_and rise_delay=10p fall_delay=10p
.model counter_or d_or rise_delay=10p fall_delay=10p
.model counter_output dac_bridge out_low=0 out_high=1.8 t_rise=30p t_fall=30p
.ends

* DETECTOR
* fb is sampled on the rising reference edge and held, so early is high when
* the feedback edge came first
.subckt strongarm_bbpd vdd vss clk inp inn early late
aclock [clk] [clock] bbpd_clock
adata [%vd(inp inn)] [data] bbpd_data
aflop data clock NULL NULL decision decision_b bbpd_flop
aout [decision decision_b] [early late] bbpd_output
.model bbpd_clock adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model bbpd_data adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model bbpd_flop d_dff clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model bbpd_output dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
.ends
