# midlos

midlos is a duty-cycled loss-of-signal slicer macro for optical-link receivers on IHP SG13G2. Once per 20 MHz clock cycle it compares the TIA peak-detector output with one of 32 thresholds, 0 to 62 mV above a 0.7 V reference, and gives a registered signal-detect bit (`sd`). Every decision follows an output offset store in the same cycle, so the residual offset is set by the latch offset divided by the preamplifier gain rather than by the input pair. Between bursts the macro sleeps, and it gives a correct decision well within 250 ns of enable.

The circuit is hand-written SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors, sized from gm/ID and delay tables that the project builds in ngspice.

```
 vin ──5k──┐   ┌──────────── midlos_core ──────────────────────────┐
           ├─TG┤ NMOS pair, rppd loads ──┬─ C 100f ──┬─ StrongARM ─┼─ outp, outn ─┐
 tap ──────┴─TG┤ tail mirrored from ibias├─ C 100f ──┤   latch     │              │
   ▲           │          equalizing TG ─┘  TG to vcml             │              ▼
   │           └───────────────────────────────────────────────────┘      midlos_out
 midlos_string  32-tap rppd string, TG tree, 0.5 pF     ◄── code[4:0]      SR latch with clear,
 refh, refl ────┘  (opened in power-down)                                  two ready flip-flops ─► sd
 clk, en, nocal ─► midlos_phase  phi_l, phi_a, phi_c2, phi_c1, phi_e and complements
 en ─► midlos_bias   beta-multiplier bias, fast start, vcml, rdy ────────────────────────┘
```

## Results

Every figure below was printed by the CI run (`.ci/run` on a clean clone of main with an empty HOME, 2026-12-27, commit efbaf59), which ran `signoff run` on both configurations, and both gave SIGNOFF PASS. The core is drawn, and each figure that involves it comes from its extracted layout, with the other blocks from their netlists. Benches `whole` and `staircase` also hold the synthesised sequencer in the kit's standard cells, and bench `rewake_above` runs its RTL in co-simulation behind kit cells. The worst corner is given, and the [datasheet](doc/datasheet.rst) has every corner and the crossings of the ranges.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| main_function_tt (12 decisions at codes 0, 15, 31, 2 mV overdrive) | at least 12 | 12 | tt | extracted core, sequencer netlist | CI, bench `whole` |
| main_function | at least 12 | 12 at every corner | tt, ss_cold, ff_hot | extracted core, sequencer netlist | CI, bench `whole` |
| offset_sigma, residual offset sigma (95% upper bound) | at most 2.5 mV | 1.013 mV (1.297 mV) | ff_hot, 30 samples | extracted core | CI, bench `offset` |
| offset_sigma_stretch (stretch, gates nothing) | at most 1.5 mV | 1.013 mV | ff_hot, 30 samples | extracted core | CI, bench `offset` |
| noise, input-referred, estimated from .noise | at most 0.5 mV rms | 0.265 mV rms | tt, 85 C | extracted core | CI, bench `noise` |
| delay, 10 mV overdrive, worse edge | at most 8 ns | 2.56 ns | ss_cold | extracted core | CI, bench `delay` |
| wake, enable to first correct decision, worst of nine enable phases 6 ns apart | at most 250 ns | 154.8 ns (145.6 at tt, 133.1 at ff_hot) | ss_cold | extracted core, code from kit buffers | CI, bench `wake` |
| supply_current at 20 MHz, vdd and refh | at most 90 uA | 54.7 uA | tt | extracted core | CI, bench `supply` |
| powerdown_current, every source, settled | at most 1 uA | 0.462 uA | ff_hot | extracted core | CI, bench `powerdown` |
| bias_startup, tail current after both ramps | at least 10 uA | 12.1 uA | ss_cold | extracted core | CI, bench `startup` |
| core_function, drawn core alone, 8 decisions | at least 8 | 8 at every corner | tt, ss_cold, ff_hot | extracted core | CI, bench `core` |
| model_crossing, model against transistor crossing, worst of codes 0, 15 and 31 | at most 1 mV | 0.023 mV | tt | model against the whole slicer (extracted core) | CI, bench `model` |
| sequencer_bench_failures, self-checking Icarus bench around the model | at most 0 | 0 | once | logic | CI, bench `seq` |
| sequencer_bench_checks, 50% codes compared | at least 32 | 106 | once | logic | CI, bench `seq` |
| sequencer_reset_unknowns, outputs unknown after reset | at most 0 | 0 | once | logic | CI, bench `seq` |
| flow_setup_slack_slow, flow_hold_slack_slow (routed, 5% derate) | at least 0 ns | 0.557 ns, 0.378 ns | slow | routed sequencer | CI, bench `flow` |
| flow_setup_slack_fast, flow_hold_slack_fast (routed, 5% derate) | at least 0 ns | 1.317 ns, 0.126 ns | fast | routed sequencer | CI, bench `flow` |
| flow_route_violations, detailed-route DRC | at most 0 | 0 | once | routed sequencer | CI, bench `flow` |

