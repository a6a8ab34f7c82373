`timescale 1ns / 1fs

// COMMANDS and EVENTS have the formats of kg_ctrl_cosim, so a run of this bench and a run
// of the logic bench are read by the same code
module kagelo_model_tb #(
    parameter COMMANDS = "commands.txt",
    parameter EVENTS = "events.txt",
    parameter real TABLE_SCALE = 1.0,
    parameter int STOP_CYCLE = 1000
);

    localparam int LIMIT = 256;
    localparam real REF_DELAY = 5.0;
    localparam real REF_HALF = 10.0;
    localparam int COUNT_CYCLES = 64;
    localparam real QUARTER_DEG = 1.0;

    logic       vdd = 1'b1;
    logic       vss = 1'b0;
    logic       ref_clk = 1'b0;
    logic       rst_n, standby, reg_we;
    logic [1:0] reg_addr;
    logic [7:0] reg_wdata;
    int         cycle;
    logic       lock;
    logic       clk_good;
    logic [7:0] reg_rdata;
    logic       clk_out;
    logic       strobe;
    real        vcn;

    kagelo #(.TABLE_SCALE(TABLE_SCALE)) dut (.*);

    initial begin
        #(REF_DELAY);
        forever begin
            ref_clk = 1'b1;
            #(REF_HALF) ref_clk = 1'b0;
            #(REF_HALF);
        end
    end

    kg_commands #(.COMMANDS(COMMANDS), .EVENTS(EVENTS), .LIMIT(LIMIT), .NAME("kagelo_model_tb")) master (.*);

    always @(posedge ref_clk)
        if (cycle == STOP_CYCLE + 1)
            finish();

    // event log as the logic bench's host writes it
    logic [7:0] status = 8'hff;
    logic       window = 1'b0;

    always @(posedge ref_clk) begin
        if (reg_addr == 2'd3 && !reg_we && rst_n && reg_rdata !== status) begin
            status <= reg_rdata;
            $fdisplay(master.events, "%0.3f status %0d", $realtime, reg_rdata);
        end
        if ((dut.lockwin === 1'b1) != window) begin
            window <= dut.lockwin === 1'b1;
            $fdisplay(master.events, "%0.3f window %0d", $realtime, dut.lockwin === 1'b1);
        end
    end

    always @(lock)
        if (lock === 1'b0 || lock === 1'b1)
            $fdisplay(master.events, "%0.3f lock %0d", $realtime, lock);

    always @(dut.band)
        $fdisplay(master.events, "%0.3f band %0d", $realtime, dut.band);

    wire [5:0] enables = {dut.ref_en, dut.bias_en, dut.cp_en, dut.ring_en, dut.preset, dut.div_rst};

    always @(enables)
        $fstrobe(master.events, "%0.3f enables %0d", $realtime, enables);

    always @(dut.div_ext, dut.div_p)
        $fdisplay(master.events, "%0.3f ratio %0d", $realtime, dut.div_ext ? 8 + dut.div_p : 16);

    // checks of the model's outputs, one reference cycle at a time
    int   edges = 0;
    int   marks[COUNT_CYCLES + 1];
    int   locked_cycles = 0;
    int   windows = 0;
    int   window_misses = 0;
    int   sleep_cycles = 0;
    int   sleep_misses = 0;
    int   known_cycles = 0;
    int   unknown = 0;
    int   last_ratio = 0;
    logic slept = 1'b0;
    int   quarters = 0;
    int   quarter_misses = 0;
    real  clock_rise = 0.0;
    real  clock_period = 0.0;
    real  last_period = 0.0;
    real  strobe_rise = -1.0;

    always @(posedge strobe)
        strobe_rise = $realtime;

    // while locked, each clk_out cycle must hold a strobe rise a quarter period after its own.
    // A cycle whose period moved by more than 0.1 % is skipped, because the quarter is then not defined.
    always @(posedge clk_out) begin
        real phase;
        edges++;
        last_period = clock_period;
        clock_period = $realtime - clock_rise;
        if (locked_cycles > COUNT_CYCLES && last_period > 0.0
            && clock_period - last_period < 1e-3 * clock_period
            && last_period - clock_period < 1e-3 * clock_period) begin
            quarters++;
            phase = strobe_rise >= clock_rise ? 360.0 * (strobe_rise - clock_rise) / clock_period : -1.0;
            if (phase < 90.0 - QUARTER_DEG || phase > 90.0 + QUARTER_DEG) begin
                quarter_misses++;
                $display("# %0.3f ns: strobe %0.2f deg after clk_out", $realtime, phase);
            end
        end
        clock_rise = $realtime;
    end

    always @(posedge ref_clk) begin
        logic asleep;

        // clk_out counts N edges a reference cycle while locked
        for (int index = COUNT_CYCLES; index > 0; index--)
            marks[index] = marks[index - 1];
        marks[0] = edges;
        locked_cycles = lock === 1'b1 && dut.ratio == last_ratio ? locked_cycles + 1 : 0;
        last_ratio = dut.ratio;
        if (locked_cycles > COUNT_CYCLES && locked_cycles % COUNT_CYCLES == 1) begin
            windows++;
            if (marks[0] - marks[COUNT_CYCLES] - COUNT_CYCLES * dut.ratio > 1
                || COUNT_CYCLES * dut.ratio - (marks[0] - marks[COUNT_CYCLES]) > 1) begin
                window_misses++;
                $display("# %0.3f ns: %0d clk_out edges in %0d cycles at N = %0d", $realtime,
                         marks[0] - marks[COUNT_CYCLES], COUNT_CYCLES, dut.ratio);
            end
        end

        // no clock and no current through a whole cycle asleep
        asleep = !dut.bias_en && !dut.cp_en && !dut.ring_en;
        if (slept && asleep && rst_n) begin
            sleep_cycles++;
            if (marks[0] != marks[1] || clk_out !== 1'b0 || strobe !== 1'b0 || dut.supply_current != 0.0) begin
                sleep_misses++;
                $display("# %0.3f ns: clk_out %b, strobe %b, %0d edges, %g A asleep", $realtime, clk_out,
                         strobe, marks[0] - marks[1], dut.supply_current);
            end
        end
        slept = asleep;

        if (rst_n && cycle > 4) begin
            known_cycles++;
            if ((^{lock, reg_rdata, clk_out, strobe}) === 1'bx) begin
                unknown++;
                $display("# %0.3f ns: unknown output lock %b rdata %b clk_out %b strobe %b", $realtime,
                         lock, reg_rdata, clk_out, strobe);
            end
        end
    end

    task automatic finish();
        $fflush(master.events);
        $fclose(master.events);
        $display("check locked_clock %0d %0d", windows, window_misses);
        $display("check standby %0d %0d", sleep_cycles, sleep_misses);
        $display("check known_outputs %0d %0d", known_cycles, unknown);
        $display("check strobe_quarter %0d %0d", quarters, quarter_misses);
        $display("failures = %0d", window_misses + sleep_misses + unknown + quarter_misses);
        $finish;
    endtask

endmodule
