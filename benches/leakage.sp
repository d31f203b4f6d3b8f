* Array leakage, all rows awake against all rows drowsy
* Bitlines are held by the column slices' precharge, as in sleep.
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/column_slice.spice
.include $ROOT/netlist/ret_gen.spice
.csparam vdd={vdd}

* array with every row driven by the bench as the controller would
XA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 awake awake awake awake awake awake awake awake awake awake
+ awake awake awake awake awake awake vret bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6
+ blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ vdd 0 array

* column slices idle: precharge on, no sense, no write
XCOL0 0 vdd vdd 0 0 0 0 0 dout0 bl0 blb0 bl1 blb1 vdd 0 column_slice
XLD0 dout0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_2
XCOL1 0 vdd vdd 0 0 0 0 0 dout1 bl2 blb2 bl3 blb3 vdd 0 column_slice
XLD1 dout1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_2
XCOL2 0 vdd vdd 0 0 0 0 0 dout2 bl4 blb4 bl5 blb5 vdd 0 column_slice
XLD2 dout2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_2
XCOL3 0 vdd vdd 0 0 0 0 0 dout3 bl6 blb6 bl7 blb7 vdd 0 column_slice
XLD3 dout3 0 0 vdd vdd load3 sky130_fd_sc_hd__buf_2
XCOL4 0 vdd vdd 0 0 0 0 0 dout4 bl8 blb8 bl9 blb9 vdd 0 column_slice
XLD4 dout4 0 0 vdd vdd load4 sky130_fd_sc_hd__buf_2
XCOL5 0 vdd vdd 0 0 0 0 0 dout5 bl10 blb10 bl11 blb11 vdd 0 column_slice
XLD5 dout5 0 0 vdd vdd load5 sky130_fd_sc_hd__buf_2
XCOL6 0 vdd vdd 0 0 0 0 0 dout6 bl12 blb12 bl13 blb13 vdd 0 column_slice
XLD6 dout6 0 0 vdd vdd load6 sky130_fd_sc_hd__buf_2
XCOL7 0 vdd vdd 0 0 0 0 0 dout7 bl14 blb14 bl15 blb15 vdd 0 column_slice
XLD7 dout7 0 0 vdd vdd load7 sky130_fd_sc_hd__buf_2

* generator on the low level, reference behind 10 kohm
XGEN vref_pin 0 vret vdd 0 ret_gen
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref_pin 10k

* every row awake, then every row dropped at 10 us
vawake awake_src 0 pwl(0 {vdd} 10u {vdd} 10.0001u 0)
rawake awake_src awake 200

.control
set num_threads=1
save v(vret) v(vdd) @m.xa.xr0.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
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
+ @m.xa.xr15.xsw.xret.msky130_fd_pr__nfet_01v8[id] @m.xcol0.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol0.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol0.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol0.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol1.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol1.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol1.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol1.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol2.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol2.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol2.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol2.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol3.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol3.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol3.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol3.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol4.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol4.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol4.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol4.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol5.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol5.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol5.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol5.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol6.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol6.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol6.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol6.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol7.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol7.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] @m.xcol7.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id]
+ @m.xcol7.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id]
tran 1n 40u 0 20n
* current into the rails: headers from VDD, switches from VRET
let iheaders = -(@m.xa.xr0.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr1.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] + @m.xa.xr2.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xa.xr3.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr4.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] + @m.xa.xr5.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xa.xr6.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr7.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] + @m.xa.xr8.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ + @m.xa.xr9.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr10.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr11.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr12.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr13.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr14.xsw.xhdr.msky130_fd_pr__pfet_01v8[id] +
+ @m.xa.xr15.xsw.xhdr.msky130_fd_pr__pfet_01v8[id])
let iswitches = -(@m.xa.xr0.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr1.xsw.xret.msky130_fd_pr__nfet_01v8[id] + @m.xa.xr2.xsw.xret.msky130_fd_pr__nfet_01v8[id]
+ + @m.xa.xr3.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr4.xsw.xret.msky130_fd_pr__nfet_01v8[id] + @m.xa.xr5.xsw.xret.msky130_fd_pr__nfet_01v8[id]
+ + @m.xa.xr6.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr7.xsw.xret.msky130_fd_pr__nfet_01v8[id] + @m.xa.xr8.xsw.xret.msky130_fd_pr__nfet_01v8[id]
+ + @m.xa.xr9.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr10.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr11.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr12.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr13.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr14.xsw.xret.msky130_fd_pr__nfet_01v8[id] +
+ @m.xa.xr15.xsw.xret.msky130_fd_pr__nfet_01v8[id])
let parray = iheaders*v(vdd) + iswitches*v(vret)
let pbitline = -(@m.xcol0.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol0.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol0.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol0.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol1.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol1.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol1.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol1.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol2.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol2.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol2.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol2.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol3.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol3.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol3.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol3.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol4.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol4.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol4.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol4.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol5.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol5.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol5.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol5.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol6.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol6.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol6.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol6.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol7.xpre0.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol7.xpre0.xpblb.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol7.xpre1.xpbl.msky130_fd_pr__pfet_01v8[id] +
+ @m.xcol7.xpre1.xpblb.msky130_fd_pr__pfet_01v8[id])*v(vdd)
meas tran p_active avg parray from=6u to=10u
meas tran p_drowsy avg parray from=30u to=40u
meas tran p_headers avg iheaders from=30u to=40u
meas tran i_switches avg iswitches from=30u to=40u
meas tran p_bitline avg pbitline from=30u to=40u
meas tran vret_avg avg v(vret) from=30u to=40u
let ratio_pct = 100*p_drowsy/p_active
let bitline_leak_nw = p_bitline*1e9
let active_nw = p_active*1e9
let drowsy_nw = p_drowsy*1e9
let header_share_pct = 100*p_headers*vdd/p_active
let vret_mv = vret_avg*1000
echo "ratio_pct = $&ratio_pct"
echo "bitline_leak_nw = $&bitline_leak_nw"
echo "active_nw = $&active_nw"
echo "drowsy_nw = $&drowsy_nw"
echo "header_share_pct = $&header_share_pct"
echo "vret_mv = $&vret_mv"
.endc
.end
