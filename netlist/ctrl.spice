* Drowsy controller, co-simulated
.subckt ctrl VDD VSS
+ CLK RST_N CE WE A0 A1 A2 A3 A4 DI0 DI1 DI2 DI3 DI4 DI5 DI6 DI7 SLEEP DROWSY_EN RET_EN
+ AWAKE0 AWAKE1 AWAKE2 AWAKE3 AWAKE4 AWAKE5 AWAKE6 AWAKE7 AWAKE8 AWAKE9 AWAKE10 AWAKE11 AWAKE12
+ AWAKE13 AWAKE14 AWAKE15 ROWSEL0 ROWSEL1 ROWSEL2 ROWSEL3 ROWSEL4 ROWSEL5 ROWSEL6 ROWSEL7
+ ROWSEL8 ROWSEL9 ROWSEL10 ROWSEL11 ROWSEL12 ROWSEL13 ROWSEL14 ROWSEL15 COLSEL RDEN WREN D0 D1
+ D2 D3 D4 D5 D6 D7 STALL GEN_ON VDDP_EN ISO

* input pin loads: estimated as one kit flop D pin (about 2 fF)
Cpin_clk CLK VSS 2f
Cpin_rst_n RST_N VSS 2f
Cpin_ce CE VSS 2f
Cpin_we WE VSS 2f
Cpin_a0 A0 VSS 2f
Cpin_a1 A1 VSS 2f
Cpin_a2 A2 VSS 2f
Cpin_a3 A3 VSS 2f
Cpin_a4 A4 VSS 2f
Cpin_di0 DI0 VSS 2f
Cpin_di1 DI1 VSS 2f
Cpin_di2 DI2 VSS 2f
Cpin_di3 DI3 VSS 2f
Cpin_di4 DI4 VSS 2f
Cpin_di5 DI5 VSS 2f
Cpin_di6 DI6 VSS 2f
Cpin_di7 DI7 VSS 2f
Cpin_sleep SLEEP VSS 2f
Cpin_drowsy_en DROWSY_EN VSS 2f
Cpin_ret_en RET_EN VSS 2f

* input bridges at half the supply
* in_low equal to in_high leaves no unknown band, because a 0-x-1 crossing
* would clock the Verilog flops twice.
Ainputs [
+ CLK RST_N CE WE A0 A1 A2 A3 A4 DI0 DI1 DI2 DI3 DI4 DI5 DI6 DI7 SLEEP DROWSY_EN RET_EN
+ ] [
+ clk_dig rst_n_dig ce_dig we_dig a0_dig a1_dig a2_dig a3_dig a4_dig di0_dig di1_dig di2_dig
+ di3_dig di4_dig di5_dig di6_dig di7_dig sleep_dig drowsy_en_dig ret_en_dig
+ ] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* controller
* The Icarus image is built by make rtl. Its outputs are held back by the corner's
* routed clock-to-output (ctrl_delay, ns), so the array sees them as late as the
* placed controller will drive them.
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/drowsy_ctrl_cosim.vvp"]
+ delay={ctrl_delay*1e-9}
Acontroller [
+ clk_dig rst_n_dig ce_dig we_dig a0_dig a1_dig a2_dig a3_dig a4_dig di0_dig di1_dig di2_dig
+ di3_dig di4_dig di5_dig di6_dig di7_dig sleep_dig drowsy_en_dig ret_en_dig
+ ] [
+ awake0_dig awake1_dig awake2_dig awake3_dig awake4_dig awake5_dig awake6_dig awake7_dig
+ awake8_dig awake9_dig awake10_dig awake11_dig awake12_dig awake13_dig awake14_dig awake15_dig
+ rowsel0_dig rowsel1_dig rowsel2_dig rowsel3_dig rowsel4_dig rowsel5_dig rowsel6_dig
+ rowsel7_dig rowsel8_dig rowsel9_dig rowsel10_dig rowsel11_dig rowsel12_dig rowsel13_dig
+ rowsel14_dig rowsel15_dig colsel_dig rden_dig wren_dig d0_dig d1_dig d2_dig d3_dig d4_dig
+ d5_dig d6_dig d7_dig stall_dig gen_on_dig vddp_en_dig iso_dig
+ ] ctrl_vlog

