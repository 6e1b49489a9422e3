`timescale 1ns / 1ps

module nevka (
`ifdef USE_POWER_PINS
    inout  wire       VDD,
    inout  wire       VSS,
`endif
    input  wire       VIN,
    input  wire       VREFP,
    input  wire       VREFN,
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       TM,
    input  wire       CAL_START,
    input  wire       SCAN_EN,
    input  wire       SCAN_IN,
    output wire       SCAN_OUT,
    output wire [4:0] D,
    output wire       CAL_DONE
);

    parameter integer OFFSET_SEED = 1;
    parameter real OFFSET_SIGMA = 6.5e-3;
    parameter real STEP_BOTTOM = 1.1e-3;
    parameter real STEP_TOP = 2.0e-3;
    parameter real DECISION_DELAY = 1.5;

    // analog levels in volts, which a testbench sets (dut.vin = 1.2) because the pins only connect. It may also
    // overwrite offset[k] and step[k] after time 0
    real vin = 1.2;
    real vrefp = 1.6;
    real vrefn = 0.8;
    real offset [1:31];
    real step [1:31];

    wire powered;
    wire [216:0] trim;
    wire scan_out;
    wire cal_done;
    reg [31:1] decision;
    reg [4:0] code;
    integer seed;
    integer position;

`ifdef USE_POWER_PINS
    assign powered = VDD === 1'b1 && VSS === 1'b0;

    // the RTL places the kit clock gate without supply pins, so they are forced to the macro's own here. Left open,
    // the gate's power-aware model holds its output at x
    initial begin
        force calibration.clock_gate.VPWR = VDD;
        force calibration.clock_gate.VGND = VSS;
        force calibration.clock_gate.VPB = VDD;
        force calibration.clock_gate.VNB = VSS;
    end
`else
    assign powered = 1'b1;
`endif

    // comparator array
    initial begin
        seed = OFFSET_SEED;
        for (position = 1; position <= 31; position = position + 1) begin
            offset[position] = $dist_normal(seed, 0, 1000000) * 1.0e-6 * OFFSET_SIGMA;
            step[position] = STEP_BOTTOM + (STEP_TOP - STEP_BOTTOM) * (position - 1) / 30.0;
        end
    end

    function automatic real tap(input integer index);
        tap = vrefn + (vrefp - vrefn) * index / 32.0;
    endfunction

    // transition level above the tap
    function automatic real level(input integer index);
        level = offset[index] + (trim[7 * (index - 1) +: 7] - 64.0) * step[index];
    endfunction

    // in test mode both inputs sit on the tap, so only the sign of the level remains
    function automatic decide(input integer index);
        if (!powered || ^trim[7 * (index - 1) +: 7] === 1'bx)
            decide = 1'bx;
        else if (TM === 1'b1)
            decide = level(index) < 0.0;
        else if (TM === 1'b0)
            decide = vin > tap(index) + level(index);
        else
            decide = 1'bx;
    endfunction

    always @(posedge CLK) begin : sample
        reg [31:1] next;
        integer index;
        for (index = 1; index <= 31; index = index + 1)
            next[index] = decide(index);
        decision <= #(DECISION_DELAY) next;
    end

    // encoder: majority of three, top of the ones, OR trees
    function automatic [4:0] encode(input [31:1] thermometer);
        reg [32:0] extended;
        reg [32:0] corrected;
        integer index;
        begin
            extended = {1'b0, thermometer, 1'b1};
            corrected = 33'b0;
            for (index = 1; index <= 31; index = index + 1)
                corrected[index] = extended[index - 1] & extended[index] | extended[index - 1] & extended[index + 1] |
                                   extended[index] & extended[index + 1];
            encode = 5'd0;
            for (index = 1; index <= 31; index = index + 1)
                if (corrected[index] && !corrected[index + 1])
                    encode = encode | index[4:0];
            if (^thermometer === 1'bx)
                encode = 5'bx;
        end
    endfunction

    // output register, one clock after the sample
    always @(posedge CLK)
        code <= powered ? encode(decision) : 5'bx;

    nevka_logic calibration (
        .clk(CLK), .rst_n(RST_N), .tm(TM), .cal_start(CAL_START), .scan_en(SCAN_EN), .scan_in(SCAN_IN),
        .decision(decision), .scan_out(scan_out), .cal_done(cal_done), .trim(trim)
    );

    assign D = powered ? code : 5'bx;
    assign SCAN_OUT = powered ? scan_out : 1'bx;
    assign CAL_DONE = powered ? cal_done : 1'bx;

endmodule
