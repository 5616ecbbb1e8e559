midlos datasheet
================

midlos is a loss-of-signal slicer for optical-link receivers on IHP SG13G2.
Once per 20 MHz clock cycle it compares the TIA peak-detector output ``vin``
with one of 32 thresholds between 0.700 V and 0.762 V, and it gives a
registered signal-detect bit ``sd`` that is high when ``vin`` is above the
selected tap. Every decision follows an output offset store in the same
cycle, so the residual offset is set by the latch offset divided by the
preamplifier gain, not by the input pair. Between bursts you can hold the
macro in power-down, and it gives a correct decision well within 250 ns of
enable.

The core (preamplifier, latch, plate switches and storage capacitors) is
drawn, and every figure that involves it is taken on its extracted layout. The
string, phase generator, tail bias and output latch are simulated from their
netlists with estimated wire loads. Unless another run is named, each figure
below was printed by the CI run, which is ``.ci/run`` on a clean clone of main
with an empty HOME at commit efbaf59 (2026-12-27). It ran ``signoff run`` on
both configurations, and both gave SIGNOFF PASS.

Block diagram
-------------

::

    vin ──5k──┐   ┌──────────── midlos_core (drawn) ─────────────────┐
              ├─TG┤ NMOS pair, rppd loads ──┬─ C 100f ──┬─ StrongARM ─┼─ outp, outn ─┐
    tap ──────┴─TG┤ tail mirrored from ibias├─ C 100f ──┤   latch     │              │
      ▲           │          equalizing TG ─┘  TG to vcml             │              ▼
      │           └───────────────────────────────────────────────────┘      midlos_out
    midlos_string  32-tap rppd string, TG tree, 0.5 pF     ◄── code[4:0]      SR latch with clear,
    refh, refl ────┘  (opened in power-down)                                  two ready flip-flops ─► sd
    clk, en, nocal ─► midlos_phase  phi_l, phi_a, phi_c2, phi_c1, phi_e and complements
    en ─► midlos_bias   beta-multiplier bias, fast start, vcml, rdy ────────────────────────┘
    test, code_pin, sd, rdy ─► midlos_seq (standard cells on vddd)  code[4:0], so

The top level ``midlos_slicer`` holds the six blocks. The preamplifier is an
NMOS pair with rppd loads and a 20 uA tail (gain about 6), and its output
offset is stored on two 100 fF cap_cmim capacitors against the latch common
mode ``vcml``. The StrongARM latch sits behind the capacitors. The string
divides ``refh`` to ``refl`` into 32 taps, and a transmission-gate tree
decoded from ``code[4:0]`` selects one. The bias block is a self-biased beta
multiplier with a fast start-up path and a ready detector. The detector is
a copy of the loop at half its current whose pull-down, once the loop has
settled, sinks about 0.70 of its pull-up's current, so ``detect`` rises with
about 0.30 of that current to spare against mismatch (row ready_margin). On
the way up ``rdy`` rises when the tail current is at 89 to 102% of its
settled value at the three corners with mismatch off, and at 78 to 119% over
the corners, crossings and mismatch samples (see Wake-up). The start-up path injects about
1 uA into the loop's NMOS diode, less than the loop's own 2.6 uA, until the
loop's PMOS side conducts, so the tail current rises to its settled value
with at most 5% of overshoot (ss_cold; 0.1% at tt), and the loop's small
PMOS gates let it settle within tens of nanoseconds. The first decision released after ``rdy`` is therefore taken
on a settled tail current (rows wake_tail_settled and wake_mismatch_tail).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
     - Supply of the six analog blocks (sg13_lv devices).
   * - ``vddd``
     - supply
     - equal to ``vdd``
     - Supply of the test sequencer's standard cells.
   * - ``vin``
     - in
     - 0.65 to 1.0 V
     - TIA peak-detector output, from a 5 kOhm source.
   * - ``refh``, ``refl``
     - in
     - 0.764 V, 0.700 V
     - Reference pair. Tap k is refl + k (refh - refl)/32.
   * - ``clk``
     - in
     - 20 MHz, 50%
     - Decision clock. The latch strobes on the rising edge.
   * - ``en``
     - in
     - CMOS
     - Enable. Low is power-down.
   * - ``code_pin[4:0]``
     - in
     - CMOS
     - Threshold code in normal mode, ``code_pin[4]`` is the MSB.
   * - ``test``
     - in
     - CMOS, static
     - Test mode. The sequencer steps the code and sends the 50% code on
       ``so``.
   * - ``nocal``
     - in
     - CMOS, static
     - Skips the offset store so that the raw offset can be screened.
   * - ``hyst[1:0]``
     - in
     - CMOS, static
     - Hysteresis below the assert threshold while ``sd`` is high: 00 none,
       01 2 mV, 10 4 mV, 11 3 dB.
   * - ``sd``
     - out
     - CMOS
     - Signal-detect bit, high when ``vin`` is above the selected tap. Low
       until released.
   * - ``rdy``
     - out
     - CMOS
     - Bias ready flag.
   * - ``so``
     - out
     - CMOS
     - Serial result of the test mode, low outside it.

The analog top level ``midlos_slicer`` carries every port except ``vddd``,
``test``, ``hyst``, ``code_pin`` and ``so``, and it takes its code from the
sequencer.

Every bench drives ``vin`` through 5 kOhm, the references through 50 Ohm, and
the clock and digital pins through 100 Ohm with 0.5 ns edges. ``sd`` is loaded
with a kit flip-flop and 20 fF in the delay bench.

Operation
---------

The clock is buffered once, gated by ``en``, and split into five phases. At
the rising edge ``phi_l`` strobes the latch on the amplified input. About
2 ns later ``phi_a`` disconnects ``vin``, both preamplifier inputs are tied
to the tap (``phi_c2``), the latch-side plates are tied to ``vcml``
(``phi_c1``), and ``phi_e`` shorts the preamplifier outputs for about 3 ns,
so the store starts from zero whatever the last input was. At the falling
edge the latch resets while the plates are still held, then ``phi_c1`` opens,
then ``phi_c2``, and ``phi_a`` reconnects ``vin`` last. The low half
amplifies. A decision made at a rising edge reaches ``sd`` within 2.9 ns at
tt, ss_cold and ff_hot for an overdrive of 1 mV or more (see the delay curve
below).

To use the slicer, you set the code, raise ``en`` with the clock running and
read ``sd`` on the clock's falling edge once it has been released. ``en`` low
or ``rdy`` low clears both ready flip-flops, and the SR latch stays cleared
until the second flip-flop is set. Because ``sd`` is taken from the latch
itself, no decision made before the release can reach the pin.

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Behaviour
   * - Power-down
     - ``en`` low
     - Tail and ``vcml`` off, string path open, clock gated at the first
       stage, ``sd`` and ``rdy`` low.
   * - Wake-up
     - ``en`` rising
     - The bias starts through its start-up path and ``vcml`` is
       precharged. ``rdy`` rises 36 to 54 ns after ``en`` (bench
       ``wake``), and ``sd`` is released at least two rising clock edges
       later.
   * - Normal
     - ``en`` high
     - One store and one decision each cycle at the selected code.
   * - Raw offset screen
     - ``nocal`` high
     - ``phi_e`` stays closed from ``phi_c2`` rising until after ``phi_c1``
       has opened, so the plates store zero and the raw offset reaches the
       latch.
   * - Test
     - ``test`` high
     - Run by the test sequencer (see its section).

