Design review
=============

The plan was reviewed before any circuit was drawn, a second review of the
plan and the specification followed, and a third review took the mismatch
and drawn-core sections before they were built. Every finding that held is
listed here with its fix and the run that shows the fix holds. Runs are
benches of ``signoff/promixcal.toml`` unless named otherwise, and since the
core is drawn every bench simulates its reduced extraction. Every finding
has its covering run in CI. The first three reviews' runs were those of
2026-12-20 on commit 7465ede, before the package; the figures of the
package review's rows come from the sign-off run of 2026-12-21 named in the
README, with the LNA and the core extracted and every configuration at
SIGNOFF PASS. ``signoff/pending`` holds one row, the LO pad diodes, whose
reason is the simulator's (see finding 17). Figures in the failing-case
column are the reviews' own hand estimates.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 1
     - Trim range at ss_cold with a strong-inversion reference. The step
       follows 1/(mobility R), falls to about 1.3 mV and leaves a range under
       90 mV.
     - serious
     - The bias is a beta multiplier with its pair in weak inversion and its
       resistor in the same poly as R_L, so I_u R_L follows absolute
       temperature alone.
     - trim at every corner (trim_step, trim_range_positive,
       trim_range_negative)
   * - 2
     - en held high while the supply ramps. The logic starts from a random
       state, or searches at 0.9 V and holds an end code.
     - serious
     - The logic reset is not (en and bias_ready), released through two
       flops. bias_ready rises only once the reference has settled and the
       supply is above a trip point (see case 2 of the second review).
     - whole (1 us ramp, en high), startup (both ramps, when bias_ready
       rises and at what supply); sar_reset (unknown inputs with en high and
       bias_ready low, logic_reset) and sar_bench (bias_ready late and
       dropping during a search, logic_bench)
   * - 3
     - Trim cells as single W-scaled devices. Narrow-width effects make the
       major-carry step 1.3 to 2.2 times the mean.
     - serious
     - Cell k is 2^k copies of one unit device, set by m and mult together.
     - trim at every corner; bit weights per mismatch sample in
       model_offset
   * - 4
     - Comparator offset counted only the input pair. Minimum-size latch
       pairs add about 2 mV sigma.
     - serious
     - Input pair of 150 um2 or more at L 0.5 um or more, latch pairs of
       8 um2 or more at L 0.5 um or more.
     - model_offset, comparator offset alone in each sample
       (offset_after_trim_mismatch, comparator_offset_sigma)
   * - 5
     - Gain 20 to 25 dB above the plan's budget. The quad cuts off near
       -40 dBm and conv would measure a compressed gain.
     - serious
     - Gain set down by a larger Ls with Cex, a step-down secondary and R_L.
       Benches use -50 dBm.
     - conv at every corner; the model's compression curve checked against
       the chain at -30 dBm at every corner (model, input_p1db_stretch); the
       chain from -50 to -10 dBm at tt (``make compression``, outside CI,
       ``doc/records.md``)
   * - 6
     - A sign-only search keeps a code on one side of zero, so the residual
       reaches a whole step.
     - minor
     - A half-step cell is steered while cmp_en is high, so each decision
       lies half a step from the kept code.
     - cal at every corner (offset_after_trim), with a planted offset of
       each sign
   * - 7
     - Headroom judged at ss_cold only, while I R drops peak at ss_hot.
     - minor
     - R_L drop at most 0.40 V and R_D drop at most 0.55 V at typical.
     - cal and trim at ss_hot and ss_cold
   * - 8
     - Off-chip Lg at Q 30 costs 0.7 to 0.9 dB of noise figure.
     - minor
     - Lg booked at 1.0 dB, typical target 3.5 dB.
     - lna_noise at every corner
   * - 9
     - CI time of the mismatch run and the planted faults.
     - minor
     - Bit weights by .op, one short LO transient a sample, each sample its
       own job.
     - CI wall time printed by ``.ci/run`` and kept in the README
   * - 10
     - A 64-step swing must settle to a quarter step within 50 ns.
     - minor
     - Dominant IF time constant under 7 ns at typical.
     - cal at every corner (calibration_time, offset_after_trim)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 1
     - cal started from a near-zero offset, so a calibration loop with
       swapped trim bits would still end near 1 mV.
     - serious
     - cal plants an offset of about 50 mV (40 to 60 mV over the corners)
       with unequal kit resistors from if_p and if_n to ground, and cal_neg
       plants the other sign.
     - cal and cal_neg at every corner (offset_after_trim,
       offset_after_trim_negative, calibration_time,
       calibration_time_negative). Two one-off cal runs at tt outside CI
       (2026-12-20, schematic), with trim[5:0] reversed between the logic
       and the DAC in a copy, showed the case: with equal resistors cal
       read 1.04 mV and passed, with the planted offset 15.5 mV and failed.
   * - 2
     - With en high through a 100 us ramp, bias_ready at 1.1 V lets the
       search run on a starved IF chain and hold a wrong code.
     - serious
     - bias_ready also waits for the supply to pass a trip point below
       1.62 V at every corner.
     - startup at every corner: supply at which bias_ready rises on the
       100 us ramp (bias_ready_supply, at most 1.6 V), and the offset at
       full supply after the search that the ramp started, LO off
       (offset_after_ramp)

