`timescale 1ns / 1ps

module kg_ctrl_reset_tb;

    localparam int OUTPUTS = 24;
    localparam int CYCLES = 600;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       standby = 1'b0;
    logic       reg_we = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       div_clk = 1'b0;
    logic       lockwin = 1'b0;
    logic       goodwin = 1'b0;

    logic       lock;
    logic [7:0] reg_rdata;
    logic       ref_en, bias_en, cp_en, ring_en, preset, div_rst;
    logic [3:0] band;
    logic [2:0] div_p;
    logic       div_ext;
    logic       clk_good;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;

    kg_ctrl dut (.*);

    assign outputs = {lock, clk_good, reg_rdata, ref_en, bias_en, cp_en, ring_en, preset, div_rst,
                      band, div_p, div_ext};

    always #10 ref_clk = ~ref_clk;

    // divided clock near 50 MHz while the divider runs
    always #9.7 div_clk = div_rst === 1'b0 ? ~div_clk : 1'b0;

    task automatic look(input string where);
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("# unknown output bit %0d (%b) %s at %0t ns", index, outputs[index],
                         where, $time);
            end
    endtask

    // in reset without a clock edge, then a cold start reading every register
    initial begin
        rst_n = 1'b0;
        #1 look("in reset before any clock edge");
        #100 look("in reset");
        rst_n = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 2'(cycle);
            lockwin = cycle > 450;
            goodwin = cycle > 480;
            #1 look("after reset");
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
