Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
read only the specification and the plan. Each finding below was worked as a
concrete failing case. The table gives the fix taken and the test or run that
covers it. Findings S1 and S2 came from a second reading of the plan. Findings M1 to M3 came from the work on the Verilog-A model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M1 fed 1:110 from 50 uA needs a replica of about 1.8 um by 0.13 um.
       With the kit's threshold mismatch the M1 current has a sigma of 6.5 to
       10 %, so 20 samples rarely all stay within 10 %.
     - serious
     - A long-channel 1:10 pre-mirror raises the reference to about 0.5 mA,
       which drives an M1 replica of at least 2.5 um^2 built from repeated
       instances of M1's finger. The step up is a PMOS mirror on vdd1 that
       sources the replica directly, since an NMOS pre-mirror would need a
       second 0.5 mA branch to turn its current round. The bias draws
       0.78 mA at tt against 0.6 mA allocated, within the 12 mW limit.
     - ``mirror`` row, 20 fixed-seed samples
   * - R2
     - The Q = 10 inductors cost 2.5 to 3.2 dB of noise figure at 6.5 GHz in
       a textbook 0.5 dB ladder, so ss_hot reaches 5.7 to 6.3 dB.
     - serious
     - The input network is fitted numerically with the bond wire, the pad
       and every series resistance inside it. The noise and gain budgets
       carry the passive loss.
     - ``noise`` and ``gain`` rows at ss_hot
   * - R3
     - Equation 38 of the chapter (A g3 >= b/g2) needs A >= 0.5 at 0.2 dB
       ripple, while textbook noise parameters give about 0.3, so Cs2 alone
       would have to be negative.
     - serious
     - Cs2 stays the series element at its fitted value, and a gate-source
       MIM capacitor Cex makes up the ladder's capacitance with M1 at its
       noise-optimal width where the condition fails.
     - ``make size`` prints both sides; the branch taken is stated in the
       README
   * - R4
     - rdy fixed at the twelfth edge rises before the amplifier has settled
       when tpre is 4 cycles.
     - serious
     - rdy rises seven cycles after pre falls (72 to 96 ns for 1 to 4
       cycles).
     - ``wake`` rows at tpre 1 and 4; the RTL bench checks the table
   * - R5
     - A stacked cascode mirror puts the iref pin at two gate-source
       voltages, above the 1.08 V supply at ss_cold.
     - serious
     - Wide-swing cascode mirror, with the cascode gates biased from their
       own branch.
     - ``ac`` bench prints the iref pin headroom; ``gain`` row at ss_cold
   * - R6
     - The ladder alone varies by 34 to 47 ps of group delay at 0.5 dB
       ripple with the bond wire, against 25 ps budgeted.
     - minor
     - Ripple of 0.2 dB or less, the numerical fit, and a ladder allocation
       of 35 ps.
     - ``gd`` row
   * - R7
     - S11 with the bond wire outside the sizing equations is -7.5 dB at
       ff_hot.
     - minor
     - The fit includes the bond wire.
     - ``s11`` row
   * - R8
     - The kit clock gate switches internally while gated, about 1.7 uA at
       124.8 MHz and 1.32 V, over the sequencer's power-down share.
     - minor
     - 3 uA budgeted for the sequencer, nothing ahead of the clock gate, clk
       driven from a bench buffer on its own supply.
     - ``powerdown`` row
   * - R9
     - About 100 to 115 CPU minutes of benches with the faults is far over
       the CI aim if run one at a time.
     - minor
     - Each transient keeps its 8 GHz tone to the measurement windows and
       the clock stops after rdy. signoff runs benches side by side.
     - the CI log's run times
   * - S1
     - In .noise the 50 ohm source sits at the corner's temperature, so the
       ratio of total to source noise reads 5.5 dB at ss_hot where the
       figure referred to 290 K is 6.2 dB.
     - serious
     - The noise figure extractor refers the source's noise to 290 K:
       F = 1 + (total - source) / (source at 290 K), with the circuit left at
       the corner's temperature.
     - extractor test at 85 C with a known answer; ``nf`` row
   * - S2
     - The two-bit tpre port had no defined code, and a bench that drives
       the low two bits of 4 tests 1 cycle twice.
     - serious
     - Code 00, 01, 10, 11 gives 1, 2, 3, 4 cycles. The wake bench converts
       the row's cycle count to the code and measures the precharge length
       in cycles.
     - RTL bench over all four codes; own row ``precharge_cycles`` at tpre
       1 and 4 on the ``wake`` bench

Review of the first cut
-----------------------

