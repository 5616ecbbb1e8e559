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

Undriven nodes without the node shunts
   The kit's OSDI transistors get no gmin, so with ``rshunt`` gone the
   operating point at ss_cold started from all zeros and returned NaN. The
   precharge divider's bottom is now held at ground in power-down by XMFD, the
   plate switches are held closed while ``en`` is low, and the phase
   generator's store NOR stacks get a ``.nodeset`` in the whole-circuit
   benches.

Divider hold switch leakage
   The PMOS that holds the divider's top in power-down (XMFP) leaks at ff_hot
   and raised the power-down current from 0.701 uA to 0.885 uA (scratch run,
   reltol 1e-4), still under its limit.

Fixed pull-down on the ready node too slow
   A fixed 35 to 70 nA pull-down on the ready comparator node took 249 ns at
   ss_cold to take ``rdy`` low after the loop stopped, and it ate into the
   comparator's margin at ff_hot. It is replaced by a stopped-loop detector:
   a long PMOS against four copies of the loop's NMOS pulls the node low once
   the loop runs below about a quarter of its current, and ``rdy`` falls within
   about 12 ns.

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

Ready edge as data and reset release
   The first ready flip-flop took ``rdy`` as its reset release and, through
   the second flip-flop's chain, as data from the same edge, so the order of
   the two depended on the integration step. The reset NAND now also waits for
   a copy of ``rdy`` delayed by about 1 ns through two long-channel inverters, so the data
   is settled before the reset is released.

Core layout
-----------

Systematic offset of the drawn core
   The first extracted core showed a residual offset of -0.68 mV at tt with
   mismatch off, against -0.02 mV on the schematic. The latch kicks both
   floating plates alike at the strobe, and the kick divides by each plate's
   load, which includes its preamplifier output through the storage capacitor.
   ``amp_p`` ran beside a full-length vss track where ``amp_n`` ran beside the
   short ``ibias`` track, and the ``lp`` switch strip lay between two ``vcml``
   strips, so ``amp_p`` carried 3.4 fF more than ``amp_n`` and ``lp`` 0.8 fF
   more than ``ln``. A vss track now runs beside ``amp_n`` and the ``ln``
   switches are mirrored, which brings both pairs within 0.4 fF and the offset
   to -0.02 mV at tt (``signoff sim`` of the offset bench with mismatch off).

Plates coupled to the latch nodes
   The first routing ran the plate tracks (``lp``, ``ln``) beside ``node_n`` and
   ``node_p``, with about 10 fF from each plate to a latch node. The latch reset
   kicked the plates just before ``phi_c1`` opened, and the store kept the kick,
   so the extracted core read every 2 mV decision the same way (4 of 8 at tt).
   The plates now lie between their own preamplifier output, ``vcml`` and supply
   shields, with under 0.3 fF to any latch node.

Latch nodes loaded unequally by the routing
   Tracks in an arbitrary order gave 15.5 fF from ``node_n`` to ``buf_p`` against
   9.6 fF for the matching pair on ``node_p``, and the extracted latch flipped
   every decision the other way (4 of 8 at tt). The latch is now mirrored about
   its own links with p and n swapped, each channel's track order reads the same
   from both ends, and ``node_n`` and ``node_p`` differ by 0.4 fF.

Plate-to-plate coupling cut the store's gain
   Adjacent ``lp`` and ``ln`` tracks put 12 fF between the plates, so the plates
   followed only 0.64 of the preamplifier output swing (0.84 on the schematic,
   tt). A free or ``vcml`` track between them leaves 2 fF, and the plates follow
   0.735 of the swing.

Floating shield track
   The ``vss`` strap stopped above the lowest channel, so that channel's shield
   floated. LVS still matched, because a floating wire is no device, and only an
   extracted net with a generated name showed it. The strap now reaches every
   ``vss`` track.

Benches
-------

Operating point at ss_cold with en low
   The whole slicer's operating point failed at ss_cold with en low, although
   each pair of blocks converged alone. The first cut added 1 TOhm from each
   node to ground (``rshunt``), which hid three undriven nodes: the latch-side
   plates while ``phi_c1`` is open, the precharge divider with both of its
   switches off, and the ready comparator node. With the shunts dropped the
   whole slicer at ss_cold and the offset bench with the real bias both failed
   their operating points. The nodes are now driven (see the tail bias and
   phase generator notes), and no run uses ``rshunt``.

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

