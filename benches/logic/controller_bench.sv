// ------------------------------------------------------------------------------
// controller_bench.sv          self-checking controller bench against the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

`include "stage_delays.svh"

module controller_bench;

    // Every kit model has zero delay except the delay stages, which are given
    // STAGE_NS for both edges by SDF from bazlow.logic. Then every output
    // event follows from a CLK edge or a tap, and all of them fall on a 50 ps
    // grid. Checks sample at 12 ps past that grid, away from any race.
    parameter real STAGE_NS    = 0.2;
    parameter int  FAST_STOP   = 3;
    parameter int  LOW_STOP    = 4;
    parameter int  LEAD        = 1;
    parameter int  SEED        = 7;

    localparam real PERIOD_NS = 6.0;
    localparam real HIGH_NS   = 3.0;
    localparam real LEAD_NS   = 1.0;    // inputs move this long before CLK rises
    localparam real HOLD_NS   = 0.05;   // inputs move again after CLK rises
    localparam real SAMPLE_NS = 0.025;
    localparam real OFFSET_NS = 0.012;
    localparam real CLOSE_NS  = 0.005;  // cycle closes this long before CLK rises
    localparam real RET_NS    = 0.3;    // RET is set back this long after CLK falls
    localparam int  SIGNALS   = 7;
    localparam int  STROBES   = 5;      // PCH_N, WL_EN, WDE, SAE and SLEEP
    localparam int  REPORTS   = 20;
    localparam int  RANDOM    = 400;

    // ------------------------------------------------------------------------
    // Design and model
    // ------------------------------------------------------------------------

    logic        CLK;
    logic        RST_N;
    logic        CE;
    logic        WE;
    logic        FAST;
    logic [3:0]  A;
    logic [15:0] D;
    logic        RET;

    wire [3:0]  A_L,   model_A_L;
    wire [15:0] D_L,   model_D_L;
    wire        PCH_N, model_PCH_N;
    wire        WL_EN, model_WL_EN;
    wire        WDE,   model_WDE;
    wire        SAE,   model_SAE;
    wire        SLEEP, model_SLEEP;

    controller dut (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .FAST(FAST), .A(A), .D(D),
        .A_L(A_L), .D_L(D_L), .PCH_N(PCH_N), .WL_EN(WL_EN), .WDE(WDE), .SAE(SAE),
        .RET(RET), .SLEEP(SLEEP)
    );

    controller_model #(
        .FAST_STOP(FAST_STOP), .LOW_STOP(LOW_STOP), .LEAD(LEAD), .STAGE_NS(STAGE_NS)
    ) model (
        .CLK(CLK), .RST_N(RST_N), .CE(CE), .WE(WE), .FAST(FAST), .A(A), .D(D),
        .A_L(model_A_L), .D_L(model_D_L), .PCH_N(model_PCH_N), .WL_EN(model_WL_EN),
        .WDE(model_WDE), .SAE(model_SAE), .RET(RET), .SLEEP(model_SLEEP)
    );

    initial begin
        `CONTROLLER_DELAYS(dut)
    end

    // ------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------

    int                 failures = 0;
    int                 reported = 0;
    int                 cycle    = 0;
    bit                 checking = 1'b0;
    logic [SIGNALS-1:0] wrong    = '0;
    int                 design_edges [STROBES];
    int                 model_edges  [STROBES];
    int                 seed     = SEED;
    logic               retain   = 1'b0;    // RET level of the coming cycles
    bit                 asleep   = 1'b0;    // SLEEP held through this cycle's edge
    bit                 slept    = 1'b0;    // SLEEP seen high since the last access
    bit                 resuming = 1'b0;    // this cycle is the first access after it
    bit                 resumes  = 1'b0;    // and so is the coming one

    int reads    = 0;
    int writes   = 0;
    int idles    = 0;
    int resets   = 0;
    int fast_on  = 0;
    int fast_off = 0;
    int blocked  = 0;
    int pauses   = 0;
    int resumed  = 0;

    function automatic string signal_name(int index);
        case (index)
            0: return "PCH_N";
            1: return "WL_EN";
            2: return "WDE";
            3: return "SAE";
            4: return "SLEEP";
            5: return "A_L";
            default: return "D_L";
        endcase
    endfunction

    function automatic logic [SIGNALS-1:0] differences();
        differences[0] = PCH_N !== model_PCH_N;
        differences[1] = WL_EN !== model_WL_EN;
        differences[2] = WDE   !== model_WDE;
        differences[3] = SAE   !== model_SAE;
        differences[4] = SLEEP !== model_SLEEP;
        differences[5] = A_L   !== model_A_L;
        differences[6] = D_L   !== model_D_L;
    endfunction

    function automatic string shown(int index, bit expected);
        case (index)
            0: return $sformatf("%b", expected ? model_PCH_N : PCH_N);
            1: return $sformatf("%b", expected ? model_WL_EN : WL_EN);
            2: return $sformatf("%b", expected ? model_WDE   : WDE);
            3: return $sformatf("%b", expected ? model_SAE   : SAE);
            4: return $sformatf("%b", expected ? model_SLEEP : SLEEP);
            5: return $sformatf("%h", expected ? model_A_L   : A_L);
            default: return $sformatf("%h", expected ? model_D_L : D_L);
        endcase
    endfunction

    task automatic report(string text);
        if (reported < REPORTS)
            $display("mismatch: cycle %0d, %0.3f ns: %s", cycle, $realtime, text);
        reported++;
    endtask

    // Sampling
    initial begin
        #(OFFSET_NS);
        forever begin
            if (checking) begin
                logic [SIGNALS-1:0] now;
                now = differences();
                for (int index = 0; index < SIGNALS; index++)
                    if (now[index] && !wrong[index])
                        report($sformatf("%s is %s, expected %s", signal_name(index),
                                         shown(index, 0), shown(index, 1)));
                wrong |= now;
            end
            #(SAMPLE_NS);
        end
    end

    // Edge counts catch a strobe pulse that falls between two samples.
    always @(PCH_N)       design_edges[0]++;
    always @(WL_EN)       design_edges[1]++;
    always @(WDE)         design_edges[2]++;
    always @(SAE)         design_edges[3]++;
    always @(SLEEP)       design_edges[4]++;
    always @(model_PCH_N) model_edges[0]++;
    always @(model_WL_EN) model_edges[1]++;
    always @(model_WDE)   model_edges[2]++;
    always @(model_SAE)   model_edges[3]++;
    always @(model_SLEEP) model_edges[4]++;

    // Each cycle closes just before its rising edge, counting every signal
    // that was wrong in it once. A cycle whose edge found SLEEP high must move
    // no access strobe, and the first access after retention must precharge,
    // whatever the model says.
    task automatic close_cycle();
        if (checking) begin
            if (asleep && (design_edges[0] || design_edges[1] || design_edges[2]
                           || design_edges[3])) begin
                report("a strobe moved while SLEEP was high");
                failures++;
            end
            if (resuming && !design_edges[0]) begin
                report("no access after retention");
                failures++;
            end
            for (int index = 0; index < STROBES; index++)
                if (design_edges[index] != model_edges[index]) begin
                    if (!wrong[index])
                        report($sformatf("%s made %0d edges, expected %0d", signal_name(index),
                                         design_edges[index], model_edges[index]));
                    wrong[index] = 1'b1;
                end
            for (int index = 0; index < SIGNALS; index++)
                failures += wrong[index];
        end
        wrong    = '0;
        resuming = resumes;
        resumes  = 1'b0;
        asleep   = SLEEP;
        slept    = slept || SLEEP;
        for (int index = 0; index < STROBES; index++) begin
            design_edges[index] = 0;
            model_edges[index]  = 0;
        end
        cycle++;
    endtask

    // ------------------------------------------------------------------------
    // Cycle
    // ------------------------------------------------------------------------

    // One clock period from LEAD_NS before the rising edge. The inputs are
    // inverted one hold time after the edge, so that every latch and the
    // decode see a change while closed. RET is set back after CLK falls but
    // before the tap does, so that a latch opened by CLK alone shows on SLEEP.
    // A reset edge is placed at its offset from the rising edge, and a
    // negative offset places none.
    task automatic access(input logic enable, input logic write, input logic [3:0] address,
                          input logic [15:0] data, input real assert_at = -1.0,
                          input real release_at = -1.0);
        CE  = enable;
        WE  = write;
        A   = address;
        D   = data;
        RET = retain;
        if (RST_N && enable && retain)
            blocked++;
        else if (RST_N && enable) begin
            if (write) writes++;
            else       reads++;
            if (slept) begin
                resumes = 1'b1;
                resumed++;
            end
            slept = 1'b0;
        end else
            idles++;
        if (FAST) fast_on++;
        else      fast_off++;
        if (assert_at >= 0.0) resets++;

        fork
            begin
                #(LEAD_NS - CLOSE_NS);
                close_cycle();
                #(CLOSE_NS);
                CLK = 1'b1;
                #(HOLD_NS);
                CE = ~CE;
                WE = ~WE;
                A  = ~A;
                D  = ~D;
                RET = ~RET;
                #(HIGH_NS - HOLD_NS);
                CLK = 1'b0;
                #(RET_NS);
                RET = retain;
                #(PERIOD_NS - HIGH_NS - LEAD_NS - RET_NS);
            end
            begin
                if (assert_at >= 0.0) begin
                    #(LEAD_NS + assert_at);
                    RST_N = 1'b0;
                end
            end
            begin
                if (release_at >= 0.0) begin
                    #(LEAD_NS + release_at);
                    RST_N = 1'b1;
                end
            end
        join
    endtask

    task automatic random_access(input real assert_at = -1.0, input real release_at = -1.0);
        logic enable, write;
        enable = ($random(seed) & 3) != 0;
        write  = $random(seed) & 1;
        retain = ($random(seed) & 7) == 0;
        access(enable, write, $random(seed), $random(seed), assert_at, release_at);
    endtask

    // One clock period with CLK stopped low, RET set at its start
    task automatic pause(input logic level);
        retain = level;
        RET    = level;
        pauses++;
        #(LEAD_NS - CLOSE_NS);
        close_cycle();
        #(PERIOD_NS - LEAD_NS + CLOSE_NS);
    endtask

    // ------------------------------------------------------------------------
    // Retention
    // ------------------------------------------------------------------------

    // RET rises and falls with the clock stopped. Accesses requested between
    // must be blocked, and those after must run.
    task automatic retention();
        access(1'b1, 1'b1, 4'h6, 16'h0f0f);
        pause(1'b1);
        pause(1'b1);
        access(1'b1, 1'b0, 4'h6, 16'h0000);
        access(1'b1, 1'b1, 4'h9, 16'hf0f0);
        access(1'b0, 1'b0, 4'h9, 16'h0000);
        pause(1'b1);
        pause(1'b0);
        access(1'b1, 1'b0, 4'h6, 16'h0000);
        access(1'b1, 1'b1, 4'h9, 16'hf0f0);
        pause(1'b1);
        pause(1'b0);
        access(1'b1, 1'b1, 4'h6, 16'h0f0f);
    endtask

    // ------------------------------------------------------------------------
    // Reset phases
    // ------------------------------------------------------------------------

    // Offsets from the rising edge: high before the stop tap, high between the
    // taps, high after the sense tap, low with the latches still closed, and
    // low with them open.
    localparam int PHASES = 5;

    function automatic real phase_at(int phase);
        real stop_ns;
        stop_ns = (FAST ? FAST_STOP : LOW_STOP) * STAGE_NS;
        case (phase)
            0: return 0.1;
            1: return stop_ns + 0.1;
            2: return HIGH_NS / 2;
            3: return HIGH_NS + 0.1;
            default: return PERIOD_NS - LEAD_NS - 0.2;
        endcase
    endfunction

    // Reset is asserted and released in every pair of phases, including a
    // pulse that starts and ends within one high phase.
    task automatic reset_pulses();
        for (int first = 0; first < PHASES; first++)
            for (int last = 0; last < PHASES; last++) begin
                random_access();
                random_access(phase_at(first), -1.0);
                random_access(-1.0, phase_at(last));
                random_access();
                if (last > first) begin
                    random_access(phase_at(first), phase_at(last));
                    random_access();
                end
            end
        random_access(phase_at(3), phase_at(3) + 0.1);
        random_access();
        random_access(phase_at(4), phase_at(4) + 0.1);
        random_access();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // Pins are driven from time zero rather than initialized, so that the
    // gates see an event and leave their unknown start. The first cycle lets
    // the latches settle, and the second is checked while still in reset.
    initial begin
        CLK   = 1'b0;
        RST_N = 1'b0;
        FAST  = 1'b1;
        RET   = 1'b0;
        access(1'b1, 1'b0, 4'h5, 16'h1234);
        checking = 1'b1;
        access(1'b1, 1'b1, 4'h3, 16'hbeef);
        RST_N = 1'b1;

        for (int mode = 1; mode >= 0; mode--) begin
            FAST = mode;
            access(1'b1, 1'b0, 4'h5, 16'h1234);
            access(1'b1, 1'b1, 4'h3, 16'hbeef);
            access(1'b0, 1'b0, 4'ha, 16'h5555);
            access(1'b0, 1'b1, 4'hc, 16'haaaa);
            access(1'b1, 1'b1, 4'hf, 16'hffff);
            access(1'b1, 1'b0, 4'h0, 16'h0000);
            retention();
            reset_pulses();
            retain = 1'b0;
        end

        for (int index = 0; index < RANDOM; index++) begin
            FAST = $random(seed);
            random_access();
        end
        retain = 1'b0;
        access(1'b0, 1'b0, 4'h0, 16'h0000);
        close_cycle();

        $display("# %0d cycles: %0d reads, %0d writes, %0d idle, %0d with reset asserted",
                 cycle, reads, writes, idles, resets);
        $display("# %0d cycles in fast mode, %0d in low mode", fast_on, fast_off);
        $display("# %0d accesses blocked by RET, %0d stopped periods, %0d accesses resumed",
                 blocked, pauses, resumed);
        if (reads == 0 || writes == 0 || idles == 0 || resets == 0 || fast_on == 0
            || fast_off == 0 || blocked == 0 || pauses == 0 || resumed == 0) begin
            $display("mismatch: a kind of cycle was never run");
            failures++;
        end
        if (reported > REPORTS)
            $display("# %0d more mismatches not shown", reported - REPORTS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
