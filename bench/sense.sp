Bias, ladder and comparators with each window edge taken on a slow ramp in both ranges

* Feed the supply, the reference, EN and the range select
Vvin vin_src 0 {vdd}
Rvin vin_src vin 0.1
Vref vref_src 0 0.7
Rref vref_src vref 1k
Ven en_src 0 PWL(0 0 20n 0 21n {vdd})
Ren en_src en 1k
Vhi hi_src 0 PWL(0 {vdd} 1 {vdd})
Rhi hi_src hi 1k

* Locate the edges on a fast triangle first; the slow ramps replace it
Vout vout_src 0 PWL(0 1.37 1u 1.37 4.6u 1.46 4.8u 1.46 10.4u 1.32)
Rout vout_src vout 10

* Meter the ladder's source current, which sets the thresholds
Vladder vin vin_ladder 0

* Skip true gmin stepping, which can end on a false operating point with NB
* high while EN holds it low. The ladder then starts far from its DC level
* and needs several microseconds to recover, which corrupts the edge search.
.option gminsteps=20 srcsteps=20

xbias vin 0 en nb pb ready azul_bias
xladder vin_ladder 0 vout nb pb up lo dr azul_ladder
xcmp_up vin 0 up vref nb hi above azul_comparator
xcmp_lo vin 0 vref lo nb hi below azul_comparator
xcmp_dr vin 0 vref dr nb droop azul_comparator_droop

* Load each output with three controller inputs
xload_above1 above 0 0 vin vin load_above1 sky130_fd_sc_hd__inv_1
xload_above2 above 0 0 vin vin load_above2 sky130_fd_sc_hd__inv_1
xload_above3 above 0 0 vin vin load_above3 sky130_fd_sc_hd__inv_1
xload_below1 below 0 0 vin vin load_below1 sky130_fd_sc_hd__inv_1
xload_below2 below 0 0 vin vin load_below2 sky130_fd_sc_hd__inv_1
xload_below3 below 0 0 vin vin load_below3 sky130_fd_sc_hd__inv_1
xload_droop1 droop 0 0 vin vin load_droop1 sky130_fd_sc_hd__inv_1
xload_droop2 droop 0 0 vin vin load_droop2 sky130_fd_sc_hd__inv_1
xload_droop3 droop 0 0 vin vin load_droop3 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vout) v(above) v(below) v(droop) v(vin) v(hi_src) i(vladder)

* Design range of the ladder's source current, over every corner
set it_min = 0.5e-6
set it_max = 2.0e-6

* Slow ramp for the edges, 0.5 mV/us. Halving it moves the gap by under
* 0.2 mV at every corner, so each edge reads as at DC.
set rate = 0.5e3

* Mark every result missing until it is measured
set up_1 = -1e99
set lo_1 = -1e99
set dr_1 = -1e99
set up_0 = -1e99
set lo_0 = -1e99
set bias_ok = 0

* Locate each edge on the fast triangle, late by its lag
echo "sense: locating the edges"
tran 1n 10.4u 0 20n
let half = v(vin)[0]/2
let supply = vecmax(v(hi_src))
let t_up = -1e99
let t_lo = -1e99
let t_dr = -1e99
let est_up = -1e99
let est_lo = -1e99
let est_dr = -1e99
meas tran t_up when v(above)=$&half rise=1 from=1u
meas tran t_lo when v(below)=$&half rise=1 from=4.8u
meas tran t_dr when v(droop)=$&half rise=1 from=4.8u
if t_up > 0
  meas tran est_up find v(vout) at=t_up
end
if t_lo > 0
  meas tran est_lo find v(vout) at=t_lo
end
if t_dr > 0
  meas tran est_dr find v(vout) at=t_dr
end

