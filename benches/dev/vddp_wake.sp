* VDDP wake from 0 V and switch leakage

* supplies: the switch on its own source, so its current is measured alone
vdd vdd 0 {vdd}
vsw vdd_switch 0 {vdd}

* controller outputs through its kit buffers: ISO held, VDDP_EN raised at 20 ns
ven en_src 0 pwl(0 0 20n 0 20.05n {vdd})
XBEN en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
viso iso_src 0 {vdd}
XBISO iso_src 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2

* other controller outputs at their sleep values, CLK stopped low
rclk clk 0 1k
rrden rden 0 1k
rwren wren 0 1k
rcolsel colsel 0 1k

XPSW en iso vddp vdd_switch 0 vddp_switch

* VDDP load: the timing block, 8 extracted slices and 16 wordline drivers
XTIM clk rden wren colsel iso pre_n wlen sae wen rsel_n0 rsel_n1 wsel0 wsel1 vddp vdd 0 timing
XCOL0 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d0 do0 bl0 blb0 bl1 blb1 vddp vdd 0 column_slice
rd0 d0 0 1k
cdo0 do0 0 20f
XCOL1 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d1 do1 bl2 blb2 bl3 blb3 vddp vdd 0 column_slice
rd1 d1 0 1k
cdo1 do1 0 20f
XCOL2 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d2 do2 bl4 blb4 bl5 blb5 vddp vdd 0 column_slice
rd2 d2 0 1k
cdo2 do2 0 20f
XCOL3 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d3 do3 bl6 blb6 bl7 blb7 vddp vdd 0 column_slice
rd3 d3 0 1k
cdo3 do3 0 20f
XCOL4 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d4 do4 bl8 blb8 bl9 blb9 vddp vdd 0 column_slice
rd4 d4 0 1k
cdo4 do4 0 20f
XCOL5 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d5 do5 bl10 blb10 bl11 blb11 vddp vdd 0 column_slice
rd5 d5 0 1k
cdo5 do5 0 20f
XCOL6 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d6 do6 bl12 blb12 bl13 blb13 vddp vdd 0 column_slice
rd6 d6 0 1k
cdo6 do6 0 20f
XCOL7 pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d7 do7 bl14 blb14 bl15 blb15 vddp vdd 0 column_slice
rd7 d7 0 1k
cdo7 do7 0 20f
XWL0 rowsel0 wlen iso wl0 vddp 0 wl_driver
rrowsel0 rowsel0 0 1k
XWL1 rowsel1 wlen iso wl1 vddp 0 wl_driver
rrowsel1 rowsel1 0 1k
XWL2 rowsel2 wlen iso wl2 vddp 0 wl_driver
rrowsel2 rowsel2 0 1k
XWL3 rowsel3 wlen iso wl3 vddp 0 wl_driver
rrowsel3 rowsel3 0 1k
XWL4 rowsel4 wlen iso wl4 vddp 0 wl_driver
rrowsel4 rowsel4 0 1k
XWL5 rowsel5 wlen iso wl5 vddp 0 wl_driver
rrowsel5 rowsel5 0 1k
XWL6 rowsel6 wlen iso wl6 vddp 0 wl_driver
rrowsel6 rowsel6 0 1k
XWL7 rowsel7 wlen iso wl7 vddp 0 wl_driver
rrowsel7 rowsel7 0 1k
XWL8 rowsel8 wlen iso wl8 vddp 0 wl_driver
rrowsel8 rowsel8 0 1k
XWL9 rowsel9 wlen iso wl9 vddp 0 wl_driver
rrowsel9 rowsel9 0 1k
XWL10 rowsel10 wlen iso wl10 vddp 0 wl_driver
rrowsel10 rowsel10 0 1k
XWL11 rowsel11 wlen iso wl11 vddp 0 wl_driver
rrowsel11 rowsel11 0 1k
XWL12 rowsel12 wlen iso wl12 vddp 0 wl_driver
rrowsel12 rowsel12 0 1k
XWL13 rowsel13 wlen iso wl13 vddp 0 wl_driver
rrowsel13 rowsel13 0 1k
XWL14 rowsel14 wlen iso wl14 vddp 0 wl_driver
rrowsel14 rowsel14 0 1k
XWL15 rowsel15 wlen iso wl15 vddp 0 wl_driver
rrowsel15 rowsel15 0 1k

