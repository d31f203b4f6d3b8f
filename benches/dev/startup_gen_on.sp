* Generator start-up from GEN_ON
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice

* awake row: rail on VDD through its header, retention switch off, bitlines on VDD
.subckt awake_row VRET AWAKE VDD VSS
XR VSS VSS AWAKE VRET VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS row
.ends awake_row

* the level in force, read from the tap that the generator follows
ELVL lvl 0 xgen.xcore.ref 0 1

* supplies: the generator on its own source, so its current is measured alone
VVDD vdd 0 {vdd}
VVDDG vddg 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k

* level low; every row held on VDD, as the controller keeps them while GEN_ON is low and
* through the start-up count
VLEVEL level 0 0
VAWAKE awake 0 {vdd}

* GEN_ON through a kit buffer, low for 20 us and then raised
VGEN gen_on_src 0 pwl(0 0 20u 0 20.0001u {vdd})
XBUF gen_on_src 0 0 vdd vdd gen_on sky130_fd_sc_hd__buf_2

XGEN vref level gen_on vret vddg 0 ret_gen
XR0 vret awake vdd 0 awake_row
XR1 vret awake vdd 0 awake_row
XR2 vret awake vdd 0 awake_row
XR3 vret awake vdd 0 awake_row
XR4 vret awake vdd 0 awake_row
XR5 vret awake vdd 0 awake_row
XR6 vret awake vdd 0 awake_row
XR7 vret awake vdd 0 awake_row
XR8 vret awake vdd 0 awake_row
XR9 vret awake vdd 0 awake_row
XR10 vret awake vdd 0 awake_row
XR11 vret awake vdd 0 awake_row
XR12 vret awake vdd 0 awake_row
XR13 vret awake vdd 0 awake_row
XR14 vret awake vdd 0 awake_row
XR15 vret awake vdd 0 awake_row

* The powered-down rail is a floating node that leakage sets over seconds, far beyond any
* transient, so it is taken from the operating point with GEN_ON low. gmin is lowered because
* the default 1 pS per junction is comparable to the leakage that sets the node at tt
.option klu gmin=1e-15
.control
set num_threads=1
save v(vret) v(lvl) v(gen_on) v(xgen.xcore.fg) v(xgen.xcore.xdis.dg) i(vvddg) i(vvref)
tran 50n 320u 0 200n

* powered down: the rail where leakage holds it, and the generator's own currents
meas tran vret_off_v find v(vret) at=1u
meas tran vret_edge_v find v(vret) at=19.9u
meas tran idd_off avg i(vvddg) from=5u to=19.9u
meas tran iref_off avg i(vvref) from=5u to=19.9u
let idd_off_na = -idd_off*1e9
let iref_off_na = -iref_off*1e9
let drift_mv = (vret_edge_v - vret_off_v)*1000

* start-up: the last time after GEN_ON rises at which VRET is more than 20 mV from its
* level, so a rail that ends up ringing or drifting out again is judged alike
let outside = abs(v(vret) - v(lvl)) gt 0.02
let settle_us = vecmax(time * outside)*1e6 - 20
meas tran vret_final avg v(vret) from=300u to=320u
meas tran level_v avg v(lvl) from=300u to=320u
meas tran idd_on avg i(vvddg) from=300u to=320u
meas tran iref_on avg i(vvref) from=300u to=320u
let idd_on_na = -idd_on*1e9
let iref_on_na = -iref_on*1e9
print vret_off_v drift_mv idd_off_na iref_off_na settle_us vret_final level_v idd_on_na iref_on_na
.endc
.end
