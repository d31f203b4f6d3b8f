* Follower gate clamp
* Rule (design review R1 and C1): after a burst of row changes of any length, however far the
* main amplifier has wound the follower gate down, VRET must stay above its level - 20 mV when
* the burst stops. The clamp keeps the follower from starving, so the gate can't fall far below
* the point that carries the rail's own load; make dumps checks it with 50 us of traffic.
.subckt ret_clamp FG VRET VBP VDD VSS
* reference current into the replica: two pfet units in series, about 5 nA
XPR0 PR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR1 P VBP PR VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of one follower unit of five; at its lower drain voltage it carries about 0.7 of a
* follower unit, so it starves when the follower falls below about 35 nA, the current that
* leaves the follower gate where it belongs once the discharger holds the rail 30 mV high
XR P FG VRET VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* surplus of the reference current, 1:3, referred to VRET so it is cut off in normal operation
XND P P VRET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM0 Q P VRET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM1 Q P VRET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM2 Q P VRET VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet mirror 1:4 injects the surplus into the follower gate
XPD Q Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0 FG Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1 FG Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2 FG Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3 FG Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ret_clamp