* control wires across the slices, as the macro estimates them
cpre_n pre_n 0 9.6f
csae sae 0 9.6f
cwen wen 0 9.6f
crsel_n0 rsel_n0 0 9.6f
crsel_n1 rsel_n1 0 9.6f
cwsel0 wsel0 0 9.6f
cwsel1 wsel1 0 9.6f
ciso iso 0 9.6f

* wordlines (32 access gates and the wire) and bitlines (16 access drains and the wire)
cwl0 wl0 0 35f
cwl1 wl1 0 35f
cwl2 wl2 0 35f
cwl3 wl3 0 35f
cwl4 wl4 0 35f
cwl5 wl5 0 35f
cwl6 wl6 0 35f
cwl7 wl7 0 35f
cwl8 wl8 0 35f
cwl9 wl9 0 35f
cwl10 wl10 0 35f
cwl11 wl11 0 35f
cwl12 wl12 0 35f
cwl13 wl13 0 35f
cwl14 wl14 0 35f
cwl15 wl15 0 35f
cbl0 bl0 0 15f
cblb0 blb0 0 15f
cbl1 bl1 0 15f
cblb1 blb1 0 15f
cbl2 bl2 0 15f
cblb2 blb2 0 15f
cbl3 bl3 0 15f
cblb3 blb3 0 15f
cbl4 bl4 0 15f
cblb4 blb4 0 15f
cbl5 bl5 0 15f
cblb5 blb5 0 15f
cbl6 bl6 0 15f
cblb6 blb6 0 15f
cbl7 bl7 0 15f
cblb7 blb7 0 15f
cbl8 bl8 0 15f
cblb8 blb8 0 15f
cbl9 bl9 0 15f
cblb9 blb9 0 15f
cbl10 bl10 0 15f
cblb10 blb10 0 15f
cbl11 bl11 0 15f
cblb11 blb11 0 15f
cbl12 bl12 0 15f
cblb12 blb12 0 15f
cbl13 bl13 0 15f
cblb13 blb13 0 15f
cbl14 bl14 0 15f
cblb14 blb14 0 15f
cbl15 bl15 0 15f
cblb15 blb15 0 15f

* Start every DOUT latch in a set state, because both inputs sit at 0 in sleep and the
* operating point can otherwise leave the latch halfway
.ic v(xcol0.xsa_hold)=0 v(xcol1.xsa_hold)=0 v(xcol2.xsa_hold)=0 v(xcol3.xsa_hold)=0
.ic v(xcol4.xsa_hold)=0 v(xcol5.xsa_hold)=0 v(xcol6.xsa_hold)=0 v(xcol7.xsa_hold)=0

.control
set num_threads=1
save v(vdd) v(en) v(vddp) i(vsw) i(vdd) @m.xpsw.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xpsw.xpd.msky130_fd_pr__nfet_01v8[id]
tran 5p 40n

* Asleep: the switch's own supply current, the header's channel current, and what the pull-down
* sinks, which the load's own leakage into VDDP sets and VDD supplies
meas tran switch_off avg i(vsw) from=5n to=19n
meas tran header_off avg @m.xpsw.xhdr.msky130_fd_pr__pfet_01v8[id] from=5n to=19n
meas tran pulldown avg @m.xpsw.xpd.msky130_fd_pr__nfet_01v8[id] from=5n to=19n
meas tran vddp_asleep avg v(vddp) from=5n to=19n
let switch_off_na = -switch_off*1e9
let header_off_na = abs(header_off)*1e9
let pulldown_na = abs(pulldown)*1e9
let vddp_asleep_mv = vddp_asleep*1e3
print switch_off_na header_off_na pulldown_na vddp_asleep_mv

* wake: VDDP_EN at 50 % to VDDP within 5 % of VDD
meas tran supply find v(vdd) at=10n
let half = supply/2
let good = 0.95*supply
meas tran wake trig v(en) val=$&half rise=1 targ v(vddp) val=$&good rise=1
meas tran wake_charge integ i(vsw) from=20n to=40n
meas tran vddp_after min v(vddp) from=30n to=40n
let wake_ns = wake*1e9
let wake_charge_pc = -wake_charge*1e12
print wake_ns wake_charge_pc vddp_after
.endc
.end
