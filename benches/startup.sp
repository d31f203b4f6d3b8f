* Rail generator start-up
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice

* drowsy row: bitlines on VDD, wordline off, rail on VRET
.subckt drowsy_row VRET AWAKE VDD VSS
XR VSS VSS AWAKE VSS VRET VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS row
.ends drowsy_row

* the level in force, read from the tap that the generator follows
ELVL lvl 0 xgen.xcore.ref 0 1

* supply and reference ramp from 0 in 10 us, the reference behind 10 kohm
VVDD vdd 0 pwl(0 0 10u {vdd})
VVREF vref_src 0 pwl(0 0 10u {vref})
RVREF vref_src vref 10k

* level low, every row asleep as after reset
VLEVEL level_src 0 0
RLEVEL level_src level 1k
VAWAKE awake_src 0 0
RAWAKE awake_src awake 1k

XGEN vref level vdd vret vdd 0 ret_gen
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

.option klu
.control
set num_threads=1
save v(vret) v(vdd) v(lvl)
tran 50n 250u 0 200n uic

* settle time: the last time point at which VRET is more than 20 mV from its level, so a
* rail that rises without overshoot and one that rings are judged alike
let outside = abs(v(vret) - v(lvl)) gt 0.02
let settle_us = vecmax(time * outside) * 1e6
meas tran vret_final avg v(vret) from=230u to=250u
print settle_us vret_final
.endc
.end
