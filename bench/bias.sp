* azul bias and ladder over temperature

* supply, with the ladder source metered apart
Vvin vin_src 0 {vdd}
Rvin vin_src vin 1
Vladder vin vin_ladder 0

* enable edge at 20 ns, driven as a standard cell drives it; the edge is set below
Ven en_src 0 pwl(0 0 20n 0 21n {vdd})
Ren en_src en 500

* output held at 1.4 V
Vout vout_src 0 1.4
Rout vout_src vout 100

Xbias vin 0 en nb pb ready azul_bias
Xladder vin_ladder 0 vout nb pb up lo dr azul_ladder

* comparator gates on the taps and tails on NB
XMgate_up 0 up 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMgate_lo 0 lo 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMgate_dr1 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_dr2 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_dr3 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMgate_dr4 0 dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.22 pd=31.74 ps=38.1
XMtails 0 nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=100 nf=20 ad=7.25 as=8.7 pd=60.3 ps=72.4

* one NB unit metered at the comparator tail voltage
Vprobe probe 0 0.3
XMprobe probe nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* one NB unit with its drain at VIN, as the wake-up testbench copies the bias
Vwake vin wake 0
XMwake wake nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY into the controller reset input
Cready ready 0 5f

* Open the follower loop in a copy of the bias, loaded as the drawn one is. The copy is made
* by scripts/loop_probe.tcl, since the cell itself may hold no ideal source.
.include $ROOT/build/xschem/azul_bias_loop.spice
Vcopy_vin copy_vin_src 0 {vdd}
Rcopy_vin copy_vin_src copy_vin 1
Vcopy_en copy_en_src 0 {vdd}
Rcopy_en copy_en_src copy_en 1k
Xcopy copy_vin 0 copy_en copy_nb copy_pb copy_ready copy_drive copy_gate azul_bias_loop
Xcopy_ladder copy_vin 0 vout copy_nb copy_pb copy_up copy_lo copy_dr azul_ladder
XMcopy_up 0 copy_up 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMcopy_lo 0 copy_lo 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XMcopy_dr 0 copy_dr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=20.88 pd=126.96 ps=152.4
XMcopy_tails 0 copy_nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=100 nf=20 ad=7.25 as=8.7 pd=60.3 ps=72.4
Vcopy_probe copy_probe 0 0.3
XMcopy_probe copy_probe copy_nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ccopy_ready copy_ready 0 5f

* Middlebrook probe at the gate of MN7: Vinject sets v(copy_gate) - v(copy_drive), Iinject drives copy_gate
Vinject copy_gate copy_drive dc 0 ac 0
Iinject 0 copy_gate dc 0 ac 0

.options method=gear
.save v(vin_src) v(en) v(ready) v(vout) v(up) v(lo) v(dr) v(xladder.mid) i(vvin) i(vladder) i(vprobe) i(vwake)
.save v(copy_drive) v(copy_gate) i(vinject) i(vcopy_probe)

.control
set num_threads=1

* mark every result unmeasured
set itr_m40 = -1e31
set ready_ns_m40 = -1e31
set bias_up_ns_m40 = -1e31
set bias_low_pct_m40 = -1e31
set it_ua_m40 = -1e31
set wake_ua_m40 = -1e31
set ibias_ua_m40 = -1e31
set pm_m40 = -1e31
set ladder_ua_m40 = -1e31
set itr_27 = -1e31
set ready_ns_27 = -1e31
set bias_up_ns_27 = -1e31
set bias_low_pct_27 = -1e31
set it_ua_27 = -1e31
set wake_ua_27 = -1e31
set ibias_ua_27 = -1e31
set pm_27 = -1e31
set ladder_ua_27 = -1e31
set itr_125 = -1e31
set ready_ns_125 = -1e31
set bias_up_ns_125 = -1e31
set bias_low_pct_125 = -1e31
set it_ua_125 = -1e31
set wake_ua_125 = -1e31
set ibias_ua_125 = -1e31
set pm_125 = -1e31
set ladder_ua_125 = -1e31

* Design range of the NB unit current at 0.3 V, over every corner and temperature
let it_min = 0.8e-6
let it_max = 1.4e-6

* supply level for the enable edges
op
let supply = v(vin_src)
set supply = "$&supply"

