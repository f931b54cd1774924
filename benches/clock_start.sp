clock start bench: tx_en rising at 1 us on a running carrier, clock slicer's start, duty, power and idle current
.include ../circuit/clock_slicer.spice
.include carrier.spice

.param amp=0.5
.csparam supply={vdd}
.csparam carrier_frequency={fcarrier}

vsupply vdd 0 {vdd}
vmod mod 0 1
xdut rf tx_en clk vdd 0 clock_slicer

* tx_en from the controller, rising at 1 us
vtx txdrive 0 pulse(0 {vdd} 1u 100n 100n 10u 20u)
rtx txdrive tx_en 1k

* the logic's clock pins and wire
cclk clk 0 30f

.control
save v(clk) v(tx_en) v(rf) i(vsupply)
let period = 1/carrier_frequency
let half = supply/2
let low_level = 0.1*supply
let high_level = 0.9*supply

* idle current, tx_en low
* the carrier is stopped for this run, because its displacement current in vdd leaves about 0.1 na
* of either sign in a few cycles' mean, far above the leakage. gmin is lowered below the leakage.
alter vmod = 0
option gmin=1e-15
tran 0.1n 0.9u 0 0.25n
let idle_end = 0.9u
let idle_start = 0.4u
let idle_mean = 1e99
meas tran idle_mean avg i(vsupply) from=$&idle_start to=$&idle_end
if idle_mean >= 1e99
  echo Error: the idle current was not measured
  quit
end
* a vector of this plot is gone after the next tran, so the figure is kept as a variable
let idle_na = -idle_mean*1e9
set idle_figure = $&idle_na

* transmitting
alter vmod = 1
option gmin=1e-12
tran 0.1n 5u 0 0.25n
let t_stop = 5u
let t_last = time[length(time)-1]
if t_last < t_stop - 1e-12
  echo Error: the transient ended at $&t_last s
  quit
end

* rf level, over whole cycles before tx_en
let rf_peak = 1e99
meas tran rf_peak max v(rf) from=0.3u to=0.9u
if rf_peak >= 1e99
  echo Error: the rf peak was not measured
  quit
end
let rf_peak_mv = rf_peak*1000

let t_enable = 1e99
meas tran t_enable when v(tx_en)=$&half rise=1
let t_final_rise = 1e99
meas tran t_final_rise when v(clk)=$&half rise=last
if t_enable >= 1e99 | t_final_rise >= 1e99
  echo Error: tx_en or clk never rose through mid-supply
  quit
end
if t_final_rise < t_stop - 1.5*period | t_final_rise < t_enable
  echo Error: clk stopped before the end, last rising at $&t_final_rise s
  quit
end

* rising edges of clk through mid-supply after tx_en
let rises = vector(200)*0
let count = 0
let searching = 1
while searching
  let edge = count + 1
  let t_rise = 1e99
  meas tran t_rise when v(clk)=$&half rise=$&edge td=$&t_enable
  if t_rise >= 1e99 | count >= 199
    echo Error: a rising edge of clk was lost in the search
    quit
  end
  let rises[count] = t_rise
  let count = count + 1
  if t_rise >= t_final_rise
    let searching = 0
  end
end

* an edge counts as full swing when clk fell below 10% since the edge before, reaches 90% before the
* next edge, and the next edge follows a carrier period later, within 10%
let last_bad = -1
let index = 0
while index < count
  let t_edge = rises[index]
  let t_before = t_enable
  if index > 0
    let t_before = rises[index - 1]
  end
  let t_after = t_stop
  if index < count - 1
    let t_after = rises[index + 1]
  end
  let low_before = 1e99
  let high_after = -1e99
  meas tran low_before min v(clk) from=$&t_before to=$&t_edge
  meas tran high_after max v(clk) from=$&t_edge to=$&t_after
  if low_before >= 1e99 | high_after <= -1e99
    echo Error: the swing of a clk cycle was not measured
    quit
  end
  let good = 1
  if low_before > low_level | high_after < high_level
    let good = 0
  end
  if index < count - 1
    if abs((t_after - t_edge)/period - 1) > 0.1
      let good = 0
    end
  end
  if good = 0
    let last_bad = index
  end
  let index = index + 1
end
if last_bad >= count - 1
  echo Error: clk never settled to full-swing edges
  quit
end
let t_start_edge = rises[last_bad + 1]
let t_full = 1e99
meas tran t_full when v(clk)=$&high_level rise=1 td=$&t_start_edge
if t_full >= 1e99
  echo Error: the first full-swing edge was not found
  quit
end
let clock_start_us = (t_full - t_enable)*1e6

* duty over the last 13 carrier cycles
let duty_start = t_stop - 13*period
let high_time = 1e99
let clk_high = v(clk) gt half
meas tran high_time integ clk_high from=$&duty_start to=$&t_stop
if high_time >= 1e99
  echo Error: the duty cycle was not measured
  quit
end
let clock_duty_pct = high_time/(t_stop - duty_start)*100

* supply power over the last 27 carrier cycles
let power_start = t_stop - 27*period
let supply_mean = 1e99
meas tran supply_mean avg i(vsupply) from=$&power_start to=$&t_stop
if supply_mean >= 1e99
  echo Error: the supply current was not measured
  quit
end
let slicer_power_uw = -supply_mean*supply*1e6
let idle_current_na = $idle_figure

print rf_peak_mv clock_start_us clock_duty_pct slicer_power_uw idle_current_na
.endc
.end
