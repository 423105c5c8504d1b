// Unit test bench of calib_ctrl (Verilator --binary --timing). A monotonic, non-uniform trim model
// (fine steps in the middle, coarse at the ends, like a tap ladder) and an ideal comparator with a
// auto-zero model driven by the controller's phase outputs az, sela, selb stand for the analog side. For both polarities, every
// start code and targets at 1/4 and 3/4 between every pair of adjacent codes (and 1 uV off each level)
// plus targets beyond both ends, it checks: the search ends; DONE holds the code NEAREST the target;
// FAIL pins the code at the right end; the phase outputs in every state and clock half; states
// visited; reset mid-search; DONE holds while start is high and returns to IDLE when it drops; a
// restart from DONE works.
// Prints "TB PASS" and the cycle counts, or stops with $fatal.
`timescale 1ns / 1ps
module tb_calib_ctrl;
    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        start = 1'b0;
    reg        pol = 1'b1;
    reg  [4:0] start_code = 5'd0;
    integer    target = 0;                 // external reference, uV
    wire [4:0] code;
    wire       hold, az, sela, selb, busy, done, fail;
    wire [2:0] state;
    // Auto-zeroed comparator: input capacitor A sees VREF when sela = 1 and az = 0 (the comparator
    // gates it by az), B sees VREF when selb = 1, else each the reference. The levels during
    // auto-zero are stored; after it the output tells whether the sum of both moves is positive:
    //   cmp = (ta - ta0) - (tb - tb0) > 0. A 1 ns delay stands for the analog decision time.
    integer    ta, tb, ta0 = 0, tb0 = 0;
    always @(*) begin
        ta = (sela && !az) ? vref(code) : target;
        tb = selb ? vref(code) : target;
        if (az) begin
            ta0 = ta;
            tb0 = tb;
        end
    end
    wire       cmp_now = (ta - ta0) - (tb - tb0) > 0;
    reg        cmp = 1'b0;
    always @(cmp_now) cmp <= #1 cmp_now;
    // Phase outputs by state and clock half, checked 1 ns after every clock edge.
    always @(clk) begin : phases
        reg [2:0] want_ph;
        #1;
        want_ph = (state == 3'd5) ? {clk, 2'b01} : (state == 3'd6) ? {2'b01, clk} : {clk, ~clk, 1'b0};
        if ({az, sela, selb} != want_ph)
            $fatal(1, "phases az sela selb = %b%b%b in state %0d, clk %0d; want %b", az, sela, selb, state, clk, want_ph);
    end

    calib_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .pol(pol), .cmp(cmp),
                    .start_code(start_code), .code(code), .hold(hold), .az(az), .sela(sela),
                    .selb(selb), .busy(busy), .done(done), .fail(fail),
                    .state(state));

    always #5 clk = ~clk;

    // Trim model, uV: steps of 3000 uV in the middle codes 10..20, 4800 uV elsewhere.
    function automatic integer vlevel(input integer c);
        integer k, v;
        begin
            v = 1140000;
            for (k = 0; k < c; k = k + 1) v = v + ((k >= 10 && k < 20) ? 3000 : 4800);
            vlevel = v;
        end
    endfunction
    function automatic integer vref(input [4:0] c);
        vref = pol ? vlevel(c) : vlevel(31 - c);
    endfunction

    integer seen [0:7];
    function automatic integer absdiff(input integer a, input integer b);
        absdiff = (a > b) ? a - b : b - a;
    endfunction

    integer sc, tq, p, cyc, maxcyc, mincyc, want, runs, fails_seen;
    integer cycles_to_done [0:31];

    always @(posedge clk) seen[state] <= seen[state] + 1;

    task automatic run_one(input integer scode, input integer tgt, output integer ncyc);
        begin
            @(negedge clk);
            start_code = scode[4:0];
            target = tgt;
            start = 1'b1;
            ncyc = 1;       // rising edges from the first that sees start to the one entering DONE/FAIL
            @(negedge clk);
            while (!done && !fail) begin
                @(negedge clk);
                ncyc = ncyc + 1;
                if (ncyc > 40) $fatal(1, "no finish: start %0d target %0d pol %0d", scode, tgt, pol);
            end
            // DONE/FAIL hold while start stays high
            repeat (3) @(negedge clk);
            if (!(done || fail)) $fatal(1, "result not held while start high");
            if (busy) $fatal(1, "busy in DONE/FAIL");
        end
    endtask

    task automatic finish_one;
        begin
            start = 1'b0;
            @(negedge clk);
            @(negedge clk);
            if (state != 3'd0) $fatal(1, "not back in IDLE after start dropped (state %0d)", state);
        end
    endtask

    initial begin
        for (sc = 0; sc < 8; sc = sc + 1) seen[sc] = 0;
        maxcyc = 0;
        mincyc = 1000;
        runs = 0;
        fails_seen = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (p = 1; p >= 0; p = p - 1) begin
            pol = p[0];
            for (sc = 0; sc < 32; sc = sc + 1) begin
                // targets: 1/4 and 3/4 between every adjacent pair and 1 uV above / below each
                // level (frac 0..3), and beyond both ends (tk = -1, 31)
                for (tq = -4; tq < 128; tq = tq + 1) begin : one_target
                    integer t, lo, hi, c, tk, fr;
                    tk = (tq < 0) ? -1 : tq / 4;
                    fr = (tq < 0) ? 0 : tq % 4;
                    lo = (tk < 0) ? vlevel(0) - 20000 : vlevel(tk);
                    hi = (tk >= 31) ? vlevel(31) + 20000 : vlevel(tk + 1);
                    if (tk < 0 || tk >= 31) t = (tk < 0) ? lo : hi;
                    else t = (fr == 0) ? lo + 1 : (fr == 1) ? lo + (hi - lo) / 4
                           : (fr == 2) ? lo + 3 * (hi - lo) / 4 : hi - 1;
                    run_one(sc, t, cyc);
                    runs = runs + 1;
                    if (cyc > maxcyc) maxcyc = cyc;
                    if (done && cyc < mincyc) mincyc = cyc;
                    // expected: the code nearest the target
                    want = 0;
                    for (c = 1; c < 32; c = c + 1)
                        if (absdiff(vref(c[4:0]), t) < absdiff(vref(want[4:0]), t)) want = c;
                    if ((tk < 0 || tk >= 31) && fr != 0) begin
                        // the end targets run once
                    end else if (tk < 0) begin
                        // every code above target: unreachable below, pinned at the lowest-VREF end
                        if (!fail || code != (pol ? 5'd0 : 5'd31))
                            $fatal(1, "low target: want FAIL at the low end; start %0d pol %0d code %0d", sc, pol, code);
                        fails_seen = fails_seen + 1;
                    end else if (tk >= 31) begin
                        if (!fail || code != (pol ? 5'd31 : 5'd0))
                            $fatal(1, "high target: want FAIL at the high end; start %0d pol %0d code %0d", sc, pol, code);
                        fails_seen = fails_seen + 1;
                    end else begin
                        if (!done || code != want[4:0])
                            $fatal(1, "start %0d target %0d pol %0d: got code %0d done %0d, want %0d",
                                   sc, t, pol, code, done, want);
                    end
                    if (tk == 15 && fr == 1 && p == 1) cycles_to_done[sc] = cyc;
                    finish_one();
                end
            end
        end
        // Restart from DONE without reset (new start code, same target), and a reset mid-search.
        pol = 1'b1;
        run_one(0, vlevel(16) + (vlevel(17) - vlevel(16)) / 4, cyc);
        if (!done || code != 5'd16) $fatal(1, "first run before restart: code %0d", code);
        finish_one();
        run_one(31, vlevel(3) + 3 * (vlevel(4) - vlevel(3)) / 4, cyc);
        if (!done || code != 5'd4) $fatal(1, "restart: code %0d", code);
        finish_one();
        start_code = 5'd0;
        target = vlevel(31) - 100;
        start = 1'b1;
        repeat (3) @(negedge clk);
        if (!busy) $fatal(1, "not busy during search");
        start_code = 5'd9;
        rst_n = 1'b0;
        @(negedge clk);
        if (state != 3'd0 || code != 5'd9 || busy || done || fail)
            $fatal(1, "reset mid-search: state %0d code %0d", state, code);
        rst_n = 1'b1;
        start = 1'b0;
        @(negedge clk);
        for (sc = 0; sc < 7; sc = sc + 1)
            if (seen[sc] == 0) $fatal(1, "state %0d never visited", sc);
        $write("cycles (target 1/4 from code 15 to 16, pol 1) by start code:");
        for (sc = 0; sc < 32; sc = sc + 1) $write(" %0d", cycles_to_done[sc]);
        $write("\n");
        $display("states visited: IDLE %0d GROW %0d SHRINK %0d DONE %0d FAIL %0d HOLD %0d MID %0d",
                 seen[0], seen[1], seen[2], seen[3], seen[4], seen[5], seen[6]);
        $display("TB PASS runs=%0d fails=%0d cycles to DONE min %0d, max (DONE or FAIL) %0d", runs, fails_seen, mincyc, maxcyc);
        $finish;
    end
endmodule
