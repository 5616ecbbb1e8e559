Design review
=============

The plan of midlos was reviewed before design work by readers who had only the
specification and the plan. Each finding below was worked through with the
plan's own numbers, and the plan was changed as the fix column says. No limit
was eased. The last column names the bench, row or run that covers the
finding today.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_cold a cycle with vin at 1.0 V leaves 0.66 V across the preamplifier
       outputs, and the next store settles too slowly, so tap + 2 mV reads low.
     - serious
     - ``phi_e`` shorts the preamplifier outputs for about 3 ns at the start of
       every store.
     - Bench ``whole`` (rows main_function_tt and main_function): every counted
       decision follows a cycle at 1.0 V or 0.65 V. The run at fast, 1.08 V,
       85 C is one of the crossing runs, which are pending.
   * - R2
     - The positive input gate, still at 1.0 V, kicks the tap line by 100 to
       150 mV when ``phi_c2`` closes, and the tap must settle to 0.1 mV.
     - serious
     - A 0.5 pF cap_cmim on the tap line and a tap time constant of 6 ns or
       less at ss_cold.
     - Bench ``tap_settle`` (row tap_settling, ss_cold) and the tap error that
       bench ``whole`` prints before each counted strobe (``tap_err_mv``).
   * - R3
     - The power-down switch sits inside the divider, so a small switch moves
       tap 31 by about -7 mV at ss_cold.
     - serious
     - A wide PMOS switch at the refh end, 130 Ohm or less at ss_cold, and an
       end-tap budget of 0.5 mV.
     - Bench ``string_dc`` at every corner (row tap_error), and codes 0 and 31
       in bench ``whole``.
   * - R4
     - An AND gate after the SR latch passes the decision held from before the
       release for 1 to 1.5 ns.
     - serious
     - The SR latch has a clear and stays cleared until the second ready
       flip-flop is set, and ``sd`` is taken from the latch.
     - Bench ``out_release`` (rows release_false_high and release_follows) and
       the runs 2 mV below the tap in bench ``wake`` (row wake_false_high).
   * - R5
     - A 10 ns supply ramp with ``en`` high leaves the ready flip-flops in random
       states, so ``sd`` can be high before ``rdy``.
     - serious
     - ``en`` low or ``rdy`` low clears both flip-flops at once, and ``rdy`` is
       low at zero tail current.
     - Bench ``startup`` (rows bias_startup and startup_false_high) at both
       ramps and every corner, with the flip-flops and the SR latch tipped to 1
       early in the ramp and the clock starting 1 us after the slow ramp. It
       prints when ``rdy`` rises, the second flip-flop's output at that moment,
       and the time ``sd`` is high. The SR latch is also cleared through gates
       from ``en`` and ``rdy``, so a ``rdy`` dropout clears it at once.
   * - R6
     - The offset row on the whole circuit would take 18 to 48 minutes of CI.
     - serious
     - The offset bench holds only the core and the phase generator, and keeps
       one ngspice process for each sample.
     - Bench ``offset`` prints ``cpu_s`` for each sample. In the CI run one
       ss_cold sample took 11.8 s of CPU on average and 13.6 s at most, and
       the whole run took 316 s of wall time on 8 cores.
   * - R7
     - A slow tap path adds enough noise to take the sum near 0.5 mV.
     - serious
     - Tap path under 15 kOhm, the 0.5 pF tap capacitor, and a noiseless
       source resistance in the bench.
     - Bench ``noise`` (row noise) prints each phase, each block and the largest
       devices.
   * - R8
     - A short latch input gives about 3.5 mV of latch offset, which puts the
       stretch row at risk.
     - minor
     - Latch input length of 0.25 um or more, sized through the storage
       capacitors.
     - ``make latch-mismatch``, run outside CI: 6.0 mV at tt and 5.65 mV at
       ss_cold over seeds 1 to 30. The offset row then gave 0.71 to 1.24 mV.
   * - R9
     - With vin below tap 0 the test frame reads the same as a threshold at
       tap 0.
     - minor
     - Found only when code k counts 32 or fewer ones and code k - 1 counted
       more. Otherwise found is low with code 0 (below range) or code 31
       (above range).
     - Bench ``seq`` (rows sequencer_bench_failures and
       sequencer_bench_checks): thresholds below tap 0, just under taps 0, 15
       and 31, above tap 31 and under every tap, each against its expected
       frame.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With ``nocal`` high, ``phi_e`` opened at the falling clock edge while
       ``phi_c1`` still held the plates, so part of the raw offset was stored
       and a part with 10 mV of raw offset read about 7.4 mV.
     - serious
     - With ``nocal`` high, ``phi_e`` closes only after the latch has decided and
       opens only after ``phi_c1`` has opened.
     - Bench ``nocal`` (row nocal_stored_share) plants a known preamplifier
       imbalance and compares the crossing with the raw offset.
   * - S2
     - The plan left LU.b and the wide-metal spacing to the kit's DRC alone, so
       a deck that misjudges either rule would pass a bad core.
     - serious
     - A script of the project's own measures both rules on the core's GDS,
       with one violating shape for each rule as its test.
     - ``make layout-rules`` in CI on the drawn core, and
       tests/test_layout_rules.py with one planted shape for each rule.

