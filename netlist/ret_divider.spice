* Retention level divider
.subckt ret_divider VREF TAPL TAPL30 TAPH TAPH30 VSS
* 20 Mohm of 0.35 um xhigh poly keeps the divider at 60 nA from the 1.2 V reference.
* Segment lengths follow the tap voltages in 10 mV units of VREF/120: 45, 3, 7, 3, 62.
* V_L = 0.45 V is the first guess from the hold SNM estimate of the cell at the low level;
* the level sweep of the hold SNM row moves TAPL, and every other tap keeps its offset from it.
XR0 TAPL VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1017.03
XR1 TAPL30 TAPL VSS sky130_fd_pr__res_xhigh_po_0p35 l=67.83
XR2 TAPH TAPL30 VSS sky130_fd_pr__res_xhigh_po_0p35 l=158.23
XR3 TAPH30 TAPH VSS sky130_fd_pr__res_xhigh_po_0p35 l=67.83
XR4 VREF TAPH30 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1401.23
.ends ret_divider
