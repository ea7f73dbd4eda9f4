// Self-checking bench of kedlo_cal around the LO model
`timescale 1ps/1fs

module kedlo_cal_tb;
    real ref_mhz = 283.333;
    logic ref_clk = 1'b0;
    logic rst_n;
    logic cal_en = 1'b0;
    logic band = 1'b1;
    logic stopped = 1'b0;
    logic [5:0] code_preset = 6'd28;

    wire [5:0] code;
    wire inj_en, div_en, div_out, locked;
    wire [8:0] count;

    int failures = 0;
    int reset_unknown = 0;

    always #(0.5e6 / ref_mhz) ref_clk = ~ref_clk;

    kedlo_cal dut (
        .clk_ref(ref_clk),
        .clk_div(div_out),
        .rst_n(rst_n),
        .cal_en(cal_en),
        .code_preset(code_preset),
        .code(code),
        .inj_en(inj_en),
        .div_en(div_en),
        .count(count)
    );

    kedlo_lo_model lo (
        .ref_clk(ref_clk),
        .band(band),
        .code(code),
        .inj_en(inj_en),
        .div_en(div_en),
        .stopped(stopped),
        .div_out(div_out),
        .locked(locked)
    );

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s (code %0d count %0d inj_en %b div_en %b)",
                     $time, what, code, count, inj_en, div_en);
        end
    endtask

    task automatic ref_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    task automatic restart(input logic [5:0] preset);
        cal_en = 1'b0;
        stopped = 1'b0;
        code_preset = preset;
        rst_n = 1'b0;
        ref_cycles(3);
        rst_n = 1'b1;
        ref_cycles(6);
        check(code == preset, "code_preset loaded after reset with cal_en low");
    endtask

    // cycle number of the open window
    task automatic wait_window_cycle(input int cycle);
        wait (dut.state == dut.WINDOW && dut.cycle == 8'(cycle));
        @(negedge ref_clk);
    endtask

    task automatic expect_locked_within(input int cycles, input string what);
        int waited = 0;
        while ((div_en || !inj_en) && waited < cycles) begin
            ref_cycles(1);
            waited++;
        end
        check(!div_en && inj_en, what);
    endtask

    // a wait that never ends is a failure, not a hang
    initial begin
        #100e6;
        $display("FAIL: watchdog at %0t ps", $time);
        $display("reset_unknown = %0d", reset_unknown);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    int previous_code;
    int distance_before, distance_after;

    initial begin
        // reset from an unknown state, clocks running
        #100 rst_n = 1'b0;
        #1000;
        reset_unknown = $countones({$isunknown(code), $isunknown(inj_en), $isunknown(div_en),
                                    $isunknown(count)});
        check(reset_unknown == 0, "no unknown output in reset");
        check(inj_en && !div_en, "locked mode in reset");
        rst_n = 1'b1;
        ref_cycles(6);
        check(code == 6'd28, "preset loaded after reset");

        // settling in one 7.2 us slot from above the dead band
        cal_en = 1'b1;
        #7.2e6;
        cal_en = 1'b0;
        expect_locked_within(40, "locked mode after the slot");
        check(count >= 190 && count <= 194, "count in the dead band after one slot");
        check(locked, "model locks after calibration");

        // from below the dead band
        restart(6'd22);
        cal_en = 1'b1;
        #7.2e6;
        cal_en = 1'b0;
        expect_locked_within(40, "locked mode after the slot from below");
        check(count >= 190 && count <= 194, "count in the dead band from below");

        // cal_en falling mid-window discards the partial count
        for (int trial = 0; trial < 3; trial++) begin
            int cut;
            cut = (trial == 0) ? 1 : (trial == 1) ? 128 : 255;
            restart(6'd30);
            cal_en = 1'b1;
            wait_window_cycle(cut);
            cal_en = 1'b0;
            check(div_en, "div_en held through the handshake");
            expect_locked_within(40, "locked mode after a cut window");
            if (cut < 254) begin
                check(code == 6'd30, "code unchanged by a cut window");
                check(count == 9'd0, "cut window leaves the count as it was");
            end else begin
                // cal_en reaches the logic two cycles late, after the window has closed
                check(code == 6'd29, "a window closed before cal_en is seen steps once");
                check(count > 194 && count < 205, "a window closed before cal_en is seen keeps its count");
            end
        end

        // cal_en falling in the handshake keeps the finished window
        restart(6'd30);
        cal_en = 1'b1;
        wait (dut.state == dut.HANDSHAKE);
        @(negedge ref_clk);
        cal_en = 1'b0;
        expect_locked_within(40, "locked mode after a cut handshake");
        check(code == 6'd29, "finished window steps the code once");

        // two successive slots keep stepping the same way
        restart(6'd45);
        for (int slot = 0; slot < 2; slot++) begin
            previous_code = code;
            cal_en = 1'b1;
            #7.2e6;
            cal_en = 1'b0;
            expect_locked_within(40, "locked mode between slots");
            check(code < previous_code, "each slot steps down from far above");
            check(previous_code - code <= 7, "at most seven windows in a slot at 283 MHz");
            #2.0e6;
        end

        // a stopped ring reads count 0 and steps up
        restart(6'd20);
        stopped = 1'b1;
        cal_en = 1'b1;
        wait (dut.state == dut.HANDSHAKE);
        wait (dut.state != dut.HANDSHAKE);
        @(negedge ref_clk);
        check(code == 6'd21, "stopped ring steps the code up");
        check(count == 9'd0, "stopped ring reads count 0");
        cal_en = 1'b0;
        expect_locked_within(40, "no hang with a stopped ring");

        // saturation at 63
        restart(6'd63);
        stopped = 1'b1;
        cal_en = 1'b1;
        wait (dut.state == dut.HANDSHAKE);
        wait (dut.state != dut.HANDSHAKE);
        @(negedge ref_clk);
        check(code == 6'd63, "code saturates at 63");
        cal_en = 1'b0;
        expect_locked_within(40, "locked mode after saturation");

        // saturation at 0, low band far above the reference
        band = 1'b0;
        ref_mhz = 100.0;
        restart(6'd1);
        cal_en = 1'b1;
        #7.2e6;
        cal_en = 1'b0;
        expect_locked_within(40, "locked mode at code 0");
        check(code == 6'd0, "code saturates at 0");

        // clock gated once idle
        ref_cycles(4);
        check(!dut.enable_latched, "reference clock gated while idle");

        $display("reset_unknown = %0d", reset_unknown);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