Findings on the first cut
-------------------------

The first transistor-level landing was reviewed from its netlists, benches and
scripts, a clean-clone CI run and runs of cases that its benches did not hold.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The offset and ``nocal`` benches fed the core from an ideal 5 uA source
       and an ideal ``vcml``, so every corner ran a 20 uA tail at the wrong
       gain and common mode.
     - serious
     - Both benches hold ``midlos_bias``, so the tail current and ``vcml``
       follow the corner as in the slicer.
     - Bench ``offset`` (rows offset_sigma and offset_sigma_stretch) and bench
       ``nocal`` at every corner. ``make test`` prints each sigma with its 95%
       upper confidence bound over the 30 samples.
   * - F2
     - With ``en`` high, only the power-down clamp pulled the ready
       comparator's node low, so after a supply dip ``rdy`` could stay high
       with no tail current.
     - serious
     - A stopped-loop detector: a long PMOS against four copies of the
       bias loop's NMOS flags a loop below about a quarter of its current and
       pulls the comparator node low, so ``rdy`` falls within about 12 ns of
       the loop stopping.
     - Bench ``startup_dip`` at every corner: ``en`` high and vdd dipping to
       0.4 V for 1 us, once with the flip-flops tipped and once with the loop
       stopped and ``detect`` charged (rows dip_tail_restart, dip_rdy_follows,
       dip_rdy_early, dip_rdy_stopped and dip_false_high).
   * - F3
     - Every run added 1 TOhm from each node to ground, which hid the floating
       plates while ``phi_c1`` is open at the operating point, the precharge
       divider in power-down and the node of F2.
     - serious
     - The plate switches are held closed while ``en`` is low, the precharge
       divider's bottom is held at ground in power-down, and the node of F2 has
       its detector. The option is gone. The phase generator's store NOR
       stacks, held only by off devices while ``en`` is low, get a
       ``.nodeset`` to ``vdd`` in the whole-circuit benches.
     - Every bench of both configurations converges without it at every
       corner (CI run). The remaining ``.nodeset`` lines are listed in the
       failure notes.
   * - F4
     - The phase generator had no bench, and its non-overlap was a hand-run
       figure taken on the NMOS halves, while at ss_cold the PMOS halves
       switch.
     - serious
     - A phase bench at every corner.
     - Bench ``phase`` (rows phase_nonoverlap, phase_equalize_width and
       phase_plate_hold), each switch pair taken at the turn-on level
       of the half that conducts.
   * - F5
     - The power-down figure was the vdd current alone, entered from the
       operating point, and the supply figure left out ``refh``.
     - minor
     - Power-down sums vdd, ``refh``, ``refl`` and ``vin`` after ``en`` falls
       with the clock running. The supply figure adds ``refh``.
     - Rows powerdown_current and supply_current.
   * - F6
     - Five fixed enable phases missed the worst one, ``rdy`` just after a
       strobe, and no bench re-enabled after a power-down.
     - minor
     - The wake bench measures the ``rdy`` delay and places ``rdy`` 0.3 ns
       before and 0.5, 2 and 5 ns after a strobe, and a re-wake follows 200 ns
       of power-down with both ``en`` edges 5 ns after a rising clock edge.
     - Benches ``wake``, ``wake_below`` and ``rewake`` at every corner (rows
       wake, wake_false_high, wake_below_false_high, rewake_false_high and the
       three release_strobes rows).
   * - F7
     - The same ``rdy`` edge was the first ready flip-flop's data and its
       reset release, and a re-wake at ff_hot at a 0.5 ns step released
       ``sd`` one cycle early.
     - serious
     - The reset is released only after a delayed copy of ``rdy`` has risen,
       so the data is settled first. The timing-sensitive benches run at a
       step that resolves the flip-flop edges or with Gear.
     - Benches ``wake``, ``wake_below``, ``rewake``, ``startup``,
       ``startup_dip`` and ``out_release`` at every corner. A re-wake at ff_hot
       at the 0.5 ns step on the mended latch waited for two strobes.
   * - F8
     - The string bench checked codes 0, 15 and 31 only, so a swapped pair of
       middle decode bits would pass.
     - minor
     - All 32 taps in one DC run.
     - Row tap_error at every corner, and the planted fault
       ``string_bit_order``.
   * - F9
     - A stray process-id file was committed, the Python packages were not
       pinned, and the README did not name ``signoff`` as an installed command.
     - minor
     - File removed, requirements.txt pins every package, and the README and
       ``.ci/run`` name the version.
     - The clean-clone CI run with an empty HOME.
   * - F10
     - A circuit fault planted in the preamplifier or latch moves nothing once
       the extracted core is simulated in their place.
     - serious
     - Both circuit faults sit in blocks that stay schematic (string and
       output latch), and the layout fault patches the gdstk script.
     - The faults checks of both configurations, run after the core was drawn.
   * - F11
     - The sequencer acts in every run, yet no whole-circuit bench holds it.
     - serious
     - Benches ``whole`` and ``wake`` hold the sequencer's synthesised netlist
       in the kit's standard cells on ``vddd``, with ``test`` low and the code
       entering at ``code_pin``. ``make seq-netlist`` writes it from the flow's
       synthesis in every CI run.
     - Rows main_function_tt, main_function, wake, wake_false_high and
       wake_release_strobes at every corner.
   * - F12
     - A noiseless model counts 0 or 64 ones at every code, so a sequencer
       that compares with 33 instead of 32 passes.
     - serious
     - The model's input noise is seeded, and scripted ``sd`` streams make
       codes 0, 10 and 31 count exactly 32 and exactly 33 ones.
     - Bench ``seq`` and the planted fault seq_count_limit (a count compared
       with 33), which the bench must catch.

