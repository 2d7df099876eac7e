// Sinc-squared decimator

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [12:0] data,
    output logic        valid
);

    localparam int WIDTH = 13;

    logic [WIDTH-1:0] integrator1, integrator2;
    logic [WIDTH-1:0] integrator1_next, integrator2_next;
    logic [WIDTH-1:0] sample, comb1, comb1_next;
    logic [5:0]       count;
    logic             primed;

    // integrate at the bit rate, wrapping at 13 bits
    assign integrator1_next = integrator1 + WIDTH'(bit_in);
    assign integrator2_next = integrator2 + integrator1_next;

    // difference the decimated samples at the word rate
    assign comb1_next = integrator2_next - sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            sample      <= '0;
            comb1       <= '0;
            count       <= '0;
            primed      <= 1'b0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            integrator1 <= integrator1_next;
            integrator2 <= integrator2_next;
            count       <= count + 6'd1;
            valid       <= 1'b0;

            // The first word's window starts before the release, so VALID
            // waits for the second.
            if (count == 6'd63) begin
                sample <= integrator2_next;
                comb1  <= comb1_next;
                data   <= comb1_next - comb1;
                valid  <= primed;
                primed <= 1'b1;
            end
        end
    end

endmodule