The first whole circuit was reviewed from its netlists, operating points and
wake waveforms, one bench at one corner. Findings V1 to V7 came from that
review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - M1 to M4 ran on the kit's low-frequency calibration. On the RF
       calibration the figures depend on how the devices are written: at
       ss_hot 19.56 dB and 4.00 dB as the extraction writes them, 15.04 dB
       and 5.25 dB as 8-finger instances with the pre-layout estimate.
     - serious
     - M1 to M3 are written one finger an instance with ``rfmode=1`` and
       ``pre_layout=0``. M4 stays on ``rfmode=0``, because its RF model
       stalls the start-up transient near zero supply; at ss_hot that form
       reads 0.25 dB more gain than ``rfmode=1`` on M4.
     - every RF row, on the extracted core
   * - V2
     - The gain margin at ss_hot covered about 5 fF a node; MIM plates and
       10 fF of route took the gain to 17.89 dB.
     - serious
     - Plate and route loads in the schematic until the core was drawn,
       stage-1 tank and stage 2 re-fitted, then the passives re-fitted on
       the extracted core.
     - ``gain`` row at ss_hot, extracted
   * - V3
     - Cs2 at 5 pF was a DC block and Cex made the match; a wider M1 without
       Cex was better.
     - serious
     - M1 width chosen by ``make sweep``, which re-fits the input network
       at each width at fixed current: among the fits that hold S11, 108
       fingers without Cex gives the least noise figure (3.63 dB at
       ss_hot, schematic), and Cex costs 0.16 to 0.34 dB from 90 fingers
       up. Cs2 stays the fitted series element at 4.6 pF.
     - ``make sweep``, recorded in ``doc/sweep.md``
   * - V4
     - Inrush at enable was 2.7 times the final current, rising at
       117 mA/ns, invisible to an ideal vdda.
     - serious
     - The wake bench feeds vdda through 1 nH of supply wiring; the header
       gates are ramped through resistors.
     - own rows ``wake_droop`` and ``wake_peak``
   * - V5
     - M1 had 55 to 60 mV above its saturation voltage at ss, vcas followed
       vdd1 at ss_cold, and the replica and reference cascodes left
       saturation at ss_hot and ff_hot.
     - serious
     - Wider M2 and M1, vcas from a 100 uA diode branch that tracks VT, a
       reference cascode sized to fit at ff_hot, uncascoded turnaround legs
       and a separate load-bias branch.
     - ``op`` bench margins; own row ``m1_headroom``
   * - V6
     - M1's current moved -7.8 % and +6.8 % over the corners before
       mismatch.
     - minor
     - Not brought within 5 %: M1 draws 5.03 to 5.91 mA (-8.6 % to
       +7.5 %, op bench). The PMOS outputs see vdd1 less vb1 (0.36 to
       0.76 V) while the diodes sit at their VSG plus about 50 mV across
       the level resistor, and an output cascode does not fit at 1.08 V. The
       mirror bench ran with 20 samples at ss_cold and ff_hot once; at
       ff_hot 5 of 20 samples exceed 10 %.
     - ``mirror`` row at tt; the runs in ``doc/crossings.md``
   * - V7
     - Precharge copied an unsettled vb1 at ss_cold.
     - minor
     - Partly fixed. rdy is judged too: the wake bench measures the errors
       right at rdy's rise, and the plot shows vb1 and g1 at pre's fall.
       At tpre 1 vb1 is still 15 to 84 mV short at pre's fall; four
       fixes tried did not settle it (``doc/notes/bias-precharge-tpre1.md``),
       so this stays open.
     - own rows ``wake_current_rdy`` and ``wake_gain_rdy``;
       ``doc/wake_ss_cold.png``
   * - M1
     - The model's enable state is fitted to the supply current. A gain that
       settled later than the current would read as settled too early in a
       receiver simulation that times rdy on the model.
     - minor
     - None in the model. rdy's timing is judged on the transistors: the wake
       bench measures the gain error right at rdy's rise at every corner, and
       the logic bench's settling model takes its times from the ss_cold wake
       run.
     - own row ``wake_gain_rdy``; ``logic`` bench
   * - M2
     - The model compresses only in stage 2 and keeps the enabled input
       impedance in power-down.
     - minor
     - Stated in ``doc/model.md``; the compression sweep of ``make model``
       compares the model with the transistors at typical.
     - ``make model`` records in ``doc/model.md``
   * - M3
     - The model is fitted from block runs; with the extracted core a fit that
       drifted from the circuit could still pass a model-only check.
     - serious
     - The model bench compares the model's 8 GHz gain with a separate ac run
       of the whole macro that the fit never reads, and prints the model's own
       gain against a floor, so that a circuit slip moves a model figure.
     - rows ``model_gain`` and ``model_gain_floor``; planted
       ``fault_stage1_sizing``

Review of the signed-off macro
------------------------------

