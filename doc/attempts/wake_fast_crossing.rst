Stretch wake time at the crossings with high passives
=====================================================

The stretch row wake_fast asks for READY and a settled BP within 1.5 us of
release, the later of the two. The drawn core meets it at tt, ss_cold and
ff_hot (1.22, 1.46 and 1.17 us) but misses it at the three crossings with
high passives, where fo is 1.19 to 1.24 MHz. At each of them BP sets the
figure, and READY comes about 0.3 us before it. The figures come
from the signoff commands listed with them, run from the top of the tree one
ngspice run at a time, except where hand runs are named.

Starting point
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - fo, MHz
     - Hold, us
     - kick_mv
     - READY, us
     - BP settled, us
   * - ff, 27 C, 1.8 V, high passives (ff_high_rc)
     - 1.204
     - 0.53
     - 3.0
     - 1.27
     - 1.61
   * - ss, -40 C, 1.98 V, high passives
     - 1.237
     - 0.48
     - 2.4
     - 1.26
     - 1.60
   * - ss, 85 C, 1.62 V, high passives
     - 1.194
     - 0.57
     - 3.2
     - 1.31
     - 1.61

Commands::

  signoff sim signoff/crossings/wakebiquad.toml wake --corner ff_high_rc
  signoff sim signoff/crossings/wakebiquad.toml release --corner ff_high_rc
  signoff sim signoff/crossings/wakebiquad.toml release --corner ss_cold --at vdd=1.98
  signoff sim signoff/crossings/wakebiquad.toml release --corner ss_cold --at temp=85

fo and the wake figures of the last two cases are those of `make crossings`
at commit c08540b (Crossings record in doc/). The same release bench gives
holds of 0.42, 0.57 and 0.34 us and kicks of 3.5, 8.0 and 5.2 mV at tt,
ss_cold and ff_hot, and 0.36 us with 27.1 mV at ff, -40 C, 1.62 V with low
passives (`signoff sim signoff/wakebiquad.toml release --corner tt`, and so
on, and `signoff sim signoff/crossings/wakebiquad.toml release --corner
ff_hot --at temp=-40 --at vdd=1.62`).

Timeline at ff_high_rc
----------------------

The wake bench at ff_high_rc gives BP settled at 1.608, 1.087, 1.614 and
1.089 us for tone phases of 0, 90, 180 and 270 degrees, so the worst phase
is 0.5 us later than the best. The bias lines and the hold nodes were read
from a hand run of the same deck with phase 0 only and a longer save list.
Settling is to 2% of each line's gate-source voltage.

.. list-table::
   :header-rows: 1

   * - Event after release
     - us
   * - VBN, IREF, VBNC within 2%
     - 0.33, 0.37, 0.42
   * - PDB rises, z hold ends
     - 0.53
   * - VBP, VBPC within 2%
     - 0.57 and 0.68
   * - Supply current within 5% (READY less its margin)
     - 0.73
   * - READY
     - 1.27
   * - BP settled, best and worst phase
     - 1.09 and 1.61

The lines do not move for the first 0.15 us, until IREF from bias_ref has
come up, and they overshoot when the fast-charge window ends at 0.27 us
(VBPC's gate-source voltage is 14% above its final value at 0.30 us, and
IREF's 11%).

Analysis
--------

The filter is held at rest until z is released, so from then on BP is the
response of a biquad from zero state to a tone already present. We computed
that response for an ideal bandpass with the crossing's fo and Q (a short
Python script using the bench's own envelope and settle_time from
wbq/measure.py, the tone and release times of benches/wake.sp, and a zero
state at the release of z).

.. list-table::
   :header-rows: 1

   * - fo, MHz
     - Q
     - Settled after z release, bench's four phases, us
     - Settled after z release, every phase, us
     - Latest z release for 1.5 us, four phases, us
     - Latest z release for 1.5 us, every phase, us
   * - 1.204 (ff_high_rc)
     - 0.984
     - 1.24
     - 1.24
     - 0.35
     - 0.27
   * - 1.237 (ss, -40 C, 1.98 V)
     - 0.962
     - 1.21
     - 1.21
     - 0.38
     - 0.30
   * - 1.194 (ss, 85 C, 1.62 V)
     - 0.983
     - 1.25
     - 1.25
     - 0.34
     - 0.27

