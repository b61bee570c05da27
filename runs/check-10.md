# check-10

`bash .ci/run` on a clean clone of commit 9ec2d97, with an empty HOME, CI=true and the shared folder beside it, on this machine's 8 cores with nothing else running. It built everything, passed the unit tests, the RTL lint and synthesis, and ran `signoff run signoff/sendclock.toml`. The spec check passed 79 of 87 items in 3547 s, the faults check caught 5 of 5 faults in 379 s, and the run ended SIGNOFF FAIL. .ci/run exited 2 after 3970 s (66 minutes).

| Item | Figure | Cause |
|---|---|---|
| lock_typical and lock at tt | 5.0053 ps against 5 | the loop at tt settles with 6.23 ns against 4.36 ns before the larger capacitor and was still 3.4 ps off its final value at the end of its 38 ns run |
| pending row model_agreement | nothing failed under it | the model with edges in flight meets the row at every corner (6.07, 13.31 and 13.17% at tt, ss and ff) |
| detector_long_slow and its two previous-decision twins, detector_duty_high, detector_duty_low | as check-9 | pending rows |

Every other row held. The loop at tt now runs 44 ns, and the pending row is removed (check-11).
