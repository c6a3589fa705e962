module sequencer (clk,
    ext,
    force_en,
    hi,
    lo,
    rst_n,
    valid,
    dout,
    dout_ext,
    en_phi1,
    en_phi2,
    force_d);
 input clk;
 input ext;
 input force_en;
 input hi;
 input lo;
 input rst_n;
 output valid;
 output [9:0] dout;
 output [14:0] dout_ext;
 output [5:0] en_phi1;
 output [10:0] en_phi2;
 input [1:0] force_d;

 wire \period[0] ;
 wire _393_;

 // Inverter into an escaped net, and a flop with an escaped name
 sky130_fd_sc_hd__inv_1 _398_ (.A(hi),
    .Y(\period[0] ));
 sky130_fd_sc_hd__dfrtp_1 \valid$_DFF_PN0_  (.D(\period[0] ),
    .Q(dout[0]),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 _787__1 (.HI(en_phi2[3]));
 sky130_fd_sc_hd__inv_1 _399_ (.A(lo),
    .Y(_393_));
endmodule
