* Main rail amplifier
.subckt ret_ota REF FB FG LVLB VBP ENB VDD VSS
* tail: two pfet units, about 20 nA
XT0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet pair on its own well: 16 um2 a side for about 2 mV of offset sigma; L 4 against the
* drain-induced offset between the diode side and the output
XP1 MIR REF TAIL TAIL sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 FG FB TAIL TAIL sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror: small gate area keeps the mirror node far below a tenth of the compensation cap
XN3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 FG MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole at the follower gate, about 1.8 pF: loop crossover near 12 kHz, a sixth of
* the rail pole with 10 pF of decap and 100 nA in the follower
XCC FG VSS sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8

* level kick: a LEVEL edge moves the follower gate by about the 130 mV its new level needs,
* because the amplifier alone would take about 8 us to slew it
XCK FG LVLB sky130_fd_pr__cap_mim_m3_1 w=8.12 l=8.12

* power-down: follower gate to VSS
XOFF FG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ret_ota
