wakebiquad datasheet
====================

wakebiquad is a duty-cycled channel filter for the low-IF receive chain of a
low-power radio on SKY130. It is a voltage-mode universal biquad of three
differential difference current conveyors (DDCCs), four res_high_po resistors
and two grounded cap_mim_m3_1 capacitors, set to fo = 1.59 MHz and Q = 1. It
runs from one 1.62 to 1.98 V supply over -40 to 85 C, sleeps with its bias
off, and gives a settled bandpass output within 2.5 us of leaving
power-down.

The macro carries its own bias. A beta-multiplier reference with a start-up
branch feeds a cascode bias distribution with power-down clamps and a
fast-charge window, and a current-comparator detector raises READY once the
bias has settled. While asleep the integrating capacitors are held at VCM,
so the filter starts from rest at every wake-up.

Block diagram
-------------

::

   PD --+----------------+------------------------------------------+
        |                |                                          |
   +----v-----+  IREF  +-v----------+  VBN VBNC      +--------------v---+
   | bias_ref |------->| bias_dist  |--VBP VBPC----->|     biquad       |
   | beta     |        | clamps,    |--PDB---------->| three ddcc,      |
   | multiplier        | fast charge|                | R1 to R4, C1, C2 |
   +--+----+--+        +-----+------+                +--+--+---+---+----+
      |    |                 | IRPL                     |  |   |   |
      |    | ICHK    +-------v---------------+         HP  BP BPN  LP
      |    +-------->|       ready_det       |
      |      RUN     | IRPL against 0.85 ICHK|   VIN1 VIN2 VIN3 VCM
      +------------->| blanked until RUN     |   into biquad
                     +-----------+-----------+
                                 |
                               READY        (PD also reaches ready_det)

With VIN2 and VIN3 at VCM the filter's denominator is
s^2 R2 R3 C1 C2 + s R1 R3 C2 / R4 + 1, so R2 and R3 set fo, R1 alone sets Q,
and the BP peak gain is R4/R1. HP is taken at the x of the first conveyor, BP
at the second and its inverse BPN at the third, and LP is the second
integrating capacitor. VIN2 injects a bandpass term of unity peak gain in
the ideal filter, and less in the built one, as Q falls short of R4/R1, and
VIN3 a lowpass term, for the universal modes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - PD
     - in
     - power-down, high to sleep; about 1.6 pF
   * - VCM
     - in
     - signal ground, 1.0 V, driven from at most 50 Ohm up to 10 fo; returns
       R1 to R4 and the z holds
   * - VIN1
     - in
     - signal input, high impedance (a conveyor gate)
   * - VIN2, VIN3
     - in
     - universal-mode inputs, held at VCM for the bandpass response
   * - HP, BP, BPN
     - out
     - x outputs; drive gates only, like LP, because current drawn from them
       enters the integrators and moves fo and Q
   * - LP
     - out
     - integrator node; drives gates only
   * - READY
     - out
     - high once the bias has settled, rail to rail

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - VCM
     -
     - 1.0
     -
     - V
   * - VCM source impedance, up to 10 fo
     -
     -
     - 50
     - Ohm
   * - Signal at VIN1, for THD under 1%
     -
     -
     - 200
     - mVpp
   * - Load on each of HP, BP, BPN and LP, an unused one too
     - one conveyor gate and 30 fF
     -
     -
     -
   * - PD high time, each power-down
     - 50
     -
     -
     - ns

Electrical characteristics
--------------------------

The characteristics come from `signoff run signoff/wakebiquad.toml` at three
corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors
high) and ff_hot (1.98 V, 85 C, low). Min and max are taken over those
corners and typ is tt. ddcc and bias_dist are simulated from their drawn and
extracted layouts and bias_ref and ready_det from their schematics, between
the schematic resistors and capacitors of the filter. The From column says
whether a figure comes from these transistors (drawn core) or from the
model. Signoff's own table calls every transistor figure "on the schematic",
since two cells are still schematic. Every bench feeds VIN1 and VCM through
50 Ohm and PD through 1 kOhm with a 1 ns edge, and loads each output with the
y input of a biased conveyor of the same design and 30 fF. That next stage
returns its currents through the macro's VCM and its 50 Ohm. With VCM held by
a stiff source, HP at fo/10 is that of the second-order highpass, -40 dB at
Q = 1, and the table's figure includes a partial cancellation by the next
stage's return current.

.. include:: datasheet_table.rst

The curves below come from `signoff run signoff/wakebiquad.toml` at commit
56e61a2 (2026-12-25), in the clean-clone CI run, the run that the pictures
name. The table comes from the same command at 47d830e (2026-12-26), a
commit that changed only documents and a limit after it, in a clean clone;
its values give the same figures. The LP offset is the worst of the 30
fixed-seed mismatch samples at tt, and the reference current is the least of
the .op and the 20 us supply ramp at each corner.

