`timescale 1ns / 1ps

// Reference model of the wake-up sequence, counted in clock edges since enable
module golrin_seq_model (
    input  logic       gclk,
    input  logic       seq_en,
    input  logic [3:0] fc_cycles,
    output logic       fast_charge,
    output logic       seq_ready,
    output logic       gclk_en
);

    // Edge 1 is the first rising edge that finds enable high. The two
    // synchroniser flops fill on edges 1 and 2, the counter sees enable from
    // edge 3 on and holds for the clamped code, so fast charge ends on edge
    // hold + 3 and ready rises four edges later, on edge hold + 7. That edge
    // is the last one the gate lets through until enable falls.
    int edges = 0;
    int hold;

    always @(posedge gclk or negedge seq_en) begin
        if (!seq_en)
            edges <= 0;
        else
            edges <= edges + 1;
    end

    always_comb begin
        if (fc_cycles < 3)
            hold = 3;
        else if (fc_cycles > 5)
            hold = 5;
        else
            hold = int'(fc_cycles);

        fast_charge = seq_en && edges < hold + 3;
        seq_ready   = seq_en && edges >= hold + 7;
        gclk_en     = seq_en && edges < hold + 7;
    end

endmodule
