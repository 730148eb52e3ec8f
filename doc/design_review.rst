Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and tried to break it with worked cases. A second
reading of the plan added C1 to C3. K1 and K2 came from a review of the
conveyor clamps, made by a reviewer who saw only the specification and the
plan with the clamps drawn to the gated rail. K3 to K6 came from a second such
review of the delayed z-hold release. N1 to N4 came from a review of the
changed plan after the first circuit, and V1 to V5 from a review of the
changed conveyor, by a reviewer who saw only the specification, the conveyor
offset design note and the conveyor netlist and worked its cases by hand.
M3 and M5 came from the review of the plan after the specification was met,
and D1 to D4 from the review of the drawn core. E1 to E6 came from a review
of the conveyor for dynamic range, by a reader who saw only the
specification, the plan, that design note and the conveyor netlist, worked
its cases by hand and ran no simulation.
Each case below is kept with the fix that
the design carries and the bench or run that shows it. Where the run is not
built yet, the row says which part will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard-threshold PMOS mirror needs about 1.27 V of Vsg at 10 uA in
       the slow cold corner. Under it the x-driver gate sits level with the
       pair's tail, so the input pairs drop into triode and x stops tracking y.
     - Blocks fo, q, thd, wake and offset
     - Low-threshold PMOS mirrors, drivers and bias devices on a gated rail,
       behind a standard-threshold header in every block.
     - ddcc_loop prints the least Vds - Vdsat of pair and mirror devices with
       y at VCM plus and minus 0.1 V, at every corner.
   * - R2
     - At ff_hot the resistor and capacitor corners alone put the ideal fo at
       2.01 to 2.03 MHz, above the 1.99 MHz limit, and follower lag and finite
       Rz raise it further.
     - Blocks fo at ff_hot
     - Typical fo is pulled down to about 1.53 MHz by the compensation
       capacitor at each x node, whose current is copied into z, so the
       pull-down tracks the MIM corner.
     - ac at ss_cold and ff_hot. The crossings are run once outside CI (N1).
   * - R3
     - In power-down the x nodes sit at VCM through the resistors while the
       driver gates float. A 1 mV follower offset left on would source 0.2 uA
       into VCM from one conveyor.
     - Blocks idd_pd
     - Headers cut every path from VDD, driver gates and mirror nodes are
       clamped to the gated rail (a clamp to VDD fed the rail backwards
       through the mirror), off devices are standard threshold with L of
       0.5 um or more, and every device has junction areas.
     - supply at ff_hot, from a transient that starts in power-down, printing
       the drift of the current over its last microsecond.
   * - R4
     - Drivers large enough for 0.25 uA of x-to-z current mismatch load the
       first stage with 1.2 to 2.4 pF and drop the follower below 50 MHz.
       Smaller drivers give 9 mV of LP offset sigma.
     - Risks lp_offset and ddcc_pm
     - Budget 1.5 mV of y-to-x offset sigma and 0.3 uA of current mismatch
       sigma, about 6 mV at LP in all.
     - offset with 30 samples, ddcc_loop at ss_cold. The first conveyor
       missed the row (61 mV worst), because the pfet_01v8_lvt mismatch is
       nearly twice the budget's figure. The changed conveyor sets the x and
       z currents with nfet_01v8 and pfet_01v8 devices and meets it (N3).
   * - R5
     - DDCC1's pairs carry about 146 mV peak at fo in the slow corner, where
       the constant-gm bias halves their current. A pair at W/L of 5 keeps a
       third of its gain there.
     - Risks thd at ss_cold
     - Each pair keeps 0.7 of its gain at 150 mV differential at ss_cold, and
       the class-A stages carry three times the peak signal current.
     - thd at every corner, and ddcc_loop prints the gain ratio.
   * - R6
     - A model with static tracking errors and only the node D pole misses the
       transistors by 3.4 to 7.2% at ff_hot, and its Routh-Hurwitz test can
       never fail.
     - Risks model_fo
     - The model carries each conveyor's complex transfers and Cx at the same
       corner and tests the full denominator.
     - model_fo at every corner (bench model, 0.95, 0.90 and 1.05% at tt,
       ss_cold and ff_hot in the signoff run at 4d539df). The planted
       fault tests/faults/ddcc_comp_cap.patch (compensation capacitor drawn
       15 um square in place of 24 um) moves the model's Cx of DDCC1 from
       2.27 to 1.29 pF and its fo from 1.936 to 1.955 MHz at ff_hot (bench
       model on a patched copy), and fails hp_peak in CI (11.5 dB at
       ff_hot, faults check of the same run).
       The Routh-Hurwitz bound is exercised by tests/test_model.py with
       lagging conveyors, where it is finite; on the drawn conveyors it is
       not reached below 10^6 times the node D capacitance.
   * - R7
     - The class-A output devices inject about 4 pA per root Hz at each z node,
       110 to 136 uVrms at BP before flicker noise.
     - Risks bp_noise (stretch)
     - Noise is budgeted as z-output current noise, and the output devices
       have long L.
     - bp_noise from the model bench (stretch, 237, 194 and 267 uVrms at tt,
       ss_cold and ff_hot, of which 70 uVrms at tt from the z stages, signoff
       run at 4d539df), beside the
       project row bp_noise_macro from the noise bench.
   * - R8
     - A one-period averaging window lags the bias current by 0.3 us, while
       every IREF-limited delay is 2.3 to 3.4 times shorter at ff_hot, so the
       margin could be -52 to +59 ns there.
     - Risks ready_after_bias at ff_hot
     - The bias current is the supply current of a tone-off run smoothed over
       20 ns. READY is blanked by a poly and MIM delay that spreads far less
       than IREF over corners.
     - wake at every corner.
   * - R9
     - After a 31 ns PD pulse the replica keeps most of its gate voltage while
       the check current is zero, so READY would rise within 60 ns with the
       core off.
     - Breaks READY
     - bias_ref drives RUN. ready_det holds its decision node at not-ready
       until RUN and a blanking delay, and its replica and decision nodes, the
       blanking capacitor and the replica gate in bias_dist are clamped
       directly in power-down.
     - wake, second run, with 50 ns PD pulses before and after READY.
   * - R10
     - The synchroniser keeps a stale 1 for a cycle after pd rises, so a
       one-cycle sleep shows ready at once and defeats the fail counter.
     - Risks the logic bench
     - Both flops are held clear while pd is high, ready is the second flop
       and not pd, fail counts from pd falling, and pd stays high at least 16
       cycles.
     - The wake_ctrl testbench (row logic_bench), with cases for one- and
       two-cycle wake drops, a reset in mid-wake, a READY that never comes
       and READY glitches across the pd edges. The planted fault that leaves
       the first synchroniser flop uncleared while pd is high is caught by
       it in CI.
   * - C1
     - The margin took the last time before READY's rise that the bias
       current lay outside 5%, which is never after the rise, so an early
       READY always gave zero or more and could not fail the row.
     - Breaks ready_after_bias
     - The last time outside 5% is taken over the whole interval up to the
       next PD rise or the end of the run, after READY included, so an early
       READY gives a negative margin.
     - wake at every corner. The measurement's own tests include an early
       READY that must give a negative margin, and a smoothed run in which
       the search stops one smoothing width before each PD rise.
   * - C2
     - A release that no READY rise follows gave no margin, so a READY that
       stays high through a PD pulse, or never returns after the third
       release, passed the wake bench.
     - Breaks wake_ready and ready_after_bias
     - Only the deliberately aborted release is exempt. READY must be low at
       every release and rise after every other one, and every delay counts
       in ready_us. A run that breaks this gives no figure, so the row fails.
     - wake at every corner, whose ready_faults figure (the project's row
       ready_every_wake, at most 0) counts both failures, and the measurement
       tests for a READY stuck high and a missing second READY.
   * - C3
     - A 50 fF output load is several times smaller than the next stage's y
       input. With the real input on BP, Q falls by about 2% and the follower
       margin is measured too lightly loaded.
     - Risks q and ddcc_pm
     - Every output in every bench drives the y input of a biased conveyor of
       the same design plus 30 fF of wire, and ddcc_loop loads x the same way.
     - ac, thd, wake, supply, offset and ddcc_loop.
   * - K1
     - With the conveyor clamps on the gated rail, the rail falls to 0.15 to
       0.4 V in deep power-down, so the clamps barely conduct and the
       first-stage output and mirror nodes float.
     - Minor
     - The floating nodes matter only at release. The conveyors keep z on
       ZREF until PDB, a delayed release line from bias_dist, rises after the
       bias lines, so the floating nodes settle before z meets the
       capacitors.
     - wake at every corner, and supply at ff_hot for the clamps' leakage.
   * - K2
     - The drivers start hard at release and kick z. On the macro at ff_hot
       the first tone-off release moved A by +137 mV and LP by +123 mV.
     - Risks wake_bp and wake_fast at ff_hot
     - As K1: z stays on ZREF for a poly and MIM delay of about twice the
       boost window (0.30 to 0.48 us over the corners). The release bench
       then finds A and LP within 2.0, 7.0 and 2.9 mV of VCM after the hold
       ends at tt, ss_cold and ff_hot.
     - release at every corner (the project's row release_kick, at most
       10 mV), and wake at every corner (wake_bp, wake_fast).
   * - K3
     - A filter held at rest until PDB cannot settle 0.13 us after the hold
       ends, yet the wake bench gave 0.61 us from release at ss_cold with
       PDB at 0.48 us. At 1.62 V the hold's NMOS sees 0.62 V of gate drive
       and is off, and its PMOS is a few kOhm, so once the conveyors run A
       follows the tone by up to 55 mV before PDB rises. The filter then
       starts leaky rather than from rest. The bench also took one tone
       phase only.
     - Risks wake_bp and wake_fast
     - The wake bench now runs the tone at four phases and takes the worst.
       The hold was first left as drawn, since a stiffer hold adds dead
       time at ss_cold. The release kick at ff, -40 C, 1.62 V (27.1 mV on
       the drawn core) then needed a hold that clamps at 1.62 V, so XMZP
       is now a pfet_01v8_lvt. BP at ss_cold now settles in 1.75 us
       against 1.46 us before, inside wake_bp and over the stretch row
       wake_fast (release kick crossing record, attempt 3).
     - wake at every corner, worst of four tone phases.
   * - K4
     - The hold is a res_high_po and MIM delay, while the bias lines settle
       on IREF. At ss MOS with low resistors the hold may end at about 0.3 us,
       before the lines are within 2%, and part of the kick returns.
     - Minor
     - None taken. With no hold at all the kick is 128 mV at ff_hot and every
       wake row is still met, so a partial kick costs little.
     - `make crossings`. At ff, -40 C and 1.62 V the kick was 27.1 mV on
       the drawn core, because the hold did not clamp z at 1.62 V. With
       the low-threshold PMOS in the z switch it is 2.1 mV there
       (release kick crossing record, attempt 3).
   * - K5
     - READY flags a settled bias, not a settled filter. READY comes 0.92 us
       after release at tt, while BP can take up to 1.06 us there.
     - Minor
     - The README says that READY means the bias is good and that BP is
       settled within 2.5 us of release.
     - wake at every corner prints both figures.
   * - K6
     - A PD pulse shorter than about 20 ns does not fully empty the hold and
       fast-charge capacitors, so the next hold and window are shorter. With
       PD low while the supply ramps, the hold releases as soon as the logic
       runs and C1 and C2 start from 0 V.
     - Minor
     - The README asks for PD high for at least 50 ns and while the supply
       ramps. wake_ctrl keeps PD high for at least 0.5 us and from reset.
     - wake, second run, with 50 ns PD pulses.
   * - N1
     - res_high_po rises with temperature and the MIM has no temperature
       coefficient, so ff at -40 C with low passives and ss at 85 C with high
       ones spread 1.74 to 1 in fo against the window's 1.67. One of them
       fails whatever the typical aim.
     - Risks fo at a crossing
     - Both temperature crossings are run. The typical fo is kept where the
       slow hot one passes (1.196 MHz on the drawn core). The fast cold one
       fails (2.055 MHz), as does ss with low passives at 27 C (2.030 MHz),
       and both are listed until the switched resistor bank is built.
     - `make crossings` and the Crossings record.
   * - N2
     - ddcc_loop read Vds and Vdsat through device probes inside ddcc, which
       fail once ddcc is an extracted netlist with renumbered devices.
     - Blocks ddcc_pm once ddcc is drawn
     - Margins are node voltages less the Vdsat of a replica device in the
       bench that copies the terminal voltages of the device it stands for.
       The nodes that the bench probes are labelled in the layout.
     - ddcc_loop at every corner on the extracted conveyor.
   * - N3
     - With no x-to-z mismatch, the undegenerated mirror alone gave 10 mV of
       LP sigma, above the 7 mV aim.
     - Blocks lp_offset
     - The mirror is degenerated (gm R of 1.4) and cascoded. Its measured
       term fell 2.7 times, and the whole table predicts 5.7 mV.
     - offset with 30 samples at tt in CI, and at ss_cold and ff_hot with
       `signoff sim`, `make offset-long` (300 samples, 5.48 mV), and the
       sensitivity table in the LP offset record.
   * - N4
     - Drawing ddcc before the change for LP offset would have drawn the
       devices that the change replaced.
     - Wastes a step
     - The conveyor was changed and closed on the schematic at every corner,
       then the crossings were run. The layout follows.
     - Order of work.
   * - V1
     - With y1 at VCM + 0.1 V, x sourcing 10 uA and the pairs' common mode
       50 mV up, the out-side pair cascodes (XQ1, XQ3) were estimated at
       -62 mV at ff_hot.
     - Risks thd
     - ddcc_loop now also takes its margins at that point. XQ1 and XQ3 keep
       70 and 63 mV at ff_hot, because the 32 mV quoted in the design note
       was taken with y3 at VCM + 0.1 V, where the second pair's common mode
       is already 100 mV up. The same point leaves the pair device with the
       larger current at its Vdsat (-4 to +16 mV), which is listed with the
       ddcc_headroom row.
     - ddcc_loop at every corner, and thd (at most 0.87% at ff_hot).
   * - V2
     - A signed sigma of 7 mV leaves the worst of 30 samples over 20 mV about
       one run in ten.
     - Risks lp_offset
     - None further. The 300-sample sigma is 5.48 mV with a mean of
       -1.34 mV, which puts a 30-sample run over 20 mV about one time in 90.
     - offset at every corner, and `make offset-long`.
   * - V3
     - The tails were missing from the headroom list, and at y = VCM - 0.1 V
       the tail is the device that loses its Vds.
     - Risks thd
     - ddcc_loop now includes both tails. They keep 76 mV at ss_cold but
       fall to -14 mV at ff_hot with y3 at VCM - 0.1 V, where the hot tail's
       Vdsat is largest. The VBN unit is now at half density in every block,
       with the tails twice as wide, and Rq is 31.5 kOhm (DDCC headroom
       record, three attempts).
     - ddcc_loop at every corner (ddcc_headroom, 38.7, 5.1 and 8.2 mV at
       tt, ss_cold and ff_hot in the signoff run at 4d539df, after the
       changes of the DDCC headroom crossing record), and thd.
   * - V4
     - z copies the whole driver current, Miller current included, so each
       integrator carries a feedthrough of Cc/C (about 0.077) that a model
       with tracking errors alone cannot follow, and fo may move by up to
       4%.
     - Risks model_fo
     - The model carries each conveyor's x-to-z admittance, with Cx from
       the block deck of the extracted conveyor, and is compared with the
       transistors at R1 of 2, 4, 6 and 10 kOhm.
     - model_fo at every corner and the Q figures of bench model at tt
       (Q within 2.9% of the transistors at every R1, signoff run at
       4d539df).
   * - V5
     - Netlist comments gave 0.14 V for 3.75 kOhm at 40 uA, a gm R of 1.5
       with a 2.5 times cut, three driver gates on out, and 4 mV um for
       nfet_01v8.
     - Minor
     - Corrected to 0.15 V, 1.4 and 2.7 times (measured), two gates and
       3.4 mV um.
     - Read against the netlist.
   * - M3
     - At 300 mVpp the y inputs swing 150 mV and HP about 172 mV at ss_cold,
       while the headroom row tested only plus and minus 0.1 V, where the
       margin was already 5.1 mV, so the pairs would run in triode at the
       THD peaks while the row still passed.
     - Hides triode pairs
     - ddcc_loop tests y at VCM plus and minus 0.175 V. The row is missed
       there and stands in signoff/pending after three recorded attempts
       (headroom and 300 mVpp THD record).
     - ddcc_headroom and thd_300mvpp at every corner.
   * - M5
     - Code sweeps and trim searches at every corner would push CI past its
       aim.
     - Pushes CI time
     - The THD sweep against amplitude and the 300-sample runs are make
       targets outside CI (`make dynamic-range`, `make offset-long`), with
       their results recorded in doc/.
     - CI wall time in each closing note.
   * - D1
     - In 30 mismatch samples at ss_cold one die never raised READY, since
       IRPL against 0.97 ICHK had too little margin for the chains'
       mismatch where their overdrive is lowest.
     - Breaks READY on some dies
     - A comparison margin of four sigma of the ratio (note on READY
       mismatch margin).
     - wake_ready with 30 samples at ss_cold, and `make ready-long`.
   * - D2
     - `make sim` simulated before any layout was built and stopped on a
       fresh clone.
     - Breaks the main command
     - Every target that simulates depends on the layouts.
     - Both README commands on a fresh clone with an empty HOME.
   * - D3
     - ddcc_loop carried its own stale copy of the filter's passives.
     - Hides a drift
     - The sizes are global parameters of biquad.spice, which ddcc_loop and
       ddcc_block include, and which the model reads with the netlist.
     - ddcc_loop, ddcc_block and the model's block decks.
   * - D4
     - Drivers, standing sources and mirror were interdigitated A B A B, so
       a gradient landed on the x-to-z match and the mirror.
     - Risks LP offset on silicon
     - Drawn A B B A A B B A.
     - LVS of the redrawn ddcc; Layout record.
   * - E1
     - The sources' gate filter (600 kOhm, 2 pF) starts each release at
       vddg and only XMRN's 5.5 uA discharges it at ss_cold, so the sources
       are nearly off at PDB and relax with a 1.5 us time constant.
     - Blocks wake_bp and ready_after_bias
     - Confirmed on the schematic (BP settled at 5.4 us, READY 2.6 us early,
       kick 28 mV at ss_cold). A charge path through the hold mended it on
       the schematic, but drawn the supply current left the hold 2.5 to 4%
       high and ready_after_bias fell to -0.01 us at ff_hot, so the filter
       is not built (note on READY before the source gate filter settles).
     - release and wake at every corner (BP noise record).
   * - E2
     - With 6 kOhm sources at ff devices, 85 C and 1.62 V, the sources keep
       only 0.1 V of Vsd with x at VCM, so Rz falls and Q with it.
     - Risks q and thd at a crossing
     - The sources stay at 4 kOhm.
     - `make crossings` (ddcc_loop and ac at ff devices, 85 C, 1.62 V).
   * - E3
     - The headroom row at plus and minus 0.175 V is missed at every corner
       and was not listed.
     - Hides a miss
     - Listed in signoff/pending with its best figure and record.
     - signoff/pending, printed by CI.
   * - E4
     - The schematic's THD at 300 mVpp rose a little at every corner with
       the filter and degeneration changes, eating the 200 mVpp row's
       amplitude margin.
     - Risks thd
     - Neither the degeneration change nor the filter is built. With the
       cascode bias change THD stays within a few hundredths of a percent of
       its former figures.
     - thd at every corner on the drawn core.
   * - E5
     - The offset table left out the degeneration resistors' mismatch.
     - Minor
     - Added by hand, about 0.5 to 0.6 mV each.
     - offset with 30 samples, `make offset-long`.
   * - E6
     - The note claimed the first stage unchanged while the cascodes
       changed, mixed a drawn baseline into a schematic column and gave
       2.3 pA for 4kT/6 kOhm (1.66 pA).
     - Minor
     - The note was rewritten for the built change.
     - Read against the netlist.
   * - U1
     - The documents called HP, BP and BPN low impedance, gave output load
       and VCM source only as typical, omitted the HP-at-fo/10 wiring and
       VIN2's shortfall, and claimed every crossing.
     - Misleads users
     - Stated as conditions and limits.
     - Datasheet; Crossings record.
