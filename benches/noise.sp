* output noise of maat-ladder from 1 kHz to 50 MHz, fast range, 0 dB state, estimated from .noise
.include prestage.spice
.include harness.spice
.include state_pins.spice
Vsig sig 0 dc 0 ac 1

.control
set num_threads=1
alterparam lp = 0
alterparam state = 0
reset
* source stepping fails on this cold operating point and ngspice would fall back to a transient
* one, so this bench keeps gmin stepping
option gminsteps=1
noise v(out) vsig dec 20 1k 50meg
setplot noise1
let density = onoise_spectrum
let points = length(density)
setplot noise2
let out_uv = 1e6*onoise_total
echo "out_uvrms = $&out_uv"
.endc
.end
