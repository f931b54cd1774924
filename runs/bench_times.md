# Bench wall times

One run of each bench at tt on the schematic, from `signoff sim` in the project root on this machine's
8 cores, each run alone, with the comparator's four inn units of the commit before the fifth was added. The offset and follower benches run their 30 mismatch samples with -j 8.

| Bench | Wall time (s) | Command |
|---|---|---|
| pattern | 67.6 | `signoff sim signoff/regenslicer.toml pattern --corner tt --at amp=0.5 --at depth=0.3` |
| notch | 17.3 | `signoff sim signoff/regenslicer.toml notch --corner tt --at amp=0.5 --at depth=0.3` |
| ramp | 2.8 | `signoff sim signoff/regenslicer.toml ramp --corner tt --at vavg=0.65` |
| offset | 17.5 | `signoff sim signoff/regenslicer.toml offset --corner tt -j 8` |
| idle | 21.4 | `signoff sim signoff/regenslicer.toml idle --corner tt --at amp=0.5` |
| startup | 3.2 | `signoff sim signoff/regenslicer.toml startup --corner tt` |
| envelope | 6.3 | `signoff sim signoff/regenslicer.toml envelope --corner tt --at amp=0.5` |
| averager | 5.7 | `signoff sim signoff/regenslicer.toml averager --corner tt` |
| follower | 3.2 | `signoff sim signoff/regenslicer.toml follower --corner tt -j 8` |
