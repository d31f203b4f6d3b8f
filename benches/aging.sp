* Hold SNM with aged pfets at the high level
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice
.csparam vdd={vdd}

* drowsy array on the generator, wordlines low, bitlines and n-well at VDD
XA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vret vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd 0 array
XGEN vref_pin level vret vdd 0 ret_gen
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref_pin 10k
vlevel level_src 0 0
rlevel level_src level 200

* loop breakers on the cell under test: 1 ohm forces a node, 1 Tohm releases it
vq q_force 0 0
rq q_force xa.xr0.xc0.q 1e12
vqb qb_force 0 0
rqb qb_force xa.xr0.xc0.qb 1e12

.control
set num_threads=1
set wr_singlescale
* unshifted, low level
alter rq = 1
dc vq 0 0.7 0.002
wrdata snm_q_low.txt v(xa.xr0.xc0.qb)
alter rq = 1e12
alter rqb = 1
dc vqb 0 0.7 0.002
wrdata snm_qb_low.txt v(xa.xr0.xc0.q)
alter rqb = 1e12

* both pull-ups of the cell under test 30 mV higher in |Vth|, high level
let level_high = vdd
alter vlevel = $&level_high
let dv = @m.xa.xr0.xc0.xpu0.msky130_fd_pr__pfet_01v8[delvto]
let xpu0_before = dv
alter @m.xa.xr0.xc0.xpu0.msky130_fd_pr__pfet_01v8[delvto] = $&dv - 0.03
let dv = @m.xa.xr0.xc0.xpu0.msky130_fd_pr__pfet_01v8[delvto]
let xpu0_shift_mv = (dv - xpu0_before)*1000
echo "xpu0_delvto_shift_mv = $&xpu0_shift_mv"
let dv = @m.xa.xr0.xc0.xpu1.msky130_fd_pr__pfet_01v8[delvto]
let xpu1_before = dv
alter @m.xa.xr0.xc0.xpu1.msky130_fd_pr__pfet_01v8[delvto] = $&dv - 0.03
let dv = @m.xa.xr0.xc0.xpu1.msky130_fd_pr__pfet_01v8[delvto]
let xpu1_shift_mv = (dv - xpu1_before)*1000
echo "xpu1_delvto_shift_mv = $&xpu1_shift_mv"
alter rq = 1
dc vq 0 0.7 0.002
wrdata snm_q_high.txt v(xa.xr0.xc0.qb)
alter rq = 1e12
alter rqb = 1
dc vqb 0 0.7 0.002
wrdata snm_qb_high.txt v(xa.xr0.xc0.q)
alter rqb = 1e12
.endc
.end
