// Noise-cancellation filter reset test

`timescale 1ns / 1ps

module ncf_reset_tb;

    localparam real PERIOD = 10.0;
    localparam real HIGH = 4.5;
    localparam real DRIVE_DELAY = 1.0;
    localparam real READ_DELAY = 9.0;

    localparam int POWER_UP_CYCLES = 4;
    localparam int RESET_CYCLES = 3;
    localparam int RUN_CYCLES = 40;
    localparam int CLEARED_CYCLES = 40;

    // stage-1 weight after the output shift, 4096 / 4
    localparam int STAGE1_STEP = 1024;

    // Output lag from a code on D1 to its stage-1 term: four cycles of pipeline
    // and the fixed D1 delay of four.
    localparam int STAGE1_LAG = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [2:0] d1 = '0;
    logic [6:0] d2 = '0;
    logic coefficient_write = 1'b0;
    logic [2:0] coefficient_address = '0;
    logic [11:0] coefficient_data = '0;
    logic [15:0] out;

    ncf dut (.*);

    initial forever begin
        #(PERIOD - HIGH) clk = 1'b1;
        #(HIGH) clk = 1'b0;
    end

    integer seed = 7;
    int unknown_outputs = 0;
    int reset_mismatches = 0;
    int power_up_unknown = 0;
    bit counting = 1'b0;

    // stage-1 levels driven in each cycle from the release on
    int stage1_levels[CLEARED_CYCLES + 1];

    // The cleared delay line holds zero levels, and the cleared retime register
    // adds one code 0 (level -3) in the cycle before the release.
    function automatic int stage1_level(int cycle);
        if (cycle >= 0) return stage1_levels[cycle];
        if (cycle == -1) return -3;
        return 0;
    endfunction

    function automatic int unknown_bits(logic [15:0] value);
        int count = 0;
        for (int i = 0; i < 16; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // count unknown bits, before the first reset apart from the rest
    task automatic read_output(string phase, bit check, int expected);
        int bad = unknown_bits(out);
        if (counting) unknown_outputs += bad;
        else power_up_unknown += bad;
        if (counting && bad > 0)
            $display("unknown output bits in %s at %0.1f ns: %b", phase, $realtime, out);
        if (check && (bad > 0 || $signed(out) != expected)) begin
            reset_mismatches++;
            $display("reset mismatch in %s at %0.1f ns: expected %0d, got %b", phase, $realtime,
                     expected, out);
        end
    endtask

    // drive random thermometer codes just after the rising edge
    task automatic next_cycle(output int count1);
        int count2;
        @(posedge clk);
        #(DRIVE_DELAY);
        count1 = $unsigned($random(seed)) % 4;
        count2 = $unsigned($random(seed)) % 8;
        d1 = 3'((1 << count1) - 1);
        d2 = 7'((1 << count2) - 1);
        #(READ_DELAY - DRIVE_DELAY);
    endtask

    // assert reset between edges and hold it with codes and a write running
    task automatic hold_reset(int cycles);
        int count1;
        @(posedge clk);
        #(PERIOD / 2 + 1.0);
        rst_n = 1'b0;
        #0.1;
        counting = 1'b1;
        read_output("reset assertion", 1'b1, 0);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            coefficient_write = cycle == 0;
            coefficient_address = 3'd5;
            coefficient_data = 12'h7ff;
            next_cycle(count1);
            read_output("reset", 1'b1, 0);
        end
        coefficient_write = 1'b0;

        // release just after a rising edge, as the first code is driven
        @(posedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        #(READ_DELAY - DRIVE_DELAY);
        read_output("release", 1'b1, 0);
    endtask

    int count1;

    initial begin
        // power up with no reset; registers are unknown until the first one
        $display("ncf_reset_tb: power-up, %0d cycles without reset", POWER_UP_CYCLES);
        for (int cycle = 0; cycle < POWER_UP_CYCLES; cycle++) begin
            next_cycle(count1);
            read_output("power-up", 1'b0, 0);
        end
        $display("ncf_reset_tb: %0d unknown output bits before the first reset, not counted",
                 power_up_unknown);

        // first reset, coefficients at both extremes, codes running
        $display("ncf_reset_tb: first reset, coefficient writes, %0d cycles", RUN_CYCLES);
        hold_reset(RESET_CYCLES);
        for (int address = 0; address < 8; address++) begin
            coefficient_write = 1'b1;
            coefficient_address = 3'(address);
            coefficient_data = address % 2 ? 12'h7ff : 12'h800;
            next_cycle(count1);
            read_output("coefficient write", 1'b0, 0);
        end
        coefficient_write = 1'b0;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            next_cycle(count1);
            read_output("run", 1'b0, 0);
        end

        // second reset: every register clear, so only the D1 term may remain
        $display("ncf_reset_tb: second reset mid-cycle, then %0d cycles with no write",
                 CLEARED_CYCLES);
        hold_reset(RESET_CYCLES);

        stage1_levels[0] = 2 * $countones(d1) - 3;
        for (int cycle = 1; cycle <= CLEARED_CYCLES; cycle++) begin
            next_cycle(count1);
            stage1_levels[cycle] = 2 * count1 - 3;
            read_output("cleared run", 1'b1, STAGE1_STEP * stage1_level(cycle - STAGE1_LAG));
        end

        $display("ncf_reset_tb: done");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_mismatches = %0d", reset_mismatches);
        $finish;
    end

endmodule
