`timescale 1ns / 1ps

// Reset test of golrin_seq in Icarus, where every flop starts unknown
module seq_reset;

    localparam realtime PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       seq_en;
    logic [3:0] fc_cycles = 4'd4;
    logic       gclk, fast_charge, seq_ready, gclk_en;

    // clock gate as sg13g2_lgcp_1: a latch open while clk is low, then an AND
    logic gate_latch;

    always_latch
        if (!clk)
            gate_latch = gclk_en;

    assign gclk = clk & gate_latch;

    golrin_seq dut (
        .gclk        (gclk),
        .seq_en      (seq_en),
        .fc_cycles   (fc_cycles),
        .fast_charge (fast_charge),
        .seq_ready   (seq_ready),
        .gclk_en     (gclk_en)
    );

    int samples = 0;
    int unknown_outputs = 0;
    bit sampling = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    function automatic int unknowns(logic [2:0] outputs);
        int n = 0;
        for (int i = 0; i < 3; i++)
            if ($isunknown(outputs[i]))
                n++;
        return n;
    endfunction

    // Every output once a cycle, in the low phase after each edge of clk. We
    // sample on clk because the gate stops gclk once the sequencer is ready.
    always @(posedge clk) begin
        if (!seq_en)
            sampling = 1'b1;
        if (sampling) begin
            #(3 * PERIOD / 4);
            samples += 3;
            if (unknowns({fast_charge, seq_ready, gclk_en}) > 0) begin
                unknown_outputs += unknowns({fast_charge, seq_ready, gclk_en});
                $display("unknown output at %0.3f ns: fast_charge %b, seq_ready %b, gclk_en %b",
                         $realtime, fast_charge, seq_ready, gclk_en);
            end
        end
    end

    task automatic wake(int code, int cycles);
        fc_cycles = 4'(code);
        @(posedge clk);
        #5.0;
        seq_en = 1'b1;
        repeat (cycles) @(posedge clk);
        #5.0;
        seq_en = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        if (unknowns(3'b0x1) != 1 || unknowns(3'bz10) != 1 || unknowns(3'b10x) != 1 ||
            unknowns(3'bxzx) != 3 || unknowns(3'b101) != 0)
            $fatal(1, "the unknown-output count is wrong on known values");

        // The gate holds gclk low while enable is low, so only the fall of
        // enable can clear the flops here. Enable comes up unknown and then
        // goes low, which gives that edge as the reset level does in the cells.
        #1.0;
        seq_en = 1'b0;
        repeat (4) @(posedge clk);

        // full wakes, a wake cut in the hold, one cut in the ready count
        wake(4, 16);
        wake(0, 2);
        wake(15, 10);
        wake(3, 16);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
