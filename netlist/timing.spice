* Array timing
.subckt timing CLK RDEN WREN COLSEL ISO PRE_N WLEN SAE WEN RSEL_N0 RSEL_N1 WSEL0 WSEL1 VDDP VDD VSS
* clock input buffer
XCK0N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK0P CKB CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCK1N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCK1P CK CKB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* access qualifier
XAC0N ACC_N RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XAC1N ACC_N WREN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XAC0P AC0 RDEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XAC1P ACC_N WREN AC0 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XAC2N ACC ACC_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAC2P ACC ACC_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline delay: six long-channel stages hold CKD1 until the controller's outputs have
* settled, at least 1.25 times its routed clock-to-output at every corner
XD1N D1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P D1 CK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P D2 D1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3N D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P D3 D2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4N D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4P D4 D3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4AN D4A D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4AP D4A D4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4BN D4B D4A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4BP D4B D4A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD5N CKD1_N D4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5P CKD1_N D4B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD6N CKD1 CKD1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD6P CKD1 CKD1_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* replica bitline: precharged until CKD1, discharged by two cell-sized stacks while WLEN
* is high, so SAE tracks the read current; RBL stays low once WLEN falls, which keeps the
* wordline window from restarting until the clock falls
XRPRE RBL CKD1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRA0 RBL WLEN RS0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRD0 RS0 VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XRA1 RBL WLEN RS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRD1 RS1 VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* No load capacitor on RBL. The stacks start with WLEN, about 0.3 ns before the wordline, and the
* gates from RBL to SAE take another 0.3 ns at ss_cold, so RBL must trip almost at once for SAE to
* meet a split near 150 mV. The 5 x 5 um MIM of the first cut held SAE to a 600 mV split.
* The 2 um pfet sets the trip point high, so CKD2 rises early in RBL's fall.
XRB0N CKD2 RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB0P CKD2 RBL VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wordline end: five inversions after CKD2 close WLEN about 1.2 ns after SAE at ss_cold. The two
* L 0.75 stages are there for writes: on the drawn slices a written cell flipped only 0.2 ns
* before a three-inversion window closed at ss_cold.
XD7N D7 CKD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7P D7 CKD2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD8N D8 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8P D8 D7 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD8AN D8A D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8AP D8A D8 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD8BN D8B D8A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8BP D8B D8A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.75 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD9N CKD3_N D8B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD9P CKD3_N D8B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge off: CK and ACC; the nand is 2.4 times the first cut's to drive the wide NOR below
XPR0N PRB CK PR0 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XPR1N PR0 ACC VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XPR0P PRB CK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XPR1P PRB ACC VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1

* PRE_N driver on VDD: NOR of PRB and ISO, so the precharge stays on and the bitlines at VDD
* while VDDP is off. L 0.25 throughout, because the ISO pfet blocks the full supply in sleep.
* The series pfets at 10 um keep the rise into 48 precharge gates near the first cut's 4 um at L 0.15.
XPR2P PRM ISO VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=1.74 pd=24.58 ps=12.29
XPR3P PRE_N PRB PRM VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.29 ps=12.58
XPR2N PRE_N PRB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ISO pull-down only holds PRE_N, which is already low whenever no access runs
XPR3N PRE_N ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline enable: ACC and CKD1 and not CKD3, driving 16 wordline drivers
XWL0N WLB ACC WL0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=2.84 ps=1.42
XWL1N WL0 CKD1 WL1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.42 ps=1.42
XWL2N WL1 CKD3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.42 ps=2.84
XWL0P WLB ACC VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XWL1P WLB CKD1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XWL2P WLB CKD3_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XWL3N WLEN WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWL3P WLEN WLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write enable: WREN and CKD1 and not CKD3
XWE0N WEB WREN WE0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=2.84 ps=1.42
XWE1N WE0 CKD1 WE1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.42 ps=1.42
XWE2N WE1 CKD3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.42 ps=2.84
XWE0P WEB WREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XWE1P WEB CKD1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XWE2P WEB CKD3_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* 8 / 4 um: each drawn slice hangs about 17 fF of wiring on WEN
XWE3N WEN WEB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWE3P WEN WEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sense enable: RDEN and CKD2 and CK, so SAE ends with the clock's high phase
XSE0N SEB RDEN SE0 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=2.84 ps=1.42
XSE1N SE0 CKD2 SE1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.42 ps=1.42
XSE2N SE1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.42 ps=2.84
XSE0P SEB RDEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XSE1P SEB CKD2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XSE2P SEB CK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* 6 / 3 um for the drawn slices' SAE wiring, about 20 fF a slice
XSE3N SAE SEB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSE3P SAE SEB VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* column select: read pass gates follow COLSEL, its complement for column 1
XCS0N COLB COLSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS0P COLB COLSEL VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCS1N RSEL_N0 COLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1P RSEL_N0 COLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS2N COLT COLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS2P COLT COLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCS3N RSEL_N1 COLT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS3P RSEL_N1 COLT VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write column select: WEN gated by the column, nand and inverter each; the 8 / 4 um inverters
* drive about 7 fF of drawn wiring and two mux gates in each slice
XW0AN W0B WEN W0M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XW0BN W0M COLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW0AP W0B WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW0BP W0B COLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW0CN WSEL0 W0B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW0CP WSEL0 W0B VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XW1AN W1B WEN W1M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XW1BN W1M COLT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW1AP W1B WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW1BP W1B COLT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XW1CN WSEL1 W1B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XW1CP WSEL1 W1B VDDP VDDP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* write select clamps: hold WSEL0 and WSEL1 low while VDDP is off, so no write pass gate opens
* a bitline onto the collapsed write driver
XWC0 WSEL0 ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWC1 WSEL1 ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends timing
