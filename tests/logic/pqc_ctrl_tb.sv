`timescale 1ns / 1ps

module pqc_ctrl_tb;

    localparam int READY_EDGES = 256;
    localparam int TOTAL_EDGES = 100000;
    localparam int MAX_PRINTED = 20;
    localparam real LOCKED_PERIOD = 62.5;
    localparam real FASTEST_START = 1000.0 / 21.0;
    localparam real SLOWEST_START = 1000.0 / 11.0;
    localparam real SETTLE = 0.2;
    localparam real GUARD = 1.0;

    logic clk;
    logic rst_n;
    logic en;
    wire  run_en;
    wire  ready;
    wire  clk_gated;

    pqc_ctrl dut (.clk, .rst_n, .en, .run_en, .ready, .clk_gated);

    int seed = 13;
    int checks = 0;
    int failures = 0;

    function automatic real uniform(real low, real high);
        int unsigned draw;
        draw = $random(seed);
        return low + (high - low) * (real'(draw) / 4294967296.0);
    endfunction

    function automatic int pick(int count);
        int unsigned draw;
        draw = $random(seed);
        return draw % count;
    endfunction

    task automatic fail(input string text);
        failures++;
        if (failures <= MAX_PRINTED)
            $display("fail at %0.3f ns: %s", $realtime, text);
    endtask

    task automatic check(input bit good, input string text);
        checks++;
        if (!good) fail(text);
    endtask

    // ring oscillator
    // the ring is forced low at once when run_en falls, as the real enable stage does, and starts again
    // from a new start frequency whenever run_en rises
    real period;
    real duty;
    real high_time;
    real low_time;
    real last_rise = -1.0;
    real last_fall = -1.0;
    real next_edge = -1.0;
    int  run_count = 0;
    int  rising_edges = 0;

    initial clk = 1'b0;

    always @(run_en) begin
        run_count++;
        if (run_en !== 1'b1) clk = 1'b0;
    end

    initial begin : ring
        int run;
        forever begin
            wait (run_en === 1'b1);
            run = run_count;
            period = uniform(FASTEST_START, SLOWEST_START);
            while (run == run_count) begin
                duty = uniform(0.46, 0.54);
                low_time = period * (1.0 - duty);
                next_edge = $realtime + low_time;
                #(low_time);
                if (run != run_count) break;
                high_time = period * duty;
                clk = 1'b1;
                next_edge = $realtime + high_time;
                #(high_time);
                if (run != run_count) break;
                clk = 1'b0;
                period = period + (LOCKED_PERIOD - period) * uniform(0.02, 0.08);
            end
        end
    end

    always @(posedge clk) begin
        last_rise = $realtime;
        rising_edges++;
    end

    always @(negedge clk) last_fall = $realtime;

    // reference model
    int model_release;
    bit model_seen;
    bit model_synced;
    int model_edges;
    bit model_ready;
    bit model_gate;
    bit model_hold;

    always @(negedge rst_n) begin
        model_release = 0;
        model_seen = 1'b0;
        model_synced = 1'b0;
        model_edges = 0;
        model_ready = 1'b0;
        model_gate = 1'b0;
        model_hold = 1'b0;
    end

    always @(posedge clk) if (rst_n === 1'b1) begin
        model_hold = model_synced | model_ready | model_gate;
        model_edges = model_synced ? model_edges + 1 : 0;
        model_ready = model_synced && model_edges >= READY_EDGES;
        if (model_release >= 2) begin
            model_synced = model_seen;
            model_seen = en;
        end else begin
            model_release++;
        end
    end

    always @(negedge clk) if (rst_n === 1'b1) model_gate = model_ready;

    // outputs against the model, shortly after every input change
    task automatic compare();
        bit expected_run;
        expected_run = rst_n & (en | model_hold);
        checks += 3;
        if (run_en !== expected_run)
            fail($sformatf("run_en is %b, the model has %b", run_en, expected_run));
        if (ready !== model_ready)
            fail($sformatf("ready is %b, the model has %b after %0d enabled edges", ready, model_ready, model_edges));
        if (clk_gated !== (clk & model_gate))
            fail($sformatf("clk_gated is %b, the model has %b", clk_gated, clk & model_gate));
    endtask

    always @(clk or en or rst_n) #(SETTLE) compare();

    // ready moves on a rising clock edge only
    real ready_rise = -1.0;
    real ready_fall = -1.0;
    int  ready_rises = 0;

    always @(posedge ready) begin
        ready_rise = $realtime;
        ready_rises++;
        check(clk === 1'b1 && last_rise == $realtime, "ready rose away from a rising clock edge");
        checks++;
        if (model_edges != READY_EDGES) fail($sformatf("ready rose after %0d enabled edges", model_edges));
    end

    always @(negedge ready) begin
        ready_fall = $realtime;
        if (rst_n === 1'b1)
            check(clk === 1'b1 && last_rise == $realtime, "ready fell away from a rising clock edge");
    end

    // gated clock pulses against the clock's own phases
    real gated_rise = -1.0;
    real gated_fall = -1.0;
    real gated_high;
    real gated_low;
    bit  gate_opened = 1'b0;

    always @(run_en) if (run_en === 1'b1) gate_opened = 1'b0;

    always @(posedge clk_gated) begin
        gate_opened = 1'b1;
        check(clk === 1'b1 && last_rise == $realtime, "clk_gated rose away from a rising clock edge");
        gated_low = $realtime - gated_fall;
        if (gated_fall >= 0.0 && gated_fall == last_fall && last_rise == $realtime) begin
            checks++;
            if (gated_low < low_time - 0.001)
                fail($sformatf("clk_gated low for %0.3f ns, the clock for %0.3f ns", gated_low, low_time));
        end
        gated_rise = $realtime;
    end

    // a fall before the first rise is the power-up value leaving X
    always @(negedge clk_gated) if (gated_rise >= 0.0) begin
        gated_fall = $realtime;
        gated_high = $realtime - gated_rise;
        check(clk === 1'b0 && last_fall == $realtime, "clk_gated fell away from a falling clock edge");
        if (rst_n === 1'b1) begin
            checks++;
            if (gated_high < high_time - 0.001)
                fail($sformatf("clk_gated high for %0.3f ns, the clock for %0.3f ns", gated_high, high_time));
        end
    end

    // stopping order on a fall of run_en
    int stops_after_ready = 0;

    always @(negedge run_en) begin
        if (rst_n === 1'b1) begin
            check(en === 1'b0, "run_en fell while en was high");
            check(ready === 1'b0 && (ready_rise < 0.0 || ready_fall > ready_rise) && ready_fall < $realtime,
                  "run_en fell before ready fell");
            if (gate_opened) begin
                check(clk_gated === 1'b0 && gated_fall > gated_rise && gated_fall < $realtime,
                      "run_en fell with the gate still open");
                stops_after_ready++;
            end
        end
    end

    // reset acts at once
    always @(negedge rst_n) begin
        #(0.001);
        check(run_en === 1'b0, "run_en still high after rst_n fell");
        check(ready === 1'b0, "ready still high after rst_n fell");
        check(clk_gated === 1'b0, "clk_gated still high after rst_n fell");
    end

    always @(run_en) if (rst_n === 1'b0) check(run_en === 1'b0, "run_en rose with rst_n low");

    // stimulus
    int  en_falls_gate_open = 0;
    int  resets_with_en = 0;

    task automatic away_from_edges();
        while (run_en === 1'b1 && ($realtime - last_rise < GUARD || $realtime - last_fall < GUARD
                                   || (next_edge > $realtime && next_edge - $realtime < GUARD)))
            #(GUARD);
    endtask

    task automatic set_en(input bit value);
        away_from_edges();
        if (en === 1'b1 && value == 1'b0 && clk === 1'b1 && clk_gated === 1'b1) en_falls_gate_open++;
        en = value;
    endtask

    task automatic set_rst_n(input bit value);
        away_from_edges();
        if (value == 1'b0 && en === 1'b1) resets_with_en++;
        rst_n = value;
    endtask

    initial begin
        rst_n = 1'b0;
        en = pick(2);
        #(uniform(100.0, 1000.0));
        set_rst_n(1'b1);

        while (rising_edges < TOTAL_EDGES) begin
            case (pick(10))
                0, 1, 2, 3: begin
                    set_en(1'b1);
                    #(uniform(100.0, 25000.0));
                end
                4, 5, 6: begin
                    set_en(1'b0);
                    #(uniform(20.0, 2000.0));
                end
                7, 8: begin
                    set_en(!en);
                    #(uniform(5.0, 200.0));
                    set_en(!en);
                    #(uniform(5.0, 500.0));
                end
                9: begin
                    set_rst_n(1'b0);
                    #(uniform(5.0, 1000.0));
                    if (pick(2)) set_en(!en);
                    #(uniform(5.0, 500.0));
                    set_rst_n(1'b1);
                    #(uniform(5.0, 500.0));
                end
            endcase
        end

        // coverage
        check(ready_rises > 0, "ready never rose");
        check(stops_after_ready > 0, "the loop never stopped after the gate had opened");
        check(en_falls_gate_open > 0, "en never fell in a high phase of an open gate");
        check(resets_with_en > 0, "rst_n never fell with en high");

        $display("edges = %0d", rising_edges);
        $display("ready_rises = %0d", ready_rises);
        $display("stops_after_ready = %0d", stops_after_ready);
        $display("en_falls_gate_open = %0d", en_falls_gate_open);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