* Time the slow windows: three edges in the high range, then two in the low.
* The low-range windows reach further, since the edges were located in the
* high range.
if est_up > 0 & est_lo > 0 & est_dr > 0
  let a1 = est_up - 6m
  let a2 = est_up + 1m
  let b1 = est_lo + 6m
  let b2 = est_lo - 1m
  let c1 = est_dr + 6m
  let c2 = est_dr - 1m
  let d1 = est_up - 8m
  let d2 = est_up + 6m
  let e1 = est_lo + 8m
  let e2 = est_lo - 6m
  let t1 = 1u
  let t2 = t1 + (a2 - a1)/$rate
  let t3 = t2 + 0.5u
  let t4 = t3 + 1u
  let t5 = t4 + (b1 - b2)/$rate
  let t6 = t5 + 0.5u
  let t7 = t6 + 1u
  let t8 = t7 + (c1 - c2)/$rate
  let t9 = t8 + 0.5u
  let t10 = t9 + 1.5u
  let t11 = t10 + (d2 - d1)/$rate
  let t12 = t11 + 0.5u
  let t13 = t12 + 1u
  let t14 = t13 + (e1 - e2)/$rate
  let switch_at = t8 + 0.1u
  let switch_end = switch_at + 1n
  alter @vout[pwl] = [ 0 $&a1 $&t1 $&a1 $&t2 $&a2 $&t3 $&b1 $&t4 $&b1 $&t5 $&b2 $&t6 $&c1 $&t7 $&c1 $&t8 $&c2 $&t9 $&d1 $&t10 $&d1 $&t11 $&d2 $&t12 $&e1 $&t13 $&e1 $&t14 $&e2 ]
  alter @vhi[pwl] = [ 0 $&supply $&switch_at $&supply $&switch_end 0 ]

  * Keep the window times across plots
  set t1 = "$&t1"
  set t2 = "$&t2"
  set t4 = "$&t4"
  set t5 = "$&t5"
  set t7 = "$&t7"
  set t8 = "$&t8"
  set t10 = "$&t10"
  set t11 = "$&t11"
  set t13 = "$&t13"
  set t14 = "$&t14"

  echo "sense: slow ramps"
  tran 1n $t14 0 100n
  let half = v(vin)[0]/2

  * The bias must have settled inside its design range
  let source = -1e99
  meas tran source avg i(vladder) from=0.8u to=1u
  if source >= $it_min & source <= $it_max
    set bias_ok = 1
  end

  * Each output must start its window on the near side of its edge
  let start_up_1 = -1e99
  let start_lo_1 = -1e99
  let start_dr_1 = -1e99
  let start_up_0 = -1e99
  let start_lo_0 = -1e99
  meas tran start_up_1 find v(above) at=$t1
  meas tran start_lo_1 find v(below) at=$t4
  meas tran start_dr_1 find v(droop) at=$t7
  meas tran start_up_0 find v(above) at=$t10
  meas tran start_lo_0 find v(below) at=$t13

  * Take the output where each comparator output crosses half the supply
  let t_edge = -1e99
  let at_edge = -1e99
  if start_up_1 < half & start_up_1 > -1e30
    meas tran t_edge when v(above)=$&half rise=1 from=$t1 to=$t2
    if t_edge > 0
      meas tran at_edge find v(vout) at=t_edge
      set up_1 = "$&at_edge"
    end
  end
  let t_edge = -1e99
  let at_edge = -1e99
  if start_lo_1 < half & start_lo_1 > -1e30
    meas tran t_edge when v(below)=$&half rise=1 from=$t4 to=$t5
    if t_edge > 0
      meas tran at_edge find v(vout) at=t_edge
      set lo_1 = "$&at_edge"
    end
  end
  let t_edge = -1e99
  let at_edge = -1e99
  if start_dr_1 < half & start_dr_1 > -1e30
    meas tran t_edge when v(droop)=$&half rise=1 from=$t7 to=$t8
    if t_edge > 0
      meas tran at_edge find v(vout) at=t_edge
      set dr_1 = "$&at_edge"
    end
  end
  let t_edge = -1e99
  let at_edge = -1e99
  if start_up_0 < half & start_up_0 > -1e30
    meas tran t_edge when v(above)=$&half rise=1 from=$t10 to=$t11
    if t_edge > 0
      meas tran at_edge find v(vout) at=t_edge
      set up_0 = "$&at_edge"
    end
  end
  let t_edge = -1e99
  let at_edge = -1e99
  if start_lo_0 < half & start_lo_0 > -1e30
    meas tran t_edge when v(below)=$&half rise=1 from=$t13 to=$t14
    if t_edge > 0
      meas tran at_edge find v(vout) at=t_edge
      set lo_0 = "$&at_edge"
    end
  end
end

* Print figures only with the bias inside its design range
if $bias_ok = 0
  echo "sense: no figures, the edges were not located or the ladder source current lies outside its design range"
end
if $bias_ok = 1
  let found_hi = 0
  let found_lo = 0
  if $up_1 > 0 & $lo_1 > 0
    let gap_hi_mv = ($up_1 - $lo_1)*1e3
    echo "gap_hi_mv = $&gap_hi_mv"
    let mid_mv = (($up_1 + $lo_1)/2 - 1.4)*1e3
    echo "mid_mv = $&mid_mv"
    let found_hi = 1
  end
  if $up_0 > 0 & $lo_0 > 0
    let gap_lo_mv = ($up_0 - $lo_0)*1e3
    echo "gap_lo_mv = $&gap_lo_mv"
    let found_lo = 1
  end
  if found_hi = 1 & found_lo = 1
    let gap_mv = gap_hi_mv
    if gap_lo_mv < gap_hi_mv
      let gap_mv = gap_lo_mv
    end
    echo "gap_mv = $&gap_mv"
  end
  if $dr_1 > 0 & $lo_1 > 0 & $lo_0 > 0
    let droop_gap_mv = ($lo_1 - $dr_1)*1e3
    let spacing_lo = ($lo_0 - $dr_1)*1e3
    if spacing_lo < droop_gap_mv
      let droop_gap_mv = spacing_lo
    end
    echo "droop_gap_mv = $&droop_gap_mv"
  end
end
rusage time
.endc
