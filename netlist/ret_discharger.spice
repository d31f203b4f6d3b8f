* Overshoot discharger
.subckt ret_discharger REF30 SENSE VRET VBP VDD VSS
* tail: five pfet units, about 50 nA; the gate must swing 0.3 V within about 100 ns when a
* burst of row changes starts
XT0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet pair on its own well, small for a light gate node
XP1 MIR SENSE TAIL TAIL sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 DG REF30 TAIL TAIL sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror: minimum width to keep the discharger gate fast, L 2 against drain-induced offset
XN3 MIR MIR VSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 DG MIR VSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror foot: lvt diodes carrying the tail hold the gate's low level near 0.45 V, just under
* the discharger's threshold, so engaging swings the gate by only about 0.25 V
XNS0 VSM VSM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS1 VSM VSM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharger: six minimum devices; a short gate needs the least charge moved per decade of
* current, so it turns off fastest
XD0 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 VRET DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current limit near 12 uA, twice the largest traffic current: a seventh unit, the same
* device as the discharger's, senses its current; its copy across 200 kohm turns on a
* pull-down of the gate, which keeps the rail from falling faster than the gate can follow
XS SD DG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD SD SD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSM VL SD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR VL VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=27
XSL DG VL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail boost while engaged: a degenerated copy of the gate drive, up to about 120 nA, is
* added to the tail so the gate swings back within tens of ns when the rail returns
XBN BD DG BS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR BS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=270
XBD BD BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBT TAIL BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop compensation: 0.5 pF from the gate to the rail splits the gate and rail poles, and
* 2 Mohm in series puts a zero near the rail pole at 0.5 uA, where the loop is slowest
XRZ DG CZ VSS sky130_fd_pr__res_xhigh_po_0p35 l=270
XCZ CZ VRET sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends ret_discharger
