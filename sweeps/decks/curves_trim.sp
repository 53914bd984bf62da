trim transfer of the macro for the datasheet
* ----------------------------------------------------------------------------
* curves_trim.sp : VDD_CORE current at every trim code, 27 C and 1.8 V
* ----------------------------------------------------------------------------

.include spice/lna_top.spice
.include benches/fixture.spice

* normal mode
vpd  pd_source 0 dc 0
rpd  pd_source pd 50
vtm  tm_source 0 dc 0
rtm  tm_source tm 50

* RF ports terminated, only DC is solved
rsource  rf_in   0  50
rload    rf_out  0  50

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss
+ vss_rf lna_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The tester's conditions come from the run (--at temp=27, vdd=1.8 and
* vdd_core=1.8), because signoff refuses a deck that sets its own
* temperature. Any other setting stops the deck.
set trim_ready = 0
if $temp = 27
  if abs(corner_vdd - 1.8) < 1e-6
    if abs(corner_vdd_core - 1.8) < 1e-6
      set trim_ready = 1
    end
  end
end
if $trim_ready = 0
  echo "curves_trim.sp: the run must be at 27 C with VDD and VDD_CORE at 1.8 V"
  quit 1
end

setplot new
set curves_plot = $curplot
let code = vector(16)
let core_ma = vector(16)
setscale code
let point = 0
while point < 16
  setplot $curves_plot
  let bit_level = 1.8*(floor(point/8) - 2*floor(point/16))
  alter vt3 dc = $&bit_level
  let bit_level = 1.8*(floor(point/4) - 2*floor(point/8))
  alter vt2 dc = $&bit_level
  let bit_level = 1.8*(floor(point/2) - 2*floor(point/4))
  alter vt1 dc = $&bit_level
  let bit_level = 1.8*(point - 2*floor(point/2))
  alter vt0 dc = $&bit_level
  op
  strcmp point_solved $curplot $curves_plot
  if $point_solved = 0
    echo "curves_trim.sp: no operating point at code $&point"
    quit 1
  end
  let point_current = -i(vvddc)*1000
  set core_current = "$&point_current"
  destroy
  setplot $curves_plot
  let core_ma[point] = $core_current
  let point = point + 1
end
wrdata trim_curve.txt core_ma
let untrimmed = core_ma[8]
echo "code8_ma = $&untrimmed"
.endc
.end
