Design failures
===============

Each entry is a failure met on the way, with its cause and the fix. Figures
are from the schematic, by ``signoff sim signoff/golrin.toml BENCH --corner
CORNER`` unless the entry says otherwise.

Fast charge released before the base had charged
------------------------------------------------

What failed
   With ``fc_cycles`` = 0 the sequencer released fast charge at the first
   synchronised edge. At slow_cold, with ``en`` 1 ns before a clk edge and
   ibias arriving within 9 ns, ``ready`` rose 189 ns after ``en`` while the
   base of Q1 was still 12.8 mV low and the supply current 25% off its final
   value. The base stepped by 51 mV at release. Both locked wake rows still
   passed, because they judge only from 400 ns (wake bench with
   ``--at fc_code=0 --at en_offset=-1n --at ref_delay=5n``, on the sequencer
   before the fix).

Cause
   The reference charges C1, Cin and Cf from 0 V to VBE with 250 uA. At
   slow_cold this takes about 130 ns once ibias has arrived, and the plan's
   90 ns was too short. Two synchronised cycles (62 ns) are not enough, and
   the base then finishes through Rf with a time constant near 50 ns.

Fix
   golrin_seq clamps the hold to 3 to 5 cycles, so codes 0 to 2 act as 3,
   and the default code is 3. The project's own rows judge the errors from
   ``ready`` (or 400 ns, if earlier) and ``ready_ns`` at codes 0, 3 and 15
   with ``en`` before and after a clk edge, at every corner. At slow_cold
   the worst error at ``ready`` is now 0.60% of current and 0.28 mV of
   base, and 0.85% of current with ibias 10% low.

A late ibias needs a longer hold
--------------------------------

What failed
   With the bench's reference enabled 50 ns after ``en`` (ibias within 1%
   at 54 ns), a hold of two cycles left 11.1% of current error at ``ready``
   at slow_cold, and three cycles still left 2.1%.

Cause
   The charge time adds to the reference's own delay, and only the cycles
   after the synchroniser hide it.

Fix
   The port table requires ibias within 1% of its final value no later than
   20 ns after ``en``. The wake and function benches delay their reference
   by exactly that. A hold of three cycles then leaves 0.60%, where
   a 5 ns reference with two cycles had left 1.1%.

Q1 has less VCE than planned at slow_cold
-----------------------------------------

What failed
   The plan keeps Q1 at a VCE of 0.5 V. At slow_cold the cascode's VGS is
   0.74 V with its bulk at vss, so VCE falls to 0.40 V at 1.14 V.

Cause
   The cascode gate is switched to vdd, and the body effect of sg13_lv_nmos
   at -40 C is larger than the plan assumed. Doubling M1's width gains only
   75 mV and doubles the drain capacitance.

Fix
   None in the circuit. With VBE near 0.87 V the base-collector junction of
   Q1 is forward biased by about 0.47 V, far below conduction at -40 C, and
   the rf rows hold at slow_cold (S21 17.2 dB, NF 1.00 dB).

The stability deck wrote no Touchstone file
-------------------------------------------

What failed
   ``wrs2p`` returned without error and wrote nothing, so the post script
   found no ``stab.s2p``.

Cause
   ngspice's ``wrs2p`` needs an ``Rbase`` vector in the current plot, and
   ``.sp`` makes none when the ports are given on the sources.

Fix
   The deck sets ``let Rbase = 50`` before ``wrs2p``.

The compression sweep wrote no level files
------------------------------------------

What failed
   The p1db run ended in twelve ngspice errors ``level.txt: no such
   variable`` and no figure.

Cause
   In ``wrdata p1db_$level.txt`` ngspice reads the variable name up to the
   space, so it looks for a variable called ``level.txt``.

Fix
   The deck writes ``p1db_{$level}.txt``.

Small base errors were refused as misprinted
--------------------------------------------

What failed
   The wake row on ``vbase_err_mv`` was not measured, because a value of a
   few microvolts printed in mV looks to the sign-off like a missing
   prefix.

Cause
   The base settles far inside the limit of 2 mV, so the figure is
   honestly small.

Fix
   The wake bench lists ``vbase_err_mv`` and ``vbase_err_ready_mv`` under
   ``as_printed``.

Fast charge hardly sped the base at slow_hot
--------------------------------------------

