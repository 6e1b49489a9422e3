`timescale 1ns / 1ps

module logic_tb;

    localparam int POSITIONS = 31;
    localparam int BITS = 7;
    localparam int TRIM_BITS = POSITIONS * BITS;
    localparam int RESET_CODE = 64;
    localparam real PERIOD = 5.0;
    localparam real INPUT_DELAY = 1.0;
    localparam int CAL_CLOCK_LIMIT = 3000;
    localparam int START_CLOCKS = 4;
    localparam int STEP_CLOCKS = 10;
    localparam int COUNTED = 8;
    localparam int HISTORY = 16384;

    // comparator array, from the measured figures of the trim and noise benches
    localparam int OFFSET_SIGMA_UV = 6500;
    localparam real STEP_BOTTOM_MV = 1.1;
    localparam real STEP_TOP_MV = 2.0;
    localparam int NOISE_UV = 450;
    localparam real TAP_BOTTOM_MV = 800.0;
    localparam real LSB_MV = 25.0;

    // a decision is settled 1.5 ns after its sampling edge, and a code written at that edge has arrived after 0.2 ns
    localparam real ARRIVAL = 0.2;
    localparam real DECISION_DELAY = 1.5;

    logic clk = 1'b0;
    logic rst_n;
    logic tm = 1'b0;
    logic cal_start = 1'b0;
    logic scan_en = 1'b0;
    logic scan_bit = 1'b0;
    logic scan_loop = 1'b0;
    logic [POSITIONS:1] decision = '0;
    logic scan_in;
    logic scan_out;
    logic cal_done;
    logic [TRIM_BITS-1:0] trim;

    assign scan_in = scan_loop ? scan_out : scan_bit;

    nevka_logic dut (
        .clk(clk), .rst_n(rst_n), .tm(tm), .cal_start(cal_start), .scan_en(scan_en), .scan_in(scan_in),
        .decision(decision), .scan_out(scan_out), .cal_done(cal_done), .trim(trim)
    );

    int offset_seed = 1;
    int noise_seed = 2;
    int disturb_seed = 3;
    int pattern_seed = 4;

    real offset_mv [1:POSITIONS];
    real step_mv [1:POSITIONS];
    int ideal [1:POSITIONS];
    real vin_mv = 1200.0;

    int edge_count = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int output_samples = 0;
    int gated_edges = 0;
    int first_cal_clocks = -1;
    logic [POSITIONS:1] history [HISTORY];

    always #(PERIOD / 2) clk = ~clk;

    // rising edge n is the one after the nth falling edge
    always @(negedge clk)
        edge_count++;

    always @(posedge dut.gated_clock)
        gated_edges++;

    function automatic int code_of(logic [TRIM_BITS-1:0] codes, int position);
        return codes[BITS*(position-1) +: BITS];
    endfunction

    function automatic real level_mv(int position, int code);
        return offset_mv[position] + (code - RESET_CODE) * step_mv[position];
    endfunction

    function automatic real magnitude(real value);
        return value < 0 ? -value : value;
    endfunction

    initial begin
        real nearest;
        for (int position = 1; position <= POSITIONS; position++) begin
            offset_mv[position] = $dist_normal(offset_seed, 0, OFFSET_SIGMA_UV) / 1000.0;
            step_mv[position] = STEP_BOTTOM_MV + (STEP_TOP_MV - STEP_BOTTOM_MV) * (position - 1) / (POSITIONS - 1);
            ideal[position] = 0;
            nearest = level_mv(position, 0);
            for (int code = 1; code < 128; code++)
                if (magnitude(level_mv(position, code)) < magnitude(nearest)) begin
                    ideal[position] = code;
                    nearest = level_mv(position, code);
                end
        end
    end

    // comparator array: in test mode a decision of 1 means the transition level is below the tap
    always @(posedge clk) begin : array
        logic [TRIM_BITS-1:0] earlier;
        logic [POSITIONS:1] next;
        int sample;
        int code;
        real noise;
        sample = edge_count;
        earlier = trim;
        #ARRIVAL;
        for (int position = 1; position <= POSITIONS; position++) begin
            code = code_of(trim, position);
            noise = $dist_normal(noise_seed, 0, NOISE_UV) / 1000.0;
            // an evaluation that overlaps a code change decides at random
            if (code != code_of(earlier, position))
                next[position] = $random(disturb_seed) & 1;
            else if (tm)
                next[position] = level_mv(position, code) + noise < 0;
            else
                next[position] = vin_mv > TAP_BOTTOM_MV + position * LSB_MV + level_mv(position, code) + noise;
        end
        history[sample % HISTORY] = next;
        #(DECISION_DELAY - ARRIVAL) decision = next;
    end

    // outputs sampled mid-cycle from the first clock on
    always @(negedge clk) begin
        output_samples++;
        if ($isunknown(scan_out))
            unknown_outputs++;
        if ($isunknown(cal_done))
            unknown_outputs++;
        for (int index = 0; index < TRIM_BITS; index++)
            if ($isunknown(trim[index]))
                unknown_outputs++;
    end

    task automatic fail(string check, string message);
        failures++;
        $display("FAIL %s: %s", check, message);
    endtask

    // inputs change a nanosecond after a rising edge
    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #INPUT_DELAY;
    endtask

    task automatic expect_codes(string check, logic [TRIM_BITS-1:0] expected);
        for (int position = 1; position <= POSITIONS; position++)
            if (code_of(trim, position) != code_of(expected, position)) begin
                fail(check, $sformatf("comparator %0d has code %0d, expected %0d", position, code_of(trim, position),
                                      code_of(expected, position)));
                return;
            end
    endtask

    // codes, CAL_DONE and the controller held for a number of clocks
    task automatic expect_still(string check, int count, logic done);
        logic [TRIM_BITS-1:0] held;
        held = trim;
        for (int clock = 0; clock < count; clock++) begin
            @(posedge clk);
            if (trim !== held) begin
                fail(check, $sformatf("codes changed %0d clocks into a hold", clock));
                break;
            end
            if (cal_done !== done) begin
                fail(check, $sformatf("CAL_DONE is %b %0d clocks into a hold", cal_done, clock));
                break;
            end
            if (dut.controller.running !== 1'b0) begin
                fail(check, $sformatf("controller running %0d clocks into a hold", clock));
                break;
            end
        end
        #INPUT_DELAY;
    endtask

    task automatic expect_gate_closed(string check, int count);
        int counted;
        counted = gated_edges;
        clocks(count);
        if (gated_edges != counted)
            fail(check, $sformatf("%0d gated clock edges in %0d clocks of conversion", gated_edges - counted, count));
    endtask

    task automatic reset_logic(int count);
        rst_n = 1'b0;
        clocks(count);
        rst_n = 1'b1;
    endtask

    // codes the bisection gives from the decisions the array made; a step written at edge w counts samples w+1 to
    // w+8 and decides at edge w+10, and the last step decides at edge last_decide
    task automatic replay(string check, int last_decide);
        int code;
        int ones;
        int decide;
        for (int position = 1; position <= POSITIONS; position++) begin
            code = 0;
            for (int index = BITS - 1; index >= 0; index--) begin
                decide = last_decide - index * STEP_CLOCKS;
                ones = 0;
                for (int sample = decide - STEP_CLOCKS + 1; sample < decide - STEP_CLOCKS + 1 + COUNTED; sample++)
                    ones += history[sample % HISTORY][position];
                if (ones > COUNTED / 2)
                    code += 1 << index;
            end
            if (code != code_of(trim, position))
                fail(check, $sformatf("keep rule, comparator %0d has code %0d, its decisions give %0d", position,
                                      code_of(trim, position), code));
        end
    endtask

    task automatic expect_calibrated(string check, output int exact);
        exact = 0;
        for (int position = 1; position <= POSITIONS; position++)
            if (code_of(trim, position) == ideal[position])
                exact++;
            else if (code_of(trim, position) > ideal[position] + 1 || code_of(trim, position) < ideal[position] - 1)
                fail(check, $sformatf("comparator %0d has code %0d, ideal %0d", position, code_of(trim, position),
                                      ideal[position]));
    endtask

    // CAL_START raised with TM high; CAL_DONE must fall at the start if it was high, then rise
    task automatic calibrate(string check, output int cal_clocks);
        int start_edge;
        int cleared;
        int exact;
        cal_start = 1'b1;
        @(posedge clk);
        start_edge = edge_count;
        cleared = cal_done === 1'b0 ? start_edge : -1;
        cal_clocks = -1;
        while (edge_count - start_edge <= CAL_CLOCK_LIMIT) begin
            if (cleared < 0 && cal_done === 1'b0)
                cleared = edge_count;
            else if (cleared >= 0 && cal_done === 1'b1) begin
                cal_clocks = edge_count - start_edge;
                break;
            end
            @(posedge clk);
        end
        #INPUT_DELAY;
        if (cleared < 0 || cleared - start_edge > START_CLOCKS)
            fail(check, $sformatf("CAL_DONE not cleared within %0d clocks of CAL_START", START_CLOCKS));
        if (cal_clocks < 0) begin
            fail(check, $sformatf("CAL_DONE not seen within %0d clocks of CAL_START", CAL_CLOCK_LIMIT));
            return;
        end
        replay(check, start_edge + cal_clocks - 1);
        expect_calibrated(check, exact);
        $display("%s: CAL_DONE %0d clocks after CAL_START, %0d of %0d codes at their ideal", check, cal_clocks, exact,
                 POSITIONS);
    endtask

    // a 217-bit shift: the bits seen at SCAN_OUT, comparator 31 bit 6 first
    task automatic shift(input logic loop, input logic [TRIM_BITS-1:0] load, output logic [TRIM_BITS-1:0] read);
        scan_loop = loop;
        scan_en = 1'b1;
        for (int count = 0; count < TRIM_BITS; count++) begin
            scan_bit = load[TRIM_BITS - 1 - count];
            @(posedge clk);
            read[TRIM_BITS - 1 - count] = scan_out;
            #INPUT_DELAY;
        end
        scan_en = 1'b0;
        scan_loop = 1'b0;
    endtask

    initial begin
        int cal_clocks;
        logic [TRIM_BITS-1:0] reset_codes;
        logic [TRIM_BITS-1:0] earlier;
        logic [TRIM_BITS-1:0] expected;
        logic [TRIM_BITS-1:0] read;
        logic [TRIM_BITS-1:0] load;
        logic [11:0] bits;
        reset_codes = {POSITIONS{7'(RESET_CODE)}};

        // reset test: RST_N low from time 0, then conversion, test mode and a scan shift
        #0 rst_n = 1'b0;
        clocks(4);
        expect_codes("reset", reset_codes);
        rst_n = 1'b1;
        expect_gate_closed("clock gate", 24);
        expect_codes("reset", reset_codes);
        tm = 1'b1;
        expect_still("reset", 24, 1'b0);
        expect_codes("reset", reset_codes);
        scan_en = 1'b1;
        for (int clock = 0; clock < 24; clock++) begin
            scan_bit = $random(pattern_seed) & 1;
            clocks(1);
        end
        scan_en = 1'b0;
        tm = 1'b0;
        reset_logic(2);
        expect_codes("reset", reset_codes);
        $display("reset test: %0d output samples", output_samples);

        // start held through reset
        rst_n = 1'b0;
        tm = 1'b1;
        cal_start = 1'b1;
        clocks(4);
        rst_n = 1'b1;
        expect_still("start held through reset", 150, 1'b0);
        expect_codes("start held through reset", reset_codes);
        tm = 1'b0;
        cal_start = 1'b0;
        clocks(3);

        // CAL_START edge outside test mode, then an insertion with CAL_START high
        cal_start = 1'b1;
        expect_still("start outside test mode", 20, 1'b0);
        expect_gate_closed("start outside test mode", 10);
        tm = 1'b1;
        expect_still("start outside test mode", 40, 1'b0);
        expect_codes("start outside test mode", reset_codes);
        tm = 1'b0;
        cal_start = 1'b0;

        // calibration from reset
        reset_logic(2);
        tm = 1'b1;
        clocks(4);
        calibrate("calibration from reset", first_cal_clocks);
        expect_still("calibration from reset", 40, 1'b1);

        // second start with TM held
        cal_start = 1'b0;
        clocks(5);
        calibrate("second start", cal_clocks);
        expect_still("second start", 20, 1'b1);

        // second insertion: TM and CAL_START leave and return together
        tm = 1'b0;
        cal_start = 1'b0;
        clocks(6);
        expect_gate_closed("clock gate", 20);
        if (cal_done !== 1'b1)
            fail("second insertion", "CAL_DONE fell when TM left");
        tm = 1'b1;
        calibrate("second insertion", cal_clocks);

        // TM dropped mid-calibration, then a new insertion while CAL_START is still high
        cal_start = 1'b0;
        clocks(3);
        cal_start = 1'b1;
        clocks(35);
        tm = 1'b0;
        clocks(6);
        if (cal_done !== 1'b0)
            fail("TM dropped", "CAL_DONE high after the abort");
        if (dut.controller.running !== 1'b0)
            fail("TM dropped", "controller still running");
        expect_still("TM dropped", 20, 1'b0);
        expect_gate_closed("TM dropped", 10);
        tm = 1'b1;
        expect_still("TM dropped", 20, 1'b0);
        cal_start = 1'b0;
        clocks(3);
        calibrate("TM dropped", cal_clocks);

        // scan shift mid-calibration
        cal_start = 1'b0;
        clocks(3);
        cal_start = 1'b1;
        clocks(34);
        bits = 12'($random(pattern_seed));
        scan_en = 1'b1;
        for (int count = 0; count < 12; count++) begin
            scan_bit = bits[11 - count];
            @(posedge clk);
            if (count == 0)
                earlier = trim;
            #INPUT_DELAY;
        end
        scan_en = 1'b0;
        expected = {earlier[TRIM_BITS-13:0], bits};
        if (trim !== expected)
            fail("scan mid-calibration", "the chain did not shift by 12 bits");
        if (cal_done !== 1'b0)
            fail("scan mid-calibration", "CAL_DONE high after the abort");
        if (dut.controller.running !== 1'b0)
            fail("scan mid-calibration", "controller still running");
        expect_still("scan mid-calibration", 20, 1'b0);

        // scan loop read, then a load, in conversion
        cal_start = 1'b0;
        clocks(3);
        calibrate("scan loop", cal_clocks);
        tm = 1'b0;
        cal_start = 1'b0;
        clocks(4);
        earlier = trim;
        shift(1'b1, '0, read);
        if (read !== earlier)
            fail("scan loop", "the bits read at SCAN_OUT differ from the codes");
        expect_codes("scan loop", earlier);
        if (cal_done !== 1'b0)
            fail("scan loop", "CAL_DONE high after a scan shift");
        for (int position = 1; position <= POSITIONS; position++)
            load[BITS*(position-1) +: BITS] = 7'((37 * position + 11) % 128);
        shift(1'b0, load, read);
        if (read !== earlier)
            fail("scan load", "the bits read during the load differ from the codes");
        expect_codes("scan load", load);
        load = '0;
        load[0] = 1'b1;
        shift(1'b0, load, read);
        if (code_of(trim, 1) != 1 || trim[TRIM_BITS-1:1] != '0)
            fail("scan load", "the first bit shifted is not bit 0 of comparator 1");
        expect_gate_closed("clock gate", 20);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (first_cal_clocks >= 0)
            $display("cal_clocks = %0d", first_cal_clocks);
        $display("logic testbench finished after %0d clocks", edge_count);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $display("logic testbench stopped by its watchdog");
        $finish;
    end

endmodule
