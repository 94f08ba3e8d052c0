// Reset that asserts at once and releases on an edge of this domain's clock.
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_out
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {rst_n_out, meta} <= 2'b00;
        else        {rst_n_out, meta} <= {meta, 1'b1};
    end

endmodule
