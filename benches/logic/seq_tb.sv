// Wake-up sequencer testbench

`timescale 1ns/1ps

`ifdef GATE
`include "seq_flops.svh"
`endif

module seq_tb;

    localparam realtime HALF = 500.0;
    localparam realtime SETTLE = 0.25;
    localparam time RDY_LIMIT = 9000;
    localparam int RUN_EDGE = 4;
    localparam int RDY_EDGE = 8;
    localparam int RANDOM_PULSES = 2000;
    localparam int SHOWN_FAILURES = 20;

    logic clk = 1'b0;
    logic en;
    logic load_clock = 1'b0;
    wire clkg = (clk & en) | load_clock;
    wire run, rdy;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    realtime worst_delay = 0;
    int falls_in_state [RDY_EDGE + 2];
    int rises_with_edge = 0;
    string section = "start";

    seq dut (.clkg(clkg), .en(en), .rst_n(en), .run(run), .rdy(rdy));

    // 1 MHz clock
    always #HALF clk = ~clk;

    // reference model
    // An en rise while clk is high brings a clkg edge together with the reset release. Zero-delay logic takes
    // that edge and a real flip-flop may not (recovery), so both counts are kept until the outputs tell them
    // apart, and from then on the outputs must follow the one that fits.
    int edges = 0;
    bit edge_with_rise = 0;
    bit [1:0] readings = 2'b11;
    realtime rise_time = 0;
    bit tracking = 0;

    always @(posedge clkg)
        if (en === 1'b1) begin
            if ($realtime == rise_time) begin
                edge_with_rise = 1;
                rises_with_edge++;
            end
            else edges++;
        end

    function automatic logic [1:0] expected(input int taken);
        int count;
        count = edges + ((taken == 1 && edge_with_rise) ? 1 : 0);
        if (en !== 1'b1) return 2'b00;
        return {count >= RDY_EDGE, count >= RUN_EDGE};
    endfunction

    // x or z on either output
    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the reduction is used.
    function automatic bit unknown(input logic [1:0] value);
        return (^value) === 1'bx;
    endfunction

    // failures
    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0.2f ns, %s: %s", $realtime, section, message);
        else if (failures == SHOWN_FAILURES + 1)
            $display("further failures are counted and not shown");
    endtask

    // compare the outputs with the model
    task automatic check(input string point);
        logic [1:0] seen;
        logic [1:0] wanted;
        bit [1:0] fitting;
        if (!tracking) return;
        checks++;
        seen = {rdy, run};
        if (unknown(seen)) begin
            unknown_outputs++;
            fail($sformatf("after %s, unknown output: rdy %b, run %b", point, rdy, run));
            return;
        end
        fitting = 2'b00;
        for (int taken = 0; taken < 2; taken++)
            if (readings[taken] && seen == expected(taken)) fitting[taken] = 1'b1;
        if (fitting == 2'b00) begin
            wanted = expected(readings[0] ? 0 : 1);
            fail($sformatf("after %s, rdy %b run %b, expected rdy %b run %b (en %b, %0d clkg edges since it rose)",
                           point, rdy, run, wanted[1], wanted[0], en, edges));
        end else
            readings = fitting;
    endtask

    // drive en and check just after it
    task automatic set_en(input logic level);
        if (en === level) return;
        if (level === 1'b0 && en === 1'b1 && tracking)
            falls_in_state[edges < RDY_EDGE + 1 ? edges : RDY_EDGE + 1]++;
        if (level === 1'b1) begin
            rise_time = $realtime;
            edges = 0;
            edge_with_rise = 0;
            readings = 2'b11;
        end
        en = level;
        fork
            begin
                #SETTLE;
                check(level ? "en rose" : "en fell");
            end
        join_none
    endtask

    // check after every clk edge
    always @(clk) begin
        #SETTLE;
        check(clk ? "clk rose" : "clk fell");
    end

    // time from en to rdy
    always @(posedge rdy)
        if (tracking && en === 1'b1) begin
            if ($realtime - rise_time > worst_delay) worst_delay = $realtime - rise_time;
            if ($realtime - rise_time > RDY_LIMIT)
                fail($sformatf("rdy rose %0.0f ns after en, later than %0d ns", $realtime - rise_time, RDY_LIMIT));
        end

    // load a power-up state into the flip-flops
    // The gate netlist gets the state through the forced data nets inside the cells and one pulse of
    // load_clock, which is low at every other time. The RTL gets it by force and release.
    logic [1:0] load_sync;
    logic [2:0] load_count;
    logic load_run, load_rdy;

    task load_state(input logic [1:0] sync, input logic [2:0] count, input logic run_state, input logic rdy_state);
        load_sync = sync;
        load_count = count;
        load_run = run_state;
        load_rdy = rdy_state;
`ifdef GATE
        `SEQ_FORCE_FLOPS
        #0.1 load_clock = 1'b1;
        #0.1 load_clock = 1'b0;
        `SEQ_RELEASE_FLOPS
`else
        force dut.sync = load_sync;
        force dut.count = load_count;
        force dut.run = load_run;
        force dut.rdy = load_rdy;
        #0.2;
        release dut.sync;
        release dut.count;
        release dut.run;
        release dut.rdy;
`endif
    endtask

    // en low in state k, for each k, at four points of the clock
    task automatic fall_in_state(input int state, input int point, input int low_width);
        @(negedge clk);
        #200 set_en(1'b1);
        repeat (state) @(posedge clkg);
        case (point)
            0: if (state == 0) #100; else #750;
            1: #250;
            2: #500;
            3: @(posedge clk);
        endcase
        set_en(1'b0);
        #(low_width) set_en(1'b1);
        repeat (RDY_EDGE + 2) @(posedge clk);
        #300 set_en(1'b0);
        #700;
    endtask

    // convergence from a power-up state with en high
    task automatic power_up_state(input logic [6:0] state);
        @(negedge clk);
        #100 load_state(state[6:5], state[4:2], state[1], state[0]);
        #SETTLE;
        checks++;
        if ({dut.sync, dut.count, run, rdy} !== state)
            fail($sformatf("state %b not loaded: sync %b, count %b, run %b, rdy %b",
                           state, dut.sync, dut.count, run, rdy));
        for (int edge_count = 1; edge_count <= RDY_EDGE + 4; edge_count++) begin
            @(posedge clk);
            #SETTLE;
            checks++;
            if (unknown({run, rdy})) begin
                unknown_outputs++;
                fail($sformatf("from state %b, edge %0d: unknown output", state, edge_count));
            end else if (rdy && !run)
                fail($sformatf("from state %b, edge %0d: rdy high with run low", state, edge_count));
            else if (edge_count > RDY_EDGE && !(run && rdy))
                fail($sformatf("from state %b, edge %0d: run %b, rdy %b, not yet ready", state, edge_count, run, rdy));
        end
    endtask

    // random en pulses, from glitches to whole sequences
    int seed = 7;

    function automatic int pulse_width();
        int kind;
        kind = $unsigned($random(seed)) % 3;
        case (kind)
            0: return 1 + $unsigned($random(seed)) % 20;
            1: return 20 + $unsigned($random(seed)) % 1480;
            default: return 1500 + $unsigned($random(seed)) % 10500;
        endcase
    endfunction

    initial begin
        int widths [3];
        int fewest_falls;
        widths = '{1, 300, 2000};

        // power up with every flip-flop unknown and en low
        $display("seq_tb: power-up with unknown flip-flops and en low");
        section = "power-up, en low";
        #100;
        tracking = 1;
        set_en(1'b0);
        #2000;
        section = "first wake-up";
        set_en(1'b1);
        #12000 set_en(1'b0);
        #2000;

        // en rising at each clock phase
        $display("seq_tb: en rising at each clock phase");
        section = "en rising";
        for (int point = 0; point < 6; point++) begin
            case (point)
                0: begin @(negedge clk); #250; end
                1: begin @(posedge clk); #250; end
                2: @(posedge clk);
                3: @(negedge clk);
                4: begin @(negedge clk); #499; end
                5: begin @(posedge clk); #1; end
            endcase
            set_en(1'b1);
            #12000 set_en(1'b0);
            #2000;
        end

        // en falling in each state
        $display("seq_tb: en falling in each state and restarting");
        section = "en falling";
        for (int state = 0; state <= RDY_EDGE + 1; state++)
            for (int point = 0; point < 4; point++)
                foreach (widths[w])
                    if (!(state == 0 && (point == 1 || point == 2)))
                        fall_in_state(state, point, widths[w]);

        // random en pulses
        $display("seq_tb: %0d random en pulses, seed %0d", RANDOM_PULSES, seed);
        section = "random pulses";
        repeat (RANDOM_PULSES) begin
            #(pulse_width()) set_en(1'b1);
            #(pulse_width()) set_en(1'b0);
        end
        #2000;

        // every power-up state with en high
        $display("seq_tb: every power-up state with en high");
        section = "power-up states";
        set_en(1'b1);
        repeat (RDY_EDGE + 2) @(posedge clk);
        tracking = 0;
        for (int state = 0; state < 128; state++)
            power_up_state(state[6:0]);

        // unknown flip-flops, then en low and high
        $display("seq_tb: unknown flip-flops, then en falling and rising");
        section = "unknown flip-flops";
        @(negedge clk);
        #100 load_state(2'bxx, 3'bxxx, 1'bx, 1'bx);
        checks++;
        if (!unknown({run, rdy})) fail($sformatf("unknown state not loaded: run %b, rdy %b", run, rdy));
        tracking = 1;
        set_en(1'b0);
        #2000 set_en(1'b1);
        #12000 set_en(1'b0);
        #2000;

        // cases reached
        section = "coverage";
        fewest_falls = falls_in_state[0];
        for (int state = 0; state <= RDY_EDGE + 1; state++) begin
            if (falls_in_state[state] == 0) fail($sformatf("en never fell %0d clkg edges after it rose", state));
            if (falls_in_state[state] < fewest_falls) fewest_falls = falls_in_state[state];
        end
        if (rises_with_edge == 0) fail("en never rose together with a clkg edge");
        $display("seq_tb: en fell in each of states 0 to %0d at least %0d times, rose with a clkg edge %0d times",
                 RDY_EDGE + 1, fewest_falls, rises_with_edge);

        // summary
        $display("seq_tb: %0d checks, %0d failures, %0d unknown outputs", checks, failures, unknown_outputs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("worst_rdy_delay_ns = %0.0f", worst_delay);
        $display("seq_tb done");
        $finish;
    end

endmodule
