// ----------------------------------------------------------------------------
// lna_ctrl_model.sv : switch-level reference model of lna_ctrl
// ----------------------------------------------------------------------------

package lna_ctrl_model;

    // ------------------------------------------------------------------------
    // Switches of lna_bias and lna_core
    // ------------------------------------------------------------------------

    localparam int SWITCHES       = 14;
    localparam int OUTPUTS        = 8;

    // Output bits in the order {tsel_b, sen_b, sen, en_b, en}
    localparam int EN             = 0;
    localparam int EN_B           = 1;
    localparam int SEN            = 2;
    localparam int SEN_B          = 3;
    localparam int TSEL_B0        = 4;

    // Switch indices
    localparam int OTA_TAIL       = 0;
    localparam int RREF_PATH      = 1;
    localparam int GATE_PULLUP    = 2;
    localparam int BASE_FEED      = 3;
    localparam int VCAS_FEED      = 4;
    localparam int VB_PULLDOWN    = 5;
    localparam int VCAS_PULLDOWN  = 6;
    localparam int SENSE_NFET     = 7;
    localparam int SENSE_PFET     = 8;
    localparam int SENSE_PULLDOWN = 9;
    localparam int TRIM0          = 10;

    typedef logic [SWITCHES-1:0] switch_state_t;
    typedef logic [OUTPUTS-1:0]  drive_t;

    // Instance, gate net and device type of each switch, from the
    // schematics of lna_bias and lna_core
    //   index           instance        gate       type
    //   OTA_TAIL        xmtail_switch   en         nfet
    //   RREF_PATH       xmpath          en_b       pfet
    //   GATE_PULLUP     xmpullup        en         pfet
    //   BASE_FEED       xmswitch_base   en_b       pfet
    //   VCAS_FEED       xmswitch_cas    en_b       pfet
    //   VB_PULLDOWN     xmvboff         en_b       nfet
    //   VCAS_PULLDOWN   xmvcoff         en_b       nfet
    //   SENSE_NFET      xmtgn           sen        nfet
    //   SENSE_PFET      xmtgp           sen_b      pfet
    //   SENSE_PULLDOWN  xmsoff          sen_b      nfet
    //   TRIM0 + i       xmswitch_trimi  tsel_b[i]  pfet

    function automatic int gate_of(input int index);
        case (index)
            OTA_TAIL, GATE_PULLUP:                            return EN;
            RREF_PATH, BASE_FEED, VCAS_FEED,
            VB_PULLDOWN, VCAS_PULLDOWN:                       return EN_B;
            SENSE_NFET:                                       return SEN;
            SENSE_PFET, SENSE_PULLDOWN:                       return SEN_B;
            default:                                          return TSEL_B0 + index - TRIM0;
        endcase
    endfunction

    function automatic bit is_pfet(input int index);
        case (index)
            RREF_PATH, GATE_PULLUP, BASE_FEED, VCAS_FEED, SENSE_PFET: return 1;
            default:                                                  return index >= TRIM0;
        endcase
    endfunction

    function automatic string switch_name(input int index);
        case (index)
            OTA_TAIL:       return "OTA tail";
            RREF_PATH:      return "RREF path";
            GATE_PULLUP:    return "mirror gate pull-up";
            BASE_FEED:      return "base branch";
            VCAS_FEED:      return "VCAS copy";
            VB_PULLDOWN:    return "VB pull-down";
            VCAS_PULLDOWN:  return "VCAS pull-down";
            SENSE_NFET:     return "M2S gate nfet";
            SENSE_PFET:     return "M2S gate pfet";
            SENSE_PULLDOWN: return "M2S gate pull-down";
            default:        return $sformatf("trim bit %0d", index - TRIM0);
        endcase
    endfunction

    function automatic string state_name(input logic closed);
        case (closed)
            1'b1:    return "closed";
            1'b0:    return "open";
            default: return "unknown";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Power-down table
    // ------------------------------------------------------------------------
    // 1 is a closed switch. PD wins over TM.

    typedef enum {NORMAL, TEST, POWER_DOWN} mode_t;

    function automatic switch_state_t expected(input bit pd, input bit tm, input bit [3:0] trim);
        mode_t         mode;
        switch_state_t closed;

        mode = pd ? POWER_DOWN : (tm ? TEST : NORMAL);
        closed = '0;

        // OTA tail and RREF path: on, on, open
        closed[OTA_TAIL]  = (mode != POWER_DOWN);
        closed[RREF_PATH] = (mode != POWER_DOWN);

        // lvt mirror gate: OTA, OTA, pulled to VDD
        closed[GATE_PULLUP] = (mode == POWER_DOWN);

        // trim branch switches: per TRIM, per TRIM, open
        for (int bit_index = 0; bit_index < 4; bit_index++)
            closed[TRIM0 + bit_index] = (mode != POWER_DOWN) && trim[bit_index];

        // VB and VCAS: biased, biased, pulled to VSS
        // Their feeds open in power-down so that the pull-downs do not
        // fight the mirror.
        closed[BASE_FEED]     = (mode != POWER_DOWN);
        closed[VCAS_FEED]     = (mode != POWER_DOWN);
        closed[VB_PULLDOWN]   = (mode == POWER_DOWN);
        closed[VCAS_PULLDOWN] = (mode == POWER_DOWN);

        // M2S gate: VSS, VCAS, VSS
        closed[SENSE_NFET]     = (mode == TEST);
        closed[SENSE_PFET]     = (mode == TEST);
        closed[SENSE_PULLDOWN] = (mode != TEST);

        return closed;
    endfunction

    // ------------------------------------------------------------------------
    // Switch states seen from the drives
    // ------------------------------------------------------------------------
    // An unknown drive leaves its switches unknown.

    function automatic switch_state_t observed(input drive_t drive);
        switch_state_t closed;
        for (int index = 0; index < SWITCHES; index++) begin
            logic gate;
            gate = drive[gate_of(index)];
            closed[index] = is_pfet(index) ? ~gate : gate;
        end
        return closed;
    endfunction

endpackage
