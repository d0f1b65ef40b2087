// Noise-cancellation filter testbench

`timescale 1ns / 1ps

module ncf_tb;

    // 100 MHz clock at the CLK pin's worst duty cycle
    localparam real PERIOD = 10.0;
    localparam real HIGH = 4.5;

    // The codes change shortly after the rising edge, as L1 and L3 release them,
    // and the output is read just before the next rising edge.
    localparam real DRIVE_DELAY = 1.0;
    localparam real READ_DELAY = 9.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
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

    string stimulus_path, output_path;
    integer stimulus, dump, cycles, fields;
    integer next_rst_n, next_write, next_address, next_data, next_d1, next_d2;

    initial begin
        // open the stimulus and the dump
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus= file given");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output= file given");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "cannot open %s", stimulus_path);
        fields = $fscanf(stimulus, "cycles %d\n", cycles);
        if (fields != 1 || cycles <= 0) $fatal(1, "%s has no cycle count", stimulus_path);
        dump = $fopen(output_path, "w");
        if (dump == 0) $fatal(1, "cannot write %s", output_path);

        // drive one row a cycle and dump the output
        for (int cycle = 0; cycle < cycles; cycle++) begin
            fields = $fscanf(stimulus, "%d %d %d %d %d %d\n", next_rst_n, next_write,
                             next_address, next_data, next_d1, next_d2);
            if (fields != 6) $fatal(1, "%s row %0d is garbled", stimulus_path, cycle);
            @(posedge clk);
            #(DRIVE_DELAY);
            rst_n = next_rst_n[0];
            coefficient_write = next_write[0];
            coefficient_address = next_address[2:0];
            coefficient_data = next_data[11:0];
            d1 = next_d1[2:0];
            d2 = next_d2[6:0];
            #(READ_DELAY - DRIVE_DELAY);
            $fdisplay(dump, "%0d %b", cycle, out);
        end

        $fclose(dump);
        $fclose(stimulus);
        $display("ncf_tb: %0d cycles dumped", cycles);
        $finish;
    end

endmodule
