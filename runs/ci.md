# CI wall time

The whole of CI in a clean clone with an empty HOME, on this machine's 8 cores, on 2026-12-24:

    git clone <repository> /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) bash .ci/run

| Step | Wall time |
|---|---|
| .ci/run, whole (pip install, tool checks, make check, pending list) | 172 s |
| make check (pytest, then signoff run signoff/regenslicer.toml) | 171 s |

The verdict was SIGNOFF OPEN, with 33 tests passed and the two open spec rows of signoff/pending
(model_agreement, envelope_level). Its table of figures equals the one in the README.
