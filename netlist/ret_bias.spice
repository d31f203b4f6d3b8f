* Generator bias from the reference
.subckt ret_bias VREF VBN VBP EN ENB VDD VSS
* 72 Mohm from VREF sets about 10 nA into the nfet diode; no start-up circuit is needed
XR0 VREF RB1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2440
XR1 RB1 RB2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2440
XR2 RB2 RB3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2440
XR3 RB3 RB4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2440

* enable switch in series with the string: a few kohm against 72 Mohm when on; off, the
* string floats up to VREF and draws no current
XSW RB4 EN VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet reference diode, the unit of every nfet mirror (1/4): subthreshold current is not
* proportional to W across the kit's bins, so every copy repeats this exact device
XND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one unit into the pfet reference diode, the unit of every pfet mirror (1/4)
XNM VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down: both bias lines to their off rails, which cuts every mirror of the generator
XOFFN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFFP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ret_bias
