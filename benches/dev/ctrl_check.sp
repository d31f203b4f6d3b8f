* Controller co-simulation check
.include $ROOT/netlist/ctrl.spice

* supply
vdd vdd 0 {vdd}

* clock: rising edges at 5 ns + 10 ns * k, 150 ps edges behind 1 kohm
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 4.85n 10n)
rclk clk_src clk 1k

* request pins change 2 ns after each edge
* edge 15: write 0x5a to word 6 in active mode (stalls, every row wakes)
* edge 25: held write performed
* edge 35: read word 7
* edge 45: DROWSY_EN rises with a read of word 20 (row 10 kept)
* edge 55: read word 2 (stalls, row 1 wakes, row 10 drops)
* edge 65: held read performed
* edge 75: SLEEP with nothing held (every row drops)
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 12n 0 12.15n {vdd})
vce ce_src 0 pwl(0 0 7n 0 7.15n {vdd} 17n {vdd} 17.15n 0 27n 0 27.15n {vdd} 57n {vdd} 57.15n 0)
vwe we_src 0 pwl(0 0 7n 0 7.15n {vdd} 17n {vdd} 17.15n 0)
va0 a0_src 0 pwl(0 0 27n 0 27.15n {vdd} 37n {vdd} 37.15n 0)
va1 a1_src 0 pwl(0 0 7n 0 7.15n {vdd} 37n {vdd} 37.15n 0 47n 0 47.15n {vdd} 57n {vdd} 57.15n 0)
va2 a2_src 0 pwl(0 0 7n 0 7.15n {vdd} 47n {vdd} 47.15n 0)
va4 a4_src 0 pwl(0 0 37n 0 37.15n {vdd} 47n {vdd} 47.15n 0)
vdata data_src 0 pwl(0 0 7n 0 7.15n {vdd} 17n {vdd} 17.15n 0)
vdrowsy drowsy_src 0 pwl(0 0 37n 0 37.15n {vdd})
vsleep sleep_src 0 pwl(0 0 67n 0 67.15n {vdd})
rrst rst_src rst_n 1k
rce ce_src ce 1k
rwe we_src we 1k
ra0 a0_src a0 1k
ra1 a1_src a1 1k
ra2 a2_src a2 1k
ra3 0 a3 1k
ra4 a4_src a4 1k
rdi0 0 di0 1k
rdi1 data_src di1 1k
rdi2 0 di2 1k
rdi3 data_src di3 1k
rdi4 data_src di4 1k
rdi5 0 di5 1k
rdi6 data_src di6 1k
rdi7 0 di7 1k
rsleep sleep_src sleep 1k
rdrowsy drowsy_src drowsy_en 1k

* controller under test
xctrl vdd 0 clk rst_n ce we a0 a1 a2 a3 a4 di0 di1 di2 di3 di4 di5 di6 di7 sleep drowsy_en
+ awake0 awake1 awake2 awake3 awake4 awake5 awake6 awake7
+ awake8 awake9 awake10 awake11 awake12 awake13 awake14 awake15
+ rowsel0 rowsel1 rowsel2 rowsel3 rowsel4 rowsel5 rowsel6 rowsel7
+ rowsel8 rowsel9 rowsel10 rowsel11 rowsel12 rowsel13 rowsel14 rowsel15
+ colsel rden wren d0 d1 d2 d3 d4 d5 d6 d7 stall ctrl

* output loads: next stage and wire, estimated at 20 fF a pin
cawake0 awake0 0 20f
cawake1 awake1 0 20f
cawake3 awake3 0 20f
cawake10 awake10 0 20f
cawake15 awake15 0 20f
crowsel1 rowsel1 0 20f
crowsel3 rowsel3 0 20f
crowsel10 rowsel10 0 20f
ccolsel colsel 0 20f
crden rden 0 20f
cwren wren 0 20f
cd0 d0 0 20f
cd1 d1 0 20f
cstall stall 0 20f

.control
set num_threads=1
save vdd clk rst_n awake0 awake1 awake3 awake10 awake15 rowsel1 rowsel3 rowsel10
+ colsel rden wren d0 d1 stall
tran 10p 95n 0 50p

* sample the outputs in the middle of each cycle
meas tran supply find v(vdd) at=1n
let half = supply / 2
let low20 = supply * 0.2
let high80 = supply * 0.8
meas tran a3_reset find v(awake3) at=10n
meas tran stall_stall find v(stall) at=20n
meas tran a0_stall find v(awake0) at=20n
meas tran a15_stall find v(awake15) at=20n
meas tran rs3_stall find v(rowsel3) at=20n
meas tran rs3_write find v(rowsel3) at=30n
meas tran wren_write find v(wren) at=30n
meas tran d1_write find v(d1) at=30n
meas tran d0_write find v(d0) at=30n
meas tran stall_write find v(stall) at=30n
meas tran rden_read find v(rden) at=40n
meas tran col_read find v(colsel) at=40n
meas tran rs10_drowsy find v(rowsel10) at=50n
meas tran a10_drowsy find v(awake10) at=50n
meas tran a3_drowsy find v(awake3) at=50n
meas tran stall_wake find v(stall) at=60n
meas tran a1_wake find v(awake1) at=60n
meas tran a10_wake find v(awake10) at=60n
meas tran rs1_wake find v(rowsel1) at=60n
meas tran rs1_held find v(rowsel1) at=70n
meas tran a1_sleep find v(awake1) at=70n
meas tran a1_dropped find v(awake1) at=80n
meas tran a1_asleep find v(awake1) at=90n

* count samples on the wrong side of half the supply
let wrong = 0
let wrong = wrong + (a3_reset gt half) + (stall_stall lt half) + (a0_stall lt half)
let wrong = wrong + (a15_stall lt half) + (rs3_stall gt half) + (rs3_write lt half)
let wrong = wrong + (wren_write lt half) + (d1_write lt half) + (d0_write gt half)
let wrong = wrong + (stall_write gt half) + (rden_read lt half) + (col_read lt half)
let wrong = wrong + (rs10_drowsy lt half) + (a10_drowsy lt half) + (a3_drowsy gt half)
let wrong = wrong + (stall_wake lt half) + (a1_wake lt half) + (a10_wake gt half)
let wrong = wrong + (rs1_wake gt half) + (rs1_held lt half) + (a1_sleep lt half)
let wrong = wrong + (a1_dropped gt half) + (a1_asleep gt half)

* time the pins against CLK at the pin
meas tran clk_up when v(clk)=$&half rise=3
meas tran rowsel_up when v(rowsel3)=$&half rise=1
meas tran awake_up when v(awake0)=$&half rise=1
meas tran rowsel_20 when v(rowsel3)=$&low20 rise=1
meas tran rowsel_80 when v(rowsel3)=$&high80 rise=1
let clk_to_rowsel_ns = (rowsel_up - clk_up) * 1e9
let rowsel_rise_ps = (rowsel_80 - rowsel_20) * 1e12
meas tran clk_up2 when v(clk)=$&half rise=2
let clk_to_awake_ns = (awake_up - clk_up2) * 1e9

echo "ctrl_wrong_samples = $&wrong"
echo "clk_to_rowsel_ns = $&clk_to_rowsel_ns"
echo "clk_to_awake_ns = $&clk_to_awake_ns"
echo "rowsel_rise_ps = $&rowsel_rise_ps"
.endc
.end
