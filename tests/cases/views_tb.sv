`timescale 1ns / 1ps

module views_tb;

    localparam real PERIOD = 5.0;
    localparam real INPUT_DELAY = 1.0;
    localparam int POSITIONS = 31;
    localparam int BITS = 7;
    localparam int TRIM_BITS = POSITIONS * BITS;
    localparam int RESET_CODE = 64;
    localparam int CAL_CLOCKS = 73;
    localparam int CAL_MARGIN = 3;
    localparam real VREFP = 1.6;
    localparam real VREFN = 0.8;
    localparam real LSB = (VREFP - VREFN) / 32;
    localparam int RAMP_SAMPLES = 4 * 33;

    logic clk = 1'b0;
    logic rst_n;
    logic tm = 1'b0;
    logic cal_start = 1'b0;
    logic scan_en = 1'b0;
    logic scan_bit = 1'b0;
    logic scan_loop = 1'b0;
    logic supply = 1'b1;
    wire scan_in;
    wire scan_out;
    wire cal_done;
    wire [4:0] code;
    wire vin;
    wire vrefp;
    wire vrefn;

    assign scan_in = scan_loop ? scan_out : scan_bit;

`ifdef USE_POWER_PINS
    wire vdd = supply;
    wire vss = 1'b0;
`endif

    nevka dut (
`ifdef USE_POWER_PINS
        .VDD(vdd), .VSS(vss),
`endif
        .VIN(vin), .VREFP(vrefp), .VREFN(vrefn), .CLK(clk), .RST_N(rst_n), .TM(tm), .CAL_START(cal_start),
        .SCAN_EN(scan_en), .SCAN_IN(scan_in), .SCAN_OUT(scan_out), .D(code), .CAL_DONE(cal_done)
    );

    int edge_count = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit watching = 1'b0;
    real sampled [0:1023];

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) begin
        edge_count++;
        sampled[edge_count % 1024] = dut.vin;
    end

    // outputs sampled mid-cycle while watched
    always @(negedge clk)
        if (watching && ($isunknown(code) || $isunknown(scan_out) || $isunknown(cal_done)))
            unknown_outputs++;

    task automatic fail(string check, string message);
        failures++;
        $display("FAIL %s: %s", check, message);
    endtask

    task automatic verdict(string check, int failed);
        if (failures == failed)
            $display("PASS %s", check);
    endtask

    // inputs change a nanosecond after a rising edge
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #INPUT_DELAY;
    endtask

    function automatic int ideal_code(real level);
        int found = 0;
        for (int index = 1; index <= POSITIONS; index++)
            if (level > VREFN + index * LSB)
                found = index;
        return found;
    endfunction

    // a full loop of the chain: SCAN_OUT fed back, comparator 31 bit 6 first
    task automatic scan_read(output logic [TRIM_BITS-1:0] read);
        @(negedge clk);
        scan_loop = 1'b1;
        scan_en = 1'b1;
        for (int count = 0; count < TRIM_BITS; count++) begin
            @(posedge clk);
            read[TRIM_BITS - 1 - count] = scan_out;
            #INPUT_DELAY;
        end
        scan_en = 1'b0;
        scan_loop = 1'b0;
    endtask

    initial begin
        int failed;
        int first_edge;
        int cal_clocks;
        int last;
        int seen;
        int mismatches;
        logic [TRIM_BITS-1:0] read;
        real level;

        dut.vrefp = VREFP;
        dut.vrefn = VREFN;
        dut.vin = 1.2;

        // reset with the clock running; the output register has no reset, so D is known from the second edge on
        failed = failures;
        rst_n = 1'b0;
        clocks(2);
        watching = 1'b1;
        clocks(2);
        rst_n = 1'b1;
        clocks(8);
        if (cal_done !== 1'b0)
            fail("reset", $sformatf("CAL_DONE is %b after reset", cal_done));
        if (unknown_outputs != 0)
            fail("reset", $sformatf("%0d unknown output samples", unknown_outputs));
        verdict("reset", failed);

        // scan read of the reset codes
        failed = failures;
        scan_read(read);
        for (int position = 1; position <= POSITIONS; position++)
            if (read[BITS * (position - 1) +: BITS] !== 7'(RESET_CODE))
                fail("scan read", $sformatf("comparator %0d reads %b", position, read[BITS * (position - 1) +: BITS]));
        clocks(2);
        verdict("scan read", failed);

        // calibration: TM, two clocks, then CAL_START
        failed = failures;
        tm = 1'b1;
        clocks(2);
        cal_start = 1'b1;
        @(posedge clk);
        first_edge = edge_count;
        cal_clocks = -1;
        while (edge_count - first_edge < 3 * CAL_CLOCKS) begin
            @(negedge clk);
            if (cal_done === 1'b1) begin
                cal_clocks = edge_count - first_edge;
                break;
            end
        end
        if (cal_clocks < 0)
            fail("calibration", $sformatf("CAL_DONE not high within %0d clocks", 3 * CAL_CLOCKS));
        else if (cal_clocks > CAL_CLOCKS + CAL_MARGIN)
            fail("calibration", $sformatf("CAL_DONE high after %0d clocks, over %0d", cal_clocks, CAL_CLOCKS + CAL_MARGIN));
        $display("calibration: CAL_DONE high %0d clocks after the first edge with CAL_START high", cal_clocks);
        clocks(1);
        cal_start = 1'b0;
        tm = 1'b0;
        clocks(4);
        if (cal_done !== 1'b1)
            fail("calibration", "CAL_DONE fell when TM and CAL_START were lowered");
        verdict("calibration", failed);

        // slow ramp in quarter steps, none within a trim step below a tap, each code compared one edge after its sample
        failed = failures;
        seen = -1;
        last = -1;
        mismatches = 0;
        for (int sample = 0; sample < RAMP_SAMPLES + 2; sample++) begin
            if (sample < RAMP_SAMPLES)
                dut.vin = VREFN - LSB + (sample + 0.5) * LSB / 4;
            @(posedge clk);
            #INPUT_DELAY;
            if (sample >= 2) begin
                level = sampled[(edge_count - 1) % 1024];
                if (code !== 5'(ideal_code(level))) begin
                    mismatches++;
                    if (mismatches <= 5)
                        fail("ramp", $sformatf("D is %0d after the edge that follows a sample at %.4f V, expected %0d", code,
                                               level, ideal_code(level)));
                end
                if ($isunknown(code))
                    fail("ramp", "D unknown");
                else if (code != last) begin
                    if (code != seen + 1)
                        fail("ramp", $sformatf("D is %0d after %0d codes in order", code, seen + 1));
                    seen++;
                    last = code;
                end
            end
        end
        if (seen != 31)
            fail("ramp", $sformatf("%0d codes seen in order", seen + 1));
        if (mismatches > 0)
            fail("ramp", $sformatf("%0d samples with a wrong code", mismatches));
        dut.vin = 1.2;
        clocks(2);
        verdict("ramp", failed);

`ifdef USE_POWER_PINS
        // VDD low: every output unknown
        failed = failures;
        watching = 1'b0;
        supply = 1'b0;
        for (int clock = 0; clock < 4; clock++) begin
            @(negedge clk);
            if (code !== 5'bx || scan_out !== 1'bx || cal_done !== 1'bx)
                fail("power pins", $sformatf("D %b, SCAN_OUT %b and CAL_DONE %b with VDD low", code, scan_out, cal_done));
        end
        verdict("power pins", failed);
`endif

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("views testbench finished after %0d clocks", edge_count);
        $finish;
    end

endmodule
