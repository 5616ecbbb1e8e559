Verification
============

Every figure of midlos comes from ``signoff run`` on the two configurations
in signoff/, which CI runs on a clean clone with ``make test``. The models
configuration (signoff/midlos.toml) runs each bench at tt, ss_cold and ff_hot
unless its rows name fewer corners, and the offset rows run 30 mismatch
samples at each corner. The drawn core's configuration (signoff/midlos_core.toml)
runs beside it. Each ngspice run uses one thread.

Time step
---------

Every transient bench sets its maximum step in one line, ``.param tmax``,
and the Python command benches in ``STEP_NS``. Where the 0.5 ns edges of the
clock and the digital pins run, the step is 0.2 ns or finer, so that every
edge holds at least two steps besides the time points that ngspice places at
each corner of a source. The wake benches that drive the code directly
(``wake_below`` and ``rewake``) keep 0.1 ns, because at 0.5 ns the ``rdy``
edge once rang and set a ready flip-flop with no clock edge. ``wake`` and
``rewake_above``, which hold the sequencer's transistors, run at 0.2 ns like
``whole``, and the step record runs them at 0.1 ns. Benches
that time a fast internal edge use finer steps: 0.05 ns for the delay to
``sd``, 20 ps for the tap settling, 10 ps for the output release and 5 ps for
the phase generator. The 10 us supply ramp of bench ``startup`` runs at 2 ns
until 50 ns before its clock starts, and a source whose corners lie 0.2 ns
apart holds the step at 0.2 ns from then on.

``make step-record`` runs each timing bench at half its step, and
``make clock-record`` runs the whole-circuit bench with other clocks. The
datasheet gives their results.

Benches
-------

The times below are the wall time of each bench's runs in the CI run at
commit 3b083e1 (``python3 -m midlos.bench_times`` on its run folder), where
the sign-off tool ran eight jobs at once on 8 cores and the model bench ran
four ngspice processes of its own. A run took longer there than alone. The
first 400 ns of ``whole`` at tt took 210 s of CPU alone, with the
sequencer's transistors, and 35 s without them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Step
     - Minutes at its slowest corner
   * - ``offset`` (residual and ``nocal`` crossings), 30 samples a corner
     - all
     - 0.2 ns
     - 47.8 for the 30 samples at tt, 1.6 a sample
   * - ``whole`` (12 decisions and the 13-step staircase, with the
       sequencer's 2582 transistors)
     - all
     - 0.2 ns
     - 26.4 (tt)
   * - ``wake`` (reference run and four enable phases, with the sequencer)
     - all
     - 0.2 ns
     - 22.5 (tt)
   * - ``startup_dip``
     - all
     - 0.2 ns
     - 22.5 (ff_hot)
   * - ``model`` (four ngspice processes)
     - all
     - 0.2 ns
     - 12.8 (ff_hot)
   * - ``startup``
     - all
     - 0.2 ns, 2 ns on the slow ramp
     - 11.3 (ff_hot)
   * - ``rewake_above`` (with the sequencer)
     - all
     - 0.2 ns
     - 9.6 (tt)
   * - ``powerdown``
     - ff_hot
     - 0.2 ns
     - 8.3
   * - ``wake_below``
     - all
     - 0.1 ns
     - 5.0 (ss_cold)
   * - ``flow``
     - once
     -
     - 3.5
   * - ``delay``
     - ss_cold
     - 0.05 ns
     - 3.0
   * - ``history``, ``supply``, ``nocal``, ``rewake``, ``out_release``,
       ``phase``, ``hyst_settle``, ``string_dc``, ``tap_settle``, ``seq``,
       ``noise``
     - as their rows name
     -
     - 2.4 or less

In all, the runs took 488 minutes, one thread each.

CI time
-------

The aim is 30 minutes for the whole ``.ci/run`` on 8 cores, and it is not
met. The attempts so far:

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
   * - after 3b083e1
     - The project's rows are ordered so that the long benches that only
       they call (``startup_dip``, ``rewake_above``) start with the first
       free cores instead of last. In the run at 3b083e1, ``startup_dip``
       started 52 minutes in and ended the run.
     - measured by the next CI run

The floor is set by the rows themselves. In the run at 3b083e1 the 90 offset
samples took 116 minutes of CPU (the sum of their ``cpu_s`` lines), the model,
``nocal`` and history benches 93 minutes, and the three runs of ``whole``
about 75 minutes, one thread each, with the sequencer's transistors at a
0.2 ns step. These alone need 284 minutes of CPU, which is 36 minutes on
8 cores before any other bench, so the 30 minute aim cannot be met without
fewer samples, corners or transistors than the rows name. The time stays
listed in signoff/pending.