Loop state lost between operating points
   Each ``op`` in an ngspice control loop starts a new plot, and the vectors of
   the previous one are gone, so the 32-code string bench first lost its
   error vector after the second code. The loop keeps its code and its worst
   error in ``set`` variables.

Wake phases missed the worst case
   Five fixed enable phases 10 ns apart gave 110.0 ns at tt, while ``rdy``
   just missing a strobe gives about 114 ns. The wake bench now measures the
   ``rdy`` delay in a first run and places enable so that ``rdy`` lands 0.3 ns
   before a strobe and 0.5, 2 and 5 ns after one.

Gear stopped in the wake bench
   Gear at a 0.5 ns step with the default reltol stopped at 187.5 ns at tt with
   "timestep too small" on node ``refh``. Gear with reltol of 1e-4 took 175 s and
   trapezoidal integration with a 0.1 ns step limit 133 s, so the wake benches
   use the 0.1 ns step.

Re-wake released sd with rdy at a 0.5 ns step
   At ff_hot, 2 mV below the tap, with trapezoidal integration at 0.5 ns and the
   first cut's output latch, the second ready flip-flop rose together with
   ``rdy`` with no clock edge between them, and ``sd`` showed a false 1 for
   84 ns. With a 0.1 ns step, or with the mended output latch, the release
   waits for two strobes. Every wake bench now prints the strobes from ``rdy``
   to the release, and a row requires at least 2.

Extracted latch undecided 4 ns after the strobe
   The offset search read the latch 4 ns after the strobe. With the extracted
   core at ss_cold, six of 30 samples in the first CI run of the drawn core
   stopped with the latch undecided (for example outp 1.075 V and outn 0.871 V)
   at an input within 0.08 mV of its crossing, because the routing capacitance
   slows the regeneration from so small a difference. The search now reads the
   latch 20 ns after the strobe, still inside the latch half of the clock, as
   the output latch of the slicer does.

Stopped-loop dip run without a row
   The supply-dip bench printed how long ``rdy`` stayed high with the loop
   stopped and ``detect`` charged (12.2 ns at ss_cold in the CI run of commit
   9018eef), but no row judged it, so only the run with the flip-flops tipped
   was gated. Row dip_rdy_stopped now holds that time under half a clock
   period, because the release needs ``rdy`` high at two strobes.

Inner nets of the extracted core
   The extracted core is flat, so the preamplifier outputs read ``xpre_amp_p``
   where the schematic has ``xpre.amp_p``, and the ``nocal`` check stopped on a
   missing vector. The offset bench now reads the names from the netlist it is
   given. The noise bench placed ``midlos_latch`` alone, which the flat core no
   longer defines, so it includes the latch's schematic itself.

Noise of the latch at a metastable point
   A .noise of the latch at its balanced operating point gave a gain of 0.01,
   because that point has the input pair in triode, so the input-referred
   noise read 11 V. The bench now holds the precharged internal nodes at
   0.9 vdd, which biases the input pair as it is while it integrates.

Model and sequencer
-------------------

Model outputs after enable fell
   The first model scheduled ``rdy`` and each decision with a plain delayed
   assignment, so a pulse on ``en`` shorter than the ready time raised ``rdy``
   with ``en`` low, and a decision still on its way when ``en`` fell set
   ``sd`` high in power-down. Each delayed update now carries the count of
   enables and is dropped when ``en`` has fallen since. The case is kept in
   tests/cases/model_powerdown_tb.sv.

Sequencer netlist without its cells
   signoff includes a cell given under its ``netlist`` key as it is, so the
   first Yosys-written subcircuit of the sequencer stopped ngspice on
   ``unknown subckt: sg13g2_inv_1``. Copying the kit's subcircuits into the
   netlist let the run at tt pass, but the rows that run at every corner
   (main_function, wake) then stopped with "schematic of midlos_seq: there
   is no file ip/midlos_seq.spice" in the CI run of commit 4001e67, because
   signoff 1.6c reads each cell's ports from its schematic when it checks
   that a bench's supplies follow the corner. The netlist is now the
   sequencer's ``schematic`` in signoff/midlos.toml, which is what it is (the
   SPICE of the synthesised block in the kit's standard cells, simulated with
   no parasitics), and signoff adds the kit's cells to it as it does for the
   output latch's flip-flops. The copies were removed.

