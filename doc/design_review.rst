Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan. They worked cases by hand from the kit's model
cards and ran no simulation. A second reading of the plan, also without
simulation, added the cases V1 to V3. The table keeps each finding in our own
terms, with the run that now covers it. "CI" means the run is part of
``signoff run signoff/golrin.toml``; every figure there is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At a DC point no clock edge has happened, so the sequencer would hold
       fast charge (or X), Rf is shorted and Q1 runs at several times its
       current. NF and S11 are then those of the wrong circuit.
     - high
     - The AC benches use the released view of the sequencer
       (``cells/golrin_seq_released.spice``), whose tie cells hold fast
       charge off and ready high, and drive ``golrin_drive`` as the
       d_cosim view would.
     - rf and stab benches print ``ic_ma``; the wake bench prints its final
       ``ic_ma`` at the same corner (CI, every corner).
   * - R2
     - A clock toggling in power-down costs about 0.7 uA a flop at fast_hot,
       which several flops push past 3 uA, and a d_cosim sequencer draws none
       of it.
     - high
     - An sg13g2_lgcp_1 clock gate in ``golrin_drive`` stops the clock while
       ``en`` is low.
     - pd bench at fast_hot with clk running (CI), with the routed
       sequencer as kit cells at transistor level. Its leakage adds about
       0.43 uA at fast_hot (0.52 uA with the d_cosim view, 0.95 uA with
       the cells, ``signoff sim signoff/golrin.toml pd --corner
       fast_hot``, extracted core).
   * - R3
     - Fast charge across Rf alone leaves Qb's base IB times Rc lower than
       Q1's, so Q1 is overdriven during the hold and the base steps at
       release.
     - medium
     - Fast-charge switches across both Rf and Rc.
     - wake bench prints ``vbase_step_mv`` and the wake rows (CI, every
       corner).
   * - R4
     - ``ready`` rose while the base was still several mV high.
     - medium
     - ``ready`` follows release by four cycles.
     - wake rows ``wake_idd_ready`` and ``wake_vbase_ready`` judge the
       errors from ``ready`` (CI, every corner, see V2).
   * - R5
     - Long codes miss 400 ns, and a code of 0 could wrap to 16 cycles.
     - medium
     - No wrap. The hold is clamped to 3 to 5 cycles (see V1 and A1), and
       the default code is 3.
     - wake rows at codes 0, 3 and 15 (CI, every corner). The sequencer's
       own bench runs every code against a reference model (``seq_bench``,
       CI).
   * - R6
     - The ibias pin sits near 0.93 V, so an NMOS switch there cannot turn
       on and the SoC's source keeps about 0.2 V at slow_cold.
     - medium
     - PMOS or transmission-gate switches on the bias line, a PMOS mirror of
       kit devices as the bench reference.
     - wake bench prints ``ibias_v`` and ``iref_vds_v`` (CI, every corner).
   * - R7
     - With Cex the correlated Zopt of Q1 falls far below 50 ohm, so the
       uncorrelated Ropt misleads the sizing.
     - medium
     - Emitter count, current and Cex are chosen together from correlated
       noise sweeps.
     - ``sizing/`` tables of Zopt and Fmin with Cex and L2.
   * - R8
     - 16 dB at typical leaves about 13.3 dB at slow_hot.
     - medium
     - S21 aims at 17 dB at typical.
     - s21 row at every corner (CI).
   * - R9
     - Without a resistive load at the band edges mu reads 1.0001 at 0.1 GHz.
     - medium
     - Rsh (rppd) from rfout to vss.
     - stab bench prints mu at 0.1, 2.44 and 20 GHz and where the least lies
       (CI, every corner).
   * - R10
     - The coil's series resistance degenerates Q1 at DC, so the mirror
       gives about 9% less current.
     - low
     - The mirror ratio is set with it included.
     - rf bench prints ``ic_ma`` (CI).
   * - R11
     - The model can't cascade L2 in front of the core and leaves out the
       load's noise.
     - low
     - The model bench fits the core with L2 in its emitter and the load
       at its output, and measures the input network at the same corner.
       The model and the macro's ``.noise`` agree to under 1e-6 dB.
     - ``model_nf`` row (CI, every corner), model bench.
   * - R12
     - The CPU estimate left out faults, the p1db sweep and the core's
       physical checks.
     - low
     - CI prints its wall time.
     - ``.ci/run`` (CI wall time line).
   * - V1
     - With ``fc_cycles`` = 0 and ``en`` just before a clk edge, fast charge
       ended two cycles after the synchroniser, before the base had
       charged. At slow_cold ``ready`` rose at 189 ns with the base 12.8 mV
       low and the current 25% off.
     - high
     - Codes 0 to 2 hold fast charge for three cycles. The worst error at
       ``ready`` at slow_cold is now 0.60% of current.
     - ``ready_time``, ``wake_idd_ready`` and ``wake_vbase_ready`` at codes
       0, 3 and 15, ``en`` before and after a clk edge (CI, every corner).
   * - V2
     - The locked wake rows judge only from 400 ns, so a base that settles
       after ``ready`` passes, and so does a ``ready`` that is late or never
       rises. The function bench also measured only after 400 ns.
     - high
     - Our own rows judge the errors from ``ready`` or 400 ns, whichever is
       earlier, and ``ready_ns`` at most 400 ns. A ``ready`` that never
       rises voids the wake run. The function bench measures from
       ``ready`` and fails when it rises after 400 ns.
     - wake rows above (CI, every corner); function row at typical (CI).
   * - V3
     - The port table gave no time for ibias to arrive, while the wake
       budget assumed it within 5 ns. A reference arriving 50 ns late left
       11% of current error at ``ready`` at slow_cold.
     - medium
     - The port table requires ibias within 1% no later than 20 ns after
       ``en``, and the wake and function benches delay their reference by
       20 ns. The wake bench prints ``ibias_ns``.
     - wake rows (CI, every corner).