foreach temperature -40 125 27
  if $temperature < 0
    set tag = m40
  else
    set tag = $temperature
  end
  option temp=$temperature

  * Start the bias on each enable edge, the 1 ns edge last. Its run also gives
  * the settled figures, taken 1.4 to 1.5 us after EN.
  set edge_up = -1e31
  set edge_low = 1e31
  set edge_ok = 1
  foreach edge 0.3n 0.5n 1n
    echo "bias: transient at $temperature C, enable edge $edge"
    let edge_end = 20n + $edge
    alter @ven[pwl] = [ 0 0 20n 0 $&edge_end $supply ]
    tran 0.1n 1.6u

    * the reference is the ladder's source current, which sets the thresholds
    let reference = i(vladder)
    let reference_final = -1e31
    let reference_up = -1e31
    let reference_after = -1e31
    let reference_low = -1e31
    let reference_level = 1e31
    let en_edge = -1e31
    meas tran en_edge when v(en)=0.9 rise=1
    meas tran reference_final avg reference from=1.42u to=1.52u
    if reference_final > 0 & en_edge > 0
      let reference_level = 0.9 * reference_final
      meas tran reference_up when reference=$&reference_level rise=last from=20n to=1.52u
      if reference_up > 0
        meas tran reference_after min reference from=$&reference_up to=1.52u
      end
      let low_from = en_edge + 150n
      let low_to = en_edge + 700n
      meas tran reference_low min reference from=$&low_from to=$&low_to
    end

    * held from its last rise through 90%, or not timed at all
    let up_ns = -1e31
    if reference_up > 0 & reference_after >= 0.999 * reference_level
      let up_ns = (reference_up - en_edge) * 1e9
      if up_ns > $edge_up
        set edge_up = "$&up_ns"
      end
    else
      set edge_ok = 0
    end
    if reference_low > -1e30
      let low_pct = 100 * reference_low / reference_final
      if low_pct < $edge_low
        set edge_low = "$&low_pct"
      end
      if reference_up > 0
        echo "bias: edge $edge at $temperature C: 90% held from $&up_ns ns, lowest $&low_pct % from 150 to 700 ns"
      end
    else
      set edge_ok = 0
    end
  end

  * preset every result, since a failed meas keeps its old value
  let segment = -1e31
  let mid = -1e31
  let vout_held = -1e31
  let en_at = -1e31
  let ready_at = -1e31
  let it_final = -1e31
  let wake_final = -1e31
  let ibias = -1e31
  let ladder_draw = -1e31
  let step = v(lo) - v(xladder.mid)
  meas tran segment avg step from=1.42u to=1.52u
  meas tran mid avg v(xladder.mid) from=1.42u to=1.52u
  meas tran vout_held avg v(vout) from=1.42u to=1.52u
  meas tran en_at when v(en)=0.9 rise=1
  meas tran ready_at when v(ready)=0.9 rise=1
  let it = -i(vprobe)
  meas tran it_final avg it from=1.42u to=1.52u
  let wake_current = i(vwake)
  meas tran wake_final avg wake_current from=1.42u to=1.52u
  let supply_current = i(vvin) + i(vladder) + i(vwake)
  meas tran ibias avg supply_current from=1.42u to=1.52u
  meas tran ladder_draw avg i(vladder) from=1.42u to=1.52u

  * IT times R in the string
  if segment > 0
    let itr = segment * 1000
    set itr_$tag = "$&itr"
  end

  * start-up counts only when the bias settles inside its design range
  if it_final >= it_min & it_final <= it_max
    let it_ua = it_final * 1e6
    set it_ua_$tag = "$&it_ua"
    if wake_final > 0
      let wake_ua = wake_final * 1e6
      set wake_ua_$tag = "$&wake_ua"
    end
    if ibias < 0
      let ibias_ua = -ibias * 1e6
      set ibias_ua_$tag = "$&ibias_ua"
    end
    if ladder_draw > 0
      let ladder_ua = ladder_draw * 1e6
      set ladder_ua_$tag = "$&ladder_ua"
    end
    if en_at > 0 & ready_at > en_at
      let ready_ns = (ready_at - en_at) * 1e9
      set ready_ns_$tag = "$&ready_ns"
    end
    if $edge_ok = 1
      set bias_up_ns_$tag = $edge_up
      set bias_low_pct_$tag = $edge_low
    end
  end
  set tran_plot = $curplot

  * loop gain of the opened copy, voltage injection then current injection
  op
  let copy_it = -i(vcopy_probe)
  set copy_it = "$&copy_it"
  alter vinject acmag=1
  alter iinject acmag=0
  ac dec 20 1k 10g
  let tv = -v(copy_drive)/v(copy_gate)
  set tv_plot = $curplot
  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 20 1k 10g
  alter iinject acmag=0
  let ia = i(vinject)
  let ti = ia/(1 - ia)
  let tv = {$tv_plot}.tv
  let loop = (tv*ti - 1)/(2 + tv + ti)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let crossing = -1e31
  let phase_at = -1e31
  meas ac crossing when loop_mag=1 fall=1
  if crossing > 0
    meas ac phase_at find loop_phase at=crossing
  end

  * trust the margin only with the copy at the settled operating point and negative feedback at low frequency
  let settled = {$tran_plot}.it_final
  let copy_error = abs($copy_it - settled) / settled
  let low_gain = real(loop[0])
  if settled > 0 & copy_error < 0.05 & low_gain > 1 & crossing > 0 & phase_at > -1e30
    let pm = 180 + phase_at
    set pm_$tag = "$&pm"
  end
  setplot $tran_plot
end

* IT times R over temperature
if $itr_m40 > -1e30 & $itr_27 > -1e30 & $itr_125 > -1e30
  echo "itr_mv_m40 = $itr_m40"
  echo "itr_mv_27 = $itr_27"
  echo "itr_mv_125 = $itr_125"
  let values = vector(3)
  let values[0] = $itr_m40
  let values[1] = $itr_27
  let values[2] = $itr_125
  let average = mean(values)
  let itr_spread_pct = 100 * vecmax(abs(values - average)) / average
  echo "itr_spread_pct = $&itr_spread_pct"
