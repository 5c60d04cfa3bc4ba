`timescale 1ns / 1ps

module necpix_seq_short_tb;

    localparam real PERIOD = 25.0;

    logic        clk = 1'b0;
    logic        enable = 1'b0;
    logic [11:0] wake_count = '0;
    logic        disc_out = 1'b0;
    logic        bias_en, armed, hit;
    int          failures = 0;
    int          checks = 0;

    necpix_seq dut (
        .clk, .enable, .wake_count, .disc_out, .bias_en, .armed, .hit
    );

    always #(PERIOD / 2) clk = ~clk;

    // hits seen while the current case's disc_out pulse is high
    logic hit_seen;
    always @(posedge hit) hit_seen = 1'b1;

    // the clamp limits are the sequencer's own parameters
    function automatic int clamped(input int count);
        if (count < dut.WAKE_MIN) return dut.WAKE_MIN;
        if (count > dut.WAKE_MAX) return dut.WAKE_MAX;
        return count;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // enable rises 7 ns after a falling clock edge; arming is expected on the
    // rising edge N + 3 after it (two synchroniser stages, then the load)
    task automatic power_up(input int count, output realtime enable_time, output realtime arm_time);
        enable = 1'b0;
        disc_out = 1'b0;
        wake_count = count[11:0];
        #(4 * PERIOD);
        @(negedge clk);
        #7;
        enable = 1'b1;
        enable_time = $realtime;
        arm_time = enable_time + (PERIOD / 2 - 7) + (clamped(count) + 2) * PERIOD;
    endtask

    task automatic check_wake(input int count);
        realtime enable_time, arm_time, seen;
        power_up(count, enable_time, arm_time);
        fork
            begin
                @(posedge armed);
                seen = $realtime;
            end
            #((dut.WAKE_MAX + 20) * PERIOD) seen = -1;
        join_any
        disable fork;
        checks++;
        if (seen < 0)
            fail($sformatf("wake_count %0d never armed", count));
        else if (seen != arm_time)
            fail($sformatf("wake_count %0d armed at %0.1f ns, expected %0.1f ns", count, seen, arm_time));
        checks++;
        if (seen - enable_time > 100000.0)
            fail($sformatf("wake_count %0d armed later than 100 us after enable", count));
        checks++;
        if (!bias_en)
            fail($sformatf("wake_count %0d: bias_en low when armed", count));
        enable = 1'b0;
        #1;
        checks++;
        if (bias_en || armed)
            fail($sformatf("wake_count %0d: falling enable did not clear at once", count));
    endtask

    // disc_out rises before arming and stays high through expiry: the whole
    // pulse must be dropped, and the next pulse must pass whole
    task automatic check_early_pulse(input real lead_ns);
        realtime enable_time, arm_time;
        power_up(1600, enable_time, arm_time);
        #(arm_time - $realtime - lead_ns);
        hit_seen = 1'b0;
        disc_out = 1'b1;
        #(lead_ns + 150);
        disc_out = 1'b0;
        #1;
        checks++;
        if (!armed)
            fail($sformatf("lead %0.0f ns: not armed with disc_out high at expiry", lead_ns));
        checks++;
        if (hit_seen)
            fail($sformatf("lead %0.0f ns: pulse under way at arming gave a hit", lead_ns));
        #100;
        hit_seen = 1'b0;
        disc_out = 1'b1;
        #0.5;
        checks++;
        if (hit !== 1'b1)
            fail($sformatf("lead %0.0f ns: next pulse did not start a hit", lead_ns));
        #80;
        disc_out = 1'b0;
        #0.5;
        checks++;
        if (hit !== 1'b0)
            fail($sformatf("lead %0.0f ns: hit did not end with disc_out", lead_ns));
        enable = 1'b0;
    endtask

    // a threshold below the baseline holds disc_out high: arming must not hang
    task automatic check_stuck_high;
        realtime enable_time, arm_time;
        power_up(dut.WAKE_MIN, enable_time, arm_time);
        disc_out = 1'b1;
        #(arm_time - $realtime + 200);
        checks++;
        if (!armed) fail("disc_out stuck high stopped arming");
        checks++;
        if (hit) fail("disc_out stuck high gave a hit");
        enable = 1'b0;
        disc_out = 1'b0;
    endtask

    initial begin
        check_wake(0);
        check_wake(1);
        check_wake(dut.WAKE_MIN - 1);
        check_wake(dut.WAKE_MIN);
        check_wake(1600);
        check_wake(dut.WAKE_MAX);
        check_wake(4095);
        check_early_pulse(5);
        check_early_pulse(20);
        check_early_pulse(40);
        check_early_pulse(60);
        check_stuck_high;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
