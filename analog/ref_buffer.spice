.subckt ref_buffer vdd vss in out

* INPUT STAGES
* The reference takes four inversions where the feedback takes three, so these two are long.
xfirst_n first in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.2 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ long devices carry the extra stage's delay
xfirst_p first in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ trimmed with the output pull-up
xsecond_n second first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_p second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trimmed for ss against ff

* STACKED STAGE
* This stage and the output copy the counter's stacked flop output and its fb driver.
xstack_n third second stack vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ switching device on top, as in the counter's fb flop
xstack_foot stack vdd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ always on, stands for the flop's evaluated dynamic node
xstack_p third second vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* OUTPUT STAGE
xoutput_n out third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on the stack node keeps ss in step
xoutput_p out third vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ sets the rising delay alike at every corner
cw_out out vss 2f
.ends ref_buffer