The drawn core has no DRC error and matches its netlist in LVS (CI, `signoff run signoff/midlos_core.toml`), and the project's own check of the substrate tie distance and wide-metal spacing finds no violation (CI, `make layout-rules`).

The project adds rows of its own for the review findings and the hysteresis option. All are met at every corner that they name.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| hysteresis_function, 13-step staircase after wake-up | at least 13 | 13 at every corner | tt, ss_cold, ff_hot | extracted core, sequencer netlist | CI, bench `staircase` |
| hysteresis_settle, tap error at the next strobe after code 31 to 22 with a gate dump | at most 0.1 mV | 0.0126 mV | ss_cold | schematic | CI, bench `hyst_settle` |
| sequencer_hysteresis_checks | at least 300 | 300 | once | logic | CI, bench `seq` |
| raw_offset_sigma, offset sigma with nocal high | at most 10 mV | 2.539 mV | ss_cold, 30 samples | extracted core | CI, bench `offset` |
| history_shift, crossing after 0.65 V against after 1.0 V | at most 0.2 mV | 0.042 mV | tt | extracted core | CI, bench `history` |
| powerdown_settled, power-down current counted once, settled | at most 0.5 uA | 0.462 uA | ff_hot | extracted core | CI, bench `powerdown` |
| tap_error, all 32 taps against the ideal taps | at most 0.5 mV | 0.351 mV | ss_cold | schematic | CI, bench `string_dc` |
| tap_settling, 47 ns after an input gate at 1.0 V is dumped on the tap | at most 0.1 mV | 0.0321 mV | ss_cold | schematic | CI, bench `tap_settle` |
| phase_nonoverlap, input and store switch pairs | at least 0.05 ns | 0.317 ns | ff_hot | schematic | CI, bench `phase` |
| phase_equalize_width, phi_e | 2 to 4.5 ns | 2.90 to 3.04 ns | every corner | schematic | CI, bench `phase` |
| phase_plate_hold, phi_l falling to the plates opening | at least 0.5 ns | 2.74 ns | ff_hot | schematic | CI, bench `phase` |
| release_false_high and release_follows | 0 ns, a pass | 0 ns, pass | every corner | schematic | CI, bench `out_release` |
| wake_false_high, wake_below_false_high, rewake_false_high, rewake_above_false_high | at most 0 ns | 0 ns | every corner | extracted core | CI, benches `wake`, `wake_below`, `rewake`, `rewake_above` |
| release_strobes rows, strobes from rdy to the release | at least 2 | 2 | every corner | extracted core | CI, benches `wake`, `wake_below`, `rewake`, `rewake_above` |
| rewake_above_wake, enable to the first correct decision after 200 ns of power-down | at most 250 ns | 147.9 ns | ss_cold | extracted core, sequencer RTL | CI, bench `rewake_above` |
| startup_false_high, sd high after either supply ramp | at most 0 ns | 0 ns | every corner | extracted core | CI, bench `startup` |
| dip_tail_restart, tail current after a dip to 0.4 V with en high | at least 10 uA | 12.1 uA | ss_cold | extracted core | CI, bench `startup_dip` |
| dip_false_high, dip_rdy_early, dip_rdy_follows | 0 ns, 0 ns, a pass | 0 ns, 0 ns, pass | every corner | extracted core | CI, bench `startup_dip` |
| dip_rdy_stopped, rdy high on a stopped loop after the dip | at most 25 ns | 7.2 ns | ss_cold | extracted core | CI, bench `startup_dip` |
| nocal_stored_share, planted imbalance stored with nocal high | at most 0.05 | 0.0174 | tt | extracted core | CI, bench `nocal` |
| model_crossing_corners, model crossing at every corner with that corner's parameters | at most 0.2 mV | 0.065 mV | ss_cold | model against the whole slicer (extracted core) | CI, bench `model` |
| model_staircase, staircase on the macro model | at least 13 | 13 at every corner | tt, ss_cold, ff_hot | model and sequencer RTL | CI, bench `model` |
| model_stale_parameters, committed parameters outside their tolerance | at most 0 | 0 at every corner | tt, ss_cold, ff_hot | model bench | CI, bench `model` |
| model_noise, input-referred noise at the model's corners, each at its own temperature | at most 0.5 mV rms | 0.240 mV rms | tt, 27 C | extracted core | CI, bench `noise` |
| wake_mismatch_wrong, wrong released decisions up to 250 ns after enable, 5 mV below and above tap 15, 10 mismatch samples at 1.32 V and at 1.08 V | at most 0 | 0 in 40 of 40 runs | ff_hot | extracted core, every digital pin from kit buffers | CI, bench `wake_mismatch` |
| wake_mismatch_tail, tail current at the release against its end value, same runs | at most 2% | 0.103% | ff_hot, 1.08 V | extracted core | CI, bench `wake_mismatch` |
| wake_tail_settled, tail current at the release against its end value, worst enable phase | at most 2% | 0.278% | ff_hot | extracted core | CI, bench `wake` |
| ready_mismatch_missing, samples whose `rdy` stays low for 1 us after `en`, bias alone with its top-level loads, 40 mismatch samples a corner | at most 0 | 0 in 120 of 120 samples | tt, ss_cold, ff_hot | extracted core in its store phase | CI, bench `ready_mismatch` |
| ready_mismatch_delay, `rdy` after `en`, same samples | at most 140 ns | 59.5 ns | ss_cold | extracted core in its store phase | CI, bench `ready_mismatch` |
| ready_margin, share of the ready detector's pull-up current left once the loop has settled, same samples | at least 0.15 | 0.244 | ss_cold | extracted core in its store phase | CI, bench `ready_mismatch` |

