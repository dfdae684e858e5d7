// Test sequencer of the Sukhet mixer, stepping trim code and quad polarity on each tester strobe.
`timescale 1ns / 1ps

module sukhet_seq (
    input  logic       strobe,      // tester strobe, rising edge steps
    input  logic       rst_n,       // asynchronous reset, active low
    input  logic       test_in,     // test mode requested by the tester
    input  logic [2:0] code_in,     // programmed trim code
    output logic [2:0] code,        // CODE[2:0] of the mixer
    output logic       test,        // TEST of the mixer
    output logic       pol          // POL of the mixer
);

    // STEP STATE
    // The step is {code, polarity}, so it counts 0+, 0-, 1+ ... 7- and wraps.
    // A strobe with test_in low clears it, so the next test starts at 0+.
    logic [3:0] step;

    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n)
            step <= 4'd0;
        else if (test_in)
            step <= step + 4'd1;
        else
            step <= 4'd0;
    end

    // OUTPUTS
    // Held at normal mode during reset, whatever test_in does.
    assign test = test_in & rst_n;
    assign pol  = test & step[0];
    assign code = test ? step[3:1] : code_in;

endmodule
