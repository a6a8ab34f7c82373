module kg_search #(
    parameter int WIDTH = 10,
    parameter int SETTLE_CYCLES = 4,
    parameter int COUNT_CYCLES = 64
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             run,
    input  logic [WIDTH-1:0] count,
    output logic [3:0]       trial,
    output logic             active,
    output logic             done,
    output logic [3:0]       result
);

    localparam logic [WIDTH-1:0] TARGET = WIDTH'(COUNT_CYCLES);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        MEASURE,
        FINISHED
    } phase_t;

    phase_t           phase;
    logic [6:0]       cycles;
    logic [2:0]       step;
    logic [WIDTH-1:0] mark;
    logic [3:0]       last_band;
    logic [WIDTH-1:0] last_error;

    logic [WIDTH-1:0] edges;
    logic [WIDTH-1:0] error;
    logic             fast;
    logic [3:0]       kept;
    logic [3:0]       bit_mask;

    assign active = phase == SETTLE || phase == MEASURE;
    assign edges = count - mark;
    assign fast = edges > TARGET;
    assign error = fast ? edges - TARGET : TARGET - edges;
    assign bit_mask = 4'b1000 >> step;
    assign kept = fast ? trial & ~bit_mask : trial;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            cycles <= '0;
            step <= '0;
            mark <= '0;
            trial <= '0;
            done <= 1'b0;
            result <= '0;
            last_band <= '0;
            last_error <= '0;
        end else if (!run) begin
            phase <= IDLE;
            done <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    step <= '0;
                    trial <= 4'b1000;
                    cycles <= '0;
                    phase <= SETTLE;
                end

                SETTLE: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 7'(SETTLE_CYCLES - 1)) begin
                        cycles <= '0;
                        mark <= count;
                        phase <= MEASURE;
                    end
                end

                MEASURE: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 7'(COUNT_CYCLES - 1)) begin
                        cycles <= '0;
                        phase <= SETTLE;

                        // msb first
                        if (step < 3'd3) begin
                            trial <= kept | (bit_mask >> 1);
                            step <= step + 1'b1;

                        // last bit: keep its count and try the neighbour
                        end else if (step == 3'd3) begin
                            last_band <= trial;
                            last_error <= error;
                            step <= 3'd4;
                            if (fast)
                                trial <= trial - 1'b1;
                            else if (trial != 4'd15)
                                trial <= trial + 1'b1;
                            else begin
                                result <= trial;
                                done <= 1'b1;
                                phase <= FINISHED;
                            end

                        // neighbour against the last band, the lower one on a tie
                        end else begin
                            if (error < last_error || (error == last_error && trial < last_band))
                                result <= trial;
                            else
                                result <= last_band;
                            done <= 1'b1;
                            phase <= FINISHED;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