What failed
   At slow_hot, with code 3 and ``en`` 1 ns before a clk edge, the base of
   Q1 was still 22.7 mV below its final value when fast charge ended, 158 ns
   after ``en``, and the supply current was about 30% low. Over the last
   35 ns of the hold the base error fell only from 59 mV to 23 mV. ``ready``
   still passed (0.17% at 283 ns), but only because of the 125 ns that
   follow the release (wake bench, ``--corner slow_hot --at fc_code=3 --at
   en_offset=-1n``, with the 2 um switches).

Cause
   The switches across Rf and Rc were 2 um PMOS devices. At slow_hot their
   VSG is only about 0.75 V, so their on-resistance was of the order of Rf,
   and the base charged through the pair no faster than through Rf alone
   (a time constant near 25 ns with C1 and Cin).

Fix
   The switch across Rf is now a 16 um PMOS, far below Rf at slow_hot, and
   the one across Rc is 0.8 um, a twentieth of it, so that both base drops
   stay matched while fast charge is on, as Rc is 20 times Rf. On the
   schematic the base was then within 0.72 mV of its final value when fast
   charge ends at every corner with codes 3 and 5 in both clock phases
   (worst at slow_hot), and
   NF at 2.44 GHz moved by less than 0.01 dB (rf bench at tt and slow_hot).
   The new row ``vbase_release`` holds it to 2 mV.

Halving Rf did not help the base at release
-------------------------------------------

What failed
   With the wider switches, the wake bench first reported the base 1.0 to
   2.5 mV off its final value at the release, the worst at fast_hot. Rf
   made from two units in parallel (1.65 kohm) lowered this by only 0.15 mV
   and raised NF by 0.15 dB at tt.

Cause
   The figure was read at the middle of the fc_on edge, where the gates of
   the 16 um switch kick the base by up to 2.9 mV for under a nanosecond.
   The charge itself was within 0.2 mV at tt.

Fix
   Rf is back to one 3.3 kohm unit. The bench reads the base 1 ns before the
   edge for ``vbase_release_err_mv`` and prints the kick apart as
   ``vbase_kick_mv``. The kick dies out long before ``ready``, whose rows
   judge it.

The bias mirror rang
--------------------

What failed
   A 5% step of ibias made the bias line overshoot its new value by 24% at
   tt, 25% at slow_cold and 29% at fast_hot (core bench, ``signoff sim
   signoff/golrin_core.toml core --schematic``, before the fix).

Cause
   Qb is diode-connected through Rc (66 kohm), and Rc with Qb's input
   capacitance makes a second pole near the loop's unity gain, which Cf and
   Qb's transconductance set near 100 MHz.

Fix
   A 0.1 pF capacitor across Rc bypasses it above about 24 MHz. The
   overshoot is now under 0.1% at every corner on the schematic, and the
   core bench holds it to 10% (``mirror_overshoot``). The capacitor makes
   the base step at the
   release larger (4.4 mV ten nanoseconds after it at slow_hot, from
   1.1 mV), and the base is within 0.06 mV of its final value again by
   ``ready`` (wake bench at slow_hot, slow_cold and fast_hot with code 3).

Layout of the core
------------------

These failures were met while drawing the core with ``layout/golrin_core.py``.
Each was found by ``signoff run signoff/golrin_core.toml --only drc,lvs``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - What failed
     - Cause
     - Fix
   * - pSD.b and EXTB.b between rppd units at a 1.4 um pitch, and EXTB.c
       and Sal.b as well at 1.6 um
     - The gaps in pSD, EXTBlock and SalBlock between neighbouring units
       fell just under their spacing rules.
     - A 2.0 um pitch. The planted fault ``resistor_pitch`` goes back to
       1.4 um.
   * - EXTB.c at the resistor row's right tie
     - The tie's pSD lay 0.30 um from the dummy's EXTBlock, where 0.31 um
       is needed.
     - The tie moved 0.2 um outward.
   * - CntB.a, CntB.b, Cnt.b and M1.c1 at the corners of the HBT array
     - Contact rows on the ring's vertical sides overlapped those on the
       horizontal bands and merged into contact bars.
     - Contacts only on the horizontal bands. Metal1 on the sides still
       joins them.
   * - M1.d on the 0.15 um NMOS drain pad
     - The pad, widened for Via1, had 0.061 um² of Metal1, under the
       0.09 um² minimum.
     - Drain pads at least 0.45 um tall.
   * - V4.b1, 55 places
     - Via4 arrays larger than 3 by 3 need 0.29 um spacing.
     - Every via array uses 0.29 um.
   * - LVS found three MIM capacitors where the schematic has four
     - The 0.1 pF capacitor across Rc was added to the schematic after the
       layout was started.
     - Cc drawn, with qbb on the top plate.
   * - V1.a, V2.a, M2.c1 and M3.c1 at the foot of the vss spine
     - Two via stacks drawn over overlapping boxes each filled their own
       cut arrays, and the misaligned cuts merged.
     - One stack covers the joint.
   * - LVS found base and emit shorted
     - Metal4 and Via4 drawn along the whole west emitter bus landed on the
       base bar, which crosses it on Metal4.
     - That bus's Metal4 and its cuts stop short of the base bar and of the
       bias trunks.

