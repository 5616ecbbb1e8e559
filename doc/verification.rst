Verification
============

Every figure of midlos comes from ``signoff run`` on the two configurations
in signoff/, which CI runs on a clean clone with ``make test``. The models
configuration (signoff/midlos.toml) runs each bench at tt, ss_cold and ff_hot
unless its rows name fewer corners, and the offset rows run 30 mismatch
samples at each corner. The drawn core's configuration (signoff/midlos_core.toml)
runs beside it. Each ngspice run uses one thread.

The sequencer in the benches
----------------------------

Benches ``whole`` (the 12 counted decisions) and ``staircase`` (the 13 steps
of the hysteresis staircase) hold the sequencer's synthesised netlist, 271
kit cells and 2582 transistors, at every corner. They are the whole circuit
with its logic's own transistors, and each needs its own wake-up, so they run
apart. The clock record and the step record run them with the same netlist.

Bench ``rewake_above`` runs the sequencer's RTL in ngspice's digital
co-simulation (``d_cosim`` with Icarus, image built by ``make seq-cosim``).
Each pin that the sequencer reads drives a kit sg13g2_buf_1 on ``vddd``, and
an ``adc_bridge`` with both thresholds at half of ``vddd`` reads that buffer.
Each output leaves through a ``dac_bridge`` (140 ps rising and 80 ps
falling, the edges of a kit buffer at tt) into another sg13g2_buf_1, which
drives the slicer's code input, so no ideal source reaches an analog block.
The co-simulation's output delay is 160 ps, the clock-to-output time of a
kit flip-flop into a buffer at tt. Icarus runs once in an ngspice process.

Bench ``wake`` sweeps the enable phase over the whole clock period, nine
runs in one ngspice process, and so leaves the sequencer out: with ``test``
low and ``hyst`` 00 it passes ``code_pin`` to ``code`` through gates alone,
and every digital pin of the slicer, the code too, is driven from a kit
buffer. Nine co-simulated copies in one transient took 867 s of CPU at tt,
against 60 s for one copy alone (runs on commit d10e05a's netlists, outside
CI), because every copy's edges set the time step of all of them. The other
whole-slicer benches drive the slicer's code directly.

Crossing searches
-----------------

The offset, ``nocal``, history and model benches find each crossing by a
search that starts at zero with a first step of about one expected sigma
(1 mV residual, 2.5 mV raw, 0.5 mV history, 1 mV on the whole slicer) and
picks its next inputs from the latch's swing in the runs so far. It halves
the bracket at least every three decisions and always ends between two real
decisions, one low and one high, at most the resolution apart (0.05 mV, and
0.5 mV for the raw crossing). The offset deck runs KLU, which was faster on
the same figures. On three samples at tt the searches bracket the same
crossings as the bisection they replaced, within one resolution step.

.. list-table:: Crossings of the old bisection and the search, tt
   :header-rows: 1

   * - Run
     - Bisection: transients or decisions, CPU, figure
     - Search
   * - ``offset`` sample 1 (residual, raw)
     - 11 + 9, 44.6 s, +0.408, -2.106 mV
     - 4 + 3, 16.9 s, +0.399, -2.247 mV
   * - ``offset`` sample 2
     - 11 + 9, 47.3 s, +0.447, -1.638 mV
     - 5 + 4, 20.8 s, +0.498, -1.318 mV
   * - ``offset`` sample 3
     - 11 + 9, 47.0 s, -0.061, +2.111 mV
     - 4 + 3, 15.8 s, -0.077, +2.251 mV
   * - ``nocal``
     - 37 decisions, 74.2 s, share 0.0172
     - 17, 29.8 s, 0.0193
   * - ``history``
     - 21, 89.6 s, shift 0.0367 mV
     - 9, 46.2 s, 0.0243 mV
   * - ``model``, whole slicer at code 15
     - 20, 240.7 s, -0.020 mV after both preconditions
     - 6, 111.3 s, -0.025 mV

The residual crossing of sample 2 moved by 0.05 mV because KLU and Sparse
decide differently 6 uV from it. The history shift reads lower because the
bisection placed both of its crossings on the same grid, while the search
finds each one anywhere within the resolution.

Time step
---------