The settled time moves in steps of a quarter tone period (0.157 us), because
the envelope is the peak-to-peak over one tone period centred on each point.
With the four phases of the bench the worst figure is about 1.29, 1.45,
1.60 or 1.76 us, depending on where the release falls. The worst phase at
ff_high_rc on the drawn core (1.608 and 1.087 us at 0 and 90 degrees) is
what the ideal filter gives for z released between 0.40 and 0.48 us, that
is about 0.05 to 0.12 us before PDB rises. The filter is not fully at rest
during the hold, because the z switch has some resistance. A moves by up to
48 mV before PDB rises at this case with the tone on, and by 15 mV with it
off.

An ideal filter therefore needs 1.21 to 1.25 us after the release of z at
these fo. That leaves 0.25 to 0.29 us of the 1.5 us for the bias and the
hold at any tone phase, and up to 0.34 to 0.38 us for the four phases of the
bench. On the drawn core PDB must then rise by about 0.40 to 0.45 us at the
three crossings, against 0.48 to 0.57 us now. 1.5 us is reachable at the
lowest fo only if the bias is up, and the conveyors quiet, by that time.

The release kick sets the other bound. Hand runs of the release decks with
XRH alone changed in the extracted bias_dist gave the figures below. Those
at 600 um are the signoff runs of the starting point.

.. list-table::
   :header-rows: 1

   * - Case
     - XRH 400 um, hold, us
     - kick_mv
     - XRH 500 um, hold, us
     - kick_mv
     - XRH 600 um (drawn), hold, us
     - kick_mv
   * - tt
     - 0.29
     - 12.8
     - 0.35
     - 7.4
     - 0.42
     - 3.5
   * - ss_cold
     - 0.40
     - 39.7
     - 0.49
     - 11.4
     - 0.57
     - 8.0
   * - ff_hot
     - 0.24
     - 16.2
     - 0.29
     - 5.9
     - 0.34
     - 5.2
   * - ff, -40 C, 1.62 V, low passives
     - 0.25
     - 54.8
     -
     -
     - 0.36
     - 27.1

At ss_cold the release_kick row needs a hold of about 0.52 us or more. The
deck shows why. With a 0.40 us hold the lines are up at 0.30 us, the
fast-charge window ends at 0.30 us, and A swings to -22 and then +37 mV
between 0.40 and 0.45 us, as the conveyors follow the step of the window's
end on IREF and the lines. The hold has to outlast that step by about 0.2 us.
The crossings behave the same way, so their own release_kick figures, met
at the starting point, rise with a shorter hold (11.5 mV at ff_high_rc and
14.9 mV at ss, 85 C, 1.62 V with XRH at 400 um).

The two bounds pull against each other in cases that differ little.
ss_cold and ss, 85 C, 1.62 V differ only in temperature, and the hold would
have to be 1.15 to 1.3 times longer at -40 C than at 85 C, against 1.01 for
the RC delay. ff, -40 C, 1.62 V with low passives must keep at least 0.36
us, while ff_high_rc needs about 0.40 to 0.45 us or less, although the RC
delay is 1.47 times longer there. ff_hot, finally, cannot go much below
0.26 us (16.2 mV at 0.24 us).

Attempts
--------

All three were run by hand on the drawn core, with bias_dist's extracted
netlist edited and everything else unchanged. The release decks are those
written by the signoff commands above, and rerun without changes at
ff_high_rc and ss_cold they give the signoff figures. The wake decks are the
one written for ff_high_rc with the models, temperature and supply of each
case's release deck. They take the tone phases 0 and 90 degrees only (at the
starting point 180 and 270 degrees gave the same figures within 6 ns) and
stop at 5 us, with the final envelope taken over the last 2 us. At
ff_high_rc without changes this gives 1.608 us for phase 0, as the signoff
run does. Figures that miss a row are marked with an asterisk.

Attempt 1: shorter hold
~~~~~~~~~~~~~~~~~~~~~~~

XRH goes from 600 to 400 um, so every hold is about two thirds as long.

