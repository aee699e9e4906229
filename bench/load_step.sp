Whole regulator, high range, 0.5 to 5 mA load step and back

.include spice/azul_rail.spice
.include spice/azul_array.spice
.include build/spice/azul_controller.spice

* Feed the supply and the reference
Vvin vin_src 0 {vdd}
Rvin vin_src vin 0.1
Vref vref_src 0 0.7
Rref vref_src vref 1k

* Drive EN, RANGE and the 10 MHz watchdog clock
Ven en_src 0 PWL(0 0 20n 0 21n {vdd})
Ren en_src en 1k
Vrange range_src 0 {vdd}
Rrange range_src range 1k
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 1k

* Step the load from 0.5 to 5 mA in 10 ns and back
Iload vout 0 PWL(0 0 10n 0.5m 2u 0.5m 2.01u 5m 3.8u 5m 3.81u 0.5m)

xrail vin 0 vout vref en range clk azul_rail

.control
set num_threads=1
save v(vout)
tran 1n 5.3u 0 5n

* Mark every measure as missing until it succeeds
let low_mean = -1e99
let high_mean = -1e99
let step_min = -1e99
let high_max = -1e99
let high_min = -1e99
let release_max = -1e99
let release_last = -1e99

* Measure the settled levels before each step
meas tran low_mean avg v(vout) from=1.5u to=2u
meas tran high_mean avg v(vout) from=3.3u to=3.8u
meas tran high_max max v(vout) from=3.3u to=3.8u
meas tran high_min min v(vout) from=3.3u to=3.8u

* Measure the undershoot after the step up
meas tran step_min min v(vout) from=2u to=2.5u

* Measure the overshoot and the settling after the step back
meas tran release_max max v(vout) from=3.8u to=5.3u
let vout_last = v(vout)[length(v(vout)) - 1]
if vout_last > 1.358
  if vout_last < 1.442
    meas tran release_up when v(vout)=1.442 fall=last from=3.8u
    meas tran release_down when v(vout)=1.358 rise=last from=3.8u
    let release_last = 3.8e-6
    if release_up > release_last
      let release_last = release_up
    end
    if release_down > release_last
      let release_last = release_down
    end
  end
end

* Print figures
if step_min > -1e30
  let undershoot_mv = (1.4 - step_min)*1e3
  echo "undershoot_mv = $&undershoot_mv"
end
if low_mean > -1e30
  if high_mean > -1e30
    let error_low = abs(low_mean - 1.4)/1.4*100
    let error_high = abs(high_mean - 1.4)/1.4*100
    let error_pct = error_low
    if error_high > error_low
      let error_pct = error_high
    end
    echo "error_pct = $&error_pct"
  end
end
if high_max > -1e30
  if high_min > -1e30
    let ripple_5ma_mv = (high_max - high_min)*1e3
    echo "ripple_5ma_mv = $&ripple_5ma_mv"
  end
end
if release_max > -1e30
  let overshoot_mv = (release_max - 1.4)*1e3
  echo "overshoot_mv = $&overshoot_mv"
end
if release_last > -1e30
  let release_ns = (release_last - 3.8e-6)*1e9
  echo "release_ns = $&release_ns"
end
rusage time
.endc