end

* start-up, current and loop margin at each temperature
if $ready_ns_m40 > -1e30
  echo "ready_ns_m40 = $ready_ns_m40"
end
if $bias_up_ns_m40 > -1e30
  echo "bias_up_ns_m40 = $bias_up_ns_m40"
  echo "bias_low_pct_m40 = $bias_low_pct_m40"
end
if $it_ua_m40 > -1e30
  echo "it_ua_m40 = $it_ua_m40"
end
if $wake_ua_m40 > -1e30
  echo "wake_ua_m40 = $wake_ua_m40"
end
if $ibias_ua_m40 > -1e30
  echo "ibias_ua_m40 = $ibias_ua_m40"
end
if $pm_m40 > -1e30
  echo "loop_pm_deg_m40 = $pm_m40"
end
if $ladder_ua_m40 > -1e30
  echo "ladder_ua_m40 = $ladder_ua_m40"
end
if $ready_ns_27 > -1e30
  echo "ready_ns_27 = $ready_ns_27"
end
if $bias_up_ns_27 > -1e30
  echo "bias_up_ns_27 = $bias_up_ns_27"
  echo "bias_low_pct_27 = $bias_low_pct_27"
end
if $it_ua_27 > -1e30
  echo "it_ua_27 = $it_ua_27"
end
if $wake_ua_27 > -1e30
  echo "wake_ua_27 = $wake_ua_27"
end
if $ibias_ua_27 > -1e30
  echo "ibias_ua_27 = $ibias_ua_27"
end
if $pm_27 > -1e30
  echo "loop_pm_deg_27 = $pm_27"
end
if $ladder_ua_27 > -1e30
  echo "ladder_ua_27 = $ladder_ua_27"
end
if $ready_ns_125 > -1e30
  echo "ready_ns_125 = $ready_ns_125"
end
if $bias_up_ns_125 > -1e30
  echo "bias_up_ns_125 = $bias_up_ns_125"
  echo "bias_low_pct_125 = $bias_low_pct_125"
end
if $it_ua_125 > -1e30
  echo "it_ua_125 = $it_ua_125"
end
if $wake_ua_125 > -1e30
  echo "wake_ua_125 = $wake_ua_125"
end
if $ibias_ua_125 > -1e30
  echo "ibias_ua_125 = $ibias_ua_125"
end
if $pm_125 > -1e30
  echo "loop_pm_deg_125 = $pm_125"
end
if $ladder_ua_125 > -1e30
  echo "ladder_ua_125 = $ladder_ua_125"
end

* worst over temperature
if $ready_ns_m40 > -1e30 & $ready_ns_27 > -1e30 & $ready_ns_125 > -1e30
  let worst = vector(3)
  let worst[0] = $ready_ns_m40
  let worst[1] = $ready_ns_27
  let worst[2] = $ready_ns_125
  let ready_ns = vecmax(worst)
  echo "ready_ns = $&ready_ns"
end
if $bias_up_ns_m40 > -1e30 & $bias_up_ns_27 > -1e30 & $bias_up_ns_125 > -1e30
  let worst = vector(3)
  let worst[0] = $bias_up_ns_m40
  let worst[1] = $bias_up_ns_27
  let worst[2] = $bias_up_ns_125
  let bias_up_ns = vecmax(worst)
  echo "bias_up_ns = $&bias_up_ns"
  let worst[0] = $bias_low_pct_m40
  let worst[1] = $bias_low_pct_27
  let worst[2] = $bias_low_pct_125
  let bias_low_pct = vecmin(worst)
  echo "bias_low_pct = $&bias_low_pct"
end
if $ibias_ua_m40 > -1e30 & $ibias_ua_27 > -1e30 & $ibias_ua_125 > -1e30
  let worst = vector(3)
  let worst[0] = $ibias_ua_m40
  let worst[1] = $ibias_ua_27
  let worst[2] = $ibias_ua_125
  let ibias_ua = vecmax(worst)
  echo "ibias_ua = $&ibias_ua"
end
if $pm_m40 > -1e30 & $pm_27 > -1e30 & $pm_125 > -1e30
  let worst = vector(3)
  let worst[0] = $pm_m40
  let worst[1] = $pm_27
  let worst[2] = $pm_125
  let loop_pm_deg = vecmin(worst)
  echo "loop_pm_deg = $&loop_pm_deg"
end

* output levels where each tap reaches 0.7 V, at 27 C
if segment > 0 & mid > 0 & vout_held > 0
  let ratio = mid / vout_held
  let up_at = -1e31
  let lo_at = -1e31
  let dr_at = -1e31
  let up_shift = v(up) - v(xladder.mid)
  meas tran up_at avg up_shift from=1.42u to=1.52u
  let lo_shift = v(lo) - v(xladder.mid)
  meas tran lo_at avg lo_shift from=1.42u to=1.52u
  let dr_shift = v(dr) - v(xladder.mid)
  meas tran dr_at avg dr_shift from=1.42u to=1.52u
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