Findings on the drawn core
--------------------------

The landing with the drawn and extracted core, the model, the sequencer and
its flow was read and run again with cases that its benches did not hold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F13
     - The model's threshold was the tap plus one fixed offset from a run with
       mismatch off, so a customer's simulation never saw the residual offset
       sigma of about 1 mV, nor the raw offset that ``nocal`` screens.
     - serious
     - Each model instance draws one residual offset and one raw offset from
       the corner's mean and sigma, seeded from its instance path. Both sigmas
       come from the offset bench, whose samples also find the ``nocal``
       crossing.
     - Row raw_offset_sigma at every corner, and the Icarus test of 200 drawn
       instances (tests/test_model.py), which checks the sample sigma within
       15% and the mean within three standard errors.
   * - F14
     - At code 15, tt, the transistors crossed 0.55 mV apart after a cycle at
       0.65 V and after one at 1.0 V, and no bench saw it.
     - serious
     - The mechanism was the drawn core's wiring. ``vin`` ran beside
       ``gate_p`` in both switch channels and coupled 6.86 fF into it, so a
       ``vin`` step during the store kicked the preamplifier, whose output had
       not settled when ``phi_c1`` opened. ``vin`` now runs as the outer strip
       (1.41 fF), an off copy of each input switch couples ``vin`` to
       ``gate_n`` alike, and ``phi_c1`` opens about 2.8 ns after ``phi_l``
       falls instead of 1.3 ns, so the latch reset kickback settles first.
       The history bench moves ``vin`` 1.5 ns before the plates open, the
       worst time, and read 1.37 mV at tt on the old core.
     - Row history_shift (bench ``history``) at every corner, and the model
       bench, which alternates both preconditions in one transient at each
       code and judges the worse (row model_crossing_corners, now 0.2 mV).
   * - F15
     - The threshold tree's PMOS wells sat on vdd, so their back bias grew with
       vdd and tap settling read 0.0964 mV against 0.1 mV at the ss, 1.32 V,
       -40 C crossing.
     - minor
     - The tree's PMOS wells sit on ``refh``, as the power-down switch's does.
     - Bench ``tap_settle`` at ss_cold (row tap_settling) and its run at the
       ss_high_cold crossing.
   * - F16
     - The fast precharge divider of the bias floated after its pulse
       (singular matrix in the noise run), and the phase generator's
       ``c1nor`` and ``c2nor`` floated in power-down, hidden by a
       ``.nodeset`` in every bench.
     - minor
     - ``en`` low forces the store phase high through its own pull-up and
       a shared foot device, so both NOR stacks are driven in power-down. The
       divider's bottom is driven, and its segments are 1 um by 4.02 um. No
       bench holds a ``.nodeset`` for them. Decks that start with ``en`` low
       and drive the code directly use KLU, because Sparse 1.3 gave NaN at
       ``refh`` at ss_cold.
     - Every bench converges with no ``.nodeset``, and the noise run reports
       no singular matrix.
   * - F18
     - Power-down read 0.884 uA against 1 uA at ff_hot while still falling,
       and the sum of absolute pin currents counted the string's leakage
       twice.
     - serious
     - The bench takes the current that each source delivers to the macro,
       counted once, averaged late in 6 us of power-down entered from running.
       The largest leaker was the tail mirror (377 nA), conducting because
       ``gate_p`` sat at ``vin``. In power-down the tree's last level opens and
       the tap line is pulled to vss, so both preamplifier gates follow it.
       The core's share fell from 392 to 141 nA and the bias's from 186 to
       56 nA at ff_hot, with the fast precharge divider reworked.
     - Row powerdown_settled (at most 0.5 uA at ff_hot), with the leakage by
       block in the datasheet.
   * - F19
     - With 2 ns clock edges, bench ``whole`` read 0 of 12 at tt at a 0.5 ns
       maximum step and 12 of 12 at 0.05 ns, and a re-wake at ss_cold stopped
       at a 0.5 ns step, so a verdict depended on the step.
     - serious
     - Every transient bench sets its maximum step in ``.param tmax``: 0.2 ns
       or finer wherever the 0.5 ns source edges run, 0.1 ns in the wake
       benches that drive the code directly, and finer steps where a bench
       times a fast internal edge
       (delay 0.05 ns, phase 5 ps, output release 10 ps). The bisections of
       the offset, history and model benches run at 0.2 ns.
     - ``make step-record`` (each timing figure at its step and at half of
       it) and ``make clock-record`` (40/60 and 60/40 duty, 2 ns edges), both
       at tt, ss_cold and ff_hot, outside CI, with their results in the
       datasheet: the clock record 12 of 12 and 13 of 13 everywhere, the step
       record 33 of 33 figures unchanged for whole, delay, out_release, phase
       and offset, with wake and model still to compare (signoff/pending).

