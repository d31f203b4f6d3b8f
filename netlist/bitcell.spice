* 6T bit cell
.subckt bitcell BL BLB WL VDDR VNW VSS
* pull-down: W 0.84 keeps cell ratio 2 and halves the minimum-size Vth sigma
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
* pull-up: minimum pfet, n-well on VNW (VDD) so a drowsy cell sees reverse bias
XPU0 Q QB VDDR VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPU1 QB Q VDDR VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* access: minimum nfet, weaker than pull-down for read stability
XPG0 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPG1 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends bitcell
