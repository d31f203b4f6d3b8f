* Rail generator loop stability
* One generator with 16 drowsy rows, taken through its load cases one after another with
* alter, so that the deck holds 16 rows and not 41 (each sky130 transistor costs ngspice
* about 0.8 MB here, and five corners of this bench run side by side in CI)
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice

* drowsy row: bitlines precharged to VDD, wordline off, rail on VRET
.subckt drowsy_row VRET AWAKE VDD VSS
XR VSS VSS AWAKE VRET VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS row
.ends drowsy_row

* supplies, the reference behind 10 kohm, level and row controls
VVDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k
VLEVEL level_src 0 0
RLEVEL level_src level 1k
VAWAKE awake_src 0 0
RAWAKE awake_src awake 1k

* the generator; FB is the main amplifier's input, SENSE the discharger amplifier's input
XG vref level vret fb sd vdd 0 ret_gen_core

* loop breaks: a break is open with 1 GH and 1 F (DC closed, AC driven from its source) and
* closed with 1 pH and 1 aF, set by alter before each analysis
LB vret fb 1e9
CB fb inj 1
VINJ inj 0 dc 0 ac 1
LBD vret sd 1e-12
CBD sd injd 1e-18
VINJD injd 0 dc 0 ac 0

* 16 drowsy rows in groups of 1, 7 and 8, each group joined to VRET by a switch resistor:
* 1 ohm joined (under 1 mV at the rows' nA and far above 1 GHz with their capacitance),
* 1 Tohm apart
RSWA vret vreta 1e12
RSWB vret vretb 1e12
RSWC vret vretc 1e12
XRA_0 vreta awake vdd 0 drowsy_row
XRB_0 vretb awake vdd 0 drowsy_row
XRB_1 vretb awake vdd 0 drowsy_row
XRB_2 vretb awake vdd 0 drowsy_row
XRB_3 vretb awake vdd 0 drowsy_row
XRB_4 vretb awake vdd 0 drowsy_row
XRB_5 vretb awake vdd 0 drowsy_row
XRB_6 vretb awake vdd 0 drowsy_row
XRC_0 vretc awake vdd 0 drowsy_row
XRC_1 vretc awake vdd 0 drowsy_row
XRC_2 vretc awake vdd 0 drowsy_row
XRC_3 vretc awake vdd 0 drowsy_row
XRC_4 vretc awake vdd 0 drowsy_row
XRC_5 vretc awake vdd 0 drowsy_row
XRC_6 vretc awake vdd 0 drowsy_row
XRC_7 vretc awake vdd 0 drowsy_row

* the discharger is engaged by 4 uA pushed into the rail, the average of a row change every
* 20 ns; the push is 1 Pohm (off) for the main loop cases
RPUSH vdd vret 1e15

* start points for the engaged case, whose operating point is slow to find
.nodeset v(vret)=0.49 v(xg.xdis.dg)=0.69 v(xg.fg)=0.91 v(xg.xclp.p)=1.0

.control
set num_threads=1
save v(vret) v(fb) v(sd) v(xg.xdis.dg)
* every analysis opens a new plot, so each figure is kept in a variable as it is found
* main loop opened at the amplifier input with 0, 1, 8 and 16 drowsy rows; the margin is
* the angle of the loop gain from -1 at its first unity crossing
op
let vret0_mv = v(vret)*1000
set vret0_v = "$&vret0_mv"
ac dec 20 0.1 1g
let loop = -v(vret)/v(fb)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc0 when mag=0 fall=1
set fc0_v = "$&fc0"
meas ac ph0 find phase at=fc0
let phn = ph0 - 360*floor((ph0 + 180)/360)
let pm0 = 180 - abs(phn)
set pm0_v = "$&pm0"
alter rswa = 1
ac dec 20 0.1 1g
let loop = -v(vret)/v(fb)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc1 when mag=0 fall=1
meas ac ph1 find phase at=fc1
let phn = ph1 - 360*floor((ph1 + 180)/360)
let pm1 = 180 - abs(phn)
set pm1_v = "$&pm1"
alter rswb = 1
ac dec 20 0.1 1g
let loop = -v(vret)/v(fb)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc8 when mag=0 fall=1
meas ac ph8 find phase at=fc8
let phn = ph8 - 360*floor((ph8 + 180)/360)
let pm8 = 180 - abs(phn)
set pm8_v = "$&pm8"
alter rswc = 1
op
let vret16_mv = v(vret)*1000
set vret16_v = "$&vret16_mv"
ac dec 20 0.1 1g
let loop = -v(vret)/v(fb)
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac fc16 when mag=0 fall=1
set fc16_v = "$&fc16"
meas ac ph16 find phase at=fc16
let phn = ph16 - 360*floor((ph16 + 180)/360)
let pm16 = 180 - abs(phn)
set pm16_v = "$&pm16"
echo "vret0_mv = $vret0_v"
echo "vret16_mv = $vret16_v"
* discharger loop opened at its sense input with the main loop closed and 16 rows; the
* margin is taken at its last unity crossing
alter lb = 1e-12
alter cb = 1e-18
alter vinj ac = 0
alter lbd = 1e9
alter cbd = 1
alter vinjd ac = 1
alter rpush = 330k
op
let dis_vret_mv = v(vret)*1000
let dis_gate_mv = v(xg.xdis.dg)*1000
print dis_vret_mv dis_gate_mv
ac dec 20 0.1 1g
let loop = -v(vret)/v(sd)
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
let pm0 = $pm0_v
let pm1 = $pm1_v
let pm8 = $pm8_v
let pm16 = $pm16_v
let fc0 = $fc0_v
let fc16 = $fc16_v
let phase_margin_deg = pm0
if pm1 lt phase_margin_deg
  let phase_margin_deg = pm1
end
if pm8 lt phase_margin_deg
  let phase_margin_deg = pm8
end
if pm16 lt phase_margin_deg
  let phase_margin_deg = pm16
end
let discharger_margin_deg = pmd
print pm0 pm1 pm8 pm16 fc0 fc16 dis_peak_db
print phase_margin_deg discharger_margin_deg
.endc
.end
