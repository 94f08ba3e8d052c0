// Reset that asserts at once and releases on an edge of this domain's clock: a
// synchronizer of a constant 1, cleared by the reset itself.
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_out
);

    synchronizer release_sync (.clk, .rst_n, .d(1'b1), .q(rst_n_out));

endmodule
