// tiny routed netlist for the SPICE conversion
module drowsy_ctrl (clk,
    rst_n,
    sleep,
    ret_en,
    iso,
    addr,
    awake);
 input clk;
 input rst_n;
 input sleep;
 input ret_en;
 output iso;
 input [1:0] addr;
 output [1:0] awake;

 wire _01_;
 wire net1;
 wire \asleep[1] ;

 sky130_fd_sc_hd__conb_1 \reset_sync[0]$_DFF_PN0__1  (.HI(net1));
 sky130_fd_sc_hd__dfrtp_1 \asleep[1]$_DFF_PN0_  (.D(_01_),
    .Q(\asleep[1] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _02_ (.A(\asleep[1] ),
    .Y(awake[1]));
 sky130_fd_sc_hd__nand2_1 _03_ (.A(sleep),
    .B(addr[1]),
    .Y(_01_));
 sky130_fd_sc_hd__buf_2 _04_ (.A(net1),
    .X(iso));
 sky130_fd_sc_hd__inv_1 _05_ (.A(addr[0]),
    .Y(awake[0]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