Hysteresis
----------

The threshold can be given hysteresis with the static pins ``hyst[1:0]``.
Once ``sd`` has risen at the selected code (the assert code), the sequencer
gives the string a lower code (the deassert code) for as long as ``sd`` stays
high, so ``sd`` falls only when ``vin`` drops below the lower tap. When ``sd``
falls, the sequencer returns to the assert code. The analog blocks are the
same with and without hysteresis.

.. list-table::
   :header-rows: 1

   * - ``hyst``
     - Hysteresis
     - Deassert code for assert code k
   * - 00
     - none
     - k
   * - 01
     - 2 mV
     - k - 1
   * - 10
     - 4 mV
     - k - 2
   * - 11
     - 3 dB
     - min(round(0.708 k), k - 1)

The deassert code never goes below 0. The table below gives both thresholds
in mV above ``refl`` from the ideal taps (2 mV a code) at the ends of the
range and in its middle. At code 0 no setting has any hysteresis, and at code
1 every setting deasserts at tap 0.

.. list-table::
   :header-rows: 1

   * - ``hyst``
     - Code 0
     - Code 1
     - Code 15
     - Code 31
   * - assert, every setting
     - 0
     - 2
     - 30
     - 62
   * - deassert, 00
     - 0
     - 2
     - 30
     - 62
   * - deassert, 01
     - 0
     - 0
     - 28
     - 60
   * - deassert, 10
     - 0
     - 0
     - 26
     - 58
   * - deassert, 11
     - 0
     - 0
     - 22
     - 44

Because both thresholds are taps of the same string and the same comparator
makes both decisions, the width of the hysteresis is the difference of two
taps, within the tap error, at every corner and over mismatch. The
comparator's offset moves both thresholds together.

The code changes a few ns after the strobe at which ``sd`` rises or falls,
and the tap line has until the next strobe to settle. At ss_cold the tap is
within 0.013 mV of its settled value at the next strobe after the step from
code 31 to 22 made 3 ns or 10 ns after a strobe, with an input gate's charge
dumped on the tap in the same cycle (row hysteresis_settle, at most 0.1 mV).

You should change ``hyst`` or ``code_pin`` only while ``sd`` is low or the
macro is in power-down, because with ``sd`` high the new deassert code is
applied at once. The hysteresis is off in test mode, so the frame on ``so``
carries the 50% code of the assert thresholds whatever ``hyst`` is set to.
``test`` high, ``en`` low or ``rdy`` low also clears the sequencer's
hysteresis flag, and the deassert code is used again only after ``sd`` has
been low at a rising clock edge in normal mode and then rises. A ``sd`` left
high by test mode therefore falls at the first decision below the assert
threshold.

The figure below shows ``sd`` of the whole slicer at tt on a slow ramp of
``vin`` from 0.722 V up to 0.734 V and back, 0.5 mV a decision, at code 15
with ``hyst`` 10 (``make hysteresis-ramp``, outside CI). ``sd`` rose on the
way up between 729.5 mV and 730.0 mV, and fell on the way down between
726.0 mV and 725.5 mV, so the measured width is 4.0 mV to within the 0.5 mV
step.

.. image:: hysteresis.png

Corners
-------

Each row is judged at the sign-off corners that it names. The seven crossings
of the specification's ranges were run once outside CI (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - Run
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
     - CI
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - CI
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs
     - CI
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - crossings
   * - ss_high_cold
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - crossings
   * - tt_low_cold
     - tt
     - 1.08 V
     - -40 C
     - typical
     - crossings
   * - tt_high_hot
     - tt
     - 1.32 V
     - 85 C
     - typical
     - crossings
   * - ss_bcs_low_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - crossings
   * - ss_bcs_high_cold
     - ss
     - 1.32 V
     - -40 C
     - bcs
     - crossings
   * - ff_wcs_low_hot
     - ff
     - 1.08 V
     - 85 C
     - wcs
     - crossings

Rows
----

The table below is generated from the CI run by ``make datasheet-tables``,
with ``RUN`` set to the run's folder. It lists every row at every corner that
it names. The margin is the signed distance of the figure from the row's limit
in the row's unit, positive when the row is met. A band row takes the nearer
of its two limits. "Extracted core" means the drawn core's extracted netlist
with the other blocks from their netlists, and "schematic" means that the
bench holds no drawn block. "Model" rows compare the real-number model with
the whole slicer on transistors, and "logic" rows come from the sequencer's
Icarus benches and its routed layout. A row without a figure would be listed
as not built. In this run every row has one.

.. include:: rows.rst

The rows measure the following.

