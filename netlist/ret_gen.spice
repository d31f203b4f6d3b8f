* Retention rail generator
.subckt ret_gen VREF LEVEL VRET VDD VSS
XCORE VREF LEVEL VRET VRET VRET VDD VSS ret_gen_core
.ends ret_gen

* Generator body with the two sense inputs brought out, so the stability bench can open
* either loop on this same circuit; ret_gen ties both to VRET
.subckt ret_gen_core VREF LEVEL VRET FB SENSE VDD VSS
XDIV VREF TAPL TAPL30 TAPH TAPH30 VSS ret_divider
XMUX LEVEL TAPL TAPL30 TAPH TAPH30 REF REF30 LVLB VDD VSS ret_tapmux
XBIAS VREF VBN VBP VDD VSS ret_bias
XOTA REF FB FG LVLB VBP VDD VSS ret_ota
XFOL FG VRET VBN VDD VSS ret_follower
XCLP FG VRET VBP VDD VSS ret_clamp
XDIS REF30 SENSE VRET VBP VDD VSS ret_discharger

* estimated wire loads: taps and references 40 um, bias lines 100 um, gate 30 um, rail 60 um
CREF REF VSS 8f
CREF30 REF30 VSS 8f
CVBN VBN VSS 20f
CVBP VBP VSS 20f
CFG FG VSS 6f
CVRET VRET VSS 12f
.ends ret_gen_core
