// natwakeflash logic for d_cosim
`timescale 1ps / 1ps

// ngspice's Icarus shim keeps each port in one 32-bit word, so the 33 inputs come as three
// ports, in the order of the bridge list (pd, clk, therm31 down to therm1)
module nwf_logic_cosim (
    input  logic        pd,
    input  logic        clk,
    input  logic [31:1] therm,
    output logic [5:0]  outputs
);

    // The shim sets the time-zero inputs before any process waits on them, so a pd that is
    // high from power-up gives no edge. Delay pd by one tick so the reset sees its rise.
    wire pd_late;
    assign #1 pd_late = pd;

    nwf_logic logic_core (
        .clk  (clk),
        .pd   (pd_late),
        .therm(therm),
        .dout (outputs[4:0]),
        .valid(outputs[5])
    );

endmodule
