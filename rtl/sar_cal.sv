// Five-bit successive-approximation search that sets the replica gate bias code.
module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       done,
    output logic [4:0] code,
    output logic [7:0] fine,    // tap within a group of eight, one-hot from code[2:0]
    output logic [3:0] coarse   // group of eight taps, one-hot from code[4:3]
);

    logic [4:0] trial;  // one-hot bit under test, zero when idle

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            trial <= '0;
            done  <= 1'b0;
        end else if (start) begin
            code  <= 5'b10000;
            trial <= 5'b10000;
            done  <= 1'b0;
        end else if (trial != '0) begin
            // keep or clear the bit under test, then set the next one
            code  <= (cmp ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            done  <= trial[0];
        end
    end

    // DAC SELECT LINES
    // Line 0 of each set is active low, so outputs that are all zero, before reset or in
    // a simulator's operating point, select code 0 and no DAC output floats.
    assign fine   = (8'b1 << code[2:0]) ^ 8'b1;
    assign coarse = (4'b1 << code[4:3]) ^ 4'b1;

endmodule
