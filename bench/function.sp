Whole regulator, high range, wake-up then 2 mA

.include spice/azul_rail.spice
.include spice/azul_array.spice
.include build/spice/azul_controller.spice

* Feed the supply and the reference
* The supply ramps from 0 V, because an operating point solved with the
* supply up converges to a false state at ff_cold (about 1 A drawn).
Vvin vin_src 0 PWL(0 0 5n {vdd})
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

* Wake up unloaded, then step the load to 2 mA
* The sink falls to zero with the output near 0 V, as an island's load does.
Vload load_set 0 PWL(0 0 1u 0 1.01u 2m)
Bload vout 0 I = v(load_set)*tanh(v(vout)/0.1)

xrail vin 0 vout vref en range clk azul_rail

.control
set num_threads=1
save v(vout) v(vin) v(xrail.below)
* Stop at a fixed count of time points, so a run costs the same everywhere
stop after 14000
tran 1n 3u 0 5n
let reached = time[length(time) - 1]

if reached > 2.999e-6
  * Mark every measure as missing until it succeeds
  let vout_mean = -1e99
  let vout_max = -1e99
  let vout_min = -1e99
  let below_at = -1e99
  let below_time = -1e99
  let below_mean = -1e99

  * Measure the last microsecond
  meas tran vout_mean avg v(vout) from=2u to=3u
  meas tran vout_max max v(vout) from=2u to=3u
  meas tran vout_min min v(vout) from=2u to=3u

  * Find the output where below last rose, to size the dip under LO
  let half = v(vin)[length(v(vin)) - 1]/2
  meas tran below_time when v(xrail.below)=$&half rise=last from=2u to=3u
  if below_time > 2e-6
    meas tran below_at find v(vout) at=below_time
  end

  * Measure the share of the window that below is asserted
  meas tran below_mean avg v(xrail.below) from=2u to=3u

  * Print figures
  if vout_mean > -1e30
    let vout_v = vout_mean
    echo "vout_v = $&vout_v"
  end
  if vout_max > -1e30
    if vout_min > -1e30
      let ripple_mv = (vout_max - vout_min)*1e3
      echo "ripple_mv = $&ripple_mv"
    end
  end
  if below_at > -1e30
    if vout_min > -1e30
      let dip_mv = (below_at - vout_min)*1e3
      echo "dip_mv = $&dip_mv"
    end
  end
  if below_mean > -1e30
    let below_duty_pct = below_mean/(2*half)*100
    echo "below_duty_pct = $&below_duty_pct"
  end
else
  echo "function: stopped at the point limit at $&reached s"
end
rusage time
rusage trantime tranpoints traniter
.endc