Wake bench ten times slower with the sequencer
   With the sequencer's 1942 transistors in the matrix, the first 320 ns of
   the wake bench at ss_cold had not finished after 10 minutes with ngspice's
   default Sparse 1.3 solver, against 26 s for the slicer alone. KLU ran the
   first run in about 2 minutes, so benches ``whole`` and ``wake`` select KLU.
   It must be a netlist option (``.options klu``), because ``reset`` between
   the wake bench's runs drops an option set in ``.control`` and the second
   run fell back to Sparse 1.3. KLU is not used in the noise bench, where it
   breaks .noise.

Hysteresis flag on the falling edge
   The first hysteresis flag was set on the falling clock edge, where the
   sequencer samples ``sd``. The routed sequencer then had -16.8 ns of setup
   slack at the slow corner, because the flag had to reach the code outputs
   within 10 ns of being launched. The flag is now set at the rising edge,
   and only while ``sd`` is low, so it never moves the code by itself, and the
   slow setup slack is 0.557 ns (``signoff sim signoff/midlos.toml flow``).

Model offsets drawn from an unscrambled seed
   The first model drew each instance's offsets straight from the seed of its
   instance path. Over 200 instances the residual mean missed the file's mean
   by 3.1 standard errors, because neighbouring seeds give correlated first
   draws of ``$dist_normal``. The seed is now scrambled before the draw.

Whole bench past the sign-off time-out
   With the hysteresis staircase and a 0.1 ns step, bench ``whole`` took 32
   minutes at tt on a loaded machine and passed the 30 minute time-out of a
   bench. It now runs at 0.2 ns with a time-out of 60 minutes.

Operating point at ss_cold with Sparse 1.3
   Once the ``.nodeset`` lines were gone and the tree's wells moved to
   ``refh``, the model bench's crossing and wake decks at ss_cold, which start
   with ``en`` low and drive the code directly, stopped at the operating point
   with NaN at ``refh`` under ngspice's default Sparse 1.3 solver. The same
   deck converges under KLU, so these decks (and ``wake_below`` and
   ``rewake``) now use ``.options klu``.

Model bench past the ngspice time-out of its own runs
   The model bench's wake run with the sequencer's transistors passed the
   600 s time-out of its ngspice call on a loaded machine. The bench now runs
   its decks with no time-out of its own, under the bench's time-out in
   signoff, and its wake parameter comes from the deck without the sequencer,
   a quarter of the run.

Threshold history from the input routing
   In the drawn core, ``vin`` ran beside ``gate_p`` in both switch channels and
   in the input switch's drops, 6.86 fF in all. A ``vin`` step late in the
   store kicked ``gate_p``, and the preamplifier output had not settled when
   the plates opened, so the crossing moved by 1.37 mV at tt between a cycle at
   0.65 V and one at 1.0 V (bench ``history``). ``vin`` now has shielded first
   tracks and the outer strip of the input switches, and off copies of the
   input switch couple it to ``gate_n`` alike (0.22 fF left between the gates).

Plate reset step on gate_p
   The last track of the capacitor channel (``ln``) lay next to ``gate_p``
   (1.85 fF) and carried the plate's reset step into it at every store. Supply
   tracks now bound the gate channel on both sides.

Latch reset kickback kept by the plates
   The latch reset kicks the plates by about 2 mV according to the last
   decision, and 1.3 ns of hold left 0.12 mV of it at the input. The falling
   edge of the phase delay is 1.6 ns longer, so the plates are held 2.7 to
   3.1 ns after ``phi_l`` falls.

Precharge divider and store stacks undriven
   The fast precharge divider floated after its pulse, and the phase
   generator's store NOR stacks floated in power-down, which the benches hid
   with a ``.nodeset``. The divider's bottom is tied to vss, and ``en`` low
   forces the store state, which drives both stacks. Segments of 2 um by
   8.04 um still gave a singular pivot inside the rppd model in the noise run,
   so they are 1 um by 4.02 um. A third input on the amplify NOR was tried
   first and made the phase bench's operating point fail at ss_cold.

Power-down leakage of the input pair and tail mirror
   In power-down ``gate_p`` followed ``vin`` at 1.0 V, so the pair conducted and
   the tail mirror (L of 2 um) leaked 377 nA at ff_hot. The kit's NMOS leakage
   at ff and 85 C rises with channel length up to about 0.5 um (13.1 nA per um
   at L of 0.5 um against 1.9 nA at 0.13 um). The string now pulls the tap
   line to vss in power-down with the store switches closed, which leaves
   127 nA, and with the bias leaks cut the settled figure is 0.42 uA instead
   of 0.81 uA.

