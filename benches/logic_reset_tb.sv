// pipe8_logic reset test: no unknown output after reset, no valid code before the warm-up count

`timescale 1ns/1ps

module logic_reset_tb;

    localparam real PERIOD     = 100.0;
    localparam int  WARMUP     = 32;          // datasheet warm-up count
    localparam int  VALID_EDGE = WARMUP + 3;  // two synchroniser edges, then the count

    logic        clk = 1'b0;
    logic        rst_n;
    logic [14:0] decisions;
    logic [7:0]  d;
    logic        dvalid;
    int          unknowns = 0, early = 0, late = 0, checks = 0;
    int          seed = 11;

    pipe8_logic dut (
        .CLK(clk), .RST_N(rst_n),
        .S1H(decisions[14]), .S1L(decisions[13]), .S2H(decisions[12]), .S2L(decisions[11]),
        .S3H(decisions[10]), .S3L(decisions[9]),  .S4H(decisions[8]),  .S4L(decisions[7]),
        .S5H(decisions[6]),  .S5L(decisions[5]),  .S6H(decisions[4]),  .S6L(decisions[3]),
        .F2(decisions[2]), .F1(decisions[1]), .F0(decisions[0]),
        .D(d), .DVALID(dvalid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // new decisions after every edge, unknown while reset is asserted
    always @(clk) begin
        #3;
        decisions = rst_n === 1'b1 ? 15'($random(seed)) : 'x;
    end

    task automatic check_known(string when);
        checks++;
        if ((^{d, dvalid}) === 1'bx) begin
            unknowns++;
            if (unknowns <= 10) $display("logic_reset: D=%b DVALID=%b %s", d, dvalid, when);
        end
    endtask

    // Outputs are checked after every edge from the first reset on. DVALID must stay
    // low until the warm-up count and rise exactly there.
    task automatic run_from_release(int cycles);
        for (int edge_count = 1; edge_count <= cycles; edge_count++) begin
            @(posedge clk);
            #1;
            check_known("after a rising edge");
            if (dvalid === 1'b1 && edge_count < VALID_EDGE) begin
                early++;
                if (early <= 10) $display("logic_reset: DVALID at edge %0d, before %0d", edge_count, VALID_EDGE);
            end
            if (dvalid !== 1'b1 && edge_count >= VALID_EDGE) begin
                late++;
                if (late <= 10) $display("logic_reset: DVALID low at edge %0d", edge_count);
            end
            @(negedge clk);
            #1;
            check_known("after a falling edge");
        end
    endtask

    initial begin
        // power-up: reset asserted, inputs unknown
        rst_n = 1'b0;
        #1 check_known("at power-up with reset asserted");
        repeat (3) begin
            @(posedge clk);
            #1 check_known("during reset");
            if (d !== 8'd0 || dvalid !== 1'b0) unknowns++;
        end

        // release away from an edge
        #37 rst_n = 1'b1;
        run_from_release(VALID_EDGE + 10);

        // asynchronous assertion mid-period, no clock edge needed
        #23 rst_n = 1'b0;
        #1;
        check_known("1 ns after reset assertion");
        if (d !== 8'd0 || dvalid !== 1'b0) begin
            unknowns++;
            $display("logic_reset: D=%b DVALID=%b 1 ns after reset assertion", d, dvalid);
        end
        repeat (4) begin
            @(posedge clk);
            #1;
            if (d !== 8'd0 || dvalid !== 1'b0) unknowns++;
        end

        // second release must wait the full count again
        #61 rst_n = 1'b1;
        run_from_release(VALID_EDGE + 10);

        $display("checks = %0d", checks);
        $display("early_valid = %0d", early);
        $display("late_valid = %0d", late);
        $display("reset_unknowns = %0d", unknowns + early + late);
        $finish;
    end

endmodule
