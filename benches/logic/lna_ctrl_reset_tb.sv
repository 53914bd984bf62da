// ----------------------------------------------------------------------------
// lna_ctrl_reset_tb.sv : unknown inputs under PD and in normal mode
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

    import lna_ctrl_model::*;

    logic       pd;
    logic       tm;
    logic [3:0] trim;
    logic       en;
    logic       en_b;
    logic       sen;
    logic       sen_b;
    logic [3:0] tsel_b;

    int cases           = 0;
    int required        = 0;
    int unknown_outputs = 0;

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

    function automatic string output_name(input int index);
        case (index)
            EN:      return "en";
            EN_B:    return "en_b";
            SEN:     return "sen";
            SEN_B:   return "sen_b";
            default: return $sformatf("tsel_b[%0d]", index - TSEL_B0);
        endcase
    endfunction

    function automatic bit is_known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // One input pattern
    // ------------------------------------------------------------------------
    // An output must be known when every 0 and 1 taken by the unknown inputs
    // gives some switch that it drives the same state in the reference model.

    task automatic check(input logic [5:0] inputs);
        switch_state_t first;
        switch_state_t fixed;
        drive_t        drive;
        bit            started;

        {pd, tm, trim} = inputs;
        #10;
        cases++;

        // Switches that every resolution of the unknown bits agrees on
        started = 0;
        fixed   = '1;
        for (int value = 0; value < 64; value++) begin
            logic [5:0] resolved;
            bit         consistent;
            resolved = value[5:0];
            consistent  = 1;
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if (is_known(inputs[bit_index]) && inputs[bit_index] !== resolved[bit_index])
                    consistent = 0;
            if (consistent) begin
                switch_state_t state;
                state = expected(resolved[5], resolved[4], resolved[3:0]);
                if (!started) begin
                    first   = state;
                    started = 1;
                end
                fixed &= ~(state ^ first);
            end
        end

        drive = {tsel_b, sen_b, sen, en_b, en};
        for (int index = 0; index < OUTPUTS; index++) begin
            bit must_know;
            must_know = 0;
            for (int switch_index = 0; switch_index < SWITCHES; switch_index++)
                if (gate_of(switch_index) == index && fixed[switch_index])
                    must_know = 1;
            if (must_know) begin
                required++;
                if (!is_known(drive[index])) begin
                    unknown_outputs++;
                    $display("UNKNOWN pd=%b tm=%b trim=%b: %s is %b",
                             inputs[5], inputs[4], inputs[3:0], output_name(index), drive[index]);
                end
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Patterns
    // ------------------------------------------------------------------------

    initial begin
        // PD high with TM and TRIM all x, then all z
        check({1'b1, 1'bx, 4'bxxxx});
        check({1'b1, 1'bz, 4'bzzzz});

        // Each input unknown in turn, the others low and then high
        for (int position = 0; position < 6; position++)
            for (int background = 0; background < 2; background++)
                for (int pd_level = 0; pd_level < 2; pd_level++) begin
                    logic [5:0] inputs;
                    inputs = {6{background[0]}};
                    inputs[5] = pd_level[0];
                    inputs[position] = 1'bx;
                    check(inputs);
                    inputs[position] = 1'bz;
                    check(inputs);
                end

        // Every pattern of 0, 1, x and z
        for (int pattern = 0; pattern < 4096; pattern++) begin
            logic [5:0] inputs;
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                case ((pattern >> (2 * bit_index)) & 3)
                    0: inputs[bit_index] = 1'b0;
                    1: inputs[bit_index] = 1'b1;
                    2: inputs[bit_index] = 1'bx;
                    3: inputs[bit_index] = 1'bz;
                endcase
            end
            check(inputs);
        end

        $display("cases = %0d", cases);
        $display("required = %0d", required);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
