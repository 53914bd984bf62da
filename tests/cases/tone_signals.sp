tone amplitude on known signals
* ----------------------------------------------------------------------------
* tone_signals.sp : known amplitudes, phases and harmonics
* ----------------------------------------------------------------------------
* A 50 ohm divider halves a 0.1 V tone. The cosine-phase tone, the tone
* with a second harmonic and the 0.4 V tone at a quarter of the frequency
* must all read their fundamental alone.

vsine   sine_source 0 dc 0 sin(0 0.1 2.44g 100n)
rsource sine_source half 50
rload   half        0    50
vcos    cosine      0 dc 0 sin(0 0.03 2.44g 100n 0 90)
vfund   fund        0 dc 0 sin(0 0.02 2.44g 100n)
vharm   harm        fund dc 0 sin(0 0.05 4.88g 100n)
vslow   slow        0 dc 0 sin(0 0.4 0.61g 100n)
vgrid   grid        0 pwl(0 0 10p 1 20p 0 r=0 td=100n)
rgrid   grid        0 1k

.control
set num_threads=1
tran 1n 140n
set tone_frequency = 2.44g
set tone_start = 110n
set tone_cycles = 20

set tone_signal = "v(half)"
source benches/lib/tone.ngs
echo "half_v = $tone_amplitude"
set tone_signal = "v(cosine)"
source benches/lib/tone.ngs
echo "cosine_v = $tone_amplitude"
set tone_signal = "v(harm)"
source benches/lib/tone.ngs
echo "harmonic_v = $tone_amplitude"
set tone_signal = "v(slow)"
source benches/lib/tone.ngs
echo "slow_v = $tone_amplitude"

set tone_frequency = 0.61g
set tone_cycles = 5
source benches/lib/tone.ngs
echo "slow_own_v = $tone_amplitude"

set tone_start = 135n
source benches/lib/tone.ngs
echo "late_v = $tone_amplitude"
.endc
.end
