# CI wall time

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