Every transient bench sets its maximum step in one line, ``.param tmax``,
and the Python command benches in ``STEP_NS``. Where the 0.5 ns edges of the
clock and the digital pins run, the step is 0.2 ns or finer, so that every
edge holds at least two steps besides the time points that ngspice places at
each corner of a source. The wake benches that drive the code through
100 Ohm from ideal sources (``wake_below``, whose first two runs the model
bench also runs above the tap, and ``rewake``) keep 0.1 ns, because at 0.5 ns the ``rdy`` edge once rang
and set a ready flip-flop with no clock edge, and at 0.2 ns ``wake_below``
stopped at ss_cold with the time step too small at ``clk`` (CI run at
7e3fb5a). ``whole``, ``staircase``, ``wake``, ``wake_mismatch`` and
``rewake_above`` run at 0.2 ns, and the step record runs them at 0.1 ns.
Bench ``startup`` runs Gear at its default tolerance, which took 257 s of CPU
at tt against 450 s at reltol=1e-4, with the same tail currents and ``rdy``
times, and carries 20 fF on the enable route: without it the 10 us ramp at
ff_hot stopped with the time step too small at ``en`` on this release's bias,
while reltol=1e-4 ran at 241 s of CPU against 158 s with the capacitance
and the same figures. Bench ``ready_mismatch`` holds the bias alone with no
clock and runs at 1 ns with Gear at reltol=1e-4, because with the
trapezoidal rule 4 of 40 samples at ss_cold stopped with the time step too
small, and with Gear at its default tolerance 2 of 40 on the detector of
the release before; its ``rdy`` delays moved by 22 ps or less at half the
step. Benches that time a fast internal edge use finer
steps: 0.05 ns for the delay to ``sd``, 20 ps for the tap settling, 10 ps for
the output release and 5 ps for the phase generator. The 10 us supply ramp of
bench ``startup`` runs at 2 ns until 50 ns before its clock starts, and a
source whose corners lie 0.2 ns apart holds the step at 0.2 ns from then on.

A longer step where no edge runs was tried on ``whole`` and not adopted.
ngspice cannot change its maximum step during a transient, and a source that
places a corner every 0.2 ns near each clock edge makes ngspice cut the step
to a tenth of that spacing after every corner (see doc/failures.rst). The
same mechanism was not tried on ``startup_dip``, whose clock runs through the
whole transient. There the time points are set by the integration
tolerance rather than by the step (10217 points in its first 800 ns against
4000 at 0.2 ns), so the dip bench took Gear's default tolerance instead.

``make step-record`` runs each timing bench at half its step, and
``make clock-record`` runs the whole-circuit benches with other clocks. The
datasheet gives their results.

CPU budget
----------

CI's runs may take 200 CPU-minutes together, so that ``.ci/run`` fits 30
minutes on 8 cores and the two-hour limit on 2 with the benches and
extractions still to come. No single run may take more than 15 minutes.
Every deck prints the CPU time of its own ngspice process (``cpu_s``), and
every Python command bench that of its children, so
``python3 -m midlos.bench_times`` adds them up over every run folder of a
sign-off run, the planted faults' runs included. ``.ci/run`` prints its
table and total at the end, and the CPU time of the whole script from the
shell.

The CI run at commit efbaf59 (clean clone, empty HOME, 8 cores, 23.7 minutes
from start to end) took 170.1 CPU-minutes in 314 runs, within the budget of
200. The longest run was ``whole`` at tt, 9.5 CPU-minutes and 10.8 minutes of
wall time, within the 15 minutes allowed to one run. The machine of that run
is faster than the one of the CI run at 898eb40, which took 322.6
CPU-minutes in 194 runs and 45.7 minutes: ``whole``, ``offset`` and
``staircase``, whose decks neither release changed, took 0.51 to 0.58 times
their CPU of that run.

.. list-table:: CPU by bench, CI run at efbaf59, and at 898eb40
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
     - At 898eb40
   * - ``whole``, with the sequencer's transistors
     - 3
     - 28.0
     - 9.5
     - 48.5
   * - ``model`` (four ngspice processes a corner)
     - 3
     - 25.0
     - 9.0
     - 50.6
   * - ``offset``, 30 samples a corner
     - 90
     - 22.2
     - 0.5
     - 43.8
   * - ``staircase``, with the sequencer's transistors
     - 3
     - 19.0
     - 6.6
     - 33.3
   * - ``startup_dip``, tipped and stopped runs apart
     - 6
     - 15.7
     - 2.8
     - 35.4
   * - ``wake_mismatch``, 10 samples at each of 1.08 and 1.32 V and each side
     - 40
     - 11.6
     - 0.3
     - 25.1
   * - ``wake``, nine enable phases a corner
     - 3
     - 7.5
     - 2.5
     - 15.1
   * - ``startup``, Gear at its default tolerance
     - 3
     - 6.6
     - 2.4
     - 14.4
   * - ``ready_mismatch``, 40 samples a corner
     - 120
     - 6.4
     - 0.1
     - new
   * - ``wake_below``
     - 3
     - 6.0
     - 2.0
     - 11.9
   * - ``powerdown``, ``core``, ``rewake_above``, ``rewake``, ``phase``
     - 13
     - 12.0
     - 3.0
     - 24.8
   * - ``history``, ``nocal``, ``out_release``, ``flow``, ``delay``,
       ``supply``, ``hyst_settle``, ``noise``, ``string_dc``, ``seq``,
       ``tap_settle``
     - 22
     - 8.6
     - 1.4
     - 16.7
   * - The three planted circuit and logic faults (``delay``,
       ``string_dc``, ``seq``)
     - 5
     - 1.2
     - 1.1
     - 3.3

