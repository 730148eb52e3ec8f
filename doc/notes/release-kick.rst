Integrator kick at release
==========================

With the conveyors' power-down clamps tied to the gated rail, the first
tone-off release at ff_hot moved the integrator node A by +137 mV and LP by
+123 mV (a one-release transient of the whole macro, tone off, run at
ff_hot). The clamps to VDD had given -59 and -54 mV.

Cause
-----

In power-down the gated rail falls to about 0.15 to 0.4 V, so clamps to it
hold the first-stage output and the mirror node only loosely. At release the
headers close within nanoseconds while VBN and VBP are still rising from their
clamps. Each first stage then sits far from balance and its driver dumps
current into z, which is already joined to its integrating capacitor. The
capacitors keep that charge and the filter has to settle it out.

Fix
---

The conveyors keep z on ZREF until a second, later power-down line releases
them. bias_dist makes this line, PDB, as the NOR of its inner power-down and
a poly and MIM delay of about twice the boost window, so PDB rises 0.36 us
after release at tt, 0.30 us at ff_hot and 0.48 us at ss_cold. Each conveyor
inverts PD locally for its clamps and PDB for the NMOS half of its z switch,
so the clamps act from the first nanosecond and the hold ends only when the
bias lines have come up.

The release bench (one release, tone off, `signoff sim` at each corner) then
finds A and LP at most 2.0 mV from VCM in the 0.6 us after PDB rises at tt,
7.0 mV at ss_cold and 2.9 mV at ff_hot. At ss_cold nearly all of it is
already on A while z is held (6.7 mV across the hold switch), not a kick.
The project's row release_kick holds this figure to 10 mV. The wake bench,
worst of four tone phases, gives a settled BP 1.06 us after release at tt,
1.29 us at ss_cold and 1.02 us at ff_hot. The hold is dead time for a tone
that is already present, and it costs about 0.16 us at tt against releasing
z at once. At ss_cold the hold's PMOS alone conducted and the filter started
before PDB rose, which the design review's case K3 follows. That PMOS is now
a low-threshold device, so the hold clamps at 1.62 V as well (see the note on
the z hold at low supply).
