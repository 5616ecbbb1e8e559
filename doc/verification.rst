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
each corner of a source. The wake benches keep 0.1 ns, because at 0.5 ns the
``rdy`` edge once rang and set a ready flip-flop with no clock edge. Benches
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

BENCH_TABLE

CI time
-------

CI_TIME
