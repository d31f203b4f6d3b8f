* Two-to-one column mux
.subckt colmux RSEL_N0 RSEL_N1 WSEL0 WSEL1 BL0 BLB0 BL1 BLB1 SBL SBLB WBL WBLB VDD VSS
* read pass pfets: 1 um follows the split onto the sense amplifier gates (about 30 fF) in under 0.2 ns
XR0 BL0 RSEL_N0 SBL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XR0B BLB0 RSEL_N0 SBLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XR1 BL1 RSEL_N1 SBL VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XR1B BLB1 RSEL_N1 SBLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29

* write pass nfets: in series with the driver they must overpower a 0.42 um cell pull-up at ss_cold
XW0 BL0 WSEL0 WBL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XW0B BLB0 WSEL0 WBLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XW1 BL1 WSEL1 WBL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XW1B BLB1 WSEL1 WBLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
.ends colmux
