// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 97.656;
    localparam int MAX_BITS = 1 << 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        bit_in;
    logic [12:0] data;
    logic        valid;

    logic  stimulus [MAX_BITS];
    string bits_file, out_file;
    int    count, expected, value, handle, out;
    bit    x_reset;

    decimator dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_in (bit_in),
        .data   (data),
        .valid  (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        // read the run's files from the command line
        if (!$value$plusargs("bits=%s", bits_file) || !$value$plusargs("out=%s", out_file)
                || !$value$plusargs("count=%d", expected))
            $fatal(1, "usage: vvp decimator.vvp +bits=FILE +out=FILE +count=N [+x_reset]");
        x_reset = $test$plusargs("x_reset");
        if (expected < 1 || expected > MAX_BITS)
            $fatal(1, "count %0d out of range", expected);

        // load the bitstream, one 0 or 1 a line
        handle = $fopen(bits_file, "r");
        if (handle == 0)
            $fatal(1, "cannot open %s", bits_file);
        count = 0;
        while (count < MAX_BITS && $fscanf(handle, "%d", value) == 1) begin
            if (value != 0 && value != 1)
                $fatal(1, "%s: bit %0d is %0d", bits_file, count, value);
            stimulus[count] = value[0];
            count++;
        end
        $fclose(handle);
        if (count != expected)
            $fatal(1, "%s holds %0d bits, %0d expected", bits_file, count, expected);

        out = $fopen(out_file, "w");
        if (out == 0)
            $fatal(1, "cannot open %s", out_file);

        // Every step of the bench falls a quarter period after a rising CLK
        // edge, so no input moves on an edge that samples it.
        if (x_reset) begin
            // clock unknown registers with X in, then assert reset between edges
            rst_n  = 1'b1;
            bit_in = 1'bx;
            repeat (3) @(posedge clk);
            #(PERIOD / 4) rst_n = 1'b0;
            repeat (3) @(posedge clk);
        end else begin
            rst_n  = 1'b0;
            bit_in = 1'b0;
            repeat (4) @(posedge clk);
        end

        // release between edges, then drive the first bit
        #(PERIOD / 4) rst_n = 1'b1;
        if (x_reset)
            #(PERIOD / 8);
        bit_in = stimulus[0];

        // record the outputs after every edge from the release on
        for (int n = 1; n <= count; n++) begin
            @(posedge clk);
            #(PERIOD / 4);
            $fdisplay(out, "%0d %b %b", n, valid, data);
            if (n < count)
                bit_in = stimulus[n];
        end
        $fdisplay(out, "end %0d", count);
        $fclose(out);
        $finish;
    end

endmodule
