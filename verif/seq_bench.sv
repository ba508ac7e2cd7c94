`timescale 1ns / 1ps

// Self-checking bench of golrin_seq against golrin_seq_model

// sg13g2_lgcp_1: a latch open while clk is low, then an AND
module seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic latched = 1'b0;

    always_latch
        if (!clk)
            latched = enable;

    assign gclk = clk & latched;

endmodule

module seq_bench;

    localparam realtime PERIOD = 31.25;
    localparam realtime HALF = PERIOD / 2;
    localparam realtime NEAR = 0.010;

    logic       clk = 1'b0;
    logic       seq_en = 1'b0;
    logic [3:0] fc_cycles = 4'd3;
    logic       clock_running = 1'b1;
    logic       comparing = 1'b1;

    logic gclk, fast_charge, seq_ready, gclk_en;
    logic model_gclk, model_fast_charge, model_seq_ready, model_gclk_en;

    // The design and the model each run from their own gate on the same clk.
    seq_clock_gate gate (
        .clk    (clk),
        .enable (gclk_en),
        .gclk   (gclk)
    );

    golrin_seq dut (
        .gclk        (gclk),
        .seq_en      (seq_en),
        .fc_cycles   (fc_cycles),
        .fast_charge (fast_charge),
        .seq_ready   (seq_ready),
        .gclk_en     (gclk_en)
    );

    seq_clock_gate model_gate (
        .clk    (clk),
        .enable (model_gclk_en),
        .gclk   (model_gclk)
    );

    golrin_seq_model model (
        .gclk        (model_gclk),
        .seq_en      (seq_en),
        .fc_cycles   (fc_cycles),
        .fast_charge (model_fast_charge),
        .seq_ready   (model_seq_ready),
        .gclk_en     (model_gclk_en)
    );

    string scenario = "reset";
    int samples = 0;
    int failures = 0;
    int released_samples[16];
    int ready_samples[16];
    int gated_edges_after_ready = 0;

    // clock on a fixed half-period grid
    always begin
        #HALF;
        if (clock_running)
            clk = ~clk;
    end

    // comparison
    task automatic check(string name, logic got, logic expected);
        if (got !== expected) begin
            failures++;
            $display("mismatch at %0.3f ns in %s: %s is %b, model %b",
                     $realtime, scenario, name, got, expected);
        end
    endtask

    task automatic compare();
        samples++;
        check("fast_charge", fast_charge, model_fast_charge);
        check("seq_ready", seq_ready, model_seq_ready);
        check("gclk_en", gclk_en, model_gclk_en);
        if (seq_en && !model_fast_charge && !model_seq_ready)
            released_samples[fc_cycles]++;
        if (model_seq_ready)
            ready_samples[fc_cycles]++;
    endtask

    // Outputs only move on rising edges and on enable, so we compare a
    // quarter period away from every clock toggle, stopped or not, and once
    // more just after each change of enable.
    initial begin
        #(HALF / 2);
        while (comparing) begin
            compare();
            #HALF;
        end
    end

    // stimulus helpers
    task automatic set_enable(logic value);
        seq_en = value;
        #0.003;
        compare();
    endtask

    task automatic edges(int n);
        repeat (n) @(posedge clk);
    endtask

    // Released and ready leave nothing for a clock edge to do, so an edge
    // that passes the gate then is a failure. The flops have not taken this
    // edge yet when the check reads them.
    task automatic edge_after_ready();
        gated_edges_after_ready++;
        failures++;
        $display("mismatch at %0.3f ns in %s: clock edge through the gate after ready",
                 $realtime, scenario);
    endtask

    always @(posedge gclk) begin
        if ((seq_ready && !fast_charge) || model_seq_ready)
            edge_after_ready();
    end

    // 0 just before an edge, 1 just after, 2 mid high phase, 3 mid low phase
    function automatic string phase_name(int phase);
        case (phase)
            0: return "just before an edge";
            1: return "just after an edge";
            2: return "mid high phase";
            default: return "mid low phase";
        endcase
    endfunction

    task automatic phase_delay(int phase);
        case (phase)
            0: #(PERIOD - NEAR);
            1: #NEAR;
            2: #5.0;
            default: #(HALF + 5.0);
        endcase
    endtask

    task automatic rise_at(int phase);
        @(posedge clk);
        phase_delay(phase);
        set_enable(1'b1);
    endtask

    task automatic idle(int n);
        set_enable(1'b0);
        edges(n);
    endtask

    task automatic stop_clock(logic level);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        #5.0;
        clock_running = 1'b0;
    endtask

    task automatic start_clock();
        clock_running = 1'b1;
    endtask

    // Enable high for exactly n rising edges, then low somewhere before the next one
    task automatic pulse(int rise_phase, int n, int fall_phase);
        rise_at(rise_phase);
        if (n == 0) begin
            #0.005;
        end else begin
            edges(n);
            phase_delay(fall_phase);
        end
        set_enable(1'b0);
    endtask

    // known-answer wake timing
    realtime enable_time;
    realtime dut_release, dut_ready, model_release, model_ready;

    always @(negedge fast_charge) dut_release = $realtime;
    always @(posedge seq_ready) dut_ready = $realtime;
    always @(negedge model_fast_charge) model_release = $realtime;
    always @(posedge model_seq_ready) model_ready = $realtime;

    task automatic check_time(string name, realtime at, realtime expected);
        realtime delay = at - enable_time;
        if (at < 0.0) begin
            failures++;
            $display("mismatch in %s: no %s, expected %0.3f ns after enable",
                     scenario, name, expected);
        end else if (delay > expected + 0.002 || delay < expected - 0.002) begin
            failures++;
            $display("mismatch in %s: %s %0.3f ns after enable, expected %0.3f ns",
                     scenario, name, delay, expected);
        end
    endtask

    task automatic timed_wake(realtime offset, realtime release_ns, realtime ready_ns);
        fc_cycles = 4'd3;
        @(posedge clk);
        #(offset < 0.0 ? PERIOD + offset : offset);
        dut_release = -1.0;
        dut_ready = -1.0;
        model_release = -1.0;
        model_ready = -1.0;
        enable_time = $realtime;
        set_enable(1'b1);
        edges(14);
        check_time("dut release", dut_release, release_ns);
        check_time("dut ready", dut_ready, ready_ns);
        check_time("model release", model_release, release_ns);
        check_time("model ready", model_ready, ready_ns);
        idle(3);
    endtask

    // Power-up cases. Enable of this copy is high from time zero and never
    // clears its flops, and each case writes them with the clock held low, as a
    // power-up leaves them, then runs the clock. The model counts edges from
    // enable and has no state to start from, so these cases are checked by
    // properties instead: fast charge ends within POWER_UP_RELEASE edges, ready
    // and a stopped clock follow within POWER_UP_READY, and the clock never
    // stops while fast charge is on.
    localparam int POWER_UP_RELEASE = 8;   // hold of 5, after two edges of synchroniser
    localparam int POWER_UP_READY = 16;    // a count left at 4 in the ready count wraps first
    localparam int POWER_UP_EDGES = 20;

    logic       power_clk = 1'b0;
    logic       power_en = 1'b1;
    logic [3:0] power_code = 4'd0;
    logic       power_gclk, power_fast_charge, power_seq_ready, power_gclk_en;

    seq_clock_gate power_gate (
        .clk    (power_clk),
        .enable (power_gclk_en),
        .gclk   (power_gclk)
    );

    golrin_seq power_dut (
        .gclk        (power_gclk),
        .seq_en      (power_en),
        .fc_cycles   (power_code),
        .fast_charge (power_fast_charge),
        .seq_ready   (power_seq_ready),
        .gclk_en     (power_gclk_en)
    );

    int power_up_cases = 0;
    int power_up_samples = 0;
    int worst_release_edges = 0;
    int worst_ready_edges = 0;

    always @(posedge power_gclk) begin
        if (power_seq_ready && !power_fast_charge)
            edge_after_ready();
    end

    task automatic power_fail(string what);
        failures++;
        $display("mismatch at %0.3f ns in %s: %s", $realtime, scenario, what);
    endtask

    // state bits, MSB first: sync[1:0], count[3:0], released, seq_ready
    task automatic power_up(int state, int code);
        int release_edge = -1;
        int ready_edge = -1;
        logic charging;

        scenario = $sformatf("power-up, sync %b, count %0d, released %b, ready %b, code %0d",
                             2'(state >> 6), 4'(state >> 2), state[1], state[0], code);
        power_code = 4'(code);
        power_dut.sync = 2'(state >> 6);
        power_dut.count = 4'(state >> 2);
        power_dut.released = state[1];
        power_dut.seq_ready = state[0];

        for (int edge_count = 0; edge_count <= POWER_UP_EDGES; edge_count++) begin
            // low phase, after the last edge and with the gate's latch open
            #(HALF / 2);
            power_up_samples++;
            if (!power_fast_charge && release_edge < 0)
                release_edge = edge_count;
            if (power_fast_charge && release_edge >= 0)
                power_fail("fast charge on again after its release");
            if (power_seq_ready && !power_fast_charge && !power_gclk_en && ready_edge < 0)
                ready_edge = edge_count;
            if (power_fast_charge && !power_gclk_en)
                power_fail("gclk_en low while fast charge is on");
            if (edge_count == POWER_UP_EDGES)
                break;

            charging = power_fast_charge;
            #(HALF / 2);
            power_clk = 1'b1;
            #(HALF / 2);
            if (charging && !power_gclk)
                power_fail("clock edge stopped at the gate while fast charge is on");
            #(HALF / 2);
            power_clk = 1'b0;
        end

        if (release_edge < 0 || release_edge > POWER_UP_RELEASE)
            power_fail($sformatf("fast charge still on after %0d edges", POWER_UP_RELEASE));
        if (ready_edge < 0 || ready_edge > POWER_UP_READY)
            power_fail($sformatf("not ready with the clock stopped after %0d edges", POWER_UP_READY));
        if (power_fast_charge || !power_seq_ready || power_gclk_en)
            power_fail($sformatf("ends with fast charge %b, ready %b, gclk_en %b",
                                 power_fast_charge, power_seq_ready, power_gclk_en));
        worst_release_edges = release_edge > worst_release_edges ? release_edge : worst_release_edges;
        worst_ready_edges = ready_edge > worst_ready_edges ? ready_edge : worst_ready_edges;
        power_up_cases++;
    endtask

    initial begin
        idle(4);

        // code 3, en 1 ns before an edge: release five periods later, ready nine
        scenario = "timed wake, en 1 ns before an edge";
        timed_wake(-1.0, 157.25, 282.25);
        // code 3, en 30 ps after an edge: one period more
        scenario = "timed wake, en 30 ps after an edge";
        timed_wake(0.030, 187.47, 312.47);

        // every code, en rising in every phase, through ready
        for (int code = 0; code < 16; code++) begin
            fc_cycles = 4'(code);
            for (int phase = 0; phase < 4; phase++) begin
                scenario = $sformatf("full wake, code %0d, en rising %s", code, phase_name(phase));
                pulse(phase, 16, (phase + 1) % 4);
                idle(2);
            end
        end

        // every code, enable low after 0 to 14 edges: in the synchroniser,
        // the hold, the ready count and just after ready
        for (int code = 0; code < 16; code++) begin
            fc_cycles = 4'(code);
            for (int n = 0; n < 15; n++) begin
                scenario = $sformatf("pulse of %0d edges, code %0d, en rising %s",
                                     n, code, phase_name((code + n) % 4));
                pulse((code + n) % 4, n, (code + 2 * n + 1) % 4);
                idle(1 + n % 3);
            end
        end

        // enable low for less than a period, during the ready count and after ready
        fc_cycles = 4'd4;
        scenario = "enable glitch low in the ready count";
        rise_at(1);
        edges(9);
        #5.0;
        set_enable(1'b0);
        #2.0;
        set_enable(1'b1);
        edges(16);
        scenario = "enable glitch low after ready";
        #(HALF + 5.0);
        set_enable(1'b0);
        #1.0;
        set_enable(1'b1);
        edges(16);
        idle(2);

        // clock stopped low in the hold, and high in the ready count
        fc_cycles = 4'd5;
        scenario = "clock stopped low in the hold";
        rise_at(0);
        edges(4);
        stop_clock(1'b0);
        #(20 * PERIOD);
        start_clock();
        scenario = "clock stopped high in the ready count";
        edges(6);
        stop_clock(1'b1);
        #(20 * PERIOD);
        start_clock();
        edges(10);
        idle(2);

        // clock stopped in the synchroniser
        fc_cycles = 4'd0;
        scenario = "clock stopped in the synchroniser";
        rise_at(2);
        edges(1);
        stop_clock(1'b1);
        #(12 * PERIOD);
        start_clock();
        edges(14);
        idle(2);

        // enable toggling while the clock is stopped
        fc_cycles = 4'd3;
        scenario = "enable toggling on a stopped clock";
        rise_at(3);
        edges(12);
        stop_clock(1'b0);
        #(3 * PERIOD);
        set_enable(1'b0);
        #(4 * PERIOD);
        set_enable(1'b1);
        #(2 * PERIOD);
        set_enable(1'b0);
        #3.0;
        set_enable(1'b1);
        #(5 * PERIOD);
        start_clock();
        edges(14);

        // enable rising on a stopped clock
        fc_cycles = 4'd15;
        scenario = "enable rising on a stopped clock";
        set_enable(1'b0);
        stop_clock(1'b1);
        #(6 * PERIOD);
        set_enable(1'b1);
        #(15 * PERIOD);
        start_clock();
        edges(16);
        idle(3);

        // Every code must have reached release and ready, or the comparison
        // above proved nothing for it.
        scenario = "coverage";
        for (int code = 0; code < 16; code++) begin
            if (released_samples[code] == 0 || ready_samples[code] == 0) begin
                failures++;
                $display("mismatch in coverage: code %0d never reached release and ready", code);
            end
        end

        comparing = 1'b0;
        clock_running = 1'b0;

        // every state of the flops, with every code
        for (int state = 0; state < 256; state++)
            for (int code = 0; code < 16; code++)
                power_up(state, code);

        $display("samples = %0d", samples);
        $display("gated_edges_after_ready = %0d", gated_edges_after_ready);
        $display("power_up_cases = %0d", power_up_cases);
        $display("power_up_samples = %0d", power_up_samples);
        $display("power_up_worst_release_edges = %0d", worst_release_edges);
        $display("power_up_worst_ready_edges = %0d", worst_ready_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
