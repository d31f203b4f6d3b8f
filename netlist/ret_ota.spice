* Main rail amplifier
.subckt ret_ota REF FB FG LVLB VBP VDD VSS
* tail: three pfet units, about 30 nA
XT0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet pair on its own well: 8 um2 a side for a few mV of offset in weak inversion
XP1 MIR REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 FG FB TAIL TAIL sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror: small gate area keeps the mirror node far below a tenth of the compensation cap
XN3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 FG MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole at the follower gate, about 1.8 pF
XCC FG VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* level kick: a LEVEL edge moves the follower gate by about the 130 mV its new level needs,
* because the amplifier alone would take about 10 us to slew it
XCK FG LVLB sky130_fd_pr__cap_mim_m3_1 w=7.85 l=7.85
.ends ret_ota
