`timescale 1ns / 1ps

// outputs of the reset testbench, 5 ns after each falling reference edge
module kg_ctrl_trace;

    always @(negedge kg_ctrl_reset_tb.ref_clk)
        #5 $display("trace %0t %b", $time, kg_ctrl_reset_tb.outputs);

endmodule
