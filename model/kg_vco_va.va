`include "disciplines.vams"
`include "constants.vams"

module kg_vco_va(vdd, vss, vcn, en, band0, band1, band2, band3, p0, p1, p2, ext, rst, shift, push, out, div);
    inout vdd, vss, vcn, en, band0, band1, band2, band3, p0, p1, p2, ext, rst, shift, push, out, div;
    electrical vdd, vss, vcn, en, band0, band1, band2, band3, p0, p1, p2, ext, rst, shift, push, out, div;
    electrical control, count;

    // tuning table: frequency of each band at the rising control voltages v0 .. v(points - 1)
    parameter integer points = 2 from [2:8];
    parameter real v0 = 0.5, v1 = 1.2, v2 = 0.0, v3 = 0.0, v4 = 0.0, v5 = 0.0, v6 = 0.0, v7 = 0.0;
    parameter real f0_0 = 0.0, f0_1 = 0.0, f0_2 = 0.0, f0_3 = 0.0, f0_4 = 0.0, f0_5 = 0.0, f0_6 = 0.0, f0_7 = 0.0;
    parameter real f1_0 = 0.0, f1_1 = 0.0, f1_2 = 0.0, f1_3 = 0.0, f1_4 = 0.0, f1_5 = 0.0, f1_6 = 0.0, f1_7 = 0.0;
    parameter real f2_0 = 0.0, f2_1 = 0.0, f2_2 = 0.0, f2_3 = 0.0, f2_4 = 0.0, f2_5 = 0.0, f2_6 = 0.0, f2_7 = 0.0;
    parameter real f3_0 = 0.0, f3_1 = 0.0, f3_2 = 0.0, f3_3 = 0.0, f3_4 = 0.0, f3_5 = 0.0, f3_6 = 0.0, f3_7 = 0.0;
    parameter real f4_0 = 0.0, f4_1 = 0.0, f4_2 = 0.0, f4_3 = 0.0, f4_4 = 0.0, f4_5 = 0.0, f4_6 = 0.0, f4_7 = 0.0;
    parameter real f5_0 = 0.0, f5_1 = 0.0, f5_2 = 0.0, f5_3 = 0.0, f5_4 = 0.0, f5_5 = 0.0, f5_6 = 0.0, f5_7 = 0.0;
    parameter real f6_0 = 0.0, f6_1 = 0.0, f6_2 = 0.0, f6_3 = 0.0, f6_4 = 0.0, f6_5 = 0.0, f6_6 = 0.0, f6_7 = 0.0;
    parameter real f7_0 = 0.0, f7_1 = 0.0, f7_2 = 0.0, f7_3 = 0.0, f7_4 = 0.0, f7_5 = 0.0, f7_6 = 0.0, f7_7 = 0.0;
    parameter real f8_0 = 0.0, f8_1 = 0.0, f8_2 = 0.0, f8_3 = 0.0, f8_4 = 0.0, f8_5 = 0.0, f8_6 = 0.0, f8_7 = 0.0;
    parameter real f9_0 = 0.0, f9_1 = 0.0, f9_2 = 0.0, f9_3 = 0.0, f9_4 = 0.0, f9_5 = 0.0, f9_6 = 0.0, f9_7 = 0.0;
    parameter real f10_0 = 0.0, f10_1 = 0.0, f10_2 = 0.0, f10_3 = 0.0, f10_4 = 0.0, f10_5 = 0.0, f10_6 = 0.0, f10_7 = 0.0;
    parameter real f11_0 = 0.0, f11_1 = 0.0, f11_2 = 0.0, f11_3 = 0.0, f11_4 = 0.0, f11_5 = 0.0, f11_6 = 0.0, f11_7 = 0.0;
    parameter real f12_0 = 0.0, f12_1 = 0.0, f12_2 = 0.0, f12_3 = 0.0, f12_4 = 0.0, f12_5 = 0.0, f12_6 = 0.0, f12_7 = 0.0;
    parameter real f13_0 = 0.0, f13_1 = 0.0, f13_2 = 0.0, f13_3 = 0.0, f13_4 = 0.0, f13_5 = 0.0, f13_6 = 0.0, f13_7 = 0.0;
    parameter real f14_0 = 0.0, f14_1 = 0.0, f14_2 = 0.0, f14_3 = 0.0, f14_4 = 0.0, f14_5 = 0.0, f14_6 = 0.0, f14_7 = 0.0;
    parameter real f15_0 = 0.0, f15_1 = 0.0, f15_2 = 0.0, f15_3 = 0.0, f15_4 = 0.0, f15_5 = 0.0, f15_6 = 0.0, f15_7 = 0.0;

    parameter real pole = 185e6 from (0:inf);
    parameter real fmin = 1e6 from (0:inf);
    parameter real start = 8.0;
    parameter real tdiv = 0.0;
    parameter real sharpness = 8.0;
    parameter real tmin = 1e-12 from (0:inf);
    parameter real approach = 0.3 from (0:1);
    parameter real rout = 100.0 from (0:inf);
    parameter real vswitch = 0.05 from (0:inf);
    parameter real thold = 5e-12 from (0:inf);
    (*type="instance"*) parameter integer clock = 1 from [0:1];

    real supply, threshold, on, hold, x, xa, xb, t, fband, freq, ratio, rate;
    real w0, w1, w2, w3, w4, w5, w6, w7;
    real phase, lag, level, gate, half, ahead, bound;
    integer code, word, s, hertz;

    analog begin
        supply = V(vdd, vss);
        threshold = 0.5 * supply;
        on = 0.5 * (1.0 + tanh((V(en, vss) - threshold) / vswitch));
        hold = 0.5 * (1.0 + tanh((V(rst, vss) - threshold) / vswitch));

        // generator pole between vcn and the tuning
        I(control, vss) <+ V(control, vss) - V(vcn, vss);
        I(control, vss) <+ ddt(V(control, vss)) / (2.0 * `M_PI * pole);

        code = 0;
        if (V(band0, vss) > threshold) code = code + 1;
        if (V(band1, vss) > threshold) code = code + 2;
        if (V(band2, vss) > threshold) code = code + 4;
        if (V(band3, vss) > threshold) code = code + 8;

        // n = 16 + p with ext low, 8 + p with ext high, as the 2/3 chain counts
        word = 0;
        if (V(p0, vss) > threshold) word = word + 1;
        if (V(p1, vss) > threshold) word = word + 2;
        if (V(p2, vss) > threshold) word = word + 4;
        if (V(ext, vss) > threshold) ratio = 8 + word;
        else ratio = 16 + word;

        // linear between grid points, the end segments extended
        x = V(control, vss);
        s = 0;
        if (points > 2 && x > v1) s = 1;
        if (points > 3 && x > v2) s = 2;
        if (points > 4 && x > v3) s = 3;
        if (points > 5 && x > v4) s = 4;
        if (points > 6 && x > v5) s = 5;
        if (points > 7 && x > v6) s = 6;
        case (s)
            0: begin xa = v0; xb = v1; end
            1: begin xa = v1; xb = v2; end
            2: begin xa = v2; xb = v3; end
            3: begin xa = v3; xb = v4; end
            4: begin xa = v4; xb = v5; end
            5: begin xa = v5; xb = v6; end
            default: begin xa = v6; xb = v7; end
        endcase
        t = (x - xa) / (xb - xa);
        w0 = (s == 0) ? 1.0 - t : 0.0;
        w1 = (s == 1) ? 1.0 - t : ((s == 0) ? t : 0.0);
        w2 = (s == 2) ? 1.0 - t : ((s == 1) ? t : 0.0);
        w3 = (s == 3) ? 1.0 - t : ((s == 2) ? t : 0.0);
        w4 = (s == 4) ? 1.0 - t : ((s == 3) ? t : 0.0);
        w5 = (s == 5) ? 1.0 - t : ((s == 4) ? t : 0.0);
        w6 = (s == 6) ? 1.0 - t : ((s == 5) ? t : 0.0);
        w7 = (s == 6) ? t : 0.0;
        case (code)
            0: fband = w0 * f0_0 + w1 * f0_1 + w2 * f0_2 + w3 * f0_3 + w4 * f0_4 + w5 * f0_5 + w6 * f0_6 + w7 * f0_7;
            1: fband = w0 * f1_0 + w1 * f1_1 + w2 * f1_2 + w3 * f1_3 + w4 * f1_4 + w5 * f1_5 + w6 * f1_6 + w7 * f1_7;
            2: fband = w0 * f2_0 + w1 * f2_1 + w2 * f2_2 + w3 * f2_3 + w4 * f2_4 + w5 * f2_5 + w6 * f2_6 + w7 * f2_7;
            3: fband = w0 * f3_0 + w1 * f3_1 + w2 * f3_2 + w3 * f3_3 + w4 * f3_4 + w5 * f3_5 + w6 * f3_6 + w7 * f3_7;
            4: fband = w0 * f4_0 + w1 * f4_1 + w2 * f4_2 + w3 * f4_3 + w4 * f4_4 + w5 * f4_5 + w6 * f4_6 + w7 * f4_7;
            5: fband = w0 * f5_0 + w1 * f5_1 + w2 * f5_2 + w3 * f5_3 + w4 * f5_4 + w5 * f5_5 + w6 * f5_6 + w7 * f5_7;
            6: fband = w0 * f6_0 + w1 * f6_1 + w2 * f6_2 + w3 * f6_3 + w4 * f6_4 + w5 * f6_5 + w6 * f6_6 + w7 * f6_7;
            7: fband = w0 * f7_0 + w1 * f7_1 + w2 * f7_2 + w3 * f7_3 + w4 * f7_4 + w5 * f7_5 + w6 * f7_6 + w7 * f7_7;
            8: fband = w0 * f8_0 + w1 * f8_1 + w2 * f8_2 + w3 * f8_3 + w4 * f8_4 + w5 * f8_5 + w6 * f8_6 + w7 * f8_7;
            9: fband = w0 * f9_0 + w1 * f9_1 + w2 * f9_2 + w3 * f9_3 + w4 * f9_4 + w5 * f9_5 + w6 * f9_6 + w7 * f9_7;
            10: fband = w0 * f10_0 + w1 * f10_1 + w2 * f10_2 + w3 * f10_3 + w4 * f10_4 + w5 * f10_5 + w6 * f10_6 + w7 * f10_7;
            11: fband = w0 * f11_0 + w1 * f11_1 + w2 * f11_2 + w3 * f11_3 + w4 * f11_4 + w5 * f11_5 + w6 * f11_6 + w7 * f11_7;
            12: fband = w0 * f12_0 + w1 * f12_1 + w2 * f12_2 + w3 * f12_3 + w4 * f12_4 + w5 * f12_5 + w6 * f12_6 + w7 * f12_7;
            13: fband = w0 * f13_0 + w1 * f13_1 + w2 * f13_2 + w3 * f13_3 + w4 * f13_4 + w5 * f13_5 + w6 * f13_6 + w7 * f13_7;
            14: fband = w0 * f14_0 + w1 * f14_1 + w2 * f14_2 + w3 * f14_3 + w4 * f14_4 + w5 * f14_5 + w6 * f14_6 + w7 * f14_7;
            default: fband = w0 * f15_0 + w1 * f15_1 + w2 * f15_2 + w3 * f15_3 + w4 * f15_4 + w5 * f15_5 + w6 * f15_6 + w7 * f15_7;
        endcase

        // push adds 1 MHz a volt to the table, in whole hertz. The integer keeps push out of the jacobian,
        // so that a run with push on vss repeats the run without the terminal bit for bit.
        hertz = 1e6 * V(push, vss);
        fband = fband + hertz;

        // smooth floor keeps the frequency positive below the table
        freq = on * 0.5 * (fband + sqrt(fband * fband + 4.0 * fmin * fmin));

        // output phase in cycles
        phase = idt(freq, 0.0);
        bound = 1.0;
        if (clock) begin
            I(out, vss) <+ (V(out, vss) - supply * on * 0.5 * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * phase)))) / rout;
            // steps shrink towards each output edge (ceil is written with floor, which openvaf has)
            if (freq > 1e3) begin
                half = 2.0 * phase;
                ahead = (-floor(-half) - half) / (2.0 * freq);
                bound = max(tmin, approach * ahead);
            end
        end else begin
            I(out, vss) <+ V(out, vss) / rout;
        end

        // divided phase in cycles of div, held at -start / n while rst is high so that the first
        // rising edge comes start input cycles after the release
        rate = (1.0 - hold) * freq / ratio;
        V(count) <+ idt(rate - hold * (V(count) + start / ratio) / thold, -start / ratio);
        // shift adds 1 ns of divider delay a volt, for breaking the loop in phase
        lag = V(count) - (tdiv + 1e-9 * V(shift, vss)) * rate;
        gate = 0.5 * (1.0 + tanh(40.0 * (lag + 0.25)));
        level = gate * 0.5 * (1.0 + tanh(4.0 * sharpness * sin(2.0 * `M_PI * lag)));
        I(div, vss) <+ (V(div, vss) - supply * level) / rout;

        // steps shrink towards each divided edge, so the detector sees it within tmin
        if (rate > 1e3) begin
            half = 2.0 * lag;
            ahead = (-floor(-half) - half) / (2.0 * rate);
            bound = min(bound, max(tmin, approach * ahead));
        end
        if (bound < 1.0) $bound_step(bound);
    end
endmodule