* output bridges
Aoutputs [
+ awake0_dig awake1_dig awake2_dig awake3_dig awake4_dig awake5_dig awake6_dig awake7_dig
+ awake8_dig awake9_dig awake10_dig awake11_dig awake12_dig awake13_dig awake14_dig awake15_dig
+ rowsel0_dig rowsel1_dig rowsel2_dig rowsel3_dig rowsel4_dig rowsel5_dig rowsel6_dig
+ rowsel7_dig rowsel8_dig rowsel9_dig rowsel10_dig rowsel11_dig rowsel12_dig rowsel13_dig
+ rowsel14_dig rowsel15_dig colsel_dig rden_dig wren_dig d0_dig d1_dig d2_dig d3_dig d4_dig
+ d5_dig d6_dig d7_dig stall_dig gen_on_dig vddp_en_dig iso_dig
+ ] [
+ awake0_in awake1_in awake2_in awake3_in awake4_in awake5_in awake6_in awake7_in awake8_in
+ awake9_in awake10_in awake11_in awake12_in awake13_in awake14_in awake15_in rowsel0_in
+ rowsel1_in rowsel2_in rowsel3_in rowsel4_in rowsel5_in rowsel6_in rowsel7_in rowsel8_in
+ rowsel9_in rowsel10_in rowsel11_in rowsel12_in rowsel13_in rowsel14_in rowsel15_in colsel_in
+ rden_in wren_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in stall_in gen_on_in vddp_en_in
+ iso_in
+ ] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* output buffers: buf_2 gives the pins a real edge and drive
Xbuf_awake0 awake0_in VSS VSS VDD VDD AWAKE0 sky130_fd_sc_hd__buf_2
Xbuf_awake1 awake1_in VSS VSS VDD VDD AWAKE1 sky130_fd_sc_hd__buf_2
Xbuf_awake2 awake2_in VSS VSS VDD VDD AWAKE2 sky130_fd_sc_hd__buf_2
Xbuf_awake3 awake3_in VSS VSS VDD VDD AWAKE3 sky130_fd_sc_hd__buf_2
Xbuf_awake4 awake4_in VSS VSS VDD VDD AWAKE4 sky130_fd_sc_hd__buf_2
Xbuf_awake5 awake5_in VSS VSS VDD VDD AWAKE5 sky130_fd_sc_hd__buf_2
Xbuf_awake6 awake6_in VSS VSS VDD VDD AWAKE6 sky130_fd_sc_hd__buf_2
Xbuf_awake7 awake7_in VSS VSS VDD VDD AWAKE7 sky130_fd_sc_hd__buf_2
Xbuf_awake8 awake8_in VSS VSS VDD VDD AWAKE8 sky130_fd_sc_hd__buf_2
Xbuf_awake9 awake9_in VSS VSS VDD VDD AWAKE9 sky130_fd_sc_hd__buf_2
Xbuf_awake10 awake10_in VSS VSS VDD VDD AWAKE10 sky130_fd_sc_hd__buf_2
Xbuf_awake11 awake11_in VSS VSS VDD VDD AWAKE11 sky130_fd_sc_hd__buf_2
Xbuf_awake12 awake12_in VSS VSS VDD VDD AWAKE12 sky130_fd_sc_hd__buf_2
Xbuf_awake13 awake13_in VSS VSS VDD VDD AWAKE13 sky130_fd_sc_hd__buf_2
Xbuf_awake14 awake14_in VSS VSS VDD VDD AWAKE14 sky130_fd_sc_hd__buf_2
Xbuf_awake15 awake15_in VSS VSS VDD VDD AWAKE15 sky130_fd_sc_hd__buf_2
Xbuf_rowsel0 rowsel0_in VSS VSS VDD VDD ROWSEL0 sky130_fd_sc_hd__buf_2
Xbuf_rowsel1 rowsel1_in VSS VSS VDD VDD ROWSEL1 sky130_fd_sc_hd__buf_2
Xbuf_rowsel2 rowsel2_in VSS VSS VDD VDD ROWSEL2 sky130_fd_sc_hd__buf_2
Xbuf_rowsel3 rowsel3_in VSS VSS VDD VDD ROWSEL3 sky130_fd_sc_hd__buf_2
Xbuf_rowsel4 rowsel4_in VSS VSS VDD VDD ROWSEL4 sky130_fd_sc_hd__buf_2
Xbuf_rowsel5 rowsel5_in VSS VSS VDD VDD ROWSEL5 sky130_fd_sc_hd__buf_2
Xbuf_rowsel6 rowsel6_in VSS VSS VDD VDD ROWSEL6 sky130_fd_sc_hd__buf_2
Xbuf_rowsel7 rowsel7_in VSS VSS VDD VDD ROWSEL7 sky130_fd_sc_hd__buf_2
Xbuf_rowsel8 rowsel8_in VSS VSS VDD VDD ROWSEL8 sky130_fd_sc_hd__buf_2
Xbuf_rowsel9 rowsel9_in VSS VSS VDD VDD ROWSEL9 sky130_fd_sc_hd__buf_2
Xbuf_rowsel10 rowsel10_in VSS VSS VDD VDD ROWSEL10 sky130_fd_sc_hd__buf_2
Xbuf_rowsel11 rowsel11_in VSS VSS VDD VDD ROWSEL11 sky130_fd_sc_hd__buf_2
Xbuf_rowsel12 rowsel12_in VSS VSS VDD VDD ROWSEL12 sky130_fd_sc_hd__buf_2
Xbuf_rowsel13 rowsel13_in VSS VSS VDD VDD ROWSEL13 sky130_fd_sc_hd__buf_2
Xbuf_rowsel14 rowsel14_in VSS VSS VDD VDD ROWSEL14 sky130_fd_sc_hd__buf_2
Xbuf_rowsel15 rowsel15_in VSS VSS VDD VDD ROWSEL15 sky130_fd_sc_hd__buf_2
Xbuf_colsel colsel_in VSS VSS VDD VDD COLSEL sky130_fd_sc_hd__buf_2
Xbuf_rden rden_in VSS VSS VDD VDD RDEN sky130_fd_sc_hd__buf_2
Xbuf_wren wren_in VSS VSS VDD VDD WREN sky130_fd_sc_hd__buf_2
Xbuf_d0 d0_in VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
Xbuf_d1 d1_in VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
Xbuf_d2 d2_in VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
Xbuf_d3 d3_in VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
Xbuf_d4 d4_in VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
Xbuf_d5 d5_in VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
Xbuf_d6 d6_in VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
Xbuf_d7 d7_in VSS VSS VDD VDD D7 sky130_fd_sc_hd__buf_2
Xbuf_stall stall_in VSS VSS VDD VDD STALL sky130_fd_sc_hd__buf_2
Xbuf_gen_on gen_on_in VSS VSS VDD VDD GEN_ON sky130_fd_sc_hd__buf_2
Xbuf_vddp_en vddp_en_in VSS VSS VDD VDD VDDP_EN sky130_fd_sc_hd__buf_2
Xbuf_iso iso_in VSS VSS VDD VDD ISO sky130_fd_sc_hd__buf_2
.ends ctrl
