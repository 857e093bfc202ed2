`timescale 1ns / 1ps

// one power-up: RST_N low from time zero, EN at its given level
module power_up #(parameter bit EN_AT_START = 1'b0);

    localparam real HALF_PERIOD = 31.25;
    localparam int  RUN_EDGES = 300;

    logic clk;
    logic rst_n;
    logic en;
    wire  run_en;
    wire  ready;
    wire  clk_gated;

    pqc_ctrl dut (.clk, .rst_n, .en, .run_en, .ready, .clk_gated);

    int samples = 0;
    int unknown = 0;
    int edges = 0;
    bit done = 1'b0;

    // a clock that never starts must not hang the test
    task automatic run_until(input int count);
        real limit;
        limit = $realtime + 4.0 * count * HALF_PERIOD;
        while (edges < count && $realtime < limit) #(HALF_PERIOD);
    endtask

    task automatic sample(input string moment);
        samples++;
        if ($isunknown(run_en) || $isunknown(ready) || $isunknown(clk_gated)) begin
            unknown += $isunknown(run_en) + $isunknown(ready) + $isunknown(clk_gated);
            $display("unknown output at %0.3f ns, en %b at start, %s: run_en %b ready %b clk_gated %b",
                     $realtime, EN_AT_START, moment, run_en, ready, clk_gated);
        end
    endtask

    // ring, stopped low while run_en is low
    initial begin
        clk = 1'b0;
        forever begin
            wait (run_en === 1'b1);
            while (run_en === 1'b1) begin
                #(HALF_PERIOD) clk = run_en === 1'b1;
                #(HALF_PERIOD) clk = 1'b0;
            end
        end
    end

    always @(clk) if (!done) begin
        #(0.1);
        edges++;
        sample("after a clock edge");
    end

    initial begin
        rst_n = 1'b0;
        en = EN_AT_START;
        #(100.0) sample("in reset");
        #(400.0) rst_n = 1'b1;
        #(0.1) sample("after reset release");

        if (!EN_AT_START) begin
            #(500.0) sample("enable low, clock stopped");
            en = 1'b1;
        end

        run_until(2 * RUN_EDGES);
        en = 1'b0;
        #(2000.0) sample("after enable fell");

        // reset while running with EN high
        en = 1'b1;
        run_until(4 * RUN_EDGES);
        rst_n = 1'b0;
        #(0.1) sample("reset while running");
        #(300.0) rst_n = 1'b1;
        #(0.1) sample("after the second release");
        run_until(6 * RUN_EDGES);
        done = 1'b1;
    end

endmodule

module pqc_ctrl_reset_tb;

    power_up #(.EN_AT_START(1'b0)) enable_low ();
    power_up #(.EN_AT_START(1'b1)) enable_high ();

    initial begin
        wait (enable_low.done && enable_high.done);
        $display("reset_samples = %0d", enable_low.samples + enable_high.samples);
        $display("reset_edges = %0d", enable_low.edges + enable_high.edges);
        $display("unknown_outputs = %0d", enable_low.unknown + enable_high.unknown);
        $finish(0);
    end

endmodule
