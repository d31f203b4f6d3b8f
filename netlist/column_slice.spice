* Column slice of two columns
.subckt column_slice PRE_N RSEL_N0 RSEL_N1 WSEL0 WSEL1 SAE WEN ISO D DOUT BL0 BLB0 BL1 BLB1 VDDP VDD VSS
XPRE0 PRE_N BL0 BLB0 VDD VSS precharge
XPRE1 PRE_N BL1 BLB1 VDD VSS precharge
XMUX RSEL_N0 RSEL_N1 WSEL0 WSEL1 BL0 BLB0 BL1 BLB1 SBL SBLB WBL WBLB VDD VSS colmux
XSA SAE ISO SBL SBLB DOUT VDDP VDD VSS sense_amp
XWD WEN D WBL WBLB VDDP VSS write_driver
.ends column_slice
