* Rail generator loop stability
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice

* drowsy row: bitlines precharged to VDD, wordline off, rail on VRET
.subckt drowsy_row VRET AWAKE VDD VSS
XR VSS VSS AWAKE VRET VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS row
.ends drowsy_row

* supplies, the reference behind 10 kohm for each copy, level and row controls
VVDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
VLEVEL level_src 0 0
RLEVEL level_src level 1k
VAWAKE awake_src 0 0
RAWAKE awake_src awake 1k

* main loop opened at the amplifier input, 0 drowsy rows
RVREF0 vref_src vref0 10k
XG0 vref0 level vret0 fb0 vret0 vdd 0 ret_gen_core
LB0 vret0 fb0 1e9
CB0 fb0 inj0 1
VINJ0 inj0 0 dc 0 ac 1

* main loop opened at the amplifier input, 1 drowsy rows
RVREF1 vref_src vref1 10k
XG1 vref1 level vret1 fb1 vret1 vdd 0 ret_gen_core
LB1 vret1 fb1 1e9
CB1 fb1 inj1 1
VINJ1 inj1 0 dc 0 ac 1
XR1_0 vret1 awake vdd 0 drowsy_row

* main loop opened at the amplifier input, 8 drowsy rows
RVREF8 vref_src vref8 10k
XG8 vref8 level vret8 fb8 vret8 vdd 0 ret_gen_core
LB8 vret8 fb8 1e9
CB8 fb8 inj8 1
VINJ8 inj8 0 dc 0 ac 1
XR8_0 vret8 awake vdd 0 drowsy_row
XR8_1 vret8 awake vdd 0 drowsy_row
XR8_2 vret8 awake vdd 0 drowsy_row
XR8_3 vret8 awake vdd 0 drowsy_row
XR8_4 vret8 awake vdd 0 drowsy_row
XR8_5 vret8 awake vdd 0 drowsy_row
XR8_6 vret8 awake vdd 0 drowsy_row
XR8_7 vret8 awake vdd 0 drowsy_row

* main loop opened at the amplifier input, 16 drowsy rows
RVREF16 vref_src vref16 10k
XG16 vref16 level vret16 fb16 vret16 vdd 0 ret_gen_core
LB16 vret16 fb16 1e9
CB16 fb16 inj16 1
VINJ16 inj16 0 dc 0 ac 1
XR16_0 vret16 awake vdd 0 drowsy_row
XR16_1 vret16 awake vdd 0 drowsy_row
XR16_2 vret16 awake vdd 0 drowsy_row
XR16_3 vret16 awake vdd 0 drowsy_row
XR16_4 vret16 awake vdd 0 drowsy_row
XR16_5 vret16 awake vdd 0 drowsy_row
XR16_6 vret16 awake vdd 0 drowsy_row
XR16_7 vret16 awake vdd 0 drowsy_row
XR16_8 vret16 awake vdd 0 drowsy_row
XR16_9 vret16 awake vdd 0 drowsy_row
XR16_10 vret16 awake vdd 0 drowsy_row
XR16_11 vret16 awake vdd 0 drowsy_row
XR16_12 vret16 awake vdd 0 drowsy_row
XR16_13 vret16 awake vdd 0 drowsy_row
XR16_14 vret16 awake vdd 0 drowsy_row
XR16_15 vret16 awake vdd 0 drowsy_row

* discharger loop opened at its sense input, engaged by 4 uA pushed into the rail, the average
* of a row change every 20 ns; the margin is the angle of the loop gain from -1 at its last
* unity crossing
RVREFD vref_src vrefd 10k
XGD vrefd level vretd vretd sd vdd 0 ret_gen_core
LBD vretd sd 1e9
CBD sd injd 1
VINJD injd 0 dc 0 ac 1
RPUSH vdd vretd 330k
XRD_0 vretd awake vdd 0 drowsy_row
XRD_1 vretd awake vdd 0 drowsy_row
XRD_2 vretd awake vdd 0 drowsy_row
XRD_3 vretd awake vdd 0 drowsy_row
XRD_4 vretd awake vdd 0 drowsy_row
XRD_5 vretd awake vdd 0 drowsy_row
XRD_6 vretd awake vdd 0 drowsy_row
XRD_7 vretd awake vdd 0 drowsy_row
XRD_8 vretd awake vdd 0 drowsy_row
XRD_9 vretd awake vdd 0 drowsy_row
XRD_10 vretd awake vdd 0 drowsy_row
XRD_11 vretd awake vdd 0 drowsy_row
XRD_12 vretd awake vdd 0 drowsy_row
XRD_13 vretd awake vdd 0 drowsy_row
XRD_14 vretd awake vdd 0 drowsy_row
XRD_15 vretd awake vdd 0 drowsy_row

* start points for the engaged copy, whose operating point is slow to find
.nodeset v(vretd)=0.49 v(xgd.xdis.dg)=0.69 v(xgd.fg)=0.91 v(xgd.xclp.p)=1.0

.control
set num_threads=1
* the rail that the engaged copy holds, and its discharger gate
op
let dis_vret_mv = v(vretd)*1000
let dis_gate_mv = v(xgd.xdis.dg)*1000
print dis_vret_mv dis_gate_mv
ac dec 20 0.1 1g
let loop = -v(vret0)/v(fb0)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc0 when mag=0 fall=1
meas ac ph0 find phase at=fc0
let phn = ph0 - 360*floor((ph0 + 180)/360)
let pm0 = 180 - abs(phn)
let loop = -v(vret1)/v(fb1)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc1 when mag=0 fall=1
meas ac ph1 find phase at=fc1
let phn = ph1 - 360*floor((ph1 + 180)/360)
let pm1 = 180 - abs(phn)
let loop = -v(vret8)/v(fb8)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc8 when mag=0 fall=1
meas ac ph8 find phase at=fc8
let phn = ph8 - 360*floor((ph8 + 180)/360)
let pm8 = 180 - abs(phn)
let loop = -v(vret16)/v(fb16)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc16 when mag=0 fall=1
meas ac ph16 find phase at=fc16
let phn = ph16 - 360*floor((ph16 + 180)/360)
let pm16 = 180 - abs(phn)
let loop = -v(vretd)/v(sd)
let mag = db(loop)
let phase = cph(loop)*180/pi
* a discharger loop whose gain stays under unity at every frequency can't ring: its margin is
* taken as 180 degrees, and its peak gain and the rail it holds are printed beside it
let dis_peak_db = vecmax(mag)
let pmd = 180
if dis_peak_db gt 0
  meas ac fcd when mag=0 fall=last
  meas ac phd find phase at=fcd
  let phn = phd - 360*floor((phd + 180)/360)
  let pmd = 180 - abs(phn)
end
let phase_margin_deg = pm0
if pm1 < phase_margin_deg
  let phase_margin_deg = pm1
end
if pm8 < phase_margin_deg
  let phase_margin_deg = pm8
end
if pm16 < phase_margin_deg
  let phase_margin_deg = pm16
end
let discharger_margin_deg = pmd
print pm0 pm1 pm8 pm16 fc0 fc16 dis_peak_db
print phase_margin_deg discharger_margin_deg
.endc
.end
