// Test-mode gain of the Sukhet mixer at 1 MHz, from the model's tables at tt.
`timescale 1ns / 1ps

package sukhet_mixer_model;

    `include "model_tt.svh"

    // IF load of 1 kOhm behind the follower's output resistance
    localparam real NEXT_STAGE_OHM = 1000.0;

    function automatic real transconductance(input logic [2:0] code);
        case (code)
            3'd0: return GM_C0;
            3'd1: return GM_C1;
            3'd2: return GM_C2;
            3'd3: return GM_C3;
            3'd4: return GM_C4;
            3'd5: return GM_C5;
            3'd6: return GM_C6;
            3'd7: return GM_C7;
            default: return 0.0;
        endcase
    endfunction

    // A switching quad moves the 1 MHz tone up to the LO, so only a held
    // quad (test = 1) gives a gain here. Unknown inputs also give zero.
    function automatic real testmode_gain(input logic [2:0] code, input logic test, input logic pol);
        real magnitude;
        if (test !== 1'b1 || ^{code, pol} === 1'bx)
            return 0.0;
        magnitude = transconductance(code) * LOAD_OHM * FOLLOWER_GAIN
                    * NEXT_STAGE_OHM / (NEXT_STAGE_OHM + FOLLOWER_OHM);
        return pol ? -magnitude : magnitude;
    endfunction

endpackage
