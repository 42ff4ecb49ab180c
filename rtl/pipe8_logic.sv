// pipe8 alignment and digital correction.
// Each stage's two raw bits are captured half a period after its comparators strobe:
// stages 1, 3, 5 and the flash on rising CLK, stages 2, 4 and 6 on falling CLK. The
// falling-edge captures are retimed on the next rising edge, every group is delayed to
// the flash's cycle, and the corrected code is registered on rising CLK. DVALID rises a
// fixed number of cycles after reset release, once the analog has warmed up.

module pipe8_logic #(
    parameter int WARMUP_CYCLES = 32
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       S1H, S1L, S2H, S2L, S3H, S3L,
    input  logic       S4H, S4L, S5H, S5L, S6H, S6L,
    input  logic       F2, F1, F0,
    output logic [7:0] D,
    output logic       DVALID
);

    // reset: asserted at once, released on rising CLK
    logic reset_meta_n, reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // decisions as 0, 1 or 2
    logic [1:0] stage1, stage2, stage3, stage4, stage5, stage6, flash;

    always_comb begin
        stage1 = S1H + S1L;
        stage2 = S2H + S2L;
        stage3 = S3H + S3L;
        stage4 = S4H + S4L;
        stage5 = S5H + S5L;
        stage6 = S6H + S6L;
        flash  = F2 + F1 + F0;
    end

    // falling-edge captures
    logic [1:0] stage2_fall, stage4_fall, stage6_fall;

    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            stage2_fall <= '0;
            stage4_fall <= '0;
            stage6_fall <= '0;
        end else begin
            stage2_fall <= stage2;
            stage4_fall <= stage4;
            stage6_fall <= stage6;
        end
    end

    // Rising edges k = 0 to 3 after a sample: stage 1 is captured at k = 0, stages 2
    // and 3 arrive at k = 1, stages 4 and 5 at k = 2, stage 6 and the flash at k = 3.
    logic [1:0] stage1_k1, stage1_k2, stage1_k3;
    logic [1:0] stage1_k0;
    logic [1:0] stage2_k1, stage2_k2, stage2_k3;
    logic [1:0] stage3_k1, stage3_k2, stage3_k3;
    logic [1:0] stage4_k2, stage4_k3;
    logic [1:0] stage5_k2, stage5_k3;
    logic [1:0] stage6_k3;
    logic [1:0] flash_k3;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            stage1_k0 <= '0;
            stage1_k1 <= '0;
            stage1_k2 <= '0;
            stage1_k3 <= '0;
            stage2_k1 <= '0;
            stage2_k2 <= '0;
            stage2_k3 <= '0;
            stage3_k1 <= '0;
            stage3_k2 <= '0;
            stage3_k3 <= '0;
            stage4_k2 <= '0;
            stage4_k3 <= '0;
            stage5_k2 <= '0;
            stage5_k3 <= '0;
            stage6_k3 <= '0;
            flash_k3  <= '0;
        end else begin
            stage1_k0 <= stage1;
            stage1_k1 <= stage1_k0;
            stage1_k2 <= stage1_k1;
            stage1_k3 <= stage1_k2;

            stage2_k1 <= stage2_fall;
            stage2_k2 <= stage2_k1;
            stage2_k3 <= stage2_k2;

            stage3_k1 <= stage3;
            stage3_k2 <= stage3_k1;
            stage3_k3 <= stage3_k2;

            stage4_k2 <= stage4_fall;
            stage4_k3 <= stage4_k2;

            stage5_k2 <= stage5;
            stage5_k3 <= stage5_k2;

            stage6_k3 <= stage6_fall;
            flash_k3  <= flash;
        end
    end

    // correction: every combination of decisions lies in 0 to 255
    logic [7:0] code;

    always_comb begin
        code = {stage1_k3, 6'b0} + {1'b0, stage2_k3, 5'b0} + {2'b0, stage3_k3, 4'b0}
             + {3'b0, stage4_k3, 3'b0} + {4'b0, stage5_k3, 2'b0} + {5'b0, stage6_k3, 1'b0}
             + {6'b0, flash_k3};
    end

    // warm-up count and output register
    localparam int COUNT_BITS = $clog2(WARMUP_CYCLES + 1);
    logic [COUNT_BITS-1:0] cycles;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            cycles <= '0;
            D      <= '0;
            DVALID <= 1'b0;
        end else begin
            if (cycles != WARMUP_CYCLES[COUNT_BITS-1:0]) begin
                cycles <= cycles + 1'b1;
            end
            D      <= code;
            DVALID <= (cycles == WARMUP_CYCLES[COUNT_BITS-1:0]);
        end
    end

endmodule
