`timescale 1ns / 1ps

// The kit's reset flop with RESET_B low from t = 0, no edge and no clock
module flop_reset_level;
    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic data = 1'bx;
    wire q;

    sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clk), .D(data), .RESET_B(reset_n), .Q(q));

    initial begin
        #10 $display("q in reset = %b", q);
        #10 reset_n = 1'b1;
        #10 $display("q after release = %b", q);
    end
endmodule
