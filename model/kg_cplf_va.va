`include "disciplines.vams"
`include "constants.vams"

module kg_cplf_va(vdd, vss, en, up, dn, vcn, cap, preset);
    inout vdd, vss, en, up, dn, vcn, cap, preset;
    electrical vdd, vss, en, up, dn, vcn, cap, preset;
    // shaped pump: lag, source reservoir and two slow lags of each side, in uA but the reservoirs
    electrical fast_up, store_up, slow1_up, slow2_up, fast_dn, store_dn, slow1_dn, slow2_dn;
    // age of the present pulse of each side, one volt a nanosecond
    electrical age_up, age_dn;

    parameter real icp_up = 40e-6;
    parameter real icp_dn = 40e-6;
    parameter real r = 16e3 from (0:inf);
    parameter real c1 = 23e-12 from (0:inf);
    parameter real c2 = 0.66e-12 from (0:inf);
    parameter real preset_v = 0.85;
    parameter real preset_ohms = 20e3 from (0:inf);
    parameter real vswitch = 0.05 from (0:inf);
    parameter real vsat = 0.15 from (0:inf);
    parameter real gleak = 1e-12 from [0:inf);
    parameter integer pump = 1 from [0:1];
    parameter integer filter = 1 from [0:1];

    // shape = 1 passes each side's current through the lags of kagelo.model.PumpShape
    parameter integer shape = 0 from [0:1];
    parameter real current_up = 40e-6, current_dn = 40e-6;
    parameter real fast_up_s = 1e-9 from (0:inf), fast_dn_s = 1e-9 from (0:inf);
    parameter real charge_up = 0.0, charge_dn = 0.0, kick_up = 0.0, kick_dn = 0.0;
    parameter real share_up = 0.5 from [0:1], share_dn = 0.5 from [0:1];
    parameter real slow1_up_s = 1e-9 from (0:inf), slow1_dn_s = 1e-9 from (0:inf);
    parameter real slow2_up_s = 1e-9 from (0:inf), slow2_dn_s = 1e-9 from (0:inf);
    // each pulse empties its reservoir within dump and the reservoir refills within refill
    parameter real dump = 20e-12 from (0:inf);
    parameter real refill = 1e-9 from (0:inf);

    // a pulse older than boost_after passes (1 + boost) times its current until it ends
    parameter real boost = 0.0 from [0:inf);
    parameter real boost_after = 1.2e-9 from (0:inf);
    parameter real age_reset = 20e-12 from (0:inf);

    real supply, threshold, enabled, on_up, on_dn, room_up, room_dn, closed;
    real given_up, given_dn, out_up, out_dn, extra_up, extra_dn;

    analog begin
        supply = V(vdd, vss);
        threshold = 0.5 * supply;
        enabled = 0.5 * (1.0 + tanh((V(en, vss) - threshold) / vswitch));
        on_up = 0.5 * (1.0 + tanh((V(up, vss) - threshold) / vswitch));
        on_dn = 0.5 * (1.0 + tanh((V(dn, vss) - threshold) / vswitch));

        // each source fades as its output nears its own rail
        room_up = tanh(max(supply - V(vcn, vss), 0.0) / vsat);
        room_dn = tanh(max(V(vcn, vss), 0.0) / vsat);

        // slope control
        if (boost > 0.0) begin
            I(age_up) <+ 1e-9 * ddt(V(age_up)) - on_up + (1.0 - on_up) * V(age_up) * 1e-9 / age_reset;
            I(age_dn) <+ 1e-9 * ddt(V(age_dn)) - on_dn + (1.0 - on_dn) * V(age_dn) * 1e-9 / age_reset;
            extra_up = boost * on_up * 0.5 * (1.0 + tanh((V(age_up) - 1e9 * boost_after) / 0.02));
            extra_dn = boost * on_dn * 0.5 * (1.0 + tanh((V(age_dn) - 1e9 * boost_after) / 0.02));
        end else begin
            I(age_up) <+ V(age_up);
            I(age_dn) <+ V(age_dn);
            extra_up = 0.0;
            extra_dn = 0.0;
        end

        if (shape) begin
            // the reservoirs start full, so the operating point needs no .ic
            I(store_up) <+ refill * ddt(V(store_up)) - (1.0 - on_up) * (1.0 - V(store_up))
                + on_up * V(store_up) * refill / dump;
            I(store_dn) <+ refill * ddt(V(store_dn)) - (1.0 - on_dn) * (1.0 - V(store_dn))
                + on_dn * V(store_dn) * refill / dump;
            given_up = 1e6 * on_up * V(store_up) / dump;
            given_dn = 1e6 * on_dn * V(store_dn) / dump;
            I(fast_up) <+ V(fast_up) + fast_up_s * ddt(V(fast_up)) - 1e6 * current_up * (on_up + extra_up)
                - kick_up * given_up;
            I(fast_dn) <+ V(fast_dn) + fast_dn_s * ddt(V(fast_dn)) - 1e6 * current_dn * (on_dn + extra_dn)
                - kick_dn * given_dn;
            I(slow1_up) <+ V(slow1_up) + slow1_up_s * ddt(V(slow1_up)) - share_up * (charge_up - kick_up) * given_up;
            I(slow1_dn) <+ V(slow1_dn) + slow1_dn_s * ddt(V(slow1_dn)) - share_dn * (charge_dn - kick_dn) * given_dn;
            I(slow2_up) <+ V(slow2_up) + slow2_up_s * ddt(V(slow2_up))
                - (1.0 - share_up) * (charge_up - kick_up) * given_up;
            I(slow2_dn) <+ V(slow2_dn) + slow2_dn_s * ddt(V(slow2_dn))
                - (1.0 - share_dn) * (charge_dn - kick_dn) * given_dn;
            out_up = 1e-6 * (V(fast_up) + V(slow1_up) + V(slow2_up));
            out_dn = 1e-6 * (V(fast_dn) + V(slow1_dn) + V(slow2_dn));
        end else begin
            I(store_up) <+ V(store_up);
            I(store_dn) <+ V(store_dn);
            I(fast_up) <+ V(fast_up);
            I(fast_dn) <+ V(fast_dn);
            I(slow1_up) <+ V(slow1_up);
            I(slow1_dn) <+ V(slow1_dn);
            I(slow2_up) <+ V(slow2_up);
            I(slow2_dn) <+ V(slow2_dn);
            out_up = icp_up * (on_up + extra_up);
            out_dn = icp_dn * (on_dn + extra_dn);
        end

        if (pump) begin
            I(vss, vcn) <+ out_up * enabled * room_up;
            I(vcn, vss) <+ out_dn * enabled * room_dn;
        end

        // r in series with c1, shunted by c2; the preset pulls both capacitors to preset_v
        if (filter) begin
            closed = 0.5 * (1.0 + tanh((V(preset, vss) - threshold) / vswitch));
            I(vcn, cap) <+ V(vcn, cap) / r;
            I(cap, vss) <+ c1 * ddt(V(cap, vss));
            I(vcn, vss) <+ c2 * ddt(V(vcn, vss));
            I(cap, vss) <+ closed * (V(cap, vss) - preset_v) / preset_ohms;
            I(vcn, vss) <+ closed * (V(vcn, vss) - preset_v) / preset_ohms;

            // leakage gives both nodes an operating point without .ic
            I(cap, vss) <+ gleak * V(cap, vss);
            I(vcn, vss) <+ gleak * V(vcn, vss);
        end else begin
            I(cap, vss) <+ V(cap, vss) / 1e3;
        end
    end
endmodule
