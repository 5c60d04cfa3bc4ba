`timescale 1ns / 1ps

// one power-up from an unknown state; every instance starts with its
// sequencer's registers unknown
module necpix_seq_reset_case #(
    parameter int SCENARIO = 0
) (
    output int unknowns,
    output bit done
);

    localparam realtime PERIOD = 25.0;

    logic        clk;
    logic        enable;
    logic [11:0] wake_count;
    logic        disc_out;
    logic        bias_en, armed, hit;
    bit          clock_running = 1'b0;

    necpix_seq dut (
        .clk, .enable, .wake_count, .disc_out, .bias_en, .armed, .hit
    );

    // an unknown clock until it is started
    always begin
        #(PERIOD / 2);
        if (clock_running) clk = clk === 1'b1 ? 1'b0 : 1'b1;
        else               clk = 1'bx;
    end

    string   scenario;
    bit      checking = 1'b0;
    bit      reported[3];

    initial begin
        unknowns = 0;
        done = 1'b0;
    end

    task automatic check_known(input int index, input string name, input logic value);
        if ($isunknown(value) && !reported[index]) begin
            reported[index] = 1'b1;
            unknowns++;
            $display("FAIL at %0.1f ns: %s: %s is %b", $realtime, scenario, name, value);
        end
    endtask

    task automatic check_outputs;
        if (checking) begin
            check_known(0, "bias_en", bias_en);
            check_known(1, "armed", armed);
            check_known(2, "hit", hit);
        end
    endtask

    always @(clk, enable, disc_out, wake_count, bias_en, armed, hit) begin
        #0.2;
        check_outputs;
    end

    always #5 check_outputs;

    // every input unknown, as at power-up
    task automatic unknown_inputs(input logic level);
        checking = 1'b0;
        clock_running = 1'b0;
        enable = level;
        wake_count = {12{level}};
        disc_out = level;
        #(8 * PERIOD);
    endtask

    // from here on every output must be known
    task automatic begin_checking(input string name);
        scenario = name;
        foreach (reported[i]) reported[i] = 1'b0;
        #PERIOD;
        checking = 1'b1;
    endtask

    // one wake-up with pulses before and after arming, then power-down
    task automatic wake_and_sleep;
        repeat (5) begin
            #37 disc_out = 1'b1;
            #21 disc_out = 1'b0;
        end
        wake_count = 12'd640;
        #(6 * PERIOD);
        @(posedge clk) #4 enable = 1'b1;
        #(2000);
        disc_out = 1'b1;
        #60 disc_out = 1'b0;
        #(645 * PERIOD);
        disc_out = 1'b1;
        #60 disc_out = 1'b0;
        #40 disc_out = 1'b1;
        #20 enable = 1'b0;
        #20 disc_out = 1'b0;
        #(4 * PERIOD);
    endtask

    initial begin
        unknown_inputs(1'bx);
        case (SCENARIO)
            0: begin
                enable = 1'b0;
                disc_out = 1'b0;
                wake_count = 12'd1600;
                clock_running = 1'b1;
                begin_checking("all inputs known at once");
            end
            1: begin
                enable = 1'b0;
                begin_checking("enable low before the clock runs");
                #(4 * PERIOD);
                clock_running = 1'b1;
                #(3 * PERIOD);
                disc_out = 1'b0;
            end
            2: begin
                clock_running = 1'b1;
                disc_out = 1'b1;
                #(5 * PERIOD + 3);
                enable = 1'b0;
                begin_checking("clock running before enable is driven");
                #(3 * PERIOD);
                disc_out = 1'b0;
            end
            3: begin
                unknown_inputs(1'bz);
                enable = 1'b0;
                clock_running = 1'b1;
                begin_checking("inputs floating, then enable low");
                #(3 * PERIOD);
                disc_out = 1'b0;
            end
            default: begin
                enable = 1'b0;
                clock_running = 1'b1;
                begin_checking("disc_out unknown while enable is low");
                #(20 * PERIOD);
                disc_out = 1'b0;
            end
        endcase
        wake_and_sleep;
        wake_and_sleep;
        checking = 1'b0;
        done = 1'b1;
    end

endmodule

module necpix_seq_reset_tb;

    localparam int SCENARIOS = 5;

    int unknowns[SCENARIOS];
    bit done[SCENARIOS];

    for (genvar i = 0; i < SCENARIOS; i++) begin : scenario
        necpix_seq_reset_case #(.SCENARIO(i)) power_up (.unknowns(unknowns[i]), .done(done[i]));
    end

    initial begin
        int total;
        foreach (done[i]) while (!done[i]) #100;
        total = 0;
        foreach (unknowns[i]) total += unknowns[i];
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
