* Array leakage, all rows awake against all rows drowsy
* Bitlines are held by the column slices' precharge, as in sleep.
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/column_slice.spice
.include $ROOT/netlist/ret_gen.spice
.csparam vdd={vdd}

* array with every row driven by the bench as the controller would
XA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 awake awake awake awake awake awake awake awake awake awake
+ awake awake awake awake awake awake 0 vret abl0 ablb0 abl1 ablb1 abl2 ablb2 abl3 ablb3 abl4 ablb4 abl5 ablb5 abl6
+ ablb6 abl7 ablb7 abl8 ablb8 abl9 ablb9 abl10 ablb10 abl11 ablb11 abl12 ablb12 abl13 ablb13 abl14 ablb14 abl15 ablb15
+ vdd vdd 0 array

* zero-volt ammeters in every bitline between the slices and the array (bench probes only)
vbl0 bl0 abl0 0
vblb0 blb0 ablb0 0
vbl1 bl1 abl1 0
vblb1 blb1 ablb1 0
vbl2 bl2 abl2 0
vblb2 blb2 ablb2 0
vbl3 bl3 abl3 0
vblb3 blb3 ablb3 0
vbl4 bl4 abl4 0
vblb4 blb4 ablb4 0
vbl5 bl5 abl5 0
vblb5 blb5 ablb5 0
vbl6 bl6 abl6 0
vblb6 blb6 ablb6 0
vbl7 bl7 abl7 0
vblb7 blb7 ablb7 0
vbl8 bl8 abl8 0
vblb8 blb8 ablb8 0
vbl9 bl9 abl9 0
vblb9 blb9 ablb9 0
vbl10 bl10 abl10 0
vblb10 blb10 ablb10 0
vbl11 bl11 abl11 0
vblb11 blb11 ablb11 0
vbl12 bl12 abl12 0
vblb12 blb12 ablb12 0
vbl13 bl13 abl13 0
vblb13 blb13 ablb13 0
vbl14 bl14 abl14 0
vblb14 blb14 ablb14 0
vbl15 bl15 abl15 0
vblb15 blb15 ablb15 0

* column slices idle: precharge on, no sense, no write
XCOL0 0 vdd vdd 0 0 0 0 0 0 dout0 bl0 blb0 bl1 blb1 vdd vdd 0 column_slice
XLD0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
XCOL1 0 vdd vdd 0 0 0 0 0 0 dout1 bl2 blb2 bl3 blb3 vdd vdd 0 column_slice
XLD1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
XCOL2 0 vdd vdd 0 0 0 0 0 0 dout2 bl4 blb4 bl5 blb5 vdd vdd 0 column_slice
XLD2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
XCOL3 0 vdd vdd 0 0 0 0 0 0 dout3 bl6 blb6 bl7 blb7 vdd vdd 0 column_slice
XLD3 dout3 0 0 vdd vdd load3 sky130_fd_sc_hd__buf_2
XCOL4 0 vdd vdd 0 0 0 0 0 0 dout4 bl8 blb8 bl9 blb9 vdd vdd 0 column_slice
XLD4 dout4 0 0 vdd vdd load4 sky130_fd_sc_hd__buf_2
XCOL5 0 vdd vdd 0 0 0 0 0 0 dout5 bl10 blb10 bl11 blb11 vdd vdd 0 column_slice
XLD5 dout5 0 0 vdd vdd load5 sky130_fd_sc_hd__buf_2
XCOL6 0 vdd vdd 0 0 0 0 0 0 dout6 bl12 blb12 bl13 blb13 vdd vdd 0 column_slice
XLD6 dout6 0 0 vdd vdd load6 sky130_fd_sc_hd__buf_2
XCOL7 0 vdd vdd 0 0 0 0 0 0 dout7 bl14 blb14 bl15 blb15 vdd vdd 0 column_slice
XLD7 dout7 0 0 vdd vdd load7 sky130_fd_sc_hd__buf_2

* generator on the low level, reference behind 10 kohm
XGEN vref_pin 0 vdd vret_gen vdd 0 ret_gen
* zero-volt ammeter between the generator and the array (a bench probe only)
vmeter vret_gen vret 0
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref_pin 10k

* every row awake, then every row dropped at 10 us
vawake awake_src 0 pwl(0 {vdd} 10u {vdd} 10.0001u 0)
rawake awake_src awake 200


* output latches start holding 0, so no pin driver sits in crossbar
.ic v(dout0)=0 v(dout1)=0 v(dout2)=0 v(dout3)=0 v(dout4)=0 v(dout5)=0 v(dout6)=0 v(dout7)=0