Wake bench over its time-out in CI
   With the sequencer's transistors, a 0.1 ns step and five transients of
   320 ns, bench ``wake`` took about 35 minutes at each corner while the
   other benches shared the cores, and the CI run at d080546 failed when
   ngspice passed the bench's 30 minute limit at tt. The bench now runs at the
   0.2 ns step of ``whole``, starts the first enable at 21 ns instead of 61 ns
   and stops each transient 210 ns after its enable. The step record runs it
   at 0.1 ns.

Model row read as a unit slip
   The model's crossing error fell to 0.021 mV at tt against the
   specification's 1 mV, and the sign-off tool failed the row because the
   figure seemed not to be printed in mV. The model bench now lists
   ``crossing_err_mv`` as printed in mV.

Raw offset row judged at tt only
   Row ``raw_offset_sigma`` named no corners, so the sign-off tool judged it
   at tt alone although the offset bench finds the ``nocal`` crossing in
   every sample at every corner, and ``make model-parameters`` found no raw
   sigma at ss_cold. The row now names the offset row's three corners.

Step record lost two half-step runs
   The step record read the wake figures from the deck's log, not from the
   post script's, and asked the model bench for crossings under names that
   it does not print, so a rerun with ``--reuse`` found both runs unfinished
   and ran them again, which emptied their folders. The record now reads the
   post script's log and the names that the model prints, both under test.

Model bench stopped by the CPU time line
   Every deck ends by printing the ngspice process's CPU time through a
   script under ``$ROOT``, which the sign-off tool replaces with the
   project's folder. The model bench also runs three of these decks itself,
   outside the sign-off tool, so ngspice met ``$ROOT`` unreplaced and the
   bench failed with "ROOT: no such variable". The model bench now fills in
   the project's folder when it writes those decks.

Step windows that cost more than the step they replaced
   A source with a corner every 0.2 ns for 6 ns after each clock edge,
   under a 1 ns maximum step, was meant to keep the 0.2 ns step where edges
   run. ngspice cuts the step to a tenth of the corner spacing after every
   corner, so the first 400 ns of ``whole`` at tt took 2892 time points and
   207.8 s against 2326 points and 176.3 s at a plain 0.2 ns step. The
   benches keep the plain step.

Icarus runs once in an ngspice process
   With the sequencer's RTL in ``d_cosim``, the second transient of bench
   ``wake`` (after ``reset``) found the co-simulation with no ports
   ("mismatched XSPICE/co-simulator input counts: 12/0"), because the Icarus
   run cannot be restarted, and the code stayed at 0. The bench now finds
   the ready time in a first run with a pass-through in place of the RTL,
   then runs the reference wake-up and the four enable phases in one
   transient, each on its own copy of the circuit, with one co-simulation
   that holds five sequencers.

Sigma comparison that could not fail the old sigma
   The committed sigmas were first compared with the two-sided 95% interval
   of the run's 30-sample sigma, which at tt runs from 0.665 to 1.123 mV and
   so still held 0.964 mV, the sigma of the release before. Because every
   run draws the same seeded samples, the comparison now also requires the
   committed sigma to lie within the search resolution of the run's
   (0.051 mV for the residual offset, 0.509 mV for the raw one), and the old
   sigma fails it.

Model crossings judged as counts in the step record
   The step record gives a figure its tolerance by the unit at the end of
   its name, and the model's crossings carry their code and precondition
   after the unit (``transistor_crossing_mv_15_low``), so they were judged
   as counts with no tolerance and 15 of them read as changed by a few uV.
   A name that starts with ``transistor_crossing_mv_`` now takes the 0.05 mV
   of a crossing, under test, and the record reads 63 of 63 unchanged.

