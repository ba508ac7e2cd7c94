Golrin datasheet
================

Golrin is a 2.4 GHz low-noise amplifier hard macro for the receive path of a
low-power radio SoC on IHP SG13G2. It amplifies the antenna signal from a
50 Ω source into a 50 Ω port by about 16 dB, with a noise figure of at most
3.5 dB at 2.44 GHz over its supply and temperature range. It powers down
while ``en`` is low, wakes in under 400 ns and then asserts ``ready``. With
``gain`` low it biases the amplifier off and passes the signal through a
switch path at about −3.5 dB, for inputs up to about +10 dBm.

The input stage is a noise-matched npn13G2 common-emitter device with
inductive emitter degeneration and an NMOS cascode. A diode-connected
npn13G2 mirror biases it from the SoC's reference current, and a small
sequencer shorts the bias filter for a few clock cycles at wake-up and then
stops its own clock. The bypass joins Q1's base to ``rfout`` through two
series switches with a shunt between them, and a fourth switch opens the
tuned load from ``rfout``, so the input network matches the source into the
path. The three coils are off the macro, on its pins ``tap``, ``base``,
``emit`` and ``drain``.

Operating conditions
--------------------

=====================  ==========================  =====================================================
Condition              Range                       Note
=====================  ==========================  =====================================================
Supply ``vdd``         1.14 to 1.26 V
Temperature            −40 to 85 °C                junction, all four corners reach both ends
Reference ``ibias``    250 µA ±10%                 within 1% no later than 20 ns after ``en``
Clock ``clk``          32 MHz                      runs from a rise of ``en`` or ``gain`` until ``ready``
Power-up               ``en`` low while vdd rises  with ``en`` high the sequencer starts in any state,
                                                   and ``ready`` can be high at once, with fast charge
                                                   on and the bias not settled
Source and load        50 Ω, returned to the       RF ports, DC-blocked input
                       macro's vss
=====================  ==========================  =====================================================

Every figure is for vdd and vss ideal at the macro's pins. Any inductance
between vss and the ground of the RF source and load adds to L2 and is
shared by the input and the output, so even a small one can take S11 past
its limit and mu below 1. vdd must be decoupled at the macro, because L3
returns through it.

Ports
-----

==============  =========  ================================  =========================================
Port            Direction  Level                             Function
==============  =========  ================================  =========================================
vdd             supply     1.14 to 1.26 V                    core, drivers and logic
vss             ground     0 V
rfin            input      RF, 50 Ω                          DC-blocked inside
rfout           output     RF, 50 Ω                          tap of the tuned load, at 0 V through Rsh
tap             coil       RF                                C1's output, to L1 (3.4 nH, Q 10)
base            coil       RF, about 0.8 V                   Q1's base, the other end of L1
emit            coil       RF, a few mV                      Q1's emitter, to L2 (0.33 nH) and vss
drain           coil       RF, at vdd through L3             M1's drain, to L3 (1.14 nH) and vdd
ibias           input      250 µA into the pin, 0.78–0.92 V  reference current, gated by the SoC
en              input      CMOS, asynchronous                high is active, low is power-down,
                                                             held low while vdd rises
gain            input      CMOS, static                      high is the amplifier, low the bypass
clk             input      CMOS, 32 MHz                      sequencer clock, gated inside the macro
fc_cycles[3:0]  input      CMOS, static                      fast-charge hold, clamped to 3 to 5
ready           output     CMOS                              the path that ``gain`` selects has settled
==============  =========  ================================  =========================================

Every ``fc_cycles`` code meets the 400 ns wake-up. Codes 0 to 2 act as 3 and
codes 6 to 15 as 5, and the default is 3. With code 15 (acting as 5) and
``en`` 30 ps after a clock edge, ``ready`` comes 375.6 ns after ``en`` at
slow_hot, the worst of row ``ready_time`` in the table below. The pin range of
``ibias``, 0.78 to 0.92 V at 250 µA, is the wake bench's ``ibias_v`` over the
four corners in the same run. With ibias 10% low the pin falls to 0.775 V at
fast_hot. Both come from the extracted golrin_analog with the drive as a
schematic.