* power-up state: a checkerboard, so no cell starts metastable
.ic v(xa.xr0.xc0.q)=0 v(xa.xr0.xc1.qb)=0 v(xa.xr0.xc2.q)=0 v(xa.xr0.xc3.qb)=0 v(xa.xr0.xc4.q)=0 v(xa.xr0.xc5.qb)=0 v(xa.xr0.xc6.q)=0 v(xa.xr0.xc7.qb)=0
.ic v(xa.xr0.xc8.q)=0 v(xa.xr0.xc9.qb)=0 v(xa.xr0.xc10.q)=0 v(xa.xr0.xc11.qb)=0 v(xa.xr0.xc12.q)=0 v(xa.xr0.xc13.qb)=0 v(xa.xr0.xc14.q)=0 v(xa.xr0.xc15.qb)=0
.ic v(xa.xr1.xc0.qb)=0 v(xa.xr1.xc1.q)=0 v(xa.xr1.xc2.qb)=0 v(xa.xr1.xc3.q)=0 v(xa.xr1.xc4.qb)=0 v(xa.xr1.xc5.q)=0 v(xa.xr1.xc6.qb)=0 v(xa.xr1.xc7.q)=0
.ic v(xa.xr1.xc8.qb)=0 v(xa.xr1.xc9.q)=0 v(xa.xr1.xc10.qb)=0 v(xa.xr1.xc11.q)=0 v(xa.xr1.xc12.qb)=0 v(xa.xr1.xc13.q)=0 v(xa.xr1.xc14.qb)=0 v(xa.xr1.xc15.q)=0
.ic v(xa.xr2.xc0.q)=0 v(xa.xr2.xc1.qb)=0 v(xa.xr2.xc2.q)=0 v(xa.xr2.xc3.qb)=0 v(xa.xr2.xc4.q)=0 v(xa.xr2.xc5.qb)=0 v(xa.xr2.xc6.q)=0 v(xa.xr2.xc7.qb)=0
.ic v(xa.xr2.xc8.q)=0 v(xa.xr2.xc9.qb)=0 v(xa.xr2.xc10.q)=0 v(xa.xr2.xc11.qb)=0 v(xa.xr2.xc12.q)=0 v(xa.xr2.xc13.qb)=0 v(xa.xr2.xc14.q)=0 v(xa.xr2.xc15.qb)=0
.ic v(xa.xr3.xc0.qb)=0 v(xa.xr3.xc1.q)=0 v(xa.xr3.xc2.qb)=0 v(xa.xr3.xc3.q)=0 v(xa.xr3.xc4.qb)=0 v(xa.xr3.xc5.q)=0 v(xa.xr3.xc6.qb)=0 v(xa.xr3.xc7.q)=0
.ic v(xa.xr3.xc8.qb)=0 v(xa.xr3.xc9.q)=0 v(xa.xr3.xc10.qb)=0 v(xa.xr3.xc11.q)=0 v(xa.xr3.xc12.qb)=0 v(xa.xr3.xc13.q)=0 v(xa.xr3.xc14.qb)=0 v(xa.xr3.xc15.q)=0
.ic v(xa.xr4.xc0.q)=0 v(xa.xr4.xc1.qb)=0 v(xa.xr4.xc2.q)=0 v(xa.xr4.xc3.qb)=0 v(xa.xr4.xc4.q)=0 v(xa.xr4.xc5.qb)=0 v(xa.xr4.xc6.q)=0 v(xa.xr4.xc7.qb)=0
.ic v(xa.xr4.xc8.q)=0 v(xa.xr4.xc9.qb)=0 v(xa.xr4.xc10.q)=0 v(xa.xr4.xc11.qb)=0 v(xa.xr4.xc12.q)=0 v(xa.xr4.xc13.qb)=0 v(xa.xr4.xc14.q)=0 v(xa.xr4.xc15.qb)=0
.ic v(xa.xr5.xc0.qb)=0 v(xa.xr5.xc1.q)=0 v(xa.xr5.xc2.qb)=0 v(xa.xr5.xc3.q)=0 v(xa.xr5.xc4.qb)=0 v(xa.xr5.xc5.q)=0 v(xa.xr5.xc6.qb)=0 v(xa.xr5.xc7.q)=0
.ic v(xa.xr5.xc8.qb)=0 v(xa.xr5.xc9.q)=0 v(xa.xr5.xc10.qb)=0 v(xa.xr5.xc11.q)=0 v(xa.xr5.xc12.qb)=0 v(xa.xr5.xc13.q)=0 v(xa.xr5.xc14.qb)=0 v(xa.xr5.xc15.q)=0
.ic v(xa.xr6.xc0.q)=0 v(xa.xr6.xc1.qb)=0 v(xa.xr6.xc2.q)=0 v(xa.xr6.xc3.qb)=0 v(xa.xr6.xc4.q)=0 v(xa.xr6.xc5.qb)=0 v(xa.xr6.xc6.q)=0 v(xa.xr6.xc7.qb)=0
.ic v(xa.xr6.xc8.q)=0 v(xa.xr6.xc9.qb)=0 v(xa.xr6.xc10.q)=0 v(xa.xr6.xc11.qb)=0 v(xa.xr6.xc12.q)=0 v(xa.xr6.xc13.qb)=0 v(xa.xr6.xc14.q)=0 v(xa.xr6.xc15.qb)=0
.ic v(xa.xr7.xc0.qb)=0 v(xa.xr7.xc1.q)=0 v(xa.xr7.xc2.qb)=0 v(xa.xr7.xc3.q)=0 v(xa.xr7.xc4.qb)=0 v(xa.xr7.xc5.q)=0 v(xa.xr7.xc6.qb)=0 v(xa.xr7.xc7.q)=0
.ic v(xa.xr7.xc8.qb)=0 v(xa.xr7.xc9.q)=0 v(xa.xr7.xc10.qb)=0 v(xa.xr7.xc11.q)=0 v(xa.xr7.xc12.qb)=0 v(xa.xr7.xc13.q)=0 v(xa.xr7.xc14.qb)=0 v(xa.xr7.xc15.q)=0
.ic v(xa.xr8.xc0.q)=0 v(xa.xr8.xc1.qb)=0 v(xa.xr8.xc2.q)=0 v(xa.xr8.xc3.qb)=0 v(xa.xr8.xc4.q)=0 v(xa.xr8.xc5.qb)=0 v(xa.xr8.xc6.q)=0 v(xa.xr8.xc7.qb)=0
.ic v(xa.xr8.xc8.q)=0 v(xa.xr8.xc9.qb)=0 v(xa.xr8.xc10.q)=0 v(xa.xr8.xc11.qb)=0 v(xa.xr8.xc12.q)=0 v(xa.xr8.xc13.qb)=0 v(xa.xr8.xc14.q)=0 v(xa.xr8.xc15.qb)=0
.ic v(xa.xr9.xc0.qb)=0 v(xa.xr9.xc1.q)=0 v(xa.xr9.xc2.qb)=0 v(xa.xr9.xc3.q)=0 v(xa.xr9.xc4.qb)=0 v(xa.xr9.xc5.q)=0 v(xa.xr9.xc6.qb)=0 v(xa.xr9.xc7.q)=0
.ic v(xa.xr9.xc8.qb)=0 v(xa.xr9.xc9.q)=0 v(xa.xr9.xc10.qb)=0 v(xa.xr9.xc11.q)=0 v(xa.xr9.xc12.qb)=0 v(xa.xr9.xc13.q)=0 v(xa.xr9.xc14.qb)=0 v(xa.xr9.xc15.q)=0
.ic v(xa.xr10.xc0.q)=0 v(xa.xr10.xc1.qb)=0 v(xa.xr10.xc2.q)=0 v(xa.xr10.xc3.qb)=0 v(xa.xr10.xc4.q)=0 v(xa.xr10.xc5.qb)=0 v(xa.xr10.xc6.q)=0 v(xa.xr10.xc7.qb)=0
.ic v(xa.xr10.xc8.q)=0 v(xa.xr10.xc9.qb)=0 v(xa.xr10.xc10.q)=0 v(xa.xr10.xc11.qb)=0 v(xa.xr10.xc12.q)=0 v(xa.xr10.xc13.qb)=0 v(xa.xr10.xc14.q)=0 v(xa.xr10.xc15.qb)=0
.ic v(xa.xr11.xc0.qb)=0 v(xa.xr11.xc1.q)=0 v(xa.xr11.xc2.qb)=0 v(xa.xr11.xc3.q)=0 v(xa.xr11.xc4.qb)=0 v(xa.xr11.xc5.q)=0 v(xa.xr11.xc6.qb)=0 v(xa.xr11.xc7.q)=0
.ic v(xa.xr11.xc8.qb)=0 v(xa.xr11.xc9.q)=0 v(xa.xr11.xc10.qb)=0 v(xa.xr11.xc11.q)=0 v(xa.xr11.xc12.qb)=0 v(xa.xr11.xc13.q)=0 v(xa.xr11.xc14.qb)=0 v(xa.xr11.xc15.q)=0
.ic v(xa.xr12.xc0.q)=0 v(xa.xr12.xc1.qb)=0 v(xa.xr12.xc2.q)=0 v(xa.xr12.xc3.qb)=0 v(xa.xr12.xc4.q)=0 v(xa.xr12.xc5.qb)=0 v(xa.xr12.xc6.q)=0 v(xa.xr12.xc7.qb)=0
.ic v(xa.xr12.xc8.q)=0 v(xa.xr12.xc9.qb)=0 v(xa.xr12.xc10.q)=0 v(xa.xr12.xc11.qb)=0 v(xa.xr12.xc12.q)=0 v(xa.xr12.xc13.qb)=0 v(xa.xr12.xc14.q)=0 v(xa.xr12.xc15.qb)=0
.ic v(xa.xr13.xc0.qb)=0 v(xa.xr13.xc1.q)=0 v(xa.xr13.xc2.qb)=0 v(xa.xr13.xc3.q)=0 v(xa.xr13.xc4.qb)=0 v(xa.xr13.xc5.q)=0 v(xa.xr13.xc6.qb)=0 v(xa.xr13.xc7.q)=0
.ic v(xa.xr13.xc8.qb)=0 v(xa.xr13.xc9.q)=0 v(xa.xr13.xc10.qb)=0 v(xa.xr13.xc11.q)=0 v(xa.xr13.xc12.qb)=0 v(xa.xr13.xc13.q)=0 v(xa.xr13.xc14.qb)=0 v(xa.xr13.xc15.q)=0
.ic v(xa.xr14.xc0.q)=0 v(xa.xr14.xc1.qb)=0 v(xa.xr14.xc2.q)=0 v(xa.xr14.xc3.qb)=0 v(xa.xr14.xc4.q)=0 v(xa.xr14.xc5.qb)=0 v(xa.xr14.xc6.q)=0 v(xa.xr14.xc7.qb)=0
.ic v(xa.xr14.xc8.q)=0 v(xa.xr14.xc9.qb)=0 v(xa.xr14.xc10.q)=0 v(xa.xr14.xc11.qb)=0 v(xa.xr14.xc12.q)=0 v(xa.xr14.xc13.qb)=0 v(xa.xr14.xc14.q)=0 v(xa.xr14.xc15.qb)=0
.ic v(xa.xr15.xc0.qb)=0 v(xa.xr15.xc1.q)=0 v(xa.xr15.xc2.qb)=0 v(xa.xr15.xc3.q)=0 v(xa.xr15.xc4.qb)=0 v(xa.xr15.xc5.q)=0 v(xa.xr15.xc6.qb)=0 v(xa.xr15.xc7.q)=0
.ic v(xa.xr15.xc8.qb)=0 v(xa.xr15.xc9.q)=0 v(xa.xr15.xc10.qb)=0 v(xa.xr15.xc11.q)=0 v(xa.xr15.xc12.qb)=0 v(xa.xr15.xc13.q)=0 v(xa.xr15.xc14.qb)=0 v(xa.xr15.xc15.q)=0

