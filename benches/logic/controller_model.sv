// ------------------------------------------------------------------------------
// controller_model.sv          reference model of the controller's access
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_model #(
    parameter int  FAST_STOP = 3,
    parameter int  LOW_STOP  = 4,
    parameter int  LEAD      = 1,
    parameter real STAGE_NS  = 0.2
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic        FAST,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  A_L,
    output logic [15:0] D_L,
    output logic        PCH_N,
    output logic        WL_EN,
    output logic        WDE,
    output logic        SAE,
    input  logic        RET,
    output logic        SLEEP
);

    logic stop  = 1'b0;
    logic tap   = 1'b0;
    logic open  = 1'b1;
    logic start = 1'b0;
    logic reading;
    logic retained;

    // ------------------------------------------------------------------------
    // Taps
    // ------------------------------------------------------------------------

    // Transport delays, so that each CLK edge reaches both taps whatever the
    // pulse width. FAST is a static pin, changed only between accesses.
    real sense_ns, stop_ns;

    always @(CLK) begin
        stop_ns  = (FAST ? FAST_STOP : LOW_STOP) * STAGE_NS;
        sense_ns = stop_ns + LEAD * STAGE_NS;
        stop <= #(stop_ns) CLK;
        tap  <= #(sense_ns) CLK;
    end

    // ------------------------------------------------------------------------
    // Access start and reset
    // ------------------------------------------------------------------------

    // An access is decided at the rising edge from the pins. A reset asserted
    // during the access ends it, and the next access starts at the first
    // rising edge with RST_N high. RET high at the edge blocks the access.
    always @(posedge CLK) begin
        open    = 1'b0;
        start   = RST_N && CE && !RET;
        reading = !WE;
    end

    always @(negedge RST_N) start = 1'b0;

    always @(negedge CLK) start = 1'b0;

    always @(negedge tap) if (!CLK) open = 1'b1;

    // ------------------------------------------------------------------------
    // Latched address, data and retention
    // ------------------------------------------------------------------------

    always @(posedge CLK) begin
        A_L      = A;
        D_L      = D;
        retained = RET;
    end

    always @(open or A or D or RET) begin
        if (open) begin
            A_L      = A;
            D_L      = D;
            retained = RET;
        end
    end

    // ------------------------------------------------------------------------
    // Strobes
    // ------------------------------------------------------------------------

    assign PCH_N = start;
    assign WL_EN = start && !(reading && stop);
    assign WDE   = start && !reading;
    assign SAE   = start && reading && tap;
    assign SLEEP = retained;

endmodule
