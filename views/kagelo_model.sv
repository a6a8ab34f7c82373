`timescale 1ns / 1fs

// behavioural model for simulation only, not for synthesis. kg_ctrl is the real RTL and
// the analog part is the logic bench's loop model with its values at tt_1v80_27C.
module kagelo #(
    // scales every band, as the logic bench's slow, fast and dead tables do
    parameter real TABLE_SCALE = 1.0
) (
    input  logic       vdd,
    input  logic       vss,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       standby,
    output logic       lock,
    output logic       clk_good,

    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       clk_out,
    output logic       strobe,
    output real        vcn
);

    // tuning table in MHz, one row a band at vcn 0.5 .. 1.2 V
    localparam real GRID_START = 0.5;
    localparam real GRID_STEP = 0.1;
    localparam int POINTS = 8;
    real table_mhz [0:15][0:POINTS-1] = '{
        '{229.59, 243.06, 258.45, 274.98, 291.56, 307.15, 320.54, 331.97},
        '{287.14, 303.99, 323.35, 343.55, 363.37, 382.41, 399.25, 413.46},
        '{344.15, 365.09, 388.38, 412.87, 437.02, 459.84, 480.46, 498.14},
        '{397.92, 422.00, 448.65, 475.79, 502.29, 527.83, 550.93, 571.20},
        '{454.32, 482.31, 513.68, 545.65, 576.69, 606.44, 633.87, 658.19},
        '{505.16, 535.85, 569.73, 603.37, 635.64, 667.14, 696.72, 723.33},
        '{556.59, 590.45, 627.40, 663.71, 698.54, 732.29, 764.39, 793.42},
        '{604.48, 640.56, 679.57, 716.98, 752.17, 787.50, 821.30, 852.37},
        '{658.80, 698.92, 741.91, 783.67, 823.84, 862.43, 901.26, 939.18},
        '{703.89, 745.88, 790.48, 832.49, 872.40, 912.33, 952.12, 992.29},
        '{750.27, 794.30, 841.46, 885.23, 926.45, 967.83, 1009.70, 1051.85},
        '{792.82, 838.39, 886.81, 930.80, 971.60, 1013.77, 1056.89, 1100.49},
        '{839.41, 887.88, 938.84, 985.30, 1029.39, 1074.04, 1119.74, 1166.85},
        '{879.48, 929.16, 981.07, 1028.12, 1070.90, 1116.30, 1163.24, 1211.76},
        '{920.92, 972.52, 1025.98, 1073.91, 1118.16, 1164.50, 1213.05, 1263.41},
        '{958.63, 1011.17, 1065.59, 1114.69, 1157.20, 1203.75, 1253.38, 1305.25}
    };
    localparam real FLOOR_MHZ = 1.0;

    // the loop bench's duty cycle of clk_out into 100 fF at tt
    localparam real DUTY = 0.492;

    // pump, filter and preset
    localparam real SUPPLY = 1.8;
    localparam real ICP_UP = 25.53e-6;
    localparam real ICP_DN = 25.80e-6;
    localparam real R = 25.06e3;
    localparam real C1 = 23.18e-12;
    localparam real C2 = 0.757e-12;
    localparam real PRESET_V = 0.850;
    localparam real PRESET_OHMS = 483.0;
    localparam real PUMP_ROOM = 0.15;

    // delays in ns
    localparam real T_BIAS = 29.1;
    localparam real T_PFD = 0.283;
    localparam real T_RESET = 0.181;
    localparam real T_DIV = 0.984;
    localparam real WINDOW = 1.05;
    localparam real GOOD_WINDOW = 0.205;
    localparam real DIV_START = 13.5;

    // the loop bench's power at 800 MHz, taken for every awake state
    localparam real ACTIVE_CURRENT = 6.97e-3 / SUPPLY;

    logic       powered;
    logic       ctrl_lock;
    logic [7:0] ctrl_rdata;
    logic       ref_en, bias_en, cp_en, ring_en, preset, div_rst;
    logic [3:0] band;
    logic [2:0] div_p;
    logic       div_ext;
    logic       div_clk;
    logic       lockwin;
    logic       goodwin;
    logic       ctrl_clk_good;

    assign powered = vdd === 1'b1 && vss === 1'b0;

    kg_ctrl control (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .standby(standby),
        .lock(ctrl_lock),
        .reg_we(reg_we),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(ctrl_rdata),
        .ref_en(ref_en),
        .bias_en(bias_en),
        .cp_en(cp_en),
        .ring_en(ring_en),
        .preset(preset),
        .div_rst(div_rst),
        .band(band),
        .div_p(div_p),
        .div_ext(div_ext),
        .div_clk(div_clk),
        .lockwin(lockwin),
        .goodwin(goodwin),
        .clk_good(ctrl_clk_good)
    );

    // enables
    logic biased;
    logic ring_on;
    logic pump_on;
    int   ratio;
    real  supply_current;

    assign #(T_BIAS, 0) biased = powered && bias_en === 1'b1;
    assign ring_on = biased && ring_en === 1'b1;
    assign pump_on = biased && cp_en === 1'b1;
    assign ratio = div_ext ? 8 + div_p : 16;

    always @*
        supply_current = powered && (bias_en || cp_en || ring_en) ? ACTIVE_CURRENT : 0.0;

    // filter
    real vcn_v = 0.0;
    real cap_v = 0.0;
    real pump_current = 0.0;
    real settled_at = 0.0;
    logic presetting = 1'b0;
    logic up = 1'b0;
    logic dn = 1'b0;

    // bring both capacitors to now with the current of the last interval, then take the
    // current for the next one
    task automatic settle();
        real dt, decay, charge, difference, target;
        dt = ($realtime - settled_at) * 1e-9;
        settled_at = $realtime;
        if (dt > 0.0) begin
            // kg_ctrl never runs the pump while it presets, so the preset leaves it out
            if (presetting) begin
                cap_v = PRESET_V + (cap_v - PRESET_V) * $exp(-dt / (PRESET_OHMS * C1));
                vcn_v = PRESET_V + (vcn_v - PRESET_V) * $exp(-dt / (PRESET_OHMS * C2));
            end else begin
                decay = $exp(-dt * (C1 + C2) / (R * C1 * C2));
                charge = C1 * cap_v + C2 * vcn_v + pump_current * dt;
                target = pump_current * R * C1 / (C1 + C2);
                difference = target + (vcn_v - cap_v - target) * decay;
                vcn_v = (charge + C1 * difference) / (C1 + C2);
                cap_v = vcn_v - difference;
            end
        end

        presetting = powered && preset === 1'b1;
        pump_current = 0.0;
        if (pump_on && up)
            pump_current += ICP_UP * tanh_of((SUPPLY - vcn_v) / PUMP_ROOM);
        if (pump_on && dn)
            pump_current -= ICP_DN * tanh_of(vcn_v / PUMP_ROOM);
    endtask

    function automatic real tanh_of(input real x);
        real e;
        if (x <= 0.0)
            return 0.0;
        e = $exp(-2.0 * x);
        return (1.0 - e) / (1.0 + e);
    endfunction

    always @(up, dn, pump_on, preset, powered)
        settle();

    assign vcn = powered ? vcn_v : 0.0;

    // oscillator
    function automatic real ring_mhz(input logic [3:0] code, input real control);
        int  segment;
        real fraction, low, mhz;
        segment = $floor((control - GRID_START) / GRID_STEP);
        if (segment < 0)
            segment = 0;
        if (segment > POINTS - 2)
            segment = POINTS - 2;
        fraction = (control - GRID_START) / GRID_STEP - segment;
        low = table_mhz[code][segment];
        mhz = TABLE_SCALE * (low + fraction * (table_mhz[code][segment + 1] - low));
        return 0.5 * (mhz + $sqrt(mhz * mhz + 4.0 * FLOOR_MHZ * FLOOR_MHZ));
    endfunction

    // the divider counts half cycles of the ring, so a release gives its first rising edge
    // DIV_START cycles later, as in the loop model
    logic ring_clock = 1'b0;
    logic div_level = 1'b0;
    int   half_cycles = 0;
    real  next_edge;
    real  period = 0.0;

    initial forever begin
        if (!ring_on) begin
            ring_clock = 1'b0;
            @(posedge ring_on);
            next_edge = $realtime;
        end
        settle();
        period = 1000.0 / ring_mhz(band, vcn_v);
        next_edge += (ring_clock ? DUTY : 1.0 - DUTY) * period;
        #(next_edge - $realtime);
        if (ring_on) begin
            ring_clock = !ring_clock;
            if (!div_rst) begin
                half_cycles++;
                if (half_cycles >= 0 && half_cycles % ratio == 0)
                    div_level = (half_cycles / ratio) % 2 == 0;
            end
        end
    end

    always @(div_rst, ratio)
        if (div_rst !== 1'b0) begin
            half_cycles = -int'(2.0 * DIV_START);
            div_level = 1'b0;
        end

    assign #(T_DIV) div_clk = div_level;

    // strobe, a quarter of the present period after the clock
    logic strobe_level = 1'b0;

    always @(ring_clock)
        strobe_level <= #(period / 4.0) ring_clock;

    // three-state detector with the reference gate
    logic ref_gated, ref_late, div_late, both_late, clear;
    logic ref_sample, div_sample, up_late, dn_late;

    assign ref_gated = ref_clk && ref_en === 1'b1;
    assign #(T_PFD) ref_late = ref_gated;
    assign #(T_PFD) div_late = div_clk;
    assign #(T_RESET, 0) both_late = up && dn;
    assign clear = both_late || div_rst !== 1'b0;

    always @(posedge ref_late or posedge clear)
        up <= !clear;

    always @(posedge div_late or posedge clear)
        dn <= !clear;

    // a side still pumping a window after its own edge means an error beyond the window
    assign #(T_PFD + T_RESET + WINDOW) ref_sample = ref_gated;
    assign #(T_PFD + T_RESET + WINDOW) div_sample = div_clk;

    always @(posedge ref_sample)
        up_late <= up;

    always @(posedge div_sample)
        dn_late <= dn;

    assign lockwin = !(up_late === 1'b1 || dn_late === 1'b1 || div_rst !== 1'b0);

    // the same with the clock-good window
    logic ref_good_sample, div_good_sample, up_good_late, dn_good_late;

    assign #(T_PFD + T_RESET + GOOD_WINDOW) ref_good_sample = ref_gated;
    assign #(T_PFD + T_RESET + GOOD_WINDOW) div_good_sample = div_clk;

    always @(posedge ref_good_sample)
        up_good_late <= up;

    always @(posedge div_good_sample)
        dn_good_late <= dn;

    assign goodwin = !(up_good_late === 1'b1 || dn_good_late === 1'b1 || div_rst !== 1'b0);

    // outputs
    assign lock = powered ? ctrl_lock : 1'bx;
    assign clk_good = powered ? ctrl_clk_good : 1'bx;
    assign reg_rdata = powered ? ctrl_rdata : 8'bx;
    assign clk_out = powered ? ring_clock : 1'bx;
    assign strobe = powered ? strobe_level : 1'bx;

endmodule