.. list-table::
   :header-rows: 1

   * - Case
     - Hold, us
     - kick_mv
     - BP settled, 0 and 90 degrees, us
   * - ff_high_rc
     - 0.36
     - 11.5 *
     - 0.93 and 1.46
   * - ss, -40 C, 1.98 V
     - 0.33
     - 14.2 *
     - 0.92 and 1.45
   * - ss, 85 C, 1.62 V
     - 0.39
     - 14.9 *
     - 1.30 and 1.46
   * - tt
     - 0.29
     - 12.8 *
     -
   * - ss_cold
     - 0.40
     - 39.7 *
     -
   * - ff_hot
     - 0.24
     - 16.2 *
     -
   * - ff, -40 C, 1.62 V, low passives
     - 0.25
     - 54.8 *
     -

The whole wake deck of the bench (four phases and the tone-off run), with
the same edit, gives:

.. list-table::
   :header-rows: 1

   * - Case
     - BP settled, 0, 90, 180 and 270 degrees, us
     - READY, us
     - READY after the bias, us
     - READY faults
     - wake_fast, us
   * - ff_high_rc
     - 0.93, 1.46, 1.29, 1.45
     - 1.27
     - 0.53
     - 0
     - 1.46
   * - ss, -40 C, 1.98 V
     - 0.92, 1.45, 0.92, 1.44
     - 1.26
     - 0.46
     - 0
     - 1.45
   * - ss, 85 C, 1.62 V
     - 1.30, 1.46, 0.94, 1.46
     - 1.31
     - 0.62
     - 0
     - 1.46

Outcome. wake_fast is met at the three crossings (1.45 to 1.46 us), as the
analysis predicts for these holds, but release_kick is missed at tt,
ss_cold and ff_hot, and the kick at ff, -40 C, 1.62 V doubles. The
crossings' own release_kick figures, met at the starting point, are missed
as well. The wake bench was not run at the signoff corners.

Attempt 2: hold that tracks supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The HOLD inverter is skewed as in attempt 2 of the release kick crossing
record (XMNH1 W 1 to 4 um, XMPH1 W/L 2/0.5 to 0.42/4), so the hold is longer
at low supply and in the cold, and XRH goes to 680 um to keep ss_cold at the
hold its kick needs.

.. list-table::
   :header-rows: 1

   * - Case
     - Hold, us
     - kick_mv
     - BP settled, 0 and 90 degrees, us
     - READY, us
   * - ff_high_rc
     - 0.47
     - 3.8
     - 1.61 * and 1.44
     - 1.27
   * - ss, -40 C, 1.98 V
     - 0.45
     - 2.5
     - 1.60 * and 1.08
     - 1.26
   * - ss, 85 C, 1.62 V
     - 0.50
     - 4.6
     - 1.61 * and 1.46
     - 1.31
   * - tt
     - 0.38
     - 5.6
     - 1.21 and 1.06
     - 1.03
   * - ss_cold
     - 0.57
     - 8.5
     - 0.93 and 1.46
     - 1.46
   * - ff_hot
     - 0.26
     - 8.1
     - 0.86 and 1.02
     - 0.75
   * - ff, -40 C, 1.62 V, low passives
     - 0.36
     - 27.2
     -
     -

The whole wake deck at the signoff corners, with the same edits, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - BP settled, us
     - READY, us
     - READY after the bias, us
     - READY faults
     - wake_fast, us
   * - tt
     - 1.21
     - 1.03
     - 0.42
     - 0
     - 1.21
   * - ss_cold
     - 1.46
     - 1.46
     - 0.60
     - 0
     - 1.46
   * - ff_hot
     - 1.02
     - 0.75
     - 0.48
     - 0
     - 1.02

Outcome. release_kick and every wake row are met at tt, ss_cold and ff_hot,
but the crossings keep their misses (1.60 to 1.61 us). The skew shortens the
hold at the crossings by 0.03 to 0.07 us against the drawn one, where they
need 0.08 to 0.17 us. ss_cold, ff_hot and ff, -40 C, 1.62 V are at their
limits already, so a stronger skew or a shorter XRH has no room left. The
kick at ff, -40 C, 1.62 V is 27.16 mV against 27.12 mV at the starting
point. The bias_dist bench was not run.

Attempt 3: fast-charge window length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

