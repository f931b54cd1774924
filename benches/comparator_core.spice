xcmp inp inn out pbias vdd 0 comparator
cw_out out 0 8f

* average side as the filter drives it, envelope side through the hold node
vinn inndrive 0 {vavg}
rinn inndrive inn 100k
cinn inn 0 3p
vinp inpdrive 0 pwl(0 {vavg+0.05} 10u {vavg+0.05} 210u {vavg-0.15} 410u {vavg+0.05})
rinp inpdrive inp 20k
cinp inp 0 0.3p

* flip-flop input as the next stage, clock held low
vflop vflop 0 {vdd}
rclock 0 clock 200
xflop clock out 0 0 vflop vflop q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f

.control
save v(inp) v(out) v(vdd) v(inndrive) v(xcmp.tail) v(xcmp.foldl)

* trips at 1 mV/us
tran 50n 410u 0 0.2u
meas tran supply find v(vdd) at=1u
meas tran average find v(inndrive) at=1u
let half = supply/2
set halfway = $&half
meas tran fall_v find v(inp) when v(out)=$halfway rise=1
meas tran rise_v find v(inp) when v(out)=$halfway fall=1
if fall_v > -1 & rise_v > fall_v
  let trip_fall_mv = (average - fall_v)*1000
  let hyst_mv = (rise_v - fall_v)*1000
  print trip_fall_mv hyst_mv
else
  echo "error: no trips on the ramp"
  quit 1
end

* steps to 20 mV past each trip
let over = 0.02
let start = average + 0.05
let low = fall_v - over
let high = rise_v + over
alter @vinp[pwl] = [ 0 $&start 10u $&start 10.1u $&low 30u $&low 30.1u $&high 50u $&high ]
tran 10n 50u 0 20n
meas tran out_rise when v(out)=$halfway rise=1
meas tran out_fall when v(out)=$halfway fall=1
let delay_fall_us = (out_rise - 10.05u)*1e6
let delay_rise_us = (out_fall - 30.05u)*1e6
let delay_skew_us = abs(delay_rise_us - delay_fall_us)
print delay_fall_us delay_rise_us delay_skew_us

* headroom of the inp device with its gate at 0 V
alter @vinp[pwl] = [ 0 0 1 0 ]
op
let inp_headroom_mv = (v(xcmp.tail) - v(xcmp.foldl))*1000
print inp_headroom_mv
.endc
