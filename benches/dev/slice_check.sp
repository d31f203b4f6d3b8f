* Column slice read and write check
.include $ROOT/netlist/column_slice.spice

vslice vdd_slice 0 {vdd}
vcells vdd_cells 0 {vdd}
XSLICE pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d dout bl0 blb0 bl1 blb1 vdd_slice vdd_slice 0 column_slice
riso iso 0 500

* two columns of 16 cells, row 0 on the bench wordline
xc0_0 bl0 blb0 wl0 vdd_cells vdd_cells 0 bitcell
xc0_1 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_2 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_3 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_4 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_5 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_6 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_7 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_8 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_9 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_10 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_11 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_12 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_13 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_14 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc0_15 bl0 blb0 wl_off vdd_cells vdd_cells 0 bitcell
xc1_0 bl1 blb1 wl0 vdd_cells vdd_cells 0 bitcell
xc1_1 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_2 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_3 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_4 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_5 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_6 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_7 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_8 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_9 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_10 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_11 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_12 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_13 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_14 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
xc1_15 bl1 blb1 wl_off vdd_cells vdd_cells 0 bitcell
* estimated bitline wire loads
cbl0 bl0 0 7f
cblb0 blb0 0 7f
cbl1 bl1 0 7f
cblb1 blb1 0 7f

* cell data: checkerboard, row 0 opposite to what the writes store
.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0
.ic v(xc0_1.q)=0 v(xc0_1.qb)={vdd}
.ic v(xc0_2.q)={vdd} v(xc0_2.qb)=0
.ic v(xc0_3.q)=0 v(xc0_3.qb)={vdd}
.ic v(xc0_4.q)={vdd} v(xc0_4.qb)=0
.ic v(xc0_5.q)=0 v(xc0_5.qb)={vdd}
.ic v(xc0_6.q)={vdd} v(xc0_6.qb)=0
.ic v(xc0_7.q)=0 v(xc0_7.qb)={vdd}
.ic v(xc0_8.q)={vdd} v(xc0_8.qb)=0
.ic v(xc0_9.q)=0 v(xc0_9.qb)={vdd}
.ic v(xc0_10.q)={vdd} v(xc0_10.qb)=0
.ic v(xc0_11.q)=0 v(xc0_11.qb)={vdd}
.ic v(xc0_12.q)={vdd} v(xc0_12.qb)=0
.ic v(xc0_13.q)=0 v(xc0_13.qb)={vdd}
.ic v(xc0_14.q)={vdd} v(xc0_14.qb)=0
.ic v(xc0_15.q)=0 v(xc0_15.qb)={vdd}
.ic v(xc1_0.q)=0 v(xc1_0.qb)={vdd}
.ic v(xc1_1.q)={vdd} v(xc1_1.qb)=0
.ic v(xc1_2.q)=0 v(xc1_2.qb)={vdd}
.ic v(xc1_3.q)={vdd} v(xc1_3.qb)=0
.ic v(xc1_4.q)=0 v(xc1_4.qb)={vdd}
.ic v(xc1_5.q)={vdd} v(xc1_5.qb)=0
.ic v(xc1_6.q)=0 v(xc1_6.qb)={vdd}
.ic v(xc1_7.q)={vdd} v(xc1_7.qb)=0
.ic v(xc1_8.q)=0 v(xc1_8.qb)={vdd}
.ic v(xc1_9.q)={vdd} v(xc1_9.qb)=0
.ic v(xc1_10.q)=0 v(xc1_10.qb)={vdd}
.ic v(xc1_11.q)={vdd} v(xc1_11.qb)=0
.ic v(xc1_12.q)=0 v(xc1_12.qb)={vdd}
.ic v(xc1_13.q)={vdd} v(xc1_13.qb)=0
.ic v(xc1_14.q)=0 v(xc1_14.qb)={vdd}
.ic v(xc1_15.q)={vdd} v(xc1_15.qb)=0

* wordlines: row 0 on every access, rows 1 to 15 off
vwl wl0_src 0 pwl(0 0 1.05n 0 1.15n {vdd} 3.15n {vdd} 3.25n 0 11.05n 0 11.15n {vdd} 13.15n {vdd} 13.25n 0 21.05n 0 21.15n {vdd} 23.15n {vdd} 23.25n 0 31.05n 0 31.15n {vdd} 33.15n {vdd} 33.25n 0 41.05n 0 41.15n {vdd} 43.15n {vdd} 43.25n 0)
rwl wl0_src wl0 1k
rwloff wl_off 0 1k

* timing, 100 ps edges behind 500 ohm
* cycles of 10 ns: write 0 to column 0, write 1 to column 1, read column 0, read column 1, read column 0
vpre pre_src 0 pwl(0 0 0.15n 0 0.25n {vdd} 4.95n {vdd} 5.05n 0 10.15n 0 10.25n {vdd} 14.95n {vdd} 15.05n 0 20.15n 0 20.25n {vdd} 24.95n {vdd} 25.05n 0 30.15n 0 30.25n {vdd} 34.95n {vdd} 35.05n 0 40.15n 0 40.25n {vdd} 44.95n {vdd} 45.05n 0)
rpre pre_src pre_n 500
vwen wen_src 0 pwl(0 0 1.05n 0 1.15n {vdd} 3.15n {vdd} 3.25n 0 11.05n 0 11.15n {vdd} 13.15n {vdd} 13.25n 0)
rwen wen_src wen 500
vsae sae_src 0 pwl(0 0 22.75n 0 22.85n {vdd} 24.95n {vdd} 25.05n 0 32.75n 0 32.85n {vdd} 34.95n {vdd} 35.05n 0 42.75n 0 42.85n {vdd} 44.95n {vdd} 45.05n 0)
rsae sae_src sae 500
vwsel0 wsel0_src 0 pwl(0 0 1.05n 0 1.15n {vdd} 3.15n {vdd} 3.25n 0)
rwsel0 wsel0_src wsel0 500
vwsel1 wsel1_src 0 pwl(0 0 11.05n 0 11.15n {vdd} 13.15n {vdd} 13.25n 0)
rwsel1 wsel1_src wsel1 500
vrsel0 rsel0_src 0 pwl(0 0 10.05n 0 10.15n {vdd} 20.05n {vdd} 20.15n 0 30.05n 0 30.15n {vdd} 40.05n {vdd} 40.15n 0)
rrsel0 rsel0_src rsel_n0 500
vrsel1 rsel1_src 0 pwl(0 {vdd} 10.05n {vdd} 10.15n 0 20.05n 0 20.15n {vdd} 30.05n {vdd} 30.15n 0 40.05n 0 40.15n {vdd})
rrsel1 rsel1_src rsel_n1 500
vd d_src 0 pwl(0 0 10.05n 0 10.15n {vdd})
rd d_src d 500

