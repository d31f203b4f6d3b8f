* Generator start-up from GEN_ON
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice

* drowsy row as the startup bench loads the rail: bitlines on VDD, wordline off, rail on VRET
.subckt drowsy_row VRET AWAKE VDD VSS
XR VSS VSS AWAKE VSS VRET VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS row
.ends drowsy_row

* the level in force, read from the tap that the generator follows
ELVL lvl 0 xgen.xcore.ref 0 1

* supply, and the reference behind 10 kohm
VVDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k

* level low and every row drowsy, as in the startup bench. Run with rows_awake=1 for the rows
* on VDD that the controller keeps through the start-up count, which load the rail far less
.param rows_awake=0
VLEVEL level 0 0
VAWAKE awake 0 {rows_awake*vdd}

* GEN_ON through a kit buffer, low for 20 us and then raised
VGEN gen_on_src 0 pwl(0 0 20u 0 20.0001u {vdd})
XBUF gen_on_src 0 0 vdd vdd gen_on sky130_fd_sc_hd__buf_2

XGEN vref level gen_on vret vdd 0 ret_gen
XR0 vret awake vdd 0 drowsy_row
XR1 vret awake vdd 0 drowsy_row
XR2 vret awake vdd 0 drowsy_row
XR3 vret awake vdd 0 drowsy_row
XR4 vret awake vdd 0 drowsy_row
XR5 vret awake vdd 0 drowsy_row
XR6 vret awake vdd 0 drowsy_row
XR7 vret awake vdd 0 drowsy_row
XR8 vret awake vdd 0 drowsy_row
XR9 vret awake vdd 0 drowsy_row
XR10 vret awake vdd 0 drowsy_row
XR11 vret awake vdd 0 drowsy_row
XR12 vret awake vdd 0 drowsy_row
XR13 vret awake vdd 0 drowsy_row
XR14 vret awake vdd 0 drowsy_row
XR15 vret awake vdd 0 drowsy_row

* Take the powered-down rail from the operating point with GEN_ON low, because leakage sets
* that node over seconds, far beyond any transient. gmin is lowered since the default 1 pS a
* junction is comparable to the leakage that sets the node at tt
.option klu gmin=1e-15
.control
set num_threads=1
save v(vret) v(lvl) v(gen_on)
tran 50n 420u 0 200n

* powered-down rail
meas tran vret_off_v find v(vret) at=1u
meas tran vret_edge_v find v(vret) at=19.9u
let drift_mv = (vret_edge_v - vret_off_v)*1000

* settle time after GEN_ON rises: the last time VRET is more than 20 mV from the tap it
* follows, as the startup bench judges it
let outside = abs(v(vret) - v(lvl)) gt 0.02
let settle_us = vecmax(time * outside)*1e6 - 20

* final level, and the same criterion against it, which also catches a tap still settling
meas tran vret_final avg v(vret) from=400u to=420u
meas tran level_v avg v(lvl) from=400u to=420u
let final_error_mv = (vret_final - level_v)*1000
let outside_final = abs(v(vret) - level_v) gt 0.02
let settle_final_us = vecmax(time * outside_final)*1e6 - 20
print vret_off_v drift_mv settle_us settle_final_us vret_final level_v final_error_mv
.endc
.end
