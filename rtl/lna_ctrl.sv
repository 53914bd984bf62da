// ----------------------------------------------------------------------------
// lna_ctrl.sv : power-down, test-mode and trim switch decode
// ----------------------------------------------------------------------------

module lna_ctrl (
    input  logic       pd,
    input  logic       tm,
    input  logic [3:0] trim,
    output logic       en,
    output logic       en_b,
    output logic       sen,
    output logic       sen_b,
    output logic [3:0] tsel_b
);

    // Every output is gated by pd, so a high pd forces the power-down
    // state even while tm and trim are still unknown.
    assign en     = ~pd;
    assign en_b   = pd;
    assign sen    = tm & ~pd;
    assign sen_b  = ~sen;
    assign tsel_b = ~(trim & {4{~pd}});

endmodule
