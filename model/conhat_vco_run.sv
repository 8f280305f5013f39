`timescale 1ns / 1fs

module conhat_vco_run;

    localparam real PI = 3.14159265358979;
    localparam real SEGMENT_NS = 20000.0;
    localparam int SEGMENTS = 20;

    logic en, clk50;
    logic pd, buf_en, ready, filter_on, ckout, ckdiv;
    real supply;
    real freq, amplitude, freq_final;

    conhat_vco_model dut (
        .en(en), .clk50(clk50), .code(3'd3), .vtune(0.8), .vdd(supply),
        .pd(pd), .buf_en(buf_en), .ready(ready), .filter_on(filter_on),
        .ckout(ckout), .ckdiv(ckdiv),
        .freq_hz(freq), .amp_v(amplitude), .freq_final_hz(freq_final)
    );

    // 50 MHz clock; en rises just after a rising edge, the latest capture
    initial begin
        clk50 = 1'b0;
        forever #10 clk50 = ~clk50;
    end

    real t_en, t_amp, t_freq, t_tank, t_ready, t_buf;
    localparam int EDGES = 40000;
    real edge_times [0:EDGES-1];

    always @(posedge ready)
        t_ready = $realtime;

    always @(posedge buf_en)
        t_buf = $realtime;

    // last times outside 90% amplitude and outside 0.1% of final frequency
    always #0.5 begin
        if (en && !pd) begin
            if (amplitude < 0.9 * dut.final_amplitude)
                t_amp = $realtime;
            if (freq <= 0.0 || $abs(freq - freq_final) > 1e-3 * freq_final)
                t_tank = $realtime;
        end
    end

    // phase noise of the walk at 1 MHz from ckout's rising edges
    // The periods' deviations from their mean in each 20 us segment are
    // Hann windowed, which whitens the walk and keeps the window's leakage
    // from its low-frequency part out of the bins. For each bin from 0.9 to
    // 1.1 MHz, S_d(f) = 2 T |sum w d e^(-jwt)|^2 / sum w^2 and
    // S_x = S_d / (2 sin(pi f T))^2, taken to 1 MHz as 1/f^2; the five bins
    // are averaged, which narrows the estimate's spread to about 0.4 dB.
    localparam int BINS = 5;

    task automatic walk_segment(output real density);
        real t, d, w, sr, si, ww, period, start, f;
        int k, n, bin;
        n = 0;
        start = $realtime;
        while ($realtime - start < SEGMENT_NS && n < EDGES) begin
            @(posedge ckout);
            edge_times[n] = dut.edge_time * 1e-9;
            n++;
        end
        period = (edge_times[n - 1] - edge_times[0]) / (n - 1);
        density = 0.0;
        for (bin = 0; bin < BINS; bin++) begin
            f = 0.9e6 + bin * 0.05e6;
            sr = 0.0;
            si = 0.0;
            ww = 0.0;
            for (k = 1; k < n; k++) begin
                t = k * period;
                d = edge_times[k] - edge_times[k - 1] - period;
                w = 0.5 - 0.5 * $cos(2.0 * PI * (k - 1) / (n - 2));
                sr = sr + w * d * $cos(2.0 * PI * f * t);
                si = si - w * d * $sin(2.0 * PI * f * t);
                ww = ww + w * w;
            end
            density = density + 2.0 * period * (sr * sr + si * si) / ww
                / (2.0 * $sin(PI * f * period)) ** 2 * (f / 1e6) ** 2 / BINS;
        end
    endtask

    initial begin
        real ki, kvvar, density, sum, f_alt;
        int k;
        en = 1'b0;
        supply = 0.0;
        t_amp = 0.0;
        t_tank = 0.0;
        wait (dut.loaded);
        supply = dut.vdd_nom;
        #2;
        if ($test$plusargs("solve")) begin
            $display("f_hz = %.6e", freq_final);
            $display("amp_v = %.6e", dut.final_amplitude);
            $display("ratio = %.6e", dut.final_ratio);
            $finish;
        end

        #158.3;
        en = 1'b1;
        t_en = $realtime;
        wait (ready);
        #600;

        dut.gains(ki, kvvar);
        dut.frequency_at(dut.vdd_alt, f_alt);
        $display("f_hz = %.6e", freq_final);
        $display("amp_v = %.6e", dut.final_amplitude);
        $display("ratio = %.6e", dut.final_ratio);
        $display("push_mhz_per_v = %.6e", (f_alt - freq_final) / (dut.vdd_alt - dut.vdd_nom) / 1e6);
        $display("ki_mhz_per_ma = %.6e", ki * 1e-9);
        $display("kvvar_mhz_per_v = %.6e", kvvar * 1e-6);
        $display("wake_amp_ns = %.6e", t_amp - t_en);
        $display("tank_settle_ns = %.6e", t_tank - t_en);
        $display("wake_freq_ns = %.6e", (t_tank > t_buf ? t_tank : t_buf) - t_en);
        $display("ready_ns = %.6e", t_ready - t_en);
        $display("pn_1mhz_dbc = %.6e",
                 10.0 * $log10(10.0 ** (dut.pn_white_dbc / 10.0) + 10.0 ** (dut.pn_flicker_dbc / 10.0)));

        sum = 0.0;
        for (k = 0; k < SEGMENTS; k++) begin
            walk_segment(density);
            sum = sum + density;
        end
        density = sum / SEGMENTS * (2.0 * PI * freq_final) ** 2 / 2.0;
        $display("walk_pn_1mhz_dbc = %.6e", 10.0 * $log10(density));
        $finish;
    end

endmodule
