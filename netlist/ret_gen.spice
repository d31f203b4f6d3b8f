* Retention rail generator
.subckt ret_gen VREF LEVEL GEN_ON VRET VDD VSS
XCORE VREF LEVEL GEN_ON VRET VRET VRET VDD VSS ret_gen_core
.ends ret_gen

* Generator body with the two sense inputs brought out, so the stability bench can open
* either loop on this same circuit; ret_gen ties both to VRET
.subckt ret_gen_core VREF LEVEL GEN_ON VRET FB SENSE VDD VSS
* inverted enable: L 0.25 because one of the pair blocks the whole supply in either state
XENN GEN_OFF GEN_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XENP GEN_OFF GEN_ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XDIV VREF TAPL TAPL30 TAPH TAPH30 GEN_ON VSS ret_divider
XMUX LEVEL TAPL TAPL30 TAPH TAPH30 REF REF30 LVLB VDD VSS ret_tapmux
XBIAS VREF VBN VBP GEN_ON GEN_OFF VDD VSS ret_bias
XOTA REF FB FG LVLB VBP GEN_OFF VDD VSS ret_ota
XFOL FG VRET VBN VDD VSS ret_follower
XCLP FG VRET VBP VDD VSS ret_clamp
XDIS REF30 SENSE VRET VBP GEN_ON GEN_OFF VDD VSS ret_discharger

* estimated wire loads: taps and references 40 um, bias lines 100 um, gate 30 um, rail 60 um
CREF REF VSS 8f
CREF30 REF30 VSS 8f
CVBN VBN VSS 20f
CVBP VBP VSS 20f
CFG FG VSS 6f
CVRET VRET VSS 12f
.ends ret_gen_core