.. figure:: datasheet_response.png

   HP, BP and LP magnitude at the three corners (ac bench).

Model
-----

The model (wbq/model.py, bench model) predicts fo, Q and BP noise from the
conveyors' own figures. At each corner it simulates the three conveyors under
their filter loads and reads the complex y-to-x gain of each input, Rx, the
x-to-z current gain, the capacitance at x whose current z copies (Cx, about
2.5 pF including the 1.15 pF compensation capacitor, the pin wire and the next
stage), Rz, Cz and each Cy, near fo. It solves the filter's full denominator
with those figures and the conveyors' lags, and runs the filter's own ac at
the same corner for comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - fo, model (MHz)
     - 1.519
     - 1.229
     - 1.936
   * - fo, transistors (MHz)
     - 1.533
     - 1.240
     - 1.957
   * - fo error (%, model_fo, at most 3)
     - 0.95
     - 0.90
     - 1.05
   * - Q, model
     - 1.009
     - 0.990
     - 1.027
   * - Q, transistors
     - 0.980
     - 0.966
     - 0.990
   * - Cx of DDCC1 (pF)
     - 2.46
     - 2.70
     - 2.27
   * - y1-to-x gain of DDCC2 at fo, magnitude and phase (deg)
     - 0.988, -8.9
     - 0.990, -7.8
     - 0.986, -10.1
   * - Rx (Ohm) of DDCC1
     - 74
     - 75
     - 74
   * - Rz (MOhm) of DDCC1
     - 3.0
     - 3.5
     - 2.4
   * - Cz, Cy (fF) of DDCC1
     - 195, 195
     - 199, 205
     - 191, 196
   * - C1' (pF)
     - 9.88
     - 11.00
     - 8.84

The figures are those of bench model in the same run.

The model predicts fo about 1% low and Q about 2.5 to 3.7% high at every corner.
The Routh-Hurwitz test on the seventh-order denominator, with the node D
capacitance as the variable, finds it stable for every value up to 10^6 times
the present 0.29 to 0.30 pF at each corner. The conveyors' lag alone would bound it
(tests/test_model.py shows the bound with lagging ideal conveyors),
but the Miller current that z copies leads by more than the followers lag,
so the loop through A and B stays damped even with node D shorted.

Q against R1 is the clearest sign of that copied current. At high Q the
filter falls well short of R4/R1, and the model follows the transistors
within 2.9% from R1 = 2 to 10 kOhm. The cited paper, "Tunable
Versatile High Input Impedance Voltage-Mode Universal Biquadratic Filter
Based on DDCCs" (section 5), reports HSPICE figures of the same trend on its
own 0.18 um conveyors.

.. list-table::
   :header-rows: 1

   * - R1 (kOhm)
     - 2
     - 4
     - 6
     - 10
   * - Q, ideal (R4'/R1, R4' = 11.75 kOhm at tt)
     - 5.84
     - 2.92
     - 1.95
     - 1.17
   * - Q, model
     - 2.90
     - 1.95
     - 1.48
     - 1.009
   * - Q, transistors (drawn core)
     - 2.86
     - 1.91
     - 1.44
     - 0.980
   * - Q, cited paper (HSPICE, R4 = 10 kOhm)
     - 3.157
     - 1.988
     - 1.468
     - 0.994

The model and transistor figures are from bench model at tt in the same run,
which sets R1 through the biquad's r1 parameter.

.. figure:: datasheet_q_r1.png

   Q against R1 at tt: ideal, model and transistors (bench model), with the
   cited paper's figures.

Noise
-----

ngspice gives noise only by .noise, so every noise figure here is a .noise
estimate. The .noise of the whole macro (bench noise, VIN1 to BP) gives
260 uVrms from 10 kHz to 10 MHz at tt. The model's estimate, which
propagates one conveyor's .noise densities and the resistors' thermal noise
through the node equations, gives 241, 197 and 271 uVrms at tt, ss_cold
and ff_hot. It misses the stretch limit of 150 uVrms at every corner. At tt
the model puts 228 uVrms in the conveyors' own x noise (46 nV per root Hz
referred to y at 1 MHz), 70 uVrms in the z stages' own current noise and
36 uVrms in the four resistors.

The model also splits the noise by device class (class_* figures of bench
model). Of the x noise referred to y at tt, 27 nV per root Hz comes from
the reference core and 10 from bias_dist, both through the x standing
source, 30 from the input pairs, 15 from the mirror's degeneration and 9
from the mirror devices. The BP noise record in doc/attempts/ gives the
split and the four attempts to lower it.

