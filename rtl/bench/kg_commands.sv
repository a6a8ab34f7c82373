`timescale 1ns / 1ps

// register master shared by the cosim host and the behavioural model's bench: plays COMMANDS
// on the rising reference edges and owns the EVENTS file, which the benches write through
// events as well; the file names are untyped parameters, because Icarus cannot pass a
// string-typed parameter on to an instance
module kg_commands #(
    parameter COMMANDS = "commands.txt",
    parameter EVENTS = "events.txt",
    parameter int LIMIT = 256,
    parameter NAME = "kg_commands"
) (
    input  logic       ref_clk,
    input  logic [7:0] reg_rdata,
    output logic       rst_n = 1'b0,
    output logic       standby = 1'b0,
    output logic       reg_we = 1'b0,
    output logic [1:0] reg_addr = 2'd3,
    output logic [7:0] reg_wdata = 8'd0,
    output int         cycle = 0
);

    // command table
    int    count = 0;
    int    next = 0;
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
            $display("%s: cannot open %s or %s", NAME, COMMANDS, EVENTS);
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

endmodule
