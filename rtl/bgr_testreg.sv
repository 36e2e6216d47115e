// Bandgap serial test register
`timescale 1ns / 1ps

module bgr_testreg #(
    parameter logic [7:0] KEY = 8'hA5
) (
    input  logic rst_n,
    input  logic tclk,
    input  logic tdi,
    input  logic tload,
    output logic sel_vbe,
    output logic sel_ptat,
    output logic sel_vref,
    output logic comp_off
);

    // word, first bit first: key[7:0], select[1:0] (0 none, 1 vbe, 2 ptat, 3 vref), comp_off
    localparam int WORD_BITS = 11;

    logic [WORD_BITS-1:0] shift;
    logic [3:0] count;
    logic fresh;
    logic [1:0] pending_select, select;
    logic pending_comp_off, word_ok;

    // Mark the next tclk as the first bit of a new word. tload sets the mark while high, so the
    // word in the shift register stays intact for the load edges and no tclk is needed after them.
    logic mark;
    assign mark = tload || !rst_n;

    always_ff @(posedge tclk or posedge mark) begin
        if (mark) fresh <= 1'b1;
        else fresh <= 1'b0;
    end

    // Shift on rising tclk and count the bits, saturating above one word
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            count <= '0;
        end else if (fresh) begin
            shift <= {{(WORD_BITS - 1){1'b0}}, tdi};
            count <= 4'd1;
        end else begin
            shift <= {shift[WORD_BITS-2:0], tdi};
            if (count != 4'd15) count <= count + 4'd1;
        end
    end

    // Take the word at rising tload, if it is exactly one word long and its key matches
    assign word_ok = (count == 4'(WORD_BITS)) && (shift[WORD_BITS-1 -: 8] == KEY);

    always_ff @(posedge tload or negedge rst_n) begin
        if (!rst_n) begin
            pending_select <= 2'd0;
            pending_comp_off <= 1'b0;
        end else if (word_ok) begin
            pending_select <= shift[2:1];
            pending_comp_off <= shift[0];
        end else begin
            // A rejected word deselects and keeps comp_off
            pending_select <= 2'd0;
            pending_comp_off <= comp_off;
        end
    end

    // Apply at falling tload
    always_ff @(negedge tload or negedge rst_n) begin
        if (!rst_n) begin
            select <= 2'd0;
            comp_off <= 1'b0;
        end else begin
            select <= pending_select;
            comp_off <= pending_comp_off;
        end
    end

    // Gates are open in reset, while tload is high, and until the applied select equals the
    // pending one, so the old select never closes again after the falling edge
    logic gates_on;
    assign gates_on = rst_n && !tload && (select == pending_select);

    assign sel_vbe = gates_on && (select == 2'd1);
    assign sel_ptat = gates_on && (select == 2'd2);
    assign sel_vref = gates_on && (select == 2'd3);

endmodule
