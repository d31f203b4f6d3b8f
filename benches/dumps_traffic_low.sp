* Rail dumps: 50 us of row changes every 20 ns at the low level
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

* level
VLEVEL level_src 0 0
RLEVEL level_src level 1k
* the level in force, read from the tap that the generator follows
ELVL lvl 0 xgen.xcore.ref 0 1

* row 0 awake until 2 us; change k at 2 us + (k-1)*20 ns wakes row k mod 16 and drops the
* row before it, 2500 changes; a row's turns repeat every 320 ns, so each is a pulse train
VAW0I aw0_mid 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
VAW0 aw0_src aw0_mid pulse(0 {vdd} 2.3u 100p 100p 19.9n 320n 156)
VAW1 aw1_src 0 pulse(0 {vdd} 2u 100p 100p 19.9n 320n 157)
VAW2 aw2_src 0 pulse(0 {vdd} 2.02u 100p 100p 19.9n 320n 157)
VAW3 aw3_src 0 pulse(0 {vdd} 2.04u 100p 100p 19.9n 320n 157)
VAW4 aw4_src 0 pulse(0 {vdd} 2.06u 100p 100p 19.9n 320n 157)
VAW5 aw5_src 0 pulse(0 {vdd} 2.08u 100p 100p 19.9n 320n 156)
VAW6 aw6_src 0 pulse(0 {vdd} 2.1u 100p 100p 19.9n 320n 156)
VAW7 aw7_src 0 pulse(0 {vdd} 2.12u 100p 100p 19.9n 320n 156)
VAW8 aw8_src 0 pulse(0 {vdd} 2.14u 100p 100p 19.9n 320n 156)
VAW9 aw9_src 0 pulse(0 {vdd} 2.16u 100p 100p 19.9n 320n 156)
VAW10 aw10_src 0 pulse(0 {vdd} 2.18u 100p 100p 19.9n 320n 156)
VAW11 aw11_src 0 pulse(0 {vdd} 2.2u 100p 100p 19.9n 320n 156)
VAW12 aw12_src 0 pulse(0 {vdd} 2.22u 100p 100p 19.9n 320n 156)
VAW13 aw13_src 0 pulse(0 {vdd} 2.24u 100p 100p 19.9n 320n 156)
VAW14 aw14_src 0 pulse(0 {vdd} 2.26u 100p 100p 19.9n 320n 156)
VAW15 aw15_src 0 pulse(0 {vdd} 2.28u 100p 100p 19.9n 320n 156)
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
tran 1n 62u 0 1n

* traffic_low
meas tran traffic_low_vret_min min v(vret) from=52u to=62u
meas tran traffic_low_vret_max max v(vret) from=2u to=52u
let outside = (abs(v(vret) - v(lvl)) gt 0.02) * (time gt 52u) * (time lt 62u)
let t_back = vecmax(time * outside)
if t_back < 52u
  let t_back = 52u
end
let traffic_low_back_us = (t_back - 52u)*1e6
meas tran v_end find v(vret) at=62u
meas tran l_end find v(lvl) at=62u
if abs(v_end - l_end) > 0.02
  let traffic_low_back_us = (62u - 52u)*1e6
end
print traffic_low_vret_min traffic_low_vret_max traffic_low_back_us
meas tran traffic_low_vret_min_burst min v(vret) from=2.5u to=52u
print traffic_low_vret_min_burst
meas tran level_v find v(lvl) at=1u
print level_v
.endc
.end