.. list-table::
   :header-rows: 1

   * - Row
     - What is measured
   * - ``main_function_tt``, ``main_function``
     - Correct decisions of 12 in the whole circuit at codes 0, 15 and 31
       with 2 mV overdrive of either sign, after wake-up. Each counted
       decision follows a cycle at the far end of the input range. A margin
       of 0 means that every decision was correct.
   * - ``offset_sigma``, ``offset_sigma_stretch``
     - Residual input-referred offset sigma after offset storage, before any
       trim, over 30 fixed-seed mismatch samples (see Offset).
   * - ``noise``
     - Input-referred noise over both phases, estimated from .noise at
       85 C (see Noise).
   * - ``delay``
     - Strobe edge to ``sd`` at mid-rail with 10 mV overdrive, worse of both
       output edges.
   * - ``wake``
     - Enable to the first correct decision, worst enable phase against the
       clock.
   * - ``supply_current``
     - Average current from vdd and ``refh`` at 20 MHz, enabled and deciding.
   * - ``powerdown_current``, ``powerdown_settled``
     - Current that the sources deliver to the macro with ``en`` low, each
       path counted once, averaged after the decay, entered from running
       (see Power-down).
   * - ``history_shift``
     - Difference of the crossings after a cycle at 0.65 V and after one at
       1.0 V, with ``vin`` moving 1.5 ns before the plates open, on the core
       with its phase generator and bias, mismatch off.
   * - ``hysteresis_function``, ``hysteresis_settle``
     - The 13 steps of the hysteresis staircase in bench ``staircase``, and the tap
       error at the next strobe after the code falls from 31 to 22 (see
       Hysteresis).
   * - ``raw_offset_sigma``, ``model_staircase``, ``model_stale_parameters``
     - Raw offset sigma with ``nocal`` high, the staircase on the macro model,
       and the committed model parameters outside their tolerance (see
       Real-number model).
   * - ``bias_startup``
     - Tail current after slow (10 us) and fast (10 ns) supply ramps with
       ``en`` high, lower of both.
   * - ``model_crossing``, ``model_crossing_corners``
     - Threshold crossing of the real-number model against the whole slicer
       on transistors, worst of codes 0, 15 and 31, at tt (the
       specification's row) and at every corner with that corner's
       parameters (see Real-number model).
   * - ``sequencer_bench_failures``, ``sequencer_bench_checks``,
       ``sequencer_reset_unknowns``
     - Failures and frame checks of the sequencer's self-checking bench, and
       unknown outputs after reset (see Test sequencer).
   * - ``flow_setup_slack_slow``, ``flow_hold_slack_slow``,
       ``flow_setup_slack_fast``, ``flow_hold_slack_fast``,
       ``flow_route_violations``
     - Routed setup and hold slack of the sequencer at the slow and fast
       corners with a 5% derate, and detailed-route violations.
   * - ``tap_error``
     - Worst tap error over all 32 codes against the ideal taps.
   * - ``tap_settling``
     - Tap error 47 ns after an input gate at 1.0 V is dumped on the tap line.
   * - ``release_false_high``, ``release_follows``
     - ``sd`` stays low when the latch held a 1 before the release and the
       release decision is 0, and follows a later 1.
   * - ``wake_false_high``, ``wake_below_false_high``, ``rewake_false_high``
     - Time ``sd`` spends high before its first correct decision, above and
       below the tap and through a re-wake.
   * - ``wake_release_strobes``, ``wake_below_release_strobes``,
       ``rewake_release_strobes``
     - Rising ``phi_l`` edges from ``rdy`` to the release of ``sd``.
   * - ``startup_false_high``
     - Time ``sd`` spends high on both supply ramps with the flip-flops and
       the SR latch tipped to 1, once vdd is within 10% of its final value.
   * - ``dip_tail_restart``, ``dip_false_high``, ``dip_rdy_follows``,
       ``dip_rdy_early``, ``dip_rdy_stopped``
     - Recovery from a dip of vdd to 0.4 V for 1 us with ``en`` high.
   * - ``ready_mismatch_missing``, ``ready_mismatch_delay``,
       ``ready_margin``
     - The bias alone with its top-level loads, 40 fixed-seed mismatch
       samples at each corner: ``rdy`` low for 1 us after ``en``, the ``rdy``
       delay, and the share of the ready detector's pull-up current left
       once the loop has settled (see Wake-up).
   * - ``phase_nonoverlap``
     - Least gap between the input and store switch pairs, at the turn-on
       level of the half that conducts.
   * - ``phase_equalize_width``
     - Width of ``phi_e`` at mid-rail.
   * - ``phase_plate_hold``
     - ``phi_l`` falling to the later plate switch half turning off.
   * - ``nocal_stored_share``
     - Share of a planted preamplifier imbalance that is still stored with
       ``nocal`` high.

The supply figure is 51.0 uA from vdd and 3.95 uA from ``refh``. The
power-down figure is settled to 0.04% between its two averages (see
Power-down).

The wake figure holds the worst of nine enable phases, 0 to 48 ns after a
rising clock edge and 6 ns apart, each in a run of its own that ends 240 ns
after its enable, a decision after the slowest wake-up. Every digital pin is
driven from a kit buffer, the code too: with ``test`` low and ``hyst`` 00 the
sequencer passes ``code_pin`` through gates, so bench ``wake`` leaves it out.
Because ``rdy`` comes a fixed time after ``en`` and the release waits for two
strobes, the wake-up is longest where ``rdy`` just misses a strobe, which
lies within 6 ns of one of the nine phases. Bench ``wake_below`` places
``en`` from the measured ``rdy`` delay, so that ``rdy`` arrives 0.3 ns before
a strobe and 0.5, 2 and 5 ns after one, with the input 2 mV below the tap.
The re-wake holds ``en`` low for 200 ns mid-run, with both edges 5 ns after a
rising clock edge and the input 2 mV below the tap.

.. list-table:: Wake-up, worst of the nine enable phases (CI run at efbaf59)
   :header-rows: 1

   * - Corner
     - ``rdy`` after ``en``
     - Release after ``en``
     - First correct decision (row wake)
     - Tail current at the release against its end value
   * - tt
     - 42.9 ns
     - 144.4 ns
     - 145.6 ns
     - 0.132%
   * - ss_cold
     - 54.4 ns
     - 152.6 ns
     - 154.8 ns
     - 0.087%
   * - ff_hot
     - 36.1 ns
     - 132.3 ns
     - 133.1 ns
     - 0.278%

Bench ``wake_mismatch`` wakes the slicer with 10 fixed-seed mismatch samples
at ff_hot, at 1.32 V and at 1.08 V, with the input 5 mV below and 5 mV above
tap 15, ``en`` 25 ns after a rising clock edge and every digital pin from a
kit buffer, and counts the released decisions that are wrong up to 250 ns
after ``en``. In the CI run at efbaf59 none of its 40 runs released a wrong
decision, each read three released decisions, ``rdy`` came 34.9 to 45.2 ns
after ``en``, and the tail current at the release lay within 0.11% of its end
value. Before the start-up path of the release before this one, the same
bench counted a wrong decision in 4 (below) and 6 (above) of 10 samples at
1.32 V and in 4 and 6 of 10 at 1.08 V, some of them two (doc/failures.rst).

Bench ``ready_mismatch`` runs the bias alone with its top-level loads: the
extracted core in its store phase on ``ibias`` and ``vcml``, the output block
on ``rdy`` and ``en``, the top level's wire capacitance, and ``en`` from a
kit buffer with vdd already up. It takes 40 fixed-seed mismatch samples at
each corner, runs until 295 ns after ``en`` and again to 1 us after it where
``rdy`` has not risen, and then finds the settled detector's margin by a DC
sweep: the current drawn from ``detect`` that pulls it to half the supply,
over the current of the detector's pull-up XM6. A sample whose margin falls
to zero never reports ready.

.. list-table:: Ready flag with mismatch, 40 samples a corner (CI run at efbaf59)
   :header-rows: 1

   * - Corner
     - Samples without ``rdy``
     - ``rdy`` after ``en``
     - Tail current at ``rdy`` against its end value
     - Margin of the settled detector
   * - tt
     - 0
     - 39.9 to 45.6 ns
     - 92.0 to 100.9%
     - 0.279 to 0.360
   * - ss_cold
     - 0
     - 49.6 to 59.5 ns
     - 97.4 to 109.9%
     - 0.244 to 0.364
   * - ff_hot
     - 0
     - 34.0 to 38.1 ns
     - 86.2 to 93.1%
     - 0.291 to 0.352

At the seven crossings (``signoff sim crossings/midlos_crossings.toml
ready_mismatch``, 40 samples each, on commit c248150, outside CI) ``rdy``
rose in all 280 samples, 35.2 to 56.0 ns after ``en`` (latest at
ss_bcs_low_cold), with the tail current at 78 to 119% of its end value
(ff_low_hot and ss_high_cold) and margins of 0.241 to 0.378. With mismatch
off ``rdy`` rises at 89.0% (ff_hot), 95.5% (tt) and 101.8% (ss_cold) of the
end value (the runs at the step of the step record below).

The dip bench requires ``rdy`` to be low while the tail current is below half
its settled value, and ``rdy`` and the release to be high again at its end.
The tail current is taken as four times the drain current of the bias output
device, because probes inside the core stop working once it is extracted. In
a second dip run the bench stops the bias loop and charges ``detect`` late in
the dip. Once the supply is back, ``rdy`` stays high with the tail current
below half its settled value for 4.2 ns (tt), 7.2 ns (ss_cold) and 0 ns
(ff_hot, CI run at efbaf59) before the stopped-loop detector pulls it low. Row
``dip_rdy_stopped`` holds this time under 25 ns, half a clock period, because
the release needs ``rdy`` high at two strobes.

Power-down
----------

With ``en`` low the tail and ``vcml`` are off, the string's reference path
and the tree's last level are open, the tap line and both preamplifier gates
are pulled to vss, and the clock is gated at its first stage. Bench
``powerdown`` holds the slicer's blocks, each on its own supply source, and
enters power-down from running with the clock on and ``vin`` at 1.0 V. It
averages what each source delivers over ten cycles from 1.5 us after ``en``
falls, counting the path from ``refh`` to ``refl`` once, and compares the
total with the ten cycles before, so that a decay still under way shows. The
leakage by block at ff_hot (bench ``powerdown`` in the CI run at efbaf59):

.. list-table:: Power-down leakage by block at ff_hot (nA)
   :header-rows: 1

   * - String
     - Bias
     - Phase generator
     - Core
     - Output latch
     - ``refh``, ``refl``, ``vin``
     - Total
   * - 50.5
     - 96.7
     - 104.3
     - 144.5
     - 65.8
     - 0.8, 5.1, 3.1
     - 461.7

The core's share was 392 nA before the tap line was pulled down, because the
input pair conducted with ``gate_p`` at ``vin``. The bias's share was
55.6 nA in the CI run at 91308fc, before the start-up and ready detection
of the release before this one; which of its devices leak more was not
measured.

Offset
------

The offset sigma is the sample standard deviation of the residual offset,
found to 0.05 mV on the core with its phase generator and tail bias, by a
search that ends between a low and a high decision (see the verification
document, Crossing searches). Its upper bound is the one-sided 95% bound of a chi-square interval
over 30 samples (``python3 -m midlos.stats``, printed at the end of the CI
run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of 30 samples
     - 95% upper bound
     - Nominal offset, mismatch off
   * - tt
     - 0.852 mV
     - 1.091 mV
     - +0.023 mV
   * - ss_cold
     - 0.751 mV
     - 0.961 mV
     - +0.019 mV
   * - ff_hot
     - 1.013 mV
     - 1.297 mV
     - +0.144 mV

The sigmas and bounds come from the CI run at efbaf59. The nominal offsets,
mismatch off, come from the model bench of the same run. The first drawn core
showed -0.68 mV at tt from unequal wiring on the preamplifier outputs and
plates, which the layout now balances. With the bias of this release and the
one before it the sigmas moved from 0.832, 0.772 and 0.965 mV (CI run at
91308fc), each within the 95% interval of the earlier sigma. Every bound is under the specification's 2.5 mV
limit, and every sigma is under the stretch goal of 1.5 mV, which gates
nothing.

.. figure:: offset.png

   Residual offset of the 30 mismatch samples at each corner, with the
   sigma and its 95% upper bound (CI run, the ``vos_mv`` line of each
   sample's log, drawn by ``make plots``).

Noise
-----

ngspice has no periodic noise analysis, so the noise figure is an estimate
from .noise of each phase, and the three parts are added as uncorrelated.
The row's figure is taken with the 5 kOhm source made noiseless, because the
source belongs to the TIA. The noise bench then repeats the amplify and
store phases with the source's thermal noise switched on and prints the same
estimate beside the row, which is the figure to use when your source has
5 kOhm of real resistance.

.. list-table::
   :header-rows: 1

   * - Part (tt, 85 C, extracted core)
     - Without the source
     - With the source
   * - Amplify phase, at the preamplifier outputs
     - 0.209 mV
     - 0.229 mV
   * - Store phase, the error left on the plates
     - 0.157 mV
     - 0.157 mV
   * - Latch at the start of its evaluation, over 1 GHz (latch netlist)
     - 0.044 mV
     - 0.044 mV
   * - Estimate over both phases
     - 0.265 mV rms
     - 0.281 mV rms

Both columns come from the CI run at efbaf59, in which the noise bench prints
the estimate with the source beside the row's figure. The source adds
about 0.094 mV rms in quadrature, all of it in the amplify phase, because
``vin`` is disconnected during the store.

Two further listings are taken at the preamplifier gates, before the
preamplifier's own bandwidth, so they bound the input network's share of the
amplify phase from above. The tap line alone (string, tree and power-down
switch) gives 0.112 mV, and the whole input network gives 0.434 mV, neither
band-limited (CI run at efbaf59).

Curves
------

.. figure:: delay_overdrive.png

   Strobe edge to ``sd`` at mid-rail, worse of both output edges, against the
   input overdrive at tt, ss_cold and ff_hot. Bench ``delay`` with its
   overdrive set by ``--at`` (``make delay-sweep``, outside CI, on the
   delay deck of commit f96223f). Its run at 10 mV and
   ss_cold gave 2.449 ns, the CI figure of that release. The sweep was not
   run again on later netlists: the CI run at 91308fc gave 2.537 ns after the
   history and power-down repairs, and the CI run at efbaf59 gives 2.562 ns
   with the bias of this release and the one before it, whose tail current
   at ss_cold is 12.1 uA against 13.1 uA. The record is build/records/delay_overdrive.csv.

.. list-table::
   :header-rows: 1

   * - Overdrive
     - tt
     - ss_cold
     - ff_hot
   * - 1 mV
     - 1.77 ns
     - 2.88 ns
     - 1.27 ns
   * - 2 mV
     - 1.70 ns
     - 2.72 ns
     - 1.22 ns
   * - 5 mV
     - 1.61 ns
     - 2.54 ns
     - 1.17 ns
   * - 10 mV
     - 1.55 ns
     - 2.45 ns
     - 1.12 ns
   * - 20 mV
     - 1.51 ns
     - 2.41 ns
     - 1.07 ns
   * - 50 mV
     - 1.46 ns
     - 2.31 ns
     - 1.05 ns

.. figure:: wake.png

   Wake-up at ss_cold at the worst of the nine enable phases, ``en`` 48 ns
   after a rising clock edge, with ``vin`` 2 mV above tap 15. ``rdy`` rises
   54.4 ns after ``en``, 2.1 ns after a strobe, so the release waits for the
   two strobes after it, and ``sd`` rises 154.8 ns after ``en``. The tail
   current peaks 2.8% above its end value and is within 0.003% of it at the
   release (bench ``wake`` in the CI run at efbaf59, drawn by
   ``make plots``).

.. figure:: gmid.png

   gm/ID of sg13_lv devices at tt against current density, from the
   generated tables (``make tables``, then ``make plots``).

Crossings
---------

Each block's shortest bench and the whole bench ran once at each crossing
(``make crossings`` on commit 9018eef, 2026-12-25, outside CI), before the
sequencer's netlist joined the whole bench. The
offset is one nominal sample with mismatch off. Every row is met at every
crossing. The crossings were not run again on later netlists, whose phase
generator, bias, string and core have changed since (design review F22),
except benches ``wake`` and ``ready_mismatch`` on this release's bias
(``signoff sim crossings/midlos_crossings.toml`` at the seven crossings on
commit c248150, outside CI). The worst of the nine enable phases of ``wake``
takes 139.4 to 154.8 ns (ss_bcs_low_cold) against the 250 ns row, ``rdy``
comes 38.1 to 51.4 ns after ``en``, the release is two strobes after
``rdy`` with no early high, and the tail current at the release lies within
0.46% of its end value (ff_wcs_low_hot). ``ready_mismatch`` is described
under Wake-up.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decisions of 12
     - Tap error (mV)
     - Tap settling (mV)
     - Non-overlap (ns)
     - phi_e (ns)
     - Plate hold (ns)
     - Tail after ramps (uA)
     - sd false high (ns)
     - Release
     - Nominal offset (mV)
   * - ff_low_hot
     - 12
     - 0.318
     - 0.0013
     - 0.40
     - 3.54
     - 1.49
     - 28.8
     - 0
     - pass
     - +0.138
   * - ss_high_cold
     - 12
     - 0.351
     - 0.0964
     - 0.43
     - 2.33
     - 1.03
     - 14.6
     - 0
     - pass
     - -0.060
   * - tt_low_cold
     - 12
     - 0.328
     - 0.0106
     - 0.49
     - 2.63
     - 1.28
     - 15.4
     - 0
     - pass
     - +0.019
   * - tt_high_hot
     - 12
     - 0.320
     - 0.0110
     - 0.39
     - 3.18
     - 1.30
     - 26.7
     - 0
     - pass
     - +0.098
   * - ss_bcs_low_cold
     - 12
     - 0.421
     - 0.0133
     - 0.64
     - 3.04
     - 1.46
     - 16.8
     - 0
     - pass
     - +0.176
   * - ss_bcs_high_cold
     - 12
     - 0.421
     - 0.0272
     - 0.43
     - 2.33
     - 1.03
     - 18.7
     - 0
     - pass
     - -0.019
   * - ff_wcs_low_hot
     - 12
     - 0.265
     - 0.0130
     - 0.40
     - 3.54
     - 1.49
     - 22.5
     - 0
     - pass
     - +0.134

   * - Limit
     - at least 12
     - at most 0.5
     - at most 0.1
     - at least 0.05
     - 2 to 4.5
     - at least 0.5
     - at least 10
     - at most 0
     - pass
     -

The release column is a pass when no stale 1 reaches ``sd`` at the release
and ``sd`` follows a later 1 (bench ``out_release``). The false-high column is
the time ``sd`` spends high on both supply ramps (bench ``startup``).

Layout of the core
------------------

The core is drawn by ``layout/midlos_core.py`` with gdstk, from the kit's
PCells for the devices. The four storage capacitors sit in one row between two
dummies in the order ``lp``, ``ln``, ``ln``, ``lp``. The preamplifier's input
pair is a common-centroid row (A B B A) between dummies, beside the tail
mirror, and the latch input pair and its cross-coupled pairs are interleaved
about the core's axis. The two load resistors are nested in one row of six
strips between dummies. Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Check (CI run, ``signoff run signoff/midlos_core.toml``)
     - Result
   * - Kit DRC (density and antenna rules not run)
     - no violation
   * - LVS (Magic extraction, netgen)
     - 64 devices and 17 ports match
   * - Extraction (capacitance only)
     - 529.4 fF of wiring capacitance, no wire resistance
   * - Core alone, 8 decisions at a 0.73 V tap with 2 mV overdrive, after
       a cycle at the opposite extreme of the input range
     - 8 at tt, ss_cold and ff_hot
   * - Area
     - 6130 um²
   * - Substrate tie distance (LU.b) and wide-metal spacing (``make
       layout-rules``)
     - no violation, farthest N+ point 5.6 um from a tie

.. figure:: layout.png

   The drawn core from its GDS (``make layout-png``): storage capacitors at
   the top, preamplifier row, switch and latch rows (NMOS, then PMOS), supply
   straps and the load resistors at the right.

Real-number model
-----------------

model/midlos_model.sv is a real-number SystemVerilog model of the slicer for
system simulation and for records too long for transistors. ``vin``,
``refh`` and ``refl`` are ``real`` ports and the rest are logic. It follows
these equations:

- Tap k is refl + k (refh - refl)/32 plus the tap error of code k.
- Each instance draws one residual offset from a normal distribution with
  mean ``offset_mv`` and sigma ``offset_sigma_mv``, and one raw offset with
  mean ``raw_offset_mv`` and sigma ``raw_offset_sigma_mv``. With ``nocal``
  high the raw offset is used in place of the residual one.
- The threshold is the tap plus the offset plus ``history_share`` times the
  difference between the input at the previous decision and the tap, because
  the store keeps a small part of the last cycle's input. The first decision
  after enable has no such term.
- At each rising ``clk`` edge with ``en`` high, the decision is 1 when
  ``vin`` plus a Gaussian noise of ``noise_mv`` rms exceeds the threshold.
- ``sd`` takes the decision after the delay, but only once it reaches ``sd``
  no earlier than the wake-up time after ``en`` rose.
- ``rdy`` rises the ready time after ``en``. ``en`` low clears ``sd`` and
  ``rdy`` at once and drops any update still on its way.

The offsets are drawn once, when the parameters are read. The seed of an
instance is its parameter ``SEED``, or a hash of its instance path when
``SEED`` is 0 (the default), so every instance draws its own offsets and a
rerun draws the same ones. The plusarg ``+midlos_seed=N`` gives every instance
another draw, and the input noise of each instance follows the file's ``seed``
mixed with the instance's own. Over 200 instances drawn from a file with a
residual offset of 0.3 ± 1.1 mV and a raw offset of -2.0 ± 4.5 mV, the
drawn sigmas lie within 15% and the drawn means within three standard errors
of the file's values (test ``test_offsets_spread_over_200_instances``).

Macro model
~~~~~~~~~~~

model/midlos.sv holds module ``midlos`` with the macro's ports (the supplies
are left out). It contains the slicer's model and the test sequencer's RTL
(rtl/midlos_seq.sv), which passes ``code_pin`` to the model's code, lowers it
to the deassert code while ``hyst`` asks for it, and runs the test mode. The
hysteresis is in the sequencer alone, as on silicon. This is the module that
a customer simulates (see the README for an Icarus example).

Parameter files
~~~~~~~~~~~~~~~

The model reads its parameters from a text file given as
``+midlos_model=FILE``, one ``name = value`` line each, and it stops with an
error when the file is missing or garbled or lacks a parameter. Lines that
begin with ``#`` are comments. model/parameters holds one file for each
corner (tt.txt, ss_cold.txt and ff_hot.txt), written by
``make model-parameters RUN=FOLDER`` from a sign-off run. All but the two
sigmas come from that run's model bench at the corner, and the sigmas come
from its rows ``offset_sigma`` and ``raw_offset_sigma`` (30 mismatch samples
each). The first line of each file names the run.

Bench ``model`` makes the parameters of its corner from simulations of the
blocks, each in its own ngspice run: the string's 32 taps at DC, the core's
residual offset and its offset with ``nocal`` high (both crossings with
mismatch off), the delay at 10 mV overdrive and the wake-up at the worst
enable phase. The history share is fitted from the transistor crossings
described below. The bench writes these with both sigmas and the noise at 0,
a nominal instance, and compares the committed file of its corner with them.
Row ``model_stale_parameters`` counts the parameters outside their tolerance
and must be 0, and a missing file or parameter fails the bench.

.. list-table:: Tolerances of the committed parameters
   :header-rows: 1

   * - Parameter
     - Tolerance
     - Reason
   * - Tap errors
     - 0.05 mV
     - a quarter of the 0.2 mV allowed between the model and transistor
       crossings
   * - ``offset_mv``
     - 0.1 mV
     - two halvings of the offset search
   * - ``raw_offset_mv``
     - 0.5 mV
     - a quarter of the 2 mV code step that the raw offset screen resolves
   * - ``history_share``
     - 0.00015
     - 0.05 mV over the 350 mV between the two preconditions
   * - ``delay_ns``
     - 0.25 ns
     - a tenth of the delay at tt
   * - ``wake_ns``, ``rdy_ns``
     - 5 ns
     - a tenth of a clock period

The model bench does not make the sigmas and the noise. After each sign-off
run, ``python3 -m midlos.model_sigmas`` compares each committed sigma with its
row at the same corner and fails outside the row's 95% confidence interval,
more than the search resolution from the run's sigma (0.051 mV for the
residual, 0.509 mV for the raw offset, because every run draws the same
seeded samples), or when the row is missing. It compares the noise with row
``model_noise`` within 0.02 mV.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Residual offset ``offset_mv``, mismatch off
     - +0.023 mV
     - +0.019 mV
     - +0.144 mV
   * - Residual offset sigma ``offset_sigma_mv``
     - (row ``offset_sigma``)
     -
     -
   * - Raw offset ``raw_offset_mv``, mismatch off
     - +0.027 mV
     - +0.026 mV
     - +0.138 mV
   * - Raw offset sigma ``raw_offset_sigma_mv``
     - (row ``raw_offset_sigma``)
     -
     -
   * - History share ``history_share``
     - -0.00009
     - +0.00022
     - +0.00004
   * - Delay ``delay_ns``
     - 1.57 ns
     - 2.56 ns
     - 1.13 ns
   * - Wake-up ``wake_ns``
     - 144.5 ns
     - 157.0 ns
     - 137.4 ns
   * - Noise ``noise_mv``, rms
     - 0.240 mV
     - 0.222 mV
     - 0.238 mV
   * - Ready ``rdy_ns``
     - 42.8 ns
     - 54.3 ns
     - 36.1 ns
   * - Largest tap error
     - 0.327 mV
     - 0.351 mV
     - 0.320 mV

The files are written by ``make model-parameters`` from ``signoff sim`` of
benches model, offset and noise at tt, ss_cold and ff_hot on commit 2ddc4e3,
whose circuits are those of the CI run at efbaf59; in that run row
model_stale_parameters found every parameter within its tolerance. Each
holds the input-referred noise of its corner, estimated from
``.noise`` as for the noise row, by bench ``noise`` run at every corner at the
corner's own temperature (row ``model_noise``). The model bench sets the
noise to 0 for its own crossings, because ngspice's devices are silent in a
transient.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The same bench finds the crossing of the whole slicer on transistors at codes
0, 15 and 31, to 0.05 mV by the crossing search, once after a decision at 0.65 V and
once after a decision at 1.0 V. Both searches of a code take turns in one
continuous transient (one ngspice process for each code, stopped after every
decision to set the next input), so every counted decision follows its own
precondition cycle. The model's crossings are found in Icarus by bisection to
0.001 mV after the same preconditions. Row ``model_crossing`` takes the worst
difference of the six and must be 1 mV or less at tt, and the project's row
``model_crossing_corners`` holds 0.2 mV at every corner. A model with ideal
taps and no offset would miss by 0.32 mV at tt, 0.36 mV at ss_cold and
0.36 mV at ff_hot in the CI run at efbaf59, whose crossings are below.

.. list-table:: Crossings against the ideal tap (mV), after a cycle at 0.65 V and after one at 1.0 V
   :header-rows: 1

   * - Code
     - Model, tt
     - Transistors, tt
     - Model, ss_cold
     - Transistors, ss_cold
     - Model, ff_hot
     - Transistors, ff_hot
   * - 0
     - +0.226, +0.193
     - +0.220, +0.172
     - +0.190, +0.266
     - +0.125, +0.207
     - +0.359, +0.372
     - +0.332, +0.359
   * - 15
     - -0.028, -0.060
     - -0.044, -0.041
     - -0.075, +0.002
     - -0.075, -0.025
     - +0.089, +0.103
     - +0.068, +0.073
   * - 31
     - -0.294, -0.326
     - -0.271, -0.322
     - -0.356, -0.280
     - -0.359, -0.263
     - -0.180, -0.166
     - -0.170, -0.161
   * - Worst difference
     - 0.023
     -
     - 0.065
     -
     - 0.030
     -

The store's memory of the last input moves the crossing by up to 0.096 mV
between the two preconditions at ss_cold (a history share of +0.00022). At tt
the shifts reach 0.051 mV, about the search's 0.05 mV resolution, and at
ff_hot 0.027 mV (shares of -0.00009 and +0.00004). The model keeps the share, so that the bench fits it again at
every run and the committed files follow any change. The crossings of the
model column come from the parameter files written from ``signoff sim`` on
2ddc4e3, which the model bench of the CI run at efbaf59 compared and found
within their tolerances.

Hysteresis staircase
~~~~~~~~~~~~~~~~~~~~

The bench also runs the hysteresis staircase of bench ``staircase`` on
the macro model with its corner's nominal parameters, one decision at each
input, and row ``model_staircase`` needs all 13 verdicts right:

.. list-table:: Staircase on the macro model
   :header-rows: 1

   * - Code, ``hyst``
     - Inputs in turn
     - Expected ``sd``
   * - 15, ``10`` (deassert at 13)
     - tap + 2 mV, tap - 2 mV, tap - 6 mV, tap - 2 mV, tap + 2 mV
     - high, high, low, low, high
   * - 31, ``11`` (deassert at 22)
     - tap 31 + 2 mV, tap 22 + 2 mV, tap 22 - 2 mV, tap 31 - 2 mV,
       tap 31 + 2 mV
     - high, high, low, low, high
   * - 31, ``11``, leaving test mode
     - tap 31 - 11 mV in test mode, then twice after ``test`` falls
     - high, low, low

The model's ``sd`` and the sequencer's code together give every verdict, so
a code lowered twice (hysteresis in both) fails the step at tap 22 - 2 mV.

Raw offset
~~~~~~~~~~

Each sample of the offset bench also finds the crossing with ``nocal`` high,
to 0.5 mV by the crossing search, starting with a step of 2.5 mV and
reaching at most 60 mV, in the same ngspice process. Row
``raw_offset_sigma`` takes its sigma over 30 samples at every corner and must
be 10 mV or less, so that test mode resolves three sigma of raw offset inside
the 62 mV code range. The CI run at efbaf59 gives 2.493 mV at tt, 2.539 mV
at ss_cold and 2.476 mV at ff_hot.

Thirty samples bound a sigma only to within about 20%. ``make offset-200``
runs the offset bench with 200 samples at tt on the extracted core, outside
CI, and prints both sigmas with their 95% confidence intervals. Its run on
this release's netlists (commit eb1643f, with the bisection that the crossing
search has since replaced) gave:

