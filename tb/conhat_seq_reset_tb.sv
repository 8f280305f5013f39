`timescale 1ns / 1ps

module conhat_seq_reset_tb;

    localparam real CLK_HALF_NS = 10.0;

    logic clk = 1'b0;
    logic en;
    logic vpwr = 1'b0;
    logic vgnd = 1'b0;
    wire  pd, buf_en, ready, filter_on;

    bit   en_at_power_up;
    bit   checking = 1'b0;
    bit   [3:0] unknown_seen = '0;
    int   samples = 0;
    int   unknown_samples = 0;
    int   ready_rises = 0;
    realtime en_rise_time;
    string   output_names[4] = '{"filter_on", "ready", "buf_en", "pd"};

    conhat_seq dut (
        .clk(clk), .en(en),
        .pd(pd), .buf_en(buf_en), .ready(ready), .filter_on(filter_on),
        .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd)
    );

    always #(CLK_HALF_NS) clk = ~clk;

    // unknown_outputs is the number of outputs (pd, buf_en, ready, filter_on)
    // that were X or Z at any time once the power-up sequence was over
    task automatic sample_outputs();
        logic [3:0] outputs;
        outputs = {pd, buf_en, ready, filter_on};
        samples++;
        for (int i = 0; i < 4; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_seen[i])
                    $display("unknown output %s at %0.3f ns", output_names[i], $realtime);
                unknown_seen[i] = 1'b1;
                unknown_samples++;
            end
    endtask

    always @(pd, buf_en, ready, filter_on)
        if (checking)
            #0 sample_outputs();

    always @(posedge clk)
        if (checking)
            sample_outputs();

    always @(posedge ready)
        if (checking && ready === 1'b1) begin
            ready_rises++;
            $display("ready rose %0.3f ns after en", $realtime - en_rise_time);
        end

    task automatic raise_en();
        en = 1'b1;
        en_rise_time = $realtime;
    endtask

    initial begin
        en_at_power_up = $test$plusargs("en_high_at_power_up");
        en = en_at_power_up;

        // supply ramp, unknown while it passes the logic threshold
        #2 vpwr = 1'bx;
        #10 vpwr = 1'b1;

        if (en_at_power_up) begin
            // the case the port table forbids: report what the flops hold
            repeat (40) @(posedge clk);
            #3;
            sample_outputs();
            $display("en high at power-up: after 40 clk50 cycles pd=%b buf_en=%b ready=%b filter_on=%b",
                     pd, buf_en, ready, filter_on);
            $display("en_high_unknown = %0d", $countones(unknown_seen));
            unknown_seen = '0;
            en = 1'b0;
            @(posedge clk);
            @(posedge clk);
            #3;
            sample_outputs();
            $display("en high at power-up: after en low for one cycle pd=%b buf_en=%b ready=%b filter_on=%b",
                     pd, buf_en, ready, filter_on);
            $display("en_high_unknown_after_en_low = %0d", $countones(unknown_seen));
            $finish;
        end

        // en low for one full clk50 cycle once the supply is valid
        @(posedge clk);
        @(posedge clk);
        #3;
        checking = 1'b1;
        sample_outputs();

        // normal wake-up, held through filter_on
        raise_en();
        #700;

        // en drop
        en = 1'b0;
        #100;

        // wake-up dropped in mid-count, then a full one
        raise_en();
        #150;
        en = 1'b0;
        #45;
        raise_en();
        #700;
        en = 1'b0;
        #60;

        $display("samples = %0d", samples);
        $display("unknown_samples = %0d", unknown_samples);
        $display("ready_rises = %0d", ready_rises);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
