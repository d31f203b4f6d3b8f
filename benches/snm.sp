* Hold SNM of a drowsy cell on the generated low level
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
op
let vret_mv = v(vret)*1000
echo "vret_mv = $&vret_mv"
alter rq = 1
dc vq 0 0.7 0.002
wrdata snm_q.txt v(xa.xr0.xc0.qb)
alter rq = 1e12
alter rqb = 1
dc vqb 0 0.7 0.002
wrdata snm_qb.txt v(xa.xr0.xc0.q)
alter rqb = 1e12
.endc
.end
