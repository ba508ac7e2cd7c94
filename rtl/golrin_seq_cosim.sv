`timescale 1ns / 1ps

// Icarus top of golrin_seq for the d_cosim view, with the same ports.
module golrin_seq_cosim (
    input  logic       gclk,
    input  logic       seq_en,
    input  logic [3:0] fc_cycles,
    output logic       fast_charge,
    output logic       seq_ready,
    output logic       gclk_en
);

    wire core_en = seq_en;

    golrin_seq core (
        .gclk        (gclk),
        .seq_en      (core_en),
        .fc_cycles   (fc_cycles),
        .fast_charge (fast_charge),
        .seq_ready   (seq_ready),
        .gclk_en     (gclk_en)
    );

    // Every flop starts unknown in Icarus, and the bridge sends no event for
    // an enable that is already low at time zero. We give the sequencer one
    // reset edge in its first picoseconds, as the cells get at power-up.
    initial begin
        force core_en = 1'b1;
        #0.001 force core_en = 1'b0;
        #0.001 release core_en;
    end

endmodule