Review of the mismatch and drawn-core plan
------------------------------------------

Figures in the covering-run column come from the sign-off runs named in the
README's results section, with the core extracted, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 11
     - frontend.spice passed ``wire={wire}`` to the core. An extracted core
       has no parameters, so every bench would stop at once.
     - serious
     - The core instance passes no parameter, and the drawn blocks lost
       their wire loads.
     - every bench of ``signoff/promixcal.toml`` and
       ``signoff/crossings.toml``, on the reduced extraction of the core
   * - 12
     - Magic extracts every finger and copy, about 1,000 devices, which
       would slow every transient five to seven times.
     - serious
     - ``promixcal/reduce.py`` merges parallel transistors into one
       instance with m and mult both set to their count (991 devices into
       154 instances) and keeps every capacitor. Resistors and MIMs stay one
       a line, because the kit's width-named resistors drop m.
     - ``signoff/core.toml`` (the core's extracted key: LVS match and
       capacitance kept); the CPU minutes of each bench in the README
   * - 13
     - A mismatch draw belongs to a device's place in the expanded
       netlist, so figures from separate decks come from different dies.
     - serious
     - model_offset runs one ngspice session a die (bit weights by .op, the
       100 ns LO transient, the comparator ramped both ways with the IF
       forced, .noise), and the model's search takes the output at each
       code that it tries from an .op in that session.
     - model_offset over 30 samples (offset_after_trim_mismatch,
       comparator_offset_sigma, offset_before_trim_in_range)
   * - 14
     - One C_F put its bottom plate on mix_n only, and the quad's end
       dummies shared the switches' diffusion.
     - minor
     - C_F is two MIMs connected anti-parallel, and the quad's dummies sit
       on their own diffusion tied to vss.
     - LVS of the core; offset before trim on the extracted core (trim)
   * - 15
     - The port list of the drawn core left out clk and wrote trim[6:0].
     - minor
     - The core's pins carry core.spice's names, clk among them.
     - LVS of the core (``signoff/core.toml``)
   * - 16
     - R_L drawn as unit strips against a one-strip schematic, which
       simulates each strip's heads wrong.
     - minor
     - R_L is four strips of w 2.85 l 11.02, two a side in parallel, each a
       line of quad.spice (699 ohm a side at tt, heads included).
     - trim and cal at ss_hot on the extracted core

Crossed corners
---------------

The locked corners move the passives with the transistors. Every bench ran
once, outside CI, at nine crossings that the specification's ranges allow
(``signoff/crossings.toml``, ``make crossings``, extracted core); the table
with every figure is ``doc/crossings.md``. Two cases failed or came close
while the core was being drawn, and both stay as rows that CI runs at the
crossings.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix
     - Covering run
   * - Noise figure less than 1 dB inside its limit at ff_hot_high (4.04 dB)
       and at the locked ss_hot (4.24 dB), schematic, with the primary
       tuned on the skirt by 2 pF.
     - Primary retuned by 2.4 pF and M1 set to 4.5 mA
       (``doc/failures/noise-margin-hot.md``).
     - lna_noise at the nine crossings (lna_noise_figure_crossed, worst
       3.79 dB at ff_hot_high) and at the locked corners (worst 3.94 dB at
       ss_hot); lna_sp (s11_crossed, worst -14.6 dB); conv over the
       crossings 21.0 to 28.4 dB (``doc/crossings.md``).
   * - At fs, 85 C, 1.62 V with low passives, cal kept the neighbour code and
       left 2.24 mV with a 2.28 mV step: the comparator read its own
       kickback as input, not a slow decision.
     - Comparator tail weakened to W 0.5, then 1.8 pF MIMs at the IF outputs
       on the drawn core (``doc/failures/comparator-kickback.md``).
     - cal at fs_hot_low (offset_after_trim_slow_nmos, 0.41 mV against
       1.25 mV); comparator for 0.5 mV from both previous states at the four
       locked corners (comparator_decision, at most 17.3 ns) and the nine
       crossings (comparator_decision_crossed, at most 17.3 ns).

