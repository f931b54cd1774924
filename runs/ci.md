# CI wall time

The whole of CI on commit b71156d in a clean clone with an empty HOME and a copy of shared/ beside it,
on this machine's 8 cores, on 2026-12-24, while one other single-core simulation (the long run of the
average) was running:

    git clone <repository> /tmp/ciroot/main && cd /tmp/ciroot/main && HOME=$(mktemp -d) CI=true bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 415 s |
| make check (pytest, layout, signoff run of comparator.toml and regenslicer.toml) | 413 s |

It exited 0. pytest passed 34 tests, `signoff run signoff/comparator.toml` ended SIGNOFF PASS (the
comparator's DRC, LVS, extraction, its skew row at five corners and the layout fault), and `signoff run
signoff/regenslicer.toml` ended SIGNOFF OPEN, with the lock check passed and three spec rows open, each
in signoff/pending (model_agreement, envelope_level, offset_sigma). Its table of figures is the one in
the README.
