Design review table
===================

We keep one row for each finding of the design review of the plan: R1 to R10
from the first round, R11 and R12 from the second round of cases read from the
plan and the specification, R13 to R18 from the third round on the plan of
part 3, and R19 to R23 from the fourth round on the level-shifted follower. Each row names the test or run here that covers the finding, or the
part whose work will cover it. A row marked open has nothing in this
repository yet. The sizing study's figures below come from the run of
``make study`` that wrote the committed ``study/report.md`` (tt, 27 C, 1.5 V).

.. list-table::
   :header-rows: 1
   :widths: 6 26 44 24

   * - id
     - finding
     - covered by here
     - state
   * - R1
     - gain law stated wrong: A = 1 + 2 (Rf/Rs) alpha/(1 + alpha), taps 1:3:7:15
     - ``study/report.md``, section (7): the law, the printed (7) and the
       re-derived gain against .ac at 1 kHz at codes 0 to 4 of the study cell.
       The re-derived form matches ngspice to 0.01 % at every code; the printed
       form is 41 to 69 % low, and its right-hand side puts alpha/(1 + alpha)
       in the denominator. The study cell itself falls 4.5 to 22 % short of the
       law (follower loss under the Rs load, gm3/gm2 of 3.88), which the search
       of the next step must size away; spec row gain_error
     - study done; the block's gain rows open, part 3
   * - R2
     - a fixed CMFB reference drives the input common mode through Rf
     - the block's CMFB takes its reference from X's common mode, so no input
       common-mode current is driven into Rf. The cmrr bench
       (``benches/cmrr.sp``) in ``signoff sim signoff/bridge_pga.toml cmrr
       --schematic`` and in ``.ci/run`` reads cmrr_mismatch at 64.75 dB at worst
       over the five corners and 30 seeds (ss, code 0; 52.04 dB at tt on the
       first sizes). In
       ``study/block/cmrr_sensitivity.md`` (``python -m
       study.block.cmrr_sensitivity``) a 1 % change of one half's Rf units gives
       89.7 dB at one sigma at code 0, 4 % of the predicted variance
     - met on the schematic; the extracted netlist with the layout
   * - R3
     - top-rail headroom at 1.4 V, where sf and not ss is the worst corner
     - the study's headroom table (5 corners x -40 and 125 C x 1.4 V); spec gain_error at sf
     - open, part 3
   * - R4
     - the output load near triode eats the gain
     - the block's schematic (issue 16): the load ML carries a fixed current
       from a replica and the CMFB's pfet sources feed the rest into the cascode node, so O
       sits at X's level. ``signoff run signoff/bridge_pga.toml`` runs the gain
       bench at every code, corner, temperature and supply: the worst error is
       -3.80 dB (fs, 125 C, 1.4 V, code 4), and 7 of 150 runs miss -1 dB, all
       at fs or ff, 125 C, where M1 nears or leaves saturation, not the load. The
       bracket study (``study/block/bracket.md``) prints every current
       source's and cascode's saturation margin at -40 and 125 C
     - gain rows run on the schematic; gain_error open at 125 C, 1.4 V (pending)
   * - R5
     - the uncascoded source at X limits CMRR under mismatch
     - ``study/report.md``, section (15) to (17): with half n's X source 2 %
       wider, ngspice reads 58.0, 65.1, 75.0, 95.1 and 79.0 dB at codes 0 to 4,
       and the re-derived form (each half's unequal conductances at X and O,
       plus the unequal X swings across Rs) is within 0.9 dB except at code 3,
       where the two terms nearly cancel (+4.1 dB). On the block, the
       sensitivity study (``study/block/cmrr_sensitivity.md``) found M2's VTH
       (alpha's mismatch on the common-mode current at X) the largest term on
       the first sizes, 53 % of the variance at code 0, with the X source at
       17 % and the load at 15 %. The search now lengthens the X source and
       the load four times and M2 and M1's sink twice (``study/report.md``,
       "Lengths for mismatch"), and the cmrr bench reads cmrr_mismatch at
       66.32, 73.17, 75.83, 75.05 and 73.04 dB at worst at codes 0 to 4 over
       30 seeds at tt
     - met on the schematic; the extracted netlist with the layout
   * - R6
     - the noise filter (14) lacks the X-source term
     - ``study/report.md``, section (14): the re-derived form carries the X
       source, M2, M3 and the load as currents at X (Rs^2/2 and Rs^2/(2
       alpha^2)); the X source alone is 9.0 nV/rtHz of the study cell's
       20.5. Every res_xhigh_po body has its noise companion. On the block,
       ``benches/noise.sp`` runs noise_100k over the grid, 125 C included:
       30.33 nV/rtHz at worst (ss, 125 C, 1.4 V), where
       ``study/block/noise.md`` gives M1's sinks 43 % of the power, M1 39 %,
       the Rs bodies 11 %, M2 3 % and the X sources 2.2 %
     - expression held; the block's 125 C figures run, noise_100k missed on
       the schematic (the level-shifted follower next)
   * - R7
     - the loop probe may have nothing to measure, and the compensation fault nothing to catch
     - ``study/report.md``, section (22): Tian probes at Rf's terminals on X,
       in antiphase, read a return ratio of 2.53 at DC (not alpha = 4: the
       follower shares a current at X with Rs/2, and the load with Rf at O;
       the closed form gives 2.535) and 107.6 degrees at 2.84 MHz with no
       capacitor at tt. The probe's own tests hold it against hand-calculated
       loops (``tests/test_probe.py``). On the block the loop bench
       (``python -m dhalayoutkit.loop``, ``tests/test_loop_bench.py``) reads the
       differential loop at 43.29 to 80.14 degrees over the grid in
       ``signoff run signoff/bridge_pga.toml``, and fails any loop that never
       crosses 1. The block's output MIM capacitors are needed: without them
       (fault comp_cap_removed) the loop reads 20.07 degrees at worst and 87 of
       150 runs under 45, in ``signoff sim`` over the grid, and
       ``tests/test_loop_bench.py`` holds the patch on the block at tt, 27 C,
       1.5 V, code 0. signoff refuses it as a ``[[fault]]`` while phase_margin
       misses at 7 runs without it, so the entry waits for the revision
       (pending row ``brief:fault:comp_cap_removed``)
     - bench done; phase_margin and the fault pending, part 3
   * - R8
     - the startup bench cannot see a block that never starts
     - the study deck ``study/block/startup.sp`` (``tests/test_reference.py``)
       ramps VDD from all nodes at 0 V: at tt the reference reaches its .op
       current (1.071 uA at 100 us, ``python -m study.block.reference
       startup``), and a copy without the start-up device RSK reads 6.1 pA at
       100 us. Without RSK an earlier version of the block still started by
       leakage, at about 0.86 ms at tt and during the ramp at ff, 125 C, 1.6 V
       (hand runs, not repeated on this version). The startup bench
       (``benches/startup.sp``, ``tests/test_startup_bench.py``) starts the
       block from all nodes at 0 V and measures against the .op's output levels
       and supply current. It reads 10.33 to 31.92 us over its 30 conditions in
       ``signoff run signoff/bridge_pga.toml``, and 60 us, the end of its
       record, at all 30 without RSK, where the fault startup_removed fails
       startup_time. A 400 us run outside signoff shows this version starting
       by leakage without RSK at 125 C from 67 us after the ramp (fs), so the
       fault is caught there by 17 us only
     - study deck run; fault startup_removed and spec startup_time open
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
       The block switches Rs with Rf fixed; its cmrr_mismatch row runs every
       code. The cmrr bench reads the worst seed at 64.75 dB at code 0 and at
       least 66.01 dB at codes 1 to 4 over the five corners, so the low steps hold
     - met on the schematic; the extracted netlist with the layout
   * - R12
     - in-phase probes at Rf's terminals do not measure the CMFB loop
     - the loop bench carries the CMFB probe in series with the CMFB
       amplifier's output, between it and the gates of MCp and MCn, with every
       other loop closed, and keeps the antiphase probes at Rf for the
       differential loop. Its figure is the project row ``cmfb_phase_margin``
       of ``signoff/bridge_pga.toml``; ``tests/test_loop_bench.py`` holds it
       against a hand-calculated two-pole loop on a stand-in. The first CMFB's
       pfet pair left saturation at fs and 125 C, and cmrr_mismatch missed at fs
       (55.97 dB). With nfet pairs on X and O and pfet sources MC the loop reads
       86.42 degrees at least, crossing in all 150 runs
     - met on the schematic; the extracted netlist with the layout
   * - R13
     - ngspice drops the res_xhigh_po body's temperature coefficients
     - ``study/report.md``, design table "Supply current": the study cell in
       the bracket (81.1 uA flat, 129.3 uA by 1/R^2 at ff, 125 C, 1.6 V). The
       block's own reference in the bracket: ``study/block/bracket.md``
       (``python -m study.block.bracket``) scales every body by its model's tc1
       and tc2 at the nominal sheet resistance: 179.1 uA at ff, 125 C, 1.6 V,
       code 4 (125.3 uA flat) and 193.1 uA at most, under 300 uA; X keeps
       0.212 V of room at sf, -40 C, 1.4 V. M1's sink falls out of saturation
       at 125 C (-38 mV at ff, 125 C, 1.6 V); every CMFB device but MCL, in
       triode below its cap by design, keeps at least 13 mV. The resistor's
       low and high sheets were not bracketed
     - supply held in the bracket; the margin of MD open
   * - R14
     - ngspice gives the res_xhigh_po body no thermal noise
     - ``tests/test_sizing_study.py`` holds one 1.41 x 5.7 um unit with its
       noise-only companion to 4kTR within 2 % at -40, 27 and 125 C, R being
       the 8.46 kOhm read at its terminals, and the unit without it below a
       fifth of that. In a run of the same decks the unit read 10.44, 11.85 and
       13.63 nV/rtHz, each within 0.01 % of 4kTR, and 1.3 to 1.6 nV/rtHz
       without the companion. The study deck carries a companion beside each
       body of the cell whose noise it reports. For the block, ``make
       netlists`` writes a companion for each of its 101 bodies from the
       description, and ``make checks`` refuses a body without one;
       ``tests/test_noise_bench.py`` holds the count, a planted body, and each
       value against the kit's body at zero bias at nominal, high and low
       sheet resistance (within 1e-5). The noise bench's deck at tt, 27 C,
       1.5 V, run in ngspice outside signoff without its companion lines, read
       21.93 against 23.47 nV/rtHz with them
     - covered for the study and the noise bench on the schematic; the
       extracted netlist's names come with the layout
   * - R15
     - code 0 takes away the CMFB's sense or its range
     - the block opens Rs at code 0 (every switch off, ``bridge_pga_decoder``'s
       truth table held by ``tests/test_bridge_pga_netlist.py``) and senses X and
       O by the gates of the CMFB's two nfet pairs, which no code opens. The gain bench at
       code 0 over the grid reads -2.50 dB at fs, 125 C, 1.4 V (M1 out of
       saturation there) and -0.81 to -0.21 dB everywhere else, so the sense
       works at code 0. The CMFB loop's own figure comes with
       the loop bench
     - gain at code 0 run; the CMFB loop figure open (loop bench)
   * - R16
     - a fixed shift across a switched Rf costs shift/Rf of current
     - ``study/report.md``, design table "Switching": the DC current in Rf and
       the supply current at ff, 125 C, 1.6 V at every code for both schemes
       (Rs switched carries 0.15 uA in Rf at every code; Rf switched 2.56 uA
       at code 1, and 126.6 uA of supply against 81.1)
     - covered by the study
   * - R17
     - switches sized at the input common mode are off at X
     - ``study/report.md``, design table "Switches": each switch a
       pfet_01v8_lvt at the X and O levels, its on-resistance against its unit
       at sf, -40 C, 1.4 V and ff, 125 C, 1.6 V (32/0.35 um for the Rs switched scheme, 0.98 %
       of its unit at ff, 125 C, 1.6 V; 1024/0.35 um for the Rf switched one); the block's
       gain bench at every code and corner is the schematic step's
     - covered by the study; the gain bench open, part 3
   * - R18
     - CI would build the views made from measured results before the run that
       measures them
     - ``.ci/run`` makes the views signoff reads (``make views``: GDS,
       netlists, LEF, matched sets and ``build/study/sizes.toml`` from the
       search), runs ``signoff run`` on both designs, and only then the tests;
       no view is made from signoff's report yet, and no ``make pex`` runs
       before signoff. Stage times of the run on a clean clone of 6ededa0 under
       ``taskset -c 0,1`` with an empty HOME: install 21 s, build 980 s (the
       search most of it), checks 18 s, bridge_pga 813 s, primitives 407 s, test
       162 s, 2401 s in all
     - covered for today's views; the Verilog-A and datasheet stages are later steps
   * - R19
     - the local loop through M1, MG and M2 has no gated margin and is poorly damped
     - the loop bench cuts probes between M1's drain and the gates of M2 and
       M3 and drives them in antiphase and in phase (project row
       ``local_phase_margin``, the lesser of the two). On this block, whose M1
       drain is M2's gate, it reads 29.89 degrees at least in antiphase (sf,
       27 C, 1.4 V, code 0) and 22.18 in phase (ff, -40 C, 1.4 V, code 4),
       every measured run under 45, in ``signoff run
       signoff/bridge_pga.toml``. A 10 mV step at sf, 27 C, 1.4 V, code 0
       overshoots 38.8 % (``study/block/loop.md``). The study's loop model with
       the pole at MG is not written yet
     - bench done; local_phase_margin pending, part 3 (the level-shifted follower)
   * - R20
     - the window for M1's drain level is narrow and sits at other corners
     - nothing yet: M1's drain is still M2's gate. The gain bench shows why the
       revision is needed: 5 of 150 grid runs miss gain_error at fs and ff,
       125 C, 1.4 V (-2.07 dB at worst), where M1 leaves saturation
     - open, part 3 (the level-shifted follower)
   * - R21
     - a saturation margin on the X source does not bound the code-0 gain error
     - in part: the search lengthens the X source four times (507/8 um,
       ``study/report.md``, "Lengths for mismatch"), which divides its output
       conductance and its VTH sigma by about four; the cmrr bench then reads
       66.32 dB at code 0 over 30 seeds at tt. The code-0 gain error at sf, -40 C,
       1.4 V is inside the row on this block; the filter's gds_X Rf criterion
       comes with the revision
     - X source lengthened; the filter term open (the level-shifted follower)
   * - R22
     - the supply current does not fit the resistor's temperature bracket at the noise target
     - ``study/block/bracket.md`` (``python -m study.block.bracket``) holds
       today's block in the bracket; the noise target and its budget come with
       the noise bench and the revision
     - open, part 3
   * - R23
     - at 5.4 core-seconds a run the finished block cannot fit CI
     - the gain and cmrr benches read their figures from the point that their
       own ``.ac`` solved and kept, checked live, with no ``reset`` and no
       second solve (README, "Operating point" and "Run cost"). In one
       ``signoff run signoff/bridge_pga.toml`` under ``taskset -c 0,1`` a gain
       run cost 0.607 core-seconds and a cmrr run 0.931 (the CPU time of
       each ngspice run over their count), against 1.374 and 1.988 with the
       benches before; the fault rf_half_units 0.523 over its 150 runs, and
       the whole run 287 s against 519 s. The 810 figures did not move
     - gain and cmrr done; each later bench reports its own cost, and the
       average on the extracted netlist is judged when the layout lands
