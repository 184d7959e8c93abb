# kcount runs

The corner rows kcount (at most 3 counts) are met at every corner. This file records the runs of the count bench that CI does not make, and the attempt that preceded the gain fit.

## Corner runs

| Date | Command | Commit | Corner | Figures |
|---|---|---|---|---|
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner tt --out build/sim/kc_tt -j 1` | working tree on 8df22ab, without the gain fit | tt | threshold -0.194 mV, charged 52.47 mV, K 47 on transistors, model 43, k_error 4 |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner tt --out build/sim/kc_tt2 -j 1` | f6645dd | tt | gain 0.910, K 47 against 48, k_error 1, 1258 s |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner slow_cold --out build/sim/kc_sc -j 1` | f6645dd | slow_cold | gain 0.975, K 67 against 68, k_error 1, 1449 s |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner slow --out build/sim/kc_slow -j 1` | f6645dd | slow | gain 0.916, K 21 against 21, k_error 0, 940 s |
| 2026-12-24 | `signoff sim signoff/pavleak.toml kcount --corner fast --out build/sim/kc_fast -j 1` | f6645dd | fast | gain 0.919, K 52 against 53, k_error 1, 1422 s |

The first tt run missed by 4 counts because the model stepped the full 1.2 mV while the integrator applies 0.910 of it. The model now takes the gain from the same run.

## Mismatch samples at tt

A CI row on mismatch samples was not added. Each command takes 940 to 1449 s of CPU on nominal devices, and more when the count is long, so four samples would cost well over an hour of CPU.

MISMATCH
