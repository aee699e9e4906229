Whole regulator, high range, wake-up from EN into 1 mA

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

* Raise EN at 20 ns with the output at 0 V
Ven en_src 0 PWL(0 0 20n 0 21n {vdd})
Ren en_src en 1k
Vrange range_src 0 {vdd}
Rrange range_src range 1k
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 1k

* Load 1 mA throughout
* The sink falls to zero with the output near 0 V, as an island's load does.
Vload load_set 0 PWL(0 0 10n 1m)
Bload vout 0 I = v(load_set)*tanh(v(vout)/0.1)

* Copy the bias current with one NB unit
Vprobe vin probe_drain 0
Xprobe probe_drain xrail.nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrail vin 0 vout vref en range clk azul_rail

.control
set num_threads=1
save v(vout) i(vprobe)
* Stop at a fixed count of time points, so a run costs the same everywhere
stop after 5000
tran 1n 2.5u 0 5n
let reached = time[length(time) - 1]
let reached_us = reached*1e6
echo "wakeup: run reached $&reached_us us"

* Mark every measure as missing until it succeeds
let peak = -1e99
let bias_final = -1e99
let settle_up = 0
let settle_down = 0
let settled = 0
let bias_up = -1e99
let bias_level = 0

* Measure the peak and the last entry into the 3% band
if reached > 2.499e-6
  meas tran peak max v(vout) from=20n to=2.5u
  let vout_last = v(vout)[length(v(vout)) - 1]
  if vout_last > 1.358
    if vout_last < 1.442
      let settled = 1
      meas tran settle_up when v(vout)=1.358 rise=last
      if peak > 1.442
        meas tran settle_down when v(vout)=1.442 fall=last
      end
    end
  end
end

* Time the bias from EN until it reaches 90% of its final current and stays
* there. The final current is its mean 0.7 to 0.8 us after EN, a window
* that every corner reaches within the point limit.
let bias_after = -1e99
if reached > 0.819e-6
  meas tran bias_final avg i(vprobe) from=0.72u to=0.82u
  * Time the start-up only for a current inside its design range at every corner
  if bias_final > 0.9e-6
    if bias_final < 1.7e-6
      let bias_level = 0.9*bias_final
      meas tran bias_up when i(vprobe)=$&bias_level rise=last from=20n to=0.82u
      if bias_up > 0
        meas tran bias_after min i(vprobe) from=$&bias_up to=0.82u
      end
    end
  end
end
if bias_after < 0.999*bias_level
  let bias_up = -1e99
end

* Print figures
if settled > 0
  let settle_last = settle_up
  if settle_down > settle_last
    let settle_last = settle_down
  end
  let settle_ns = (settle_last - 20e-9)*1e9
  echo "settle_ns = $&settle_ns"
end
if peak > -1e30
  let peak_v = peak
  echo "peak_v = $&peak_v"
end
if bias_up > -1e30
  let bias_up_ns = (bias_up - 20e-9)*1e9
  echo "bias_up_ns = $&bias_up_ns"
end
rusage time
rusage trantime tranpoints traniter
.endc
