.subckt ref_buffer vdd vss in out

* Both stages copy the divider's fb path (flop output inverter, then fb driver) scaled by about
* 3.4, the ratio of the ref_clk load to the fb load, so the rising delay tracks fb over corners.

* INPUT STAGE
xinput_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3.4 x the flop output PMOS, trimmed for equal rising delay at tt
xinput_n middle in vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ 3.4 x the flop output NMOS, trimmed, about 10 fF on the pin
cw_middle middle vss 1f

* OUTPUT STAGE
xoutput_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ 3 x the fb driver PMOS, trimmed for equal rising delay at tt
xoutput_n out middle vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ 3.4 x the fb driver NMOS
cw_out out vss 2f
.ends ref_buffer
