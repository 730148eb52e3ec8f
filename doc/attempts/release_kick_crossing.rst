Release kick at ff, -40 C, 1.62 V
=================================

The conveyors keep z on ZREF until PDB rises. bias_dist makes PDB as the NOR
of its inner power-down and HOLD, the inverted output of the XRH and XCH
delay, so the hold ends a fixed RC time after release. The release_kick row
asks for A and LP within 10 mV of VCM in the 0.6 us after PDB rises. At the
crossing of ff devices, -40 C, 1.62 V and low passives it is missed on the
drawn core. The figures come from the signoff commands listed with them,
run from the top of the tree one ngspice run at a time, except where hand
runs are named.

Starting point
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - Netlists
     - Hold, us
     - kick_mv
   * - ff, -40 C, 1.62 V, low passives
     - drawn
     - 0.36
     - 27.1
   * - ff, -40 C, 1.62 V, low passives
     - schematic
     - 0.29
     - 10.7
   * - tt
     - drawn
     - 0.42
     - 3.5
   * - ss_cold
     - drawn
     - 0.57
     - 8.0
   * - ff_hot
     - drawn
     - 0.34
     - 5.2
   * - tt
     - schematic
     - 0.36
     - 3.6
   * - ss_cold
     - schematic
     - 0.48
     - 6.2
   * - ff_hot
     - schematic
     - 0.29
     - 5.2

Commands::

  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62 --schematic
  signoff sim signoff/wakebiquad.toml release --corner tt --schematic
  signoff sim signoff/wakebiquad.toml release --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml release --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml release --corner tt
  signoff sim signoff/wakebiquad.toml release --corner ss_cold
  signoff sim signoff/wakebiquad.toml release --corner ff_hot

The last three ran in a copy of the tree at the starting point, after
`make layout`, since the tree already held attempt 1 by then. On the
schematics, `signoff sim signoff/wakebiquad.toml wake --corner ss_cold
--schematic` gives BP settled in 1.45 us and READY at 1.40 us, 0.60 us
after the bias. The same bench at tt, run in the copy, gives BP settled in
1.21 us and READY at 0.98 us.

Analysis
--------

The crossing's release deck was rerun by hand with ngspice, with the bias
lines and the hold nodes added to its save list and with XRH changed in the
netlist. The figures in this section come from those runs.

On the drawn core, A and LP leave VCM while z is still held. A reaches
-44 mV and LP -50 mV about 0.3 us after release, while VBP and VBPC come
out of their boost. When PDB rises, 0.36 us after release, A is still
+23 mV off and VBPC is 4.9% above its final value. The release itself adds
about 4 mV to that. The hold does not clamp z at this case. At 1.62 V the
NMOS half of the z switch is off and the PMOS half alone conducts, so z
follows the loop's own wake-up transient. With XRH at 600 and 1200 um the
waveforms of A and LP 0.6 us after release differ by less than 0.2 mV,
although PDB rises at 0.36 us in the first run and at 0.67 us in the
second. The schematic behaves the same way, with a smaller transient.

The kick figure here is therefore the filter's own settling, read from a
later or earlier start. A longer hold lowers the figure because the window
starts later on a decaying transient. It does not change the waveform at
1.62 V. At 1.8 V the hold does clamp z, so a longer hold delays BP there,
and that is where the cost lies.

Hand runs of the drawn crossing deck with XRH alone changed gave:

.. list-table::
   :header-rows: 1

   * - XRH L, um
     - Hold, us
     - kick_mv
   * - 600
     - 0.36
     - 27.1
   * - 800
     - 0.46
     - 9.2
   * - 1000
     - 0.56
     - 7.8
   * - 1200
     - 0.67
     - 4.6

Attempt 1: longer hold
----------------------

XRH goes from 600 to 1000 um (about 1.67 times the delay). The layout
snake has 34 segments of 29.41 um, which Magic extracts as 1000.07 um.