Q1 ran at 7.1 mA once wire resistance was extracted
---------------------------------------------------

What failed
   With ``parasitics = "rc"``, the core bench gave Q1 7.13 mA at tt and
   7.71 mA at fast_hot, where the extraction of capacitance alone gave
   5.08 and 5.32 mA (``signoff sim signoff/golrin_core.toml core``).

Cause
   The mirror is set by Reb, 14 ohm in Qb's emitter. The wire from Qb's
   emitters to Reb was a 0.3 um Metal3 stub with single via cuts (about
   9 ohm a cut) and a 40 um run of 0.6 um Metal4, 36.9 ohm in all, and
   Reb's return to the vss port went through single-cut stacks to the far
   corner of the core. Each ohm there raises Q1's current by about 0.4%.

Fix
   Reb now lies directly below Qb. Its head joins Qb's emitters through a
   15.6 um wide Metal3 strap with via arrays (qbe now extracts as 1.8
   ohm, 1.1 ohm of which are the vias inside the kit's npn13G2 cell), and
   its other end drops on a wide stack to the vss port, which moved there
   (0.46 ohm). The bias line, Q1's emitter buses and the collector path to
   M1 were widened too. Q1 now runs at 5.09 mA at tt and 5.33 mA at
   fast_hot with wire resistance, and both configurations extract it.

The input match lost 3 dB on the extracted core
-----------------------------------------------

What failed
   With the core extracted with wire resistance, the worst S11 at slow_hot
   rose from -12.8 dB on the schematic to -9.8 dB, within 1.8 dB of the
   limit, and to -12.9 dB at tt (``signoff run signoff/golrin.toml``).

Cause
   The base wiring of the 40 HBTs adds about 80 fF, half of it to vss, and
   the wiring's resistance adds to Q1's input. L1 and L2 had been set on
   the schematic with estimated wire loads.

Fix
   L1 went from 4.0 to 3.4 nH and L2 from 0.28 to 0.34 nH, chosen from a
   sweep of three by three values with the rf bench at tt, slow_hot and
   fast_hot on the extracted core. The worst S11 is now -12.7 dB at
   slow_hot, S21 there fell from 14.8 to 14.5 dB, and NF improved from
   1.79 to 1.69 dB because L1 loses less.

The off LNA's load took half of the bypass signal
-------------------------------------------------

What failed
   The first bypass, a series-shunt-series path of S1 (100 um), S3 and S2
   (200 um) from Q1's base to rfout, gave a bypass S21 of -6.0 dB at tt and
   -6.2 dB at slow_hot, and a bypass S11 of -7.6 and -6.9 dB, so both of
   its rows missed (``signoff sim signoff/golrin.toml bypass --corner
   tt,slow_hot --schematic``).

Cause
   With M1 off, the tuned load still hangs on rfout, and its tapped
   capacitors still match it to 50 ohm. The bypass then drives about 25 ohm,
   half of its power is lost in L3, and C1 and L1 no longer match the source
   into the path.

Fix
   A fourth switch, S4 in the bypass block, opens the load from rfout in
   bypass, and Rout went from 4 to 2 ohm because S4 adds about 4 ohm in
   series. S1 fell to 50 um and S2 to 150 um. Bypass S21 is now -3.0 dB at
   tt and S11 -11.3 dB, and the high-gain NF rose by at most 0.04 dB over
   the corners (extracted core, the README gives each).

The bypass's .noise sat 0.4 dB above its passive two-port
---------------------------------------------------------

What failed
   The model bench gave the bypass an NF of 3.16 dB from its S-parameters
   with Bosma's noise, and the macro's .noise in bypass gave 3.56 dB, so
   ``model_nf_bypass`` missed its 0.3 dB at tt (``signoff sim
   signoff/golrin.toml model --corner tt``, extracted core).

Cause
   The switches' gates sat directly on the drivers' outputs, so every
   driver's channel noise reached the path through the gates' capacitance.
   The kit's PMOS model gives 1.88 times 4kT Re(Z) with no drain current
   (an sg13_lv_pmos of 10 um at a gate of -1.2 V and 0 V across its channel,
   .noise against its own AC impedance at tt), where the NMOS gives 1.03.
   Such noise is not thermal, and a passive two-port cannot hold it. With
   the switches' gates shorted to ground by 1 nF in a copy of the deck, the
   two agreed within 0.02 dB.

Fix
   Each switch gate is now fed through 10 kohm of rppd, the usual way to let
   an RF switch's gate follow its channel. The bypass NF fell to 2.64 dB,
   its S21 rose by 0.5 dB, the model and the transistors agree within
   0.03 dB, and the high-gain S21 gained 0.3 dB.

Bypass ready with little margin at fast_hot
-------------------------------------------

What failed
   With a 20 kohm and 0.6 pF delay, ``ready`` rose 8.2 ns after ``gain`` fell
   at fast_hot, while the bypass S21 reached 0.5 dB of its final value
   after 7.4 ns, and the error at ``ready`` was 0.22 dB of the 0.5 dB
   allowed (``signoff sim signoff/golrin.toml mode --corner
   slow_cold,slow_hot,fast_hot``, extracted core).

Cause
   The gate resistors slow the switches, so the path now settles in 7 to
   10 ns rather than 4 ns, while the delay had been sized before them.

Fix
   The delay resistor went to 30 kohm. ``ready`` now follows ``gain`` by
   11.8 ns at fast_hot, 14.7 ns at tt and 18.4 ns at slow_cold, against
   50 ns, and the worst error at ``ready`` is 0.08 dB (same command).

The two-tone products read several dB off with gear steps
---------------------------------------------------------

What failed
   The first two-tone runs, with gear integration at 10 ps steps, put the
   high-gain IIP3 1.3 dB below a run at 2.5 ps, with the products off by
   2.6 and 5 dB and spurious lines near -70 dBc. The same steps read a single
   tone 0.06 to 0.09 dB low in the p1db bench (``signoff sim
   signoff/golrin.toml ip3 p1db --corner tt --schematic``).

Cause
   Gear damps a tone by a little at each step, and the error reaches the
   weak third-order products far more than the fundamentals. Trapezoidal
   steps of 20 ps raised a floor near -60 dBc, as high as the products, and
   linear resampling of the uneven steps onto the FFT grid added 0.2% of
   error at the tone, some of which landed on the products. A 50 ns window,
   one period of the 20 MHz spacing, put the tones half a bin off.

Fix
   The ip3 bench integrates with trapezoidal steps of 10 ps, resamples with
   cubic interpolation and reads 100 ns, so that both tones and both
   products fall on bins. Its IIP3 agrees with gear at 2.5 ps within
   0.02 dB. The p1db and function benches use trapezoidal steps of 20 ps,
   within 0.01 dB of gear at 2.5 ps.

The p1db bench could not find the bypass's compression
------------------------------------------------------

What failed
   In bypass the old p1db bench stopped at -10 dBm, where the gain is still
   flat within 0.01 dB, and its post script failed with "the gain never
   falls 1 dB below its small-signal value". Its 12 levels of 120 ns also
   took about 14 minutes of one core on the extracted core in CI.

Cause
   The levels were chosen for high gain, and each level started from a
   fresh operating point, so every level waited for the bias to follow the
   rectified tone.

Fix
   The tone's amplitude now steps through its levels in one transient, so
   each level starts from the bias that the level below left, and the levels
   follow the gain mode: -40 to -10 dBm in high gain, longest at the knee,
   and -20 to +14 dBm in bypass. A reference level shorter than 15 ns read
   0.2 dB low, because its window held the step, so none is shorter.

The reset test left outputs unknown once the clock gate was modelled
--------------------------------------------------------------------

What failed
   With the clock gate modelled in the Icarus reset test, the sequencer's
   outputs stayed X after the test's reset (``bash verif/seq.sh``).

Cause
   The gate holds the clock off while the enable is low, so no clock edge
   reaches the flops, and the old test had relied on an edge to clear them.

Fix
   The enable starts unknown and falls at 1 ns, which gives the falling edge
   that the asynchronous clear takes, as the reset level does in the cells.

Two layout builds at once broke each other's PCells
---------------------------------------------------

What failed
   Three clones ran ``make all`` at the same time, and two of the three
   core builds stopped in KLayout with ``FileNotFoundError:
   /tmp/bondpad_code_pre.py`` and then ``SG13_dev has no PCell cmim``.

Cause
   The kit's PCell library writes each preprocessed PCell module under a
   fixed name in the temporary folder while it loads, and removes it again.
   Two KLayout runs that load the library together remove each other's
   files. A fault check that rebuilds the GDS in its copy while another
   build runs would meet the same race.

Fix
   ``layout/golrin_core.py`` gives each PCell run its own temporary folder
   through TMPDIR, which the library honours. Two builds of the core in
   separate folders then both finish.

The first extraction of golrin_analog lost 1.8 dB of S21
--------------------------------------------------------

What failed
   With golrin_analog drawn and extracted with wire resistance, S21 at
   2.44 GHz fell by about 1.8 dB against the schematic, at every corner
   (``signoff sim signoff/golrin.toml rf``, first drawing).

Cause
   L3's current returns through the drain pin, C3, C4 and vss, and every
   ohm in that loop lowers the tank's Q. Magic gives Metal5 88 mohm a
   square and each Via1 to Via4 cut 9 ohm, and the first drawing reached
   C3's top plate through a narrow via stack (0.62 ohm) and returned C4's
   current to a vss label far from it (0.18 ohm).

Fix
   The drain pin is a 14 um TopMetal2 band that lands on C3's top plate
   (0.07 ohm), the vss label sits where C4's return meets the strap
   (0.05 ohm), and S4 sits beside the middle of Rout, where Magic puts
   Rout's lumped terminal. Strapping the switch fingers on Metal2 and
   Metal3 was tried as well and made things worse, because it added
   capacitance at the base through S1. With L2 set to 0.33 nH and L3 to
   1.14 nH on the extraction, the worst S21 is 13.82 dB and the worst S11
   -12.03 dB, both at slow_hot.

KLU stalled the bypass compression run on the extraction
--------------------------------------------------------

What failed
   On golrin_analog's extraction the p1db bench in bypass had not finished
   after 25 minutes at tt, where it took 67 s on the extracted core. A cut
   of its first 4 ns took 94 s with KLU, at 34 Newton iterations a time
   point, and 5.4 s with the default solver (``ngspice -b`` on a copy of
   the run folder, one thread).

Cause
   Not found beyond the solver: the same deck converges in about three
   iterations a point without KLU. The extraction has about 2,300
   resistors and 860 capacitors, most of them in the switches' fingers.

Fix
   The p1db bench no longer selects KLU. Its high-gain run also became
   faster without it (381 s against 476 s). The other transient benches
   keep KLU, which still halves their time, and the pd bench cannot find
   its operating point without it.

The noise analysis lost its operating point at a mismatch sample
----------------------------------------------------------------

What failed
   In the first whole run on golrin_analog's extraction, the rf bench at
   slow_hot, mismatch sample 7, printed S21 and S11 but no NF: the
   operating point of ``.noise`` failed through gmin stepping, source
   stepping and the transient start. A later run failed the same way in
   the bypass bench at sample 50, with ``rshunt=1e12`` in the options.

Cause
   The bench altered its ports from 50 ohm to 1 uohm for ``.noise`` and
   put noiseless 50 ohm resistors in series. That circuit has the same DC
   solution, and the same netlist converged without the alter. We take
   the cause to be the 1 uohm branch in a matrix that already holds the
   twelve dummy npn13G2 of the array, whose four terminals are all on vss
   and whose inner nodes ngspice reports as singular. Magic numbers the
   extracted nodes differently from run to run of the same GDS, and the
   failing sample moved with the numbering: sample 7 converged in a later
   extraction with the alter still in place.

Fix
   A port's own 50 ohm is noiseless in ngspice (a 50 ohm resistor behind
   a port gave exactly its own 4kTR at the output), so the rf and bypass
   benches now run ``.noise`` on the circuit of their S-parameters with no
   alter, and the noise figure is unchanged to five digits at every
   corner. Both failing netlists then converge. The model bench sets its
   noiseless source resistances with the port's z0 in the same way, in
   place of a 1 uohm port and a resistor.

