* Write driver
.subckt write_driver WEN D WBL WBLB VDDP VSS
* data inverter
XDBP DB D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL = NAND(WEN, DB), low while writing a 0
* The pfets hold WBL at VDDP between writes, so a stale low never charge-shares onto a precharged bitline when WSEL opens.
XBLP0 WBL WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XBLP1 WBL DB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* stacked pull-down: 2 um a device keeps the series path near 1 kohm, and the stack cuts idle leakage
XBLN0 WBL WEN BLMID VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XBLN1 BLMID DB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* WBLB = NAND(WEN, D), low while writing a 1
XBLBP0 WBLB WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XBLBP1 WBLB D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XBLBN0 WBLB WEN BLBMID VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XBLBN1 BLBMID D VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
.ends write_driver
