* Generator supply current, off and on
.include $ROOT/netlist/rail_switch.spice
.include $ROOT/netlist/ret_gen.spice

* supplies: the generator on its own source, the rail switches on another
VVDDG vddg 0 {vdd}
VVDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k
VLEVEL level 0 0

* GEN_ON low for 50 us and then raised
VGEN gen_on 0 pwl(0 0 50u 0 50.0001u {vdd})

XGEN vref level gen_on vret vddg 0 ret_gen

* the rail as retention off leaves it: 16 switches with their rows on VDD
VAWAKE awake 0 {vdd}
XS0 awake vret vddr0 vdd 0 rail_switch
XS1 awake vret vddr1 vdd 0 rail_switch
XS2 awake vret vddr2 vdd 0 rail_switch
XS3 awake vret vddr3 vdd 0 rail_switch
XS4 awake vret vddr4 vdd 0 rail_switch
XS5 awake vret vddr5 vdd 0 rail_switch
XS6 awake vret vddr6 vdd 0 rail_switch
XS7 awake vret vddr7 vdd 0 rail_switch
XS8 awake vret vddr8 vdd 0 rail_switch
XS9 awake vret vddr9 vdd 0 rail_switch
XS10 awake vret vddr10 vdd 0 rail_switch
XS11 awake vret vddr11 vdd 0 rail_switch
XS12 awake vret vddr12 vdd 0 rail_switch
XS13 awake vret vddr13 vdd 0 rail_switch
XS14 awake vret vddr14 vdd 0 rail_switch
XS15 awake vret vddr15 vdd 0 rail_switch

* Start from the operating point with GEN_ON low, because leakage sets the floating rail over
* seconds. gmin is lowered for the same reason as in the start-up deck
.option klu gmin=1e-15
.control
set num_threads=1
save v(vret) v(xgen.xcore.ref) i(vvddg) i(vvref)
tran 20n 450u 0 100n

* powered down
meas tran vret_off find v(vret) at=10u
meas tran idd_off avg i(vvddg) from=10u to=49.9u
meas tran iref_off avg i(vvref) from=10u to=49.9u
let idd_off_na = -idd_off*1e9
let iref_off_na = -iref_off*1e9
let off_na = idd_off_na + iref_off_na
print vret_off idd_off_na iref_off_na off_na

* on, 350 us after GEN_ON rises
meas tran vret_on avg v(vret) from=400u to=450u
meas tran level avg v(xgen.xcore.ref) from=400u to=450u
meas tran idd_on avg i(vvddg) from=400u to=450u
meas tran iref_on avg i(vvref) from=400u to=450u
let rail_error_mv = (vret_on - level)*1000
let idd_on_na = -idd_on*1e9
let iref_on_na = -iref_on*1e9
let on_na = idd_on_na + iref_on_na
print rail_error_mv idd_on_na iref_on_na on_na
.endc
.end
