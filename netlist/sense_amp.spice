* StrongARM sense amplifier with output latch
.subckt sense_amp SAE ISO SBL SBLB DOUT VDDP VDD VSS
* tail: 4 um, because the drawn DP, DN, XP and XN carry 13 to 15 fF of wiring each, which a 2 um tail
* discharged in 0.7 ns at ss_cold
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair: 6 x 0.5 um (3 um2), 2.3 mV Vth sigma a device and 2.6 mV of input offset for the pair
XIN0 DP SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=0.87 pd=12.58 ps=6.29
XIN1 DN SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.5 ad=1.74 as=0.87 pd=12.58 ps=6.29

* latch nfets: the input pair ends in triode, so their Vth mismatch reaches the input at about 0.6 of its value
* 4 x 0.3 um brings that to 3.5 mV, where 1 x 0.3 um gave 11 mV at the same speed.
XLN0 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=0.58 pd=8.58 ps=4.29
XLN1 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=0.58 pd=8.58 ps=4.29

* latch pfets: 1 x 0.3 um, which refers less than 0.2 mV to the input
XLP0 XP XN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29
XLP1 XN XP VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29

* reset: outputs and input-pair drains to VDDP while SAE is low, so no decision leaves a memory
XRXP XP SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XRXN XN SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XRDP DP SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDN DN SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters: the latch loads XP and XN through these, whose gate charge is the same in either held state
* A set-reset latch hung on XP and XN directly loads them by its held state and gave 40 mV of hysteresis.
* The nfet at twice the pfet sets the trip point near 0.7 V, below the common-mode dip of XP and XN.
* 0.84 / 1.68 um because XPB and XNB carry about 16 fF of drawn wiring to the output latch.
XOPP XPB XP VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XOPN XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XONP XNB XN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XONN XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* isolation: hold both latch inputs low while VDDP is off, so the latch keeps DOUT through sleep
XISP XPB ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XISN XNB ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR set-reset latch on VDD holds the decision while XPB and XNB sit low
* L 0.25, because half of it blocks the full supply in sleep; 1.5 times the L 0.15 widths keep its speed.
XHP0 HPMID XNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=0.58 as=1.16 pd=4.29 ps=8.58
XHP1 HOLD HOLD_B HPMID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
XHN0 HOLD XNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XHN1 HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XHBP0 HBPMID XPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=0.58 as=1.16 pd=4.29 ps=8.58
XHBP1 HOLD_B HOLD HBPMID VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
XHBN0 HOLD_B XPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XHBN1 HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.3654 pd=1.55 ps=3.1

* pin driver on VDD: a NOR of HOLD_B and XNB
* XNB pulls DOUT down directly, because HOLD_B rises through two pfets against the latch's own coupling
* and an inverter on HOLD_B alone put DOUT's fall at 5.05 ns after CLK at ss_cold. XNB is 0 between reads
* and in sleep, so DOUT follows HOLD_B there. The series pfets at 6 um keep the rise within 0.07 ns of
* a single 4 um pfet, and 2 um nfets switch 20 fF plus a gate in about 0.1 ns.
XDRPX DMID XNB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDRP DOUT HOLD_B DMID VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDRN DOUT HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRNX DOUT XNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
