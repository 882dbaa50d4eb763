* maat-ladder doing its job: supply ramp, trims found at 27 C and 1.8 V, then 16 states at 1 MHz full scale
.include prestage.spice
.include harness.spice
.param tstart=5u tstate=3u
Vsig sig 0 dc 0 ac 1 sin(0 0.5 1meg)

* attenuation bits: dc from the state parameter for the trim search, a count through 16 states in the transient
Va0 a0s 0 dc {vdd*bit(state, 0)} pulse(0 {vdd} {tstart + tstate} 2n 2n {tstate - 2n} {2*tstate})
Va1 a1s 0 dc {vdd*bit(state, 1)} pulse(0 {vdd} {tstart + 2*tstate} 2n 2n {2*tstate - 2n} {4*tstate})
Va2 a2s 0 dc {vdd*bit(state, 2)} pulse(0 {vdd} {tstart + 4*tstate} 2n 2n {4*tstate - 2n} {8*tstate})
Va3 a3s 0 dc {vdd*bit(state, 3)} pulse(0 {vdd} {tstart + 8*tstate} 2n 2n {8*tstate - 2n} {16*tstate})
Ra0 a0s a0 1k
Ra1 a1s a1 1k
Ra2 a2s a2 1k
Ra3 a3s a3 1k

.control
set num_threads=1
set trim_gain = 1
set trim_offset = 1
.include trim_search.ctl

* power-up from the supply ramp with the held codes, then the count
alterparam ramp = 1
alterparam tramp = 2u
alterparam tlock = 4u
alterparam state = 0
reset
save out
tran 2n 53u 0 5n

* amplitude in the last two cycles of each state
set worst = 0
set amp_0 = 1
foreach st 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_from = 5e-6 + $st*3e-6 + 1e-6
  let t_to = t_from + 2e-6
  set from_s = "$&t_from"
  set to_s = "$&t_to"
  meas tran level_rms rms v(out) from=$from_s to=$to_s
  meas tran level_avg avg v(out) from=$from_s to=$to_s
  let amp = sqrt(level_rms^2 - level_avg^2)
  if $st = 0
    set amp_0 = "$&amp"
  end
  let err = abs(20*log10(amp/$amp_0) + $st)
  let vpp = 2*sqrt(2)*amp
  echo "state $st amplitude $&vpp Vpp error $&err dB"
  if err > $worst
    set worst = "$&err"
  end
end
echo "step_err_db = $worst"

* glitch: worst deviation from the settled waveform in the 100 ns after each code change, the
* settled waveform being the same instants one signal period later
linearize v(out)
let dt = time[1] - time[0]
let period_points = floor(1e-6/dt + 0.5)
let window_points = floor(100e-9/dt + 0.5)
set glitch = 0
foreach st 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first = floor((5e-6 + $st*3e-6 - time[0])/dt + 0.5)
  let last = first + window_points
  let now = v(out)[first, last]
  let later = v(out)[first + period_points, last + period_points]
  let deviation = 1000*vecmax(abs(now - later))
  echo "change to state $st glitch $&deviation mV"
  if deviation > $glitch
    set glitch = "$&deviation"
  end
end
echo "glitch_mv = $glitch"
.endc
.end