The SoC may stop ``clk`` once ``ready`` is high, in either mode, and must run
it again from every rise of ``en`` or ``gain`` until ``ready``. In bypass the
macro leaves ``ibias`` open, so the SoC may gate its reference with ``en``
and ``gain``. A rise of ``gain`` wakes the amplifier as ``en`` does, and the
same wake-up rows hold for it. A fall of ``gain`` brings ``ready`` back
within 12.0 to 18.7 ns over the corners, after the bypass S21 has come
within 0.5 dB of its final value (rows ``bypass_ready_time`` and
``bypass_settled``). A pulse of ``gain`` as short as 5 ns in either mode
drops ``ready`` at once, and ``ready`` returns only when the selected path
has settled (rows ``gain_pulse_*`` and ``bypass_pulse_*``).

Modes
-----

The typical figures at 2.44 GHz, tt, on the extracted golrin_analog with the
coils as lumped models and the drive as a schematic:

========================  =========  =========  =============================================
Figure                    High gain  Bypass     Run
========================  =========  =========  =============================================
S21                       16.0 dB    −3.5 dB    ``rf`` and ``bypass`` benches
NF from 50 Ω              1.25 dB    3.07 dB    ``rf`` and ``bypass`` benches
Worst S11, 2.40–2.48 GHz  −14.8 dB   −12.1 dB   ``rf`` and ``bypass`` benches
Input P1dB                −13.7 dBm  +10.3 dBm  ``p1db`` bench, ``--at gain=0`` in bypass
Input IP3                 −0.6 dBm   +28.0 dBm  ``ip3`` bench, two tones at 2.43 and 2.45 GHz
========================  =========  =========  =============================================

IIP3 comes from a two-tone transient with the tones 20 MHz apart, read by FFT
over whole periods of their difference after the bias has settled. The
third-order products at 2.41 and 2.47 GHz are extrapolated from −40 and
−30 dBm per tone in high gain and from −20 and −10 dBm in bypass, where they
move 3.00 dB per dB of input in both modes (rows ``ip3_slope`` and
``ip3_slope_bypass``). At −40 dBm per tone the products sit 78.9 dB below
the tones in high gain, and at −20 dBm 96.1 dB below in bypass. These
figures are from the ``p1db`` and ``ip3`` runs at tt in the CI run that the
README quotes.

Figures
-------

The table holds every row of the specification and the project's own rows.
It is generated by ``doc/datasheet.py table`` from the ``spec/values.csv``
files that ``signoff run`` of ``signoff/golrin.toml``,
``signoff/golrin_macro.toml``, ``signoff/golrin_analog.toml`` and
``signoff/golrin_core.toml`` leave in ``build/signoff``, in the
run of ``.ci/run`` that the README quotes. Least and worst are taken over the
four corners (tt, slow_cold, slow_hot, fast_hot), the mismatch samples and the
rows' sweep points. Typical is the median of the runs at tt. The RF and
wake-up rows run on golrin_analog's extracted layout, with wire resistance and
capacitance, and on the logic's schematic. The model row compares the
Python noise model with that same netlist. The power-down row runs the
routed logic block as kit cells, and the hard macro's own row runs on
golrin_macro's whole extraction with the logic as transistors. The
sequencer's rows come from logic simulation of the RTL and from the routed
flow. Stretch rows are left out.

.. include:: datasheet_rows.rst

The rule rows, LU.b and the wide-line spaces, are measured on the built GDS
of the core, golrin_analog and golrin_macro by the project's rule script, as
command benches of ``signoff/golrin.toml``. In the core the farthest N+ area
outside a well lies 7.87 µm from a substrate tie, and in golrin_analog and
golrin_macro 17.6 µm, at the far end of S2 (at most 20 µm). The least margin
beside a wide line is 0.050 µm in the core and golrin_analog, and 0 µm in
golrin_macro, in the logic's standard cells (at least 0).

Noise model
-----------

The model describes golrin_analog at its base pin, with L2 in its emitter
and L3 at its drain, as a noisy two-port with veq, ieq and their
correlation, fitted at each corner from ``.noise`` runs of its extraction at
six source terminations and from its S-parameters. The input network (the
extracted path from ``rfin`` to ``tap``, then L1 with its loss) is measured
with ``.sp`` at the same corner and adds its thermal noise at the circuit's
temperature. The cascade predicts the macro's NF from 50 Ω, which
the same command compares with the macro's own ``.noise``. Fmin, Zopt and Rn
below are the core's, at the base. The source that the input network shows the
base is about 54 + j43 Ω at tt. In bypass the model takes the whole
macro as a passive two-port, its S-parameters at the corner with Bosma's
noise, and its NF from 50 Ω stays within 0.04 dB of the macro's ``.noise`` in
bypass at every corner (row ``model_nf_bypass``).

