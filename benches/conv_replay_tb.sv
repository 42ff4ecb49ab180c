// Replays the conv bench's timed raw decisions through pipe8_logic and prints its codes

`timescale 1ns/1ps

module conv_replay_tb;

    real         first, period, start;
    int          count;
    string       path;
    logic        clk = 1'b0, rst_n = 1'b0;
    logic [14:0] decisions = '0;
    logic [7:0]  d;
    logic        dvalid;

    // The record starts 8.5 periods after the bench's clock, where the settle
    // waveforms show every corner warmed up, so the count is cut to one cycle here.
    pipe8_logic #(.WARMUP_CYCLES(1)) dut (
        .CLK(clk), .RST_N(rst_n),
        .S1H(decisions[14]), .S1L(decisions[13]), .S2H(decisions[12]), .S2L(decisions[11]),
        .S3H(decisions[10]), .S3L(decisions[9]),  .S4H(decisions[8]),  .S4L(decisions[7]),
        .S5H(decisions[6]),  .S5L(decisions[5]),  .S6H(decisions[4]),  .S6L(decisions[3]),
        .F2(decisions[2]), .F1(decisions[1]), .F0(decisions[0]),
        .D(d), .DVALID(dvalid)
    );

    task automatic wait_until(real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    // bench CLK: falling at first + k x period
    task automatic run_clock();
        real rise = first - period / 2.0;
        while (rise - period > start) rise -= period;
        wait_until(rise);
        forever begin
            clk = 1'b1;
            #(period / 2.0);
            clk = 1'b0;
            #(period / 2.0);
        end
    endtask

    // one line per change: time in ns and the 15 bits, stage 1 high bit first
    task automatic run_events(int handle);
        real         time_ns;
        logic [14:0] value;
        while ($fscanf(handle, "%f %b\n", time_ns, value) == 2) begin
            wait_until(time_ns);
            decisions = value;
        end
    endtask

    // sample n reaches D on the rising edge 4.5 periods after it was taken
    task automatic print_codes();
        for (int n = 0; n < count; n++) begin
            wait_until(first + (n + 4.5) * period + 10.0);
            if (dvalid !== 1'b1 || (^d) === 1'bx) begin
                $display("replay: sample %0d has DVALID=%b D=%b", n, dvalid, d);
                $finish(1);
            end
            $display("code %0d", d);
        end
    endtask

    initial begin
        int handle;
        if (!$value$plusargs("events=%s", path) || !$value$plusargs("first=%f", first)
            || !$value$plusargs("period=%f", period) || !$value$plusargs("count=%d", count)) begin
            $display("replay: events, first, period and count are needed");
            $finish(1);
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("replay: no file %s", path);
            $finish(1);
        end
        if ($fscanf(handle, "%f %b\n", start, decisions) != 2) begin
            $display("replay: %s holds no events", path);
            $finish(1);
        end
        fork
            run_clock();
            run_events(handle);
            begin
                // reset seen by two rising edges, so every register starts known
                repeat (2) @(posedge clk);
                #(period / 4.0) rst_n = 1'b1;
            end
        join_none
        print_codes();
        $finish;
    end

endmodule