The model rejected the noise of a series-only network
-----------------------------------------------------

What failed
   Once the input network became the extracted path from rfin to tap and
   L1, the model bench failed its physical check on the network's noise
   correlation matrix at every corner.

Cause
   C1 and L1 are pure series elements, with no current noise. Taken from
   simulated S-parameters, rounding left that noise at about -1e-34, and
   the check rejected any negative eigenvalue.

Fix
   ``golrin_model.from_chain_correlation`` clips negative eigenvalues within
   1e-9 of the matrix's scale, and a test keeps a larger negative one
   failing.

Flattening the npn13G2 cells brought no wire resistance into Q1
---------------------------------------------------------------

What failed
   A copy of the core's GDS with its 54 npn13G2 cells flattened into
   golrin_core, extracted with ``parasitics = "rc"``, gave the same netlist
   as the hierarchical GDS: 54 npn13G2 with one 0.07 um by 0.9 um emitter
   each, a unique LVS match, and the same 613 wire resistors and 474 fF.
   Q1's 40 bases and emitters still sat on the base and emit ports, and the
   core bench at tt gave 5.048 mA on both (``signoff extract`` and
   ``signoff sim CONFIG core --corner tt`` on a copy of
   ``signoff/golrin_core.toml`` with its layout on the flattened GDS).

