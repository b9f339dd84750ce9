`timescale 1ns / 1ps

module ctrl_tb;

    localparam real HALF_PERIOD = 0.4;
    localparam real SETTLE = 0.1;
    localparam real PON_DELAY = 0.1;
    localparam real HOLD_OFF = 6.0;
    localparam real SAMPLE = 0.01;

    logic clk = 1'b0;
    logic clk_on = 1'b0;
    logic en = 1'b0;
    logic pon = 1'b0;
    logic amp_ok = 1'b0;
    logic bias_en;
    logic release_out;
    logic reference_bias_en;
    logic reference_release;

    int   failures = 0;
    int   disagreements = 0;
    int   comparisons = 0;
    realtime last_edge = -1.0;
    realtime last_pon_fall = -1.0;

    // synthesised cells under test, the rtl as reference
    ctrl_cells dut (
        .clk      (clk),
        .en       (en),
        .pon      (pon),
        .amp_ok   (amp_ok),
        .bias_en  (bias_en),
        .\release (release_out)
    );

    ctrl reference (
        .clk      (clk),
        .en       (en),
        .pon      (pon),
        .amp_ok   (amp_ok),
        .bias_en  (reference_bias_en),
        .\release (reference_release)
    );

    task automatic compare(input string when);
        #SAMPLE;
        comparisons++;
        if (release_out !== reference_release || bias_en !== reference_bias_en) begin
            disagreements++;
            $display("DIFFER at %0.3f ns after %s: release %b bias_en %b, rtl %b %b", $realtime, when,
                     release_out, bias_en, reference_release, reference_bias_en);
        end
    endtask

    always @(clk) compare("a clock edge");
    always @(en) compare("an en edge");
    always @(pon) compare("a pon edge");

    initial forever begin
        #HALF_PERIOD;
        clk = clk_on ? ~clk : 1'b0;
    end

    always @(posedge clk) last_edge = $realtime;

    // the bias: pon rises with en and falls a hold-off after en falls, unless en rises again
    always @(posedge en) #PON_DELAY if (en) pon = 1'b1;
    always @(negedge en) begin
        #HOLD_OFF;
        if (!en) begin
            pon = 1'b0;
            last_pon_fall = $realtime;
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s (en %b pon %b amp_ok %b bias_en %b release %b)",
                     $realtime, what, en, pon, amp_ok, bias_en, release_out);
        end
    endtask

    task automatic check_release(input bit expected, input string what);
        check(release_out === expected, what);
        check(bias_en === en, {what, ": bias_en follows en"});
    endtask

    // release moves only on a clock edge or when pon falls
    always @(release_out) begin
        if ($realtime != last_edge && $realtime != last_pon_fall)
            check(1'b0, "release changed away from a clock edge and from pon falling");
    end

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // en rises between edges; the reset and en synchronisers then take two edges
    task automatic enable();
        @(negedge clk);
        en = 1'b1;
        #SETTLE check_release(1'b0, "enable: release low");
        edges(2);
    endtask

    // en falls between edges: release falls at the third edge, F1 and F2 fill the synchroniser
    task automatic disable_in_run(input string what);
        @(negedge clk);
        en = 1'b0;
        edges(2);
        #SETTLE check_release(1'b1, {what, ": release still high after F2"});
        edges(1);
        #SETTLE check_release(1'b0, {what, ": release low after F3"});
    endtask

    task automatic power_down(input string what);
        wait (pon === 1'b0);
        #SETTLE check_release(1'b0, {what, ": release low in power-down"});
        amp_ok = 1'b0;
        edges(2);
    endtask

    // called right after the comparator's decision edge E0
    task automatic wake_from_decision(input string what);
        #SETTLE amp_ok = 1'b1;
        edges(1);
        #SETTLE check_release(1'b0, {what, ": low after E1"});
        edges(1);
        #SETTLE check_release(1'b1, {what, ": high after E2"});
        edges(4);
        #SETTLE check_release(1'b1, {what, ": stays high"});
    endtask

    task automatic stays_low(input int count, input string what);
        repeat (count) begin
            @(posedge clk);
            #SETTLE check_release(1'b0, what);
        end
    endtask

    initial begin
        #20000;
        $display("FAIL: watchdog after 20 us");
        $display("checks_failed = %0d", failures + 1);
        $display("comparisons = %0d", comparisons);
        $display("disagreements = %0d", disagreements);
        $display("failures = %0d", failures + 1 + disagreements);
        $finish;
    end

    initial begin
        #1 clk_on = 1'b1;
        edges(3);
        #SETTLE check_release(1'b0, "powered down with a clock");

        // normal wake, disable in RUN
        enable();
        edges(2);
        @(posedge clk);
        wake_from_decision("normal wake");
        disable_in_run("RUN");
        power_down("after RUN");

        // clock running long before amp_ok
        enable();
        edges(200);
        #SETTLE check_release(1'b0, "long wait");
        @(posedge clk);
        wake_from_decision("long wait");
        disable_in_run("RUN after a long wait");
        power_down("after a long wait");

        // amp_ok falls in COUNT, so the sequence goes back to WAIT
        enable();
        edges(3);
        #SETTLE amp_ok = 1'b1;
        edges(1);
        #SETTLE amp_ok = 1'b0;
        stays_low(10, "amp_ok drop: back in WAIT");
        @(posedge clk);
        wake_from_decision("wake after amp_ok drop");
        disable_in_run("RUN after amp_ok drop");
        power_down("after amp_ok drop");

        // en falls during the synchronisers
        @(negedge clk) en = 1'b1;
        edges(1);
        @(negedge clk) en = 1'b0;
        stays_low(3, "disable in the synchroniser");
        power_down("after a disable in the synchroniser");

        // en falls in WAIT; amp_ok rising after it may only count on en_sync up to F2
        enable();
        edges(2);
        stays_low(2, "WAIT before a disable");
        @(negedge clk) en = 1'b0;
        #SETTLE amp_ok = 1'b1;
        edges(2);
        stays_low(4, "disable in WAIT: low from F3");
        power_down("after a disable in WAIT");

        // en falls in COUNT: release may follow en_sync for the two edges of the synchroniser
        enable();
        edges(1);
        #SETTLE amp_ok = 1'b1;
        edges(1);
        @(negedge clk) en = 1'b0;
        edges(3);
        stays_low(4, "disable in COUNT: low from F3");
        power_down("after a disable in COUNT");

        // amp_ok stays high through a disable and the hold-off
        enable();
        edges(1);
        @(posedge clk);
        wake_from_decision("before a disable with amp_ok high");
        disable_in_run("RUN with amp_ok high");
        stays_low(5, "hold-off with amp_ok high");
        power_down("after the hold-off with amp_ok high");

        // en rises again inside the hold-off, amp_ok still high: a fresh count from WAIT
        enable();
        edges(1);
        @(posedge clk);
        wake_from_decision("before a re-enable");
        disable_in_run("RUN before a re-enable");
        edges(1);
        @(negedge clk) en = 1'b1;
        check(pon === 1'b1, "re-enable lands inside the hold-off");
        edges(2);
        #SETTLE check_release(1'b0, "re-enable: low after R2");
        edges(1);
        #SETTLE check_release(1'b0, "re-enable: low after R3");
        edges(1);
        #SETTLE check_release(1'b1, "re-enable: high after R4");
        disable_in_run("RUN after a re-enable");
        power_down("after a re-enable");

        // enable pulses of one to four clock periods from power-down, before any swing
        for (int periods = 1; periods <= 4; periods++) begin
            @(negedge clk) en = 1'b1;
            edges(periods);
            @(negedge clk) en = 1'b0;
            stays_low(4, $sformatf("enable pulse of %0d periods", periods));
            power_down($sformatf("after an enable pulse of %0d periods", periods));
        end

        // amp_ok already high when the reset is released
        amp_ok = 1'b1;
        enable();
        #SETTLE check_release(1'b0, "amp_ok at reset release: low after R2");
        edges(1);
        #SETTLE check_release(1'b0, "amp_ok at reset release: low after R3");
        edges(1);
        #SETTLE check_release(1'b1, "amp_ok at reset release: high after R4");
        disable_in_run("RUN from amp_ok at reset release");
        power_down("after amp_ok at reset release");

        // en falls in RUN with the clock stopped: pon clears release at the end of the hold-off
        enable();
        @(posedge clk);
        wake_from_decision("before the clock stops");
        clk_on = 1'b0;
        #2 en = 1'b0;
        #2 check_release(1'b1, "no clock: release holds until pon falls");
        wait (pon === 1'b0);
        #0.01 check_release(1'b0, "no clock: pon clears release");
        amp_ok = 1'b0;
        clk_on = 1'b1;
        edges(3);

        $display("checks_failed = %0d", failures);
        $display("comparisons = %0d", comparisons);
        $display("disagreements = %0d", disagreements);
        $display("failures = %0d", failures + disagreements);
        $finish;
    end

endmodule
