* Rail generator loop stability
* One generator with 16 drowsy rows, taken through its load cases one after another with
* alter. The groups of 1, 7 and 8 rows are each one row whose rail current is multiplied,
* which is exact for rows of one state and no mismatch: each sky130 transistor costs ngspice
* about 0.8 MB and 57 ms of set-up here, and every operating point of 16 separate rows took
* a minute or more
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice

* drowsy row: bitlines precharged to VDD, wordline off, rail on VRET
.subckt drowsy_row VRET AWAKE VDD VSS
XR VSS VSS AWAKE VSS VRET VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS row
.ends drowsy_row

* supplies, the reference behind 10 kohm, row controls
VVDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k
VAWAKE awake_src 0 0
RAWAKE awake_src awake 1k

* level: 1 kohm from VDD, pulled to ground by RLOW (1 ohm) for level 0; RLOW at 1 Tohm
* gives level 1
VLEVEL level_src 0 {vdd}
RLEVEL level_src level 1k
RLOW level 0 1

* the generator; FB is the main amplifier's input, SENSE the discharger amplifier's input
XG vref level vdd vret fb sd vdd 0 ret_gen_core

* loop breaks by series voltage injection: each source sits between VRET and an amplifier's
* gate, so the driven side is a gate and the loop stays closed at DC for every operating point
VINJ fb vret dc 0 ac 1
VINJD sd vret dc 0 ac 0

