Design review table
===================

We keep one row for each finding of the design review of the plan: R1 to R10
from the first round and R11, R12 from the second round of cases read from the
plan and the specification. Each row names the test or run here that covers
the finding, or the part whose work will cover it. A row marked open has
nothing in this repository yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 44 24

   * - id
     - finding
     - covered by here
     - state
   * - R1
     - gain law stated wrong: A = 1 + 2 (Rf/Rs) alpha/(1 + alpha), taps 1:3:7:15
     - the sizing study's gain-law line against .ac at every step; spec row gain_error
     - open, part 3
   * - R2
     - a fixed CMFB reference drives the input common mode through Rf
     - spec rows cmrr and cmrr_mismatch at code 0; the study's schematic cmrr_mismatch run
     - open, part 3
   * - R3
     - top-rail headroom at 1.4 V, where sf and not ss is the worst corner
     - the study's headroom table (5 corners x -40 and 125 C x 1.4 V); spec gain_error at sf
     - open, part 3
   * - R4
     - the output load near triode eats the gain
     - the study's headroom table (node O); spec gain_error
     - open, part 3
   * - R5
     - the uncascoded source at X limits CMRR under mismatch
     - spec cmrr_mismatch; the study's schematic run before layout
     - open, part 3
   * - R6
     - the noise filter (14) lacks the X-source term
     - the study's noise table at 125 C; spec noise_100k
     - open, part 3
   * - R7
     - the loop probe may have nothing to measure, and the compensation fault nothing to catch
     - the loop bench's tests on a two-pole loop; fault comp_cap_removed
     - open, part 3
   * - R8
     - the startup bench cannot see a block that never starts
     - fault startup_removed; spec startup_time
     - open, part 3
   * - R9
     - a wildcard pending row hides a row met once and missed later
     - the lock check of every ``signoff run`` in ``.ci/run``: the project's
       ``signoff/pending`` may only drop or narrow the locked rows, which name
       each check and row of bridge_pga. It passed (3 of 3) in
       ``signoff run signoff/primitives.toml`` in the checkout beside the shared
       lock; in a clone without the lock beside it, signoff marks it not applicable
     - covered for the pending list; the narrowing at each review is a review step
   * - R10
     - CI budgeted on 8 cores
     - ``.ci/run`` prints each stage's wall time; the closing notes of issues 2
       and 3 give the signoff times under ``taskset -c 0,1``; the whole of CI
       under ``taskset -c 0,1`` once the block's benches exist
     - stage times done; the block's budget open, part 3
   * - R11
     - CMRR under mismatch can miss 60 dB at 6, 12 and 18 dB with every row
       passing, when Rf is fixed and Rs switched
     - the locked row cmrr_mismatch now runs all five codes (30 samples), and
       the study will run cmrr_mismatch and gain_error at every code for both
       switching schemes. The ideal-element deck ``study/review_r11_cmrr.sp``
       (``ngspice -b``) holds the case: with 250 nS at one X, Rf fixed at
       75 kOhm and Rs switched, 15 mV of differential output per volt of common
       mode at every code, and 42.5, 48.5, 54.5, 60.6 dB at codes 1 to 4; with
       Rs fixed at 8 kOhm and Rf switched, 1, 3, 7, 15 mV and 66.0, 62.5, 61.2,
       60.6 dB
     - held; open until the block's cmrr bench exists (pending row
       ``bridge_pga:spec:cmrr*``)
   * - R12
     - in-phase probes at Rf's terminals do not measure the CMFB loop
     - the loop bench will carry the CMFB probe in series with the CMFB
       amplifier's output, before it splits to the two halves, with every other
       loop closed, and keep the antiphase probes at Rf for the differential
       loop. Its figure is a project row of ``signoff/bridge_pga.toml`` named
       ``phase_margin_cmfb``, held open by the locked row
       ``bridge_pga:spec:phase_margin*``, with a test on a hand-calculated
       two-pole loop. Nothing was simulated for this case: the case's own
       figure, alpha/(1 + Gcm Rf) = 4/(1 + 0.5 mS x 75 kOhm) = 0.10 at DC, is a
       hand calculation
     - held; open, part 3 (the loop bench is not built)
