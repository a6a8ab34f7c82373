module kg_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       standby,
    output logic       lock,

    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       ref_en,
    output logic       bias_en,
    output logic       cp_en,
    output logic       ring_en,
    output logic       preset,
    output logic       div_rst,
    output logic [3:0] band,
    output logic [2:0] div_p,
    output logic       div_ext,
    input  logic       div_clk,
    input  logic       lockwin,
    input  logic       goodwin,
    output logic       clk_good
);

    logic       reset_n;
    logic       reset_first;
    logic       asleep;
    logic       clock;
    logic       awake;
    logic       ref_open;

    logic       searching;
    logic       search_active;
    logic       search_done;
    logic       band_load;
    logic       loop_closed;
    logic       lost;
    logic       cal_start;
    logic       cal_done;
    logic       cal_fail;
    logic       band_manual;
    logic       div_write;
    logic [3:0] band_kept;
    logic [3:0] trial;
    logic [3:0] found;
    logic [9:0] edges;

    // reset asserts at once and releases on the reference
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_first <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_first <= 1'b1;
            reset_n <= reset_first;
        end
    end

    // logic that runs in standby
    //
    // blocks that standby clears see the request directly, because the clock stops
    // one edge after the sequencer sleeps
    kg_sync #(.RESET_VALUE(1'b1)) standby_sync (
        .clock(ref_clk),
        .reset_n(reset_n),
        .data(standby),
        .synced(asleep)
    );

    // registers are clocked in standby for a write too
    kg_clock_gate gate (
        .clock(ref_clk),
        .reset_n(reset_n),
        .enable(!asleep || awake || reg_we),
        .gated(clock)
    );

    kg_sequencer sequencer (
        .clock(clock),
        .reset_n(reset_n),
        .standby(asleep),
        .lock(lock),
        .cal_start(cal_start),
        .div_write(div_write),
        .band_manual(band_manual),
        .search_done(search_done),
        .awake(awake),
        .searching(searching),
        .band_load(band_load),
        .loop_closed(loop_closed),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .ref_en(ref_open),
        .bias_en(bias_en),
        .cp_en(cp_en),
        .ring_en(ring_en),
        .preset(preset),
        .div_rst(div_rst)
    );

    // the reference is opened into the detector half a cycle after the divider release,
    // while it is low, so opening the gate makes no edge
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            ref_en <= 1'b0;
        else
            ref_en <= ref_open;
    end

    kg_edge_counter counter (
        .div_clk(div_clk),
        .clock(clock),
        .reset_n(reset_n),
        .count(edges)
    );

    kg_search search (
        .clock(clock),
        .reset_n(reset_n),
        .run(searching && !asleep),
        .count(edges),
        .trial(trial),
        .active(search_active),
        .done(search_done),
        .result(found)
    );

    kg_lock_detect detector (
        .clock(clock),
        .reset_n(reset_n),
        .enable(loop_closed && !asleep),
        .lockwin(lockwin),
        .lock(lock),
        .lost(lost)
    );

    // clock good: the detector's narrow window, dropped after two reference cycles outside it
    kg_lock_detect #(.IN_CYCLES(16), .OUT_CYCLES(2)) good_detector (
        .clock(clock),
        .reset_n(reset_n),
        .enable(loop_closed && !asleep),
        .lockwin(goodwin),
        .lock(clk_good),
        .lost()
    );

    kg_regs registers (
        .clock(clock),
        .reset_n(reset_n),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .searching(searching),
        .band_load(band_load),
        .band_found(found),
        .lock(lock),
        .lost(lost),
        .clk_good(clk_good),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .cal_start(cal_start),
        .band_manual(band_manual),
        .div_write(div_write),
        .band(band_kept),
        .div_p(div_p),
        .div_ext(div_ext)
    );

    // band code: the trial while the search measures, otherwise the kept band
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            band <= '0;
        else if (band_load)
            band <= found;
        else if (searching && search_active)
            band <= trial;
        else
            band <= band_kept;
    end

endmodule
