Risers where the two channel halves meet
========================================

The first draw of the hold-time charge path put nbs on the top track of the
lower half, right below vddg on the bottom track of the upper half. Both DRC
decks then failed metal 3 spacing (m3.2 in KLayout, met3.2 in Magic) below
XMB1 and XMB2 and below the vddg end of XRM1 (`signoff run
signoff/ddcc.toml`).

Cause
-----

A riser ends 0.19 um past its track's centre and the tracks are 0.64 um
apart, so a riser up to the top lower track and a riser down to the bottom
upper track at the same x are only 0.26 um apart, under the 0.3 um rule. The
sink XMBS lies below XMB1 and XMB2, whose sources are on vddg, and the p4
fingers of the input quad lie below XRM1.

Fix
---

preff now takes the bottom upper track and vddg the one above it, and the
top lower track is preff's own. Every riser to those two tracks then
belongs to preff, so both decks pass. The rule is kept beside the track
lists in the script.

The gate filter was later left out of the conveyor (note on READY before
the source gate filter settles), and with it the drawing that this note
describes.
