VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN drowsy_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 10 ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_2 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 460 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 4140 0 ) N ;
    - _02_ sky130_fd_sc_hd__inv_1 + PLACED ( 4600 0 ) N ;
    - _03_ sky130_fd_sc_hd__nand2_1 + PLACED ( 5980 0 ) N ;
    - _04_ sky130_fd_sc_hd__buf_2 + PLACED ( 7820 0 ) N ;
    - _05_ sky130_fd_sc_hd__inv_1 + PLACED ( 10120 0 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 11500 0 ) N ;
    - reset_sync\[0\]$_DFF_PN0__1 sky130_fd_sc_hd__conb_1 + PLACED ( 2760 2720 ) N ;
    - asleep\[1\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 2720 ) N ;
END COMPONENTS
END DESIGN
