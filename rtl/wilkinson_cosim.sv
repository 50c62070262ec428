// ----------------------------------------------------------------------------
// wilkinson_cosim.sv  d_cosim wrapper with one port vector each way
// ----------------------------------------------------------------------------

// vlnggen orders separate ports by its own rule, so the simulator sees one
// input vector and one output vector, and the channel netlist lists their
// bits most significant first.
module wilkinson_cosim (
    input  logic [4:0]  in_vec,    // {follow, range_in, comp, rst_n, clk}
    output logic [18:0] out_vec    // {plate_release, range_q, track, arm, discharge,
                                   //  hold_off_b, ramp_rst, ramp_en, comp_en, busy, valid,
                                   //  code[7:0]}
);

    wilkinson_ctrl ctrl (
        .clk           (in_vec[0]),
        .rst_n         (in_vec[1]),
        .comp          (in_vec[2]),
        .range_in      (in_vec[3]),
        .follow        (in_vec[4]),
        .code          (out_vec[7:0]),
        .valid         (out_vec[8]),
        .busy          (out_vec[9]),
        .comp_en       (out_vec[10]),
        .ramp_en       (out_vec[11]),
        .ramp_rst      (out_vec[12]),
        .hold_off_b    (out_vec[13]),
        .discharge     (out_vec[14]),
        .arm           (out_vec[15]),
        .track         (out_vec[16]),
        .range_q       (out_vec[17]),
        .plate_release (out_vec[18])
    );

endmodule