The figures in the covering-run column are from CI's sign-off run and the
crossing sweep of 2026-12-20 named in the README, on the extracted core.

Model, logic and records
------------------------

The model, the logic's benches and flow, and the longer records were built
after the third review. The cases below were found while they were built,
each by the run named, and hold as stated.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Case
     - Fix
     - Covering run
   * - The model's quad stage came from a short run of the LNA, transformer
       and core with the tone and the LO running, so the model's gain at
       -50 dBm repeated a run of the chain and agreed within 0.05 dB by
       construction.
     - The quad stage comes from a run of the core alone, driven by an RF
       current with the LO running
       (``doc/failures/model-quad-current-drive.md``).
     - model at every corner (model_agreement, 0.24 to 0.79 dB);
       model_conversion_gain with the planted winding fault
   * - A gain that never falls 1 dB within the model's RF levels stopped the
       model bench, so a fault that drops the gain would crash the bench
       instead of failing a row.
     - The compression point is printed at the highest level, the bound that
       the stretch row can judge, with a note in the bench's log.
     - the secondary-winding fault, run on a copy at tt (model bench exits 0,
       model_conversion_gain fails)
   * - ``rtl/sar.sv`` clears its registers on a falling edge of
       (en and bias_ready) in simulation, so en held low from time zero
       with no edge leaves the outputs unknown until the first search. A
       synthesised flop with an asynchronous clear acts on the level.
     - None in the RTL. The benches start en unknown and drop it.
     - sar_reset (logic_reset); whole and startup, where bias_ready starts
       low
   * - ``if (!cmp)`` reads an unknown cmp as a kept bit, so an unknown
       comparator output at the first trial would go unseen in Icarus.
     - None: the comparator's SR latch gives a known level in the circuit.
       The reset test releases the search while cmp is unknown and counts
       unknown outputs.
     - sar_reset; sar_bench checks the decision read at each edge
   * - The comparator's fine ramp in model_offset spanned 0.6 mV about the
       coarse estimate, and seed 71 of the 100-seed record fell outside it,
       so the die gave no figure.
     - The fine ramp spans 1.0 mV each side at the same 0.1 mV a decision
       (``doc/failures/comparator-ramp-window.md``).
     - model_offset over 30 seeds in CI; ``make mismatch-100``
       (``doc/records.md``)
   * - The flow's DRC check read 225 false faults after the final step's
       parasitic extraction.
     - The check runs before the extraction
       (``doc/failures/flow-drc-after-extraction.md``).
     - sar_flow (logic_route_violations)

Review of the built circuit with its package
--------------------------------------------

