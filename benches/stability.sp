* loop stability of the buffer and the common-mode driver, tian probes, both ranges
.include prestage.spice
.include pins.spice
.include state_pins.spice
.param vbuf=0 ibuf=0 vcm=0 icm=0 izcm=0
Vsig sig 0 dc 0
Xpre cm port sig prestage

* the top level with both loops opened by a probe
.include ../cells/maat_ladder.spice
Xdut vdd 0 port cm out vocm ibias a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82 outsense follower
+ fold maat_ladder_loops

* buffer loop opened between the output and Rf
Vbufprobe out outsense dc 0 ac {vbuf}
Ibufprobe 0 out dc 0 ac {ibuf}

* common-mode loop opened between the follower drain and the fold node
Vcmprobe follower fold dc 0 ac {vcm}
Icmprobe 0 follower dc 0 ac {icm}

* test current for the impedance of cm with every loop closed
Izcm 0 cm dc 0 ac {izcm}

.control
set num_threads=1
set wr_singlescale

* tian: voltage injection, then current injection, at each probe. Every state hangs its own
* set of shunt arms on cm, and the state with the least margin moves with the corner, so the
* common-mode loop is run in all 16 states; the buffer sees a matched source in every state
* and is run in four. The worst margin is the figure.
foreach loop 1 2
  if $loop = 1
    set probe = vbufprobe
    set node = out
    set vsource = vbuf
    set isource = ibuf
    set figure = buf
    set curve = buffer
    set states = ( 0 7 11 15 )
  else
    set probe = vcmprobe
    set node = follower
    set vsource = vcm
    set isource = icm
    set figure = cm
    set curve = cm
    set states = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  end
  foreach range 0 1
    alterparam lp = $range
    if $range = 0
      set range_name = fast
    else
      set range_name = lp
    end
    let worst_margin = 360
    let worst_crossover = 0
    let worst_state = -1
    foreach code $states
      alterparam state = $code
      alterparam $vsource = 1
      alterparam $isource = 0
      reset
      ac dec 40 10k 3g
      let v_probe = v($node)
      let i_probe = i($probe)
      set voltage_plot = $curplot
      alterparam $vsource = 0
      alterparam $isource = 1
      reset
      ac dec 40 10k 3g
      let v_second = v($node)
      let i_second = i($probe)
      let v_first = {$voltage_plot}.v_probe
      let i_first = {$voltage_plot}.i_probe
      let loop_gain = -1/(1 - 1/(2*(i_first*v_second - v_first*i_second) + v_first + i_second))
      alterparam $isource = 0

* crossover and margin, interpolated in log frequency
      let gain_db = db(loop_gain)
      let phase_deg = 180/pi*cph(loop_gain)
      let phase_deg = phase_deg - 360*floor((phase_deg[0] + 180)/360)
      let freq = real(frequency)
      let points = length(freq)
      let k = 1
      let found = 0
      let crossover = 0
      let margin = -180
      while k < points
        if found = 0
          if gain_db[k] < 0
            if gain_db[k - 1] >= 0
              let share = gain_db[k - 1]/(gain_db[k - 1] - gain_db[k])
              let crossover = freq[k - 1]*exp(share*ln(freq[k]/freq[k - 1]))
              let margin = 180 + phase_deg[k - 1] + share*(phase_deg[k] - phase_deg[k - 1])
              let found = 1
            end
          end
        end
        let k = k + 1
      end
      let crossover_mhz = crossover/1e6
      let dc_gain = gain_db[0]
      echo "loop $node range $range state $code dc gain $&dc_gain dB crossover $&crossover_mhz MHz margin $&margin deg"

* the worst state's curve is kept for the datasheet
      if margin < worst_margin
        let worst_margin = margin
        let worst_crossover = crossover_mhz
        let worst_state = $code
        wrdata loop_{$curve}_{$range_name}.txt gain_db phase_deg
      end
    end
    echo "pm_{$figure}_{$range_name}_deg = $&worst_margin"
    echo "crossover_{$figure}_{$range_name}_mhz = $&worst_crossover"
    echo "pm_{$figure}_{$range_name}_state = $&worst_state"
  end
end

* impedance of cm at 10 MHz and the follower's margin to triode, 0 dB state
alterparam state = 0
alterparam izcm = 1
foreach range 0 1
  alterparam lp = $range
  reset
  op
  let follower_margin = @m.xdut.xcm.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcm.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  set margin_v = "$&follower_margin"
  ac lin 1 10meg 10meg
  let z_re = real(v(cm))
  let z_mag = mag(v(cm))
  if $range = 0
    echo "zcm_re_fast_ohm = $&z_re"
    echo "zcm_mag_fast_ohm = $&z_mag"
    echo "follower_margin_fast_v = $margin_v"
  else
    echo "zcm_re_lp_ohm = $&z_re"
    echo "zcm_mag_lp_ohm = $&z_mag"
    echo "follower_margin_lp_v = $margin_v"
  end
end
.endc
.end
