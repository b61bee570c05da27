# check-3

`bash .ci/run` on a clean clone of commit 2882029, with an empty HOME and a copy of the shared folder beside it. The unit tests passed (381 passed, 0 failed) and `signoff run signoff/sendclock.toml` ended with SIGNOFF OPEN, exit 0, after 1883 s for the whole of .ci/run: every failing item is on signoff/pending, and the lock rows are met at tt, ss and ff. The netlists are those of check-2, so its figures stand (runs/check-2.md). Later commits changed documents and removed one comment line from benches/loop.sh.
