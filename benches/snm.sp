* Hold SNM of a drowsy cell on the generated low level
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice
.csparam vdd={vdd}

* a drowsy row on the generator, wordline low, bitlines and n-well at VDD; the other
* fifteen rows only add leakage to VRET, which is left out to keep the sweeps short
XR 0 0 0 0 vret vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 row
XGEN vref_pin level vdd vret vdd 0 ret_gen
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref_pin 10k
vlevel level_src 0 0
rlevel level_src level 200

* loop breakers on the cell under test: 1 ohm forces a node, 1 Tohm releases it; the
* forced node ramps over 10 ms, because DC sweeps of the generator need gmin stepping
* at every point and take minutes
vq q_force 0 pwl(0 0 10m 0.7)
rq q_force xr.xc0.q 1e12
vqb qb_force 0 pwl(0 0 10m 0.7)
rqb qb_force xr.xc0.qb 1e12

.option klu
.control
set num_threads=1
set wr_singlescale
op
let vret_mv = v(vret)*1000
echo "vret_mv = $&vret_mv"
alter rq = 1
tran 10u 10m 0 20u
linearize v(xr.xc0.q) v(xr.xc0.qb)
let sweep = v(xr.xc0.q)
let response = v(xr.xc0.qb)
setscale sweep
wrdata snm_q.txt response
alter rq = 1e12
alter rqb = 1
tran 10u 10m 0 20u
linearize v(xr.xc0.q) v(xr.xc0.qb)
let sweep = v(xr.xc0.qb)
let response = v(xr.xc0.q)
setscale sweep
wrdata snm_qb.txt response
alter rqb = 1e12
.endc
.end