.. list-table:: Offset sigmas at tt
   :header-rows: 1

   * - Row
     - 30 samples (CI run)
     - 200 samples (``make offset-200``)
     - 95% interval of the 200-sample sigma
   * - ``offset_sigma``
     - 0.835 mV (CI run at 3b083e1)
     - 0.910 mV
     - 0.829 to 1.009 mV
   * - ``raw_offset_sigma``
     - 2.230 mV (CI run at 3b083e1)
     - 2.500 mV
     - 2.276 to 2.772 mV

The residual 30-sample figure lies inside the interval of the 200-sample one,
and the raw one lies 0.05 mV below its interval. The 200-sample upper bounds
(0.992 mV and 2.726 mV, one-sided 95%) are far under the limits of 2.5 mV and
10 mV.

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

``make model-records`` runs the model from the tt parameter file of the last
model run. The threshold of every code is found by bisection with the noise
off. With a seeded Gaussian noise equal to the noise row (0.264 mV rms at tt,
85 C) it also counts the ones of 1000 decisions at each input from -1 mV to
+1 mV about tap 15, in steps of 0.1 mV. The results are in
build/records/model_thresholds.csv and model_noise.csv.

The last run of ``make model-records`` took the tt parameters and the noise
row of the CI run at 3b083e1 and completed with no failure. It was not run
again in this release. The model's thresholds step
by 1.983 to 1.984 mV from code to code, and their worst error against the
ideal taps is -0.310 mV at code 31, the string's tap error of -0.327 mV with
the residual offset of +0.017 mV. Over 21 inputs about tap 15 the probability
of a one follows a Gaussian with a fitted sigma of 0.270 mV, against the
0.264 mV of the noise row (ratio 1.02), centred at -0.037 mV against the
noise-free threshold of -0.041 mV. Every input point uses the same seed, so the 21 points
share one set of 1000 noise draws.

