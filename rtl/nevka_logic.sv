module nevka_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic tm,
    input  logic cal_start,
    input  logic scan_en,
    input  logic scan_in,
    input  logic [31:1] decision,
    output logic scan_out,
    output logic cal_done,
    output logic [216:0] trim
);

    logic tm_synchronised;
    logic start_synchronised;
    logic start_history;
    logic start;
    logic running;
    logic restart;
    logic decide;
    logic [2:0] bit_index;
    logic [31:1] keep;
    logic clock_enable;
    logic gated_clock;

    // mode inputs, on the free-running clock
    nevka_synchroniser #(.RESET(1'b0)) tm_synchroniser (
        .clk(clk), .rst_n(rst_n), .in(tm), .out(tm_synchronised)
    );

    // the start path resets to 1, so a CAL_START held high through RST_N is not an edge
    nevka_synchroniser #(.RESET(1'b1)) start_synchroniser (
        .clk(clk), .rst_n(rst_n), .in(cal_start), .out(start_synchronised)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            start_history <= 1'b1;
        else
            start_history <= start_synchronised;

    assign start = start_synchronised && !start_history && tm_synchronised;

    // clock gate
    assign clock_enable = tm_synchronised || scan_en || running;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE(clock_enable), .CLK(clk), .GCLK(gated_clock)
    );

    // controller and trim chain
    nevka_calibration controller (
        .clk(gated_clock), .rst_n(rst_n), .start(start), .tm(tm_synchronised), .scan_en(scan_en),
        .decision(decision), .running(running), .done(cal_done), .restart(restart), .decide(decide),
        .bit_index(bit_index), .keep(keep)
    );

    nevka_trim_chain chain (
        .clk(gated_clock), .rst_n(rst_n), .shift(scan_en), .scan_in(scan_in), .restart(restart), .decide(decide),
        .bit_index(bit_index), .keep(keep), .trim(trim)
    );

    assign scan_out = trim[216];

endmodule