Dynamic range
-------------

The dynamic range is the amplitude at which BP THD reaches 1%, in rms, over
the model's BP noise. `make dynamic-range` sweeps the tone from 150 to
500 mVpp at each corner and writes the table below.

.. include:: datasheet_dynamic_range.rst

The run, on the drawn core at 56e61a2, gives 50.8 to 53.4 dB, against the
aim of 58 dB, which needs 1% THD at 300 mVpp or more and 135 uVrms at every
corner. ff_hot sets the figure, with the most noise and the tail's headroom
limiting THD.

Wake-up
-------

.. figure:: datasheet_wake.png

   Wake-up at ss_cold with the tone on (wake bench, first tone phase): PD,
   READY, BP and the supply current smoothed over 20 ns.

At PD release the conveyor headers and the reference start within about
150 ns. The bias lines are charged hard through boost copies for about
200 ns, and the integrating capacitors stay held at VCM until PDB rises
0.34 to 0.57 us after release (release bench of the same run), so the
conveyors cannot kick them while their bias comes up. READY follows a replica current (IRPL) that settles after every
bias line and is compared with 0.85 of a reference copy (ICHK), 4.3 sigma
of their mismatch below their settled ratio at ss_cold. It is
blanked for about 0.5 us by a poly and MIM delay after the reference core
reports that it runs, so it never rises on a half-charged line. BP then
settles as a Q = 1 biquad from rest, which takes about ln(50) 2Q/w0, 0.8 to
1.0 us over the corners.

In the same run READY rises 0.95, 1.29 and 0.70 us after release at tt,
ss_cold and ff_hot, BP is settled within 2% after 1.22, 1.76 and 1.17 us,
and READY follows the bias current's settling by 0.32 us or more. Over 30
mismatch samples at ss_cold (bench wake_ready) READY rises after every
release and follows the bias by 0.28 us or more. At
ss_cold the hold clamps z until PDB rises at 0.57 us, and BP then needs
about 1.2 us from rest at its 1.24 MHz. wake_ctrl, run as RTL inside the macro (bench wake_cosim), sees ready
25 to 44 clock cycles after wake.

Power-down
----------

With PD high every conveyor header, the reference core and the bias lines
are off and clamped to a rail, the x outputs sit at VCM through R2 to R4,
and A and LP are held at VCM. The supply current is 6.3 nA at ff_hot. A PD
pulse must last at least 50 ns: a shorter one does not fully reset the
fast-charge and hold delays, so the next wake-up is less quiet. READY is low
at every release (project row ready_every_wake), and a power-down raised
before READY simply restarts the sequence at the next release.

Notes on use
------------

- READY means that the bias is good. BP is settled within 2.5 us of
  release, and READY can precede BP settling by a few hundred nanoseconds.
- LP is an integrator node and drives gates only. HP, BP and BPN drive the
  resistive load of the filter itself and a gate.
- Every output, an unused one too, must carry one conveyor gate and 30 fF,
  because a lighter load raises fo.
- R1 sets Q, and Q falls short of R4/R1 at high Q (see Model).
- wake_ctrl (rtl/wake_ctrl.sv) sequences PD from a 32 MHz clock and brings
  READY into the clock domain. It keeps PD high for at least 0.5 us and
  flags a wake-up that gives no READY within 3 us.
- The fo window of 1.19 to 1.99 MHz cannot hold both temperature crossings
  (ff at -40 C and ss at 85 C with the matching passive corners). The
  switched resistor bank for programmable fo is their fix and is not built.

Every row of the specification is met at the three corners in that run.
Two stretch rows are missed: bp_noise (271 uVrms at worst against
150 uVrms, a .noise estimate by the model) and the stretch wake-up of
1.5 us (1.76 us at ss_cold, where the z hold clamps, see Wake-up). Two
project rows stand open in signoff/pending: BP THD at 300 mVpp (1.96% at
ss_cold) and the conveyor's headroom with y at VCM plus and minus 0.175 V
(-55 mV at ff_hot). The crossings of the corners, run outside CI with `make
crossings`, are recorded in the Crossings record in doc/, and their misses
stand in signoff/pending.

Layout
------

.. figure:: ddcc_layout.png

   ddcc, drawn by layout/ddcc.tcl.

.. figure:: bias_dist_layout.png

   bias_dist, drawn by layout/bias_dist.tcl.

The pictures are generated from the GDS by scripts/layout_png.py, and the
curves above by scripts/datasheet_plots.py from the bench outputs of the
run named under each table (`make datasheet-plots RUN=...`). The table of
characteristics is generated by scripts/datasheet_table.py from the same
run's values.
