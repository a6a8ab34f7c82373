module kg_edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic             div_clk,
    input  logic             clock,
    input  logic             reset_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_first;
    logic [WIDTH-1:0] gray_synced;

    // divided-clock domain
    //
    // reset is released while kg_ctrl holds the divider, so div_clk is idle then
    always_ff @(posedge div_clk or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // reference domain
    //
    // the count crosses as a Gray code through two flops, so a sample taken while it moves
    // is off by at most one edge. The Gray bits must reach the first flops with less skew
    // than one divided-clock period.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            gray_first <= '0;
            gray_synced <= '0;
        end else begin
            gray_first <= gray;
            gray_synced <= gray_first;
        end
    end

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
        assign count[bit_index] = ^(gray_synced >> bit_index);
    end

endmodule
