midlos datasheet
================

midlos compares ``vin`` with one of 32 taps between 0.700 V and 0.762 V once
per clock cycle and gives ``sd`` high when ``vin`` is above the tap. Every
figure here comes from the schematic with estimated wire loads, as printed by
the CI run (``.ci/run`` on a clean clone of main, 2026-12-25), unless another
run is named. The core is not drawn yet, so no figure is from an extracted
layout.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Main figures
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Correct decisions of 12 (2 mV overdrive, codes 0, 15, 31)
     - 12
     - 12
     - 12
     - 12
   * - Residual offset sigma, 30 samples
     - 0.95 mV
     - 0.71 mV
     - 1.24 mV
     - 2.5 mV (stretch 1.5 mV)
   * - Delay, 10 mV overdrive, rising and falling ``sd``
     -
     - 1.63 ns and 1.60 ns
     -
     - 8 ns
   * - Enable to first correct decision, worst of five phases
     - 110.0 ns
     - 110.7 ns
     - 109.7 ns
     - 250 ns
   * - ``rdy`` after enable on a 10 ns supply ramp
     - 19.7 ns
     - 27.1 ns
     - 16.7 ns
     -
   * - Tail current after the supply ramps, lower of both
     - 21.8 uA
     - 12.75 uA
     - 33.5 uA
     - at least 10 uA
   * - Tap error at codes 0, 15 and 31
     - 0.20, -0.06, -0.33 mV
     - 0.18, -0.08, -0.35 mV
     - 0.22, -0.04, -0.32 mV
     - 0.5 mV
   * - Share of a planted imbalance stored with ``nocal`` high
     - 0.32%
     - 0.88%
     - 0.18%
     - 5%

At tt the average supply current at 20 MHz with alternating decisions is
43.6 uA from vdd, and the string draws 3.96 uA from ``refh``. With ``en`` low at
ff_hot the macro draws 0.69 uA from vdd and nothing measurable from ``refh``.

Noise
-----

The input-referred noise at tt and 85 C is 0.350 mV rms. ngspice has no
periodic noise analysis, so the figure is an estimate from .noise of each
phase with the 5 kOhm source made noiseless, and the three parts are added as
uncorrelated.

.. list-table::
   :header-rows: 1

   * - Part
     - Input-referred rms
   * - Amplify phase, at the preamplifier outputs
     - 0.298 mV
   * - Store phase, the error left on the plates
     - 0.178 mV
   * - Latch at the start of its evaluation, over 1 GHz
     - 0.038 mV
   * - Tap line alone (string, tree, power-down switch), not band-limited
     - 0.114 mV
   * - Whole input network at the preamplifier gates, not band-limited
     - 0.584 mV

The last two rows are taken before the preamplifier's own bandwidth, so they
bound the input network's share of the amplify phase from above.

Latch offset
------------

The latch alone, driven through the storage capacitors, has an offset sigma of
6.0 mV at tt over seeds 1 to 30 (``make latch-mismatch``, run once outside CI
on this first cut). A run of the same deck at ss_cold gave 5.65 mV. Divided by
the effective gain of about 5 from ``vin`` to the latch input, this gives about
1.2 mV, in line with the residual offset figures above.

Curves
------

.. figure:: gmid.png

   gm/ID of sg13_lv devices at tt against current density, from the
   generated tables (``make tables``, then ``make plots``).

.. figure:: wake.png

   Wake-up at ss_cold with ``en`` 41 ns after a rising clock edge, the worst of
   the five phases, and ``vin`` 2 mV above tap 15 (CI run, bench ``wake``).

Limits of this first cut
------------------------

On a slow supply ramp ``rdy`` rises when the bias loop has started, near
0.5 V of supply at tt, so with the clock running the output can be released
while the supply is still below its range. On a 10 ns ramp with the flip-flops
and the SR latch forced to 1, ``sd`` can show a glitch of up to 2.5 ns while the
supply passes 0.6 to 0.9 V (printed as ``sd_ramp_fast_ns`` by bench
``startup``). It is low once the supply is within 10% of its final value.