.. include:: datasheet_model.rst

Curves
------

The curves come from ``make datasheet``, which runs the stab and model
benches at the four corners in both modes and the wake bench at tt, all on
the extracted golrin_analog with the drive as a schematic, and then draws them
with ``doc/datasheet.py curves``. Each figure's foot names its run.

.. figure:: datasheet_sparameters.png

   S21, S11 and S22 from 1.5 to 3.5 GHz in high gain, from the stab bench's
   Touchstone file at each corner.

.. figure:: datasheet_bypass.png

   S21 and S11 from 1.5 to 3.5 GHz in both modes, high gain solid and bypass
   dashed, from the stab bench at each corner.

.. figure:: datasheet_nf_band.png

   NF from 50 Ω across 2.3 to 2.6 GHz. The lines are the macro's ``.noise`` on
   transistors, and the dots are the model fitted at each frequency.

.. figure:: datasheet_nf_source.png

   NF of the macro against the source impedance at 2.44 GHz and tt, from the
   model alone. A sweep of source impedances on transistors at every corner
   is too long for CI, so only three real sources (25, 50 and 100 Ω) are
   also run on transistors. At each of the four corners the model gives the
   same NF there to the fourth decimal of a dB (``model_curves.csv`` of the
   same runs).

.. figure:: datasheet_mu.png

   Stability factor mu from 0.1 to 20 GHz at each corner in both modes,
   bypass dashed, computed from the stab bench's S-parameters with
   scikit-rf.

.. figure:: datasheet_wake.png

   Wake-up at tt with ``fc_cycles`` 3 and ``en`` 1 ns before a clock edge:
   the base of Q1, the supply current into ``vdd`` and ``ibias``, and
   ``ready``. The sequencer runs in d_cosim (Icarus), and the clock gate and
   drivers are transistors.

Layout
------

.. figure:: golrin_macro_layout.png

   golrin_macro, 280 µm by 332.13 µm (92,988 µm²), from ``make plot``:
   golrin_analog in the north, the routed logic block golrin_ctrl on the
   south edge under golrin_analog's control pins, and the channel between
   them. vdd and vss are the TopMetal2 straps along golrin_analog's north
   and south edges, taken out to both edges of the macro.

Pins
~~~~

The pin map is generated by ``doc/datasheet.py pins`` from the LEF abstract
that Magic writes from the macro's GDS (``make macro``). RF and coil pins
are on TopMetal2, the logic pins on Metal2 and ibias on Metal4.

.. include:: datasheet_pins.rst

Views
~~~~~

==============================  ================================================  ===============================
View                            File                                              Made by
==============================  ================================================  ===============================
GDS                             ``build/gds/golrin_macro.gds``                    ``make macro``
LEF abstract                    ``build/lef/golrin_macro.lef``                    ``make macro`` (Magic)
LVS netlist                     ``cells/golrin_macro.spice`` with                 hand-written, and ``make
                                ``build/flow/golrin_ctrl.spice``                  ctrl_spice`` from the routed
                                                                                  block
SPICE model with coils          ``cells/golrin.spice`` and the cells it includes  hand-written
Pin model for SoC testbenches   ``rtl/golrin_pins.sv``                            hand-written
Python noise model              ``model/golrin_model.py``                         hand-written, fitted by
                                                                                  ``model/model_bench.py``
==============================  ================================================  ===============================

The SPICE model runs golrin_ctrl from ``cells/golrin_ctrl.spice`` with the
sequencer's released or d_cosim view for simulation, or from the routed
netlist for transistor-level power-down and LVS.

.. figure:: golrin_analog_layout.png

   golrin_analog, 262 µm by 237.1 µm, from ``make plot``: the core (placed
   transposed, left of centre), C1 in the north-west corner, C3 and C4 on
   one bottom plate in the middle, Cdec under the north strap, and S2, S4
   and Rsh beside the east edge. RF pins are on the west and east edges and
   the control pins on the south edge.

.. figure:: golrin_core_layout.png

   The drawn core, 116.8 µm by 113.3 µm, placed inside golrin_analog.
