`timescale 1ns / 1ps

// kg_ctrl with a register host, for ngspice's d_cosim
//
// d_cosim takes one input vector and one output vector, each listed most significant
// bit first in the deck. The host plays COMMANDS, one "cycle operation [address data]"
// a line, on the rising reference edge of that number, counted from 0:
//   reset LEVEL, standby LEVEL, write ADDRESS DATA, read ADDRESS
// Between commands it reads STATUS. EVENTS gets "time_ns name value" for every change
// of lock, status, band, enables (ref_en bias_en cp_en ring_en preset div_rst), the
// divide ratio and lockwin as sampled on the rising edge, for every read, and the cycle
// count every 256 cycles.
module kg_ctrl_cosim #(
    parameter string COMMANDS = "commands.txt",
    parameter string EVENTS = "events.txt"
) (
    input  logic [2:0]  pins_in,
    output logic [13:0] pins_out
);

    localparam int LIMIT = 256;

    logic       ref_clk, div_clk, lockwin;
    logic       rst_n = 1'b0;
    logic       standby = 1'b0;
    logic       reg_we = 1'b0;
    logic [1:0] reg_addr = 2'd3;
    logic [7:0] reg_wdata = 8'd0;
    logic       lock;
    logic [7:0] reg_rdata;
    logic       ref_en, bias_en, cp_en, ring_en, preset, div_rst;
    logic [3:0] band;
    logic [2:0] div_p;
    logic       div_ext;

    assign {ref_clk, div_clk, lockwin} = pins_in;
    assign pins_out = {ref_en, bias_en, cp_en, ring_en, preset, div_rst, band, div_p, div_ext};

    kg_ctrl dut (.*);

    // command table
    int    count = 0;
    int    next = 0;
    int    cycle = 0;
    int    at[LIMIT];
    int    operation[LIMIT];
    int    address[LIMIT];
    int    data[LIMIT];
    int    events;
    logic  reading = 1'b0;

    initial begin
        int    file;
        int    fields;
        string line;
        string name;

        events = $fopen(EVENTS, "w");
        file = $fopen(COMMANDS, "r");
        if (file == 0 || events == 0) begin
            $display("kg_ctrl_cosim: cannot open %s or %s", COMMANDS, EVENTS);
            $finish;
        end
        while (!$feof(file) && count < LIMIT) begin
            line = "";
            void'($fgets(line, file));
            address[count] = 0;
            data[count] = 0;
            fields = $sscanf(line, "%d %s %d %d", at[count], name, address[count], data[count]);
            if (fields >= 2) begin
                operation[count] = name == "reset" ? 1 : name == "standby" ? 2
                                 : name == "write" ? 3 : name == "read" ? 4 : 0;
                count++;
            end
        end
        $fclose(file);
        $fdisplay(events, "0.000 commands %0d", count);
        $fflush(events);
    end

    // commands are launched on the rising edge, as a register master on ref_clk would
    always @(posedge ref_clk) begin
        if (cycle % 256 == 0) begin
            $fdisplay(events, "%0.3f cycle %0d", $realtime, cycle);
            $fflush(events);
        end
        if (reading) begin
            $fdisplay(events, "%0.3f read%0d %0d", $realtime, reg_addr, reg_rdata);
            $fflush(events);
        end

        reg_we <= 1'b0;
        reg_addr <= 2'd3;
        reading <= 1'b0;
        while (next < count && at[next] <= cycle) begin
            case (operation[next])
                1: rst_n <= address[next] != 0;
                2: standby <= address[next] != 0;
                3: begin
                    reg_we <= 1'b1;
                    reg_addr <= 2'(address[next]);
                    reg_wdata <= 8'(data[next]);
                end
                4: begin
                    reg_addr <= 2'(address[next]);
                    reading <= 1'b1;
                end
                default: $fdisplay(events, "%0.3f unknown_command %0d", $realtime, next);
            endcase
            next++;
        end
        cycle <= cycle + 1;
    end

    // event log
    logic [7:0] status = 8'hff;

    always @(posedge ref_clk) begin
        if (reg_addr == 2'd3 && !reg_we && rst_n && reg_rdata !== status) begin
            status <= reg_rdata;
            $fdisplay(events, "%0.3f status %0d", $realtime, reg_rdata);
            $fflush(events);
        end
    end

    // lockwin as the synchroniser's first flop takes it
    logic window = 1'b0;

    always @(posedge ref_clk) begin
        if ((lockwin === 1'b1) != window) begin
            window <= lockwin === 1'b1;
            $fdisplay(events, "%0.3f window %0d", $realtime, lockwin === 1'b1);
            $fflush(events);
        end
    end

    always @(lock) begin
        $fdisplay(events, "%0.3f lock %0d", $realtime, lock);
        $fflush(events);
    end

    always @(band) begin
        $fdisplay(events, "%0.3f band %0d", $realtime, band);
        $fflush(events);
    end

    // strobed, because ref_en moves on the other clock edge and its reset lands in another process
    wire [5:0] enables = {ref_en, bias_en, cp_en, ring_en, preset, div_rst};

    always @(enables) begin
        $fstrobe(events, "%0.3f enables %0d", $realtime, enables);
        $fflush(events);
    end

    always @(div_ext, div_p) begin
        $fdisplay(events, "%0.3f ratio %0d", $realtime, div_ext ? 8 + div_p : 16);
        $fflush(events);
    end

endmodule
