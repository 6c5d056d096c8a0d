// ============================================================================
// block.v : test block of every detox row cell
// ============================================================================

module block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    output wire       serial_out,
    output wire       serial_out_n,
    output wire       idle,
    output wire [3:0] count,
    output wire [3:0] id
);

    wire serial;

    block_core core (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .serial_out (serial),
        .count      (count),
        .id         (id)
    );

    // The flow removes the buffers that synthesis maps, so the serial output keeps
    // one of its own (flow/keep.tcl)
    detox_buf_2 serial_buffer (
        .A (serial),
        .X (serial_out)
    );

    // A strong inverted copy of the serial output, and a flag that is high while the
    // block is neither enabled nor shifting out a one; both are kept as drawn too
    detox_inv_4 serial_driver (
        .A (serial),
        .Y (serial_out_n)
    );

    detox_nor2_1 idle_gate (
        .A (enable),
        .B (serial),
        .Y (idle)
    );

endmodule