The budget holds on this machine. The bench ``ready_mismatch`` of this
release adds 6.4 CPU-minutes, 3 to 4 s a sample. The sign-off tool's DRC,
LVS and extraction of the core, the synthesis of the sequencer and the unit
tests are no bench runs, so the table leaves them out. ``.ci/run`` also
prints the CPU time of the whole script from the shell: 172.4 minutes (user
and system) in the run at efbaf59.

Each lever was measured on one bench at one corner before it was adopted.

.. list-table:: Levers, CPU seconds as printed by each run
   :header-rows: 1

   * - Lever
     - Run
     - Before
     - After
     - Adopted
   * - Sequencer's RTL in co-simulation
     - ``wake`` at tt
     - 575
     - 205
     - yes
   * - Same
     - ``rewake_above`` at tt
     - 264
     - 48
     - yes
   * - Crossing search in place of bisection
     - ``offset`` samples 1 to 3 at tt
     - 44.6 to 47.3 a sample
     - 15.8 to 20.8 a sample
     - yes
   * - Same
     - ``model`` at tt
     - about 870 (scaled from the crossings of codes 0, 15, 31)
     - 465
     - yes
   * - KLU
     - ``offset`` sample 1 at tt, side by side
     - 15.5 and 17.0 (Sparse)
     - 13.9 and 14.4
     - yes
   * - KLU
     - ``history`` at tt
     - 46.2
     - 39.0, but the plates opened 2 ps later and the shift read 0.0254
       against 0.0243 mV
     - no
   * - KLU
     - ``powerdown`` at ff_hot
     - 195.1
     - 197.3
     - no
   * - KLU
     - first 800 ns of ``startup_dip`` at tt
     - 95.1
     - 91.2
     - no
   * - Gear at the default reltol in place of 1e-4
     - first 800 ns of ``startup_dip`` at tt
     - 95.1 (10217 time points)
     - 53.2 (5325)
     - yes, after the full runs at ss_cold gave 13.08 uA and 12.10 ns
       against 13.08 uA and 12.05 ns
   * - 300 ns less before the dip, at the same clock phase
     - ``startup_dip`` at tt
     - tail 20.98 uA, ``rdy`` on a stopped loop 5.669 ns (CI run at 3b083e1)
     - 20.98 uA, 5.687 ns
     - yes
   * - Corners every 0.2 ns for 6 ns after each clock edge, 1 ns step
       elsewhere
     - first 400 ns of ``whole`` at tt
     - 176.3 (0.2 ns throughout)
     - 207.8, and 179.8 with the corners after rising edges only
     - no
   * - 1 ns step throughout, as a bound on any step lever
     - first 400 ns of ``whole`` at tt
     - 176.3
     - 123.3
     - no, the edges need 0.2 ns
   * - Gear at the default reltol in place of 1e-4 (this release)
     - ``startup`` at tt
     - 450.5
     - 257.4
     - yes, the same tail currents (19.451 and 19.452 uA) and ``rdy`` times
   * - Nine enable phases in one ngspice process, code from kit buffers,
       against nine co-simulated copies in one transient (this release)
     - ``wake`` at tt
     - 866.9
     - 43.3 for one phase, 300 for the nine in CI
     - yes
   * - 0.2 ns step in place of 0.1 ns (this release)
     - ``wake_below`` at tt
     - 220.8
     - 158.1, the same figures
     - no: at ss_cold the run with ``rdy`` 0.3 ns before a strobe stopped
       (CI run at 7e3fb5a)
   * - Gear at the default reltol (this release)
     - one phase of ``wake`` at tt
     - 43.3
     - 42.9
     - no
   * - Same
     - ``whole`` at tt
     - not run beside it
     - stopped unfinished after 13.3 minutes of CPU
     - no, not measured to its end
   * - Gear at the default reltol (this release)
     - two samples of ``wake_mismatch`` at ff_hot, 1.32 V, below the tap
     - 33.7 to 41.4 a run (the 40 runs of the bench)
     - 43.3 to 47.0
     - no

