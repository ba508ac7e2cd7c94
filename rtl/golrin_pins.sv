`timescale 1ns / 1ps

// Pin model of golrin for an SoC testbench, with the logic pins only. It runs the
// sequencer RTL behind the drive's latch clock gate, so in high gain ready rises on the
// same clk edge as in the macro. In bypass (en high, gain low) ready follows after the
// bypass's RC delay, and it falls at once when en falls or gain changes.
module golrin_pins #(
    // Gain falling to ready at the slowest corner, 18.744 ns at slow_cold in the full
    // sign-off run of signoff/golrin.toml on bf90bab (golrin_analog extracted, drive as
    // schematic), rounded up.
    parameter real BYPASS_READY_NS = 19.0
) (
    input  logic       clk,
    input  logic       en,
    input  logic       gain,
    input  logic [3:0] fc_cycles,
    output logic       ready
);

    logic gate_open;
    logic gclk;
    logic gclk_en;
    logic seq_en;
    logic seq_ready;
    logic bypass;
    logic bypass_late;
    logic bypass_ready;

    // clock gate
    always_latch
        if (!clk)
            gate_open = gclk_en;

    assign gclk = clk & gate_open;

    // sequencer, high gain only
    // The macro's flops are held clear while seq_en is low, but the RTL's flops start
    // unknown and clear only on a fall of seq_en, which an en held low from time zero never
    // gives. So the sequencer takes its enable from seq_reset_n, which starts high and
    // copies seq_en once every process of time zero has started (the #0), so that an
    // seq_en low at time zero reaches the sequencer as a fall and clears it. From then on
    // it follows seq_en with no delay. With en high from time zero the flops stay unknown,
    // as the macro's power-up state is, until en first falls.
    assign seq_en = en & gain;

    logic seq_reset_n;

    initial begin
        seq_reset_n = 1'b1;
        #0;
        forever begin
            seq_reset_n = seq_en;
            @(seq_en);
        end
    end

    golrin_seq seq (
        .gclk        (gclk),
        .seq_en      (seq_reset_n),
        .fc_cycles   (fc_cycles),
        .fast_charge (),
        .seq_ready   (seq_ready),
        .gclk_en     (gclk_en)
    );

    // bypass ready
    // The RC is emptied at once when the bypass ends, so a bypass shorter than the delay
    // gives no ready and the next one waits the whole delay again. The delay is written
    // as a process because Verilator keeps only the first of a rise and a fall delay.
    assign bypass = en & ~gain;

    initial bypass_late = 1'b0;

    always begin
        @(posedge bypass);
        fork
            #(BYPASS_READY_NS);
            @(negedge bypass);
        join_any
        disable fork;
        bypass_late = bypass;
        if (bypass)
            @(negedge bypass);
        bypass_late = 1'b0;
    end

    assign bypass_ready = bypass & bypass_late;

    assign ready = seq_ready | bypass_ready;

endmodule
