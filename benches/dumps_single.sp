* Rail dumps: one dropped row, then a 16-row burst
.include $ROOT/netlist/row.spice
.include $ROOT/netlist/ret_gen.spice

* drowsy row: bitlines on VDD, wordline off
.subckt drowsy_row VRET AWAKE VDD VSS
XR VSS VSS AWAKE VSS VRET VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS row
.ends drowsy_row

* supply, the reference behind 10 kohm
VVDD vdd 0 {vdd}
VVREF vref_src 0 {vref}
RVREF vref_src vref 10k

* level low
VLEVEL level_src 0 0
RLEVEL level_src level 1k
* the level in force, read from the tap that the generator follows
ELVL lvl 0 xgen.xcore.ref 0 1

* row 0 awake, dropped at 2 us, woken again at 8 us; the burst from 9 us changes row every
* 20 ns through all 16 rows and leaves row 0 awake
VAW0 aw0_src 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 8u 0 8.0001u {vdd} 9u {vdd} 9.0001u 0 9.3u 0 9.3001u {vdd})
VAW1 aw1_src 0 pwl(0 0 9u 0 9.0001u {vdd} 9.02u {vdd} 9.0201u 0)
VAW2 aw2_src 0 pwl(0 0 9.02u 0 9.0201u {vdd} 9.04u {vdd} 9.0401u 0)
VAW3 aw3_src 0 pwl(0 0 9.04u 0 9.0401u {vdd} 9.06u {vdd} 9.0601u 0)
VAW4 aw4_src 0 pwl(0 0 9.06u 0 9.0601u {vdd} 9.08u {vdd} 9.0801u 0)
VAW5 aw5_src 0 pwl(0 0 9.08u 0 9.0801u {vdd} 9.1u {vdd} 9.1001u 0)
VAW6 aw6_src 0 pwl(0 0 9.1u 0 9.1001u {vdd} 9.12u {vdd} 9.1201u 0)
VAW7 aw7_src 0 pwl(0 0 9.12u 0 9.1201u {vdd} 9.14u {vdd} 9.1401u 0)
VAW8 aw8_src 0 pwl(0 0 9.14u 0 9.1401u {vdd} 9.16u {vdd} 9.1601u 0)
VAW9 aw9_src 0 pwl(0 0 9.16u 0 9.1601u {vdd} 9.18u {vdd} 9.1801u 0)
VAW10 aw10_src 0 pwl(0 0 9.18u 0 9.1801u {vdd} 9.2u {vdd} 9.2001u 0)
VAW11 aw11_src 0 pwl(0 0 9.2u 0 9.2001u {vdd} 9.22u {vdd} 9.2201u 0)
VAW12 aw12_src 0 pwl(0 0 9.22u 0 9.2201u {vdd} 9.24u {vdd} 9.2401u 0)
VAW13 aw13_src 0 pwl(0 0 9.24u 0 9.2401u {vdd} 9.26u {vdd} 9.2601u 0)
VAW14 aw14_src 0 pwl(0 0 9.26u 0 9.2601u {vdd} 9.28u {vdd} 9.2801u 0)
VAW15 aw15_src 0 pwl(0 0 9.28u 0 9.2801u {vdd} 9.3u {vdd} 9.3001u 0)
XGEN vref level vdd vret vdd 0 ret_gen
RAW0 aw0_src aw0 1k
XR0 vret aw0 vdd 0 drowsy_row
RAW1 aw1_src aw1 1k
XR1 vret aw1 vdd 0 drowsy_row
RAW2 aw2_src aw2 1k
XR2 vret aw2 vdd 0 drowsy_row
RAW3 aw3_src aw3 1k
XR3 vret aw3 vdd 0 drowsy_row
RAW4 aw4_src aw4 1k
XR4 vret aw4 vdd 0 drowsy_row
RAW5 aw5_src aw5 1k
XR5 vret aw5 vdd 0 drowsy_row
RAW6 aw6_src aw6 1k
XR6 vret aw6 vdd 0 drowsy_row
RAW7 aw7_src aw7 1k
XR7 vret aw7 vdd 0 drowsy_row
RAW8 aw8_src aw8 1k
XR8 vret aw8 vdd 0 drowsy_row
RAW9 aw9_src aw9 1k
XR9 vret aw9 vdd 0 drowsy_row
RAW10 aw10_src aw10 1k
XR10 vret aw10 vdd 0 drowsy_row
RAW11 aw11_src aw11 1k
XR11 vret aw11 vdd 0 drowsy_row
RAW12 aw12_src aw12 1k
XR12 vret aw12 vdd 0 drowsy_row
RAW13 aw13_src aw13 1k
XR13 vret aw13 vdd 0 drowsy_row
RAW14 aw14_src aw14 1k
XR14 vret aw14 vdd 0 drowsy_row
RAW15 aw15_src aw15 1k
XR15 vret aw15 vdd 0 drowsy_row

.option klu
.control
set num_threads=1
* a 1 ns step limit: the rail switches' non-overlap loops need it to drop a row cleanly
save v(vret) v(lvl)
tran 1n 16u 0 1n

* drop1
meas tran drop1_vret_min min v(vret) from=2u to=8u
meas tran drop1_vret_max max v(vret) from=2u to=8u
let outside = (abs(v(vret) - v(lvl)) gt 0.02) * (time gt 2u) * (time lt 8u)
let t_back = vecmax(time * outside)
if t_back < 2u
  let t_back = 2u
end
let drop1_back_us = (t_back - 2u)*1e6
meas tran v_end find v(vret) at=8u
meas tran l_end find v(lvl) at=8u
if abs(v_end - l_end) > 0.02
  let drop1_back_us = (8u - 2u)*1e6
end
print drop1_vret_min drop1_vret_max drop1_back_us

* burst16
meas tran burst16_vret_min min v(vret) from=9u to=16u
meas tran burst16_vret_max max v(vret) from=9u to=16u
let outside = (abs(v(vret) - v(lvl)) gt 0.02) * (time gt 9u) * (time lt 16u)
let t_back = vecmax(time * outside)
if t_back < 9u
  let t_back = 9u
end
let burst16_back_us = (t_back - 9u)*1e6
meas tran v_end find v(vret) at=16u
meas tran l_end find v(lvl) at=16u
if abs(v_end - l_end) > 0.02
  let burst16_back_us = (16u - 9u)*1e6
end
print burst16_vret_min burst16_vret_max burst16_back_us
meas tran level_v find v(lvl) at=1u
print level_v
.endc
.end
