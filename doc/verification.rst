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

Benches ``wake`` and ``rewake_above`` run the sequencer's RTL in ngspice's
digital co-simulation (``d_cosim`` with Icarus, images built by
``make seq-cosim``). Each pin that the sequencer reads drives a kit
sg13g2_buf_1 on ``vddd``, and an ``adc_bridge`` with both thresholds at half
of ``vddd`` reads that buffer. Each output leaves through a ``dac_bridge``
(140 ps rising and 80 ps falling, the edges of a kit buffer at tt) into
another sg13g2_buf_1, which drives the slicer's code input, so no ideal
source reaches an analog block. The co-simulation's output delay is 160 ps,
the clock-to-output time of a kit flip-flop into a buffer at tt. Icarus runs
once in an ngspice process, so ``wake`` finds the ready time in a first run
with a pass-through in place of the RTL, and then runs the reference wake-up
and its four enable phases in one transient, each on its own copy of the
circuit. The other whole-slicer benches drive the slicer's code directly.

With the co-simulation the wake figures moved by -0.10 to +0.13 ns (wake at
tt 121.63 to 121.54 ns, ss_cold 124.96 to 124.91 ns, ff_hot 119.41 to
119.47 ns, and ``rewake_above`` 96.82 to 96.74 ns, 97.80 to 97.74 ns and
96.20 to 96.33 ns), because ``sd`` is now resolved to about 20 ps and
``clk`` carries one buffer instead of 37 flip-flop clock pins. The release
still follows two strobes after ``rdy`` with no early high.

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
each corner of a source. The wake benches that drive the code directly
(``wake_below`` and ``rewake``) keep 0.1 ns, because at 0.5 ns the ``rdy``
edge once rang and set a ready flip-flop with no clock edge. ``whole``,
``staircase``, ``wake`` and ``rewake_above`` run at 0.2 ns, and the step
record runs them at 0.1 ns. Benches that time a fast internal edge use finer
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

The CI run at commit 91308fc (clean clone, empty HOME, 8 cores, 25.7 minutes
from start to end) took 183.0 CPU-minutes in 154 runs. The longest run was
``whole`` at tt, 10.8 CPU-minutes and 12.1 minutes of wall time.

.. list-table:: CPU by bench, CI run at 91308fc
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Longest run
   * - ``whole``, with the sequencer's transistors
     - 3
     - 31.3
     - 10.8
   * - ``offset``, 30 samples a corner
     - 90
     - 27.6
     - 0.5
   * - ``model`` (four ngspice processes a corner)
     - 3
     - 27.5
     - 10.3
   * - ``staircase``, with the sequencer's transistors
     - 3
     - 21.6
     - 7.5
   * - ``startup_dip``, tipped and stopped runs apart
     - 6
     - 17.9
     - 3.4
   * - ``startup``
     - 3
     - 13.4
     - 4.6
   * - ``wake``, co-simulated sequencer
     - 3
     - 11.3
     - 4.0
   * - ``wake_below``
     - 3
     - 6.7
     - 2.3
   * - ``powerdown``, ``core``, ``rewake_above``, ``phase``, ``rewake``
     - 13
     - 13.8
     - 3.1
   * - ``history``, ``nocal``, ``out_release``, ``flow``, ``delay``,
       ``supply``, ``hyst_settle``, ``noise``, ``string_dc``, ``seq``,
       ``tap_settle``
     - 22
     - 10.5
     - 1.5
   * - The three planted circuit and logic faults (``delay``,
       ``string_dc``, ``seq``)
     - 5
     - 1.6
     - 1.3

The plan's first split gave 60 CPU-minutes to the whole-circuit benches,
45 to ``offset`` and ``nocal``, 30 to ``model`` and history, 25 to start-up
and dip, 15 to the wake benches, 10 to the shared references and 15 to the
rest. Measured, they take 52.9, 29.4, 29.3, 31.3, 23.2 (``wake``,
``wake_below``, ``rewake`` and ``rewake_above``) and 16.9, which leaves
17 CPU-minutes for the shared-reference benches of the next release. The
sign-off tool's DRC, LVS and extraction of the core, the synthesis of the
sequencer and the unit tests are no bench runs, so the table leaves them
out. ``.ci/run`` also prints the CPU time of the whole script from the
shell. The run at 91308fc printed zero there, because ``times`` ran in the
subshell of a pipe, which is mended.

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
