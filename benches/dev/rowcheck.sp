* Row wake and drop check
.include $ROOT/netlist/row.spice
.param bl = {vdd}
xr 0 0 awake 0 vret vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 row
vdd vdd 0 {vdd}
vret vret 0 0.45
vaw awake_s 0 pulse(0 {vdd} 20n 100p 100p 40n 10u)
raw awake_s awake 500
.ic v(xr.vddr)=0.45 v(xr.xc0.q)=0.45 v(xr.xc0.qb)=0
.control
set num_threads=1
save v(awake) v(xr.vddr) i(vret) i(vdd) v(xr.xsw.hdr_n) v(xr.xsw.ret_en)
tran 10p 2u uic
meas tran supply find v(vdd) at=10n
let half = supply/2
let near = supply - 0.05
meas tran wake_ns trig v(awake) val=$&half rise=1 targ v(xr.vddr) val=$&near rise=1
meas tran dump_fc integ i(vret) from=60n to=120n
meas tran vddr_drop trig v(awake) val=0.9 fall=1 targ v(xr.vddr) val=0.5 fall=1
let wake_ns = wake_ns*1e9
let dump_fc = -dump_fc*1e15
print wake_ns dump_fc
meas tran ivret_avg avg i(vret) from=1.5u to=2u
meas tran ivdd_awake avg i(vdd) from=45n to=60n
print ivret_avg ivdd_awake
meas tran hdrn avg v(xr.xsw.hdr_n) from=1.5u to=2u
meas tran reten avg v(xr.xsw.ret_en) from=1.5u to=2u
meas tran ivdd_sleep avg i(vdd) from=1.5u to=2u
.endc
.end
