// ------------------------------------------------------------------------------
// controller.sv          access timing, input latches and sense delay
// ------------------------------------------------------------------------------

// A read opens its wordline from CLK rising to the stop tap, which comes
// once the slowest assigned cell has passed its 6-sigma split at every corner,
// and fires SAE LEAD stages later, once the wordline has closed from both ends,
// so that the bitlines float while the sense amplifier kicks them. The short
// pulse keeps the read bitline from a full swing, which the precharge would
// otherwise restore every read.
module controller #(
    parameter int         FAST_STOP = 3,
    parameter int         LOW_STOP  = 4,
    parameter int         LEAD      = 1,
    parameter logic [7:0] COARSE    = 8'b0000_0101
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

    if (FAST_STOP < 1 || LOW_STOP < 1 || LEAD < 1 || FAST_STOP > 8 || LOW_STOP > 8)
        $error("controller: each tap needs one to eight stages");

    localparam int STAGES = FAST_STOP > LOW_STOP ? FAST_STOP : LOW_STOP;
    logic [STAGES:0]     chain;
    logic [LEAD:0]       lead;
    logic                stop;
    logic                tap;
    logic                gate_n;
    logic                ce_l, we_l, rst_l, ret_l;
    logic                enable, read, write;
    logic                hold_n;
    logic                pch, wde_n, sae_n;

    // ------------------------------------------------------------------------
    // Stop chain, stop tap and sense lead
    // ------------------------------------------------------------------------
    // Stages marked in COARSE are clkdlybuf4s50 cells, about 2.5 dlygate4sd1
    // stages each, which keeps the chain short in cells and power.
    assign chain[0] = CLK;
    for (genvar i = 0; i < STAGES; i++) begin : delay
        if (COARSE[i]) begin : coarse
            sky130_fd_sc_hd__clkdlybuf4s50_1 stage (.A(chain[i]), .X(chain[i+1]));
        end else begin : fine
            sky130_fd_sc_hd__dlygate4sd1_1 stage (.A(chain[i]), .X(chain[i+1]));
        end
    end
    sky130_fd_sc_hd__mux2_1 stop_mux (
        .A0(chain[LOW_STOP]), .A1(chain[FAST_STOP]), .S(FAST), .X(stop)
    );

    // The lead follows the mux, so it serves both modes. One coarse stage
    // covers the close of the wordline from both ends at ff, hot.
    assign lead[0] = stop;
    for (genvar i = 0; i < LEAD; i++) begin : sense
        sky130_fd_sc_hd__clkdlybuf4s50_1 stage (.A(lead[i]), .X(lead[i+1]));
    end
    assign tap = lead[LEAD];

    // ------------------------------------------------------------------------
    // Input latches
    // ------------------------------------------------------------------------

    // The latches close on CLK rising but reopen only when the tap falls, well
    // after CLK falls, so that inputs changed during the high phase never reach
    // the write drivers or a predecoder before every enable is low.
    sky130_fd_sc_hd__or2_4 gate_drive (.A(CLK), .B(tap), .X(gate_n));

    for (genvar i = 0; i < 4; i++) begin : address
        sky130_fd_sc_hd__dlxtn_1 latch (.D(A[i]), .GATE_N(gate_n), .Q(A_L[i]));
    end

    for (genvar i = 0; i < 16; i++) begin : data
        sky130_fd_sc_hd__dlxtn_1 latch (.D(D[i]), .GATE_N(gate_n), .Q(D_L[i]));
    end

    sky130_fd_sc_hd__dlxtn_1 ce_latch    (.D(CE),    .GATE_N(gate_n), .Q(ce_l));
    sky130_fd_sc_hd__dlxtn_1 we_latch    (.D(WE),    .GATE_N(gate_n), .Q(we_l));
    sky130_fd_sc_hd__dlxtn_1 ret_latch   (.D(RET),   .GATE_N(gate_n), .Q(ret_l));

    // Reset asserts at once through RST_N and clears its own latch, so the
    // access stays off until a CLK rising edge finds RST_N high, even after a
    // pulse that starts and ends within one high phase.
    sky130_fd_sc_hd__dlrtn_1 reset_latch (
        .D(RST_N), .GATE_N(gate_n), .RESET_B(RST_N), .Q(rst_l)
    );

    // ------------------------------------------------------------------------
    // Access decode
    // ------------------------------------------------------------------------

    assign enable = ce_l & rst_l & RST_N & ~ret_l;
    assign read   = enable & ~we_l;
    assign write  = enable & we_l;

    // ------------------------------------------------------------------------
    // Strobes
    // ------------------------------------------------------------------------

    sky130_fd_sc_hd__nand2_4 pch_gate  (.A(CLK), .B(enable), .Y(pch));
    sky130_fd_sc_hd__inv_8   pch_drive (.A(pch), .Y(PCH_N));

    // A read closes the wordline at the stop tap, LEAD stages before the
    // sense amplifier fires.
    sky130_fd_sc_hd__nand2_1 wl_stop  (.A(stop), .B(read), .Y(hold_n));
    sky130_fd_sc_hd__and3_4  wl_drive (.A(hold_n), .B(enable), .C(CLK), .X(WL_EN));

    sky130_fd_sc_hd__nand2_1 wde_gate  (.A(CLK), .B(write), .Y(wde_n));
    sky130_fd_sc_hd__inv_6   wde_drive (.A(wde_n), .Y(WDE));

    sky130_fd_sc_hd__nand3_2 sae_gate  (.A(CLK), .B(tap), .C(read), .Y(sae_n));
    sky130_fd_sc_hd__inv_8   sae_drive (.A(sae_n), .Y(SAE));

    // ------------------------------------------------------------------------
    // Retention
    // ------------------------------------------------------------------------

    // SLEEP turns the array's header off, so the keeper alone feeds VCELL.
    sky130_fd_sc_hd__buf_4 sleep_drive (.A(ret_l), .X(SLEEP));

endmodule
