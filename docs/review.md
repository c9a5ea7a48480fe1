# The project's review table

One row for each finding of the first design review of the plan (the findings
R1 to R10 of "Design review of the plan", first round). Each names the test or
run in this repository that covers it, or the part whose work will; a row
marked open has nothing here yet.

| id | finding | covered by here | state |
|---|---|---|---|
| R1 | gain law stated wrong: A = 1 + 2 (Rf/Rs) alpha/(1 + alpha); taps 1:3:7:15 | the sizing study's gain-law line against .ac at every step; spec row gain_error | open: part 3 |
| R2 | a fixed CMFB reference drives input common mode through Rf | spec rows cmrr and cmrr_mismatch at code 0; the study's schematic cmrr_mismatch run | open: part 3 |
| R3 | top-rail headroom at 1.4 V; sf, not ss, is the worst corner | the study's headroom table (5 corners x -40, 125 C x 1.4 V); spec gain_error at sf | open: part 3 |
| R4 | the output load near triode eats the gain | the study's headroom table (node O); spec gain_error | open: part 3 |
| R5 | the uncascoded source at X limits CMRR in mismatch | spec cmrr_mismatch; the study's schematic run before layout | open: part 3 |
| R6 | the noise filter (14) lacks the X-source term | the study's noise table at 125 C; spec noise_100k | open: part 3 |
| R7 | the loop probe may have nothing to measure; the compensation fault may have nothing to catch | the loop bench's tests on a two-pole loop; fault comp_cap_removed | open: part 3 |
| R8 | the startup bench cannot see a block that never starts | fault startup_removed; spec startup_time | open: part 3 |
| R9 | a wildcard pending row hides a row met once and missed later | the lock check of every `signoff run` in `.ci/run`: the project's `signoff/pending` may only drop or narrow the locked rows, which name each check and row of bridge_pga; it passed (3 of 3) in `signoff run signoff/primitives.toml` run in the project's checkout beside the shared lock; in a clone without the lock beside it, signoff marks the check not applicable | covered for the pending list; the narrowing at each review is a review step |
| R10 | CI budgeted on 8 cores | `.ci/run` prints each stage's wall time; issue 2's closing note gives `make` and `signoff run` times under `taskset -c 0,1`; the whole of CI under `taskset -c 0,1` once the block's benches exist | stage times: done; the block's budget: open, part 3 |
