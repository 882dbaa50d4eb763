* supply current of maat-ladder from a supply ramp, clocked at 100 MHz, at 1.0 Vpp output and 1 MHz, 0 dB state
.include prestage.spice
.include ../cells/maat_ladder.spice
.include pins.spice
.include state_pins.spice
.param amplitude=0.5
Vsig sig 0 dc 0 sin(0 {amplitude} 1meg)
Xpre cm port sig prestage
Xdut vdd 0 port cm out vocm ibias clk rst_n ld a0 a1 a2 a3 lp tos0 tos1 tos2 tos3 tos4 t80 t81 t82
+ maat_ladder

* reset released after the ramp, then the clock from just before the load through the average,
* which so carries the clock current; one load of the range and the 0 dB state
Vclk clks 0 pulse(0 {vdd} 4.895u 100p 100p 4.9n 10n)
Rclk clks clk 1k
Vrst rsts 0 pwl(0 0 3u 0 3.0001u {vdd})
Rrst rsts rst_n 1k
Vld lds 0 pwl(0 0 4.898u 0 4.8981u {vdd} 4.908u {vdd} 4.9081u 0)
Rld lds ld 1k

.control
set num_threads=1
save vdd#branch out
alterparam ramp = 1
alterparam tramp = 1u
alterparam tlock = 4u
foreach range 0 1
  alterparam lp = $range
  reset

* average over one whole cycle after 5 us, ramp and load included in the run
  tran 2n 6u 0 5n
  meas tran idd_avg avg vdd#branch from=5u to=6u
  meas tran out_high max v(out) from=5u to=6u
  meas tran out_low min v(out) from=5u to=6u
  let idd_ma = -1000*idd_avg
  let swing = out_high - out_low
  if $range = 0
    echo "idd_fast_ma = $&idd_ma"
    echo "swing_fast_vpp = $&swing"
  else
    echo "idd_lp_ma = $&idd_ma"
    echo "swing_lp_vpp = $&swing"
  end
end
.endc
.end