Cause
   The sign-off flattens every layout into one cell before Magic reads it,
   so the cells' hierarchy never reached the extraction. Magic's resistance
   extraction cannot place the terminals of an npn13g2 (it reports a missing
   gate connection at each of Q1's bases) and leaves them on the net's named
   node, where the sign-off also joins the label over each emitter. For Q1
   that node is the port. Qb's emitter net is named from the label over one
   of its emitters, so its extraction holds that cell's Via1 stack (1.1 ohm)
   for both Qb cells.

Fix
   None in the extraction. The README's Layout section gives a hand estimate
   from the kit's cell: 1.79 ohm of base contact and 1.13 ohm of emitter
   Via1 a cell, at most 0.006 dB of NF, and Q1's current 0.5% lower than
   extracted (core bench at tt on copies of the extracted core with those
   resistors added).

The logic's drive cells lost their supplies and stopped the clock tree
----------------------------------------------------------------------

What failed
   In the first runs of golrin_ctrl through the flow, the drive cells that
   the floorplan step marks dont-touch came out with VDD and VSS open, and
   clock tree synthesis then stopped with an error on the gated clock.

Cause
   The flow's global connection passes over a dont-touch instance, and the
   marks were set before it ran. The gated clock's net is a drive cell's
   output, so it is dont-touch too, and CTS refuses such a net rather than
   leave it alone.

Fix
   ``flow/footprint.tcl`` joins the supplies before it marks the drive
   cells, and ``flow/cts.tcl`` keeps gclk out of the tree, so the clock gate
   drives the eight flops directly as the drive schematic has it. The
   routed netlist's check (``flow/seq_spice.py --kept``) fails if a drive
   cell is missing, retyped or buffered.

The first macro joined ibias to a control line
----------------------------------------------

What failed
   The first LVS of golrin_macro found a control net's gates and drains on
   the ibias port, and left clamp_on and bias_on unmatched.

Cause
   ibias ran west through the channel between golrin_analog and the logic
   on a Metal3 track 1 um high, which overlapped the next track up, the
   one of the first control net.

Fix
   ibias's track in ``layout/golrin_macro.py`` is 0.6 um high and the
   control tracks start above it at the same 0.8 um pitch as each other.
   LVS then matched (``signoff extract`` on golrin_macro).

The macro's function bench read the tone low with long steps
------------------------------------------------------------

What failed
   To shorten the function run on golrin_macro's whole extraction, the tone
   was started at 200 ns and the transient's largest step raised from 20 ps
   to 100 ps. The error control then took steps near 52 ps while the tone
   ran, and the gain read 15.13 dB against 15.79 dB with 20 ps steps
   (``signoff sim`` of the function bench at tt on copies of
   ``signoff/golrin_macro.toml``).

Cause
   The local error bound lets the trapezoidal steps grow to about an eighth
   of the tone's period, where the measured phasors lose accuracy.

Fix
   An unloaded pulse in ``bench/macro_function.sp`` sets a breakpoint every
   20 ps from the tone's start, so the steps stay at 20 ps while the tone
   runs and only the wake-up before it takes longer ones. The gain then read
   15.79 dB again, and the run took 717 s against 1,210 s.

The 5.8 GHz channel's first cut was matched too low
---------------------------------------------------

What failed
   The first golrin_58, with the plan's Cex of 0.36 pF, L1 of 1.1 nH and
   L2 of 0.08 nH beside 50 pH of estimated emitter wiring, gave a worst S11
   of -9.1 dB from 5.725 to 5.875 GHz at tt, 1.1 dB inside the row, with
   S21 at 15.9 dB (rf58 at tt on the schematic, through a scratch script that
   wrote the cells' values into copies).

Cause
   Re(Zin) at 5.80 GHz was 33 ohm. With Cex that large most of Cin is the
   capacitor, so gm/Cin and with it the real part that L2 makes is low,
   and Cex also adds to Q1's noise at the input.

Fix
   Cex was cut to 0.1 pF, about 2 fF per emitter, and L2 raised to
   0.16 nH. A sweep of Cex at 1, 50, 100 and 200 fF over the corners showed
   that a Cex of 0.1 pF holds the match's reactance within -9 to +4 ohm,
   where none left -14 to +1 ohm. The tap was then retuned (C3 0.85 pF, C4
   1.3 pF) from an output impedance of 35 ohm. The worst S11 is now -16.2
   dB at fast_hot, S21 16.26 dB at tt and NF 1.05 dB.

The 5.8 GHz two-tone products sat on the integrator's floor
----------------------------------------------------------

What failed
   ip3_58 with trapezoidal steps of 8 ps, the step that holds a 5.8 GHz
   tank's tune, gave a slope of the third-order products of 2.48 at tt,
   under the row's 2.5 (``signoff sim signoff/golrin.toml ip3_58 --corner
   tt``).

Cause
   At 8 ps the integration error puts a spurious floor near the products
   at -40 dBm per tone, so the lower level read -65 dBc and flattened the
   slope. At 4 ps the lower level reads -70.5 dBc.

Fix
   ip3_58 runs at 4 ps, where the slope is 3.14 and IIP3 -4.7 dBm. The
   doubled cost was taken back by a shorter run: the products read over
   100 ns from 20 ns after the tones' start lie within 0.04 dB of those
   read from 120 ns, so each level runs 120 ns in place of 220 ns.

The 5.8 GHz wake bench lost its operating point at a crossing
-------------------------------------------------------------

What failed
   At the crossing ff_wcs_hot (ff transistors, wcs passives, 1.26 V,
   85 C), wake58 with code 3 and ``en`` 1 ns before a clk edge found no
   operating point in power-down: dynamic and true gmin stepping and source
   stepping all failed, and ngspice stopped with "timestep too small"
   (``signoff sim crossings/golrin_crossings.toml rf58 stab58 wake58`` at
   the seven crossings). The same deck at code 15 converged.

Cause
   With the bias off, Qb's collector and the Rc chain hang on the base clamp
   alone, and the KLU solver gave up on the nearly singular matrix. The
   circuit is the same at both codes, so the failure was numerical.

Fix
   wake58 keeps ngspice's default solver, which found the operating point
   at that crossing, with ``ready`` at 282.7 ns and the errors at ``ready``
   0.015% and 0.001 mV, as with gmin raised to 1e-10 or a 1 Tohm shunt on
   every node under KLU. The run takes 67 s at tt against 52 s with KLU.

The mode bench read the bypass gain low with trtol at 7
-------------------------------------------------------

What failed
   To shorten the wake and mode runs, trtol was set back from the 1 that
   ngspice forces on a circuit with XSPICE devices to SPICE's own 7
   (``set xtrtol=7``). The mode run at tt then took 167 s against 297 s, but
   the bypass gain of its tone read -3.603 dB against -3.553 dB (``ngspice
   -b`` on copies of the run folder of ``signoff sim signoff/golrin.toml mode
   --corner tt``, one thread).

Cause
   The error control lets the gear steps in the tone grow from a median of
   5.5 ps to 10 ps, and gear damps a 2.44 GHz tone more at longer steps, as
   in "The two-tone products read several dB off with gear steps".

Fix
   The mode bench sets trtol to 3 in its runs with a tone, which holds the
   steps near 8 ps and the bypass gain within 0.03 dB of trtol at 1, and to 7
   in the low pulse of ``gain``, which runs no tone. The wake bench runs no
   tone and takes 7.

The function bench read the tone low at slow_cold with trtol at 7
-----------------------------------------------------------------

What failed
   With ``set xtrtol=7`` the function bench's steps in the tone grew from
   about 8 ps to its largest step, 20 ps, and the run took half the time.
   The gain read 15.997 dB against 15.981 dB at tt, but 15.724 dB against
   15.830 dB at slow_cold (``signoff sim signoff/golrin.toml function`` at
   tt, and ``ngspice -b`` on copies of its run folder at slow_cold, one
   thread).

Cause
   The trapezoidal steps of 20 ps read the tone differently at the two
   corners. Why slow_cold moves six times more than tt was not found.

Fix
   The function bench keeps the trtol of 1 that ngspice sets with its d_cosim
   view. It runs once, at tt, so the change would have saved about two CPU
   minutes of the sign-off.

npn13G2 sizing figures lost to rounding
---------------------------------------

What failed
   The 2.44 GHz sizing table moved in most of its rows when only the order
   of its deck's lines changed. Moving the intrinsic device to the end of
   the netlist changed the imaginary part of its y21 by up to 72% and its
   fT and Cin by a few percent for one emitter at slow_hot. The noise fit,
   which a linear two-port satisfies exactly, left residuals up to 2.5e-3
   (``python3 sizing/npn13g2.py`` as it was, against copies of its decks).

Cause
   The base was driven through a 1 F block, and each source termination was
   built from a 1 F capacitor or a 1 fH coil in series. At 2.44 GHz the
   block's admittance is 1.5e10 S against about 1e-4 S at the base of one
   emitter, so the base current came out of the difference of two nearly
   equal terms with two or three digits left, and those digits followed
   the solver's pivot order.

Fix
   The intrinsic device is driven by an AC source in series with its base
   supply, and the series L and C of each termination are held to reactances
   of the order of the termination itself. Reordering the deck (tried on one
   emitter at slow_hot and at fast_hot) now moves no printed figure by more
   than 2e-10, and the fit residuals are below 2e-7 in both tables. At tt, on
   one emitter at 0.1 mA, Fmin, Rn and Zopt agree with ngspice's own ``.sp``
   noise analysis within 5e-5 (0.2601 dB, 316.65 ohm, 7878+j4640 ohm), where
   the table had read 0.2345 dB and 8205+j5503 ohm. Across the regenerated
   table Fmin moved by up to 21% of its dB value, Zopt's reactance by up to
   25% and fT and Cin by up to 2.5%, the largest changes falling on one or
   two emitters without Cex. The rows of 4 emitters at tt that golrin_core
   cites moved by at most 2.4% in Fmin and 4.4% in Zopt's reactance. Q1 was
   finally set by the macro's NF, which does not use this table.

Time-outs of the 2.4 GHz transients in a whole CI run
-----------------------------------------------------

What failed
   The first two whole CI runs with the 5.8 GHz channel ended in SIGNOFF FAIL
   for ``signoff/golrin.toml``, because the function and ip3 runs had not
   finished within their time-outs of 10 minutes, and the second also for
   ``signoff/golrin_macro.toml``, whose function run passed its 30 minutes.
   The high-gain p1db run finished within about a minute of its 15. Every
   row that ran was met, and every fault was caught.

Cause
   On this machine, in a whole CI run with the four configurations side by
   side, these transients on golrin_analog's extraction take two to three
   times the times that the README gives from earlier runs (the function
   bench near 250 s and p1db near 380 s at tt). The first run also shared the
   machine with a sizing sweep.

Fix
   The time-outs are now about three times a run's time under that load:
   function 30, p1db 40, ip3 30 and model 40 minutes in
   ``signoff/golrin.toml``, 20 minutes for each 5.8 GHz bench that had 10, and
   60 minutes for golrin_macro's function run. No row, setting or limit
   changed.
