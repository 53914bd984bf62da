* ----------------------------------------------------------------------------
* coils.spice : lumped coils of the core and the off-chip gate coil
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Coil with its series loss set at 2.44 GHz
* ----------------------------------------------------------------------------
* The loss resistor also carries the DC current, as a lumped coil would.

.subckt coil p n l=1n q=10
lcoil  p      inner  {l}
rloss  inner  n      {6.283185307179586*2.44e9*l/q}
.ends coil

* ----------------------------------------------------------------------------
* Source and load coils, Q = 10
* ----------------------------------------------------------------------------

.subckt coils src drn vdd_core vss
* Ls sets Re(Zin) with Cgd, the cascode node and the 0.3 nH of the vss_rf
* pin included
xls  src       vss  coil  l=0.9n    q=10
* Ld gives the most S21 at 2.44 GHz into the 2 pF Cout and 50 ohm load
xld  vdd_core  drn  coil  l=6n      q=10
.ends coils

* ----------------------------------------------------------------------------
* Off-chip gate coil, Q = 30
* ----------------------------------------------------------------------------

* Written out in full, not through coil, because benches list it as a cell
* of its own and a second copy of coil would reach the deck.
.subckt coil_gate p n
* Lg and the RF_IN pad capacitance match Cin, Cgs and the Miller part of
* Cgd to 50 ohm at 2.44 GHz
lcoil  p      inner  6.6n
rloss  inner  n      {6.283185307179586*2.44e9*6.6n/30}
.ends coil_gate
