Whole regulator, low range, no load, then 50 uA, then 600 uA

.include spice/azul_rail.spice
.include spice/azul_array.spice
.include build/spice/azul_controller.spice

* Feed the supply and the reference
Vvin vin_src 0 {vdd}
Rvin vin_src vin 0.1
Vref vref_src 0 0.7
Rref vref_src vref 1k

* Select the low range and start the output near 1.4 V
Ven en_src 0 PWL(0 0 20n 0 21n {vdd})
Ren en_src en 1k
Vrange range_src 0 0
Rrange range_src range 1k
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 1k
.ic v(vout)=1.4

* Step the load from none to 50 uA and then to 600 uA
Iload vout 0 PWL(0 0 9u 0 9.01u 50u 12u 50u 12.01u 600u)

xrail vin 0 vout vref en range clk azul_rail

.control
set num_threads=1
save v(vout) v(vin) i(vvin) v(xrail.below)
tran 2n 15u 0 10n

* Mark every measure as missing until it succeeds
let cycle_start = -1e99
let cycle_end = -1e99
let light_mean = -1e99
let heavy_mean = -1e99

* Take whole limit cycles at no load between rising edges of below
let half = v(vin)[0]/2
meas tran cycle_start when v(xrail.below)=$&half rise=1 from=1u to=9u
meas tran cycle_end when v(xrail.below)=$&half rise=2 from=1u to=9u
let iq_ua = -1e99
if cycle_end > cycle_start
  meas tran iq_avg avg i(vvin) from=$&cycle_start to=$&cycle_end
  let iq_ua = -iq_avg*1e6
end

* Measure the mean output at 50 and 600 uA
meas tran light_mean avg v(vout) from=11u to=12u
meas tran heavy_mean avg v(vout) from=14u to=15u

* Print figures
if iq_ua > -1e30
  echo "iq_ua = $&iq_ua"
end
if light_mean > -1e30
  if heavy_mean > -1e30
    let error_light = abs(light_mean - 1.4)/1.4*100
    let error_heavy = abs(heavy_mean - 1.4)/1.4*100
    let error_pct = error_light
    if error_heavy > error_light
      let error_pct = error_heavy
    end
    echo "error_pct = $&error_pct"
  end
end
rusage time
.endc
