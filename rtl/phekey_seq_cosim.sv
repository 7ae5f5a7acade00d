// ------------------------------------------------------------------ //
// phekey_seq_cosim.sv  Port vectors of phekey_seq for d_cosim         //
// ------------------------------------------------------------------ //

`timescale 1ns/1ps

// The Icarus shim keeps each port in one 32-bit word, so the 36 inputs
// and 41 outputs are split over two vectors each. The shim takes
// inputs, then outputs, each in declaration order and each vector from
// its left bit, so the d_cosim node lists follow the concatenations.
module phekey_seq_cosim (
    input  logic [19:0] control,
    input  logic [15:0] sense,
    output logic [23:0] status,
    output logic [16:0] rows
);

    logic        ready;
    logic        serial_data;
    logic        serial_valid;
    logic        done;
    logic        enable_array;
    logic        enable_read;
    logic        read;
    logic        row_reference;
    logic        row_power_reference;
    logic [15:0] row;
    logic [15:0] row_power;

    phekey_seq sequencer (
        .RST_N        (control[19]),
        .START        (control[18]),
        .CLK_SETTLE   (control[17]),
        .CLK_READ     (control[16]),
        .SETTLE_COUNT (control[15:4]),
        .SETTLE_SCALE (control[3:0]),
        .READY        (ready),
        .SDO          (serial_data),
        .SDO_VALID    (serial_valid),
        .DONE         (done),
        .EN_ARRAY     (enable_array),
        .EN_READ      (enable_read),
        .ROW          (row),
        .ROWPWR       (row_power),
        .ROWREF       (row_reference),
        .ROWPWRREF    (row_power_reference),
        .READ         (read),
        .Q            (sense)
    );

    assign status = {ready, serial_data, serial_valid, done, enable_array, enable_read, read,
                     row_power_reference, row_power};
    assign rows   = {row_reference, row};

endmodule