.. figure:: model_thresholds.png

   Threshold of all 32 codes from the model at tt and its error against the
   ideal tap (``make model-records``).

.. figure:: model_noise.png

   Probability of a one against the input about tap 15, from the model with
   0.264 mV rms of seeded input noise, beside the Gaussian it should follow
   (``make model-records``).

Test sequencer
--------------

``midlos_seq`` (rtl/midlos_seq.sv) is synthesised to the kit's standard
cells and runs on ``vddd``. It sits between the pins and the slicer's code.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``clk``, ``en``, ``rdy``, ``sd``
     - in
     - The slicer's clock, enable, ready flag and decision.
   * - ``test``
     - in
     - Test mode while high.
   * - ``code_pin[4:0]``
     - in
     - Threshold code in normal mode.
   * - ``code[4:0]``
     - out
     - Code to the slicer's string.
   * - ``so``
     - out
     - Serial result of the test mode.

With ``test`` low the sequencer is held in reset and ``code`` follows
``code_pin`` through a multiplexer, so the code reaches the string with no
clock delay. ``en`` low, ``rdy`` low or ``test`` low resets it at once, and
the release is synchronised over two rising clock edges. ``nocal`` does not
pass through the sequencer.

With ``test`` high the sequencer steps the code from 0 to 31. It samples
``sd`` on the falling clock edge, 25 ns after the decision's rising edge,
which leaves 17 ns after the slowest delay of 8 ns. When the code steps at a
rising edge, the decision of that edge still belongs to the old code, the next
two are discarded while the tap line settles, and the following 64 are
counted, so each code takes 67 cycles and a sweep takes 2144 cycles
(107.2 us at 20 MHz).

