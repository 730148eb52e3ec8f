MIM bottom plates joined at the end of the PMOS row
===================================================

The first draw of the source gate filter placed XCF 1.4 um to the right of
the Miller MIM, the gap that every other cell of the row keeps. LVS found X
and vddg joined (`signoff extract signoff/ddcc.toml ddcc`).

Cause
-----

The kit's MIM generator draws a via3 column on the right edge of the bottom
plate, and that column with its metal 3 reaches 1.46 um past the cell's
abutment box. The Miller MIM's column overlapped the bottom plate of XCF.

Fix
---

The script leaves 1.5 um more after the Miller MIM, so the two bottom plates
are 1.44 um apart, over the 1.2 um that the KLayout deck asks between a
bottom plate and other metal 3, and LVS matches. The preff landing under XCF
first sat 0.5 um below its plate and failed the same rule (capm.11 in Magic,
1.34 um to the MIM), so it now sits 1.3 um below the plate.

The gate filter was later left out of the conveyor, since it broke the
release (BP noise record in doc/attempts/), and the wider gap went with it.
The filter came back once more, with a charge path, and was left out again
for the supply current it held up after PDB on the drawn core (note on READY
before the source gate filter settles), so the row ends at the Miller MIM.
