# Static phase offset sets the settle time

The loop holds zero net charge per cycle, so any up/dn asymmetry of the PFD and pump becomes a static phase offset at the PFD inputs, and the settle row measures against +-20 ps around zero. The loop's slow tail (R1 C1, about 1.4 us) creeps into that offset, so the offset decides when the error last leaves the window.

| Settle bench at typical | Static offset (fdiv late) | settle_time_us | CPU |
|---|---|---|---|
| first PFD and pump revisions | +20.9 ps | none (outside at the end) | 27.2 min |
| later PFD and pump revisions | -13.5 ps | 5.76 (row 6) | 38.1 min |

With the first revisions the error entered the window at 3.7 us, crept past +20 ps at 8 us and stayed there, so rqs_meas gave no figure and both settle rows failed. To check that the offset was not numerical, a scratch deck held the pump output at 0.85 V, drove ref and fdiv with a fixed skew and averaged the pump current over 20 cycles:

| Step control | Charge slope | fdiv lag at zero charge |
|---|---|---|
| trtol 7, 200 ps | 0.45 fC/ps | 20.0 ps |
| trtol 7, 20 ps | 0.100 fC/ps | 17.5 ps |
| trtol 1, 200 ps (as the bench) | 0.101 fC/ps | 21.6 ps |
| trtol 1, 20 ps | 0.099 fC/ps | 19.6 ps |

The slope must equal Icp (0.1 fC/ps), and every setting but trtol 7 at 200 ps agrees on about 20 ps, so the offset was real. It is about what 3% of up/dn mismatch over the 0.4 ns reset overlap gives.

Fix: the later revisions brought the offset to -13.5 ps and the row passes by 0.24 us. That margin is thin, so we aim for an offset under 10 ps of either sign, and the slow and fast corners are still to be run.
