`timescale 1ns / 1fs

module conhat_vco_model #(
    parameter int SEED = 1
) (
    input  logic       en,
    input  logic       clk50,
    input  logic [2:0] code,
    input  real        vtune,
    input  real        vdd,
    output logic       pd,
    output logic       buf_en,
    output logic       ready,
    output logic       filter_on,
    output logic       ckout,
    output logic       ckdiv,
    output real        freq_hz,
    output real        amp_v,
    output real        freq_final_hz
);

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int LEVELS = 4;
    localparam int SETTLE_POINTS = 64;
    localparam real STEP_NS = 0.5;

    // coils, drive frequency and bias points of the block runs
    real f_ref, l1, r1, l3, r3;
    real vdd_nom, vdd_alt, tail_nom, tail_step, tail_alt, vvar_step, temp_k;

    // port admittances against amplitude
    // p-n: the core with its buffer; a-b: the varactors, bank and wiring.
    // Each is a curve over four drive levels, at the simulated supply, at
    // the stepped supply and, for p-n, with the tail current stepped.
    localparam int PN_AMP = 0, PN_G = 1, PN_C = 2, PN_ALT_G = 3, PN_ALT_C = 4;
    localparam int PN_STEP_G = 5, PN_STEP_C = 6;
    localparam int AB_AMP = 7, AB_G = 8, AB_C = 9, AB_ALT_G = 10, AB_ALT_C = 11;
    real curve [0:11][0:LEVELS-1];
    real ab_vvar_g, ab_vvar_c;

    // p-n port at the running amplitude with the buffer disabled
    real pn_off_g, pn_off_c;

    // 3f0 capacitors and wiring between p and a (and b and n)
    real half_g, half_c;

    // a-b port for every code at three VTUNE, at the running amplitude
    real tune_vtune [0:2];
    real tune_g [0:23], tune_c [0:23];

    // tail current and vvar after pd falls
    int  settle_count;
    real settle_t [0:SETTLE_POINTS-1];
    real settle_tail [0:SETTLE_POINTS-1];
    real settle_vvar [0:SETTLE_POINTS-1];

    // phase noise at 1 MHz from the estimator's breakdown
    real pn_white_dbc, pn_flicker_dbc;

    `include "conhat_vco_params.svh"

    // complex helpers
    task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic cinv(input real ar, ai, output real cr, ci);
        real d;
        d = ar * ar + ai * ai;
        cr = ar / d;
        ci = -ai / d;
    endtask

    // piecewise-linear in amplitude, straight beyond the ends
    function automatic real curve_at(input real x, input int xs, input int ys);
        int i;
        i = 0;
        while (i < LEVELS - 2 && x > curve[xs][i + 1])
            i++;
        return curve[ys][i] + (x - curve[xs][i]) * (curve[ys][i + 1] - curve[ys][i])
                              / (curve[xs][i + 1] - curve[xs][i]);
    endfunction

    // piecewise-linear in VTUNE, held at the ends
    function automatic real tune_table(input int bank, input real v, input int conductance);
        real x, y0, y1, y2;
        x = v < tune_vtune[0] ? tune_vtune[0] : (v > tune_vtune[2] ? tune_vtune[2] : v);
        y0 = conductance ? tune_g[3 * bank] : tune_c[3 * bank];
        y1 = conductance ? tune_g[3 * bank + 1] : tune_c[3 * bank + 1];
        y2 = conductance ? tune_g[3 * bank + 2] : tune_c[3 * bank + 2];
        if (x <= tune_vtune[1])
            return y0 + (x - tune_vtune[0]) * (y1 - y0) / (tune_vtune[1] - tune_vtune[0]);
        return y1 + (x - tune_vtune[1]) * (y2 - y1) / (tune_vtune[2] - tune_vtune[1]);
    endfunction

    // operating point of the blocks
    // The supply moves every curve linearly between the two supplies
    // simulated, and the tail current and vvar move them by their measured
    // steps. While the tail ramps after pd falls, the pair's conductance
    // scales with its current and the step is held to 5%, the span over
    // which a linear gain holds.
    real op_supply, op_tail_offset, op_tail_share, op_vvar_offset, op_tune;
    int  op_bank;
    bit  op_buffer;

    task automatic settle_bias(input real supply, input int bank, input real tune);
        op_supply = supply;
        op_bank = bank;
        op_tune = tune;
        op_tail_offset = 0.0;
        op_tail_share = 1.0;
        op_vvar_offset = 0.0;
        op_buffer = 1'b1;
    endtask

    task automatic pair_admittance(input real amplitude, output real g, c);
        real s, k, step;
        s = (op_supply - vdd_nom) / (vdd_alt - vdd_nom);
        step = op_tail_offset;
        if (step > 0.05 * tail_nom)
            step = 0.05 * tail_nom;
        if (step < -0.05 * tail_nom)
            step = -0.05 * tail_nom;
        k = step / (tail_step - tail_nom);
        g = curve_at(amplitude, PN_AMP, PN_G);
        c = curve_at(amplitude, PN_AMP, PN_C);
        g = g + s * (curve_at(amplitude, PN_AMP, PN_ALT_G) - curve_at(amplitude, PN_AMP, PN_G))
              + k * (curve_at(amplitude, PN_AMP, PN_STEP_G) - curve_at(amplitude, PN_AMP, PN_G));
        c = c + s * (curve_at(amplitude, PN_AMP, PN_ALT_C) - curve_at(amplitude, PN_AMP, PN_C))
              + k * (curve_at(amplitude, PN_AMP, PN_STEP_C) - curve_at(amplitude, PN_AMP, PN_C));
        if (!op_buffer) begin
            g = g + pn_off_g - curve[PN_G][2];
            c = c + pn_off_c - curve[PN_C][2];
        end
        g = g * op_tail_share;
    endtask

    task automatic tank_admittance(input real amplitude, output real g, c);
        real s, k;
        s = (op_supply - vdd_nom) / (vdd_alt - vdd_nom);
        k = op_vvar_offset / vvar_step;
        g = curve_at(amplitude, AB_AMP, AB_G);
        c = curve_at(amplitude, AB_AMP, AB_C);
        g = g + s * (curve_at(amplitude, AB_AMP, AB_ALT_G) - curve_at(amplitude, AB_AMP, AB_G))
              + k * (ab_vvar_g - curve[AB_G][2])
              + tune_table(op_bank, op_tune, 1) - tune_table(3, 0.8, 1);
        c = c + s * (curve_at(amplitude, AB_AMP, AB_ALT_C) - curve_at(amplitude, AB_AMP, AB_C))
              + k * (ab_vvar_c - curve[AB_C][2])
              + tune_table(op_bank, op_tune, 0) - tune_table(3, 0.8, 0);
    endtask

    // p-n port admittance of the whole network
    // Y = Y_pn + 1 / (2 Z_half + Z_ab), Z_half = 1 / (Y_c + 1 / (R3 + jwL3)),
    // Z_ab = 1 / (Y_ab + 1 / (R1 + jwL1)). The a-b amplitude follows from the
    // divider Z_ab / Z_chain, so it is iterated with Y_ab.
    task automatic port(input real w, amplitude, output real yr, yi, ratio);
        real gp, cp, ga, ca, zr, zi, hr, hi, ar, ai, cr, ci, qr, qi, share;
        int i;
        pair_admittance(amplitude, gp, cp);
        cinv(r3, w * l3, zr, zi);
        cinv(half_g + zr, w * half_c + zi, hr, hi);
        share = 0.8;
        for (i = 0; i < 4; i++) begin
            tank_admittance(share * amplitude, ga, ca);
            cinv(r1, w * l1, zr, zi);
            cinv(ga + zr, w * ca + zi, ar, ai);
            cr = 2.0 * hr + ar;
            ci = 2.0 * hi + ai;
            cinv(cr, ci, qr, qi);
            cmul(ar, ai, qr, qi, zr, zi);
            share = $sqrt(zr * zr + zi * zi);
        end
        yr = gp + qr;
        yi = w * cp + qi;
        ratio = share;
    endtask

    // resonance: first rising zero of Im(Y) above 0.9 GHz
    // The scan starts 2% below the last resonance found, and from 0.9 GHz
    // when Im(Y) is already positive there.
    real w_hint = 0.0;

    task automatic resonance(input real amplitude, output real result);
        real w_low, w_high, w, yr, yi, ratio, previous;
        w_low = 2.0 * PI * 0.9e9;
        if (w_hint > w_low / 0.98) begin
            port(0.98 * w_hint, amplitude, yr, previous, ratio);
            if (previous < 0.0)
                w_low = 0.98 * w_hint;
        end
        port(w_low, amplitude, yr, previous, ratio);
        for (w = w_low + 2.0 * PI * 5e6; w < 2.0 * PI * 1.7e9; w = w + 2.0 * PI * 5e6) begin
            port(w, amplitude, yr, yi, ratio);
            if (previous < 0.0 && yi >= 0.0)
                break;
            previous = yi;
            w_low = w;
        end
        if (w >= 2.0 * PI * 1.7e9) begin
            result = 0.0;
        end else begin
            w_high = w;
            repeat (40) begin
                w = 0.5 * (w_low + w_high);
                port(w, amplitude, yr, yi, ratio);
                if (yi < 0.0)
                    w_low = w;
                else
                    w_high = w;
            end
            result = 0.5 * (w_low + w_high);
            w_hint = result;
        end
    endtask

    // conductance at resonance, and the slope of the susceptance
    task automatic loss(input real amplitude, output real w, g, slope);
        real yi, yr2, yi2, ratio;
        resonance(amplitude, w);
        port(w, amplitude, g, yi, ratio);
        port(w * 1.001, amplitude, yr2, yi2, ratio);
        slope = (yi2 - yi) / (w * 0.001);
    endtask

    // running amplitude: the conductance at resonance crosses zero
    task automatic steady(output real w, amplitude, ratio);
        real low, high, a, g, slope, previous, yr, yi;
        low = curve[PN_AMP][0];
        loss(low, w, previous, slope);
        high = 0.0;
        for (a = low * 1.05; a < 2.0 * curve[PN_AMP][LEVELS-1]; a = a * 1.05) begin
            loss(a, w, g, slope);
            if (previous < 0.0 && g >= 0.0) begin
                high = a;
                break;
            end
            previous = g;
            low = a;
        end
        if (high == 0.0) begin
            w = 0.0;
            amplitude = 0.0;
            ratio = 0.0;
        end else begin
            repeat (30) begin
                a = 0.5 * (low + high);
                loss(a, w, g, slope);
                if (g < 0.0)
                    low = a;
                else
                    high = a;
            end
            amplitude = 0.5 * (low + high);
            resonance(amplitude, w);
            port(w, amplitude, yr, yi, ratio);
        end
    endtask

    function automatic real settle_lookup(input real t, input int vvar);
        int i;
        real y0, y1;
        i = 0;
        while (i < settle_count - 2 && t > settle_t[i + 1])
            i++;
        y0 = vvar ? settle_vvar[i] : settle_tail[i];
        y1 = vvar ? settle_vvar[i + 1] : settle_tail[i + 1];
        if (t <= settle_t[0])
            return y0;
        if (t >= settle_t[settle_count - 1])
            return vvar ? 0.0 : 1.0;
        return y0 + (t - settle_t[i]) * (y1 - y0) / (settle_t[i + 1] - settle_t[i]);
    endfunction

    // settled frequency at another supply
    task automatic frequency_at(input real supply, output real f);
        real w, a, r;
        settle_bias(supply, code, vtune);
        steady(w, a, r);
        f = w / (2.0 * PI);
    endtask

    // frequency gains at the settled state
    task automatic gains(output real ki_hz_per_a, kvvar_hz_per_v);
        real w0, w, a, r;
        settle_bias(vdd, code, vtune);
        steady(w0, a, r);
        op_tail_offset = tail_step - tail_nom;
        steady(w, a, r);
        ki_hz_per_a = (w - w0) / (2.0 * PI) / (tail_step - tail_nom);
        settle_bias(vdd, code, vtune);
        op_vvar_offset = vvar_step;
        steady(w, a, r);
        kvvar_hz_per_v = (w - w0) / (2.0 * PI) / vvar_step;
    endtask

    // gaussian from the seeded generator
    int seed_state = SEED;

    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed_state)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed_state)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // sequencer, the product RTL
    conhat_seq sequencer (
        .clk      (clk50),
        .en       (en),
        .pd       (pd),
        .buf_en   (buf_en),
        .ready    (ready),
        .filter_on(filter_on)
    );

    // envelope and frequency
    // The amplitude follows dA/dt = -A G / (dB/dw) at the resonance, which
    // is the parallel-RLC envelope equation for a general port. The tank
    // starts from its own thermal noise, sqrt(kT/C), with a seeded draw.
    real released_at;
    real final_amplitude;
    real final_ratio;

    logic loaded = 1'b0;

    initial begin
        load_params();
        freq_hz = 0.0;
        amp_v = 0.0;
        freq_final_hz = 0.0;
        released_at = -1.0;
        loaded = 1'b1;
    end

    always @(code or vtune or vdd or loaded) begin
        real w, a, r;
        if (loaded && vdd > 0.0) begin
            settle_bias(vdd, code, vtune);
            steady(w, a, r);
            freq_final_hz = w / (2.0 * PI);
            final_amplitude = a;
            final_ratio = r;
        end
    end

    initial begin
        real w, g, slope, elapsed, capacitance;
        #0;
        forever begin
            #(STEP_NS);
            if (pd) begin
                released_at = -1.0;
                amp_v = 0.0;
                freq_hz = 0.0;
            end else begin
                if (released_at < 0.0) begin
                    released_at = $realtime;
                    settle_bias(vdd, code, vtune);
                    loss(curve[PN_AMP][0], w, g, slope);
                    capacitance = 0.5 * slope;
                    amp_v = $sqrt(BOLTZMANN * temp_k / capacitance) * (1.0 + 0.5 * $abs(gaussian()));
                end
                elapsed = $realtime - released_at;
                if (buf_en && elapsed > settle_t[settle_count - 1]
                        && $abs(amp_v - final_amplitude) < 1e-5 * final_amplitude) begin
                    // settled: the solution no longer moves
                    amp_v = final_amplitude;
                    freq_hz = freq_final_hz;
                    continue;
                end
                settle_bias(vdd, code, vtune);
                op_tail_share = settle_lookup(elapsed, 0);
                op_tail_offset = (op_tail_share - 1.0) * tail_nom;
                op_vvar_offset = settle_lookup(elapsed, 1);
                op_buffer = buf_en;
                loss(amp_v, w, g, slope);
                amp_v = amp_v * $exp(-g / slope * STEP_NS * 1e-9);
                if (amp_v > 2.0 * curve[PN_AMP][LEVELS-1])
                    amp_v = 2.0 * curve[PN_AMP][LEVELS-1];
                freq_hz = w / (2.0 * PI);
            end
        end
    end

    // output clock with a seeded phase walk
    // White FM: a period's jitter has variance c T, with c = L(fm) fm^2 / f0^2.
    // Flicker FM: S_y(f) = h / f from first-order processes two a decade
    // from 1 kHz to 100 MHz, whose plateaus sum to h / f within about 1 dB.
    localparam int POLES = 10;
    real white_c;
    real flicker_state [0:POLES-1];
    real flicker_pole [0:POLES-1];
    real flicker_drive [0:POLES-1];

    initial begin
        int i;
        real h, density;
        wait (freq_final_hz > 0.0);
        white_c = 10.0 ** (pn_white_dbc / 10.0) * 1e12 / (freq_final_hz * freq_final_hz);
        h = 2.0 * 10.0 ** (pn_flicker_dbc / 10.0) * 1e12 / (freq_final_hz * freq_final_hz) * 1e6;
        density = 2.0 / $ln(10.0);
        for (i = 0; i < POLES; i++) begin
            flicker_state[i] = 0.0;
            flicker_pole[i] = 2.0 * PI * 1e3 * 10.0 ** (0.5 * i);
            // plateau 2 q^2 / p^2 = h / (f density pi / 2)
            flicker_drive[i] = $sqrt(h / (1e3 * 10.0 ** (0.5 * i) * density * PI / 2.0)
                                     * flicker_pole[i] * flicker_pole[i] / 2.0);
        end
    end

    function automatic real flicker_fraction(input real period);
        int i;
        real sum, decay;
        sum = 0.0;
        for (i = 0; i < POLES; i++) begin
            decay = $exp(-flicker_pole[i] * period);
            flicker_state[i] = flicker_state[i] * decay
                + flicker_drive[i] * $sqrt((1.0 - decay * decay) / (2.0 * flicker_pole[i])) * gaussian();
            sum = sum + flicker_state[i];
        end
        return sum;
    endfunction

    // Edges are kept as real times, so the simulator's time grain does not
    // round the walk away; edge_time is the last edge placed.
    real period_s;
    real edge_time;

    initial begin
        ckout = 1'b0;
        forever begin
            if (!buf_en || freq_hz <= 0.0) begin
                ckout = 1'b0;
                @(posedge buf_en or posedge clk50);
                edge_time = $realtime;
            end else begin
                period_s = 1.0 / freq_hz;
                period_s = period_s * (1.0 - flicker_fraction(period_s))
                         + $sqrt(white_c * period_s) * gaussian();
                edge_time = edge_time + 0.5 * period_s * 1e9;
                #(edge_time - $realtime) ckout = 1'b1;
                edge_time = edge_time + 0.5 * period_s * 1e9;
                #(edge_time - $realtime) ckout = 1'b0;
            end
        end
    end

    always @(posedge ckout or negedge buf_en)
        if (!buf_en)
            ckdiv <= 1'b0;
        else
            ckdiv <= ~ckdiv;

endmodule
