// lipsa_ctrl_tb: self-checking Icarus bench of the test controller (command bench ctrl_tb).
//
// Prints exactly two figure lines at the end:
//   failures = N          every failed check (rows ctrl_bench, max 0)
//   unknown_outputs = N   samples at which any of the 14 outputs (tm, tmb, sel[5:0], selb[5:0])
//                         holds x or z once reset has been applied (ctrl_reset)
// Diagnostic lines start with "ctrl_tb:" and carry no "name = value" text.
// A watchdog ends a hung run with $fatal (non-zero exit, no figures).
//
// The pins ask for one of nine states: test_en low (OFF), or test_en high with code 0 .. 7;
// codes 0 .. 5 close that channel, 6 and 7 none.
//
// Checks, each independent of the design's own code:
//   reference  a cycle model: after edge j the closed channel is the one that state w[j-2]
//              (asked two edges earlier: two-flop synchronisers) names, if w[j-2] .. w[j-2-GAP]
//              all agree, else none (break-before-make restarts on every change); tm after
//              edge j is high if w[j-2] is a test-mode state or a channel was closed after edge
//              j-1; all open and tm low in reset
//   complement tmb == ~tm and selb[k] == ~sel[k] at every sample
//   exclusive  at most one sel[k] high at every sample
//   order      no sel[k] high while tm is low, at every sample; tm falls only at an edge after
//              which, and before which, every gate was open
//   gap        a gate closes only after at least GAP clock edges with every gate open, and at
//              least GAP edges after tm rose
//   latency    directed: tm rises at the 3rd edge after TEST_EN, a channel closes at the 5th;
//              a code change opens all at the 3rd and closes the new channel at the 5th;
//              TEST_EN falling opens all at the 3rd and drops tm at the 4th
//   edges      outputs move only at a rising clock edge or when rst_n falls (flop outputs)
//   reset      rst_n low opens every gate and clears tm at once: with the clock running, with
//              it stopped, in a break-before-make gap, for a pulse that no clock edge sees; and
//              holds them so; x on the inputs during reset reaches no output
//   settle     after the inputs have been still for GAP+4 cycles the asked channel is closed
//              (none for OFF, 6, 7) and tm is test_en
//   coverage   every kind of event below was seen, so that a bench that checks nothing fails:
//              each of the 72 ordered pairs of the nine states as a directed step, each of the
//              30 ordered pairs of channels closing in turn at the outputs, every channel closed
//
// Stimulus: directed steps, then random asynchronous changes from a fixed seed. Input edges
// keep >= 2 ns from clock edges (zero-delay RTL would race otherwise); the synchroniser's
// metastability is a matter for the gate netlist in ngspice, not for this bench.

