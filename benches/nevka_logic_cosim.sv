`timescale 1ps/1ps

// nevka_logic as d_cosim connects it. The simulator's Icarus shim holds one 32-bit word a port, so no port is
// wider than 32 bits, and the trim codes leave as one port a bit position. In the deck each port's top bit
// comes first.
module nevka_logic_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic tm,
    input  logic cal_start,
    input  logic scan_en,
    input  logic scan_in,
    input  logic [31:1] decision,
    output logic scan_out,
    output logic cal_done,
    output logic [31:1] code_bit6,
    output logic [31:1] code_bit5,
    output logic [31:1] code_bit4,
    output logic [31:1] code_bit3,
    output logic [31:1] code_bit2,
    output logic [31:1] code_bit1,
    output logic [31:1] code_bit0
);

    logic scan_out_now, cal_done_now;
    logic [216:0] trim;
    logic [31:1] bits [7];

    nevka_logic logic_block (
        .clk(clk), .rst_n(rst_n), .tm(tm), .cal_start(cal_start), .scan_en(scan_en), .scan_in(scan_in),
        .decision(decision), .scan_out(scan_out_now), .cal_done(cal_done_now), .trim(trim)
    );

    always_comb
        for (int position = 1; position <= 31; position++)
            for (int bit_index = 0; bit_index < 7; bit_index++)
                bits[bit_index][position] = trim[7 * (position - 1) + bit_index];

    // a kit flip-flop's clock-to-output delay, which the behavioural registers lack
    assign #300 scan_out = scan_out_now;
    assign #300 cal_done = cal_done_now;
    assign #300 code_bit6 = bits[6];
    assign #300 code_bit5 = bits[5];
    assign #300 code_bit4 = bits[4];
    assign #300 code_bit3 = bits[3];
    assign #300 code_bit2 = bits[2];
    assign #300 code_bit1 = bits[1];
    assign #300 code_bit0 = bits[0];

endmodule
