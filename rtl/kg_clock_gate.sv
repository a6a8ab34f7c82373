module kg_clock_gate (
    input  logic clock,
    input  logic reset_n,
    input  logic enable,
    output logic gated
);

    logic open;

    // the enable is taken on the falling edge, so it is steady while the clock is high and
    // the gated clock cannot glitch. This avoids a latch. reg_we reaches this flop in half a cycle.
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n)
            open <= 1'b0;
        else
            open <= enable;
    end

    assign gated = clock & open;

endmodule
