module kg_lock_detect #(
    parameter int IN_CYCLES = 16,
    parameter int OUT_CYCLES = 4
) (
    input  logic clock,
    input  logic reset_n,
    input  logic enable,
    input  logic lockwin,
    output logic lock,
    output logic lost
);

    logic       in_window;
    logic [4:0] in_count;
    logic [2:0] out_count;

    // lockwin comes from the detector's own flops, not from this clock
    kg_sync window_sync (
        .clock(clock),
        .reset_n(reset_n),
        .data(lockwin),
        .synced(in_window)
    );

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            lock <= 1'b0;
            lost <= 1'b0;
            in_count <= '0;
            out_count <= '0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                lock <= 1'b0;
                in_count <= '0;
                out_count <= '0;
            end else if (in_window) begin
                out_count <= '0;
                if (!lock) begin
                    in_count <= in_count + 1'b1;
                    if (in_count == 5'(IN_CYCLES - 1)) begin
                        lock <= 1'b1;
                        in_count <= '0;
                    end
                end
            end else begin
                in_count <= '0;
                if (lock) begin
                    out_count <= out_count + 1'b1;
                    if (out_count == 3'(OUT_CYCLES - 1)) begin
                        lock <= 1'b0;
                        lost <= 1'b1;
                        out_count <= '0;
                    end
                end
            end
        end
    end

endmodule
