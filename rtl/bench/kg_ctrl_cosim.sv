`timescale 1ns / 1ps

// kg_ctrl with a register host, for ngspice's d_cosim
//
// d_cosim takes one input vector and one output vector, each listed most significant
// bit first in the deck. The host plays COMMANDS, one "cycle operation [address data]"
// a line, on the rising reference edge of that number, counted from 0:
//   reset LEVEL, standby LEVEL, write ADDRESS DATA, read ADDRESS
// Between commands it reads STATUS. EVENTS gets "time_ns name value" for every change
// of lock, status, band, enables (ref_en bias_en cp_en ring_en preset div_rst), the
// divide ratio, clk_good, and lockwin and goodwin as sampled on the rising edge, for
// every read, and the cycle count every 256 cycles.
module kg_ctrl_cosim #(
    parameter COMMANDS = "commands.txt",
    parameter EVENTS = "events.txt"
) (
    input  logic [3:0]  pins_in,
    output logic [13:0] pins_out
);

    localparam int LIMIT = 256;

    logic       ref_clk, div_clk, lockwin, goodwin;
    logic       rst_n, standby, reg_we;
    logic [1:0] reg_addr;
    logic [7:0] reg_wdata;
    int         cycle;
    logic       lock;
    logic [7:0] reg_rdata;
    logic       ref_en, bias_en, cp_en, ring_en, preset, div_rst;
    logic [3:0] band;
    logic [2:0] div_p;
    logic       div_ext;
    logic       clk_good;

    assign {ref_clk, div_clk, lockwin, goodwin} = pins_in;
    assign pins_out = {ref_en, bias_en, cp_en, ring_en, preset, div_rst, band, div_p, div_ext};

    kg_ctrl dut (.*);

    kg_commands #(.COMMANDS(COMMANDS), .EVENTS(EVENTS), .LIMIT(LIMIT), .NAME("kg_ctrl_cosim")) master (.*);

    // event log
    logic [7:0] status = 8'hff;

    always @(posedge ref_clk) begin
        if (reg_addr == 2'd3 && !reg_we && rst_n && reg_rdata !== status) begin
            status <= reg_rdata;
            $fdisplay(master.events, "%0.3f status %0d", $realtime, reg_rdata);
            $fflush(master.events);
        end
    end

    // lockwin as the synchroniser's first flop takes it
    logic window = 1'b0;

    always @(posedge ref_clk) begin
        if ((lockwin === 1'b1) != window) begin
            window <= lockwin === 1'b1;
            $fdisplay(master.events, "%0.3f window %0d", $realtime, lockwin === 1'b1);
            $fflush(master.events);
        end
    end

    logic good = 1'b0;

    always @(posedge ref_clk) begin
        if ((goodwin === 1'b1) != good) begin
            good <= goodwin === 1'b1;
            $fdisplay(master.events, "%0.3f good %0d", $realtime, goodwin === 1'b1);
            $fflush(master.events);
        end
    end

    always @(clk_good) begin
        $fdisplay(master.events, "%0.3f clk_good %0d", $realtime, clk_good);
        $fflush(master.events);
    end

    always @(lock) begin
        $fdisplay(master.events, "%0.3f lock %0d", $realtime, lock);
        $fflush(master.events);
    end

    always @(band) begin
        $fdisplay(master.events, "%0.3f band %0d", $realtime, band);
        $fflush(master.events);
    end

    // strobed, because ref_en moves on the other clock edge and its reset lands in another process
    wire [5:0] enables = {ref_en, bias_en, cp_en, ring_en, preset, div_rst};

    always @(enables) begin
        $fstrobe(master.events, "%0.3f enables %0d", $realtime, enables);
        $fflush(master.events);
    end

    always @(div_ext, div_p) begin
        $fdisplay(master.events, "%0.3f ratio %0d", $realtime, div_ext ? 8 + div_p : 16);
        $fflush(master.events);
    end

endmodule
