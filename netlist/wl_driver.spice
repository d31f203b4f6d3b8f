* Wordline driver
.subckt wl_driver ROWSEL WLEN ISO WL VDDP VSS
* nand of row select and enable: 0.84 nfets in series for a fast fall into the inverter
XN0 WLB ROWSEL MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XN1 MID WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP0 WLB ROWSEL VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XP1 WLB WLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26

* output inverter: 32 access gates and 50 um of wire, about 35 fF, to 90 % in well under 0.3 ns
XN2 WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 WL WLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* isolation clamp: holds WL at 0 while VDDP is off or coming up, so no cell of a row on VRET
* sees its access devices open; minimum width, because it only has to beat leakage
XISO WL ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wl_driver
