Design failures
===============

Each failure met while the first cut was built, with its cause and the fix
that now stands in the netlist or bench.

Preamplifier and latch
----------------------

StrongARM outputs loaded by the SR latch state
   The NAND inputs of the SR latch loaded the two latch outputs unequally,
   depending on the stored state. This gave 11 mV of hysteresis with mismatch
   off and wrong 2 mV decisions at ff_hot. Each latch output now drives two
   inverters, so every decision starts from the same load.

Latch offset too large
   The first latch (two 4 um by 0.3 um input units a side, a 4 um tail and one
   2 um cross NMOS) gave 9.1 mV sigma at tt over 30 seeds, almost all of it
   from the cross NMOS. A 1 um tail and four repeated units a side for the
   input pair and the cross NMOS bring it to 6.0 mV.

Preamplifier gain short
   Two 3 um devices a side gave a gain of only 5.0 at tt because of the pair's
   output conductance at L of 0.5 um. Two 5 um devices a side give 5.6.

Power-down leakage of the tail mirror
   The tail units of 20 um by 1 um leaked 1.04 uA at ff_hot with their gates
   at ground, which put the power-down current at 1.36 uA. The diode and the
   four tail units are now 10 um by 2 um, a quarter of the width over length.

Reference string and bias
-------------------------

Power-down switch at 130 Ohm misses the end-tap budget
   With 130 Ohm and the 50 Ohm source, tap 31 moved by -0.68 mV. A 120 um
   PMOS with its well on refh (about 50 Ohm at ss_cold) gives -0.35 mV.

Wider tree switches did not settle faster
   Junction capacitance grows with width, so 24 um PMOS halves were slower
   (9.2 ns) than 12 um ones (7.7 ns at ss_cold). The tree stays at 12 um.

Beta multiplier current off target
   A 75 kOhm loop resistor gave 8.45 uA at tt, because the loop runs in
   moderate inversion rather than weak. The resistor is 110 kOhm.

Precharge disturbed vcml
   Switching the precharge divider at its ends pushed vcml up by 26 mV (tt)
   and 57 mV (ss_cold) through switch charge and a slow pulse edge. The
   precharge now connects through a TG at the divider tap, with the pulse
   sharpened by two inverters.

Phase generator and output
--------------------------

Short equalizing pulse and non-overlap
   The first delay chains gave a 1.35 ns ``phi_e`` and 1.6 ns from ``phi_l`` to
   ``phi_a``. Long-channel inverters (L of 2.7 um and 1.35 um) give about 3 ns
   and 2 ns, and they move little with the corner.

Thin break-before-make
   Full-swing non-overlap between ``phi_a`` and the store switches was 0.13 ns
   at tt. Feeding the delayed ``phi_a`` and ``phi_c2`` back into the NOR gates
   gives 0.36 ns at tt and 0.28 ns at ff_hot.

Complements crossing off mid-rail
   Final drivers with a PMOS to NMOS ratio of 2 crossed at 56% of vdd. A ratio
   of 1.5 brings the crossings to 46 to 51% at tt.

Benches
-------

Operating point at ss_cold with en low
   The whole slicer's operating point failed at ss_cold with en low, although
   each pair of blocks converged alone. Every sign-off run now adds 1 TOhm
   from each node to ground (``rshunt``), about 1 pA a node.

SR latch preset with .ic
   An ``.ic`` on the SR latch held it at 1 through the operating point against
   the asserted clear, so ``sd`` started high whatever the design did. The
   release bench presets the latch with ``.nodeset``.

Comparison operators in ngspice control lines
   ``let x = (a < b)`` is read as a redirection. The benches use ``lt`` and
   ``gt``.

Lost vectors after reset
   After ``reset`` the saved device currents and the vectors of the previous
   run are gone, so the start-up bench repeats its ``save`` lines and keeps
   results from one run to the next in ``set`` variables.

Offset search too slow and too loose
   With Gear integration and a 20 ps step limit one ss_cold sample took 60 s
   of CPU against 20 s. A 0.5 ns step limit with trapezoidal integration and
   reltol of 1e-4 takes about 15 s and gives the same crossing as reltol of
   1e-5 to 0.001 mV, while the default reltol of 1e-3 moved one sample's
   crossing by 0.4 mV. A step whose time step collapses (one sample of 30 at
   ss_cold did) is repeated once with Gear integration. On a tt sample that
   both methods finished, their crossings agreed to 0.001 mV.

Start-up glitch with the latch cleared only through the flip-flops
   On the 10 ns ramp at tt, with the flip-flops and the SR latch tipped to 1,
   ``sd`` was high for 2.4 ns while vdd passed 0.6 to 0.75 V, because the clear
   waited for the flip-flops' own reset. The SR latch is now also cleared
   through two gates from ``en`` and ``rdy``, which shortens the glitch to
   1.5 ns. What is left happens below 0.75 V, while the supply is still far
   below its range.

Noise of the latch at a metastable point
   A .noise of the latch at its balanced operating point gave a gain of 0.01,
   because that point has the input pair in triode, so the input-referred
   noise read 11 V. The bench now holds the precharged internal nodes at
   0.9 vdd, which biases the input pair as it is while it integrates.
