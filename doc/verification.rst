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

The times below were measured on this release's netlists with
``signoff sim`` of one bench at one corner, one thread each, while other
runs shared the 8 cores (so they are upper bounds), or are estimates where no
such run was made. The CPU time of the CI run at 6b42372 was not kept, so
the bench times of that run are known only from its wall time: ``wake`` took
about 19 minutes at each corner, ``whole`` about 5 and ``model`` about 7.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Step
     - CPU time at one corner
     - Run
   * - ``whole`` (12 decisions and the 13-step staircase, with the
       sequencer's 2582 transistors)
     - all
     - 0.2 ns
     - 32 min at 0.1 ns (tt); about 20 min at 0.2 ns, estimated
     - ``signoff sim signoff/midlos.toml whole --corner tt --out build/work_A/whole_tt``
   * - ``wake`` (reference run and four enable phases, with the sequencer)
     - all
     - 0.1 ns
     - about 17 min, estimated from 19 min with the re-wake
     -
   * - ``rewake_above``
     - all
     - 0.1 ns
     - about 6 min, estimated
     -
   * - ``model``
     - all
     - 0.2 ns
     - 30 min (ss_cold, 4 threads, 7.8 min wall)
     - ``signoff sim signoff/midlos.toml model --corner ss_cold --out build/param_ss``
   * - ``offset`` (residual and ``nocal`` crossings)
     - 30 samples at each corner
     - 0.2 ns
     - 1 to 2 min a sample
     - ``signoff sim signoff/midlos.toml offset --corner ss_cold --samples 2``
   * - ``startup``
     - all
     - 0.2 ns, 2 ns on the slow ramp
     - 7.4 min (ss_cold)
     - ``signoff sim signoff/midlos.toml startup --corner ss_cold --out build/lead/startup_ss``
   * - ``startup_dip``
     - all
     - 0.2 ns
     - 17 min (ss_cold)
     - ``signoff sim signoff/midlos.toml startup_dip --corner ss_cold --out build/lead/dip_ss``
   * - ``supply``
     - tt
     - 0.2 ns
     - 1.6 min
     - ``signoff sim signoff/midlos.toml supply --corner tt --out build/lead/supply_tt``
   * - ``delay``
     - ss_cold
     - 0.05 ns
     - 2.3 min (tt)
     - ``signoff sim signoff/midlos.toml delay --corner tt --at tmax=0.05n``
   * - ``history``
     - all
     - 0.2 ns
     - 3 min (tt, at 0.1 ns)
     - ``signoff sim build/work_C/cfg_orig.toml history --corner tt``
   * - ``flow``
     - once
     -
     - 2.7 min
     - ``signoff sim signoff/midlos.toml flow --out build/work_A/flow``

CI time
-------

The clean-clone CI run of this release (``.ci/run`` at commit d080546, started
at 22:05 UTC) had run for more than 65 minutes on 8 cores and had not ended
when this was written, against an aim of 30 minutes. From its run folders
(``python3 -m midlos.bench_times build/signoff/midlos``), bench ``whole`` took
about 36 minutes at each corner, and the offset row 50 to 76 minutes of runs
at each corner over its 30 samples. The time stays listed in signoff/pending.
