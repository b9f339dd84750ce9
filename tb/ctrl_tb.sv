`timescale 1ns / 1ps

module ctrl_tb;

    localparam real HALF_PERIOD = 0.4;
    localparam real SETTLE = 0.1;

    logic clk = 1'b0;
    logic clk_on = 1'b0;
    logic en;
    logic amp_ok;
    logic bias_en;
    logic release_out;
    logic ready;

    int   failures = 0;
    realtime last_edge = -1.0;

    ctrl dut (
        .clk      (clk),
        .en       (en),
        .amp_ok   (amp_ok),
        .bias_en  (bias_en),
        .\release (release_out),
        .ready    (ready)
    );

    initial forever begin
        #HALF_PERIOD;
        clk = clk_on ? ~clk : 1'b0;
    end

    always @(posedge clk) last_edge = $realtime;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (en %b amp_ok %b bias_en %b release %b ready %b)",
                     $realtime, what, en, amp_ok, bias_en, release_out, ready);
        end
    endtask

    task automatic check_outputs(input bit expected, input string what);
        check(release_out === expected && ready === expected, what);
        check(bias_en === en, {what, ": bias_en follows en"});
    endtask

    // outputs move only on a clock edge or on the reset
    always @(release_out or ready) begin
        if (en === 1'b1 && $realtime != last_edge)
            check(1'b0, "output changed away from a clock edge");
    end

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // en rises between edges, then the synchroniser takes two edges (R1, R2)
    task automatic enable();
        @(negedge clk);
        en = 1'b1;
        #SETTLE check_outputs(1'b0, "enable: outputs low");
        edges(2);
    endtask

    task automatic disable_now(input string state);
        #(SETTLE);
        en = 1'b0;
        #0.01 check_outputs(1'b0, {"en falls in ", state, ": outputs drop at once"});
    endtask

    // called right after the comparator's decision edge E0
    task automatic wake_from_decision(input string what);
        #SETTLE amp_ok = 1'b1;
        edges(1);
        #SETTLE check_outputs(1'b0, {what, ": low after E1"});
        edges(1);
        #SETTLE check_outputs(1'b0, {what, ": low after E2"});
        edges(1);
        #SETTLE check_outputs(1'b1, {what, ": high after E3"});
        edges(4);
        #SETTLE check_outputs(1'b1, {what, ": stays high"});
    endtask

    initial begin
        #20000;
        $display("FAIL: watchdog after 20 us");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        en = 1'b0;
        amp_ok = 1'b0;
        #1 clk_on = 1'b1;
        edges(3);
        #SETTLE check_outputs(1'b0, "disabled with a clock");

        // normal wake
        enable();
        edges(2);
        wake_from_decision("normal wake");
        disable_now("RUN");
        amp_ok = 1'b0;
        edges(3);

        // clock running long before amp_ok
        enable();
        edges(200);
        #SETTLE check_outputs(1'b0, "long wait");
        @(posedge clk);
        wake_from_decision("long wait");
        disable_now("RUN");
        amp_ok = 1'b0;
        edges(2);

        // amp_ok falls before E2, so the flop is low in COUNT
        enable();
        edges(3);
        #SETTLE amp_ok = 1'b1;
        edges(1);
        #SETTLE amp_ok = 1'b0;
        edges(1);
        #SETTLE check_outputs(1'b0, "amp_ok drop: low after E2");
        edges(1);
        #SETTLE check_outputs(1'b0, "amp_ok drop: low after E3");
        edges(10);
        #SETTLE check_outputs(1'b0, "amp_ok drop: back in WAIT");
        @(posedge clk);
        wake_from_decision("wake after amp_ok drop");
        disable_now("RUN");
        amp_ok = 1'b0;
        edges(2);

        // en falls during the synchroniser, in WAIT and in COUNT, then a clean wake from WAIT
        @(negedge clk) en = 1'b1;
        edges(1);
        disable_now("the synchroniser");
        edges(2);
        enable();
        edges(2);
        disable_now("WAIT");
        edges(2);
        enable();
        edges(1);
        #SETTLE amp_ok = 1'b1;
        edges(2);
        disable_now("COUNT");
        amp_ok = 1'b0;
        edges(2);
        enable();
        edges(20);
        #SETTLE check_outputs(1'b0, "after a disable in COUNT: WAIT");
        @(posedge clk);
        wake_from_decision("after a disable in COUNT");

        // en falls in RUN with the clock stopped
        clk_on = 1'b0;
        #2 disable_now("RUN with no clock");
        #2 check_outputs(1'b0, "RUN with no clock: stays low");
        amp_ok = 1'b0;
        clk_on = 1'b1;
        edges(3);

        // re-enable right after a disable, amp_ok still high from the last wake
        enable();
        edges(1);
        wake_from_decision("before the short disable");
        en = 1'b0;
        #0.01 check_outputs(1'b0, "short disable: outputs drop at once");
        #0.2 en = 1'b1;
        @(posedge clk);
        #SETTLE check_outputs(1'b0, "short disable: low after R1");
        edges(1);
        #SETTLE check_outputs(1'b0, "short disable: low after R2");
        edges(2);
        #SETTLE check_outputs(1'b0, "short disable: low after R4");
        edges(1);
        #SETTLE check_outputs(1'b1, "short disable: high after R5");
        disable_now("RUN");
        amp_ok = 1'b0;
        edges(3);

        // amp_ok already high when the reset is released: R2 counts as the decision
        amp_ok = 1'b1;
        enable();
        #SETTLE check_outputs(1'b0, "amp_ok at reset release: low after R2");
        edges(1);
        #SETTLE check_outputs(1'b0, "amp_ok at reset release: low after R3");
        edges(1);
        #SETTLE check_outputs(1'b0, "amp_ok at reset release: low after R4");
        edges(1);
        #SETTLE check_outputs(1'b1, "amp_ok at reset release: high after R5");
        disable_now("RUN");

        edges(2);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
