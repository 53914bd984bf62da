// ----------------------------------------------------------------------------
// lna_ctrl_tb.sv : self-checking bench of lna_ctrl against the table
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lna_ctrl_tb;

    import lna_ctrl_model::*;

    logic       pd;
    logic       tm;
    logic [3:0] trim;
    logic       en;
    logic       en_b;
    logic       sen;
    logic       sen_b;
    logic [3:0] tsel_b;

    int checks   = 0;
    int failures = 0;

    lna_ctrl dut (
        .pd     (pd),
        .tm     (tm),
        .trim   (trim),
        .en     (en),
        .en_b   (en_b),
        .sen    (sen),
        .sen_b  (sen_b),
        .tsel_b (tsel_b)
    );

    // ------------------------------------------------------------------------
    // Apply and check
    // ------------------------------------------------------------------------

    task automatic apply(input string step, input bit new_pd, input bit new_tm,
                         input bit [3:0] new_trim);
        switch_state_t want;
        switch_state_t seen;

        pd   = new_pd;
        tm   = new_tm;
        trim = new_trim;
        #10;

        want = expected(new_pd, new_tm, new_trim);
        seen = observed({tsel_b, sen_b, sen, en_b, en});
        for (int index = 0; index < SWITCHES; index++) begin
            checks++;
            if (seen[index] !== want[index]) begin
                failures++;
                $display("MISMATCH %s: pd=%b tm=%b trim=%b, %s switch %s, expected %s",
                         step, new_pd, new_tm, new_trim, switch_name(index),
                         state_name(seen[index]), state_name(want[index]));
            end
        end
    endtask

    initial begin

        // Every input combination
        for (int vector = 0; vector < 64; vector++)
            apply("exhaustive", vector[5], vector[4], vector[3:0]);

        // Power bench: wake, test mode on and off, power down
        apply("power: start in power-down",  1, 0, 4'd8);
        apply("power: wake",                 0, 0, 4'd8);
        apply("power: test mode on",         0, 1, 4'd8);
        apply("power: test mode off",        0, 0, 4'd8);
        apply("power: power down",           1, 0, 4'd8);

        // System bench: wake, trim steps while running, test mode
        apply("system: start in power-down",    1, 0, 4'd8);
        apply("system: wake at mid code",       0, 0, 4'd8);
        for (int code = 8; code >= 0; code--)
            apply("system: trim step down",     0, 0, code[3:0]);
        for (int code = 0; code <= 15; code++)
            apply("system: trim step up",       0, 0, code[3:0]);
        apply("system: trimmed code",           0, 0, 4'd7);
        apply("system: test mode on",           0, 1, 4'd7);
        apply("system: trim change in test",    0, 1, 4'd10);
        apply("system: test mode off",          0, 0, 4'd10);

        // Power-down entered and left from test mode
        apply("mode: test mode on",              0, 1, 4'd5);
        apply("mode: power down in test mode",   1, 1, 4'd5);
        apply("mode: trim change in power-down", 1, 1, 4'd12);
        apply("mode: wake into test mode",       0, 1, 4'd12);
        apply("mode: test mode off",             0, 0, 4'd12);
        apply("mode: power down",                1, 0, 4'd15);
        apply("mode: test mode in power-down",   1, 1, 4'd15);
        apply("mode: test mode off in power-down", 1, 0, 4'd15);
        apply("mode: wake",                      0, 0, 4'd15);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