The fixes for V1 to V3 changed the sequencer and the port table, so the
amended plan went to one more reviewer, who saw only the specification and
the amended plan and worked its cases by hand. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - Codes 6 to 15 were allowed. At code 10 in the slow phase fast charge
       would end only at 406 ns, so the wake rows could fail in an SoC with
       no check run at such a code.
     - high
     - The hold is clamped to at most 5 cycles, so every code gives
       ``ready`` by 376 ns.
     - wake rows at code 15 (CI, every corner).
   * - A2
     - At code 3 in the fast phase, release comes only a few ns after the
       base has charged, so a low ibias or a fast clock eats the margin.
     - medium
     - The port table gives ibias as 250 uA within 10%. At slow_cold with
       ibias 10% low the current error at ``ready`` is 0.85%, against 2%.
     - ``wake_idd_low_ibias`` (CI, every corner). A fast clock is not
       simulated; 1% of clock shortens the hold by under 2 ns.
   * - A3
     - Rows at code 0 stand in for the default, so a counter one cycle
       short at code 3 and above would pass.
     - medium
     - The wake rows run code 3 as well as 0 and 15.
     - wake rows (CI, every corner), and the sequencer's own bench of
       every code, in which a ready count one edge short is a planted
       fault (``seq_bench``, CI).
   * - A4
     - Nothing shows that the fast-phase run really caught the clk edge, so
       the earliest release might never be simulated.
     - medium
     - The wake bench prints ``release_ns``, and a row holds it to 155 to
       160 ns (five cycles) with ``en`` 1 ns before an edge.
     - ``release_time`` (CI, every corner).
   * - A5
     - The CPU budget left out the added wake runs.
     - low
     - A wake run takes about 15 CPU seconds, not the 90 s the plan
       assumed, so the added runs cost about 7 CPU minutes.
     - CI wall time line.
   * - A6
     - The port table and the wake table still gave the old code rules.
     - low
     - The README's port and wake-up tables give the clamped hold, the
       default code 3 and the ibias delay.
     - README.

Corners, crossings and the drawn core
-------------------------------------

