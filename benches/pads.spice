* normal mode: test held low, unused test pads loaded by 1 pf
vtest testdrive 0 0
rtest testdrive test 1k
ctin tin 0 1p
ctavg tavg 0 1p
