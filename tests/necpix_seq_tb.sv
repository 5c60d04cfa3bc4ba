`timescale 1ns / 1ps

module necpix_seq_tb;

    localparam realtime PERIOD = 25.0;
    localparam realtime SETTLE = 0.2;

    logic        clk = 1'b0;
    logic        enable = 1'b0;
    logic [11:0] wake_count = '0;
    logic        disc_out = 1'b0;
    logic        bias_en, armed, hit;
    logic        expected_bias_en, expected_armed, expected_hit;
    int          expected_bias_rises, expected_arm_rises, expected_hit_rises;
    int          bias_rises = 0;
    int          arm_rises = 0;
    int          hit_rises = 0;

    necpix_seq dut (
        .clk, .enable, .wake_count, .disc_out, .bias_en, .armed, .hit
    );

    necpix_seq_model model (
        .clk, .enable, .wake_count, .disc_out,
        .bias_en    (expected_bias_en),
        .armed      (expected_armed),
        .hit        (expected_hit),
        .bias_rises (expected_bias_rises),
        .arm_rises  (expected_arm_rises),
        .hit_rises  (expected_hit_rises)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge bias_en) bias_rises++;
    always @(posedge armed) arm_rises++;
    always @(posedge hit) hit_rises++;

    // case bookkeeping
    string   case_name = "start";
    bit      checking = 1'b0;
    bit      reported[3];
    int      failures = 0;
    int      cases = 0;
    int      start_counts[6];
    realtime arm_seen;

    always @(posedge armed) arm_seen = $realtime;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s: %s", $realtime, case_name, what);
    endtask

    // outputs against the model, once every input or output has settled
    task automatic compare(input int index, input string name, input logic actual, input logic expected);
        if (actual !== expected && !reported[index]) begin
            reported[index] = 1'b1;
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
        end
    endtask

    always @(clk, enable, disc_out, wake_count, bias_en, armed, hit,
             expected_bias_en, expected_armed, expected_hit) begin
        #SETTLE;
        if (checking) begin
            compare(0, "bias_en", bias_en, expected_bias_en);
            compare(1, "armed", armed, expected_armed);
            compare(2, "hit", hit, expected_hit);
        end
    end

    task automatic begin_case(input string name);
        case_name = name;
        foreach (reported[i]) reported[i] = 1'b0;
        start_counts[0] = bias_rises;
        start_counts[1] = arm_rises;
        start_counts[2] = hit_rises;
        start_counts[3] = expected_bias_rises;
        start_counts[4] = expected_arm_rises;
        start_counts[5] = expected_hit_rises;
        cases++;
    endtask

    task automatic compare_rises(input string name, input int actual, input int expected);
        if (actual != expected) fail($sformatf("%0d %s rises, expected %0d", actual, name, expected));
    endtask

    task automatic end_case;
        compare_rises("bias_en", bias_rises - start_counts[0], expected_bias_rises - start_counts[3]);
        compare_rises("armed", arm_rises - start_counts[1], expected_arm_rises - start_counts[4]);
        compare_rises("hit", hit_rises - start_counts[2], expected_hit_rises - start_counts[5]);
    endtask

    // stimulus timing only; the model alone decides what is expected
    function automatic realtime arming_after(input realtime rise, input int count);
        int cycles = count < 640 ? 640 : count > 3968 ? 3968 : count;
        realtime first_edge = PERIOD / 2 + $ceil((rise - PERIOD / 2) / PERIOD) * PERIOD;
        return first_edge + (cycles + 2) * PERIOD;
    endfunction

    task automatic power_down;
        enable = 1'b0;
        disc_out = 1'b0;
        #(4 * PERIOD);
    endtask

    // a pulse just after arming must give a hit; then power down
    task automatic close_case(input realtime arm_time);
        wait_until(arm_time + 30);
        pulse(40);
        #40;
        power_down;
        end_case;
    endtask

    // wake_count is set well over 100 ns ahead of enable, which rises a
    // given time after a rising clock edge
    task automatic power_up(input int count, input realtime phase, output realtime arm_time);
        wake_count = count[11:0];
        #(100 + 2 * PERIOD);
        @(posedge clk);
        #phase;
        enable = 1'b1;
        arm_time = arming_after($realtime, count);
    endtask

    task automatic pulse(input realtime width);
        disc_out = 1'b1;
        #width;
        disc_out = 1'b0;
    endtask

    task automatic wait_until(input realtime time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    // wake counts, with a pulse while waking and one after arming
    task automatic check_wake(input int count, input realtime phase);
        realtime enable_time, arm_time;
        begin_case($sformatf("wake_count %0d", count));
        arm_seen = -1;
        power_up(count, phase, arm_time);
        enable_time = $realtime;
        #1000;
        pulse(50);
        wait_until(arm_time + 40);
        pulse(60);
        #40;
        if (arm_seen < 0) fail("never armed");
        else if (arm_seen - enable_time > 100000.0) fail("armed later than 100 us after enable");
        else if (arm_seen != arm_time) fail($sformatf("armed at %0.1f ns, not at %0.1f ns", arm_seen, arm_time));
        power_down;
        end_case;
    endtask

    // enable high for less than a clock while powered down
    task automatic check_enable_glitch(input realtime phase, input realtime width);
        begin_case($sformatf("enable high %0.0f ns at %0.0f ns after a clock edge", width, phase));
        @(posedge clk);
        #phase;
        enable = 1'b1;
        #width;
        enable = 1'b0;
        #(8 * PERIOD);
        end_case;
    endtask

    // enable glitches high, then rises for good within a clock
    task automatic check_glitch_then_rise(input realtime phase);
        realtime arm_time;
        begin_case($sformatf("enable glitch then rise at %0.0f ns after a clock edge", phase));
        wake_count = 12'd640;
        #(100 + 2 * PERIOD);
        @(posedge clk);
        #phase;
        enable = 1'b1;
        #8;
        enable = 1'b0;
        #5;
        enable = 1'b1;
        arm_time = arming_after($realtime, 640);
        close_case(arm_time);
    endtask

    // enable falls after a given number of clocks and rises again within a clock
    task automatic check_enable_drop(input int clocks, input realtime phase, input realtime width);
        realtime arm_time;
        begin_case($sformatf("enable low %0.0f ns at %0.0f ns after clock %0d", width, phase, clocks));
        power_up(640, 3, arm_time);
        repeat (clocks) @(posedge clk);
        #phase;
        enable = 1'b0;
        #width;
        enable = 1'b1;
        arm_time = arming_after($realtime, 640);
        #2000;
        pulse(50);
        close_case(arm_time);
    endtask

    // a first pulse around arming, then a second one well after it
    task automatic check_pulse_at_arming(input realtime offset, input realtime width);
        realtime arm_time;
        begin_case($sformatf("disc_out rising %0.0f ns from arming for %0.0f ns", offset, width));
        arm_seen = -1;
        power_up(640, 7, arm_time);
        wait_until(arm_time + offset);
        pulse(width);
        #100;
        pulse(80);
        #40;
        if (arm_seen != arm_time) fail($sformatf("armed at %0.1f ns, not at %0.1f ns", arm_seen, arm_time));
        power_down;
        end_case;
    endtask

    // a threshold under the baseline holds disc_out high through expiry
    task automatic check_stuck_high(input bit release_it);
        realtime arm_time;
        begin_case(release_it ? "disc_out high through expiry, then released"
                              : "disc_out high through expiry and power-down");
        disc_out = 1'b1;
        power_up(640, 17, arm_time);
        wait_until(arm_time + 500);
        if (release_it) begin
            disc_out = 1'b0;
            #100;
            pulse(80);
            #40;
        end
        enable = 1'b0;
        #(4 * PERIOD);
        power_down;
        end_case;
    endtask

    // enable falls while a hit is high
    task automatic check_drop_during_hit;
        realtime arm_time;
        begin_case("enable falling during a hit");
        power_up(640, 21, arm_time);
        wait_until(arm_time + 100);
        disc_out = 1'b1;
        #30;
        enable = 1'b0;
        #30;
        disc_out = 1'b0;
        #(4 * PERIOD);
        end_case;
    endtask

    // wake_count moves after its sampling edge, against the interface rule,
    // and must not move the arming
    task automatic check_late_count_change;
        realtime arm_time;
        begin_case("wake_count changing after sampling");
        power_up(700, 9, arm_time);
        #(10 * PERIOD);
        wake_count = 12'd3000;
        close_case(arm_time);
    endtask

    // enable phases after a rising clock edge, and disc_out offsets from arming
    realtime phases[6] = '{1, 6, 11, 14, 19, 24};
    realtime glitch_widths[3] = '{2, 10, 20};
    int      wake_counts[9] = '{0, 1, 639, 640, 641, 1600, 3968, 3969, 4095};
    realtime offsets[18] = '{-60, -55, -50, -45, -40, -35, -30, -25, -20, -15, -10, -5,
                             -2, 2, 5, 10, 25, 60};

    initial begin
        power_down;
        checking = 1'b1;

        foreach (wake_counts[i]) check_wake(wake_counts[i], phases[i % 6]);

        foreach (phases[i])
            foreach (glitch_widths[j]) check_enable_glitch(phases[i], glitch_widths[j]);
        foreach (phases[i]) check_glitch_then_rise(phases[i]);

        foreach (phases[i]) begin
            check_enable_drop(1, phases[i], 10);
            check_enable_drop(300, phases[i], 20);
            check_enable_drop(700, phases[i], 5);
        end

        foreach (offsets[i]) begin
            check_pulse_at_arming(offsets[i], 30);
            check_pulse_at_arming(offsets[i], 150);
        end

        check_stuck_high(1'b1);
        check_stuck_high(1'b0);
        check_drop_during_hit;
        check_late_count_change;

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
