Switch units, gate driver and output capacitor

* Feed the supply
Vvin vin_src 0 {vdd}
Rvin vin_src vin 0.1

* Hold ON and SEL high
Vhigh high_src 0 {vdd}
Rhigh high_src high 100

* Load one unit of each bank at 0.22 V across
xdrive_hi vin 0 high high gate_hi azul_driver
xdrive_lo vin 0 high high gate_lo azul_driver
xhi vin gate_hi out_hi azul_switch_hi
xlo vin gate_lo out_lo azul_switch_lo
Vout_hi out_hi_src 0 {vdd-0.22}
Rout_hi out_hi_src out_hi 1
Vout_lo out_lo_src 0 {vdd-0.22}
Rout_lo out_lo_src out_lo 1

* Load a high unit at the 0.58 V drop of ff_cold
xwide vin gate_hi out_wide azul_switch_hi
Vout_wide out_wide_src 0 {vdd-0.58}
Rout_wide out_wide_src out_wide 1

* Drive a high unit held at 1.4 V from a 1 ns edge on ON
Von on_src 0 PULSE(0 {vdd} 2n 1n 1n 8n 40n)
Ron on_src on 100
xdrive_edge vin 0 on high gate_edge azul_driver
xedge vin gate_edge out_edge azul_switch_hi
Vout_edge out_edge_src 0 1.4
Rout_edge out_edge_src out_edge 1

* Charge the output capacitor with 1 mA
Icharge 0 cap PULSE(0 1m 2n 1n 1n 40n 80n)
Rcap_leak cap 0 1G
xcout cap 0 azul_cout

.control
set num_threads=1
save v(vin) v(gate_edge) v(cap) i(vout_hi) i(vout_lo) i(vout_wide) i(vout_edge)
tran 10p 20n

* Mark every measure as missing until it succeeds
let hi_amps = -1e99
let lo_amps = -1e99
let wide_amps = -1e99
let off_amps = -1e99
let fall_time = -1e99
let rise_time = -1e99
let cap_early = -1e99
let cap_late = -1e99

* Measure unit currents
meas tran hi_amps find i(vout_hi) at=19n
meas tran lo_amps find i(vout_lo) at=19n
meas tran wide_amps find i(vout_wide) at=19n

* Measure leakage of the edge unit before ON rises
meas tran off_amps find i(vout_edge) at=1.5n

* Measure gate edges, 10 to 90 percent of the supply
let supply = v(vin)[0]
let upper = 0.9*supply
let lower = 0.1*supply
meas tran fall_time trig v(gate_edge) val=$&upper fall=1 targ v(gate_edge) val=$&lower fall=1
meas tran rise_time trig v(gate_edge) val=$&lower rise=1 targ v(gate_edge) val=$&upper rise=1

* Measure capacitor slope between 5 and 15 ns
meas tran cap_early find v(cap) at=5n
meas tran cap_late find v(cap) at=15n

* Print figures
if hi_amps > -1e30
  let ihi_ua = hi_amps*1e6
  echo "ihi_ua = $&ihi_ua"
end
if lo_amps > -1e30
  let ilo_ua = lo_amps*1e6
  echo "ilo_ua = $&ilo_ua"
end
if hi_amps > -1e30
  if lo_amps > 0
    let ratio = hi_amps/lo_amps
    echo "ratio = $&ratio"
  end
end
if wide_amps > -1e30
  let ihi_ff_ua = wide_amps*1e6
  echo "ihi_ff_ua = $&ihi_ff_ua"
end
if off_amps > -1e30
  let ileak_hi_na = off_amps*1e9
  echo "ileak_hi_na = $&ileak_hi_na"
end
if fall_time > -1e30
  let gate_fall_ns = fall_time*1e9
  echo "gate_fall_ns = $&gate_fall_ns"
end
if rise_time > -1e30
  let gate_rise_ns = rise_time*1e9
  echo "gate_rise_ns = $&gate_rise_ns"
end
if cap_early > -1e30
  if cap_late > cap_early
    let cout_pf = 1e-3*10e-9/(cap_late - cap_early)*1e12
    echo "cout_pf = $&cout_pf"
  end
end
.endc
