* Level tap multiplexer
.subckt ret_tapmux LEVEL TAPL TAPL30 TAPH TAPH30 REF REF30 LVLB VDD VSS
* level buffer: LVLN selects the low taps, LVLB the high taps and drives the level kick capacitor.
* It stays powered while the generator is down, so L 0.25 keeps its off device near a pA at ff_hot
XNI0 LVLN LEVEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI0 LVLN LEVEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNI1 LVLB LVLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1 LVLB LVLN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pass gates: the taps carry no DC current, so minimum devices with long L for low off leakage
XNL REF LVLN TAPL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL REF LVLB TAPL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH REF LVLB TAPH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH REF LVLN TAPH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL30 REF30 LVLN TAPL30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL30 REF30 LVLB TAPL30 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNH30 REF30 LVLB TAPH30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPH30 REF30 LVLN TAPH30 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ret_tapmux