The sweep reports the first code that counts 32 or fewer ones, which is the
50% code. Found is high only when that code is 1 to 31, because the code
below it then counted more than 32. If code 0 already counts 32 or fewer, the
frame carries found low and code 0 (input below range), and if no code does,
found low and code 31 (input above range).

The frame leaves on ``so`` from a flip-flop, one bit a clock cycle, changing
just after rising edges, so you sample it on the falling edge. It starts at
the rising edge that ends code 31 and is shifted out during the first eight
cycles of the next sweep. The first start bit comes about 2146 rising edges
after ``en``, ``rdy`` and ``test`` are all high, and a new frame follows
every sweep while ``test`` stays high.

::

    clk  ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__
    so   ____‾‾‾‾‾‾‾‾‾‾‾‾____‾‾‾‾‾‾‾‾____________
    bit      st  F   c4  c3  c2  c1  c0  sp

    (frame of found, code 10110 = 22, after an idle low line; st is the start
    bit, F the found flag, c4 to c0 the code and sp the stop bit; each bit
    changes just after a rising clk edge and is read at the falling edge)

.. list-table:: Frame
   :header-rows: 1

   * - Bit
     - Value
   * - 0
     - Start bit, high. The line idles low, so the first high bit after reset
       is a start bit.
   * - 1
     - Found flag.
   * - 2 to 6
     - Code, MSB (``code[4]``) first.
   * - 7
     - Stop bit, low.

