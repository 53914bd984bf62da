* ----------------------------------------------------------------------------
* model_netlist_open.spice : a netlist cut off inside the gate coil
* ----------------------------------------------------------------------------

.subckt coil_gate p n
lcoil  p      inner  8.2n