* DOUT load: 20 fF and a next-stage inverter
cdout dout 0 20f
XNEXTP next dout vdd_cells vdd_cells sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEXTN next dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd_slice) v(wl0) v(sae) v(dout) v(bl0) v(blb0) v(bl1) v(blb1) v(xc0_0.q) v(xc1_0.q)
tran 20p 50n
meas tran supply find v(vdd_slice) at=1n
let half = supply/2

* stored data after each write, with the other column half-selected
meas tran col0_after_write0 find v(xc0_0.q) at=9.9n
meas tran col1_after_write0 find v(xc1_0.q) at=9.9n
meas tran col0_after_write1 find v(xc0_0.q) at=19.9n
meas tran col1_after_write1 find v(xc1_0.q) at=19.9n
let stored_col0 = col0_after_write1 gt half
let stored_col1 = col1_after_write1 gt half
let half_select_flips = (col1_after_write0 gt half) + (col0_after_write1 gt half)
echo "stored_col0 = $&stored_col0"
echo "stored_col1 = $&stored_col1"
echo "half_select_flips = $&half_select_flips"

* DOUT must hold through the writes, where SAE stays low
meas tran dout_start find v(dout) at=0.5n
meas tran dout_write0 find v(dout) at=9.9n
meas tran dout_write1 find v(dout) at=19.9n
let dout_changes_in_writes = ((dout_write0 gt half) ne (dout_start gt half)) + ((dout_write1 gt half) ne (dout_start gt half))
echo "dout_changes_in_writes = $&dout_changes_in_writes"

* precharge residue before the next clock edge, written-low bitlines
meas tran bl0_restored find v(bl0) at=9.95n
meas tran blb1_restored find v(blb1) at=19.95n
let precharge_residue_mv = 1000*(supply - min(bl0_restored, blb1_restored))
echo "precharge_residue_mv = $&precharge_residue_mv"

* bitline split at SAE, in the direction of the stored bit
meas tran bl0_read1 find v(bl0) at=22.8n
meas tran blb0_read1 find v(blb0) at=22.8n
meas tran bl1_read2 find v(bl1) at=32.8n
meas tran blb1_read2 find v(blb1) at=32.8n
meas tran bl0_read3 find v(bl0) at=42.8n
meas tran blb0_read3 find v(blb0) at=42.8n
let split_read1 = 1000*(blb0_read1 - bl0_read1)
let split_read2 = 1000*(bl1_read2 - blb1_read2)
let split_read3 = 1000*(blb0_read3 - bl0_read3)
let split_mv = min(split_read1, min(split_read2, split_read3))
echo "split_read1_mv = $&split_read1"
echo "split_read2_mv = $&split_read2"
echo "split_read3_mv = $&split_read3"
echo "split_mv = $&split_mv"

* wordline to a 100 mV split, read 1
let split_level = supply - 0.1
meas tran wl_read1 when v(wl0)=$&half rise=1 td=20n
meas tran bl0_split when v(bl0)=$&split_level fall=1 td=20n
let wl_to_split_ns = 1e9*(bl0_split - wl_read1)
echo "wl_to_split_ns = $&wl_to_split_ns"

* bits read back: 0, 1, 0
meas tran dout_read1 find v(dout) at=24.5n
meas tran dout_read2 find v(dout) at=34.5n
meas tran dout_read3 find v(dout) at=44.5n
let read1_bit = dout_read1 gt half
let read2_bit = dout_read2 gt half
let read3_bit = dout_read3 gt half
let read_errors = read1_bit + (1 - read2_bit) + read3_bit
echo "read1_bit = $&read1_bit"
echo "read2_bit = $&read2_bit"
echo "read3_bit = $&read3_bit"
echo "read_errors = $&read_errors"

* SAE to DOUT at 50 %, rising in read 2 and falling in read 3
meas tran sae_read2 when v(sae)=$&half rise=1 td=30n
meas tran dout_rise when v(dout)=$&half rise=1 td=30n
meas tran sae_read3 when v(sae)=$&half rise=1 td=40n
meas tran dout_fall when v(dout)=$&half fall=1 td=40n
let sae_to_dout_rise_ns = 1e9*(dout_rise - sae_read2)
let sae_to_dout_fall_ns = 1e9*(dout_fall - sae_read3)
let sae_to_dout_ns = max(sae_to_dout_rise_ns, sae_to_dout_fall_ns)
echo "sae_to_dout_rise_ns = $&sae_to_dout_rise_ns"
echo "sae_to_dout_fall_ns = $&sae_to_dout_fall_ns"
echo "sae_to_dout_ns = $&sae_to_dout_ns"

.endc
.end
