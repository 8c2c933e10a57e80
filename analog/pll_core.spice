.subckt pll_core vdd vss ref_in bias_en ring_en band0 band1 band2 band3 band4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 sel0 sel1 div_sync
+ clk_out ref_clk early fb

* BIAS AND OSCILLATOR
xbias vdd vss bias_en pbias nbias bias
xdco vdd vss ring_en pbias vring band0 band1 band2 band3 band4
+ r0p r0n r1p r1n r2p r2n r3p r3n dco_core
xdac vdd vss ring_en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ b0 b1 b2 b3 b4 vring fine_dac

* OUTPUT AND DIVIDER COPIES
xout_d2s vdd vss ring_en r0p r0n clk_out d2s_buffer
xdiv_d2s vdd vss ring_en r2p r2n div_in d2s_buffer
xprescaler vdd vss ring_en div_in prescaled tspc_div2
xcounter vdd vss ring_en prescaled sel0 sel1 div_sync fb fbb div_counter

* DETECTOR
xref_buffer vdd vss ref_in ref_clk ref_buffer
xdetector vdd vss ref_clk fb fbb early_raw late strongarm_bbpd
xearly_driver early_raw vss vss vdd vdd early sky130_fd_sc_hd__buf_2

* WIRE LOADS
cw_clk_out clk_out vss 5f
cw_div_in div_in vss 4f
cw_prescaled prescaled vss 3f
cw_fb fb vss 3f
cw_fbb fbb vss 3f
cw_ref_clk ref_clk vss 10f
cw_early early vss 10f
cw_vring vring vss 5f
cw_pbias pbias vss 10f
cw_ring_en ring_en vss 5f
.ends pll_core
