// Reset test of sar_cal that counts every output bit left unknown after reset.
module sar_reset_tb;

    localparam int HALF_PERIOD = 10;
    localparam int CASES = 3;

    logic                  clk = 1'b0;
    logic                  clock_known = 1'b0;
    logic [CASES-1:0]      case_clk;
    logic [CASES-1:0]      rst_n;
    logic [CASES-1:0]      start;
    logic [CASES-1:0]      cmp;
    logic [CASES-1:0]      done;
    logic [CASES-1:0][4:0] code;
    logic [CASES-1:0][7:0] fine;
    logic [CASES-1:0][3:0] coarse;
    int                    unknown = 0;

    always #HALF_PERIOD clk = ~clk;

    // ONE INSTANCE A CASE
    // Case 0 has every input unknown, the clock too, until reset is asserted.
    // Case 1 runs the clock with reset high and START and cmp unknown.
    // Case 2 runs the clock with reset unknown and START high.
    assign case_clk = {clk, clk, clock_known ? clk : 1'bx};

    for (genvar index = 0; index < CASES; index++) begin : cases
        sar_cal calibration (
            .clk    (case_clk[index]),
            .rst_n  (rst_n[index]),
            .start  (start[index]),
            .cmp    (cmp[index]),
            .done   (done[index]),
            .code   (code[index]),
            .fine   (fine[index]),
            .coarse (coarse[index])
        );
    end

    // UNKNOWN OUTPUT BITS
    task automatic count_unknown(input string point);
        logic [17:0] outputs;
        int         bits;

        for (int index = 0; index < CASES; index++) begin
            outputs = {done[index], code[index], coarse[index], fine[index]};
            bits = 0;
            for (int position = 0; position < 18; position++)
                if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
                    bits++;
            if (bits > 0)
                $display("UNKNOWN case %0d %s: done %b code %b coarse %b fine %b", index, point,
                         done[index], code[index], coarse[index], fine[index]);
            unknown += bits;
        end
    endtask

    // SEQUENCE
    initial begin
        rst_n = 3'bx1x;
        start = 3'b1xx;
        cmp   = 3'b0xx;

        // Reset is asserted between clock edges, so only the asynchronous path can clear the outputs.
        #45 rst_n = '0;
        #1 count_unknown("right after reset is asserted");

        #9 clock_known = 1'b1;
        #40 count_unknown("with reset held over two clock edges");

        #5 start = '0;
        #5 rst_n = '1;
        #1 count_unknown("right after release with START low");

        repeat (4) begin
            @(posedge clk);
            #1 count_unknown("after release with START low");
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
