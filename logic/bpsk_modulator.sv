module bpsk_modulator (
    input  logic clk,
    input  logic tx_en,
    input  logic tx_data,
    output logic mod,
    output logic bit_clock
);

    logic       armed;
    logic       running;
    logic [6:0] count;
    logic       phase;

    // reset release, with tx_en as data so that no tie cell is needed
    always_ff @(posedge clk or negedge tx_en) begin
        if (!tx_en) begin
            armed <= 1'b0;
            running <= 1'b0;
        end else begin
            armed <= tx_en;
            running <= armed;
        end
    end

    // tx_en clears these directly, and running holds them until the synchroniser releases,
    // so the asynchronous release of tx_en cannot upset the count. phase follows tx_data
    // while held, so the first bit is sampled on the edge that starts it, as every later one is.
    always_ff @(posedge clk or negedge tx_en) begin
        if (!tx_en) begin
            count <= 7'd0;
            phase <= 1'b0;
            mod <= 1'b0;
            bit_clock <= 1'b0;
        end else if (!running) begin
            count <= 7'd0;
            phase <= !tx_data;
            mod <= 1'b0;
            bit_clock <= 1'b0;
        end else begin
            count <= count + 7'd1;
            if (count == 7'd127)
                phase <= !tx_data;
            mod <= count[3] ^ phase;
            bit_clock <= !count[6];
        end
    end

endmodule
