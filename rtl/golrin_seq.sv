`timescale 1ns / 1ps

// Wake-up sequencer of the LNA bias. Enable low clears every flop at once, and
// fast charge rises with enable without waiting for a clock edge. Two flops
// bring enable into the gated clock, the counter then holds fast charge for
// fc_cycles edges (clamped to 3 to 5), and ready follows four edges after the
// release. Once it is both released and ready the sequencer drops gclk_en, which
// stops its own clock at the gate so that no clock harmonic reaches the LNA's band.
module golrin_seq (
    input  logic       gclk,
    input  logic       seq_en,
    input  logic [3:0] fc_cycles,
    output logic       fast_charge,
    output logic       seq_ready,
    output logic       gclk_en
);

    logic [1:0] sync;
    logic [3:0] count;
    logic       released;
    logic [3:0] hold;

    // The base needs about 130 ns at slow_cold to charge once ibias has arrived,
    // and a hold of 6 or more would put ready past 400 ns.
    assign hold = (fc_cycles < 4'd3) ? 4'd3 :
                  (fc_cycles > 4'd5) ? 4'd5 : fc_cycles;

    always_ff @(posedge gclk or negedge seq_en) begin
        if (!seq_en) begin
            sync      <= 2'b00;
            count     <= 4'd0;
            released  <= 1'b0;
            seq_ready <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            // hold count, then ready count
            if (sync[1] && !released) begin
                if (count >= hold) begin
                    released <= 1'b1;
                    count    <= 4'd0;
                end else begin
                    count <= count + 4'd1;
                end
            end else if (released && !seq_ready) begin
                if (count == 4'd3)
                    seq_ready <= 1'b1;
                else
                    count <= count + 4'd1;
            end
        end
    end

    assign fast_charge = seq_en & ~released;

    // Ready alone must not stop the clock, because a power-up can leave ready
    // high with fast charge still on.
    assign gclk_en = seq_en & ~(seq_ready & released);

endmodule
