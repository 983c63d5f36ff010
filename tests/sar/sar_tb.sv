// Self-checking bench of sar_cal around a model of the replica and comparator, for every threshold code.
module sar_tb;

    localparam int HALF_PERIOD = 10;        // 50 MHz clock, in ns
    localparam int DONE_LIMIT = 8;          // cycles from START to DONE
    localparam int WAIT_LIMIT = 16;
    localparam int HOLD_CYCLES = 6;
    localparam int WATCHDOG_CYCLES = 10000;

    logic       clk;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic       done;
    logic [4:0] code;
    logic [7:0] fine;
    logic [3:0] coarse;

    int   threshold = -1;      // highest weak code, -1 when every code is strong
    logic drift = 1'b0;        // inverts the comparator while the code must hold
    int   failures = 0;
    int   worst_cycles = 0;

    sar_cal calibration (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .cmp    (cmp),
        .done   (done),
        .code   (code),
        .fine   (fine),
        .coarse (coarse)
    );

    initial begin
        clk = 1'b0;
        forever #HALF_PERIOD clk = ~clk;
    end

    // REPLICA AND COMPARATOR
    always_ff @(negedge clk)
        cmp <= (int'(code) <= threshold) != drift;

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL threshold %0d: %s (code %0d, done %b)", threshold, what, code, done);
        end
    endtask

    // DAC SELECT LINES
    // Exactly the tap of the code, line 0 of each set active low, checked half a cycle
    // after each code change.
    always @(negedge clk)
        for (int line = 0; line < 8; line++)
            if (line < 4)
                check(fine[line] == ((int'(code) % 8 == line) != (line == 0))
                      && coarse[line] == ((int'(code) / 8 == line) != (line == 0)),
                      $sformatf("select lines %b %b for code %0d", coarse, fine, code));
            else
                check(fine[line] == (int'(code) % 8 == line),
                      $sformatf("select lines %b %b for code %0d", coarse, fine, code));

    function automatic logic [4:0] expected_code(input int weak_top);
        if (weak_top < 0)
            return 5'd0;
        if (weak_top > 31)
            return 5'd31;
        return weak_top[4:0];
    endfunction

    // START PULSE AND SEARCH
    task automatic search(input logic [4:0] expected);
        int cycles = 0;
        int position;
        int on_trial;

        @(posedge clk);
        #1 start = 1'b1;

        // The code on trial holds the bits already decided and the bit under test.
        do begin
            @(posedge clk);
            #1 start = 1'b0;
            cycles++;
            if (cycles <= 5) begin
                position = 5 - cycles;
                on_trial = ((int'(expected) >> (position + 1)) << (position + 1)) | (1 << position);
                check(!done, "DONE low while the search runs");
                check(int'(code) == on_trial, $sformatf("code %0d on trial in cycle %0d", on_trial, cycles));
            end
        end while (!done && cycles < WAIT_LIMIT);

        if (cycles > worst_cycles)
            worst_cycles = cycles;
        check(done, "DONE rises");
        check(cycles <= DONE_LIMIT, $sformatf("DONE within %0d cycles of START, seen after %0d", DONE_LIMIT, cycles));
        check(code == expected, $sformatf("final code %0d", expected));
    endtask

    // HOLD AFTER DONE
    task automatic hold(input logic [4:0] expected);
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            drift = cycle >= HOLD_CYCLES / 2;
            @(posedge clk);
            #1 check(done && code == expected, "code and DONE hold after DONE");
        end
        drift = 1'b0;
    endtask

    // RESET IN THE MIDDLE OF A SEARCH
    task automatic reset_during_search(input int cycles_before, input logic [4:0] expected);
        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        repeat (cycles_before - 1)
            @(posedge clk);

        // Reset is asserted a quarter period after the edge and must act without a clock edge.
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1 check(code == '0 && !done, "code zero and DONE low right after reset");

        start = 1'b1;
        repeat (2)
            @(posedge clk);
        #1 check(code == '0 && !done, "reset holds over clock edges with START high");
        start = 1'b0;

        @(negedge clk) rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check(code == '0 && !done, "code zero and DONE low after release with START low");
        end

        search(expected);
    endtask

    // SEQUENCE
    initial begin
        repeat (2)
            @(posedge clk);
        #1 check(code == '0 && !done, "code zero and DONE low in reset");
        @(negedge clk) rst_n = 1'b1;
        repeat (2)
            @(posedge clk);
        #1 check(code == '0 && !done, "code zero and DONE low after release");

        // Thresholds -1 and 32 are the out-of-range cases, every code strong and every code weak.
        for (int top = -1; top <= 32; top++) begin
            threshold = top;
            search(expected_code(top));
            hold(expected_code(top));
            search(expected_code(top));
            hold(expected_code(top));
        end

        for (int top = -1; top <= 32; top++) begin
            threshold = top;
            reset_during_search(1 + (top + 1) % 5, expected_code(top));
        end

        $display("failures = %0d", failures);
        $display("worst_cycles = %0d", worst_cycles);
        $finish;
    end

    // WATCHDOG
    initial begin
        repeat (WATCHDOG_CYCLES)
            @(posedge clk);
        $fatal(1, "sar_tb did not finish in %0d cycles", WATCHDOG_CYCLES);
    end

endmodule
