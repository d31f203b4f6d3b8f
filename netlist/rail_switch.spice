* Row rail switch
.subckt rail_switch AWAKE VRET VDDR VDD VSS
* header to VDD: L 0.25 leaks 1 pA off at ff_hot where L 0.15 leaks 11 nA; W 1.5 keeps
* about 75 uA at ss_cold to wake a row in a few ns
XHDR VDDR HDR_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58

* retention switch: gate at VDD passes VRET with a drop far below 1 mV at cell leakage
XRET VDDR RET_EN VRET VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Logic at L 0.25: with the row asleep every gate below blocks the full supply, and L 0.15
* leaks about 11 nA a device at ff_hot.

* non-overlap: header gate is a nand of AWAKE and the switch being off
XN0 HDR_N AWAKE N0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XN1 N0 RET_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP0 HDR_N AWAKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP1 HDR_N RET_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* non-overlap: switch gate is a nor of AWAKE and the header being on
XN2 RET_EN AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XN3 RET_EN HDR_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP2 RET_EN HDR_ON P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP3 P2 AWAKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* feedback inverters of the non-overlap loop
XN4 RET_OFF RET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 RET_OFF RET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 HDR_ON HDR_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 HDR_ON HDR_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rail_switch
