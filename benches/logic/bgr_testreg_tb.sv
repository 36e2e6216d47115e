// Test register testbench
`timescale 1ns / 1ps

module bgr_testreg_tb;

    localparam logic [7:0] KEY = 8'hA5;
    localparam real TCLK_NS = 100.0;
    localparam real TLOAD_NS = 200.0;

    logic rst_n = 1'bx, tclk = 1'b0, tdi = 1'b0, tload = 1'b0;
    wire sel_vbe, sel_ptat, sel_vref, comp_off;
    int failures = 0;
    int x_after_reset = 0;

    bgr_testreg #(.KEY(KEY)) dut (
        .rst_n(rst_n), .tclk(tclk), .tdi(tdi), .tload(tload),
        .sel_vbe(sel_vbe), .sel_ptat(sel_ptat), .sel_vref(sel_vref), .comp_off(comp_off)
    );

    // Flag two gates closed together, or any gate closed while tload is high
    always @(sel_vbe, sel_ptat, sel_vref, tload) begin
        #0;
        if (int'(sel_vbe) + int'(sel_ptat) + int'(sel_vref) > 1) fail("two selects on at once");
        if (tload === 1'b1 && (sel_vbe || sel_ptat || sel_vref)) fail("a select on while tload is high");
    end

    // Count rising edges of each select, to catch a gate that closes again after the falling edge
    int rises [3];
    always @(posedge sel_vbe) rises[0]++;
    always @(posedge sel_ptat) rises[1]++;
    always @(posedge sel_vref) rises[2]++;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    task automatic clock_bit(input logic value);
        tdi = value;
        #(TCLK_NS / 2) tclk = 1'b1;
        #(TCLK_NS / 2) tclk = 1'b0;
    endtask

    // Shift the first bits of a word, first bit first
    task automatic shift_word(input logic [7:0] key, input logic [1:0] select, input logic comp,
                              input int bits = 11);
        logic [10:0] word;
        word = {key, select, comp};
        for (int i = 10; i > 10 - bits; i--) clock_bit(i >= 0 ? word[i] : 1'b0);
    endtask

    // Pulse tload with tclk stopped
    task automatic load();
        #(TCLK_NS) tload = 1'b1;
        #0;
        if (sel_vbe || sel_ptat || sel_vref) fail("rising tload left a gate closed");
        #(TLOAD_NS) tload = 1'b0;
        #(TCLK_NS);
    endtask

    task automatic expect_state(input string name, input logic [2:0] selects, input logic comp);
        if ({sel_vbe, sel_ptat, sel_vref} !== selects || comp_off !== comp) begin
            fail($sformatf("%s: selects %b comp_off %b, expected %b and %b", name,
                           {sel_vbe, sel_ptat, sel_vref}, comp_off, selects, comp));
        end else begin
            $display("pass: %s", name);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [3:0] outputs;
        int unknown;
        outputs = {sel_vbe, sel_ptat, sel_vref, comp_off};
        unknown = 0;
        for (int i = 0; i < 4; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        if (unknown) $display("FAIL at %0t: %0d unknown outputs %s", $time, unknown, when);
        x_after_reset += unknown;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset with the other inputs unknown, then released
        tclk = 1'bx; tdi = 1'bx; tload = 1'bx;
        #1 rst_n = 1'b0;
        #49;
        count_unknown("in reset with unknown inputs");
        tclk = 1'b0; tdi = 1'b0; tload = 1'b0;
        #50;
        count_unknown("in reset");
        rst_n = 1'b1;
        #(TCLK_NS);
        count_unknown("after reset");
        expect_state("reset clears every select and comp_off", 3'b000, 1'b0);

        // Each select in turn, loaded with tclk stopped
        shift_word(KEY, 2'd1, 1'b0); load(); expect_state("vbe selected", 3'b100, 1'b0);
        shift_word(KEY, 2'd2, 1'b0); load(); expect_state("ptat selected", 3'b010, 1'b0);
        shift_word(KEY, 2'd3, 1'b1); load(); expect_state("vref selected, comp_off set", 3'b001, 1'b1);
        if (rises[0] != 1 || rises[1] != 1 || rises[2] != 1)
            fail($sformatf("select rises %0d %0d %0d, expected one each", rises[0], rises[1], rises[2]));

        // A wrong key deselects and keeps comp_off
        shift_word(KEY ^ 8'h10, 2'd1, 1'b0); load(); expect_state("wrong key", 3'b000, 1'b1);

        // A short and a long word are rejected
        shift_word(KEY, 2'd2, 1'b0); load(); expect_state("ptat again", 3'b010, 1'b0);
        shift_word(KEY, 2'd1, 1'b0, 10); load(); expect_state("short word", 3'b000, 1'b0);
        clock_bit(1'b0); shift_word(KEY, 2'd1, 1'b0); load(); expect_state("long word", 3'b000, 1'b0);

        // Reset in the middle of a word clears the outputs at once, and the next word loads
        shift_word(KEY, 2'd3, 1'b1); load(); expect_state("vref before reset", 3'b001, 1'b1);
        shift_word(KEY, 2'd1, 1'b0, 5);
        rst_n = 1'b0;
        #1;
        expect_state("reset in mid-shift", 3'b000, 1'b0);
        count_unknown("in a reset during a word");
        #(TCLK_NS) rst_n = 1'b1;
        #(TCLK_NS);
        shift_word(KEY, 2'd2, 1'b0); load(); expect_state("word after reset in mid-shift", 3'b010, 1'b0);

        // tclk edges while tload is high do not corrupt the loaded word
        shift_word(KEY, 2'd1, 1'b1);
        #(TCLK_NS) tload = 1'b1;
        clock_bit(1'b1); clock_bit(1'b0);
        tload = 1'b0;
        #(TCLK_NS);
        expect_state("tclk while tload is high", 3'b100, 1'b1);

        // Back to nothing selected, comp_off cleared
        shift_word(KEY, 2'd0, 1'b0); load(); expect_state("deselected", 3'b000, 1'b0);

        $display("failures = %0d", failures);
        $display("x_after_reset = %0d", x_after_reset);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #1ms;
        $display("FAIL: watchdog");
        $display("failures = %0d", failures + 1);
        $display("x_after_reset = %0d", x_after_reset);
        $finish;
    end

endmodule
