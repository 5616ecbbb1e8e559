midlos datasheet
================

midlos compares ``vin`` with one of 32 taps between 0.700 V and 0.762 V once
per clock cycle and gives ``sd`` high when ``vin`` is above the tap. Each
decision follows an output offset store in the same cycle. Between bursts the
macro sleeps, and it gives a correct decision well within 250 ns of enable.

The core (preamplifier, latch, plate switches and storage capacitors) is drawn
and every figure that involves it is taken on its extracted layout. The string,
phase generator, tail bias and output latch are simulated from their netlists
with estimated wire loads. Unless another run is named, each figure below was
printed by the CI run (``.ci/run`` on a clean clone of main, 2026-12-25, commit
719c09f).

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

Rows of the specification
-------------------------

The margin is the distance from the worst figure to its limit. "Extracted core" means the
drawn core's extracted netlist with the other blocks from their netlists, and
"schematic" means every block from its netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - From
     - Bench
   * - Correct decisions of 12 (codes 0, 15 and 31, 2 mV overdrive of
       either sign, after wake-up)
     - at least 12
     - 12
     - 12
     - 12
     - 0
     - extracted core
     - ``whole``
   * - Residual offset sigma over 30 samples (95% upper bound)
     - at most 2.5 mV (stretch 1.5 mV)
     - 0.96 mV (1.23)
     - 0.89 mV (1.14)
     - 1.08 mV (1.38)
     - 1.42 mV
     - extracted core
     - ``offset``
   * - Input-referred noise, estimated from .noise (tt, 85 C)
     - at most 0.5 mV rms
     - 0.267 mV rms
     -
     -
     - 0.233 mV
     - extracted core
     - ``noise``
   * - Delay at 10 mV overdrive, worse output edge
     - at most 8 ns
     -
     - 2.45 ns
     -
     - 5.55 ns
     - extracted core
     - ``delay``
   * - Enable to the first correct decision, worst enable phase
     - at most 250 ns
     - 121.4 ns
     - 124.7 ns
     - 119.3 ns
     - 125.3 ns
     - extracted core
     - ``wake``
   * - Supply current at 20 MHz (vdd and ``refh``)
     - at most 90 uA
     - 51.5 uA
     -
     -
     - 38.5 uA
     - extracted core
     - ``supply``
   * - Power-down current, every pin, entered from running
     - at most 1 uA
     -
     -
     - 0.884 uA
     - 0.116 uA
     - extracted core
     - ``powerdown``
   * - Tail current after slow and fast supply ramps
     - at least 10 uA
     - 21.0 uA
     - 13.1 uA
     - 31.0 uA
     - 3.1 uA
     - extracted core
     - ``startup``
   * - Model threshold against the transistors
     - at most 1 mV
     - not built
     -
     -
     -
     - model
     - pending

The offset sigma is the sample standard deviation of the residual offset found
by bisection to 0.05 mV, and its upper bound is the one-sided 95% bound of a
chi-square interval over 30 samples (``python3 -m midlos.stats``, printed at
the end of the CI run). With mismatch off the residual offset of the extracted
core is -0.020 mV at tt, +0.057 mV at ss_cold and +0.099 mV at
ff_hot (``signoff sim`` of bench ``offset`` with ``--samples 0`` on the
layout of commit 9018eef). The first drawn core showed -0.68 mV at tt from
unequal wiring on the preamplifier outputs and plates, which the layout now
balances.

The supply figure is 47.5 uA from vdd and 3.95 uA from ``refh``. The power-down figure sums the currents of vdd, ``refh``, ``refl``
and ``vin`` after ``en`` has fallen with the clock running, and nearly all of it
is vdd leakage at ff_hot. The vdd current is still falling when it is averaged
(0.963 uA over 800 to 1000 ns, 0.916 uA over 1000 to 1200 ns and 0.881 uA over
1200 to 1400 ns, in a copy of the CI run's ff_hot deck with the two earlier
averages added), so the figure bounds the settled leakage from above.

Rows of the project's own
-------------------------

These rows cover the review's findings. All are met at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
     - Bench
   * - Worst tap error over all 32 codes
     - at most 0.5 mV
     - 0.327 mV
     - 0.351 mV
     - 0.317 mV
     - schematic
     - ``string_dc``
   * - Tap error 47 ns after an input gate at 1.0 V is dumped on the tap
     - at most 0.1 mV
     -
     - 0.0569 mV
     -
     - schematic
     - ``tap_settle``
   * - Least non-overlap of the input and store switch pairs, at the
       turn-on level of the half that conducts
     - at least 0.05 ns
     - 0.43 ns
     - 0.64 ns
     - 0.32 ns
     - schematic
     - ``phase``
   * - Width of ``phi_e``
     - 2 to 4.5 ns
     - 2.90 ns
     - 3.04 ns
     - 2.97 ns
     - schematic
     - ``phase``
   * - ``phi_l`` falling to the later plate switch half turning off
     - at least 0.5 ns
     - 1.29 ns
     - 1.46 ns
     - 1.19 ns
     - schematic
     - ``phase``
   * - Tail current 1.5 us after vdd dips to 0.4 V for 1 us with ``en`` high
     - at least 10 uA
     - 21.0 uA
     - 13.1 uA
     - 31.0 uA
     - extracted core
     - ``startup_dip``
   * - Share of a planted imbalance stored with ``nocal`` high
     - at most 0.05
     - 0.0206
     - 0.0110
     - 0.0185
     - extracted core
     - ``nocal``
   * - Rising ``phi_l`` edges from ``rdy`` to the release of ``sd``, fewest
       over the enable phases, below the tap and in the re-wake
     - at least 2
     - 2
     - 2
     - 2
     - extracted core
     - ``wake``, ``wake_below``, ``rewake``

