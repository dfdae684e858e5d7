// Self-checking testbench of the Sukhet test sequencer and the tester's trim.
`timescale 1ns / 1ps

module sukhet_seq_tb;

    import sukhet_mixer_model::*;

    // TESTER TIMING
    // Inputs change only between strobe pulses, SETUP before the rising edge
    // and HIGH + HOLD after it.
    localparam real SETUP = 25.0;
    localparam real HIGH = 50.0;
    localparam real HOLD = 25.0;
    localparam real SETTLE = 5.0;     // after an input change, before a check
    localparam real TIE_DB = 1.0e-9;  // predictions closer than this are a tie

    logic       strobe;
    logic       rst_n;
    logic       test_in;
    logic [2:0] code_in;
    logic [2:0] code;
    logic       test;
    logic       pol;

    int checks = 0;
    int failures = 0;

    sukhet_seq dut (
        .strobe (strobe),
        .rst_n  (rst_n),
        .test_in(test_in),
        .code_in(code_in),
        .code   (code),
        .test   (test),
        .pol    (pol)
    );

    // STIMULUS AND CHECKS

    task automatic strobe_pulse;
        #(SETUP) strobe = 1'b1;
        #(HIGH) strobe = 1'b0;
        #(HOLD);
    endtask

    task automatic drive(input logic reset_n, input logic test_request, input logic [2:0] code_request);
        rst_n = reset_n;
        test_in = test_request;
        code_in = code_request;
        #(SETTLE);
    endtask

    // Icarus takes $isunknown as true in an if whatever its value, so a
    // reduction XOR finds the X and Z bits instead.
    function automatic logic unknown_outputs;
        return ^{code, test, pol} === 1'bx;
    endfunction

    task automatic expect_outputs(input int want_code, input logic want_test, input logic want_pol,
                                  input string what);
        checks++;
        if (unknown_outputs()) begin
            failures++;
            $display("FAIL at %0t, %s: unknown output (code %b, test %b, pol %b), expected code %0d test %0d pol %0d",
                     $realtime, what, code, test, pol, want_code, want_test, want_pol);
        end else if (code !== 3'(want_code) || test !== want_test || pol !== want_pol) begin
            failures++;
            $display("FAIL at %0t, %s: expected code %0d test %0d pol %0d, got code %0d test %0d pol %0d",
                     $realtime, what, want_code, want_test, want_pol, code, test, pol);
        end
    endtask

    task automatic expect_step(input int step, input string what);
        expect_outputs(step % 16 / 2, 1'b1, 1'(step % 2), $sformatf("%s, step %0d", what, step));
    endtask

    task automatic expect_normal(input string what);
        expect_outputs(code_in, 1'b0, 1'b0, $sformatf("%s, code_in %0d", what, code_in));
    endtask

    // UNKNOWN OUTPUT MONITOR
    // Samples between the input changes, which fall on whole nanoseconds, and
    // counts each stretch of unknown outputs once.
    logic unknown_seen = 1'b0;

    initial begin
        #0.5;
        forever begin
            if (unknown_outputs()) begin
                if (!unknown_seen) begin
                    failures++;
                    $display("FAIL at %0t: unknown output (code %b, test %b, pol %b), every output must be known",
                             $realtime, code, test, pol);
                end
                unknown_seen = 1'b1;
            end else begin
                unknown_seen = 1'b0;
            end
            #1.0;
        end
    end

    // TRIM BY THE TESTER
    real magnitude [8][2];
    real testmode_db [8];
    real prediction_db [8];

    task automatic tester_trim;
        real gain;
        real distance;
        real best_distance;
        int picked;

        drive(1'b1, 1'b0, 3'd0);
        strobe_pulse;
        drive(1'b1, 1'b1, 3'd0);

        // The tester knows which code and polarity each step should hold and
        // files the gain it measures there.
        for (int step = 0; step < 16; step++) begin
            gain = testmode_gain(code, test, pol);
            checks++;
            if ((step % 2 == 0 && !(gain > 0.0)) || (step % 2 == 1 && !(gain < 0.0))) begin
                failures++;
                $display("FAIL at %0t, trim step %0d: test-mode gain %g, expected a %s gain for pol %0d",
                         $realtime, step, gain, step % 2 ? "negative" : "positive", step % 2);
            end
            magnitude[step / 2][step % 2] = gain < 0.0 ? -gain : gain;
            strobe_pulse;
        end

        picked = 0;
        best_distance = 1.0e30;
        for (int index = 0; index < 8; index++) begin
            real mean;
            mean = 0.5 * (magnitude[index][0] + magnitude[index][1]);
            if (!(mean > 0.0)) begin
                failures++;
                $display("FAIL at %0t, trim: code %0d has no test-mode gain", $realtime, index);
            end else begin
                testmode_db[index] = 20.0 * $log10(mean);
                prediction_db[index] = testmode_db[index] - SWITCHING_LOSS_DB - CFIX_DB;
                $display("trim: code %0d, test-mode gain %.4f dB, prediction %.4f dB",
                         index, testmode_db[index], prediction_db[index]);
                distance = prediction_db[index] - TARGET_DB;
                distance = distance < 0.0 ? -distance : distance;
                if (distance < best_distance - TIE_DB) begin
                    picked = index;
                    best_distance = distance;
                end
            end
        end

        checks++;
        $display("trim: picked code %0d, %.4f dB from the %.1f dB target", picked, best_distance, TARGET_DB);
        if (picked != TRIM_CODE_TT) begin
            failures++;
            $display("FAIL at %0t, trim: picked code %0d, expected code %0d at tt", $realtime, picked, TRIM_CODE_TT);
        end

        // Leave test mode and program the picked code
        drive(1'b1, 1'b0, 3'(picked));
        expect_normal("trim, test_in released");
        strobe_pulse;
        expect_normal("trim, picked code programmed");
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Reset held from time 0, no strobe yet
        // rst_n is driven here from X rather than given an initial value in
        // its declaration, which would give the flop no falling edge to see.
        strobe = 1'b0;
        drive(1'b0, 1'b0, 3'd5);
        expect_normal("in reset from time 0");
        drive(1'b0, 1'b1, 3'd5);
        expect_normal("in reset, test_in high");
        drive(1'b0, 1'b1, 3'd2);
        expect_normal("in reset, test_in high");

        // Reset released
        drive(1'b1, 1'b0, 3'd2);
        expect_normal("reset released, test_in low");
        drive(1'b1, 1'b1, 3'd2);
        expect_step(0, "reset released, test_in high");

        // Normal mode, every code, across strobes
        for (int value = 0; value < 8; value++) begin
            drive(1'b1, 1'b0, 3'(value));
            expect_normal("normal mode");
            strobe_pulse;
            expect_normal("normal mode after a strobe");
            strobe_pulse;
            expect_normal("normal mode after two strobes");
        end

        // Whole test sequence and its wrap, with code_in away from zero
        drive(1'b1, 1'b0, 3'd6);
        strobe_pulse;
        drive(1'b1, 1'b1, 3'd6);
        expect_step(0, "test sequence start");
        for (int step = 1; step <= 17; step++) begin
            strobe_pulse;
            expect_step(step, "test sequence");
        end

        // Strobe with test_in low clears the step
        for (int step = 18; step <= 21; step++) begin
            strobe_pulse;
            expect_step(step, "before the clear");
        end
        drive(1'b1, 1'b0, 3'd6);
        expect_normal("test_in released at step 5");
        strobe_pulse;
        expect_normal("strobe with test_in low");
        drive(1'b1, 1'b1, 3'd6);
        expect_step(0, "test_in raised after the clear");
        strobe_pulse;
        expect_step(1, "after the clear");

        // Reset in mid-sequence, strobed while held
        for (int step = 2; step <= 11; step++) begin
            strobe_pulse;
            expect_step(step, "before the reset");
        end
        drive(1'b0, 1'b1, 3'd6);
        expect_normal("reset at step 11");
        strobe_pulse;
        expect_normal("strobe in reset");
        drive(1'b0, 1'b1, 3'd1);
        expect_normal("in reset, code_in changed");
        drive(1'b1, 1'b1, 3'd1);
        expect_step(0, "reset released in test mode");
        strobe_pulse;
        expect_step(1, "after the mid-sequence reset");

        tester_trim;

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence prints no failure count, which fails the bench
    initial begin
        #100000;
        $fatal(1, "logic bench: timed out");
    end

endmodule
