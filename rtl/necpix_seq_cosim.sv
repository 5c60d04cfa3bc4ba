`timescale 1ns / 1ps

// ngspice's d_cosim maps one input and one output vector, left bit first
module necpix_seq_cosim (
    input  logic [14:0] pins_in,
    output logic [2:0]  pins_out
);

    necpix_seq sequencer (
        .clk        (pins_in[14]),
        .enable     (pins_in[13]),
        .wake_count (pins_in[12:1]),
        .disc_out   (pins_in[0]),
        .bias_en    (pins_out[2]),
        .armed      (pins_out[1]),
        .hit        (pins_out[0])
    );

endmodule
