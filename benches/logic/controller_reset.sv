// ------------------------------------------------------------------------------
// controller_reset.sv          unknown controller outputs after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "stage_delays.svh"

module controller_reset;

    // Four copies start from an unknown state, in both modes, with CLK and
    // its inverse, so that one pair powers up with the latches closed.
    parameter int SEED = 11;

    localparam real PERIOD_NS = 4.0;
    localparam real HIGH_NS   = 2.0;
    localparam real SAMPLE_NS = 0.025;
    localparam real OFFSET_NS = 0.012;
    localparam int  HELD      = 2;     // cycles with RST_N low
    localparam int  AFTER     = 8;     // cycles checked after release
    localparam int  COPIES    = 4;
    localparam int  BITS      = 25;

    // ------------------------------------------------------------------------
    // Designs
    // ------------------------------------------------------------------------

    logic        CLK;
    logic        RST_N;
    logic        CE;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    logic        RET;
    wire         CLK_N = ~CLK;

    wire [COPIES*BITS-1:0] outputs;

    genvar number;

    for (number = 0; number < COPIES; number++) begin : copies
        wire [3:0]  A_L;
        wire [15:0] D_L;
        wire        PCH_N, WL_EN, WDE, SAE, SLEEP;

        controller dut (
            .CLK(number < 2 ? CLK : CLK_N), .RST_N(RST_N), .CE(CE), .WE(WE),
            .FAST(number % 2 == 1), .A(A), .D(D),
            .A_L(A_L), .D_L(D_L), .PCH_N(PCH_N), .WL_EN(WL_EN), .WDE(WDE), .SAE(SAE),
            .RET(RET), .SLEEP(SLEEP)
        );

        assign outputs[number*BITS +: BITS] = {SLEEP, A_L, D_L, PCH_N, WL_EN, WDE, SAE};

        initial begin
            `CONTROLLER_DELAYS(dut)
        end
    end

    // ------------------------------------------------------------------------
    // Unknowns
    // ------------------------------------------------------------------------

    // An output bit counts once, however long it stays unknown. The strobes
    // are checked from the start of reset and every output from its release.
    bit             strobes_known = 1'b0;
    bit             all_known     = 1'b0;
    logic [BITS-1:0] unknown [COPIES];
    int             unknowns = 0;
    int             samples  = 0;
    int             seed     = SEED;

    // Bits are compared with 0 and 1, because $isunknown of a bit select with
    // a variable index reads 1 in Icarus 13.
    initial begin
        logic [BITS-1:0] word;
        for (int copy = 0; copy < COPIES; copy++)
            unknown[copy] = '0;
        #(OFFSET_NS);
        forever begin
            for (int copy = 0; copy < COPIES; copy++) begin
                word = outputs[copy*BITS +: BITS];
                for (int bit_index = 0; bit_index < BITS; bit_index++)
                    if ((all_known || (strobes_known && bit_index < 4))
                        && word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1
                        && !unknown[copy][bit_index]) begin
                        unknown[copy][bit_index] = 1'b1;
                        unknowns++;
                        $display("unknown: copy %0d, output bit %0d at %0.3f ns", copy,
                                 bit_index, $realtime);
                    end
            end
            if (strobes_known) samples++;
            #(SAMPLE_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Pins are driven from time zero rather than initialized, so that the
    // gates see an event and leave their unknown start.
    initial begin
        CLK   = 1'b0;
        RST_N = 1'b0;
        CE    = 1'b1;
        WE    = 1'b0;
        A     = 4'h9;
        D     = 16'hc3a5;
        RET   = 1'b0;
        #(0.001);
        strobes_known = 1'b1;
        for (int cycle = 0; cycle < HELD + AFTER; cycle++) begin
            #(PERIOD_NS - HIGH_NS - 1.0);
            if (cycle == HELD) begin
                RST_N = 1'b1;
                all_known = 1'b1;
            end
            CE = ($random(seed) & 3) != 0;
            WE = $random(seed);
            A  = $random(seed);
            D  = $random(seed);
            RET = ($random(seed) & 3) == 0;
            #(1.0);
            CLK = 1'b1;
            #(HIGH_NS);
            CLK = 1'b0;
        end
        #(PERIOD_NS);

        $display("# %0d samples of %0d copies", samples, COPIES);
        if (samples == 0) unknowns++;
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
