`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic clk;
    logic en;
    logic pon;
    logic amp_ok;
    wire  bias_en;
    wire  release_out;

    int unknown = 0;

    ctrl dut (
        .clk      (clk),
        .en       (en),
        .pon      (pon),
        .amp_ok   (amp_ok),
        .bias_en  (bias_en),
        .\release (release_out)
    );

    task automatic count_unknown(input string when);
        if ($isunknown(bias_en)) begin unknown++; $display("UNKNOWN %s: bias_en = %b", when, bias_en); end
        if ($isunknown(release_out)) begin unknown++; $display("UNKNOWN %s: release = %b", when, release_out); end
    endtask

    // pon and en low from time zero and never a clock edge
    initial begin
        clk = 1'b0;
        en = 1'b0;
        pon = 1'b0;
        amp_ok = 1'b0;
        #3 count_unknown("amp_ok low");
        amp_ok = 1'b1;
        #3 count_unknown("amp_ok high");
        en = 1'b1;
        #3 count_unknown("en high, pon low");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
