* Bitline precharge and equalize
.subckt precharge PRE_N BL BLB VDD VSS
* pull-ups at 1 um bring a bitline written to 0 V back within 10 mV of VDD well inside the 5 ns clock-low phase
XPBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equalizer: below the pull-ups, it only removes what is left of the split
XEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends precharge