.. list-table::
   :header-rows: 1

   * - Case
     - Schematic hold, us
     - Schematic kick_mv
     - Drawn hold, us
     - Drawn kick_mv
   * - ff, -40 C, 1.62 V, low passives
     - 0.46
     - 3.4
     - 0.56
     - 7.8
   * - tt
     - 0.58
     - 1.5
     - 0.67
     - 2.0
   * - ss_cold
     - 0.77
     - 3.0
     - 0.91
     - 4.5
   * - ff_hot
     - 0.48
     - 5.3
     - 0.56
     - 5.2

.. list-table::
   :header-rows: 1

   * - Wake bench
     - BP settled, us
     - READY, us
     - READY after bias, us
     - wake_fast, us
   * - tt, schematic
     - 1.37
     - 0.98
     - 0.42
     - 1.37
   * - ss_cold, schematic
     - 1.45
     - 1.40
     - 0.60
     - 1.45
   * - ff_hot, schematic
     - 1.17
     - 0.71
     - 0.48
     - 1.17
   * - tt, drawn
     - 1.53
     - 1.04
     - 0.43
     - 1.53 *
   * - ss_cold, drawn
     - 1.45
     - 1.46
     - 0.60
     - 1.46

READY rose after every release in every wake run. The bias_dist bench
meets replica_after_lines at the three corners on the schematic (652 to
1075 ns), and `signoff run signoff/bias_dist.toml` ends SIGNOFF PASS with
the drawn row at 603 to 1082 ns.

Commands, with attempt 1 applied::

  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62 --schematic
  signoff sim signoff/wakebiquad.toml release --corner tt --schematic
  signoff sim signoff/wakebiquad.toml release --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml release --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml wake --corner tt --schematic
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml wake --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml bias_dist --corner ss_cold,tt,ff_hot --schematic
  signoff run signoff/bias_dist.toml
  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/wakebiquad.toml release --corner tt
  signoff sim signoff/wakebiquad.toml release --corner ss_cold
  signoff sim signoff/wakebiquad.toml release --corner ff_hot
  signoff sim signoff/wakebiquad.toml wake --corner tt
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold

Outcome. The crossing meets release_kick with 7.8 mV on the drawn core,
but the drawn tt wake misses the stretch row wake_fast (1.53 us against
1.5 us). The drawn hold at tt grows from 0.42 to 0.67 us, and the worst
tone phase at tt settles at 1.53 us, about half a tone period later than
the 1.21 us of the schematic at the starting point. ss_cold is not
affected, since its hold does not clamp z either. The drawn hold is about 0.1 us longer than the schematic's at
every corner.

Attempt 2: longer hold with a low HOLD threshold
------------------------------------------------

The hold has to be long at 1.62 V and in the cold, and short at tt. The
HOLD inverter is skewed for this. XMNH1 goes from W 1 to 4 um and XMPH1
from W/L 2/0.5 to 0.42/4, so HOLD trips close to the NMOS threshold and
not at half supply. The delay is then RC ln(VDD / (VDD - Vtn)), which is
longer at low supply and at low temperature. XRH goes to 1100 um to bring
the crossing's hold back to about 0.55 us. The layout snake has 38
segments of 28.93 um, extracted as 1099.99 um, and the two inverter
devices keep their places.

A hand run of the schematic decks with only the inverter skewed (XRH at
600 um) gave holds of 0.26 us at the crossing, 0.29 us at tt and 0.20 us
at ff_hot, a crossing to tt ratio of 0.92 against 0.81 before. A stronger
XMNH1 with XMPH1 unchanged gave almost no shift on the drawn core (hold
0.65 us at tt with XRH at 1100 um, against 0.59 us with both devices
changed), so the weak PMOS is needed.

