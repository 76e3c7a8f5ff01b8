// dorbias: bias-current generator, four 10 uA sinks and two 10 uA sources, with a test tap. Start-up is not modelled.

`include "disciplines.vams"

module dorbias(vdd, vss, pd, trim4, trim3, trim2, trim1, trim0, isnk0, isnk1, isnk2, isnk3, isrc0, isrc1, tap,
               tap_isnk0, tap_isnk1, tap_isnk2, tap_isnk3, tap_isrc0, tap_isrc1);
    inout vdd, vss, pd, trim4, trim3, trim2, trim1, trim0, isnk0, isnk1, isnk2, isnk3, isrc0, isrc1, tap;
    inout tap_isnk0, tap_isnk1, tap_isnk2, tap_isnk3, tap_isrc0, tap_isrc1;
    electrical vdd, vss, pd, trim4, trim3, trim2, trim1, trim0, isnk0, isnk1, isnk2, isnk3, isrc0, isrc1, tap;
    electrical tap_isnk0, tap_isnk1, tap_isnk2, tap_isnk3, tap_isrc0, tap_isrc1;

    // Unit counts of the drawn core. They are never fitted, so a slip in a count shows up as a model error.
    localparam real loop_units = 5;
    localparam real ptat_units = 9;
    localparam real ctat_units = 12;
    localparam real base_units = 52;
    localparam real segment_units = 31;
    localparam real output_units = 67;
    localparam real ratio = 1.0;

    // out_mirror's branches besides the outputs, in output units: the feed sink and the cascode bias
    localparam real mirror_units = 74;

    // reference point
    parameter real tref = 300.15;
    parameter real vref = 3.3;

    // PTAT loop, I_P = ip0 / (mu(T) R_P(T)^2), both normalised to 27 C
    parameter real ip0 = 2.455e-6;
    parameter real mu1 = -4.0e-3;
    parameter real mu2 = 1.0e-5;
    parameter real mu3 = 0;
    parameter real rp1 = 1.7e-4;
    parameter real rp2 = 0;
    parameter real kvp = 0;

    // CTAT loop, I_C = V_GS(T) / R_C(T)
    parameter real vc0 = 0.75;
    parameter real vc1 = -1.2e-3;
    parameter real vc2 = 0;
    parameter real vc3 = 0;
    parameter real rc0 = 326e3;
    parameter real rc1 = 1.7e-4;
    parameter real rc2 = 0;
    parameter real kvc = 0;

    // out_mirror: compliance knee and relative output conductance, sinks and sources
    parameter real vk_snk = 0.15 from (0:inf);
    parameter real g_snk = 0;
    parameter real vk_src = 0.15 from (0:inf);
    parameter real g_src = 0;

    // supply current of the loops, copies and cascode biases, per unit of summed current
    parameter real kq = 1.3;

    // width of the smooth logic thresholds on trim and pd
    parameter real vlogic = 0.05 from (0:inf);

    real dt, supply, mu, r_p, i_ptat, v_ctat, r_c, i_ctat, i_sum, code, on, i_out, v_out, tapped, knee_snk, knee_src;

    analog function real bit;
        input v, supply, width;
        real v, supply, width;
        bit = 0.5 * (1 + tanh((v - 0.5 * supply) / width));
    endfunction

    analog begin
        dt = $temperature - tref;
        supply = V(vdd, vss);

        // PTAT loop
        mu = 1 + mu1 * dt + mu2 * dt * dt + mu3 * dt * dt * dt;
        r_p = 1 + rp1 * dt + rp2 * dt * dt;
        i_ptat = ip0 / (mu * r_p * r_p) * (1 + kvp * (supply - vref));

        // CTAT loop
        v_ctat = vc0 + vc1 * dt + vc2 * dt * dt + vc3 * dt * dt * dt;
        r_c = rc0 * (1 + rc1 * dt + rc2 * dt * dt);
        i_ctat = v_ctat / r_c * (1 + kvc * (supply - vref));

        // copies into the summing diode, and the trimmed diode
        i_sum = (ptat_units * i_ptat + ctat_units * i_ctat) / loop_units;
        code = 16 * bit(V(trim4, vss), supply, vlogic) + 8 * bit(V(trim3, vss), supply, vlogic)
             + 4 * bit(V(trim2, vss), supply, vlogic) + 2 * bit(V(trim1, vss), supply, vlogic)
             + bit(V(trim0, vss), supply, vlogic);
        i_out = ratio * i_sum * output_units / (base_units + segment_units - code);

        // pd high turns every branch off
        on = 1 - bit(V(pd, vss), supply, vlogic);

        // Each output's current goes to its own pin or, with its tap bit set, to the tap pin through a tap cascode
        // of the same size, so both paths share one knee.
        knee_snk = tanh(V(tap, vss) / vk_snk) * (1 + g_snk * (V(tap, vss) - 0.5 * supply));
        knee_src = tanh(V(vdd, tap) / vk_src) * (1 + g_src * (V(vdd, tap) - 0.5 * supply));

        // sinks
        tapped = bit(V(tap_isnk0, vss), supply, vlogic);
        v_out = V(isnk0, vss);
        I(isnk0, vss) <+ on * (1 - tapped) * i_out * tanh(v_out / vk_snk) * (1 + g_snk * (v_out - 0.5 * supply));
        I(tap, vss) <+ on * tapped * i_out * knee_snk;
        tapped = bit(V(tap_isnk1, vss), supply, vlogic);
        v_out = V(isnk1, vss);
        I(isnk1, vss) <+ on * (1 - tapped) * i_out * tanh(v_out / vk_snk) * (1 + g_snk * (v_out - 0.5 * supply));
        I(tap, vss) <+ on * tapped * i_out * knee_snk;
        tapped = bit(V(tap_isnk2, vss), supply, vlogic);
        v_out = V(isnk2, vss);
        I(isnk2, vss) <+ on * (1 - tapped) * i_out * tanh(v_out / vk_snk) * (1 + g_snk * (v_out - 0.5 * supply));
        I(tap, vss) <+ on * tapped * i_out * knee_snk;
        tapped = bit(V(tap_isnk3, vss), supply, vlogic);
        v_out = V(isnk3, vss);
        I(isnk3, vss) <+ on * (1 - tapped) * i_out * tanh(v_out / vk_snk) * (1 + g_snk * (v_out - 0.5 * supply));
        I(tap, vss) <+ on * tapped * i_out * knee_snk;

        // sources
        tapped = bit(V(tap_isrc0, vss), supply, vlogic);
        v_out = V(vdd, isrc0);
        I(vdd, isrc0) <+ on * (1 - tapped) * i_out * tanh(v_out / vk_src) * (1 + g_src * (v_out - 0.5 * supply));
        I(vdd, tap) <+ on * tapped * i_out * knee_src;
        tapped = bit(V(tap_isrc1, vss), supply, vlogic);
        v_out = V(vdd, isrc1);
        I(vdd, isrc1) <+ on * (1 - tapped) * i_out * tanh(v_out / vk_src) * (1 + g_src * (v_out - 0.5 * supply));
        I(vdd, tap) <+ on * tapped * i_out * knee_src;

        // loops and copies follow the sum, and out_mirror's feed and bias branches follow the trimmed output
        I(vdd, vss) <+ on * (kq * i_sum + mirror_units / output_units * i_out);
    end
endmodule
