* Overshoot discharger
.subckt ret_discharger REF30 SENSE VRET VBP EN ENB VDD VSS
* tail: five pfet units, about 50 nA
XT0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet pair on its own well, 4 um2 a side for about 4 mV of pair offset sigma
XP1 MIR SENSE TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 DG REF30 TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror: small gate area keeps its pole far above the loop's crossover (2.5 MHz at 4 uA);
* a 1/2 mirror cut the margin at sf_hot with 6 uA pushed to 46 degrees
XN3 MIR MIR VSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 DG MIR VSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror foot: three lvt diodes carrying the tail hold the gate's low level near 0.42 V at tt,
* just under the discharger's threshold, so engaging swings the gate by about 0.25 V
XNS0 VSM VSM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS1 VSM VSM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS2 VSM VSM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* engagement boost, driven by the input error: two grounded-source nfets compare VRET with the
* tap as a current ratio, so no tail bounds it. The excess of the rail side drives the gate
* through a 1:10 mirror, zero at the level and at balance, growing about e-fold for every 45 mV
* above the tap. The output is two short pfets in series, because a single one leaks about
* 50 nA into the gate at ff_hot through drain-induced barrier lowering
XMR RD REF30 SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS C SENSE SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable switch in the comparing pair's common source: when powered down the tap floats up
* to VREF and would otherwise pull microamps through the reference diode. The pair shares
* its drop, under a millivolt at a microamp of boost, so the comparison does not move
XBSW SRC EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD RD RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRM C RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD C C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCO0 CM C VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XCO1 DG C CM VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* turn-off boost, driven by the gate: a degenerated copy of the gate drive, about 50 nA while
* engaged, is added to the tail, so the mirror can pull the gate down when the error turns
* negative and the engagement boost is off
XBN BD DG BS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR BS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=270
XBD BD BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBT TAIL BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharger: four 0.84/0.15 units, short for the least gate charge per decade of current and
* the same unit as the limit's sense device
XD0 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* current limit: a fifth discharger unit senses a quarter of the current, and its copy across
* 100 kohm turns on a pull-down of the gate. VRET stays under the level + 60 mV up to 11.3 uA
* pushed at ff_hot, its lowest corner. At 150 kohm the pull-down began to conduct at 6 uA at
* sf_hot, and its own loop cut the discharger's margin to 54 degrees. Sense and mirror devices
* are sized for matching: about 24 mV sigma on the sense unit against 12 mV for the four
* discharger units, 12 mV on each mirror pfet and 11 mV on the pull-down
XS SD DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD SD SD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSM VL SD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSR VL VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=18
XSL DG VL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap hold: the divider leaves REF30 near 3 Mohm, and the pair's gate capacitance would drag it
* up with the tail when VRET jumps, hiding the error that engages the discharger
XCR REF30 VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* loop compensation: 0.5 pF from the gate to the rail splits the gate and rail poles, and
* 2 Mohm in series puts a zero near the rail pole at 0.5 uA, where the loop is slowest
XRZ DG CZ VSS sky130_fd_pr__res_xhigh_po_0p35 l=270
XCZ CZ VRET sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* power-down: discharger gate held at VSS
XOFF DG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ret_discharger
