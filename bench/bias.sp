* azul bias and ladder over temperature

* supply, with the ladder source current metered apart
Vvin vin_src 0 {vdd}
Rvin vin_src vin 1
Vladder vin vin_ladder 0

* enable edge at 20 ns
Ven en_src 0 pwl(0 0 20n 0 21n {vdd})
Ren en_src en 1k

* output held at 1.4 V
Vout vout_src 0 1.4
Rout vout_src vout 100

Xbias vin 0 en nb pb ready azul_bias
Xladder vin_ladder 0 vout nb pb up lo dr azul_ladder

* comparator gates on the taps and tails on NB
XMgate_up 0 up 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_lo 0 lo 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_dr1 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_dr2 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_dr3 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_dr4 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMtails 0 nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=100 nf=20 ad=7.25 as=8.7 pd=60.3 ps=72.4

* one NB unit metered at the comparator tail voltage
Vprobe probe 0 0.3
XMprobe probe nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY into the controller reset input
Cready ready 0 5f

.options method=gear
.save v(en) v(ready) v(vout) v(up) v(lo) v(dr) v(xladder.mid) i(vvin) i(vladder) i(vprobe)

.control
set num_threads=1

* mark every temperature unmeasured
set itr_m40 = -1e31
set itr_27 = -1e31
set itr_125 = -1e31

foreach temperature -40 125 27
  echo "bias: transient at $temperature C"
  option temp=$temperature
  tran 0.2n 3u

  * preset every result, since a failed meas keeps its old value
  let segment = -1e31
  let mid = -1e31
  let vout_held = -1e31
  let step = v(lo) - v(xladder.mid)
  meas tran segment avg step from=2.8u to=3u
  meas tran mid avg v(xladder.mid) from=2.8u to=3u
  meas tran vout_held avg v(vout) from=2.8u to=3u
  if segment > 0
    let itr = segment * 1000
    if $temperature < 0
      set itr_m40 = "$&itr"
    else
      set itr_$temperature = "$&itr"
    end
  end
end

* IT times R over temperature
if $itr_m40 > -1e30
  echo "itr_mv_m40 = $itr_m40"
end
if $itr_27 > -1e30
  echo "itr_mv_27 = $itr_27"
end
if $itr_125 > -1e30
  echo "itr_mv_125 = $itr_125"
end
if $itr_m40 > -1e30 & $itr_27 > -1e30 & $itr_125 > -1e30
  let values = vector(3)
  let values[0] = $itr_m40
  let values[1] = $itr_27
  let values[2] = $itr_125
  let average = mean(values)
  let itr_spread_pct = 100 * vecmax(abs(values - average)) / average
  echo "itr_spread_pct = $&itr_spread_pct"
end

* start-up and supply current at 27 C
let en_at = -1e31
let ready_at = -1e31
let it_final = -1e31
let ibias = -1e31
meas tran en_at when v(en)=0.9 rise=1
meas tran ready_at when v(ready)=0.9 rise=1
let it = -i(vprobe)
meas tran it_final avg it from=2.8u to=3u
let supply = i(vvin) + i(vladder)
meas tran ibias avg supply from=2.8u to=3u
if en_at > 0 & ready_at > en_at
  let ready_ns = (ready_at - en_at) * 1e9
  echo "ready_ns = $&ready_ns"
end
if en_at > 0 & it_final > 0.5e-6
  let it_target = 0.9 * it_final
  let it_at = -1e31
  meas tran it_at when it=$&it_target rise=1
  if it_at > en_at
    let bias_up_ns = (it_at - en_at) * 1e9
    echo "bias_up_ns = $&bias_up_ns"
  end
end
if ibias > -1e30
  let ibias_ua = -ibias * 1e6
  echo "ibias_ua = $&ibias_ua"
end

* output levels where each tap reaches 0.7 V
if segment > 0 & mid > 0 & vout_held > 0
  let ratio = mid / vout_held
  let up_at = -1e31
  let lo_at = -1e31
  let dr_at = -1e31
  let up_shift = v(up) - v(xladder.mid)
  meas tran up_at avg up_shift from=2.8u to=3u
  let lo_shift = v(lo) - v(xladder.mid)
  meas tran lo_at avg lo_shift from=2.8u to=3u
  let dr_shift = v(dr) - v(xladder.mid)
  meas tran dr_at avg dr_shift from=2.8u to=3u
  if up_at > -1e30
    let up_mv = 1000 * (0.7 - up_at) / ratio - 1400
    echo "up_mv = $&up_mv"
  end
  if lo_at > -1e30
    let lo_mv = 1000 * (0.7 - lo_at) / ratio - 1400
    echo "lo_mv = $&lo_mv"
  end
  if dr_at > -1e30
    let dr_mv = 1000 * (0.7 - dr_at) / ratio - 1400
    echo "dr_mv = $&dr_mv"
  end
end
.endc
.end