.option klu

.control
set num_threads=1
save v(vret) v(vdd) i(vmeter) @m.xgen.xcore.xfol.xf0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgen.xcore.xfol.xf1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgen.xcore.xfol.xf2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgen.xcore.xfol.xf3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgen.xcore.xfol.xf4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xgen.xcore.xfol.xs0.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs1.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs2.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs3.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs4.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs5.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs6.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs7.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs8.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs9.msky130_fd_pr__nfet_01v8[id] @m.xgen.xcore.xfol.xs10.msky130_fd_pr__nfet_01v8[id] @m.xa.xr0.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr0.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr1.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr1.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr2.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr2.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr3.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr3.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr4.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr4.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr5.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr5.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr6.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr6.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr7.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr7.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr8.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr8.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr9.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr9.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr10.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr10.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr11.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr11.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr12.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr12.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr13.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr13.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr14.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr14.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xa.xr15.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xa.xr15.xsw.xret.msky130_fd_pr__nfet_01v8[id]
save i(vbl0) i(vblb0) i(vbl1) i(vblb1) i(vbl2) i(vblb2) i(vbl3) i(vblb3) i(vbl4) i(vblb4) i(vbl5) i(vblb5) i(vbl6) i(vblb6) i(vbl7) i(vblb7) i(vbl8) i(vblb8) i(vbl9) i(vblb9) i(vbl10) i(vblb10) i(vbl11) i(vblb11) i(vbl12) i(vblb12) i(vbl13) i(vblb13) i(vbl14) i(vblb14) i(vbl15) i(vblb15)
tran 1n 40u 0 20n
* array power: header current from VDD (a pfet's id leaves its drain) and the current that
* the array takes from VRET, each times its source voltage. A drowsy cell holding 1 takes
* bitline current at VDD and returns it into VRET, so VRET's current can come out negative;
* the bitline power, the current that the bitlines carry into the array at VDD, is measured
* beside the rails in both states. The slices are extracted, so the bench reads their bitline
* current at ammeters and not at the precharge devices.
let iheaders = (@m.xa.xr0.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] + @m.xa.xr1.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr2.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] + @m.xa.xr3.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xa.xr4.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr5.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] + @m.xa.xr6.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xa.xr7.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr8.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] + @m.xa.xr9.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xa.xr10.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr11.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr12.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr13.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr14.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr15.xsw.xhdr.msky130_fd_pr__pfet_01v8[id])
let iret = i(vmeter)
let parray = iheaders*v(vdd) + iret*v(vret)
let pbitline = (i(vbl0) + i(vblb0) +
+ i(vbl1) + i(vblb1) +
+ i(vbl2) + i(vblb2) +
+ i(vbl3) + i(vblb3) +
+ i(vbl4) + i(vblb4) +
+ i(vbl5) + i(vblb5) +
+ i(vbl6) + i(vblb6) +
+ i(vbl7) + i(vblb7) +
+ i(vbl8) + i(vblb8) +
+ i(vbl9) + i(vblb9) +
+ i(vbl10) + i(vblb10) +
+ i(vbl11) + i(vblb11) +
+ i(vbl12) + i(vblb12) +
+ i(vbl13) + i(vblb13) +
+ i(vbl14) + i(vblb14) +
+ i(vbl15) + i(vblb15))*v(vdd)
meas tran p_active avg parray from=6u to=10u
meas tran p_drowsy avg parray from=30u to=40u
meas tran i_headers avg iheaders from=30u to=40u
meas tran i_vret avg iret from=30u to=40u
meas tran p_bitline avg pbitline from=30u to=40u
meas tran p_bitline_active avg pbitline from=6u to=10u
meas tran vret_avg avg v(vret) from=30u to=40u
* the specification's array power is the rails alone; the bitline current is added only to
* the second ratio
let ratio_pct = 100*p_drowsy/p_active
let ratio_with_bitline_pct = 100*(p_drowsy + p_bitline)/(p_active + p_bitline_active)
let bitline_leak_nw = p_bitline*1e9
let rails_active_nw = p_active*1e9
let rails_drowsy_nw = p_drowsy*1e9