F17, on the core's layout (common centroid of the latch's PMOS pair and
equal neighbours of the preamplifier outputs), is left for the drawing of the
other blocks.

Findings on the hysteresis and drawing plan
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - With ``hyst`` 11 and ``vin`` inside the band, a test sweep that ends
       with ``sd`` high left the sequencer on the deassert code when ``test``
       fell, so ``sd`` stayed high for good.
     - serious
     - The deassert code applies only while a flag is set. The flag is cleared
       in reset and while ``test`` is high, and set at a rising clock edge that
       sees ``sd`` low at the assert code, so it takes effect when ``sd`` next
       rises.
     - Bench ``seq`` (rows sequencer_bench_failures and
       sequencer_hysteresis_checks), and the last three steps of the staircase
       in bench ``staircase`` (row hysteresis_function), which leave test mode
       inside the band with ``sd`` high and expect low.
   * - H2
     - Hysteresis in both the sequencer and the slicer's model lowered the
       code twice in a customer's simulation.
     - serious
     - The hysteresis lives in the sequencer alone, and the customer simulates
       the macro model ``midlos`` (model/midlos.sv), which holds the
       sequencer's RTL and the slicer's model.
     - Row model_staircase, the staircase of bench ``staircase`` run on the
       macro model at each corner's parameters.
   * - H3
     - A second whole-slicer transient, doubled model crossings and analog
       configurations run one after another would take CI past 30 minutes.
     - serious
     - The staircase shares the wake-up of bench ``whole``, only the re-wake
       left bench ``wake`` (bench ``rewake_above``), both preconditions share
       one transient in the model bench, and the core's configuration runs
       beside the models configuration. After the CI run at d080546 failed
       on the time-out of bench ``wake``, the offset decisions were
       shortened, ``wake`` and ``rewake_above`` took the 0.2 ns step of
       ``whole`` and ``wake`` ends each transient 210 ns after its enable.
     - The CI wall time and the longest benches, recorded in
       doc/verification.rst. The 30 minute aim is not met and stays in
       signoff/pending.
   * - H4
     - A raw offset sigma from a target outside CI, and parameter files that go
       stale when a block changes.
     - serious
     - Each offset sample finds its ``nocal`` crossing too, and the model bench
       compares the committed parameter file of its corner with the
       parameters it has just made.
     - Rows raw_offset_sigma and model_stale_parameters at every corner.