`timescale 1ns / 1ps

module lipsa_ctrl_tb;
    localparam real TCLK       = 1000.0 / 27.0;   // 27 MHz, ns
    localparam int  GAP        = 2;               // break-before-make cycles (the RTL default)
    localparam int  SYNC       = 2;               // synchroniser depth
    localparam int  NCH        = 6;               // channels 0 .. 5
    localparam int  N_RANDOM   = 1200;            // random input changes
    localparam int  SEED       = 20240611;        // fixed seed
    localparam int  MAX_REPORT = 25;              // diagnostic lines printed at most
    localparam int  SETTLE     = SYNC + GAP + 4;  // cycles after which the inputs have settled

    // States as the pins ask: 0 .. 7 the code with test_en high; OFF test_en low.
    localparam int OFF  = 8;
    localparam int NST  = 9;
    localparam int OPEN = -1;                     // a channel: none closed

    logic       clk = 1'b0, clk_run = 1'b1;
    logic       rst_n, test_en;
    logic [2:0] test_sel;
    wire        tm, tmb;
    wire  [5:0] sel, selb;

    lipsa_ctrl dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .test_sel(test_sel),
        .tm(tm), .tmb(tmb), .sel(sel), .selb(selb)
    );

    always #(TCLK / 2.0) if (clk_run) clk = ~clk; else clk = 1'b0;

    int  failures = 0, unknown_outputs = 0, reported = 0;
    bit  reset_seen = 1'b0;                      // rst_n has been low at least once
    int  seed = SEED;

    function automatic void fail(input string msg);
        failures++;
        if (reported < MAX_REPORT) begin
            reported++;
            $display("ctrl_tb: FAIL at %0.3f ns: %s", $realtime, msg);
        end
    endfunction

    // ---- observed state and x/z tests --------------------------------------------------------
    function automatic bit known(input logic b);
        return b === 1'b0 || b === 1'b1;
    endfunction

    function automatic bit outs_known();        // every one of the 14 outputs 0 or 1
        logic [13:0] all;
        all = {tm, tmb, sel, selb};
        for (int i = 0; i < 14; i++) if (!known(all[i])) return 1'b0;
        return 1'b1;
    endfunction

    function automatic int n_closed();
        int n = 0;
        for (int k = 0; k < NCH; k++) if (sel[k] === 1'b1) n++;
        return n;
    endfunction

    function automatic int observed();           // the one closed channel, else OPEN
        int ch = OPEN;
        for (int k = 0; k < NCH; k++) if (sel[k] === 1'b1) ch = k;
        return (n_closed() == 1) ? ch : OPEN;
    endfunction

    function automatic bit all_open();
        return sel === 6'b000000 && selb === 6'b111111;
    endfunction

    function automatic bit all_off();            // the reset state
        return all_open() && tm === 1'b0 && tmb === 1'b1;
    endfunction

    function automatic string outs();
        return $sformatf("tm %b tmb %b sel %b selb %b", tm, tmb, sel, selb);
    endfunction

    function automatic int asked(input logic en, input logic [2:0] code);
        if (en !== 1'b1) return OFF;
        return int'(code);
    endfunction

    function automatic int ch_of(input int st);  // the channel a state closes
        return (st < NCH) ? st : OPEN;
    endfunction

    function automatic string st_name(input int st);
        if (st == OFF) return "off";
        return $sformatf("code %0d", st);
    endfunction

    // Sample-level rules, used at every sample point.
    function automatic void check_static(input string where);
        if (reset_seen && !outs_known()) begin
            unknown_outputs++;
            if (reported < MAX_REPORT) begin
                reported++;
                $display("ctrl_tb: unknown output at %0.3f ns (%s): %s", $realtime, where, outs());
            end
        end
        if (!reset_seen) return;
        if (tmb !== ~tm)    fail({"tmb is not the complement of tm (", where, ")"});
        if (selb !== ~sel)  fail({"selb is not the complement of sel (", where, ")"});
        if (n_closed() > 1) fail({"two gates closed at once (", where, "): ", outs()});
        if (n_closed() > 0 && tm !== 1'b1)
            fail({"a gate closed while tm is low (", where, "): ", outs()});
    endfunction

    // ---- reference model and edge-time rules ---------------------------------------------
    int  hist[$];                                // asked state at past edges, newest first
    int  prev_exp_ch = OPEN;                     // the model's channel after the last edge
    int  off_run = 0;                            // consecutive edges with every gate open
    int  tm_run = 0;                             // consecutive edges with tm high
    int  prev_obs = OPEN;
    bit  prev_tm = 1'b0, prev_any = 1'b0;        // tm, and any gate closed, after the last edge
    realtime last_posedge = -1.0, last_rst_fall = -1.0;
    bit  checking = 1'b0;                        // reference comparison on (after first reset)

    // coverage
    int  cov_close[NCH];                         // closings of each channel
    int  cov_ch_pair[NCH][NCH];                  // channel a, then channel b closed next
    int  cov_pair[NST][NST];                     // directed steps from state a to b, both settled
    int  cov_tm_rise = 0, cov_tm_fall = 0, cov_restart = 0, cov_en_blip = 0;
    int  cov_reset_live = 0, cov_reset_noclk = 0, cov_reset_gap = 0, cov_reset_pulse = 0;
    int  cov_sel_while_off = 0, cov_latency = 0;
    int  last_closed = OPEN;                     // the last channel that was closed

    function automatic void hist_clear();
        hist.delete();
        for (int i = 0; i < SYNC + GAP + 2; i++) hist.push_back(OFF);
    endfunction

    function automatic int expected_ch();
        int w;
        w = hist[SYNC];                          // asked SYNC edges ago (index 0 is this edge)
        for (int i = SYNC + 1; i <= SYNC + GAP; i++) if (hist[i] != w) return OPEN;
        return ch_of(w);
    endfunction

    function automatic void after_reset();       // edge-rule state once rst_n has fallen
        prev_exp_ch = OPEN;
        prev_obs    = OPEN;
        prev_tm     = 1'b0;
        prev_any    = 1'b0;
        off_run     = 0;
        tm_run      = 0;
        last_closed = OPEN;
    endfunction

    always @(posedge clk) begin
        last_posedge = $realtime;
        if (rst_n === 1'b1) begin
            hist.push_front(asked(test_en, test_sel));   // inputs are still here at the edge
            void'(hist.pop_back());
        end else begin
            hist_clear();
        end
        #0.5;                                            // after the flops have moved
        check_static("after a clock edge");
        if (checking) begin
            int  exp_ch, obs;
            bit  exp_tm;
            exp_ch = (rst_n === 1'b1) ? expected_ch() : OPEN;
            exp_tm = (rst_n === 1'b1) && (hist[SYNC] != OFF || prev_exp_ch != OPEN);
            prev_exp_ch = exp_ch;
            obs    = observed();
            if (outs_known() && (obs != exp_ch || (exp_ch == OPEN && !all_open()) || tm !== exp_tm))
                fail($sformatf("reference: channel %0d and tm %0d expected, outputs %s",
                               exp_ch, exp_tm, outs()));
            // break-before-make and tm order, judged on the outputs alone
            if (obs != OPEN && obs != prev_obs) begin
                if (off_run < GAP)
                    fail($sformatf("gate %0d closed after %0d all-open edges (needs %0d)",
                                   obs, off_run, GAP));
                if (tm_run < GAP)
                    fail($sformatf("gate %0d closed %0d edges after tm rose (needs %0d)",
                                   obs, tm_run, GAP));
                cov_close[obs]++;
                if (last_closed != OPEN && last_closed != obs) cov_ch_pair[last_closed][obs]++;
                last_closed = obs;
            end
            if (prev_tm && tm === 1'b0) begin
                if (prev_any) fail("tm fell at an edge before which a gate was closed");
                cov_tm_fall++;
            end
            if (!prev_tm && tm === 1'b1) cov_tm_rise++;
            off_run  = (all_open()) ? off_run + 1 : 0;
            tm_run   = (tm === 1'b1) ? tm_run + 1 : 0;
            prev_obs = obs;
            prev_tm  = (tm === 1'b1);
            prev_any = (n_closed() > 0);
        end
    end

    // Outputs must move only at a rising clock edge or when reset falls.
    always @(tm or tmb or sel or selb) begin
        if (reset_seen && $realtime != last_posedge && $realtime != last_rst_fall)
            fail($sformatf("an output moved away from a clock edge and from reset: %s", outs()));
    end

    // Samples between edges as well (complement, exclusion, order, x/z).
    always @(negedge clk) check_static("between clock edges");

    always @(negedge rst_n) begin
        last_rst_fall = $realtime;
        reset_seen    = 1'b1;
        hist_clear();
        after_reset();
        #0.2;
        check_static("just after rst_n fell");
        if (!all_off()) fail({"rst_n low did not open every gate and clear tm at once: ", outs()});
        after_reset();
    end

    // ---- stimulus helpers ------------------------------------------------------------------
    // Asks for channel ch, holds rst_n low for `hold` cycles once the gap has begun (3rd edge:
    // every gate open, tm high), releases it and checks that channel ch closes again.
    task automatic reset_in_gap(input int ch, input int hold, input string where,
                                input string what);
        set_state(ch);
        cycles(SYNC + 1);
        if (!all_open() || tm !== 1'b1) fail({"not in ", where, " after the 3rd edge: ", outs()});
        rst_n = 1'b0;
        cov_reset_gap++;
        cycles(hold);
        rst_n = 1'b1;
        cycles(SETTLE + 1);
        void'(expect_settled(what));
    endtask

    task automatic to_mid_cycle();               // to a point well between two clock edges
        @(posedge clk);
        #(TCLK * 0.4);
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #(TCLK * 0.4);
    endtask

    task automatic set_state(input int st);      // OFF leaves test_sel where it is
        if (st == OFF) begin
            test_en = 1'b0;
        end else begin
            test_en  = 1'b1;
            test_sel = 3'(st);
        end
    endtask

    // After the inputs have been still long enough, the asked state must be shown.
    function automatic bit expect_settled(input string what);
        int want, ch;
        want = asked(test_en, test_sel);
        ch   = ch_of(want);
        if (observed() != ch || (ch == OPEN && !all_open()) || tm !== (want != OFF)) begin
            fail($sformatf("settle (%s): %s asked, outputs %s", what, st_name(want), outs()));
            return 1'b0;
        end
        return 1'b1;
    endfunction

    // From mid-cycle: ask for a state, wait until it has settled, check it; 1 if it held.
    task automatic go(input int st, input string what, output bit ok);
        set_state(st);
        cycles(SETTLE);
        ok = expect_settled(what);
    endtask

    task automatic step(input int st, input string what);
        bit ok;
        go(st, what, ok);
    endtask

    // From mid-cycle: ask for a state and count the edges (1 = the first edge after the pin
    // moved) to the old channel opening, to tm changing and to the new channel closing
    // (0: did not happen within SETTLE + 2 edges).
    task automatic measure(input int st, output int e_open, output int e_tm, output int e_close);
        int  ch0, ch1;
        logic tm0;
        ch0 = observed();
        ch1 = ch_of(st);
        tm0 = tm;
        e_open = 0; e_tm = 0; e_close = 0;
        set_state(st);
        for (int i = 1; i <= SETTLE + 2; i++) begin
            @(posedge clk);
            #0.5;
            if (e_open == 0 && ch0 != OPEN && sel[ch0] !== 1'b1) e_open = i;
            if (e_tm == 0 && tm !== tm0) e_tm = i;
            if (e_close == 0 && ch1 != OPEN && observed() == ch1) e_close = i;
        end
        #(TCLK * 0.4 - 0.5);
    endtask

    task automatic expect_latency(input int from, input int st, input int want_open,
                                  input int want_tm, input int want_close);
        int e_open, e_tm, e_close;
        step(from, "before a latency step");
        measure(st, e_open, e_tm, e_close);
        $display("ctrl_tb: latency %s to %s: old gate open at edge %0d, tm moved at edge %0d, new gate closed at edge %0d (0: none)",
                 st_name(from), st_name(st), e_open, e_tm, e_close);
        if (e_open != want_open || e_tm != want_tm || e_close != want_close)
            fail($sformatf("latency %s to %s: edges open %0d tm %0d close %0d, wanted %0d %0d %0d",
                           st_name(from), st_name(st), e_open, e_tm, e_close,
                           want_open, want_tm, want_close));
        cov_latency++;
    endtask

    // ---- the run -----------------------------------------------------------------------------
    initial begin : watchdog
        #(TCLK * (N_RANDOM * 12 + 6000));
        $display("ctrl_tb: watchdog expired, the run did not finish");
        $fatal(1);
    end

    initial begin : run
        bit ok;
        hist_clear();
        // Power-up: everything unknown, clock running.
        rst_n = 1'bx; test_en = 1'bx; test_sel = 3'bxxx;
        cycles(3);

        // Reset with x on the inputs: outputs must be known and all-off.
        rst_n = 1'b0;
        checking = 1'b1;
        cycles(4);
        if (!all_off()) fail({"outputs not all-off during reset with unknown inputs: ", outs()});
        test_en = 1'b0; test_sel = 3'd0;
        cycles(1);
        rst_n = 1'b1;                            // released between clock edges
        cycles(8);
        ok = expect_settled("idle after reset");

        // Latency, in edges after the pin moved: synchroniser 2, change seen at the 3rd, GAP.
        expect_latency(OFF, 2, 0, SYNC + 1, SYNC + 1 + GAP);        // TEST_EN rises
        expect_latency(2, 4, SYNC + 1, 0, SYNC + 1 + GAP);          // a code change
        expect_latency(4, 6, SYNC + 1, 0, 0);                       // to no channel
        expect_latency(6, 5, 0, 0, SYNC + 1 + GAP);                 // from no channel
        expect_latency(5, OFF, SYNC + 1, SYNC + 2, 0);              // TEST_EN falls
        expect_latency(OFF, 7, 0, SYNC + 1, 0);                     // test mode, no channel
        expect_latency(7, OFF, 0, SYNC + 1, 0);                     // tm alone falls

        // Every ordered pair of the nine states, each step settled and checked. OFF to a code
        // moves test_en and test_sel together; a code to OFF keeps test_sel.
        for (int a = 0; a < NST; a++)
            for (int b = 0; b < NST; b++) begin
                bit ok_a, ok_b;
                if (a == b) continue;
                go(a, $sformatf("pair %s to %s, first", st_name(a), st_name(b)), ok_a);
                go(b, $sformatf("pair %s to %s, second", st_name(a), st_name(b)), ok_b);
                if (ok_a && ok_b) cov_pair[a][b]++;
            end

        // test_sel moving while test_en is low asks for no channel: no gate may close.
        step(OFF, "off before test_sel moves");
        for (int i = 0; i < 8; i++) begin
            test_sel = 3'(i);
            cycles(1);
            if (observed() != OPEN || tm !== 1'b0) fail("a gate closed or tm rose while test_en was low");
            cov_sel_while_off++;
        end
        cycles(SETTLE);
        ok = expect_settled("off after test_sel moved");

        // test_en off for one cycle, then for two, with each channel closed: the gate opens,
        // the gap restarts, it recloses.
        for (int k = 0; k < NCH; k++) begin
            step(k, "before a one-cycle test_en blip");
            test_en = 1'b0; cycles(1); test_en = 1'b1;
            cycles(SETTLE + 1);
            ok = expect_settled("after a one-cycle test_en blip");
            test_en = 1'b0; cycles(2); test_en = 1'b1;
            cycles(SETTLE + 1);
            ok = expect_settled("after a two-cycle test_en blip");
            cov_en_blip++;
        end

        // A one-cycle blip of the code while channel 0 is closed: it opens, the gap restarts,
        // it recloses. Then a request shorter than the gap: channel 3, back to 0 two cycles on.
        step(0, "channel 0 before a code blip");
        test_sel = 3'd1; cycles(1); test_sel = 3'd0;
        cov_restart++;
        cycles(SETTLE + 1);
        ok = expect_settled("channel 0 after a one-cycle blip");
        test_sel = 3'd3; cycles(2); test_sel = 3'd0;
        cov_restart++;
        cycles(SETTLE + 1);
        ok = expect_settled("channel 0 after a short channel 3 request");
        // Bits of one code change one cycle apart (5 -> 4 -> 6 -> 2): each move restarts it.
        step(5, "channel 5 before a bit-by-bit change");
        test_sel[0] = 1'b0; cycles(1); test_sel[1] = 1'b1; cycles(1); test_sel[2] = 1'b0;
        cov_restart++;
        cycles(SETTLE + 1);
        ok = expect_settled("channel 2 after a bit-by-bit change");

        // Inputs moving 2 ns before and 2 ns after a clock edge.
        @(posedge clk); #(TCLK - 2.0); set_state(5);
        cycles(SETTLE); ok = expect_settled("channel 5, input 2 ns before an edge");
        @(posedge clk); #2.0; set_state(1);
        cycles(SETTLE); ok = expect_settled("channel 1, input 2 ns after an edge");

        // Asynchronous reset with the clock running, while channel 1 is closed.
        to_mid_cycle();
        rst_n = 1'b0;                            // the negedge rst_n block checks all-off
        cov_reset_live++;
        cycles(3);
        if (!all_off()) fail({"outputs not all-off while rst_n held low (clock running): ", outs()});
        rst_n = 1'b1;                            // release with test_en still high
        cycles(SETTLE + 1);
        ok = expect_settled("channel 1 again after a reset released with test_en high");

        // Asynchronous reset in a break-before-make gap: channel 1 to 4, reset after the 3rd
        // edge (every gate open, tm high, the gap running); released with channel 4 asked.
        reset_in_gap(4, 2, "the gap", "channel 4 after a reset in the gap");
        // ... and in the gap after test mode has just begun (OFF to channel 3).
        step(OFF, "off before a reset in the first gap");
        reset_in_gap(3, 1, "the first gap", "channel 3 after a reset in the first gap");

        // A reset pulse between two clock edges, seen by no edge, with channel 3 closed: all
        // open at once, then the full latency again (the synchronisers were cleared).
        to_mid_cycle();
        rst_n = 1'b0;
        #5.0 rst_n = 1'b1;
        cov_reset_pulse++;
        #(TCLK * 0.3);
        if (!all_off()) fail({"outputs not all-off after a reset pulse: ", outs()});
        cycles(SETTLE);
        ok = expect_settled("channel 3 after a reset pulse");
        // A reset in test mode with no channel (code 7): tm clears at once.
        step(7, "code 7 before a reset");
        rst_n = 1'b0;
        cov_reset_live++;
        cycles(2);
        rst_n = 1'b1;
        cycles(SETTLE + 1);
        ok = expect_settled("code 7 after a reset");

        // Asynchronous reset with the clock stopped, while channel 5 is closed.
        step(5, "channel 5 before a reset without clock");
        @(negedge clk); clk_run = 1'b0;
        #(TCLK);
        rst_n = 1'b0;
        cov_reset_noclk++;
        #(5 * TCLK);
        check_static("reset held without clock");
        if (!all_off()) fail({"outputs not all-off after rst_n fell with the clock stopped: ", outs()});
        test_en = 1'b0;
        #(TCLK * 0.3); rst_n = 1'b1;
        #(TCLK * 0.3); clk_run = 1'b1;
        cycles(SETTLE);
        ok = expect_settled("idle after a reset without clock");

        // Random asynchronous changes, fixed seed; about one in four waits long enough to settle.
        void'($urandom(seed));
        for (int i = 0; i < N_RANDOM; i++) begin
            int wait_cycles, bit_k;
            @(posedge clk);
            #(2.0 + (TCLK - 4.0) * ($urandom % 1000) / 1000.0);
            bit_k = $urandom % 3;
            case ($urandom % 6)
                0: test_en  = ~test_en;
                1: test_sel[bit_k] = ~test_sel[bit_k];
                2: test_sel = 3'($urandom);
                3: begin test_en = ~test_en; test_sel = 3'($urandom); end
                4: test_en  = 1'b1;
                5: begin test_en = 1'b1; test_sel = 3'($urandom % NCH); end
            endcase
            wait_cycles = ($urandom % 4 == 0) ? SETTLE : $urandom % (SYNC + GAP + 2);
            repeat (wait_cycles) @(posedge clk);
            if (wait_cycles == SETTLE) begin
                #(TCLK * 0.4);
                ok = expect_settled("random");
            end
        end
        cycles(SETTLE);
        ok = expect_settled("end of random phase");

        // Coverage: every kind of event must have happened and been judged.
        for (int k = 0; k < NCH; k++)
            if (cov_close[k] < 5) fail($sformatf("coverage: channel %0d closed fewer than 5 times", k));
        for (int a = 0; a < NCH; a++)
            for (int b = 0; b < NCH; b++)
                if (a != b && cov_ch_pair[a][b] < 1)
                    fail($sformatf("coverage: channel %0d never followed by channel %0d", a, b));
        for (int a = 0; a < NST; a++)
            for (int b = 0; b < NST; b++)
                if (a != b && cov_pair[a][b] < 1)
                    fail($sformatf("coverage: no settled step from %s to %s", st_name(a), st_name(b)));
        if (cov_tm_rise < 5)        fail("coverage: tm rose fewer than 5 times");
        if (cov_tm_fall < 5)        fail("coverage: tm fell fewer than 5 times");
        if (cov_restart < 3)        fail("coverage: fewer than 3 gap restarts");
        if (cov_en_blip < NCH)      fail("coverage: test_en blips not on every channel");
        if (cov_latency < 7)        fail("coverage: latency steps missing");
        if (cov_reset_live < 2)     fail("coverage: fewer than 2 resets with the clock running");
        if (cov_reset_noclk < 1)    fail("coverage: no reset with the clock stopped");
        if (cov_reset_gap < 2)      fail("coverage: fewer than 2 resets in a gap");
        if (cov_reset_pulse < 1)    fail("coverage: no reset pulse between edges");
        if (cov_sel_while_off < 1)  fail("coverage: no test_sel change with test_en low");
        $display("ctrl_tb: closings %0d %0d %0d %0d %0d %0d (channels 0-5), tm rose %0d fell %0d times",
                 cov_close[0], cov_close[1], cov_close[2], cov_close[3], cov_close[4], cov_close[5],
                 cov_tm_rise, cov_tm_fall);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
