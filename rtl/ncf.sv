// Noise-cancellation filter

module ncf #(
    parameter int D1_DELAY = 4,
    parameter int TAPS = 8,
    parameter int COEFFICIENT_BITS = 12,
    parameter int OUTPUT_BITS = 16
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic [2:0]                  d1,
    input  logic [6:0]                  d2,
    input  logic                        coefficient_write,
    input  logic [2:0]                  coefficient_address,
    input  logic [COEFFICIENT_BITS-1:0] coefficient_data,
    output logic [OUTPUT_BITS-1:0]      out
);

    localparam int STAGE1_SHIFT = 12;
    localparam int OUTPUT_SHIFT = 2;
    localparam int PRODUCT_BITS = COEFFICIENT_BITS + 4;
    localparam int SUM_BITS = 18;

    // D1 and D2 change after the rising edge, so they are taken on the falling edge
    // while L1 and L3 hold them, and retimed at once.
    logic [2:0] d1_fall, d1_rise;
    logic [6:0] d2_fall, d2_rise;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1_fall <= '0;
            d2_fall <= '0;
        end else begin
            d1_fall <= d1;
            d2_fall <= d2;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d1_rise <= '0;
            d2_rise <= '0;
        end else begin
            d1_rise <= d1_fall;
            d2_rise <= d2_fall;
        end
    end

    // thermometer counts as odd levels, 2 count - 3 and 2 count - 7
    logic [1:0] count1;
    logic [2:0] count2;
    logic signed [2:0] level1;
    logic signed [3:0] level2;

    always_comb begin
        count1 = 2'(d1_rise[0]) + 2'(d1_rise[1]) + 2'(d1_rise[2]);
        count2 = '0;
        for (int i = 0; i < 7; i++) count2 = count2 + 3'(d2_rise[i]);
        level1 = $signed({1'b0, count1, 1'b0}) - 3'sd3;
        level2 = $signed({1'b0, count2, 1'b0}) - 4'sd7;
    end

    // coefficient registers
    logic signed [COEFFICIENT_BITS-1:0] coefficient [TAPS];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < TAPS; k++) coefficient[k] <= '0;
        end else if (coefficient_write) begin
            coefficient[coefficient_address] <= coefficient_data;
        end
    end

    // delay lines
    logic signed [2:0] stage1_line [D1_DELAY + 1];
    logic signed [3:0] stage2_line [TAPS];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k <= D1_DELAY; k++) stage1_line[k] <= '0;
            for (int k = 0; k < TAPS; k++) stage2_line[k] <= '0;
        end else begin
            stage1_line[0] <= level1;
            for (int k = 1; k <= D1_DELAY; k++) stage1_line[k] <= stage1_line[k - 1];
            stage2_line[0] <= level2;
            for (int k = 1; k < TAPS; k++) stage2_line[k] <= stage2_line[k - 1];
        end
    end

    // tap products
    logic signed [PRODUCT_BITS-1:0] product [TAPS];
    logic signed [2:0] stage1_term;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < TAPS; k++) product[k] <= '0;
            stage1_term <= '0;
        end else begin
            for (int k = 0; k < TAPS; k++) product[k] <= coefficient[k] * stage2_line[k];
            stage1_term <= stage1_line[D1_DELAY];
        end
    end

    // sum, round half up, shift
    logic signed [SUM_BITS-1:0] sum;

    always_comb begin
        sum = SUM_BITS'(stage1_term) <<< STAGE1_SHIFT;
        for (int k = 0; k < TAPS; k++) sum = sum + SUM_BITS'(product[k]);
        sum = sum + SUM_BITS'(1 << (OUTPUT_SHIFT - 1));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) out <= '0;
        else out <= OUTPUT_BITS'(sum >>> OUTPUT_SHIFT);
    end

endmodule