To screen the raw offset, you hold ``nocal`` high during a test sweep, and the
reported code moves by the raw offset divided by the 2 mV step.

.. list-table:: Sequencer checks
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Self-checking Icarus bench around the model, rows
       ``sequencer_bench_failures`` and ``sequencer_bench_checks``
     - 0 failures in 106 frame checks and 300 hysteresis checks
     - CI, bench ``seq``
   * - Reset test, row ``sequencer_reset_unknowns``
     - 0 unknown outputs
     - CI, bench ``seq``
   * - Routed setup and hold slack at the slow corner, 5% derate
     - 0.557 ns, 0.378 ns
     - CI, bench ``flow``
   * - Routed setup and hold slack at the fast corner, 5% derate
     - 1.317 ns, 0.126 ns
     - CI, bench ``flow``
   * - Detailed-route violations
     - 0
     - CI, bench ``flow``
   * - Planted fault ``seq_count_limit`` (count compared with 33)
     - caught, the bench reports 15 failures
     - CI, faults check

The bench drives the model with seeded input noise (0.6 mV rms, the input
0.5 mV below a threshold) so that counts between 0 and 64 occur. Its cases
are thresholds below tap 0, just under taps 0, 15 and 31, above tap 31 and
just under every tap, one code with ``nocal`` low and high on a model with a
7.0 mV raw offset, and an enable with ``test`` already high. Scripted ``sd``
streams make codes 0, 10 and 31 count exactly 32 and exactly 33 ones, so the
found rule's boundary and the counting window are both tested. Every frame is
checked against the frame that the bench's own counts give and against the
expected frame.

The flow script (``python3 -m midlos.flow``, configuration in flow/) takes
the sequencer through the kit's stock OpenROAD flow with its slow and fast
corners and times the routed design with each corner's Liberty loaded alone.
The worst setup path runs from ``test`` to ``code`` through the multiplexer,
set by the port budgets (inputs valid 5 ns after the edge, ``code`` valid
10 ns after it). The worst hold path runs from ``code_pin`` to ``code``.

In benches ``whole`` and ``staircase`` the sequencer's synthesised netlist
(271 cells, 2582 transistors, written by ``make seq-netlist`` in every CI run
and never committed) sits between the code pins and the slicer on its own
``vddd`` supply. ``test`` is low except for one decision of the staircase.
Bench ``rewake_above`` runs the sequencer's RTL in ngspice's co-simulation
with Icarus, with a kit buffer on transistors at every bridge (see the
verification document).

Clock and time step
-------------------

