module kg_sequencer #(
    parameter int PRESET_CYCLES = 8,
    parameter int STALL_CYCLES = 200
) (
    input  logic clock,
    input  logic reset_n,
    input  logic standby,
    input  logic lock,
    input  logic cal_start,
    input  logic div_write,
    input  logic band_manual,
    input  logic search_done,

    output logic awake,
    output logic searching,
    output logic band_load,
    output logic loop_closed,
    output logic cal_done,
    output logic cal_fail,

    output logic ref_en,
    output logic bias_en,
    output logic cp_en,
    output logic ring_en,
    output logic preset,
    output logic div_rst
);

    typedef enum logic [2:0] {
        SLEEP,
        PREPARE,
        SEARCH,
        RELEASE,
        CLOSED
    } state_t;

    state_t     state;
    state_t     next;
    logic [2:0] preset_count;
    logic [7:0] stall_count;
    logic       pending;
    logic       automatic_ok;
    logic       fresh;

    logic       prepared;
    logic       expired;
    logic       request;
    logic       want_search;
    logic       search_start;
    logic       waking;

    assign awake = state != SLEEP;
    assign searching = state == SEARCH;
    assign loop_closed = state == CLOSED;

    assign prepared = preset_count == 3'(PRESET_CYCLES - 1);
    assign expired = state == CLOSED && !lock && stall_count == 8'(STALL_CYCLES - 1);
    assign want_search = pending && !band_manual;

    // requests from the registers and from a stalled loop
    assign request = !band_manual
                     && (cal_start || div_write || (expired && !fresh && automatic_ok));

    always_comb begin
        next = state;
        case (state)
            SLEEP:   next = PREPARE;
            PREPARE: if (prepared && want_search) next = SEARCH;
                     else if (prepared) next = RELEASE;
            SEARCH:  if (band_manual || search_done) next = RELEASE;
                     else if (pending) next = PREPARE;
            RELEASE: next = CLOSED;
            CLOSED:  if (want_search) next = PREPARE;
            default: next = SLEEP;
        endcase
        if (standby)
            next = SLEEP;
    end

    assign search_start = state == PREPARE && next == SEARCH;
    assign waking = state == SLEEP && next == PREPARE;
    assign band_load = state == SEARCH && next == RELEASE && search_done && !band_manual;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            state <= SLEEP;
        else
            state <= next;
    end

    // preset and stall timers
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            preset_count <= '0;
            stall_count <= '0;
        end else begin
            if (state == PREPARE && next == PREPARE)
                preset_count <= preset_count + 1'b1;
            else
                preset_count <= '0;

            if (state != CLOSED || next != CLOSED || lock)
                stall_count <= '0;
            else if (stall_count != 8'(STALL_CYCLES))
                stall_count <= stall_count + 1'b1;
        end
    end

    // search requests and calibration flags
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            pending <= 1'b1;
            automatic_ok <= 1'b1;
            fresh <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            if (search_start || band_manual)
                pending <= 1'b0;
            if (request || (state == SEARCH && standby))
                pending <= 1'b1;

            if (search_start) begin
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end

            if (band_load)
                fresh <= 1'b1;
            else if (next == SLEEP || next == PREPARE)
                fresh <= 1'b0;
            else if (fresh && lock) begin
                fresh <= 1'b0;
                cal_done <= 1'b1;
            end else if (fresh && expired) begin
                fresh <= 1'b0;
                cal_fail <= 1'b1;
                automatic_ok <= 1'b0;
            end

            if (cal_start || div_write || waking)
                automatic_ok <= 1'b1;
        end
    end

    // enables are registered from the next state, so they change on one edge without glitches
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            {ref_en, bias_en, cp_en, ring_en, preset, div_rst} <= 6'b000001;
        end else begin
            case (next)
                SLEEP:   {ref_en, bias_en, cp_en, ring_en, preset, div_rst} <= 6'b000001;
                PREPARE: {ref_en, bias_en, cp_en, ring_en, preset, div_rst} <= 6'b010111;
                SEARCH:  {ref_en, bias_en, cp_en, ring_en, preset, div_rst} <= 6'b010110;
                RELEASE: {ref_en, bias_en, cp_en, ring_en, preset, div_rst} <= 6'b010101;
                CLOSED:  {ref_en, bias_en, cp_en, ring_en, preset, div_rst} <= 6'b111100;
                default: {ref_en, bias_en, cp_en, ring_en, preset, div_rst} <= 6'b000001;
            endcase
        end
    end

endmodule