If the conveyors' transient came from the lines arriving late in the window,
a window still on when they arrive would settle them before the hold ends.
XRW goes from 300 to 450 um, so the window ends at 0.43 us instead of 0.30
us at ss_cold, with XRH at 450 um. A shorter window, XRW at 200 um (ending
at 0.22 us), was run as well, and XRH at 450 um alone is the reference.

.. list-table::
   :header-rows: 1

   * - Case
     - XRH 450 um, hold, us
     - kick_mv
     - and XRW 450 um, hold, us
     - kick_mv
     - and XRW 200 um, hold, us
     - kick_mv
   * - tt
     - 0.32
     - 10.1 *
     - 0.33
     - 41.8 *
     - 0.32
     - 13.9 *
   * - ss_cold
     - 0.45
     - 38.2 *
     - 0.45
     - 35.6 *
     - 0.45
     - 28.8 *
   * - ff_hot
     -
     -
     - 0.27
     - 60.5 *
     -
     -
   * - ff, -40 C, 1.62 V, low passives
     -
     -
     - 0.28
     - 57.9 *
     -
     -

With XRW at 450 um, the wake bench at ff_high_rc gives a hold of 0.41 us and
BP settled at 1.60 * and 1.46 us for phases 0 and 90.

Outcome. The longer window moves the step to its own end. At ss_cold
VBPC's gate-source voltage then jumps 9% and IREF's 5% at 0.43 us, and A
follows by +33 mV right as the hold ends. Weaker end drivers for the window
(BSTB pull-up and BST pull-down at W/L 0.42/4, with XRW at 300 um) draw the
end out past the hold and made it worse (62.1 mV at ss_cold, 67.1 mV at
tt). The shorter window helps ss_cold a little and tt not at all. The
transient is the window's end, not the lines' arrival, and no length of
the window moves it out of the way of a hold that ends by 0.45 us.

Conclusion
----------

No attempt meets the crossings without missing a row at the signoff corners,
so none is kept and no circuit or layout is changed. Attempt 2 is the best
one that keeps release_kick and every wake row at tt, ss_cold and ff_hot,
and it leaves the crossings at 1.60 to 1.61 us. Attempt 1 shows that the
filter itself can reach 1.46 us at these fo once PDB rises by about 0.4 us.

With the drawn bias the row is out of reach by hold or window changes. The
filter needs 1.21 to 1.25 us from the release of z at fo of 1.19 to 1.24
MHz, so z must be free by about 0.35 us, while at the same cases the lines
arrive only 0.25 to 0.3 us after release and the end of the fast-charge
window disturbs IREF and the lines for another 0.2 us. Reaching 1.5 us needs
a bias that is up without a step by about 0.25 us at high passives, for
example a faster start of IREF, whose node also carries the gates of the
window's feed copies (W 64 um, L 4 um, for VBN and VBNC), and a window that
ends without disturbing IREF.
Neither was built, so the row stays in signoff/pending.

A z switch that clamps at 1.62 V changes the cases at low supply. ss_cold
(1.243 MHz) then also starts from rest at PDB, and its figure falls on the
same quarter-period steps, from 1.08 to 1.75 us for a release of z between
0.40 and 0.55 us by the ideal figures above.

After the clamping hold
-----------------------

The z switch's PMOS half was then made a pfet_01v8_lvt for the release
kick at ff, -40 C, 1.62 V (attempt 3 of the release kick crossing record).
The hold now clamps at every case, so the filter starts from rest at PDB.
`make crossings` at commit 4d539df gives wake_fast of 1.77 us at
ff_high_rc, 1.60 us at ss, -40 C, 1.98 V and 1.78 us at ss, 85 C, 1.62 V,
with PDB at 0.47, 0.36 and 0.57 us. Each is within 0.06 us of PDB plus
the 1.21 to 1.25 us that the ideal filter needs, and the signoff run of the
same commit gives 1.76 us at ss_cold. With the clamp, hand runs with XRH at 500 um
held every release kick under 10 mV (6.5 mV at ff, -40 C, 1.62 V) and gave
1.60 us at ss_cold, and XRH at 400 um missed the kick at every case that
was run (release kick crossing record). The bound set by the kick is
therefore unchanged, and the row stays out of reach by hold or window
changes.

