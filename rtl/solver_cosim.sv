// Solver with one input and one output vector

module solver_cosim (
    input  logic [32:0] din,
    output logic [63:0] en
);

    solver core (
        .clk_cmp (din[32]),
        .clk_upd (din[31]),
        .rst_n   (din[30]),
        .fast    (din[29]),
        .ld_en   (din[28]),
        .comp    (din[27:20]),
        .gs_fast (din[19:10]),
        .gs_eco  (din[9:0]),
        .en      (en)
    );

endmodule
