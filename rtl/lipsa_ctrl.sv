// lipsa_ctrl: test-mode controller of the Lipsa LNA's DC test mux.
//
// TEST_EN high puts the block in test mode (tm high) and selects TEST_SEL's channel; the mux
// closes channel k's transmission gate while sel[k] = 1 and selb[k] = 0:
//   0 sn     NMOS branch: the mirror output drains
//   1 rn     NMOS branch reference (a copy of the cascode Mn5 at its density)
//   2 sp     PMOS branch
//   3 rp     PMOS branch reference (a copy of the cascode Mp5 at its density)
//   4 rfout  RFOUT's DC level
//   5 rep    the on-die replica of a balanced part's RFOUT level
//   6, 7     test mode on, no channel closed
// TEST_EN low opens every gate, then clears tm.
//
// - test_en and test_sel come from the tester, asynchronous to clk: each bit passes a two-flop
//   synchroniser before any logic sees it. Bits that move together may resolve at different
//   edges, so the synchronised code can pass through another code for one cycle; that code's
//   channel never closes, as any state must hold through the gap below first.
// - tm (test mode; tmb its complement) powers the screen's replica and the branches'
//   references. It rises at the first edge at which the synchronised test_en is seen high, which is
//   the edge that starts the gap below, so no channel closes earlier than GAP_CYCLES edges after
//   it. It falls only at an edge at which every sel[k] is already low (one cycle after the last
//   one fell), and a channel closes only while tm is already high: no channel is ever closed
//   with tm low.
// - Break-before-make: whenever the wanted state changes (any change of the synchronised code
//   while test_en is high, and test_en itself), every gate opens at once and all stay open for
//   GAP_CYCLES clock cycles before the new channel closes; a change during the gap starts it
//   again. The tester's 100 pF load thus never bridges two channels. Codes 6 and 7 count as
//   states of their own (a change between them restarts the gap, though nothing closes).
// - rst_n low opens every gate and clears tm at once, without a clock (asynchronous reset).
//   Release is safe without a reset synchroniser: right after reset every flop past the
//   synchronisers has D equal to its reset value, so a release near a clock edge changes nothing.
// - Each of the fourteen outputs is a flop's own output, so no combinational glitch reaches the
//   1.2-to-3.3 V level shifters of the mux, and all sel lines move at one edge.
//
// Clock: 27 MHz from the tuner's reference. Supply VDDD 1.2 V (kit standard cells).
//
// Latency, in rising clk edges after a pin moves between two edges (the synchroniser takes
// the first two): the gates open and tm rises at the 3rd; a channel closes at the
// (3 + GAP_CYCLES)th, the 5th; after TEST_EN falls, every gate is open at the 3rd, tm low at
// the 4th.

module lipsa_ctrl #(
    parameter int GAP_CYCLES = 2            // cycles with every gate open between channels
) (
    input  logic       clk,
    input  logic       rst_n,               // asynchronous, active low
    input  logic       test_en,             // asynchronous
    input  logic [2:0] test_sel,            // asynchronous: the channel code (above)
    output logic       tm,                  // test mode
    output logic       tmb,                 // its complement
    output logic [5:0] sel,                 // sel[k]: channel k's gate closed
    output logic [5:0] selb                 // their complements
);
    localparam int CW  = (GAP_CYCLES > 1) ? $clog2(GAP_CYCLES) : 1;
    localparam int NCH = 6;                 // channels 0 .. 5; codes 6 and 7 close none

    // The wanted state: {test mode, code}; the code is masked to 0 while test_en is low, so
    // TEST_SEL moving then changes nothing.
    localparam logic [3:0] IDLE = 4'b0000;

    // Two-flop synchronisers (first stage may go metastable; only the second is used).
    logic       en_meta, en_sync;
    logic [2:0] sel_meta, sel_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            sel_meta <= '0;
            sel_sync <= '0;
        end else begin
            en_meta  <= test_en;
            en_sync  <= en_meta;
            sel_meta <= test_sel;
            sel_sync <= sel_meta;
        end
    end

    logic [3:0] want;                       // state asked for by the synchronised pins
    assign want = en_sync ? {1'b1, sel_sync} : IDLE;

    logic [3:0]     want_q;                 // state asked for at the last edge
    logic           on_q;                   // ... its test-mode bit
    logic [2:0]     code_q;                 // ... and its code
    logic [CW-1:0]  gap_q;                  // all-open cycles still owed after a change
    logic           hold;                   // the state held through the gap, in test mode
    logic [NCH-1:0] next_sel;               // gates the output flops take at this edge
    logic           next_tm;                // test mode the output flop takes at this edge

    assign {on_q, code_q} = want_q;

    // Close the wanted channel (none for codes 6 and 7) only once the state has held through
    // the gap, and only while tm is already high.
    assign hold = (want == want_q) && (gap_q == 0) && on_q && tm;
    for (genvar k = 0; k < NCH; k++) begin : g_sel
        assign next_sel[k] = hold && (code_q == 3'(k));
    end

    // tm follows the synchronised test_en up at once, down only once every gate is open.
    assign next_tm = en_sync || (sel != '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            want_q <= IDLE;
            gap_q  <= '0;
        end else begin
            want_q <= want;
            if (want != want_q)
                gap_q <= CW'(GAP_CYCLES - 1);   // this edge opens all; GAP_CYCLES-1 edges follow
            else if (gap_q != 0)
                gap_q <= gap_q - 1'b1;
        end
    end

    // Output flops, reset to all-open and test mode off. Synthesis (rtl/lipsa_ctrl_synth.tcl)
    // puts each true and complement pair on one flop with Q and Q_N (sg13g2_dfrbp_1): both are
    // flop pins.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tm   <= 1'b0;
            tmb  <= 1'b1;
            sel  <= '0;
            selb <= '1;
        end else begin
            tm   <= next_tm;
            tmb  <= ~next_tm;
            sel  <= next_sel;
            selb <= ~next_sel;
        end
    end
endmodule
