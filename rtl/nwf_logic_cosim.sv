// natwakeflash logic for d_cosim
`timescale 1ps / 1ps

// ngspice maps each bridge list onto one vector, first net as the top bit
module nwf_logic_cosim #(
    parameter int WAKE_CYCLES = 17
) (
    input  logic [32:0] inputs,
    output logic [5:0]  outputs
);

    nwf_logic #(.WAKE_CYCLES(WAKE_CYCLES)) logic_core (
        .clk  (inputs[31]),
        .pd   (inputs[32]),
        .therm(inputs[30:0]),
        .dout (outputs[4:0]),
        .valid(outputs[5])
    );

endmodule
