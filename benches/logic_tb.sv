// pipe8_logic self-checking testbench: timed raw decisions in, corrected codes checked

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD       = 100.0;
    localparam real LATCH_DELAY  = 2.5;    // comparator output after the CLK edge
    localparam int  WARMUP       = 32;
    localparam int  VALID_EDGE   = WARMUP + 3;
    localparam int  EXHAUSTIVE   = 32768;  // 4^6 stage bit pairs x 8 flash patterns
    localparam int  MAX_SAMPLES  = 40000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:1] high = '0, low = '0;
    logic [2:0] flash = '0;
    logic [7:0] d;
    logic       dvalid;

    pipe8_logic dut (
        .CLK(clk), .RST_N(rst_n),
        .S1H(high[1]), .S1L(low[1]), .S2H(high[2]), .S2L(low[2]),
        .S3H(high[3]), .S3L(low[3]), .S4H(high[4]), .S4L(low[4]),
        .S5H(high[5]), .S5L(low[5]), .S6H(high[6]), .S6L(low[6]),
        .F2(flash[2]), .F1(flash[1]), .F0(flash[0]),
        .D(d), .DVALID(dvalid)
    );

    // sample n is taken at the CLK falling edge n x 100 ns + 100 ns
    always #(PERIOD / 2) clk = ~clk;

    function automatic real sample_time(int n);
        return PERIOD * (n + 1);
    endfunction

    task automatic wait_until(real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    // Decision vectors: bits [14:3] are the stage pairs (stage 1 highest), [2:0] the flash
    logic [14:0] vectors [MAX_SAMPLES];
    int          count;
    string       source;

    function automatic logic [1:0] stage_bits(logic [14:0] vector, int stage);
        return vector[14 - 2 * (stage - 1) -: 2];
    endfunction

    function automatic int reference(logic [14:0] vector);
        int code = 0;
        for (int stage = 1; stage <= 6; stage++) begin
            logic [1:0] bits = stage_bits(vector, stage);
            code += (bits[1] + bits[0]) << (7 - stage);
        end
        return code + vector[2] + vector[1] + vector[0];
    endfunction

    // Every stage bit pair (the redundant ones too) with every flash pattern, in an
    // order scrambled by a fixed multiplier so that neighbouring samples differ.
    task automatic load_exhaustive();
        for (int n = 0; n < EXHAUSTIVE; n++) begin
            vectors[n] = 15'((n * 20011 + 7) % EXHAUSTIVE);
        end
        count = EXHAUSTIVE;
    endtask

    // One vector a line, 15 characters of 0 and 1, stage 1 high bit first
    task automatic load_file(string path);
        int    handle, status;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("logic: no file %s", path);
            $finish(1);
        end
        count = 0;
        while (!$feof(handle)) begin
            status = $fgets(line, handle);
            if (status == 0 || line.len() < 15) continue;
            if (count >= MAX_SAMPLES) begin
                $display("logic: %s has more than %0d vectors", path, MAX_SAMPLES);
                $finish(1);
            end
            for (int bit_index = 0; bit_index < 15; bit_index++) begin
                if (line[bit_index] != "0" && line[bit_index] != "1") begin
                    $display("logic: %s vector %0d is not 15 bits: %s", path, count, line);
                    $finish(1);
                end
                vectors[count][14 - bit_index] = (line[bit_index] == "1");
            end
            count++;
        end
        $fclose(handle);
        if (count == 0) begin
            $display("logic: %s holds no vectors", path);
            $finish(1);
        end
    endtask

    // Each stage's bits change one latch delay after its strobe: stage k strobes
    // (k - 1) half periods after the sample, the flash six half periods after it.
    task automatic drive_stage(int stage);
        for (int n = 0; n < count; n++) begin
            wait_until(sample_time(n) + (stage - 1) * PERIOD / 2 + LATCH_DELAY);
            {high[stage], low[stage]} = stage_bits(vectors[n], stage);
        end
    endtask

    task automatic drive_flash();
        for (int n = 0; n < count; n++) begin
            wait_until(sample_time(n) + 6 * PERIOD / 2 + LATCH_DELAY);
            flash = vectors[n][2:0];
        end
    endtask

    // Sample n reaches D on the rising edge 4.5 periods after it was taken
    int failures = 0, checked = 0, edges = 0;

    always @(posedge clk) if (rst_n) edges++;

    task automatic check_codes();
        for (int n = 0; n < count; n++) begin
            wait_until(sample_time(n) + 4.5 * PERIOD + 10.0);
            if (dvalid) begin
                checked++;
                if (d !== 8'(reference(vectors[n]))) begin
                    failures++;
                    if (failures <= 10)
                        $display("logic: sample %0d gives %0d, expected %0d", n, d, reference(vectors[n]));
                end
            end else if (edges >= VALID_EDGE) begin
                failures++;
                if (failures <= 10) $display("logic: sample %0d not flagged valid", n);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", source)) source = "";
        if (source == "") load_exhaustive();
        else load_file(source);

        fork
            #237 rst_n = 1'b1;
            drive_stage(1); drive_stage(2); drive_stage(3);
            drive_stage(4); drive_stage(5); drive_stage(6);
            drive_flash();
            check_codes();
        join

        // Every sample after the warm-up count must have been checked
        if (checked < count - VALID_EDGE) begin
            $display("logic: only %0d of %0d samples checked", checked, count);
            failures++;
        end
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
