`timescale 1ns / 1ps

// simulation only: d_cosim takes one input and one output vector
module pqc_ctrl_cosim (
    input  logic [2:0] from_spice,
    output logic [2:0] to_spice
);

    pqc_ctrl core (
        .clk       (from_spice[2]),
        .rst_n     (from_spice[1]),
        .en        (from_spice[0]),
        .run_en    (to_spice[2]),
        .ready     (to_spice[1]),
        .clk_gated (to_spice[0])
    );

endmodule