A ready flag raised on the bias overshoot
   The start-up kick pulled the PMOS gates of the bias loop down until
   ``rdy`` rose, while the NMOS gate lagged, so the tail current overshot
   to 6 to 12 times its settled value, ``rdy`` tripped on the way up, and a
   loop of 0.65 uA on 2 um gates took 75 ns per time constant to come back.
   At the first released decision the preamplifier's output common mode
   stood at 0.45 V against 0.83 V settled (tt, whole slicer with the core's
   netlist, mismatch off), so the latch's own offset could decide it: in
   the wake-up bench with mismatch (row wake_mismatch_wrong)
   4 and 6 of 10 samples at ff_hot released a wrong decision 5 mV below and
   above tap 15, and 4 and 6 of 10 at 1.08 V, some two. Gating the same
   kick with the stopped detector still overshot eight times, because that
   detector watches the lagging NMOS gate, and stronger kicks on both gates
   overshot 1.5 to 3 times. The kick is now about 1 uA into the NMOS diode,
   less than the loop's own current, and stops when the PMOS side conducts;
   the loop runs at 2.6 uA on half-size PMOS gates, so its slowest mode
   decays in 8 to 17 ns. In the CI run at 898eb40 the tail current at the
   release lies within 0.15% of its end value at every corner and enable
   phase, and no sample releases a wrong decision.

A wake bench that stopped at the 0.2 ns step
   Bench ``wake_below``, moved from a 0.1 ns to a 0.2 ns step to save CPU,
   stopped in the CI run at 7e3fb5a at ss_cold in its run with ``rdy``
   0.3 ns before a strobe ("timestep too small", at ``clk``), where it had
   passed at tt. It, ``rewake`` (built like it) and the model bench, which
   runs two of its runs above the tap, keep the 0.1 ns step.

Weak detector nodes kicked by the enable edge
   In the first cut of the new start-up, the stopped and PMOS-side detectors
   had their long reference devices switched by the enable. The enable edge
   on those long gates kicked the weak nodes by 0.7 to 1.5 V, so the kick
   started up to 13 ns late and then overshot. The reference devices now
   have tied gates; with the loop off they carry no current.

A mirror device of a different finger width
   XM5 was drawn in the netlist as one 2 um finger against XM4's 1 um, so
   the narrow-width effect set the mirror to 1.91 instead of 2 and the tail
   current at tt to 19.5 uA instead of about 20.6 uA. Every row holds at
   that current and the model's parameters were taken at it, so the
   netlist keeps it and its comment gives the real current; the drawing of
   the bias is to use unit fingers.

A ready detector with a tenth of its current to spare
   The ready detector was drawn as a copy of the loop that trips at 80% of
   the loop current on its way up. A copy of it with its drain held at half
   the supply crossed over at 0.82 (tt) and 0.69 (ff_hot) of the settled
   tail current, but at 1.00 at ss_cold, because the detector's pull-down,
   being self-referenced, grows almost as fast as its pull-up: once the
   loop had settled it still sank 0.85 (tt), 0.91
   (ss_cold) and 0.81 (ff_hot) of the pull-up's current, and ``detect``
   settled at 0.83 V of 1.08 V at ss_cold. The 0.5 um2 pull-up XM6 and the
   detector's NMOS mismatch by more than that tenth: in the bias bench with
   its top-level loads (bench ``ready_mismatch``) ``rdy`` never rose in 4 of
   40 samples at ss_cold, whose margins read -0.017 to 0.196 with a sigma of
   0.047, and the latest of the others came 137 ns after enable at ss, 1.32
   V, -40 C. The detector's resistor is now 2.9 times the loop's instead of
   twice, which leaves 0.24 to 0.36 of the pull-up's current to spare, and
   XM6 is 1 um by 2 um instead of 0.5 by 1 um, which halves the sigma of
   that margin to 0.013 to 0.026.

Mismatch rows judged at typical alone
   Rows ready_mismatch_missing, ready_mismatch_delay and ready_margin were
   first written with samples and no corners, and the sign-off tool runs
   such a row at the typical corner only, so the CI run at 6168ff0 judged
   40 samples at tt and none at ss_cold, where the fault lay. The rows now
   name tt, ss_cold and ff_hot.

Simulator stops on the new detector
   With this release's bias the 10 us supply ramp of bench ``startup`` at
   ff_hot stopped with the time step too small at ``en``, 0.33 us after the
   clock started, and bench ``ready_mismatch`` stopped the same way in 4 of
   40 samples at ss_cold under the trapezoidal rule (2 of 40 under Gear at
   its default tolerance, on the detector before). Both are numerical:
   ``startup`` with reltol=1e-4 gave the same figures. ``startup`` now
   carries 20 fF on the enable route, as ``sd`` does, and
   ``ready_mismatch`` runs Gear at reltol=1e-4.
