mux bench, test multiplexer alone: leakage into avg from the tavg pad in normal mode
.include ../circuit/test_mux.spice

.option gmin=1e-15

vsupply vdd 0 {vdd}
vtest test 0 0
venv env 0 0.4
vtin tin 0 0

* one copy with the pad at each rail, avg held where the average sits
xlow test env tin avglow tavglow sellow vdd 0 test_mux
vavglow avglow 0 0.4
vtavglow tavglow 0 0
xhigh test env tin avghigh tavghigh selhigh vdd 0 test_mux
vavghigh avghigh 0 0.4
vtavghigh tavghigh 0 {vdd}

* env_sel drives the comparator's inp device and the follower's input device
xinplow vdd sellow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollowlow vdd sellow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.7 l=6.2 ad=2.523 as=2.523 pd=17.98 ps=17.98
xinphigh vdd selhigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1.6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollowhigh vdd selhigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.7 l=6.2 ad=2.523 as=2.523 pd=17.98 ps=17.98

.control
save i(vavglow) i(vavghigh)
tran 10n 2u
meas tran leak_low avg i(vavglow) from=1u to=2u
meas tran leak_high avg i(vavghigh) from=1u to=2u
if leak_low > -1 & leak_high > -1
  let avg_leak_pa = max(abs(leak_low), abs(leak_high))*1e12
  print avg_leak_pa
else
  echo "error: no leakage measured"
  quit 1
end
.endc
.end