Further rows require a time of 0 ns with ``sd`` falsely high: at the release
of a stale 1 (``out_release``), during wake-up above and below the tap and
through a re-wake (``wake``, ``wake_below``, ``rewake``), on both supply ramps
(``startup``) and through the supply dip (``startup_dip``). The dip bench also
requires ``rdy`` to be low while the tail current is below half its settled
value, and ``rdy`` and the release to be high again at its end. Every one of
these is 0 ns, or a pass, at every corner.

In a second dip run the bench stops the bias loop and charges ``detect`` late
in the dip. Once the supply is back, ``rdy`` stays high with the tail current
below half its settled value for 5.6 ns (tt), 12.2 ns (ss_cold) and 0 ns
(ff_hot) before the stopped-loop detector pulls it low. Row dip_rdy_stopped
holds this time under 25 ns, half a clock period, because the release needs
``rdy`` high at two strobes.

The wake figure holds the worst enable phase. The bench measures the ``rdy``
delay in a first run and then places ``en`` so that ``rdy`` arrives 0.3 ns
before a strobe and 0.5, 2 and 5 ns after one. The re-wake holds ``en`` low for
200 ns mid-run, with both edges 5 ns after a rising clock edge and the input
2 mV below the tap.

Crossings
---------

Each block's shortest bench and the whole bench ran once at each crossing
(``make crossings`` on commit 9018eef, 2026-12-25, outside CI). The
offset is one nominal sample with mismatch off. Every row is met at every
crossing.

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

Noise
-----

ngspice has no periodic noise analysis, so the noise figure is an estimate
from .noise of each phase with the 5 kOhm source made noiseless, and the three
parts are added as uncorrelated. The source's own noise belongs to the TIA, so
the row leaves it out.

.. list-table::
   :header-rows: 1

   * - Part (tt, 85 C, extracted core)
     - Input-referred rms
   * - Amplify phase, at the preamplifier outputs
     - 0.212 mV
   * - Store phase, the error left on the plates
     - 0.157 mV
   * - Latch at the start of its evaluation, over 1 GHz (latch netlist)
     - 0.043 mV
   * - Tap line alone (string, tree, power-down switch), not band-limited
     - 0.113 mV
   * - Whole input network at the preamplifier gates, not band-limited
     - 0.456 mV

The last two rows are taken before the preamplifier's own bandwidth, so they
bound the input network's share of the amplify phase from above.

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
   * - Kit DRC
     - no violation
   * - LVS (Magic extraction, netgen)
     - 62 devices and 17 ports match
   * - Core alone, 8 decisions at a 0.73 V tap with 2 mV overdrive, after
       a cycle at the opposite extreme of the input range
     - 8 at tt, ss_cold and ff_hot
   * - Area
     - 5922 um²
   * - Substrate tie distance (LU.b) and wide-metal spacing (``make
       layout-rules``)
     - no violation, farthest N+ point 5.6 um from a tie

.. figure:: layout.png

   The drawn core from its GDS (``make layout-png``): storage capacitors at
   the top, preamplifier row, switch and latch rows (NMOS, then PMOS), supply
   straps and the load resistors at the right.

Curves
------

.. figure:: gmid.png

   gm/ID of sg13_lv devices at tt against current density, from the
   generated tables (``make tables``, then ``make plots``).

.. figure:: wake.png

   Wake-up at ss_cold with ``rdy`` arriving 0.3 ns before a strobe, the
   worst enable phase, and ``vin`` 2 mV above tap 15 (run 1 of bench
   ``wake`` in the CI run, drawn by ``python3 -m midlos.plots wake``).

Known limits
------------

On a slow supply ramp ``rdy`` rises when the bias loop has started, near
0.5 V of supply at tt, so with the clock running the output can be released
while the supply is still below its range. On a 10 ns ramp with the flip-flops
and the SR latch forced to 1, ``sd`` can show a glitch of about 2 ns while the
supply passes 0.6 to 0.9 V (printed as ``sd_ramp_fast_ns`` by bench
``startup``). It is low once the supply is within 10% of its final value.

The core's extraction holds 490.7 fF of wiring capacitance and no wire
resistance, so the extracted figures leave out the RC delay of the core's own
routing.

The tap settling row has its thinnest margin at the ss_high_cold crossing,
0.0964 mV against 0.1 mV.

The real-number model, the test sequencer and its flow are not built yet, and
signoff/pending lists their rows.
