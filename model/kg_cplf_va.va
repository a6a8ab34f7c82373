`include "disciplines.vams"
`include "constants.vams"

module kg_cplf_va(vdd, vss, en, up, dn, vcn, cap, preset);
    inout vdd, vss, en, up, dn, vcn, cap, preset;
    electrical vdd, vss, en, up, dn, vcn, cap, preset;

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

    real supply, threshold, enabled, on_up, on_dn, room_up, room_dn, closed;

    analog begin
        supply = V(vdd, vss);
        threshold = 0.5 * supply;
        enabled = 0.5 * (1.0 + tanh((V(en, vss) - threshold) / vswitch));
        on_up = 0.5 * (1.0 + tanh((V(up, vss) - threshold) / vswitch));
        on_dn = 0.5 * (1.0 + tanh((V(dn, vss) - threshold) / vswitch));

        // each source fades as its output nears its own rail
        room_up = tanh(max(supply - V(vcn, vss), 0.0) / vsat);
        room_dn = tanh(max(V(vcn, vss), 0.0) / vsat);

        if (pump) begin
            I(vss, vcn) <+ icp_up * enabled * on_up * room_up;
            I(vcn, vss) <+ icp_dn * enabled * on_dn * room_dn;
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