Findings on the hysteresis landing and the CPU plan
---------------------------------------------------

The landing with the hysteresis option and the macro model was reviewed by a
clean-clone CI run, by reading the sequencer, the model and the benches, and
by runs of two slicers on shared references. The plan's change for the CPU
budget was then read by a fresh reviewer. The findings below are mended in
this release. F21, F22, F24, F26, P1 to P3 and P5 are mended with the
circuit work of the next release and are entered with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F20
     - Nothing compared the model's committed sigmas with a run, so a
       parameter file that still held 0.964 mV (the sigma of the release
       before) or a latch change that doubled the sigma would pass every row.
     - serious
     - After ``signoff run``, ``python3 -m midlos.model_sigmas`` compares
       each committed sigma with its row at the same corner. It fails outside
       the row's 95% confidence interval, more than the search resolution
       away from the run's sigma (the run draws the same seeded samples, so
       only a changed circuit can move it further), or when the row is
       missing. The 95% interval alone still holds 0.964 mV at tt (0.663 to
       1.119 mV), so the resolution test is the one that catches it.
     - CI, after the sign-off run: all 9 comparisons pass in the run at
       91308fc. tests/test_model_sigmas.py: the copy of tt.txt with 0.964 mV
       in tests/cases fails, and so do 1.7 mV, a missing row and too few
       samples.
   * - F23
     - Every parameter file held ``noise_mv = 0``, so a customer's simulation
       showed no chatter near the threshold.
     - minor
     - Row ``model_noise`` runs the noise bench at every corner at its own
       temperature, and the parameter files take their noise from it.
     - Row model_noise in CI (0.239, 0.221 and 0.237 mV rms at tt, ss_cold
       and ff_hot in the run at 91308fc), and the comparison of F20 within
       0.02 mV.
   * - F25
     - CI took 3825 s, and its runs about 450 minutes of wall time, one
       thread each. The single runs of ``whole`` and ``startup_dip`` set the
       wall time, and the extractions still to come would pass the two-hour
       limit on 2 cores.
     - serious
     - The CPU time of every run is printed and added up. The wake benches
       run the sequencer's RTL in co-simulation behind kit cells, the
       crossings take a search that ends between two decisions, the offset
       deck runs KLU, ``whole`` and its staircase run apart, the two dip
       runs run apart, and the dip bench runs Gear at its default tolerance.
       Every row, corner, sample count and fault stays.
     - The CPU table that ``.ci/run`` prints: 183.0 CPU-minutes in 154 runs
       and 25.7 minutes of wall time in the run at 91308fc, longest run
       10.8 CPU-minutes (doc/verification.rst).
   * - P4
     - 240 CPU-minutes would fill the two-hour limit on 2 cores before any
       build, and co-simulation and shorter searches were expected to reach
       only about 336 from 450.
     - budget
     - A limit of 200 CPU-minutes with a split by bench, and the step lever
       measured on ``whole`` first. It did not serve (a corner every 0.2 ns
       near each edge cost more than the plain step), and the measured CPU
       of the runs was far below their wall time, so the total came to 183.
     - The CPU table with its total and longest run, printed by every CI run.

Finding on the wake-up with mismatch
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F27
     - Waking with mismatch 5 mV from tap 15 at ff_hot, 4 to 6 of 10
       samples released wrong decisions on an overshooting tail.
     - serious
     - A 1 uA kick stopping once the loop conducts; a faster loop.
     - Rows wake_mismatch_wrong, wake_mismatch_tail, wake_tail_settled.

Finding on the ready flag with mismatch
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F28
     - Bias with mismatch at ss_cold: ``rdy`` never rose in 4 of 40
       samples, so ``sd`` stayed low.
     - serious
     - Detector resistor 2.9 times the loop's, XM6 of 2 um2.
     - Rows ready_mismatch_missing, ready_mismatch_delay, ready_margin.
