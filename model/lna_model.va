// ----------------------------------------------------------------------------
// lna_model.va : behavioural two-port of the LNA macro
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rf_in, rf_out, vdd, vdd_core, vss);
    inout rf_in, rf_out, vdd, vdd_core, vss;
    electrical rf_in, rf_out, vdd, vdd_core, vss;
    electrical gate, drain;

    branch (rf_in, gate) input_path;
    branch (drain, vss)  tank_coil;

    // Input network
    parameter real r_in   = 50     from (0:inf);
    parameter real l_in   = 1e-9   from (0:inf);
    parameter real c_in   = 1e-12  from (0:inf);

    // Transconductance
    parameter real gm     = 50e-3  from (0:inf);
    parameter real gm3    = 0;
    parameter real gamma  = 1      from [0:inf);

    // Output tank and DC block
    parameter real g_tank = 1e-3;
    parameter real c_tank = 1e-12  from (0:inf);
    parameter real r_tank = 10     from (0:inf);
    parameter real l_tank = 5e-9   from (0:inf);
    parameter real c_out  = 2e-12  from (0:inf);

    // Supply currents
    parameter real i_core = 4.5e-3 from [0:inf);
    parameter real i_bias = 0      from [0:inf);

    real v_control;

    analog begin
        // Input network
        V(input_path) <+ r_in*I(input_path) + l_in*ddt(I(input_path));
        I(gate, vss)  <+ c_in*ddt(V(gate, vss));

        // Transconductance
        v_control = V(gate, vss);
        I(drain, vss) <+ gm*v_control + gm3*v_control*v_control*v_control;
        I(drain, vss) <+ white_noise(4*`P_K*$temperature*gamma*gm, "channel");

        // Output tank and DC block
        I(drain, vss)    <+ g_tank*V(drain, vss) + c_tank*ddt(V(drain, vss));
        // a negative g_tank is the devices' feedback, with no thermal noise
        I(drain, vss)    <+ white_noise(4*`P_K*$temperature*max(g_tank, 0.0), "tank");
        V(tank_coil)     <+ r_tank*I(tank_coil) + l_tank*ddt(I(tank_coil));
        V(tank_coil)     <+ white_noise(4*`P_K*$temperature*r_tank, "coil");
        I(drain, rf_out) <+ c_out*ddt(V(drain, rf_out));

        // Supply currents
        I(vdd_core, vss) <+ i_core;
        I(vdd, vss)      <+ i_bias;
    end
endmodule