* follower power from VDD, and the bias sink beside the array's net current from VRET
* (negative where the array pushes current into the rail)
let ifollower = @m.xgen.xcore.xfol.xf0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgen.xcore.xfol.xf1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgen.xcore.xfol.xf2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgen.xcore.xfol.xf3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgen.xcore.xfol.xf4.msky130_fd_pr__nfet_01v8_lvt[id]
let isink = @m.xgen.xcore.xfol.xs0.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs1.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs2.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs3.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs4.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs5.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs6.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs7.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs8.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs9.msky130_fd_pr__nfet_01v8[id] + @m.xgen.xcore.xfol.xs10.msky130_fd_pr__nfet_01v8[id]
meas tran i_follower avg ifollower from=30u to=40u
meas tran i_sink avg isink from=30u to=40u
meas tran vdd_avg avg v(vdd) from=30u to=40u
let follower_vdd_nw = i_follower*vdd_avg*1e9
let bias_sink_na = i_sink*1e9
let vret_load_na = i_vret*1e9
let header_share_pct = 100*i_headers*vdd_avg/p_active
let vret_mv = vret_avg*1000
echo "ratio_pct = $&ratio_pct"
echo "ratio_with_bitline_pct = $&ratio_with_bitline_pct"
echo "bitline_leak_nw = $&bitline_leak_nw"
echo "rails_active_nw = $&rails_active_nw"
echo "rails_drowsy_nw = $&rails_drowsy_nw"
echo "follower_vdd_nw = $&follower_vdd_nw"
echo "bias_sink_na = $&bias_sink_na"
echo "vret_load_na = $&vret_load_na"
echo "header_share_pct = $&header_share_pct"
echo "vret_mv = $&vret_mv"
.endc
.end