* 16 drowsy rows in groups of 1, 7 and 8, each group joined to VRET by a switch resistor:
* 1 ohm joined (under 1 mV at the rows' nA and far above 1 GHz with their capacitance),
* 1 Tohm apart; the main loop runs with 16, 0, 1 and 8 rows joined, the discharger with 16
RSWA vret vreta 1
RSWB vret vretb 1
RSWC vret vretc 1

* a group apart is held near the low level through RHx (1 ohm apart, 1 Tohm joined), so its
* cells keep their states for the next case
VHOLD hold 0 0.5
RHA hold vreta 1e12
RHB hold vretb 1e12
RHC hold vretc 1e12

* a group of n rows is one row whose rail current is drawn n times: a 0 V sense in its rail,
* and a copy of n - 1 times that current from the group's node
XRA vreta awake vdd 0 drowsy_row
VSB vretb rowb 0
XRB rowb awake vdd 0 drowsy_row
FRB vretb 0 VSB 6
VSC vretc rowc 0
XRC rowc awake vdd 0 drowsy_row
FRC vretc 0 VSC 7

* pushed current into the rail from a bench current source: a static 50 nA (an off header's
* leakage) for the main loop, 0.5 to 6 uA to engage the discharger; ISTEP adds 0.4 uA at
* 2 us for the closed-loop step and is zero at every operating point
IPUSH vdd vret dc 0
ISTEP vdd vret pwl(0 0 2u 0 2.02u 0.4u)

* start point of the engaged discharger, which is slow to find
.nodeset v(vret)=0.49 v(xg.xdis.dg)=0.69 v(xg.fg)=0.91 v(xg.xclp.p)=1.0

* cell holders: a plain operating point of a sleeping row leaves every cell at q = qb near
* mid-rail, and no nodeset, .ic or transient can seed the operating point that ac solves for
* itself. A 1 MH inductor from each cell's low node to ground pins a checkerboard at DC and
* is open where the loops cross (69 Gohm at 11 kHz); 1 TH made the transient's first step
* fail. A held cell's low node sits within microvolts of ground by itself, so the holder
* carries only the node's leakage, which would otherwise flow through the cell's pull-down to
* the same ground; its largest current is printed, and the cell check below still runs
LHra_0 xra.xr.xc0.q 0 1e6
LHra_1 xra.xr.xc1.qb 0 1e6
LHra_2 xra.xr.xc2.q 0 1e6
LHra_3 xra.xr.xc3.qb 0 1e6
LHra_4 xra.xr.xc4.q 0 1e6
LHra_5 xra.xr.xc5.qb 0 1e6
LHra_6 xra.xr.xc6.q 0 1e6
LHra_7 xra.xr.xc7.qb 0 1e6
LHra_8 xra.xr.xc8.q 0 1e6
LHra_9 xra.xr.xc9.qb 0 1e6
LHra_10 xra.xr.xc10.q 0 1e6
LHra_11 xra.xr.xc11.qb 0 1e6
LHra_12 xra.xr.xc12.q 0 1e6
LHra_13 xra.xr.xc13.qb 0 1e6
LHra_14 xra.xr.xc14.q 0 1e6
LHra_15 xra.xr.xc15.qb 0 1e6
LHrb_0 xrb.xr.xc0.q 0 1e6
LHrb_1 xrb.xr.xc1.qb 0 1e6
LHrb_2 xrb.xr.xc2.q 0 1e6
LHrb_3 xrb.xr.xc3.qb 0 1e6
LHrb_4 xrb.xr.xc4.q 0 1e6
LHrb_5 xrb.xr.xc5.qb 0 1e6
LHrb_6 xrb.xr.xc6.q 0 1e6
LHrb_7 xrb.xr.xc7.qb 0 1e6
LHrb_8 xrb.xr.xc8.q 0 1e6
LHrb_9 xrb.xr.xc9.qb 0 1e6
LHrb_10 xrb.xr.xc10.q 0 1e6
LHrb_11 xrb.xr.xc11.qb 0 1e6
LHrb_12 xrb.xr.xc12.q 0 1e6
LHrb_13 xrb.xr.xc13.qb 0 1e6
LHrb_14 xrb.xr.xc14.q 0 1e6
LHrb_15 xrb.xr.xc15.qb 0 1e6
LHrc_0 xrc.xr.xc0.q 0 1e6
LHrc_1 xrc.xr.xc1.qb 0 1e6
LHrc_2 xrc.xr.xc2.q 0 1e6
LHrc_3 xrc.xr.xc3.qb 0 1e6
LHrc_4 xrc.xr.xc4.q 0 1e6
LHrc_5 xrc.xr.xc5.qb 0 1e6
LHrc_6 xrc.xr.xc6.q 0 1e6
LHrc_7 xrc.xr.xc7.qb 0 1e6
LHrc_8 xrc.xr.xc8.q 0 1e6
LHrc_9 xrc.xr.xc9.qb 0 1e6
LHrc_10 xrc.xr.xc10.q 0 1e6
LHrc_11 xrc.xr.xc11.qb 0 1e6
LHrc_12 xrc.xr.xc12.q 0 1e6
LHrc_13 xrc.xr.xc13.qb 0 1e6
LHrc_14 xrc.xr.xc14.q 0 1e6
LHrc_15 xrc.xr.xc15.qb 0 1e6

.control
set num_threads=1
save v(vret) v(fb) v(sd) v(xg.xdis.dg) v(xg.fg)
save v(xra.xr.xc0.q) v(xra.xr.xc0.qb) v(xra.xr.xc1.q) v(xra.xr.xc1.qb) v(xra.xr.xc2.q) v(xra.xr.xc2.qb) v(xra.xr.xc3.q) v(xra.xr.xc3.qb) v(xra.xr.xc4.q) v(xra.xr.xc4.qb) v(xra.xr.xc5.q) v(xra.xr.xc5.qb) v(xra.xr.xc6.q) v(xra.xr.xc6.qb) v(xra.xr.xc7.q) v(xra.xr.xc7.qb) v(xra.xr.xc8.q) v(xra.xr.xc8.qb) v(xra.xr.xc9.q) v(xra.xr.xc9.qb) v(xra.xr.xc10.q) v(xra.xr.xc10.qb) v(xra.xr.xc11.q) v(xra.xr.xc11.qb) v(xra.xr.xc12.q) v(xra.xr.xc12.qb) v(xra.xr.xc13.q) v(xra.xr.xc13.qb) v(xra.xr.xc14.q) v(xra.xr.xc14.qb) v(xra.xr.xc15.q) v(xra.xr.xc15.qb)
save v(xrb.xr.xc0.q) v(xrb.xr.xc0.qb) v(xrb.xr.xc1.q) v(xrb.xr.xc1.qb) v(xrb.xr.xc2.q) v(xrb.xr.xc2.qb) v(xrb.xr.xc3.q) v(xrb.xr.xc3.qb) v(xrb.xr.xc4.q) v(xrb.xr.xc4.qb) v(xrb.xr.xc5.q) v(xrb.xr.xc5.qb) v(xrb.xr.xc6.q) v(xrb.xr.xc6.qb) v(xrb.xr.xc7.q) v(xrb.xr.xc7.qb) v(xrb.xr.xc8.q) v(xrb.xr.xc8.qb) v(xrb.xr.xc9.q) v(xrb.xr.xc9.qb) v(xrb.xr.xc10.q) v(xrb.xr.xc10.qb) v(xrb.xr.xc11.q) v(xrb.xr.xc11.qb) v(xrb.xr.xc12.q) v(xrb.xr.xc12.qb) v(xrb.xr.xc13.q) v(xrb.xr.xc13.qb) v(xrb.xr.xc14.q) v(xrb.xr.xc14.qb) v(xrb.xr.xc15.q) v(xrb.xr.xc15.qb)
save v(xrc.xr.xc0.q) v(xrc.xr.xc0.qb) v(xrc.xr.xc1.q) v(xrc.xr.xc1.qb) v(xrc.xr.xc2.q) v(xrc.xr.xc2.qb) v(xrc.xr.xc3.q) v(xrc.xr.xc3.qb) v(xrc.xr.xc4.q) v(xrc.xr.xc4.qb) v(xrc.xr.xc5.q) v(xrc.xr.xc5.qb) v(xrc.xr.xc6.q) v(xrc.xr.xc6.qb) v(xrc.xr.xc7.q) v(xrc.xr.xc7.qb) v(xrc.xr.xc8.q) v(xrc.xr.xc8.qb) v(xrc.xr.xc9.q) v(xrc.xr.xc9.qb) v(xrc.xr.xc10.q) v(xrc.xr.xc10.qb) v(xrc.xr.xc11.q) v(xrc.xr.xc11.qb) v(xrc.xr.xc12.q) v(xrc.xr.xc12.qb) v(xrc.xr.xc13.q) v(xrc.xr.xc13.qb) v(xrc.xr.xc14.q) v(xrc.xr.xc14.qb) v(xrc.xr.xc15.q) v(xrc.xr.xc15.qb)
save lhra_0#branch lhra_1#branch lhra_2#branch lhra_3#branch lhra_4#branch lhra_5#branch lhra_6#branch lhra_7#branch lhra_8#branch lhra_9#branch lhra_10#branch lhra_11#branch lhra_12#branch lhra_13#branch lhra_14#branch lhra_15#branch
save lhrb_0#branch lhrb_1#branch lhrb_2#branch lhrb_3#branch lhrb_4#branch lhrb_5#branch lhrb_6#branch lhrb_7#branch lhrb_8#branch lhrb_9#branch lhrb_10#branch lhrb_11#branch lhrb_12#branch lhrb_13#branch lhrb_14#branch lhrb_15#branch
save lhrc_0#branch lhrc_1#branch lhrc_2#branch lhrc_3#branch lhrc_4#branch lhrc_5#branch lhrc_6#branch lhrc_7#branch lhrc_8#branch lhrc_9#branch lhrc_10#branch lhrc_11#branch lhrc_12#branch lhrc_13#branch lhrc_14#branch lhrc_15#branch


* a case's margin is 180 - |phase(fc) - phase0| on the unwrapped phase of -T, where phase0 = 0
* for both loops (negative feedback) and is checked at 0.01 Hz; a phase that rises past +180
* at the crossing (the discharger loop with the main loop beside it) counts as a lag past -180.
* The least over the first and last unity crossings is kept
set main_least = 1000
set dis_least = 1000

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  * set up the case
  if $k = 1
    set case = pm_l0_r16
  end
  if $k = 2
    alter ipush dc = 50n
    set case = pm_l0_r16_push
  end
  if $k = 3
    alter rlow = 1e12
    set case = pm_l1_r16_push
  end
  if $k = 4
    alter ipush dc = 0
    set case = pm_l1_r16
  end
  if $k = 5
    alter rswa = 1e12
    alter rswb = 1e12
    alter rswc = 1e12
    alter rha = 1
    alter rhb = 1
    alter rhc = 1
    set case = pm_l1_r0
  end
  if $k = 6
    alter rlow = 1
    set case = pm_l0_r0
  end
  if $k = 7
    alter rha = 1e12
    alter rswa = 1
    set case = pm_l0_r1
  end
  if $k = 8
    alter rswa = 1e12
    alter rha = 1
    alter rhc = 1e12
    alter rswc = 1
    set case = pm_l0_r8
  end
  if $k = 9
    alter rha = 1e12
    alter rhb = 1e12
    alter rswa = 1
    alter rswb = 1
    alter vinj ac = 0
    alter vinjd ac = 1
    alter ipush dc = 0.5u
    set case = dm_0u5
  end
  if $k = 10
    alter ipush dc = 1u
    set case = dm_1u
  end
  if $k = 11
    alter ipush dc = 2u
    set case = dm_2u
  end
  if $k = 12
    alter ipush dc = 4u
    set case = dm_4u
  end
  if $k = 13
    alter ipush dc = 6u
    set case = dm_6u
  end

  * operating point of the first and last cases: rail, discharger gate and the cells
  let check = 0
  if $k = 1
    op
    let check = 1
  end
  if $k = 13
    op
    let rail_mv = v(vret)*1000
    let gate_mv = v(xg.xdis.dg)*1000
    echo rail_mv_$case = "$&rail_mv"
    echo gate_mv_$case = "$&gate_mv"
    let check = 1
  end
  if check = 1
    let split = 10
    let held = 0
    foreach row ra rb rc
      foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let cell = abs(v(x{$row}.xr.xc{$col}.q) - v(x{$row}.xr.xc{$col}.qb))
        if cell < split
          let split = cell
        end
        let hold = abs(i(lh{$row}_{$col}))
        if hold > held
          let held = hold
        end
      end
    end
    let cell_split_mv = split*1000
    let holder_pa = held*1e12
    echo cell_split_mv_$case = "$&cell_split_mv"
    echo holder_pa_$case = "$&holder_pa"
    if $k = 1
      set cell_split_v = "$&cell_split_mv"
    else
      let first = $cell_split_v
      if cell_split_mv < first
        set cell_split_v = "$&cell_split_mv"
      end
    end
  end

  * loop gain
  ac dec 10 0.01 100meg
  if $k < 9
    let loop = -v(vret)/v(fb)
  else
    let loop = -v(vret)/v(sd)
  end
  let mag = db(loop)
  let ph = cph(loop)*180/pi
  let npts = length(mag)
  let mag_dc = mag[0]
  let mag_hi = mag[npts-1]
  let ph_dc = ph[0]
  let ph_dcw = ph_dc - 360*floor((ph_dc + 180)/360)

  * margin, or a negative figure for a loop with no crossing or of the wrong sign
  let margin = -180
  let fc = 0
  if mag_dc > 0
    if mag_hi < 0
      meas ac fc_first when mag=0 fall=1
      meas ac fc_last when mag=0 fall=last
      meas ac ph_first find ph at=fc_first
      meas ac ph_last find ph at=fc_last
      let margin = 180 - max(abs(ph_first - ph_dc), abs(ph_last - ph_dc))
      let fc = fc_first
      if abs(ph_last - ph_dc) > abs(ph_first - ph_dc)
        let fc = fc_last
      end
    end
  end
  if abs(ph_dcw) > 90
    let margin = 90 - abs(ph_dcw)
  end
  echo $case = "$&margin"
  echo fc_$case = "$&fc"
  echo gain_db_$case = "$&mag_dc"

  * keep the least of each loop
  if $k < 9
    let least = $main_least
    if margin < least
      set main_least = "$&margin"
    end
  else
    let least = $dis_least
    if margin < least
      set dis_least = "$&margin"
    end
  end
end

* closed-loop step of the discharger: 2 uA pushed, 0.4 uA more at 2 us
alter ipush dc = 2u
alter vinjd ac = 0
tran 5n 14u
meas tran step_base avg v(vret) from=1.5u to=2u
meas tran step_peak max v(vret) from=2u to=14u
meas tran step_end avg v(vret) from=12u to=14u
meas tran step_ripple pp v(vret) from=10u to=14u
meas tran step_gate_ripple pp v(xg.xdis.dg) from=10u to=14u
let step_rise_mv = (step_end - step_base)*1000
let step_overshoot_mv = (step_peak - step_end)*1000
let step_ripple_mv = step_ripple*1000
let step_gate_ripple_mv = step_gate_ripple*1000
print step_rise_mv step_overshoot_mv step_ripple_mv step_gate_ripple_mv

let phase_margin_deg = $main_least
let discharger_margin_deg = $dis_least

* a cell left near q = qb makes the linearisation meaningless: both figures fail
let cell_split_mv = $cell_split_v
if cell_split_mv < 100
  let phase_margin_deg = -1
  let discharger_margin_deg = -1
end
print cell_split_mv
print phase_margin_deg discharger_margin_deg
.endc
.end
