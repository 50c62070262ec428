// ----------------------------------------------------------------------------
// wilkinson_cosim.sv  d_cosim wrapper with one port vector each way
// ----------------------------------------------------------------------------

// vlnggen orders ports by its own rule, so the simulator sees exactly one
// input vector and one output vector, whose bit order the channel netlist
// follows.
module wilkinson_cosim (
    input  logic [3:0]  in_vec,    // {range, comp, rst_n, clk}
    output logic [14:0] out_vec    // {range_q, ramp_en, ramp_rst, hold_off_b, hold_rst, busy, valid, code[7:0]}
);

    wilkinson_ctrl ctrl (
        .clk        (in_vec[0]),
        .rst_n      (in_vec[1]),
        .comp       (in_vec[2]),
        .range_in   (in_vec[3]),
        .code       (out_vec[7:0]),
        .valid      (out_vec[8]),
        .busy       (out_vec[9]),
        .hold_rst   (out_vec[10]),
        .hold_off_b (out_vec[11]),
        .ramp_rst   (out_vec[12]),
        .ramp_en    (out_vec[13]),
        .range_q    (out_vec[14])
    );

endmodule