.. list-table::
   :header-rows: 1

   * - Case
     - Schematic hold, us
     - Schematic kick_mv
     - Drawn hold, us
     - Drawn kick_mv
   * - ff, -40 C, 1.62 V, low passives
     - 0.45
     - 3.7
     - 0.55
     - 8.3
   * - tt
     - 0.50
     - 1.4
     - 0.59
     - 1.8
   * - ss_cold
     - 0.74
     - 3.0
     - 0.88
     - 5.0
   * - ff_hot
     - 0.34
     - 5.2
     - 0.41
     - 5.0

.. list-table::
   :header-rows: 1

   * - Wake bench
     - BP settled, us
     - READY, us
     - READY after bias, us
     - wake_fast, us
   * - ss_cold, schematic
     - 1.45
     - 1.40
     - 0.62
     - 1.45
   * - tt, drawn
     - 1.37
     - 1.04
     - 0.45
     - 1.37
   * - ss_cold, drawn
     - 1.45
     - 1.46
     - 0.60
     - 1.46
   * - ff_hot, drawn
     - 1.17
     - 0.76
     - 0.49
     - 1.17

READY rose after every release in every wake run.

The bias_dist bench meets replica_after_lines at the three corners on the
schematic (652 to 1075 ns), and `signoff run signoff/bias_dist.toml` ends
SIGNOFF PASS with the drawn row at 598 to 1086 ns.

Commands, with attempt 2 applied::

  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62 --schematic
  signoff sim signoff/wakebiquad.toml release --corner tt --schematic
  signoff sim signoff/wakebiquad.toml release --corner ss_cold --schematic
  signoff sim signoff/wakebiquad.toml release --corner ff_hot --schematic
  signoff sim signoff/wakebiquad.toml bias_dist --corner ss_cold,tt,ff_hot --schematic
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold --schematic
  signoff run signoff/bias_dist.toml
  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/wakebiquad.toml release --corner tt
  signoff sim signoff/wakebiquad.toml release --corner ss_cold
  signoff sim signoff/wakebiquad.toml release --corner ff_hot
  signoff sim signoff/wakebiquad.toml wake --corner tt
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold
  signoff sim signoff/wakebiquad.toml wake --corner ff_hot

Outcome. Every release_kick figure is met, at the crossing with 8.3 mV on
the drawn core, and every wake row is met on the drawn core at the three
corners, the stretch row wake_fast included (1.37, 1.46 and 1.17 us). The drawn
tt hold is 0.59 us, against 0.42 us at the starting point and 0.67 us in
attempt 1, and the worst tone phase at tt stays a half period earlier than
in attempt 1. The margin at the crossing is small (1.7 mV), and the
figure there still depends on where the window falls on the filter's own
settling.

Attempt 3: a hold that clamps at 1.62 V
---------------------------------------

The PMOS half of the z switch (XMZP, W/L 16/0.5) becomes a
pfet_01v8_lvt of the same size, with XRH, the HOLD inverter and the NMOS
half unchanged. With PDB low its gate is at 0 V and its source at ZREF
(1.0 V), so a standard device has about 1.0 V against a threshold that is
close to that at -40 C. The low-threshold device has a few hundred
millivolts of overdrive there and clamps z during the bias boost.

Hand runs of the crossing's schematic release deck, with only the z switch
edited in the deck's netlist, gave:

.. list-table::
   :header-rows: 1

   * - z switch
     - kick_mv
   * - as drawn (pfet_01v8 16/0.5, nfet_01v8 8/0.5)
     - 10.7
   * - pfet_01v8 64/0.5
     - 10.8
   * - nfet_01v8_lvt half
     - 6.6
   * - pfet_01v8_lvt half
     - 1.5
   * - both halves low-threshold
     - 1.6

A wider standard PMOS does nothing, so the hold needs a lower threshold and
not more width. The PMOS half alone does the work, and only that device is
changed. In layout/ddcc.tcl it keeps its place, next to the pfet_01v8_lvt
cascode bias devices. `signoff run signoff/ddcc.toml` ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Case
     - Schematic kick_mv
     - Drawn hold, us
     - Drawn kick_mv
   * - ff, -40 C, 1.62 V, low passives
     - 1.5
     - 0.36
     - 2.1
   * - tt
     - 1.5
     - 0.42
     - 1.9
   * - ss_cold
     - 2.1
     - 0.57
     - 2.3
   * - ff_hot
     - 5.1
     - 0.34
     - 5.0

