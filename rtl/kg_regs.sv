module kg_regs (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       searching,
    input  logic       band_load,
    input  logic [3:0] band_found,
    input  logic       lock,
    input  logic       lost,
    input  logic       clk_good,
    input  logic       cal_done,
    input  logic       cal_fail,

    output logic       cal_start,
    output logic       band_manual,
    output logic       div_write,
    output logic [3:0] band,
    output logic [2:0] div_p,
    output logic       div_ext
);

    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] DIV = 2'd1;
    localparam logic [1:0] BAND = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;

    logic [4:0] ratio;
    logic       lol;
    logic       bad_write;
    logic       ratio_ok;

    assign ratio_ok = reg_wdata >= 8'd11 && reg_wdata <= 8'd16;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            cal_start <= 1'b0;
            band_manual <= 1'b0;
            div_write <= 1'b0;
            div_ext <= 1'b0;
            div_p <= 3'b000;
            band <= 4'd0;
            lol <= 1'b0;
            bad_write <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            div_write <= 1'b0;

            if (lost)
                lol <= 1'b1;

            if (band_load)
                band <= band_found;

            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        cal_start <= reg_wdata[0];
                        band_manual <= reg_wdata[1];
                    end

                    DIV: begin
                        if (ratio_ok) begin
                            div_ext <= reg_wdata[4:0] != 5'd16;
                            div_p <= reg_wdata[4:0] == 5'd16 ? 3'b000 : 3'(reg_wdata[4:0] - 5'd8);
                            div_write <= 1'b1;
                        end else
                            bad_write <= 1'b1;
                    end

                    // a search owns the band until it ends
                    BAND: begin
                        if (!searching && !band_load)
                            band <= reg_wdata[3:0];
                    end

                    // lol and bad_write clear when written with a one
                    STATUS: begin
                        if (reg_wdata[1] && !lost)
                            lol <= 1'b0;
                        if (reg_wdata[4])
                            bad_write <= 1'b0;
                    end
                endcase
            end
        end
    end

    // divider program: N = 16 with ext low, otherwise N = 8 + p
    assign ratio = div_ext ? 5'd8 + 5'(div_p) : 5'd16;

    always_comb begin
        case (reg_addr)
            CTRL: reg_rdata = {6'b0, band_manual, 1'b0};
            DIV: reg_rdata = {3'b0, ratio};
            BAND: reg_rdata = {4'b0, band};
            default: reg_rdata = {2'b0, clk_good, bad_write, cal_fail, cal_done, lol, lock};
        endcase
    end

endmodule