Two planted circuit faults (a reversed decode order in the string, caught by tap_error, and a 13 um channel in the `sd` driver, caught by delay), one logic fault (the sequencer's count compared with 33 instead of 32, caught by the sequencer bench with 15 failures) and one layout fault (a plate tied to the wrong net, caught by LVS) are caught in the same run.

The CI run took 23.7 minutes of wall time on 8 cores (09:55:18 to 10:19:02 UTC), and its 314 bench runs 170.1 CPU-minutes, within the budget of 200 (the table by bench is in [doc/verification.rst](doc/verification.rst)). The longest run was `whole` at tt with 9.5 CPU-minutes and 10.8 minutes of wall time, within the 15 minutes allowed to one run. The machine of this run is faster than the one of the run at 898eb40 (322.6 CPU-minutes, 45.7 minutes): `whole`, `offset` and `staircase`, whose decks neither release changed, took 0.51 to 0.58 times their CPU there. The run before it, at 6168ff0, was green too but judged the new ready rows at tt alone (doc/failures.rst).

### This release

This release gives the bias's ready detector a margin against mismatch: its resistor is 2.9 times the loop's and its pull-up XM6 is 1 um by 2 um, so once the loop has settled the pull-down sinks about 0.70 of the pull-up's current, and `rdy` rises in every one of the 40 mismatch samples at each corner and crossing. Bench `ready_mismatch` runs the bias alone with its top-level loads, 40 fixed-seed mismatch samples at each corner, and rows ready_mismatch_missing, ready_mismatch_delay and ready_margin hold the result; doc/failures.rst tells the fault that it mends. Against the CI run at 898eb40 these figures moved:

| Figure | Before | Now | Why |
|---|---|---|---|
| wake at tt, ss_cold, ff_hot | 145.57, 172.81, 139.13 ns | 145.57, 154.82, 133.14 ns | `rdy` comes earlier, so at ss_cold and ff_hot the worst phase waits for an earlier strobe |
| `rdy` after `en`, wake bench, tt, ss_cold, ff_hot | 47.9, 71.5, 37.4 ns | 42.9, 54.4, 36.1 ns | the detector trips with more margin, so `detect` rises faster |
| release after `en`, worst phase, tt, ss_cold, ff_hot | 144.4, 170.6, 138.3 ns | 144.4, 152.6, 132.3 ns | as for wake |
| rewake_above_wake at tt, ss_cold, ff_hot | 146.72, 147.90, 96.23 ns | 96.73, 147.90, 96.23 ns | at tt `rdy` now comes before the strobe that it missed |
| wake_tail_settled at tt, ss_cold, ff_hot | 0.021, 0.142, 0.040% | 0.132, 0.087, 0.278% | the release follows `rdy` by the same two strobes, and `rdy` comes earlier |
| wake_mismatch_tail, worst run | 0.029% | 0.103% | as for wake_tail_settled |
| supply_current at tt | 54.96 uA | 54.73 uA | XM6 of twice the length carries a little less than half the loop current |
| `rdy` on the 10 us supply ramp at tt (bench `startup`) | 5.41 us (0.65 V) | 4.57 us (0.55 V) | the detector trips at a lower supply |
| dip_rdy_stopped at tt | 4.15 ns | 4.18 ns | the new detector |
| offset_sigma at tt, ss_cold, ff_hot | 0.855, 0.751, 1.012 mV | 0.852, 0.751, 1.013 mV | the bias's devices draw other mismatch in the samples |
| raw_offset_sigma at tt, ss_cold, ff_hot | 2.495, 2.539, 2.484 mV | 2.493, 2.539, 2.476 mV | as for offset_sigma |
| model wake_ns and rdy_ns at tt, ss_cold, ff_hot | 149.5, 174.1, 138.6 and 47.8, 71.3, 37.3 ns | 144.5, 157.0, 137.4 and 42.8, 54.3, 36.1 ns | parameter files from `signoff sim` of model, offset and noise on 2ddc4e3 |
| model_crossing at tt | 0.040 mV | 0.023 mV | the committed files of this release |

Bench `startup` carries 20 fF on the enable route, without which its 10 us ramp at ff_hot stops with the time step too small at `en`.

To keep CI's CPU down, bench `startup` runs Gear at its default tolerance (257 s of CPU at tt against 450 s, same figures), and bench `wake` leaves the sequencer out: with `test` low and `hyst` 00 it passes `code_pin` through gates, and nine co-simulated copies in one transient took 867 s at tt against 60 s for one.

Records outside CI:

| Record | Result | Run |
|---|---|---|
| clock | the macro accepts 40% to 60% duty with 0.5 ns edges and a 50% clock with 2 ns edges: 12 of 12 and 13 of 13 at tt, ss_cold and ff_hot, with the pattern and the staircase still in one bench; not run again after the split | `make clock-record STEP_BASE=` the CI run of eb1643f |
| time step | every timing figure of `whole`, `staircase`, `delay`, `wake`, `out_release`, `phase`, `offset` and `model` unchanged at half the step at tt, ss_cold and ff_hot (63 of 63, the model's crossings within one 0.05 mV resolution step; datasheet, Clock and time step), on the bias of two releases ago | `make step-record STEP_BASE=` the CI run at 91308fc |
| time step, wake bench of this release | 13 of 15 figures unchanged at half the step at tt, ss_cold and ff_hot (wake 154.82 and 154.76 ns at ss_cold); at tt the phase whose `rdy` comes 1.3 ns before a strobe misses it at 0.2 ns and takes it at 0.1 ns, so wake reads 145.57 and 139.63 ns there (datasheet, Clock and time step) | `python3 -m midlos.records step --bench wake --base` the CI run at efbaf59 |
| time step, ready bench of this release | `rdy` delay and samples without `rdy` unchanged at half the step at tt, ss_cold and ff_hot, mismatch off (6 of 6; 54.25 and 54.24 ns at ss_cold) | `python3 -m midlos.records step --bench ready_mismatch` on 2ddc4e3 |
| wake at the seven crossings of the ranges | worst of the nine enable phases 139.4 to 154.8 ns (ss_bcs_low_cold), `rdy` 38.1 to 51.4 ns after `en`, tail at the release within 0.46% of its end value, no early high | `signoff sim crossings/midlos_crossings.toml wake` on c248150 |
| ready flag at the seven crossings, 40 mismatch samples each | `rdy` in all 280 samples, 35.2 to 56.0 ns after `en` (ss_bcs_low_cold), margins 0.241 to 0.378 | `signoff sim crossings/midlos_crossings.toml ready_mismatch` on c248150, as `make crossings-ready` runs it |
| offset, 200 samples at tt | offset_sigma 0.910 mV (95% interval 0.829 to 1.009 mV), raw_offset_sigma 2.500 mV (2.276 to 2.772 mV) | `make offset-200` on the netlists and offset bench of eb1643f |

## Set-up and use

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with the kit's OSDI models, KLayout, Magic and Netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, Python 3 with `venv`, and `signoff`, the sign-off tool that judges the project. `signoff` is an installed command, not part of this repository, and CI ran signoff 1.6c (`.ci/run` prints the version it finds). Only a verdict of SIGNOFF PASS is signed off. A row that is not met or a part that is not built is listed in [signoff/pending](signoff/pending), and the verdict is then SIGNOFF OPEN. The pending list is empty in this release.

On a fresh machine these two commands do all set-up (each makes the Python environment in `build/venv` from requirements.txt, which pins numpy, scipy, matplotlib, pytest and gdstk to the versions that CI ran):

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make whole` | runs the whole-circuit benches at typical, `whole` and `staircase` side by side, and prints the 12 counted decisions and the 13 steps of the hysteresis staircase | 10.4 minutes on a fresh clone of efbaf59 with an empty HOME (624 s, of which about a minute builds the core's GDS and the sequencer's netlist) |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/` | 23.7 minutes in the CI run at efbaf59 |

The sign-off tool prints nothing while its benches run. `make whole` says how long they take before it starts them, and `make test` shows `signoff run` working for about 22 minutes after the unit tests on this release's CI machine.

CI runs `.ci/run`, which installs what is missing, calls `make test` and prints the CPU time of every bench run with their total. Both commands also build the sequencer's transistor netlist (`make seq-netlist`, through the stock OpenROAD flow's synthesis under `FLOW_HOME`, default /opt/orfs/flow, and Yosys), and the tests need Icarus Verilog. Other targets:

| Target | What it does |
|---|---|
| `make gds`, `make layout-rules`, `make layout-png` | draws the core's GDS into build/gds, runs the substrate tie and wide-metal check on it, and draws the layout picture in doc/ |
| `make seq-netlist` | writes build/seq/midlos_seq.spice, the synthesised sequencer in the kit's standard cells |
| `make seq-cosim` | builds the sequencer's Icarus image in build/seq for the co-simulated re-wake bench `rewake_above` |
| `make crossings` | each block's shortest bench and the whole-circuit benches at the seven crossings of the ranges, outside CI |
| `make crossings-ready` | bench `ready_mismatch` with 40 mismatch samples at each of the seven crossings, outside CI |
| `make model-records` | the model's threshold at all 32 codes and its probability of a one with seeded input noise, outside CI (`MODEL_RUN`, `NOISE_VALUES`) |
| `make delay-sweep` | delay against overdrive at tt, ss_cold and ff_hot, outside CI |
| `make model-parameters` | writes model/parameters/CORNER.txt for tt, ss_cold and ff_hot from a sign-off run (`RUN`, default build/signoff/midlos) |
| `make offset-200` | the offset bench with 200 samples at tt on the extracted core, and both sigmas with their 95% confidence intervals, outside CI |
| `make step-record`, `make clock-record` | each timing bench at its step and at half of it, and the whole-circuit benches with a 40/60 and a 60/40 clock and with 2 ns edges, at tt, ss_cold and ff_hot, outside CI (`STEP_BASE` names a sign-off run that stands for the runs at the step and with the benches' clock) |
| `make hysteresis-ramp` | a slow ramp of `vin` up and down across code 15 with `hyst` 10 at tt, and doc/hysteresis.png, outside CI |
| `make datasheet-tables`, `make plots` | the datasheet's rows table and curves from a sign-off run (`RUN`, `RUN_NAME`) |
| `make tables`, `make latch-mismatch` | the gm/ID, switch and delay tables, and the latch-alone mismatch run |

`python3 ip/midlos_string.py` types out the regular string netlist.

## Ports

| Port | Dir | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | supply of the six analog blocks |
| vddd | supply | equal to vdd | supply of the test sequencer's standard cells |
| vin | in | 0.65 to 1.0 V | TIA peak-detector output, 5 kOhm source |
| refh, refl | in | 0.764 V, 0.700 V | reference pair; tap k is refl + k (refh - refl)/32 |
| clk | in | 20 MHz | decision clock; the latch strobes on the rising edge |
| en | in | CMOS | enable; low is power-down |
| code_pin[4:0] | in | CMOS | threshold code in normal mode, code_pin[4] is the MSB |
| test | in | CMOS, static | test mode: the sequencer steps the code and sends the 50% code on so |
| nocal | in | CMOS, static | skips the offset store so that the raw offset can be screened |
| hyst[1:0] | in | CMOS, static | hysteresis below the assert threshold while `sd` is high: 00 none, 01 2 mV, 10 4 mV, 11 3 dB |
| sd | out | CMOS | signal-detect bit, high when vin is above the selected tap; low until released |
| rdy | out | CMOS | bias ready flag |
| so | out | CMOS | serial result of the test mode, low outside it |

The analog top level `midlos_slicer` takes its code from the test sequencer `midlos_seq`, which passes `code_pin` through while `test` is low and lowers it to the deassert code while `sd` is high when `hyst` is not 00.

## Operation

The clock is buffered once, gated by `en`, and split into five phases. At the rising edge `phi_l` strobes the StrongARM latch on the amplified input. About 2 ns later `phi_a` disconnects `vin`, both preamplifier inputs are tied to the tap (`phi_c2`), the latch-side plates are tied to `vcml` (`phi_c1`), and `phi_e` shorts the preamplifier outputs for about 3 ns, so the store starts from zero whatever the last input was. At the falling edge the latch resets while the plates are still held, then `phi_c1` opens, then `phi_c2`, and `phi_a` reconnects `vin` last. The low half amplifies.

With `nocal` high, `phi_e` stays closed from `phi_c2` rising until after `phi_c1` has opened, so the plates store zero and the raw offset reaches the latch.

With `hyst` at 01, 10 or 11, the sequencer gives the string a lower code (code - 1, code - 2, or min(round(0.708 x code), code - 1) for 3 dB, never below 0) while `sd` is high, so `sd` falls only below the lower tap. A flag that is cleared in reset and while `test` is high, and armed at a rising edge that sees `sd` low in normal mode, keeps a `sd` left high by test mode from holding the lower code. The hysteresis is off while `test` is high, and its width is the difference of two taps of the same string.

At enable the bias starts through its start-up path, about 1 uA into the loop's NMOS diode until the loop's PMOS side conducts, `vcml` is precharged, and `rdy` rises once the ready detector's pull-up, a copy of half the loop current, outruns its pull-down, which once the loop has settled sinks about 0.70 of that current, so about 0.30 is left against mismatch (0.244 in the worst of 120 samples). `rdy` then rises when the tail current is at 89 to 102% of its settled value at the three corners with mismatch off, 36 to 54 ns after `en` (bench `wake`). The release two strobes later falls on a tail current within 0.28% of its end value. `en` low or `rdy` low clears both ready flip-flops, and the SR latch stays cleared until the second flip-flop is set. `sd` is taken from the latch, so no decision made before the release reaches the pin.

## Simulating the macro

model/midlos.sv is the model of the macro for a customer's simulation. Module `midlos` has the macro's ports without the supplies, with `vin`, `refh` and `refl` as `real` and the rest as logic. It contains the slicer's real-number model `midlos_model` (model/midlos_model.sv) and the test sequencer `midlos_seq` (rtl/midlos_seq.sv), so the code, the hysteresis and the test mode behave as the sequencer's own RTL does.

The model reads the parameters of one corner from the file given by `+midlos_model=FILE`. model/parameters holds one file for each corner (tt.txt, ss_cold.txt, ff_hot.txt).

```systemverilog
midlos lane (.vin(vin), .refh(refh), .refl(refl), .clk(clk), .en(en), .nocal(1'b0),
             .test(1'b0), .hyst(2'b10), .code_pin(5'd15), .sd(sd), .rdy(rdy), .so(so));
```

```
iverilog -g2012 -o tb.vvp model/midlos_model.sv model/midlos.sv rtl/midlos_seq.sv tb.sv
vvp -n tb.vvp +midlos_model=model/parameters/tt.txt
```

Each instance draws its own residual offset, and the raw offset that applies while `nocal` is high, from the corner's mean and sigma. The draw is seeded from the instance's path, so two instances differ and a rerun repeats. Parameter `SEED` fixes the draw of one instance, and `+midlos_seed=N` draws another set for every instance. For a nominal instance, set both sigmas to 0 in a copy of the file.

## Files

| Path | Contents |
|---|---|
| rtl/ | the test sequencer `midlos_seq` in synthesisable SystemVerilog, and its wrappers with one input and one output vector for the co-simulation |
| model/ | the real-number model of the slicer `midlos_model`, the macro model `midlos` that adds the sequencer, their Icarus testbenches, and the generated parameter file of each corner under model/parameters |
| flow/ | the sequencer's settings for the kit's stock OpenROAD flow (config.mk, SDC, track and routing scripts, the timing script) |
| ip/ | one block a file: `midlos_preamp`, `midlos_latch`, `midlos_core`, `midlos_string` (typed out by `midlos_string.py`), `midlos_phase`, `midlos_bias`, `midlos_out` and the top level `midlos_slicer` |
| benches/ | plain ngspice decks, the kit cells at the co-simulation's bridges (benches/cosim), the script that prints each run's CPU time, and the sequencer's Icarus testbenches (`seq_tb.sv`, `seq_reset_tb.sv`); `offset` and `nocal` are the Python command bench `midlos.offset`, and `history`, `model`, `seq` and `flow` are `midlos.history`, `midlos.model`, `midlos.seq` and `midlos.flow` |
| midlos/ | Python: gm/ID tables (`gmid`), offset search (`offset`, `search`), the whole slicer's crossing (`crossing`), wake and noise evaluation, waveform reading, confidence of a sigma (`stats`), the substrate tie and wide-metal check (`layout_rules`), the model bench and its records (`model`, `model_records`), the sequencer's benches, flow and netlist (`seq`, `flow`, `netlist`), datasheet tables and plots (`datasheet`, `plots`), the threshold history bench (`history`), the model's parameter files and their comparison with a run (`model_parameters`, `model_sigmas`), the step and clock records (`records`) and the CPU and wall time of each bench in a run (`bench_times`) |
| midlos/tables/ | generated gm/ID, switch and delay tables |
| layout/ | the gdstk script that draws `midlos_core` from the kit's PCells, and the picture script |
| signoff/ | the sign-off configurations of the slicer and of the drawn core, the copied locked limits and the pending list |
| crossings/ | the configuration that adds the crossing corners, run by `make crossings` |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| plots/ | the configuration of benches that only draw datasheet plots, outside CI |
| records/ | the configuration of the step and clock records, which lets each run take four times its limit, outside CI |
| doc/ | datasheet, verification and CI time, design review table, design failures and plots |