With every row met on the schematic, the corners were closed against the
crossings that the specification's ranges allow, and the core was drawn.
Every figure below is from ``signoff run signoff/golrin.toml`` on the
extracted core (the input network, load and drivers are still schematics),
or from ``signoff run signoff/golrin_core.toml`` on the extracted core
alone, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At slow_hot with code 3 and ``en`` 1 ns before a clk edge, the base
       was still 22.7 mV low when fast charge ended, and the supply current
       about 30% low. The 2 um switches had an on-resistance of the order
       of Rf at a VSG of 0.75 V, so ``ready`` was met only through the
       125 ns after the release.
     - high
     - A 16 um PMOS across Rf and a 0.8 um one across Rc, in the ratio of
       Rf to Rc. The base is now within 0.90 mV of its final value at the
       release (fast_hot), and the current error at ``ready`` fell from
       0.60% to 0.19% (slow_cold, code 15).
     - ``vbase_release`` at codes 3 and 5, ``en`` before and after a clk
       edge (CI, every corner). The wake bench also prints the switches'
       sub-nanosecond kick, ``vbase_kick_mv`` (2.9 mV at fast_hot).
   * - D2
     - The bias mirror is the core's one feedback loop, Qb diode-connected
       through Rc with Cf. Rc and Qb's input capacitance put a second pole
       near the loop's unity gain, and a 5% step of ibias overshot by 24
       to 29%.
     - medium
     - 0.1 pF across Rc. The overshoot is under 1.3% at every corner on
       the extracted core.
     - ``mirror_overshoot`` in the core bench (CI, every corner).
   * - D3
     - The kit's fixed npn13G2 cell has one emitter, so Q1 can't be ten
       four-emitter devices as the plan drew it.
     - medium
     - Q1 is 40 single-emitter instances and Qb two, in one 6 by 9
       common-centroid array with Qb at the centre and dummies at the row
       ends. NF at tt moved from 1.18 to 1.17 dB on the schematic, and the
       mismatch spread of the current fell from 0.23 to 0.14 mA (sigma).
     - LVS of the core (CI); rf rows at every corner and over 16 samples
       (CI).
   * - D4
     - Rc and Rf must keep their ratio of 20 over process, or the base
       drops stop matching and the current moves at release.
     - medium
     - Rc is 20 units of the rppd that makes Rf, in one row of the same
       orientation with Rf in the middle and dummies at the ends.
     - LVS of the core (CI); ``release_time``, ``vbase_release`` and the
       wake rows (CI, every corner).
   * - D5
     - The wiring of the base adds about 80 fF, and coupling from the
       drain to the base would lower mu, whose least value lies at 20 GHz.
     - medium
     - The drain leaves the core at the top edge and the base at the
       bottom, and the extraction finds no capacitance between them. Least
       mu is 1.159 at fast_hot, as on the schematic. The base load moved
       the worst S11 from -12.8 to -9.8 dB, so L1 and L2 were set again on
       the extracted core, and S11 is back at -12.7 dB at slow_hot.
     - ``mu``, ``s11`` and ``nf`` rows (CI, every corner).
   * - D6
     - The crossings of supply, temperature and passives outside the four
       sign-off corners were not simulated.
     - medium
     - Seven crossings were run once with the shortest benches (rf, stab,
       wake and pd) on the extracted core. No row was missed there. The
       closest were S21 at 15.07 dB and NF at 1.64 dB (ff at 85 C with
       wcs passives), S11 at -13.6 dB (ss at 85 C with bcs passives) and
       mu at 1.159, all inside the sign-off corners' worst figures.
     - ``make crossings`` (outside CI), ``crossings/results.md``.
   * - D7
     - LU.b and the spaces beside wide lines are not in the kit's DRC
       deck as run by the sign-off.
     - medium
     - The project's own script measures both on the built GDS. The
       sign-off takes no command bench that reads a GDS, so its rows stand
       in ``signoff/pending`` with a reason that starts with 'tool:'.
     - ``make rules`` (CI) and ``tests/test_rules.py`` (CI).
   * - D8
     - A slip in a circuit or in the layout script could pass unseen.
     - medium
     - Two planted faults. L2 typed as 3.4 nH fails the ``s11`` row, and
       the resistor row drawn at a 1.4 um pitch fails DRC.
     - ``faults`` in both configurations (CI).
   * - D9
     - With capacitance alone extracted, the wires in series with Reb were
       invisible. With their resistance, Q1 ran at 7.1 mA at tt.
     - high
     - Reb lies below Qb with wide, short paths to Qb's emitters and to
       the vss port. Both configurations extract wire resistance, and Q1
       runs at 5.09 mA at tt.
     - ``core_ic`` (CI, every corner) and every row of the macro (CI).
   * - D10
     - Magic extracts no resistance in the wires to an npn13G2, so the
       wiring of Q1's emitters is not simulated.
     - low
     - None in the circuit. From the drawn widths the wiring is about
       0.4 ohm, and raising the core bench's ``remit`` from 0.43 to
       0.93 ohm in a copy lowered Q1's current by 4.3% at tt, so Q1 is likely about 3.5%
       below the signed-off current. Reb is not trimmed for it, because no
       run can check the estimate, and the rows keep their margins.
     - Not covered by a run. The pex check prints the limit as a note.

