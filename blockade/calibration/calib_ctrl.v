// Trim and calibration controller of blockade-ref (1.8 V domain).
//
// Algorithm: a galloping (exponential) search seeded by the start code, then step halving, then one
// midpoint comparison that picks the nearer of the two bracketing codes.
//   GROW   : the step starts at 1 LSB and doubles after every move that keeps the same direction,
//            so a start code near the answer (the stored trim of the last calibration, or the
//            design's mid code) is bracketed in two or three decisions; a far one in about 2*log2(32).
//   SHRINK : after the first reversal the step halves at every reversal and never grows again.
//            A reversal at a step of 1 LSB brackets the reference between the present code X and
//            the previous code Y = X -+ 1.
//   HOLD   : the code stays X; the comparator auto-zeroes in the first half with its second input
//            capacitor on VREF(X) (selb = 1), and its inner nodes float in the second half, before
//            the code (and VREF) moves on the next edge.
//   MID    : code = Y; the first input capacitor moves onto VREF(Y), the second back onto the
//            reference half a cycle later, so the comparator answers cmp = 1 when
//            (VREF(X) + VREF(Y)) / 2 is above the reference. Then the nearer code is the
//            lower-VREF one of the bracket when cmp = 1, the higher-VREF one when cmp = 0: the landing
//            error is +-LSB/2 (plus comparator offset), not one-sided.
//   A wanted move past code 0 or 31 from a code measured at that end means the reference is out of
//   the trim range: FAIL, the code stays pinned at that end, fail = 1.
// Every clock edge in GROW/SHRINK/MID is one decision: the comparator is sampled one full clock
// period after the code it answers was applied (the analog settling time is the clock period).
// Comparator phases (auto-zeroed comparator, blockade/calibration/comparator.py), from the clock:
// outside HOLD and MID each cycle auto-zeroes while clk is high (the first half after the edge, while
// the new code settles) and compares while clk is low (sela = 1: the first capacitor on VREF).
//            az      sela     selb
//   HOLD     clk     0        1
//   MID      0       1        clk
//   other    clk     ~clk     0
// cmp = 1 when VREF (both pair halves) is above the reference. pol = 1 when a higher code raises VREF.
// Two-state, no delays (d_cosim/Verilator). State encoding is on the `state` port.
`timescale 1ns / 1ps
module calib_ctrl (
    input  wire       clk,
    input  wire       rst_n,       // synchronous, active low
    input  wire       start,       // level: IDLE -> search; DONE/FAIL -> IDLE when low
    input  wire       pol,         // 1: code up raises VREF
    input  wire       cmp,         // comparator: 1 = VREF above the reference
    input  wire [4:0] start_code,  // seed of the search
    output reg  [4:0] code,        // trim code to the trim interface
    output wire       hold,        // 1: the nearer-code comparison (HOLD, MID) is under way
    output wire       az,          // comparator auto-zero
    output wire       sela,        // comparator input capacitor A: 1 on VREF, 0 on the reference
    output wire       selb,        // comparator input capacitor B: 1 on VREF, 0 on the reference
    output wire       busy,
    output wire       done,
    output wire       fail,
    output reg  [2:0] state
);
    localparam [2:0] S_IDLE = 3'd0, S_GROW = 3'd1, S_SHRINK = 3'd2, S_DONE = 3'd3, S_FAIL = 3'd4,
                     S_HOLD = 3'd5, S_MID = 3'd6;
    localparam [4:0] CODE_MAX = 5'd31;

    reg [4:0] step;
    reg       last_up;              // direction of the previous move
    reg       first;                // no previous move yet
    reg [4:0] x_code;               // bracket code held by the track-and-hold
    reg       x_above;              // VREF(X) above the reference

    wire       want_up  = pol ? ~cmp : cmp;
    wire       reversal = ~first & (want_up != last_up);
    wire [4:0] step_now = (reversal && step != 5'd1) ? {1'b0, step[4:1]} : step;
    wire       at_end   = want_up ? (code == CODE_MAX) : (code == 5'd0);
    wire [5:0] up_sum   = {1'b0, code} + {1'b0, step_now};
    wire [4:0] code_up  = up_sum[5] ? CODE_MAX : up_sum[4:0];
    wire [4:0] code_dn  = (code < step_now) ? 5'd0 : code - step_now;
    // The other code of the bracket: one step back against the last move.
    wire [4:0] y_code   = last_up ? code - 5'd1 : code + 5'd1;
    // In MID (code = Y): midpoint above the reference -> the lower-VREF code of the bracket.
    wire [4:0] nearer   = (cmp == x_above) ? code : x_code;

    wire s_hold = (state == S_HOLD);
    wire s_mid  = (state == S_MID);
    assign hold = s_hold || s_mid;
    assign az   = !s_mid && clk;
    assign sela = s_mid || (!s_hold && !clk);
    assign selb = s_hold || (s_mid && clk);
    assign busy = (state == S_GROW) || (state == S_SHRINK) || hold;
    assign done = (state == S_DONE);
    assign fail = (state == S_FAIL);

    always @(posedge clk) begin
        if (!rst_n) begin
            state   <= S_IDLE;
            code    <= start_code;
            step    <= 5'd1;
            last_up <= 1'b0;
            first   <= 1'b1;
            x_code  <= 5'd0;
            x_above <= 1'b0;
        end else begin
            case (state)
                S_IDLE: begin
                    code  <= start_code;
                    step  <= 5'd1;
                    first <= 1'b1;
                    if (start) state <= S_GROW;
                end
                S_GROW, S_SHRINK: begin
                    if (reversal && step == 5'd1) begin
                        x_code  <= code;
                        x_above <= cmp;
                        state   <= S_HOLD;
                    end else if (at_end) begin
                        state <= S_FAIL;            // measured at the end, still wants beyond it
                    end else begin
                        code    <= want_up ? code_up : code_dn;
                        last_up <= want_up;
                        first   <= 1'b0;
                        if (reversal) begin
                            step  <= step_now;
                            state <= S_SHRINK;
                        end else if (state == S_GROW && step != 5'd16) begin
                            step <= {step[3:0], 1'b0};
                        end
                    end
                end
                S_HOLD: begin
                    code  <= y_code;
                    state <= S_MID;
                end
                S_MID: begin
                    code  <= nearer;
                    state <= S_DONE;
                end
                S_DONE, S_FAIL: begin
                    if (!start) state <= S_IDLE;
                end
                default: state <= S_IDLE;
            endcase
        end
    end
endmodule
