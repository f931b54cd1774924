# CI wall time

The whole of CI on commit 9de00bb (review fixes: the model bench judges its sweep by its points alone)
in a clean clone with an empty HOME and a copy of shared/ beside it, on this machine's 8 cores, on
2026-12-25, with no other simulation running: exit 0 in 1969 s (spec check 1288 s, faults check 425 s,
three faults caught). pytest passed 116 tests, every configuration gave the verdict of 6ad588b below, and
spec/values.csv is identical to that run's. It is still over the 30 minutes that CI aims at.

The whole of CI on commit 3e3d311, which changes the documents, the datasheet generator's netlist labels
and their tests after 6ad588b, in a clean clone with an empty HOME and a copy of shared/ beside it, on this
machine's 8 cores, on 2026-12-25, with no other simulation running: exit 0 in 2244 s (spec check
1512 s, faults check 432 s). pytest passed 116 tests, the verdicts were those of 6ad588b below, and its
spec/values.csv is identical to that run's, so the tables that name 6ad588b hold for 3e3d311. It is
still over the 30 minutes that CI aims at.

## Run of 6ad588b

The whole of CI on commit 6ad588b, which adds the load modulator beside the extracted receiver, in a clean
clone with an empty HOME and a copy of shared/ beside it, on this machine's 8 cores, on 2026-12-25, with
no other simulation running:

    git clone <repository> /tmp/ci/regenslicer && cd /tmp/ci/regenslicer && HOME=$(mktemp -d) CI=true bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 2628 s |
| the logic through the stock OpenROAD flow (make flow) | 82 s |
| spec check of signoff/regenslicer.toml, model and uplink benches included | 1708 s |
| faults check of signoff/regenslicer.toml (two circuit faults and the logic fault) | 589 s |
| signoff/top_level.toml, whole | about 90 s |

It exited 0. pytest passed 115 tests. The configurations of the five drawn blocks and of the top level
each ended SIGNOFF PASS. `signoff run signoff/regenslicer.toml` ended SIGNOFF OPEN, with the lock check
passed, 35 of 37 spec items passed, the three faults caught, and two spec rows open, each in
signoff/pending (envelope_level, offset_sigma). The load modulator's locked rows (uplink_tt, uplink,
clock_start, logic_bench, logic_reset, flow_slack, flow_violations) and the project's rows mod_index,
rf_index, after_answer and clock_duty were met. The receiver's figures are the same as in the run of
f5bb5e3 below.

The run is 14 minutes over the 30 minutes that CI aims at. Of the spec check's 13,100 s of simulation,
taken from the run folders' file times, the 20 model runs took 3,390 s, the ten uplink runs 3,348 s, the
50 notch runs 2,354 s and the 12 pattern runs 1,916 s. The open item is in signoff/pending.

## Earlier runs

The whole of CI on commit f5bb5e3, the first with the top level drawn, in a clean clone with an empty HOME
and a copy of shared/ beside it, on this machine's 8 cores, on 2026-12-25, with three single-core
simulations of other work running beside it for most of the run:

    git clone <repository> /tmp/ci/regenslicer && cd /tmp/ci/regenslicer && HOME=$(mktemp -d) CI=true bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 2378 s |
| spec check of signoff/regenslicer.toml, model bench included | 1852 s |
| faults check of signoff/regenslicer.toml (two circuit faults, built with make layout) | 247 s |
| signoff/top_level.toml, whole (DRC, LVS, extraction, ripple rows, layout fault) | about 150 s |

It exited 0. pytest passed 82 tests. The configurations of the five drawn blocks and of the top level
each ended SIGNOFF PASS. `signoff run signoff/regenslicer.toml` ended SIGNOFF OPEN, with the lock check
passed, 24 of 33 spec items passed, both circuit faults caught, and the same nine spec rows open as on
752e8d5, each in signoff/pending. Every deck that instantiates regenslicer simulated the flat extraction
of the whole macro. The run is over the 30 minutes that CI aims at, with the machine shared: the new
rf_input bench added about 775 s of simulation over its ten runs, and the pattern and notch benches
took 4545 s and 3640 s of simulation in all. The run of 6ad588b above was made with nothing beside it.

The whole of CI on commit 752e8d5 in a clean clone with an empty HOME and a copy of shared/ beside it,
on this machine's 8 cores, on 2026-12-24, with no other simulation running:

    git clone <repository> /tmp/ciroot2/main && cd /tmp/ciroot2/main && HOME=$(mktemp -d) CI=true bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 1218 s |
| spec check of signoff/regenslicer.toml, model bench included | 895 s |
| faults check of signoff/regenslicer.toml (two circuit faults, built with make layout) | 217 s |

It exited 0. pytest passed 74 tests. The configurations of the five drawn blocks each ended SIGNOFF
PASS. `signoff run signoff/regenslicer.toml` ended SIGNOFF OPEN, with the lock check passed, 24 of 33
spec items passed, both circuit faults caught, and the same nine spec rows open as on 6c03199, each in
signoff/pending. The commit changed documents only, and `make datasheet` from this run's folder wrote
the same figures as the run of 6c03199 into the README's results table and the datasheet's tables; only
the run's name changed.