The macro as first signed off was read as a whole, and held-out cases were run
on its extracted core at legal operating points between the named corners.
Findings W1 to W8 came from that review, P1 from the package spread that W3
asked for, and P2 from a wake-up run with the reference opened in power-down.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The corners did not bound the design: mu was 1.002 at ss, 1.32 V and
       -40 C (7.6 GHz, extracted) and M1 kept 83.6 mV above VDSAT at ff,
       1.08 V and 85 C.
     - serious
     - The sp and op benches are judged over supply and temperature at tt,
       ss and ff. M1's headroom now holds 108.5 mV at worst. mu still dips to
       1.003 there: the output is almost lossless at high supply and cold,
       and every change that lifts mu adds loss at vout or the tank
       (``doc/notes/signal-mu-output-loss.md``). Open.
     - own rows ``mu_margin`` (open), ``m1_headroom_range``
   * - W2
     - The vcas branch carried 16 of its 100 uA at ss_cold, the replica
       cascode sat 26 mV inside saturation at ff_hot, and M1's current was
       +7.5 % at ff_hot before mismatch, so 5 of 20 samples exceeded 10 %.
     - serious
     - The replica cascode has its own gate, a fixed step below the vcas
       stack; every source and cascode other than the vcas sources keeps
       56 mV or more. The vcas sources cannot saturate at 1.08 V while M1
       keeps 100 mV (``doc/notes/bias-vcas-source-headroom.md``); their
       branch keeps at least 17 % of its current, over the stated floor of
       15 %, which bounds vcas's settling after the precharge. The replica
       was doubled, which halves its mismatch, but M1's current still moves
       -7.1 % to +6.4 % over the corners through the mirrors' output
       conductance, against the ±3 % aim (``doc/notes/bias-mirror-supply.md``);
       1 of 40 samples at ss_cold and ff_hot exceeds 10 %.
     - own rows ``bias_margin`` (open), ``vcas_current``,
       ``mirror_mismatch_corners`` (open); locked ``mirror_mismatch``
   * - W3
     - A longer bond wire with more pad and detector wiring capacitance took
       the extracted gain at ss_hot under 18 dB.
     - serious
     - ``make package`` runs the RF benches over the spread. Its worst point
       (0.7 nH, 100 fF pad, 100 fF detector wiring) read 17.99 dB at ss_hot
       (finding P1). The 19.5 dB budget at ss_hot is an own row; the
       extracted core reads 19.05 dB since the bias was rebuilt. Open.
     - own row ``gain_margin`` (open); ``make package`` (``doc/package.md``)
   * - W4
     - The README called Cs2 the fitted element that lets M1 sit at its
       width, while it is a DC block; several sweep fits ended on bounds.
     - minor
     - The sweep's fits converge off their bounds and compare Cs2 with an
       ideal DC block at every width: Cs2 is a DC block from 72 to 144
       fingers, and the least noise width (90 fingers) lies within the fits'
       resolution of 108. The README, the stage-1 comments and
       ``doc/sweep.md`` say so, with the curve.
     - ``make sweep`` (``doc/sweep.md``, ``doc/sweep.png``)
   * - W5
     - With tpre 1, g1 was 125 to 199 mV short of its final value when pre
       fell, and Rb1 was held at 2 kohm so that it settled by rdy.
     - minor
     - A reference that stays connected, a faster mirror into a larger
       replica, a replica cascode gate that ignores the vcas bypass, and a
       larger bypass. g1 is now 1.3 to 41 mV from its settled value at pre's
       fall, over the 10 mV row at tt, ss_cold and ff_hot with tpre 1
       (``doc/notes/bias-precharge-tpre1.md``). Rb1 went to 4 kohm, which
       returned 0.07 dB of noise figure, with the rdy rows at 1.24 % and
       0.05 dB at worst.
     - own row ``precharge_g1`` (open); ``wake_current_rdy``,
       ``wake_gain_rdy``; ``doc/wake_ss_cold.png``
   * - W6
     - The model's stage-1 block run shared the comparison run's source,
       bond wire, detector and tie cells, so the comparison did not test
       stage 1.
     - minor
     - The gain blocks are cut at gin and d2; stage 1 is driven from 50 ohm
       at gin with the ladder's ports grounded and its real load on d2. The
       runs still share the extracted core, the detector copy and the tie
       cells, and ``doc/model.md`` says so.
     - rows ``model_gain``, ``model_gain_floor``; planted
       ``fault_stage1_sizing``
   * - W7
     - The replica cascode and cas_top shared M2's gate net but were written
       on the low-frequency model; M4 ran on it too.
     - minor
     - cas_top and the replica cascode now sit on nets of their own
       (cas_stack and vcasr) with no RF device, so the extraction writes them
       on the low-frequency model as the schematic does. M4 stays on
       ``rfmode=0`` because its RF model stalls the start-up transient; that
       reads 0.25 dB more gain at ss_hot (``doc/notes/signal-m4-rf-stall.md``).
     - extracted netlist; ``core_gain``
   * - W8
     - The IIP3 stretch row missed and was not on the pending list.
     - minor
     - Listed as ``stretch_iip3``; three attempts are recorded in
       ``doc/notes/signal-iip3-attempts.md``.
     - stretch row ``iip3``
   * - P1
     - Bond wire 0.7 nH, pad 100 fF and detector wiring 100 fF together gave
       17.99 dB least gain at ss_hot on the extracted core; the detector
       wiring alone at 100 fF costs 0.9 dB.
     - serious
     - Open: recover gain at ss_hot, or bound the bond length and the
       detector's input wiring in the assembly specification.
     - ``make package``
   * - P2
     - The port tables said that ``iref`` is opened in power-down; opened so,
       the reference leaves vb1 and g1 low and the wake-up current row fails
       with tpre 1.
     - minor
     - The documents require the reference at all times.
     - port tables; no bench opens it