The macro accepts a 20 MHz clock with a duty between 40% and 60% at mid-rail
and 0.5 ns edges, and a 50% clock with edges up to 2 ns. Within these the 12
decisions and the 13 staircase steps of bench ``whole`` (then one transient)
are all correct at tt, ss_cold and ff_hot (``make clock-record`` with
``STEP_BASE`` set to the CI run of eb1643f, for the 50% clock with 0.5 ns
edges). Duty and edge time were not varied together. The record was not run
again after ``whole`` and ``staircase`` were split, which changed their
stimulus timing but no circuit.

.. list-table:: Clock record, correct decisions of 12 and staircase steps of 13
   :header-rows: 1

   * - Clock
     - tt
     - ss_cold
     - ff_hot
   * - 50%, 0.5 ns edges
     - 12, 13
     - 12, 13
     - 12, 13
   * - 40%, 0.5 ns edges
     - 12, 13
     - 12, 13
     - 12, 13
   * - 60%, 0.5 ns edges
     - 12, 13
     - 12, 13
     - 12, 13
   * - 50%, 2 ns edges
     - 12, 13
     - 12, 13
     - 12, 13

``make step-record`` runs each timing bench at half of its maximum step at
tt, ss_cold and ff_hot and compares every timing figure with the one at the
step, taken from a CI run that holds the bench at all three corners. A time
counts as unchanged within 2% or 20 ps, a crossing within 0.05 mV and a count
exactly. On the bias of the release before, against the CI run at 91308fc
(``make step-record STEP_BASE=`` that run's folder), all 63 figures compared
were unchanged. The record was not run again for the other benches on this
release's bias. Bench ``wake`` of this release was compared against the CI
run at efbaf59 (``python3 -m midlos.records step --bench wake --base`` that
run's folder, outside CI): 13 of its 15 figures were unchanged. At tt the
phase 6 ns after a clock edge brings ``rdy`` 1.32 ns before a strobe at the
bench's 0.2 ns step and 1.39 ns before it at 0.1 ns, at the edge of what the
first ready flip-flop still takes once the delayed ``rdy`` has released its
reset. At 0.2 ns that phase waits for the next strobe and is the worst
(145.6 ns); at 0.1 ns it takes the strobe, and the worst is the next phase
(139.6 ns). The wake-up and release figures at tt therefore changed at half
the step; the row's figure is the one of a phase whose ``rdy`` just misses a
strobe, and both lie within the 250 ns. Bench ``ready_mismatch`` ran at its step and at half of it with
mismatch off (``python3 -m midlos.records step --bench ready_mismatch``,
outside CI): all 6 of its figures were unchanged.

.. list-table:: Step record, the figure at the bench's step and at half of it
   :header-rows: 1

   * - Bench, step
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``whole``, 0.2 ns
     - correct
     - 12 and 12
     - 12 and 12
     - 12 and 12
   * - ``staircase``, 0.2 ns
     - hyst_correct
     - 13 and 13
     - 13 and 13
     - 13 and 13
   * - ``delay``, 0.05 ns
     - rising and falling ``sd`` (ns)
     - 1.563, 1.548 and 1.554, 1.535
     - 2.537, 2.494 and 2.529, 2.485
     - 1.119, 1.125 and 1.110, 1.106
   * - ``wake``, 0.2 ns, nine enable phases (CI run at efbaf59)
     - wake-up (ns), early high (ns), strobes to the release, ``rdy`` and
       the release after ``en`` (ns)
     - 145.57, 0, 2, 42.89, 144.36 and 139.63, 0, 2, 42.82, 138.42
     - 154.82, 0, 2, 54.38, 152.65 and 154.76, 0, 2, 54.34, 152.72
     - 133.14, 0, 2, 36.14, 132.27 and 133.18, 0, 2, 36.09, 132.28
   * - ``ready_mismatch``, 1 ns, mismatch off
     - ``rdy`` after ``en`` (ns), samples without ``rdy``
     - 42.76, 0 and 42.75, 0
     - 54.25, 0 and 54.24, 0
     - 36.09, 0 and 36.07, 0
   * - ``out_release``, 10 ps
     - false high (ns), release follows
     - 0, pass and 0, pass
     - 0, pass and 0, pass
     - 0, pass and 0, pass
   * - ``phase``, 5 ps
     - non-overlap, ``phi_e``, plate hold (ns)
     - 0.4215, 2.899, 2.846 and 0.4214, 2.899, 2.846
     - 0.6280, 3.035, 3.143 and 0.6279, 3.035, 3.143
     - 0.3168, 2.971, 2.741 and 0.3167, 2.971, 2.741
   * - ``offset``, 0.2 ns, mismatch off
     - residual and raw crossing (mV)
     - 0.0227, 0.2519 and 0.0227, 0.2518
     - 0.0190, 0.2508 and 0.0191, 0.2509
     - 0.1559, 0.2524 and 0.1371, 0.2525
   * - ``model``, 0.2 ns
     - worst model error (mV)
     - 0.0380 and 0.0371
     - 0.0579 and 0.0628
     - 0.0322 and 0.0330

The record also compares the six transistor crossings of the model bench at
each corner. The largest change is one step of the search's resolution, at
code 15 after the 1.0 V precondition at ss_cold (-0.025 mV at the step,
+0.025 mV at half of it), and every other crossing moved by 0.033 mV or less.
The residual crossing of ``offset`` at ff_hot moved by 0.019 mV. The raw
crossing of the offset bench is the coarse one (0.5 mV), so it differs from
the model's raw offset.

Known limits
------------

On a slow supply ramp ``rdy`` rises once the ready detector's pull-up
outruns its pull-down at the supply of the moment, about 0.55 V at tt
(4.57 us into the 10 us ramp, bench ``startup`` in the CI run at efbaf59), so
with the clock running the output can be released while the supply is still
below its range. On a 10 ns ramp with the flip-flops
and the SR latch forced to 1, ``sd`` can show a glitch while the supply passes
0.6 to 0.9 V. Bench ``startup`` prints its length as ``sd_ramp_fast_ns``
(1.43 ns at tt, 2.32 ns at ss_cold and 0.17 ns at ff_hot in the CI run at
efbaf59).
``sd`` is low once the supply is within 10% of its final value.

The core's extraction holds 529.4 fF of wiring capacitance and no wire
resistance, so the extracted figures leave out the RC delay of the core's own
routing.

With the tree's wells on ``refh``, and before the power-down pull-down of
the tap line was added, tap settling read 0.0314 mV against 0.1 mV at the
ss_high_cold crossing, where it read 0.0964 mV with the wells on vdd (``signoff sim crossings/midlos_crossings.toml tap_settle --corner
ss_high_cold --samples 0``).

The noise figure is an estimate from .noise of each phase, because ngspice
has no periodic noise analysis, and it leaves out the low-frequency
cancellation of the offset store.

Only benches ``whole`` and ``staircase`` hold the sequencer's transistor
netlist, and ``rewake_above`` its RTL. The other whole-slicer benches
(``wake``, ``wake_below``, ``wake_mismatch``, ``rewake``, ``delay``,
``supply``, ``powerdown``, ``startup`` and ``startup_dip``) drive the
slicer's code directly, because
the sequencer's 2582 transistors make a run about six times longer (the
first 400 ns of ``whole`` at tt took 210 s of CPU with them and 35 s
without, in ngspice alone) and, with ``test`` low, the sequencer only passes
``code_pin`` through. Its ``vddd`` current is not part of the supply or power-down rows.
