`timescale 1ns / 1ps

module conhat_seq_tb;

    localparam real CLK_PERIOD_NS = 20.0;
    localparam int  CLK_PERIOD_PS = 20000;
    localparam int  JITTER_PS = 30;
    localparam int  DUTY_MIN = 4500;
    localparam int  DUTY_MAX = 5500;
    localparam real FREQUENCY_TOLERANCE = 1.0e-3;
    localparam real WAKE_LIMIT_NS = 300.0;
    localparam real PROPAGATION_NS = 1.0;
    localparam real SAMPLE_NS = 0.001;
    localparam real BENCH_LIMIT_NS = 40000.0;

    logic       en;
    logic       clk50 = 1'b0;
    logic [2:0] code = 3'd3;
    real        vtune = 0.8;
    real        vdd = 1.8;
    logic       pd, buf_en, ready, filter_on, ckout, ckdiv;
    real        freq_hz, amp_v, freq_final_hz;

    integer  seed = 1250;
    int      failures = 0;
    int      checks = 0;
    int      wakeups_completed = 0;
    int      wakeups_interrupted = 0;
    realtime wake_fastest = 1.0e9;
    realtime wake_slowest = 0.0;

    realtime en_fall_time = 0.0;
    realtime ready_rise_time = 0.0;
    realtime buf_en_rise_time = -1.0;
    bit      ready_was_high = 1'b0;
    bit      power_down_failed = 1'b0;
    bit      unknown_failed = 1'b0;
    bit      frequency_failed = 1'b0;
    realtime settled_since = -1.0;
    realtime settle_margin_least = 1.0e9;

    conhat_vco_model dut (
        .en(en), .clk50(clk50), .code(code), .vtune(vtune), .vdd(vdd),
        .pd(pd), .buf_en(buf_en), .ready(ready), .filter_on(filter_on),
        .ckout(ckout), .ckdiv(ckdiv),
        .freq_hz(freq_hz), .amp_v(amp_v), .freq_final_hz(freq_final_hz)
    );

    // clk50 with period jitter and duty-cycle spread
    initial forever begin
        int period_ps;
        int high_ps;
        period_ps = $dist_normal(seed, CLK_PERIOD_PS, JITTER_PS);
        high_ps = period_ps * $dist_uniform(seed, DUTY_MIN, DUTY_MAX) / 10000;
        clk50 = 1'b1;
        #(high_ps / 1000.0);
        clk50 = 1'b0;
        #((period_ps - high_ps) / 1000.0);
    end

    function automatic string outputs_text();
        return $sformatf("pd=%b buf_en=%b ready=%b filter_on=%b", pd, buf_en, ready, filter_on);
    endfunction

    task automatic fail(input string name, input string detail);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", name, $realtime, detail);
    endtask

    // power-down and known outputs
    task automatic check_outputs();
        if (en === 1'b0 && $realtime - en_fall_time >= PROPAGATION_NS) begin
            checks++;
            if (!(pd === 1'b1 && buf_en === 1'b0 && ready === 1'b0 && filter_on === 1'b0)
                    && !power_down_failed) begin
                power_down_failed = 1'b1;
                fail("power_down", $sformatf("en low for %0.3f ns, %s",
                                             $realtime - en_fall_time, outputs_text()));
            end
        end else if (en === 1'b1) begin
            checks++;
            // Icarus 13 gives $isunknown of a concatenation as 1, so the
            // reduction xor stands in for it
            if (^{pd, buf_en, ready, filter_on} === 1'bx && !unknown_failed) begin
                unknown_failed = 1'b1;
                fail("outputs_known", outputs_text());
            end
        end
    endtask

    // frequency while ready is high
    task automatic check_frequency(input string name);
        real error;
        if (ready !== 1'b1 || frequency_failed)
            return;
        checks++;
        error = freq_final_hz > 0.0 ? (freq_hz - freq_final_hz) / freq_final_hz : 1.0;
        if (error > FREQUENCY_TOLERANCE || error < -FREQUENCY_TOLERANCE) begin
            frequency_failed = 1'b1;
            fail(name, $sformatf("freq_hz %0.6e, freq_final_hz %0.6e", freq_hz, freq_final_hz));
        end
    endtask

    always @(en) begin
        power_down_failed = 1'b0;
        unknown_failed = 1'b0;
        if (en === 1'b0)
            en_fall_time = $realtime;
    end

    always @(negedge en)
        fork
            begin
                #(PROPAGATION_NS);
                check_outputs();
            end
        join_none

    always @(pd, buf_en, ready, filter_on, posedge clk50) begin
        #(SAMPLE_NS);
        check_outputs();
        check_frequency("frequency_while_ready");
    end

    always @(freq_hz, freq_final_hz) begin
        #(SAMPLE_NS);
        check_frequency("frequency_while_ready");
        if (freq_final_hz > 0.0 && freq_hz > 0.0
                && $abs(freq_hz - freq_final_hz) <= FREQUENCY_TOLERANCE * freq_final_hz) begin
            if (settled_since < 0.0)
                settled_since = $realtime;
        end else begin
            settled_since = -1.0;
        end
    end

    always @(buf_en)
        buf_en_rise_time = buf_en === 1'b1 ? $realtime : -1.0;

    // ready rise: settled frequency, buf_en first
    always @(posedge ready) begin
        ready_rise_time = $realtime;
        ready_was_high = ready === 1'b1;
        frequency_failed = 1'b0;
        check_frequency("ready_before_settled");
        checks++;
        if (!(buf_en === 1'b1 && buf_en_rise_time >= 0.0 && buf_en_rise_time < ready_rise_time))
            fail("buf_en_before_ready", $sformatf("buf_en=%b, buf_en rose at %0.3f ns",
                                                  buf_en, buf_en_rise_time));
    end

    // ready fall: no glitch, no fall with en high
    always @(negedge ready) begin
        #(SAMPLE_NS);
        if (ready_was_high) begin
            checks++;
            if (en === 1'b1)
                fail("ready_fell_en_high", outputs_text());
            if ($realtime - ready_rise_time < CLK_PERIOD_NS)
                fail("ready_pulse", $sformatf("high for %0.3f ns", $realtime - ready_rise_time));
        end
        ready_was_high = 1'b0;
    end

    // wake-up time of every wake-up that en does not cut short
    initial forever begin
        realtime start;
        bit      late;
        @(posedge en);
        if (en !== 1'b1)
            continue;
        start = $realtime;
        late = 1'b0;
        fork
            begin
                @(posedge ready);
                checks++;
                wakeups_completed++;
                $display("en rose at %0.3f ns, ready %0.3f ns later, frequency within 0.1%% for %0.3f ns",
                         start, $realtime - start, settled_since < 0.0 ? -1.0 : $realtime - settled_since);
                if (settled_since >= 0.0 && $realtime - settled_since < settle_margin_least)
                    settle_margin_least = $realtime - settled_since;
                if ($realtime - start > wake_slowest)
                    wake_slowest = $realtime - start;
                if ($realtime - start < wake_fastest)
                    wake_fastest = $realtime - start;
                if ($realtime - start > WAKE_LIMIT_NS && !late)
                    fail("wake_time", $sformatf("ready %0.3f ns after en", $realtime - start));
            end
            begin
                @(negedge en);
                wakeups_interrupted++;
            end
            begin
                #(WAKE_LIMIT_NS);
                late = 1'b1;
                checks++;
                fail("wake_time", $sformatf("no ready %0.3f ns after en", WAKE_LIMIT_NS));
                @(negedge en);
            end
        join_any
        disable fork;
    end

    task automatic wake_up(input logic [2:0] new_code, input real new_vtune,
                           input real phase_ns, input real high_ns, input real low_ns);
        code = new_code;
        vtune = new_vtune;
        @(posedge clk50);
        #(phase_ns);
        en = 1'b1;
        #(high_ns);
        en = 1'b0;
        #(low_ns);
    endtask

    task automatic finish_bench();
        if (checks == 0)
            fail("checks_made", "no check was made");
        $display("wake-ups completed %0d, cut short %0d, ready %0.3f to %0.3f ns after en",
                 wakeups_completed, wakeups_interrupted, wake_fastest, wake_slowest);
        $display("least time within 0.1%% before ready %0.3f ns", settle_margin_least);
        $display("checks = %0d", checks);
        $display("wakeups_completed = %0d", wakeups_completed);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #(BENCH_LIMIT_NS);
        fail("bench_time", "stimulus did not finish");
        finish_bench();
    end

    initial begin
        // en starts unknown and falls at 1 ns, because the RTL flops reset on
        // the edge where the kit cells reset on the level as VDD rises
        en = 1'bx;
        #1 en = 1'b0;
        repeat (3) @(posedge clk50);

        // full wake-ups at several clk50 phases, codes and vtune values
        wake_up(3'd3, 0.8, 0.05, 600.0, 60.0);
        wake_up(3'd0, 0.2, 3.0, 600.0, 45.0);
        wake_up(3'd7, 1.4, 8.0, 500.0, 25.0);
        wake_up(3'd5, 0.5, 11.5, 600.0, 60.0);
        wake_up(3'd2, 1.1, 16.0, 450.0, 60.0);
        wake_up(3'd4, 0.8, 19.9, 600.0, 60.0);
        wake_up(3'd6, 0.3, 0.0, 400.0, 60.0);
        wake_up(3'd1, 1.3, 10.0, 600.0, 60.0);

        // en dropped in mid-count and raised again
        wake_up(3'd3, 0.8, 2.0, 30.0, 10.0);
        wake_up(3'd3, 0.8, 7.0, 150.0, 3.0);
        wake_up(3'd3, 0.8, 13.0, 255.0, 30.0);
        wake_up(3'd3, 0.8, 4.0, 600.0, 60.0);

        // en dropped just after buf_en, before ready
        code = 3'd0;
        vtune = 1.0;
        @(posedge clk50);
        #6.0 en = 1'b1;
        fork
            @(posedge buf_en);
            #(WAKE_LIMIT_NS + 100.0);
        join_any
        disable fork;
        #2.0 en = 1'b0;
        #40.0;
        wake_up(3'd0, 1.0, 9.0, 600.0, 60.0);

        // short en low pulses, with ready high and in mid-count
        code = 3'd5;
        vtune = 0.6;
        @(posedge clk50);
        #14.0 en = 1'b1;
        #400.0 en = 1'b0;
        #2.0 en = 1'b1;
        #120.0 en = 1'b0;
        #0.3 en = 1'b1;
        #600.0 en = 1'b0;
        #100.0;

        finish_bench();
    end

endmodule
