`timescale 1ns / 1ps

// Self-checking bench of golrin_pins against a reference built from the drive's cells

// sg13g2_lgcp_1: a latch open while clk is low, then an AND
module pins_lgcp (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic latched;

    always_latch
        if (!clk)
            latched = enable;

    assign gclk = clk & latched;

endmodule

// golrin_bypass's ready delay. byp_rc crosses half supply once byp_drive has charged it
// for DELAY_NS with bypass_b low, and bypass_b empties it at once. Every change of the
// two inputs starts a new charge, and a crossing counts only for the charge that
// scheduled it.
module pins_bypass_rc #(
    parameter real DELAY_NS = 19.0
) (
    input  logic drive,
    input  logic empty,
    output logic above_half
);

    int charge = 0;
    int crossed = 0;

    initial above_half = 1'b0;

    always @(drive or empty) begin
        charge++;
        above_half = 1'b0;
        if (drive === 1'b1 && empty === 1'b0)
            crossed <= #(DELAY_NS) charge;
    end

    always @(crossed)
        if (crossed == charge)
            above_half = 1'b1;

endmodule

// golrin_drive's logic pins cell by cell, around the sequencer's reference model
module pins_reference #(
    parameter real BYPASS_READY_NS = 19.0
) (
    input  logic       clk,
    input  logic       en,
    input  logic       gain,
    input  logic [3:0] fc_cycles,
    output wire        ready
);

    // nets, because the cells are gate primitives
    wire gclk, gclk_en, seq_en, fast_charge, seq_ready;
    wire clamp_on, bypass, byp_drive, bypass_b, byp_rc, byp_late, byp_ready, ready_any;

    // clock gate
    pins_lgcp xgate (
        .clk    (clk),
        .enable (gclk_en),
        .gclk   (gclk)
    );

    // high gain
    and xseq_en (seq_en, en, gain);
    not xclamp_inv (clamp_on, en);

    golrin_seq_model xseq (
        .gclk        (gclk),
        .seq_en      (seq_en),
        .fc_cycles   (fc_cycles),
        .fast_charge (fast_charge),
        .seq_ready   (seq_ready),
        .gclk_en     (gclk_en)
    );

    // bypass
    nor xbyp_nor (bypass, gain, clamp_on);

    // ready
    buf xdelay_drive (byp_drive, bypass);
    not xbypass_inv (bypass_b, bypass);

    pins_bypass_rc #(.DELAY_NS(BYPASS_READY_NS)) xdelay (
        .drive      (byp_drive),
        .empty      (bypass_b),
        .above_half (byp_rc)
    );

    buf xdelay_sense (byp_late, byp_rc);
    and xbyp_ready (byp_ready, bypass, byp_late);
    or xready_or (ready_any, seq_ready, byp_ready);
    buf xready_buf (ready, ready_any);

endmodule

module pins_bench;

    localparam realtime PERIOD = 31.25;
    localparam realtime CLK_START = 5.0;
    localparam realtime GRID = 0.1;
    localparam realtime SETTLE = 0.001;
    localparam realtime NEAR = 0.002;
    localparam realtime PULSE_WIDTH = 5.0;

    // The delay that golrin_pins must have by default, gain falling to ready at the
    // slowest corner of the mode bench rounded up.
    localparam real BYPASS_READY_NS = 19.0;

    // The SoC's clock, through its own clock gate as the mode bench has it. The wake
    // bench runs it free, with clk_run high throughout.
    logic clk_drive = 1'b0;
    logic clk_run = 1'b1;
    logic clk;

    pins_lgcp soc_gate (
        .clk    (clk_drive),
        .enable (clk_run),
        .gclk   (clk)
    );

    initial begin
        #CLK_START;
        forever begin
            clk_drive = 1'b1;
            #(PERIOD / 2);
            clk_drive = 1'b0;
            #(PERIOD / 2);
        end
    end

    // en low and gain high from time zero, as an SoC testbench holds them, so the first
    // wake comes with no fall of en before it.
    logic       en = 1'b0;
    logic       gain = 1'b1;
    logic [3:0] fc_cycles = 4'd3;
    logic       ready, reference_ready;

    golrin_pins dut (
        .clk       (clk),
        .en        (en),
        .gain      (gain),
        .fc_cycles (fc_cycles),
        .ready     (ready)
    );

    pins_reference #(.BYPASS_READY_NS(BYPASS_READY_NS)) reference (
        .clk       (clk),
        .en        (en),
        .gain      (gain),
        .fc_cycles (fc_cycles),
        .ready     (reference_ready)
    );

    string   scenario = "power-up";
    realtime scenario_start = 0.0;
    bit      comparing = 1'b0;
    int      samples = 0;
    int      scenarios = 0;
    int      failures = 0;

    // comparison
    task automatic compare();
        samples++;
        if (ready !== reference_ready || $isunknown(reference_ready)) begin
            failures++;
            $display("mismatch at %0.3f ns, %0.3f ns into %s: ready %b, reference %b",
                     $realtime, $realtime - scenario_start, scenario, ready, reference_ready);
        end
    endtask

    // The stimulus and the bypass delay move on a 10 ps grid, so the fine grid sits 3 ps
    // off it and the check after a change 1 ps after it, never on an edge.
    initial begin
        #0.003;
        forever begin
            if (comparing)
                compare();
            #GRID;
        end
    end

    always @(en or gain or clk or ready or reference_ready) begin
        #SETTLE;
        if (comparing)
            compare();
    end

    // edges of ready against known answers
    realtime expected_times[$];
    logic    expected_values[$];
    realtime dut_times[$];
    logic    dut_values[$];
    realtime reference_times[$];
    logic    reference_values[$];

    always @(ready) begin
        dut_times.push_back($realtime - scenario_start);
        dut_values.push_back(ready);
    end

    always @(reference_ready) begin
        reference_times.push_back($realtime - scenario_start);
        reference_values.push_back(reference_ready);
    end

    task automatic expect_edge(realtime at, logic value);
        expected_times.push_back(at);
        expected_values.push_back(value);
    endtask

    // Icarus crashes on a queue passed to a task, so the edges are picked by index here.
    function automatic int edge_count(bit of_reference);
        return of_reference ? reference_times.size() : dut_times.size();
    endfunction

    function automatic realtime edge_time(bit of_reference, int i);
        return of_reference ? reference_times[i] : dut_times[i];
    endfunction

    function automatic logic edge_value(bit of_reference, int i);
        return of_reference ? reference_values[i] : dut_values[i];
    endfunction

    task automatic check_edges(string name, bit of_reference);
        int found = edge_count(of_reference);
        int count = found > expected_times.size() ? found : expected_times.size();
        for (int i = 0; i < count; i++) begin
            if (i >= found) begin
                failures++;
                $display("mismatch in %s: %s has no edge %0d, expected ready %b at %0.3f ns",
                         scenario, name, i, expected_values[i], expected_times[i]);
            end else if (i >= expected_times.size()) begin
                failures++;
                $display("mismatch in %s: %s has an extra edge to %b at %0.3f ns",
                         scenario, name, edge_value(of_reference, i), edge_time(of_reference, i));
            end else if (edge_value(of_reference, i) !== expected_values[i]
                         || edge_time(of_reference, i) > expected_times[i] + NEAR
                         || edge_time(of_reference, i) < expected_times[i] - NEAR) begin
                failures++;
                $display("mismatch in %s: %s edge %0d to %b at %0.3f ns, expected %b at %0.3f ns",
                         scenario, name, i, edge_value(of_reference, i), edge_time(of_reference, i),
                         expected_values[i], expected_times[i]);
            end
        end
    endtask

    // scenario frame
    // Each scenario starts on a whole clock period, so clk_drive rises at CLK_START plus
    // whole periods into it, as in the benches, after four periods with en low.
    task automatic begin_scenario(string name, int code, logic gain_start);
        en = 1'b0;
        gain = gain_start;
        clk_run = 1'b1;
        fc_cycles = 4'(code);
        #(4 * PERIOD);
        #(PERIOD * ($floor($realtime / PERIOD) + 1) - $realtime);
        scenario = name;
        scenario_start = $realtime;
        comparing = 1'b1;
        expected_times.delete();
        expected_values.delete();
        dut_times.delete();
        dut_values.delete();
        reference_times.delete();
        reference_values.delete();
    endtask

    task automatic end_scenario();
        check_edges("golrin_pins", 1'b0);
        check_edges("the reference", 1'b1);
        scenarios++;
    endtask

    task automatic at(realtime time_ns);
        if (scenario_start + time_ns < $realtime)
            $fatal(1, "%s steps back to %0.3f ns", scenario, time_ns);
        #(scenario_start + time_ns - $realtime);
    endtask

    // mode bench
    // en rises 1 ns before a clk edge. gain falls at gain_fall and rises 60 ns later, and
    // the clock stops at clk_stop and starts again as gain rises. gain_pulse 1 makes the
    // bypass a 5 ns low pulse, and gain_pulse 2 adds a 5 ns high pulse 60 ns after the fall.
    // Icarus mixes up the arguments of one automatic task called from parallel branches,
    // so the branches below wait with plain delays from the scenario's start.
    task automatic mode_run(realtime gain_fall, realtime clk_stop, int gain_pulse);
        realtime en_time, rise_time, back_time, run_end;
        en_time = CLK_START + PERIOD - 1.0;
        rise_time = gain_fall + (gain_pulse == 1 ? PULSE_WIDTH : 60.0);
        back_time = rise_time + PULSE_WIDTH;
        run_end = gain_pulse == 1 ? rise_time + 1500.0 :
                  gain_pulse == 2 ? back_time + 60.0 : rise_time + 420.0;
        at(0.0);
        fork
            begin
                #(en_time);
                en = 1'b1;
            end
            begin
                #(clk_stop);
                clk_run = 1'b0;
                #(rise_time - clk_stop);
                clk_run = 1'b1;
            end
            begin
                #(gain_fall);
                gain = 1'b0;
                #(rise_time - gain_fall);
                gain = 1'b1;
                if (gain_pulse == 2) begin
                    #(back_time - rise_time);
                    gain = 1'b0;
                end
            end
            #(run_end);
        join
    endtask

    // wake bench
    // The wake-up edge reaches its pin en_offset from the fourth clk edge. wake_by 0 wakes
    // on en with gain high, and wake_by 1 has en high from 2 ns on, so the macro sits in
    // bypass until gain rises.
    task automatic wake_run(int code, realtime en_offset, int wake_by, realtime ready_time);
        realtime wake_time;
        wake_time = CLK_START + 3 * PERIOD + en_offset;
        begin_scenario($sformatf("wake, fc code %0d, en_offset %0.3f ns, wake_by %0d",
                                 code, en_offset, wake_by), code, 1'b0);
        if (wake_by == 1) begin
            expect_edge(2.0 + BYPASS_READY_NS, 1'b1);
            expect_edge(wake_time, 1'b0);
        end
        expect_edge(ready_time, 1'b1);
        at(0.0);
        fork
            begin
                #(wake_by == 1 ? 2.0 : wake_time);
                en = 1'b1;
            end
            begin
                #(wake_by == 1 ? wake_time : 1.0);
                gain = 1'b1;
            end
            #1500.0;
        join
        end_scenario();
    endtask

    // Ready rises on edge hold + 7, counting from the first edge that finds the wake-up
    // edge high. That is the fourth clk edge for en_offset -1 ns and the fifth for 30 ps.
    task automatic wake_set(int wake_by);
        wake_run(0, -1.0, wake_by, 380.0);
        wake_run(0, 0.030, wake_by, 411.25);
        wake_run(3, -1.0, wake_by, 380.0);
        wake_run(3, 0.030, wake_by, 411.25);
        wake_run(5, -1.0, wake_by, 442.5);
        wake_run(5, 0.030, wake_by, 473.75);
        wake_run(15, -1.0, wake_by, 442.5);
        wake_run(15, 0.030, wake_by, 473.75);
    endtask

    initial begin
        // en low from time zero with the clock running, then the first rise of en: ready
        // must stay low until it rises on the same edge as the reference's. en rises 1 ns
        // before the eleventh clk edge, so ready rises on edge hold + 7 from that one. ready
        // and the reference go from unknown to low at time zero, an edge each that the
        // recorders may or may not catch, so the edges are taken from 1 ps on.
        scenario = "en low from time zero, then the first wake";
        scenario_start = 0.0;
        comparing = 1'b1;
        #SETTLE;
        dut_times.delete();
        dut_values.delete();
        reference_times.delete();
        reference_values.delete();
        expect_edge(598.75, 1'b1);
        at(CLK_START + 10 * PERIOD - 1.0);
        en = 1'b1;
        at(1000.0);
        end_scenario();

        // gain falling after ready with the clock stopped: ready on the tenth edge, the last
        // before the stop, then the bypass's ready, and ten edges after the clock restarts
        begin_scenario("mode, gain falling after ready with the clock stopped", 3, 1'b1);
        expect_edge(317.5, 1'b1);
        expect_edge(380.0, 1'b0);
        expect_edge(399.0, 1'b1);
        expect_edge(440.0, 1'b0);
        expect_edge(723.75, 1'b1);
        mode_run(380.0, 345.0, 0);
        end_scenario();

        // gain falling during the fast-charge hold, clock stopped in its high phase
        begin_scenario("mode, gain falling during the fast-charge hold", 3, 1'b1);
        expect_edge(154.0, 1'b1);
        expect_edge(195.0, 1'b0);
        expect_edge(505.0, 1'b1);
        mode_run(135.0, 165.0, 0);
        end_scenario();

        // gain low for 5 ns in high gain, too short for the bypass's ready
        begin_scenario("mode, gain low for 5 ns in high gain", 3, 1'b1);
        expect_edge(317.5, 1'b1);
        expect_edge(380.0, 1'b0);
        expect_edge(692.5, 1'b1);
        mode_run(380.0, 345.0, 1);
        end_scenario();

        // gain high for 5 ns in bypass, which lets one clock edge through to the sequencer
        begin_scenario("mode, gain high for 5 ns in bypass", 3, 1'b1);
        expect_edge(317.5, 1'b1);
        expect_edge(380.0, 1'b0);
        expect_edge(399.0, 1'b1);
        expect_edge(440.0, 1'b0);
        expect_edge(464.0, 1'b1);
        mode_run(380.0, 345.0, 2);
        end_scenario();

        wake_set(0);
        wake_set(1);

        // Bypass left twice for less than the delay, each time restarting it, then en low in
        // bypass and in high gain, with the clock running.
        begin_scenario("bypass left early and en falling in both modes", 3, 1'b0);
        expect_edge(54.25, 1'b1);
        expect_edge(60.0, 1'b0);
        expect_edge(91.0, 1'b1);
        expect_edge(120.0, 1'b0);
        expect_edge(169.0, 1'b1);
        expect_edge(200.0, 1'b0);
        expect_edge(505.0, 1'b1);
        expect_edge(600.0, 1'b0);
        at(35.25);
        en = 1'b1;
        at(60.0);
        gain = 1'b1;
        at(63.0);
        gain = 1'b0;
        at(70.0);
        gain = 1'b1;
        at(72.0);
        gain = 1'b0;
        at(120.0);
        en = 1'b0;
        at(150.0);
        en = 1'b1;
        at(200.0);
        gain = 1'b1;
        at(600.0);
        en = 1'b0;
        at(700.0);
        end_scenario();

        comparing = 1'b0;
        $display("samples = %0d", samples);
        $display("scenarios = %0d", scenarios);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