Splitting ``whole`` into the pattern and the staircase cost a second
wake-up (the two took 621 s and 406 s at tt, against about 940 s for the
transient before, scaled from its first 400 ns), and running the two dip runs apart cost nothing but a
second model load. Both keep every run under 15 minutes.

The CPU time of a run grows with the load of the machine. The benches above
were measured while other benches ran, and the same 400 ns of ``whole`` took
210 s in the review's run.

CI time
-------

The aim is 30 minutes for the whole ``.ci/run`` on 8 cores.

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Wall time
   * - d080546
     - The staircase shares the transient of ``whole``, the re-wake left
       ``wake``, both preconditions share one transient in the model bench,
       and the core's configuration runs beside the models configuration.
     - 77 minutes, then a failure: ``wake`` (0.1 ns step, five 320 ns
       transients with the sequencer) passed its 30 minute limit at tt.
   * - eb1643f
     - The offset decision starts from the settled store 2 ns before the
       clock falls and ends 10 ns after the strobe (37 ns in place of 70 ns,
       the same crossings to 0.1 uV in two samples), ``wake`` and
       ``rewake_above`` run at 0.2 ns, ``wake`` ends each transient 210 ns
       after its enable, and the pattern of ``whole`` starts 200 ns earlier.
     - 96.6 minutes, with the 200-sample offset record running beside it at
       the same priority. The same commit's runs at 3b083e1 (which only adds
       the raw offset row's corners) took 77.5 minutes with the records
       beside it at the lowest priority.
   * - bc79b80
     - The project's rows are ordered so that the long benches that only
       they call start with the first free cores.
     - 3825 s (63.8 minutes) in the landing CI run
   * - 91308fc
     - The sequencer's RTL in co-simulation in the wake benches, the
       crossing search, KLU in the offset deck, ``whole`` split from its
       staircase, the dip runs apart, and Gear at its default tolerance in
       the dip bench.
     - 25.7 minutes (12:05:03 to 12:30:46 UTC), 183.0 CPU-minutes of runs.
       The script ended with status 1 after both verdicts, because the CPU
       table took the sign-off tool's fault logs for bench runs.
   * - 1f58d44
     - The CPU table reads bench runs only, and the model's parameter files
       come from the run at 91308fc.
     - 24.6 minutes (13:12:10 to 13:36:48 UTC), 174.3 CPU-minutes of runs
       and 176.6 for the whole script, every row's figure equal to the run
       at 91308fc
   * - d9ae9e7
     - The dip bench selects its run by the one parameter ``stopped``.
     - 24.9 minutes (13:40:35 to 14:05:28 UTC), 177.8 CPU-minutes of runs
       and 180.0 for the whole script, every row's figure equal to the run
       at 91308fc
   * - 7e3fb5a
     - The bias of this release, bench ``wake_mismatch``, nine enable phases
       in bench ``wake``, Gear at its default tolerance in ``startup``, and
       0.2 ns steps in ``wake_below``, ``rewake`` and the model's wake deck.
     - 47.9 minutes (01:57:39 to 02:45:35 UTC, 2026-12-27), 343.3
       CPU-minutes of runs, on a machine that runs the benches about 1.6
       times slower; failed, ``wake_below`` stopped at ss_cold.
   * - 898eb40
     - ``wake_below``, ``rewake`` and the model's wake deck back at 0.1 ns.
     - 45.7 minutes (02:52:58 to 03:38:40 UTC), 322.6 CPU-minutes of runs
       and 326.5 for the whole script; passed.
   * - ae379b3
     - The model bench cuts ``wake_below`` down again in place of a copy of
       it.
     - 46.6 minutes (03:56:32 to 04:43:08 UTC), 331.0 CPU-minutes of runs
       and 335.1 for the whole script; passed, every row's figure equal to
       the run at 898eb40.
   * - 6168ff0
     - The ready detector of this release and bench ``ready_mismatch``.
     - 23.7 minutes (09:24:25 to 09:48:05 UTC), 169.1 CPU-minutes of runs
       and 171.4 for the whole script, on a faster machine; passed, but the
       ready rows ran at tt alone (doc/failures.rst).
   * - efbaf59
     - The ready rows name tt, ss_cold and ff_hot.
     - 23.7 minutes (09:55:18 to 10:19:02 UTC), 170.1 CPU-minutes of runs
       and 172.4 for the whole script; passed, every other row's figure
       equal to the run at 6168ff0.
   * - ba0c28e
     - Documents from the run at efbaf59, ``make crossings-ready``.
     - 24.2 minutes (10:39:30 to 11:03:40 UTC), 172.8 CPU-minutes of runs
       and 175.1 for the whole script; passed, every row's figure equal to
       the run at efbaf59.
