module nevka_calibration #(
    parameter int POSITIONS = 31
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic tm,
    input  logic scan_en,
    input  logic [POSITIONS:1] decision,
    output logic running,
    output logic done,
    output logic restart,
    output logic decide,
    output logic [2:0] bit_index,
    output logic [POSITIONS:1] keep
);

    localparam int DISCARDED = 2;
    localparam int LAST_PHASE = DISCARDED + 8 - 1;

    // hazard: a code written at edge e reaches the comparators just after e, so the decision of sample e may be
    // disturbed. The register below takes sample n at edge n+1, so at e+1 it still holds sample e-1 (old code) and
    // at e+2 sample e (disturbed). Phases 0 and 1 (edges e+1 and e+2) are discarded, phases 2 to 9 (edges e+3 to
    // e+10) count samples e+1 to e+8, and edge e+10 writes the next trial bit.
    logic [POSITIONS:1] registered;
    logic [3:0] phase;
    logic [2:0] ones [POSITIONS:1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            registered <= '0;
        else
            registered <= decision;

    assign restart = start && !scan_en;
    assign decide = running && tm && !scan_en && !start && phase == LAST_PHASE;

    // step counter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running <= 1'b0;
            done <= 1'b0;
            phase <= '0;
            bit_index <= '0;
        end else if (scan_en) begin
            running <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            running <= 1'b1;
            done <= 1'b0;
            phase <= '0;
            bit_index <= 3'd6;
        end else if (running && !tm) begin
            running <= 1'b0;
        end else if (running) begin
            if (phase != LAST_PHASE) begin
                phase <= phase + 1'b1;
            end else begin
                phase <= '0;
                if (bit_index == 0) begin
                    running <= 1'b0;
                    done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 1'b1;
                end
            end
        end

    // ones counters: seven decisions are counted here and the eighth is added when the bit is decided
    genvar position;
    for (position = 1; position <= POSITIONS; position++) begin : comparator
        assign keep[position] = ones[position][2] && (ones[position][1] || ones[position][0] || registered[position]);

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)
                ones[position] <= '0;
            else if (restart || decide)
                ones[position] <= '0;
            else if (running && phase >= DISCARDED && registered[position])
                ones[position] <= ones[position] + 1'b1;
    end

endmodule