The signal path has no feedback amplifier. Q1 and M1 form one open-loop
cascode stage, and its stability as a two-port is judged by mu from 0.1 to
20 GHz at every corner and at the crossings. The bias has no self-biased
block and so no start-up state to escape, because its current comes from
the SoC's ibias: with ibias off the core is simply off, which is
power-down. The one local loop, the diode-connected mirror, is shown by its
step response in D2.

The changes above (the capacitor across Rc, the switch sizes, Q1 as 40
single-emitter cells, the drawn core and its extraction with wire
resistance) went to one more reviewer, who saw only the specification and
the amended plan, worked its cases by hand and ran no simulation. Its
findings follow, with our answer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - At slow_cold with ibias 10% low, the charge would end about 10 ns
       after the release at code 3, leaving about 0.8 mV of base error at
       ``ready``, and more with wcs capacitors.
     - high
     - None needed. The case is simulated: ibias at 225 uA, code 3 and
       ``en`` before a clk edge at every corner, where the slow corners
       carry wcs capacitors. The worst current error at ``ready`` is 0.20%
       (slow_cold), against 2%.
     - ``wake_idd_low_ibias`` (CI, every corner) and the crossings.
   * - B2
     - The pin voltage of ibias could exceed 0.92 V at slow_cold and leave
       the SoC's reference in triode, and fall under 0.78 V at fast_hot.
     - medium
     - None in the circuit. The wake bench prints the pin voltage and the
       reference's VDS at every corner: 0.78 V (fast_hot) to 0.92 V
       (slow_cold), with 0.22 V of VDS left at slow_cold. The bench's
       reference is a kit PMOS mirror sized to stay saturated there, and
       its current arrives within 1% by ``ibias_ns``.
     - wake bench figures (CI, every corner). No row holds the VDS.
   * - B3
     - Q1's emitter wiring is not extracted, neither its resistance
       (about 0.4 ohm, 3.5% of current, see D10) nor its inductance (an
       estimated 20 to 50 pH against L2's 0.34 nH), so the retune of L2
       and the mirror's ratio cannot see it.
     - medium
     - Open. The drawn widths give the estimate, and a fix would add the
       wiring's resistance and inductance as an estimate beside L2 and
       fold 20 times the resistance into Reb. Until then the rows keep
       their margins (S21 14.5 dB and S11 -12.7 dB at slow_hot), and an
       added 50 pH is within the sweep of L2 that set it (0.03 nH steps
       moved S11 by about 1 dB).
     - Not covered by a run.
   * - B4
     - Reb at 14 ohm does not follow from L2's loss alone, and rppd moves
       by 10% over corners while the coil's loss does not.
     - low
     - None needed. Reb was set by simulation to give 5.05 mA at tt with
       the base currents of both sides included, and its spread over
       corners is simulated. Q1's current stays within 4.78 to 5.29 mA.
     - ``core_ic`` (CI, every corner) and ``ic_ma`` of every bench.
   * - B5
     - The 32 MHz clock keeps running while the macro is active, and its
       75th to 77th harmonics fall at 2.400, 2.432 and 2.464 GHz.
     - low
     - Open. The specification sets no spur limit, and no bench measures
       the clock's coupling into the base. A fix would stop the gated
       clock once ``ready`` is set. It changes the clock gate's enable in
       golrin_drive and the sequence that the reference model checks, so
       it needs its own review of the plan, and it has not been made.
     - Not covered by a run.
   * - B6
     - The dummy HBTs and resistors are not in the schematic, so LVS might
       report a device mismatch.
     - low
     - None needed. Their terminals are all on vss, and the sign-off's LVS
       drops shorted dummies. The core matches.
     - ``lvs`` of the core (CI).

A quiet clock and a bypass mode
-------------------------------

The input 1 dB compression point of -13.7 dBm sits below the -10 dBm that a
Bluetooth LE receiver must still take, and the gated 32 MHz clock kept
running while the LNA received (B5). The plan for both, a clock gate that
stops after ``ready`` and a bypass mode selected by a static pin ``gain``,
was read by one fresh reviewer who saw the specification and the plan and
worked its cases with short runs on a copy of the schematic core. Its
findings follow in our terms.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - A gain step that steers Q1's current after Q1 leaves P1dB near
       -12 dBm, because Q1 compresses at its own input (its vbe swings
       about 0.26 V peak at -5 dBm).
     - high
     - The low gain comes ahead of Q1: a bypass from Q1's base to rfout,
       with the LNA biased off, chosen from the sweep below.
     - ``ip1db_bypass`` (CI, tt) and ``s11_bypass`` (CI, every corner).
   * - E2
     - Once the whole macro is drawn and extracted flat, the routed
       sequencer's DC point holds fast charge on, and the AC rows would
       measure that state.
     - high
     - None needed yet. Only the core is drawn, and the AC benches still use
       the released view of the sequencer, whose tie cells now also hold
       the clock gate's enable low. The assemblies of the drawn macro must
       keep the released view for their AC rows.
     - rf and stab benches print ``ic_ma`` (CI, every corner). The drawn
       macro is a later step.
   * - E3
     - A 3:1 steering split gives the 12 dB step with no margin.
     - medium
     - Superseded by E1. The bypass steps S21 by 17.4 dB or more.
     - ``s21_step`` (CI, every corner).
   * - E4
     - A clock gate enabled by ``en`` and not ``ready`` never clocks flops
       that power up with ``ready`` high and fast charge on, which costs
       about 1.9 dB of NF until ``en`` next falls.
     - medium
     - The gate's enable is the sequencer's enable and not (``ready`` and
       released), an output of golrin_seq (``gclk_en``). The sequencer's
       bench writes every combination of the state bits at power-up with
       enable high and the clock running: 256 states at each of the 16
       codes.
     - ``seq_bench`` (CI), ``gclk_quiet`` and ``gclk_quiet_mode`` (CI,
       every corner).
   * - E5
     - C1 (89.5 um square) and Cdec (80 um square) exceed MIM.g, at most
       5,625 um2 a device, which the kit's deck checks.
     - low
     - C1 is two cap_cmim of 63.3 um square and Cdec two of 56.6 um
       square, in golrin_input and golrin_load.
     - DRC of golrin_analog (``signoff run signoff/golrin_analog.toml``,
       CI), clean.
   * - B5
     - The 32 MHz clock kept running while the macro was active, with its
       75th to 77th harmonics at 2.400, 2.432 and 2.464 GHz.
     - low
     - Closed by E4's gate: no gated clock edge reaches the flops once
       ``ready`` is high, in high gain or in bypass. The clk pin and the
       gate's own input still toggle while the SoC runs clk, and the port
       table lets the SoC stop clk once ``ready`` is high.
     - ``gclk_quiet`` (wake bench, gated edges from ``ready`` to the end
       of the run) and ``gclk_quiet_mode`` (mode bench, through both gain
       changes with clk stopped and started again), CI, every corner, both
       0. The sequencer's bench counts gated edges after ``ready`` too.

Two bypass topologies were swept before the bypass block was fixed, with
``make bypass-sweep`` (``signoff sim sweep/bypass_sweep.toml bypass_path
attenuator --corner tt,slow_hot --schematic``, schematic core). The
attenuator is a switched 15 dB pi pad of rppd and sg13_lv_nmos ahead of C1
with the amplifier in high gain. The built path is the final one, with its
output switch and gate resistors.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10

   * - Topology, corner
     - S11 (dB)
     - S21 (dB)
     - NF (dB)
     - Input P1dB (dBm)
     - Step (dB)
   * - Bypass from Q1's base, tt
     - -12.3
     - -2.9
     - 2.5
     - +10.3
     - 19.6
   * - Bypass from Q1's base, slow_hot
     - -11.6
     - -3.3
     - 3.2
     - +9.2
     - 17.7
   * - Attenuator ahead of C1, tt
     - -17.3
     - +1.2
     - 16.6
     - +2.7
     - 15.5
   * - Attenuator ahead of C1, slow_hot
     - -15.2
     - -1.0
     - 17.4
     - +1.3
     - 15.4

Both reach -5 dBm of P1dB and -8 dB of S11. The attenuator's noise figure is
its loss plus the amplifier's, so any pad that gives the 12 dB step puts it
above the 8 dB allowed, and in high gain its through switch (about 1.3 ohm)
would sit ahead of the amplifier, which costs NF there by hand estimate
(this state was not simulated). The bypass from the base was built. The
plain path from rfin to rfout was not swept: the off input network loads
rfin with about 6 - j30 ohm (the plan's hand estimate). The sweep's first
cut of the bypass lost half of its signal in the off LNA's tuned load (see
the failures), and the output switch S4 that fixed it changed the plan, so
the amended plan went to one more fresh reviewer. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - A ready delay made of a chain of delay cells keeps its old high level
       for one delay after the bypass ends, so a short high-gain pulse in
       bypass lets ``ready`` rise at once and fall again with no input
       change.
     - medium
     - The bypass ready is an RC delay (30 kohm rppd, 0.6 pF) that an NMOS
       empties as soon as the bypass ends, ANDed with the bypass select,
       so it falls at once and always restarts from zero.
     - ``bypass_ready_time``, ``bypass_ready_hold`` and
       ``bypass_settled`` (mode bench, CI, every corner), and the pulses of
       ``gain`` of 5 ns in both modes (``gain_pulse_*`` and
       ``bypass_pulse_*``, mode bench, CI, every corner).
   * - G2
     - In bypass ``ready`` is high, so the SoC may stop clk, and a rise of
       ``gain`` then never reaches ``ready`` and leaves fast charge on.
     - medium
     - The port table says that clk must run from every rise of ``en`` or
       ``gain`` until ``ready`` is high. The mode bench stops clk after
       each ``ready`` and starts it again with ``gain``.
     - ``gain_back_ready`` and ``gain_back_ready_hold`` (CI, every
       corner); the sequencer's bench stops and restarts the clock.
   * - G3
     - A delay chain of 40 to 100 delay cells leaks 0.5 to 1.3 uA at
       fast_hot, against the 1 uA aim for the whole macro in power-down.
     - medium
     - No chain: the RC delay has three small cells and an NMOS, and the
       power-down current rose from 0.95 to 1.01 uA at fast_hot with the
       whole bypass and its drive in place.
     - ``pd_current`` (CI, fast_hot).
   * - G4
     - S4 is about 4 ohm (5.2 ohm at slow_hot), not the 2 ohm that the
       amendment gave when it halved Rout, which leaves S21 at slow_hot
       near the plan's 14 dB aim.
     - low
     - The comment now gives 4 to 5 ohm. Rout stays at 2 ohm: at 0.5 ohm
       S21 at slow_hot rose only 0.05 dB while high-gain mu at 20 GHz fell
       from 1.26 to 1.19 at tt. S21 at slow_hot is 13.9 dB, 0.1 dB below the
       plan's aim and 1.9 dB above the row.
     - ``s21`` and ``mu`` (CI, every corner).
   * - G5
     - Switch gates that float behind the drivers carry the signal onto the
       shared control net, which couples S2 to S1 around S3 in high gain
       and puts the bypass P1dB on an unplanned bootstrap.
     - low
     - Each switch gate has its own 10 kohm rppd from its control net,
       which was added for the drivers' noise (see the failures). The
       bypass P1dB is +10.3 dBm at tt from the sweep above, against -5 dBm,
       and high-gain mu is at least 1.24 at every corner.
     - ``ip1db_bypass`` and ``mu`` (CI).

The analog block drawn
----------------------

The plan to draw the whole macro puts the core, C1, the load's tap, the
bypass and the bypass ready's RC into one drawn block, golrin_analog, and
moves the three coils to the top level at its pins tap, base, emit and
drain. One fresh reviewer read the specification, that section of the
plan and the built design, and worked its cases by reading and by hand.
Its findings follow in our terms. golrin_analog is drawn, and every row
of ``signoff/golrin.toml`` runs on its extraction with wire resistance and
capacitance. The routed logic block and golrin_macro follow in the next
section.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The model bench instanced golrin_core, golrin_load and golrin_bypass
       by name and found L2 inside golrin_input. None of them is in the
       netlist once golrin_analog is extracted flat, so both model rows
       would stop, and pointing the bench at the schematics would fit a
       schematic core against an extracted macro.
     - high
     - The bench fits golrin_analog's own netlist at its base pin, with L2
       on emit and L3 on drain at the values of ``cells/golrin.spice``, and
       the drive and released sequencer joined by pin name. The input
       network is the extracted path from rfin to tap, from ``.sp``,
       followed by L1. Model and transistors agree within 0.0006 dB, where
       the schematic cascade gave 1e-7 dB, because the extraction couples
       the pieces a little.
     - ``model_nf`` and ``model_nf_bypass`` (CI, every corner, on
       golrin_analog's extraction).
   * - W2
     - ``shunt_polarity`` and ``fast_charge_swap`` patched schematics that
       the extraction no longer follows, and ``l2_decimal_slip`` patched
       golrin_input, which no longer holds L2.
     - medium
     - ``fast_charge_swap`` swaps fc_on and fc_onb where the drive joins
       golrin_analog in ``cells/golrin.spice``, which stays a schematic.
       ``l2_decimal_slip`` types L2 as 3.3 nH there. ``shunt_polarity``
       patches the bypass schematic and the gate table of
       ``layout/golrin_analog.py`` alike, and its fault entry rebuilds the
       GDS, so the extraction carries the slip and still matches.
     - faults check (CI): s11, model_nf and s21_bypass catch them.
   * - W3
     - The flow and pd rows judge the standalone sequencer, which is not
       the logic block that will ship.
     - medium
     - Closed by golrin_ctrl, the routed drive and sequencer (next
       section).
     - See the next section.
   * - W4
     - The extraction and the extra runs push CI towards 30 minutes.
     - medium
     - The transient benches were timed at tt on the extraction (README).
       KLU stalled the bypass compression run there and the p1db bench no
       longer selects it. The benches over three CPU minutes (p1db,
       function, ip3) carry ``minutes`` with their measured time. ``make
       test`` runs the configurations and the unit tests side by side.
     - CI wall time line.
   * - W5
     - The rule script measured only the core, while the drawing adds N+
       switches away from its ties and long, wide TopMetal2 straps.
     - low
     - The rules bench also runs on golrin_analog's GDS, with two rows of
       its own. LU.b is 17.6 um there (at S2's far end), and the least
       wide-line margin is 0.05 um.
     - ``latchup_tie_distance_analog`` and ``wide_line_space_analog``
       (CI).

The whole macro drawn
---------------------

The routed logic block and the hard macro close the plan's drawing, and with
them the findings that were left open above. golrin_ctrl is the drive's
kit cells, kept as instanced, and the synthesised sequencer, routed as one
block by the stock flow. golrin_macro places golrin_analog and golrin_ctrl
and joins them, and it is signed off on its own in
``signoff/golrin_macro.toml``. The floorplan is the plan's, with golrin_ctrl
under golrin_analog's control pins. At 280 um by 332.13 um the macro is
larger than the plan's estimate of about 270 um square, because golrin_ctrl
sits below golrin_analog rather than beside it and leaves the south-east
corner empty. No part of the architecture changed, so no new review was
held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W3
     - The flow and pd rows judged the standalone sequencer, and a clock
       tree in front of the gate would toggle in power-down unseen.
     - medium
     - Closed. golrin_ctrl has its own SDC, with the clock created on clk
       and the gate's enable timed as a clock-gating check, and the drive
       cells and their nets are dont-touch. The flow bench reads golrin_ctrl's
       run, the pd bench runs its routed netlist as kit cells, and
       golrin_macro's LVS matches its layout against that same netlist. CTS
       leaves the gated clock alone, so clk reaches only the gate's input
       in power-down. pd_current at fast_hot is 0.93 uA with golrin_ctrl,
       against 1.01 uA with the standalone sequencer beside the drive's
       schematic and its estimated wire loads (``signoff sim
       signoff/golrin.toml pd --corner fast_hot``).
     - ``flow_setup``, ``flow_hold``, ``flow_violations`` and
       ``pd_current`` on golrin_ctrl, and golrin_macro's LVS (CI).
   * - W4
     - The macro's function run on its whole extraction pushes CI towards
       30 minutes.
     - medium
     - ``make test`` runs ``signoff/golrin_macro.toml`` beside
       ``golrin.toml``. The function bench on golrin_macro's whole
       extraction (5,445 resistors and 13,061 capacitors, most of them in
       the logic) took 1,210 CPU seconds at tt with 20 ps steps from the
       start. The tone now starts at 200 ns, in the ready count, and the
       edges of an unloaded pulse hold the steps to 20 ps only while it
       runs. That gave the same gain, 15.79 dB, in 717 s of ``signoff sim``
       with the extraction. A capacitance-only extraction ran in 340 s but
       read the gain 0.39 dB high, because it leaves out the wire
       resistance, so the row keeps ``parasitics = "rc"``. These three
       times were measured with ``signoff sim`` at tt on copies of the
       configuration, one change at a time. Under the load of a whole CI
       run the row took 1,023 s, so the bench carries ``minutes = 30``.
       Later the tone moved to 260 ns, still 60 ns before ``ready``, with
       steps of up to 1 ns before it, which read the same gain in 41% fewer
       time points (the README's bench times).
     - CI wall and CPU time lines.
   * - W5
     - The rule script did not measure the logic or the joins of the macro.
     - low
     - The rules bench runs on golrin_macro's GDS as well, with two rows of
       its own. LU.b is 17.6 um (in golrin_analog, as before) and the least
       wide-line margin 0 um, in the logic's standard cells.
     - ``latchup_tie_distance_macro`` and ``wide_line_space_macro`` (CI).
   * - W6
     - The datasheet left out two conditions of its figures: ``en`` low
       while vdd rises, and vdd and vss ideal at the macro's pins.
     - low
     - The datasheet's operating conditions and the README's port table
       state both.
     - Documents only.

The 5.8 GHz channel on transistors
----------------------------------

The plan's second channel is built first on transistors, as its own top
level golrin_58: golrin_analog_58 (core, input network with its ESD
diodes, load) as schematics with estimated wire loads, its three coils of
Q 10 at 5.80 GHz, an estimate of the wiring inductance in series with L1
and L2, and today's golrin_ctrl with ``gain`` tied high. The design follows
the plan's topology and its review, so no new review was held. The findings
F1 to F5 are restated here in our terms, each with the run that covers it
or the later step that will. The figures are from ``signoff sim
signoff/golrin.toml BENCH --corner CORNER`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - A 5.8 GHz tone read with 20 ps trapezoidal steps is 0.9 dB low, and
       finer steps everywhere would break CI's time.
     - high
     - Every 5.8 GHz transient holds its step at 8 ps or less while its
       tone runs, and only then. function58 starts its tone 20 ns before
       ``ready`` (298 ns, ``ready`` near 318 ns at tt), and an unloaded
       pulse holds the steps to 8 ps from there. It reads 16.26 dB at tt,
       the same as rf58's S21 at 5.80 GHz within 0.01 dB. p1db58 runs at
       8 ps. ip3_58 runs at 4 ps, because 8 ps left a spurious floor under
       the third-order products (-65 dBc and a slope of 2.48, against
       -70.5 dBc and 3.13 at 4 ps). wake58 has no tone and runs only the
       two bounding settings. Each bench got a CPU budget before its rows
       were written, recorded in the README with its measured time.
     - ``function_58``, ``ip1db_58``, ``ip3_slope_58`` and the wake58 rows
       (CI), and CI's CPU time line.
   * - F2
     - With ``band`` high, ``gain`` low and a reference gated with ``gain``,
       ``ready`` would rise over an unbiased Q1.
     - medium
     - Not built yet. golrin_58 ties ``gain`` high and its benches gate
       the reference with ``en``. The port rule and its rows come with the
       ``band`` pin in the dual-band macro.
     - ``signoff/pending`` line ``wake-band``.
   * - F3
     - L2 of the 5.8 GHz channel is the size of the wiring inductance that
       Magic does not extract.
     - medium
     - Until the block is drawn, golrin_58 holds an estimate from a straight
       bar's partial self-inductance on TopMetal2: 30 pH on the base path,
       30 pH on the emitter bus and 20 pH on L2's return, in series with L1
       and L2, and the coils are sized as the remainder (L1 1.0 nH, L2
       0.16 nH). With the estimate left out the worst S11 is -12.8 dB and
       the least S21 15.0 dB, and with it doubled -17.3 dB and 13.8 dB
       (rf58 at the four corners on copies with the wiring set to 1 fH and
       to twice the estimate), so the rows hold over that range. The
       inductance from the drawing comes with golrin_analog_58's layout.
     - ``s11_58`` and ``s21_58`` (CI), and ``signoff/pending`` line
       ``analog58-layout``.
   * - F4
     - At 4 mA with the 2.4 GHz channel's load, S21 falls under 12 dB at
       slow_hot.
     - medium
     - The operating point was set by hand before sizing and is written in
       the head of ``cells/golrin_core_58.spice``: 6.0 mA on 48 emitters,
       Cex of 0.1 pF, L3 of 1.1 nH with Rp near 400 ohm. S21 is 16.26 dB
       at tt and 14.42 dB at slow_hot, against the plan's aims of 15 and
       13 dB, and the input P1dB is -17.41 dBm at tt, 0.4 dB short of the
       plan's aim of -17 dBm and 0.6 dB above the row's -18 dBm.
     - ``s21_58`` at every corner and ``ip1db_58`` at tt (CI).
   * - F5
     - The empty south-east corner of today's macro cannot hold the new
       block.
     - medium
     - Not built yet. The floorplan of the dual-band macro comes with it.
     - ``signoff/pending`` line ``macro-dual``.