The whole of CI on commit 6c03199 in a clean clone with an empty HOME and a copy of shared/ beside it,
on this machine's 8 cores, on 2026-12-24, with no other simulation running:

    git clone <repository> /tmp/ciroot/main && cd /tmp/ciroot/main && HOME=$(mktemp -d) CI=true bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 1351 s |
| spec check of signoff/regenslicer.toml, model bench included | 1022 s |
| faults check of signoff/regenslicer.toml (two circuit faults, built with make layout) | 235 s |

It exited 0. pytest passed 72 tests. The configurations of the five drawn blocks (averaging_filter,
beta_reference, comparator, envelope_detector, test_mux) each ended SIGNOFF PASS, with DRC, LVS,
extraction and their own rows at the five corners, and the layout faults of the comparator and of the
envelope detector caught. `signoff run signoff/regenslicer.toml` ended SIGNOFF OPEN, with the lock check
passed, 24 of 33 spec items passed, both circuit faults caught, and nine spec rows open, each in
signoff/pending: envelope_level (out of reach), offset_sigma, and the load modulator's seven rows, whose
benches do not exist yet. Every transistor row simulated the five blocks extracted. The new rows
short_notch and short_notch_width added 30 notch runs, and the spec check took 1022 s against 578 s on
4b6757f. The README's results table and the datasheet's tables were written from this run's folder by
`make datasheet`.

The whole of CI on commit 4b6757f in a clean clone with an empty HOME and a copy of shared/ beside it,
on this machine's 8 cores, on 2026-12-24, with `make crossings` (two simulations at a time) running
beside it for its first minutes:

    git clone <repository> /tmp/ci/regenslicer && cd /tmp/ci/regenslicer && HOME=$(mktemp -d) CI=true bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 787 s |
| spec check of signoff/regenslicer.toml, model bench included | 578 s |
| faults check of signoff/regenslicer.toml (two circuit faults, built with make layout) | 145 s |

It exited 0. pytest passed 62 tests. The configurations of the five drawn blocks (averaging_filter,
beta_reference, comparator, envelope_detector, test_mux) each ended SIGNOFF PASS, with DRC, LVS,
extraction and their own rows at the five corners, and the layout faults of the comparator and of the
envelope detector caught. `signoff run signoff/regenslicer.toml` ended SIGNOFF OPEN, with the lock check
passed, 22 of 24 spec items passed, both circuit faults caught, and two spec rows open, each in
signoff/pending (envelope_level, offset_sigma). Every transistor row simulated the five blocks extracted.
The README's results table and the datasheet's tables were written from this run's folder by
`make datasheet`.

CI ran a second time the same way on commit 16bb3f0, which changes only documents, records and a fault's
header text. It exited 0 in 763 s with the same verdicts and 62 tests passed, and `make datasheet` on its
folder wrote tables and plots identical to those from the run of 4b6757f, so the tables that name that
run hold for 16bb3f0 as well.

After a review of the diff, 3dc40cf changed a netlist comment, two row names in the documents and a
design note, and CI ran a third time, as `HOME=$(mktemp -d) bash .ci/run` in a clean clone. It exited 0
in 766 s with the same verdicts, 62 tests passed, and `make datasheet` on its folder again wrote
identical tables and plots.

Two earlier runs the same way failed and were mended before 4b6757f. On 55a3d5c (latch units of
0.42 x 3.5 um) pattern_weak missed one notch at ss_cold and fs_cold, and the model bench stopped at
ss_cold because its pseudo-resistor sweep had not converged (799 s, exit 2). On 5e10ea4 the sweep on the
pair alone still failed at ss_cold, 0.5 V peak and 30% depth, and the bench stopped on its own check,
which the spec check reported as an error; that run was stopped before its faults check ended. The design notes give the causes and fixes.

The whole of CI on commit 00d3afb in a clean clone with an empty HOME and a copy of shared/ beside it,
on this machine's 8 cores, on 2026-12-24, with no other simulation running:

    git clone <repository> /tmp/ciroot/main && cd /tmp/ciroot/main && HOME=$(mktemp -d) CI=true bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 804 s |
| spec check of signoff/regenslicer.toml, model bench included | 620 s |
| faults check of signoff/regenslicer.toml (two circuit faults) | 164 s |

It exited 0. pytest passed 61 tests. `signoff run signoff/comparator.toml` ended SIGNOFF PASS (the
comparator's DRC, LVS, extraction, its skew row at five corners and the layout fault). `signoff run
signoff/regenslicer.toml` ended SIGNOFF OPEN, with the lock check passed, 22 of 24 spec items passed,
both circuit faults caught, and two spec rows open, each in signoff/pending (envelope_level,
offset_sigma). model_agreement was met at every corner and coil level, at 0.179 us at most (ss_cold,
0.5 V peak, 30% depth). The README's results table and the datasheet's tables were written from this
run's folder by `make datasheet`.

CI ran a second time the same way on commit 1a4f53c, after review fixes to the datasheet's generator and
text. It exited 0 in 785 s with the same verdicts, 61 tests passed, and a spec/values.csv identical to
that of the run on 00d3afb, so the tables that name that run hold for 1a4f53c as well.
