// wadtia_seq with one input and one output vector for Verilator under d_cosim
module wadtia_seq_cosim (
    input  logic [4:0] inputs,
    output logic [2:0] outputs
);

    // vlnggen lists a module's ports in its own order, so the deck's order is
    // fixed here: the first bridge bit is the vector's top bit.
    wadtia_seq seq (
        .clk   (inputs[4]),
        .rst_n (inputs[3]),
        .pd_in (inputs[2]),
        .test  (inputs[1]),
        .ready (inputs[0]),
        .pd    (outputs[2]),
        .inj   (outputs[1]),
        .done  (outputs[0])
    );

endmodule
