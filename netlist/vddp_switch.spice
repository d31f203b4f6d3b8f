* Gated periphery rail switch
.subckt vddp_switch EN ISO VDDP VDD VSS
* header: L 0.25 for picoamp leakage off at ff_hot; 60 um holds VDDP within about 60 mV of VDD
* under a read's current peaks and charges the periphery from 0 V in a few ns at ss_cold
XHDR VDDP HDR_N VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 ad=8.7 as=8.7 pd=60.29 ps=60.29

* pull-down: empties VDDP within a few hundred ns of the header opening, so every wake starts from 0 V
XPD VDDP PD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolation inverted for the pull-down gate
XIN ISO_N ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP ISO_N ISO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlap: pull-down gate is a nor of EN, the header being on and ISO low, so it waits for
* both the header to close and the clamps to hold
XN0 PD EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XN1 PD HDR_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XN2 PD ISO_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XP0 P0 ISO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP1 P1 HDR_ON P0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XP2 PD EN P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* pull-down off, fast into the header nand
XN3 PD_OFF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 PD_OFF PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* non-overlap: header gate is a nand of EN and the pull-down being off; the 4 um stack pulls
* the header's 0.2 pF gate down in about half a nanosecond at ss_cold
XN4 HDR_N EN N4 VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
XN5 N4 PD_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 ad=0.58 as=1.16 pd=4.29 ps=8.58
XP4 HDR_N EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.29 pd=1.29 ps=2.58
XP5 HDR_N PD_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.145 as=0.29 pd=1.29 ps=2.58

* header state fed back to the pull-down nor
XN6 HDR_ON HDR_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 HDR_ON HDR_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vddp_switch
