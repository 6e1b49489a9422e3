module nevka_trim_chain #(
    parameter int POSITIONS = 31,
    parameter int BITS = 7,
    parameter logic [BITS-1:0] RESET_CODE = 7'd64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic shift,
    input  logic scan_in,
    input  logic restart,
    input  logic decide,
    input  logic [2:0] bit_index,
    input  logic [POSITIONS:1] keep,
    output logic [POSITIONS*BITS-1:0] trim
);

    logic [BITS-1:0] decided;
    logic [BITS-1:0] trial;
    logic [POSITIONS*BITS-1:0] written;

    // bit decoded once for every comparator
    always_comb
        for (int index = 0; index < BITS; index++) begin
            decided[index] = decide && bit_index == index;
            trial[index] = decide && bit_index == index + 1;
        end

    // the first trial code of a search is the reset code
    always_comb
        for (int position = 1; position <= POSITIONS; position++)
            for (int index = 0; index < BITS; index++)
                written[BITS*(position-1) + index] = decided[index] ? keep[position] :
                                                     trial[index] || trim[BITS*(position-1) + index];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim <= {POSITIONS{RESET_CODE}};
        else if (shift)
            trim <= {trim[POSITIONS*BITS-2:0], scan_in};
        else if (restart)
            trim <= {POSITIONS{RESET_CODE}};
        else if (decide)
            trim <= written;

endmodule
