`timescale 1ns / 1ps

// Reset test of golrin_seq in Icarus, where every flop starts unknown
module seq_reset;

    localparam realtime PERIOD = 31.25;

    logic       gclk = 1'b0;
    logic       seq_en = 1'b0;
    logic [3:0] fc_cycles = 4'd4;
    logic       fast_charge, seq_ready;

    golrin_seq dut (
        .gclk        (gclk),
        .seq_en      (seq_en),
        .fc_cycles   (fc_cycles),
        .fast_charge (fast_charge),
        .seq_ready   (seq_ready)
    );

    int samples = 0;
    int unknown_outputs = 0;
    bit sampling = 1'b0;

    always #(PERIOD / 2) gclk = ~gclk;

    function automatic int unknowns(logic [1:0] outputs);
        int n = 0;
        for (int i = 0; i < 2; i++)
            if ($isunknown(outputs[i]))
                n++;
        return n;
    endfunction

    // both outputs once a cycle, in the low phase after each edge
    always @(posedge gclk) begin
        if (!seq_en)
            sampling = 1'b1;
        if (sampling) begin
            #(3 * PERIOD / 4);
            samples += 2;
            if (unknowns({fast_charge, seq_ready}) > 0) begin
                unknown_outputs += unknowns({fast_charge, seq_ready});
                $display("unknown output at %0.3f ns: fast_charge %b, seq_ready %b",
                         $realtime, fast_charge, seq_ready);
            end
        end
    end

    task automatic wake(int code, int cycles);
        fc_cycles = 4'(code);
        @(posedge gclk);
        #5.0;
        seq_en = 1'b1;
        repeat (cycles) @(posedge gclk);
        #5.0;
        seq_en = 1'b0;
        repeat (3) @(posedge gclk);
    endtask

    initial begin
        if (unknowns(2'b0x) != 1 || unknowns(2'bz1) != 1 || unknowns(2'bxz) != 2 || unknowns(2'b10) != 0)
            $fatal(1, "the unknown-output count is wrong on known values");

        // reset with the clock running
        repeat (4) @(posedge gclk);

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
