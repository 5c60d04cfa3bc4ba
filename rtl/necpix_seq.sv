`timescale 1ns / 1ps

module necpix_seq #(
    parameter logic [11:0] WAKE_MIN = 12'd640,  // slowest settling (ss, 12.4 us) plus 25%
    parameter logic [11:0] WAKE_MAX = 12'd3968
) (
    input  logic        clk,
    input  logic        enable,
    input  logic [11:0] wake_count,
    input  logic        disc_out,
    output logic        bias_en,
    output logic        armed,
    output logic        hit
);

    logic [1:0]  enable_sync;
    logic [11:0] remaining;
    logic        counting;
    logic        hit_gate;
    logic [11:0] wake_clamped;

    // enable synchroniser, cleared at once by a falling enable
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) enable_sync <= 2'b00;
        else         enable_sync <= {enable_sync[0], 1'b1};
    end

    always_comb begin
        if (wake_count < WAKE_MIN)      wake_clamped = WAKE_MIN;
        else if (wake_count > WAKE_MAX) wake_clamped = WAKE_MAX;
        else                            wake_clamped = wake_count;
    end

    // wake counter, loaded on the synchronised enable edge
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            bias_en   <= 1'b0;
            counting  <= 1'b0;
            remaining <= '0;
            armed     <= 1'b0;
        end else if (enable_sync[1] && !bias_en) begin
            bias_en   <= 1'b1;
            counting  <= 1'b1;
            remaining <= wake_clamped - 12'd1;
        end else if (counting) begin
            if (remaining == 12'd0) begin
                counting <= 1'b0;
                armed    <= 1'b1;
            end else begin
                remaining <= remaining - 12'd1;
            end
        end
    end

    // hit latch, transparent only while disc_out is low so that a pulse
    // already under way at arming is dropped whole
    always_latch begin
        if (!enable)       hit_gate = 1'b0;
        else if (!disc_out) hit_gate = armed;
    end

    assign hit = disc_out & hit_gate;

endmodule
