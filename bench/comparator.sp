* azul comparator delay, offset and current

* supply and bias stand-in
Vvin vin_src 0 {vdd}
Rvin vin_src vin 1
Vsup_hi vin vin_hi 0
Vsup_lo vin vin_lo 0
Vsup_droop vin vin_droop 0
Vsup_offset vin vin_offset 0
Ibias vin nb 1u
XMbias nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rmid_top vin mid 1meg
Rmid_bottom mid 0 1meg

* range select
Vhi hi_src 0 {vdd}
Rhi hi_src hi 1k
Rlo lo 0 1k

* window ramp, 0.45 mV/ns up and down through 0.7 V
Vramp ramp_src 0 pwl(0 0.685 30n 0.685 96.667n 0.715 140n 0.715 206.667n 0.685)
Rramp ramp_src inp_w 1k
Vref ref_src 0 0.7
Rref_w ref_src inn_w 1k
Xhi vin_hi 0 inp_w inn_w nb hi out_hi azul_comparator
Xlo vin_lo 0 inp_w inn_w nb lo out_lo azul_comparator

* droop ramp, 5 mV/ns down through 0.7 V
Vdroop droop_src 0 pwl(0 0.7225 30n 0.7225 39n 0.6775 140n 0.6775 149n 0.7225)
Rdroop droop_src inn_d 1k
Rref_d ref_src inp_d 1k
Xdroop vin_droop 0 inp_d inn_d nb out_d azul_comparator_droop

* slow triangle for the offset, 0.01 mV/ns
Vslow slow_src 0 pwl(0 0.697 30n 0.697 630n 0.703 1230n 0.697)
Rslow slow_src inp_s 1k
Rref_s ref_src inn_s 1k
Xoffset vin_offset 0 inp_s inn_s nb hi out_s azul_comparator

* logic input loads
Cout_hi out_hi 0 5f
Cout_lo out_lo 0 5f
Cout_d out_d 0 5f
Cout_s out_s 0 5f

.control
set num_threads=1
save v(mid) v(inp_w) v(inn_w) v(out_hi) v(out_lo) v(inp_d) v(inn_d) v(out_d) v(inp_s) v(inn_s) v(out_s)
save i(vsup_hi) i(vsup_lo) i(vsup_droop)
save @m.xhi.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xhi.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xlo.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlo.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdroop.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdroop.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
echo "comparator: transient to 1.23 us"
tran 0.05n 1230n

* preset every result, since a failed meas keeps its old value
let fail = -1e30
let cross_up = fail
let cross_down = fail
let out_up = fail
let out_down = fail
let cross_droop = fail
let out_droop = fail
let slow_up = fail
let slow_down = fail
let tail_hi = fail
let tail_lo = fail
let tail_droop = fail
let supply_hi = fail
let supply_lo = fail
let supply_droop = fail

* window delays
let diff_w = v(inp_w) - v(inn_w)
meas tran cross_up when diff_w=0 rise=1
meas tran cross_down when diff_w=0 fall=1
meas tran out_up when v(out_hi)=v(mid) rise=1 td=40n
meas tran out_down when v(out_hi)=v(mid) fall=1 td=150n
if cross_up > 0 & out_up > 0
  let window_rise_ns = (out_up - cross_up) * 1e9
  echo "window_rise_ns = $&window_rise_ns"
end
if cross_down > 0 & out_down > 0
  let window_fall_ns = (out_down - cross_down) * 1e9
  echo "window_fall_ns = $&window_fall_ns"
end
if cross_up > 0 & out_up > 0 & cross_down > 0 & out_down > 0
  let window_ns = max(window_rise_ns, window_fall_ns)
  echo "window_ns = $&window_ns"
end

* droop delay
let diff_d = v(inp_d) - v(inn_d)
meas tran cross_droop when diff_d=0 rise=1
meas tran out_droop when v(out_d)=v(mid) rise=1 td=32n
if cross_droop > 0 & out_droop > 0
  let droop_ns = (out_droop - cross_droop) * 1e9
  echo "droop_ns = $&droop_ns"
end

* offset, averaged over both directions to cancel the delay
let diff_s = v(inp_s) - v(inn_s)
meas tran slow_up find diff_s when v(out_s)=v(mid) rise=1 td=40n
meas tran slow_down find diff_s when v(out_s)=v(mid) fall=1 td=640n
if slow_up > -1 & slow_down > -1
  let offset_mv = (slow_up + slow_down) * 500
  echo "offset_mv = $&offset_mv"
end

* tail currents as the sum of the pair currents, and supply currents, at rest
let pair_hi = @m.xhi.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xhi.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let pair_lo = @m.xlo.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xlo.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let pair_droop = @m.xdroop.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdroop.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran tail_hi avg pair_hi from=20n to=28n
meas tran tail_lo avg pair_lo from=20n to=28n
meas tran tail_droop avg pair_droop from=20n to=28n
meas tran supply_hi avg i(vsup_hi) from=20n to=28n
meas tran supply_lo avg i(vsup_lo) from=20n to=28n
meas tran supply_droop avg i(vsup_droop) from=20n to=28n
if tail_hi > -1
  let itail_hi_ua = tail_hi * 1e6
  echo "itail_hi_ua = $&itail_hi_ua"
end
if tail_lo > -1
  let itail_lo_ua = tail_lo * 1e6
  echo "itail_lo_ua = $&itail_lo_ua"
end
if tail_droop > -1
  let itail_droop_ua = tail_droop * 1e6
  echo "itail_droop_ua = $&itail_droop_ua"
end
if supply_hi > -1
  let idd_hi_ua = supply_hi * 1e6
  echo "idd_hi_ua = $&idd_hi_ua"
end
if supply_lo > -1
  let idd_lo_ua = supply_lo * 1e6
  echo "idd_lo_ua = $&idd_lo_ua"
end
if supply_droop > -1
  let idd_droop_ua = supply_droop * 1e6
  echo "idd_droop_ua = $&idd_droop_ua"
end
.endc

.end
