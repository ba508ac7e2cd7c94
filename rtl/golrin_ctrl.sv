`timescale 1ns / 1ps

// Control block of the LNA, routed as one macro: the wake-up sequencer and the
// drive logic around it. The drive logic is the drive schematic's kit cells,
// instance for instance, so that the switch edges keep the drive strengths that
// the analog benches were run with. The clock gate stops the sequencer's clock
// once it has released and is ready.
module golrin_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       gain,
    input  logic [3:0] fc_cycles,
    output logic       ready,
    output logic       bias_on,
    output logic       bias_onb,
    output logic       fc_on,
    output logic       fc_onb,
    output logic       clamp_on,
    output logic       byp_on,
    output logic       lna_on,
    output logic       byp_drive,
    input  logic       byp_rc,
    output logic       bypass_b
);

    logic gclk;
    logic gclk_en;
    logic seq_enable;
    logic fast_charge;
    logic seq_ready;
    logic bypass;
    logic byp_late;
    logic bypass_ready;
    logic ready_any;

    golrin_seq seq (
        .gclk       (gclk),
        .seq_en     (seq_enable),
        .fc_cycles  (fc_cycles),
        .fast_charge(fast_charge),
        .seq_ready  (seq_ready),
        .gclk_en    (gclk_en)
    );

    // clock gate
    sg13g2_lgcp_1 gate (.GCLK(gclk), .CLK(clk), .GATE(gclk_en));

    // high gain
    // Instances keep the drive schematic's names, so the two nets that share a
    // name with their driver there are called seq_enable and bypass_ready here.
    sg13g2_and2_1  seq_en     (.X(seq_enable), .A(en), .B(gain));
    sg13g2_and2_1  bias_and   (.X(bias_on), .A(en), .B(gain));
    sg13g2_nand2_2 bias_nand  (.Y(bias_onb), .A(en), .B(gain));
    sg13g2_inv_1   clamp_inv  (.Y(clamp_on), .A(en));

    // fast charge
    sg13g2_buf_1 fc_buf (.X(fc_on), .A(fast_charge));
    sg13g2_inv_1 fc_inv (.Y(fc_onb), .A(fast_charge));

    // bypass
    sg13g2_nor2_1 byp_nor (.Y(bypass), .A(gain), .B(clamp_on));
    sg13g2_buf_4  byp_buf (.X(byp_on), .A(bypass));
    sg13g2_buf_4  lna_buf (.X(lna_on), .A(bias_on));

    // ready
    sg13g2_buf_1  delay_drive (.X(byp_drive), .A(bypass));
    sg13g2_inv_1  bypass_inv  (.Y(bypass_b), .A(bypass));
    sg13g2_buf_1  delay_sense (.X(byp_late), .A(byp_rc));
    sg13g2_and2_1 byp_ready   (.X(bypass_ready), .A(bypass), .B(byp_late));
    sg13g2_or2_1  ready_or    (.X(ready_any), .A(seq_ready), .B(bypass_ready));
    sg13g2_buf_2  ready_buf   (.X(ready), .A(ready_any));

endmodule
