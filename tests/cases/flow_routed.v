module sequencer (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output q;

 wire _000_;
 wire \state[0] ;

 sky130_fd_sc_hd__inv_1 _101_ (.A(\state[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__inv_1 output7 (.A(_000_),
    .Y(q));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_000_),
    .RESET_B(rst_n),
    .Q(\state[0] ));
endmodule
