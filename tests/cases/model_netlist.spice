* ----------------------------------------------------------------------------
* model_netlist.spice : a run's netlist with the gate coil among other cells
* ----------------------------------------------------------------------------

.subckt coil p n l=1n q=10
lcoil  p      inner  {l}
rloss  inner  n      {6.283185307179586*2.44e9*l/q}
.ends coil

* coil_gate
.subckt coil_gate p n
lcoil  p      inner  8.2n
rloss  inner  n      {6.283185307179586*2.44e9*8.2n/30}
.ends coil_gate

.subckt coil_gate_spare p n
lcoil  p      n      1n
.ends coil_gate_spare