The schematic column is from hand runs of the signoff decks with XMZP
edited, and the drawn columns from the commands below after `make layout`.

.. list-table::
   :header-rows: 1

   * - Wake bench, drawn
     - BP settled, us
     - READY, us
     - READY after bias, us
     - wake_fast, us
   * - tt
     - 1.21
     - 1.03
     - 0.42
     - 1.21
   * - ss_cold
     - 1.75
     - 1.46
     - 0.60
     - 1.75 *

Commands, with attempt 3 applied::

  make layout
  signoff run signoff/ddcc.toml -j 1
  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_hot --at temp=-40 --at vdd=1.62
  signoff sim signoff/wakebiquad.toml release --corner tt
  signoff sim signoff/wakebiquad.toml release --corner ss_cold
  signoff sim signoff/wakebiquad.toml release --corner ff_hot
  signoff sim signoff/wakebiquad.toml wake --corner tt
  signoff sim signoff/wakebiquad.toml wake --corner ss_cold

Outcome. The crossing's kick falls from 27.1 to 2.1 mV on the drawn core,
and every corner's kick falls or stays, since the hold now clamps at
1.62 V. READY rose after every release. The cost is at ss_cold, where the
hold now also clamps. The filter no longer runs during the 0.57 us hold,
so BP settles at 1.75 us (phases 90 and 270 degrees) against 1.46 us
before, which misses the stretch row wake_fast (1.5 us) while wake_bp
(2.5 us) keeps 0.75 us of margin. This is the dead time that case K3 of the
design review weighed.

A shorter hold would give part of it back only by letting the kick in
again. Hand runs of the drawn decks with the extracted XRH length edited
gave:

.. list-table::
   :header-rows: 1

   * - XRH L, um
     - Crossing hold, us
     - Crossing kick_mv
     - tt kick_mv
     - ss_cold hold, us
     - ss_cold kick_mv
     - ff_hot kick_mv
     - ss_cold BP settled, us
   * - 600 (built)
     - 0.36
     - 2.1
     - 1.9
     - 0.57
     - 2.3
     - 5.0
     - 1.75
   * - 500
     - 0.31
     - 6.5
     - 2.2
     - 0.49
     - 2.4
     - 5.3
     - 1.60
   * - 400
     - 0.25
     - 50.8
     - 10.5
     - 0.40
     - 11.9
     - 13.3
     - not run

BP settling at ss_cold is read as the peak-to-peak over each tone period
against a 2% band, and with fo at 1.24 MHz under a 1.59 MHz tone the
envelope beats. The worst phase at 600 um sits at +2.2% until 1.75 us, and
at 500 um the worst phase moves to 0 degrees and leaves the band at
1.60 us. Neither meets 1.5 us, and the kick climbs steeply below 500 um.

Conclusion
----------

Attempt 3 is built. It is the only attempt that removes the cause: at
1.62 V the hold now clamps z, so the kick taken during the bias boost never
reaches the integrating capacitors, and the crossing's figure falls from
27.1 to 2.1 mV on the drawn core. Attempts 1 and 2 met the crossing only
by reading the same transient later and were not built. The release_kick
row is met at every signoff corner and at the crossing, and
crossing_release_kick leaves signoff/pending.

The clamp costs wake time where it now acts and did not before, at 1.62 V.
At ss_cold BP settles at 1.75 us, inside wake_bp's 2.5 us but over the
stretch row wake_fast. The bias lines at ss_cold need about 0.45 us before
z can be let go without a kick of more than 10 mV, and the filter at
1.24 MHz needs about 1.1 us after that, so the stretch figure at ss_cold
depends on the bias settling faster, not on the hold.
