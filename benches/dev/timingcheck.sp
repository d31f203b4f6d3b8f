* Timing block check
xt clk rden wren colsel iso pre_n wlen sae wen rsel_n0 rsel_n1 wsel0 wsel1 vdd vdd 0 timing
vdd vdd 0 {vdd}
vck ck_s 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n 5)
rck ck_s clk 50
* read in the 2nd cycle, write in the 3rd
vrd rd_s 0 pwl(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0)
vwr wr_s 0 pwl(0 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0)
vcs cs_s 0 pwl(0 0 30.3n 0 30.4n {vdd})
rrd rd_s rden 200
rwr wr_s wren 200
rcs cs_s colsel 200
riso iso 0 200
cpre pre_n 0 100f
cwlen wlen 0 60f
csae sae 0 60f
cwen wen 0 30f
crs0 rsel_n0 0 40f
crs1 rsel_n1 0 40f
cws0 wsel0 0 40f
cws1 wsel1 0 40f
.control
set num_threads=1
tran 5p 80n
meas tran pre_up trig v(clk) val=0.9 rise=2 targ v(pre_n) val=0.9 rise=1
meas tran wlen_up trig v(clk) val=0.9 rise=2 targ v(wlen) val=0.9 rise=1
meas tran sae_up trig v(clk) val=0.9 rise=2 targ v(sae) val=0.9 rise=1
meas tran wlen_dn trig v(clk) val=0.9 rise=2 targ v(wlen) val=0.9 fall=1
meas tran sae_dn trig v(clk) val=0.9 rise=2 targ v(sae) val=0.9 fall=1
meas tran pre_dn trig v(clk) val=0.9 rise=2 targ v(pre_n) val=0.9 fall=1
meas tran wen_up trig v(clk) val=0.9 rise=3 targ v(wen) val=0.9 rise=1
meas tran wen_dn trig v(clk) val=0.9 rise=3 targ v(wen) val=0.9 fall=1
meas tran ws1_up trig v(clk) val=0.9 rise=3 targ v(wsel1) val=0.9 rise=1
meas tran wlen2_up trig v(clk) val=0.9 rise=3 targ v(wlen) val=0.9 rise=2
meas tran sae_any max v(sae) from=30n to=50n
meas tran wlen_first max v(wlen) from=0n to=20n
meas tran ckd1_up trig v(clk) val=0.9 rise=2 targ v(xt.ckd1) val=0.9 rise=2
meas tran ivdd avg i(vdd) from=70n to=80n
.endc
.end
