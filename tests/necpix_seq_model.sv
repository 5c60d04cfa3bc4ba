`timescale 1ns / 1ps

module necpix_seq_model (
    input  logic        clk,
    input  logic        enable,
    input  logic [11:0] wake_count,
    input  logic        disc_out,
    output logic        bias_en,
    output logic        armed,
    output logic        hit,
    output int          bias_rises,
    output int          arm_rises,
    output int          hit_rises
);

    localparam int WAKE_MIN = 640;
    localparam int WAKE_MAX = 3968;
    localparam int SYNC_EDGES = 3;
    localparam realtime NEVER = 1.0e30;

    // rising clock edges since enable last changed, and event times
    int      edges = 0;
    int      wake_cycles = WAKE_MAX;
    realtime arm_time = NEVER;
    realtime disc_rise_time = 0.0;

    function automatic int clamp(input int count);
        return count < WAKE_MIN ? WAKE_MIN : count > WAKE_MAX ? WAKE_MAX : count;
    endfunction

    // every change of enable starts the wake-up from nothing
    always @(enable) begin
        edges = 0;
        arm_time = NEVER;
    end

    always @(posedge clk) begin
        if (enable === 1'b1) begin
            edges++;
            if (edges == SYNC_EDGES) begin
                wake_cycles = clamp(wake_count);
                bias_rises++;
            end
            if (edges == SYNC_EDGES + wake_cycles) begin
                arm_time = $realtime;
                arm_rises++;
            end
        end
    end

    // a hit needs a disc_out edge after arming; a pulse under way is dropped
    always @(posedge disc_out) begin
        disc_rise_time = $realtime;
        if (enable === 1'b1 && $realtime > arm_time) hit_rises++;
    end

    initial begin
        bias_rises = 0;
        arm_rises = 0;
        hit_rises = 0;
    end

    assign bias_en = enable === 1'b1 && edges >= SYNC_EDGES;
    assign armed   = enable === 1'b1 && arm_time < NEVER;
    assign hit     = armed && disc_out === 1'b1 && disc_rise_time > arm_time;

endmodule