After every row was met, a review put the built circuit where silicon puts
it: behind a pad, ESD diodes and bondwires, with a supply that is not ideal.
Its failing cases are hand estimates and short edited copies of lna_sp and
lna_noise. The fixes follow the plan's section Beyond the specification,
and no limit was eased. Figures in the covering-run column are from the
sign-off runs named in the README's results section, with the LNA and the
core extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 17
     - rf_in was a bare node with no pad and no ESD, and Cin's bottom plate
       sat on M1's gate. A 250 fF pad took S11 at ss_hot to -6.4 dB and the
       noise figure to 5.35 dB, and 5 pF of Cin against about 0.7 pF at the
       gate would put most of an ESD pulse on M1's oxide.
     - serious
     - rf_in, lo_p and lo_n are pads with a pd2nw diode to vdd and a pw2nd
       diode from vss, each 72 um of junction edge for 0.67 A (1 kV HBM),
       with the hand calculation beside them in ``lna.spice`` and
       ``lo_pads.spice``. Cin turns its bottom plate to the pad, the
       fixture puts 100 fF of pad on rf_in, and the match is retuned for
       them: Ls 2.0 nH, Cex 75 fF, Lg 8.35 nH
       (``doc/failures/lna-package-match.md``,
       ``doc/failures/lna-drawn-match.md``). The LO pad diodes are drawn
       and signed off in their own cell; the front end's transients run
       without them (``signoff/pending``, row lo_pad_diodes).
     - lna_sp and lna_noise at every locked corner (s11, lna_noise_figure)
       and crossing (s11_crossed, lna_noise_figure_crossed), with the
       fixture and the extracted LNA: S11 at most -11.07 dB and noise figure at most 3.31 dB over the four corners and nine crossings. lna_alone_s11 of
       ``signoff/lna.toml`` at the four corners; lo_pad_loading of
       ``signoff/lo_pads.toml``
   * - 18
     - vss was ideal inside the LNA's degeneration loop, so ground
       inductance added to Ls unseen: 0.5 nH took S11 at ff_cold to
       -7.25 dB.
     - serious
     - ``benches/fixtures.spice`` holds the package once: 100 fF of pad and
       one 1 nH, 0.1 ohm bondwire on rf_in, lo_p and lo_n, three in
       parallel on vdd and on vss. Every bench of every configuration uses
       it, the model's decks and core_trim among them, with sources and
       loads on the board side and the logic's inputs on the die's vss
       (``doc/failures/package-logic-ground.md``). Ls is retuned with it.
     - every bench; lna_sp and lna_noise as above; conv at every corner
       (21.4 to 25.9 dB over the corners and crossings)
   * - 19
     - No decoupling: with 1 nH on vdd the chip's supply carried 0.79 of the
       source's open-circuit RF voltage.
     - serious
     - 50 pF of MOS decoupling from vdd to vss beside M1 and the primary,
       and 50 pF more behind 4.2 ohm of poly that damps the rails' 830 MHz
       resonance with the bondwires, which had made the LNA unstable
       (``doc/failures/lna-supply-resonance.md``). A project row holds the
       LNA with its package unconditionally stable.
     - LVS of ``signoff/lna.toml`` (the decoupling drawn);
       lna_stability at every locked corner (mu at least 1 from 0.1 to
       20 GHz, least mu 1.254); conv with the package
   * - 20
     - The comparator's offset and decision time were measured with its
       inputs forced through 2 ohm, which hides the kickback that the IF
       amplifier's output resistance and capacitance turn into a
       differential error.
     - minor
     - Both are measured as the IF amplifier drives the comparator: a
       current into the mix nodes sets the IF output, in the comparator
       bench as levels and in model_offset as slow ramps of both
       directions. The datasheet states the IF load balance that the
       offset figures assume.
     - comparator at every locked corner and crossing (comparator_decision,
       comparator_decision_crossed: at most 17.4 ns at the corners and 17.4 ns at the crossings); model_offset over 30 seeds
       (comparator_offset_sigma: 0.31 mV)
   * - 24
     - M1 and its cascode stacked on an uncontacted middle diffusion would
       give 30 separate mid nets, which fail LVS against ``lna.spice`` and
       keep 60 instances in the reduction where the schematic has 2.
     - serious
     - ``layout/lna.py`` contacts the shared middle diffusion and straps it
       into the one mid net, and ``promixcal/reduce.py`` serves the LNA as
       it serves the core.
     - LVS of ``signoff/lna.toml``; the reduction keeps 45 instances, one a line as in the schematic's 19 lines with their 28 parallel strips, from Magic's 578 devices; CI's
       CPU minutes in the README
   * - 25
     - With en high through a 10 ns ramp at ff_hot_low, bias_ready rose with
       the DAC at 70 % and the search kept -49.
     - serious
     - A DAC line check holds bias_ready until the DAC is within 1/8.
     - ramp_cal, four ramp starts

The same review named two gaps that are no fault of the built circuit. The
20 MHz clock's 122nd harmonic, 2.440 GHz, is the image of the 2.445 GHz LO
and converts to 5 MHz while the clock runs after done. The logic needs no
clock after done, and clock_stop (``make clock-stop``, ``doc/records.md``)
leaves the same code (-25) and offset (0.68 mV) at tt as the same run with the clock running on. The chain's noise figure is the subject of the plan's section
The chain's noise.
