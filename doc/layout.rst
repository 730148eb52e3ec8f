Layout
======

ddcc and bias_dist are drawn by the Magic scripts in layout/, which place the
kit's device generators and wire them by hand. `make layout` runs them and
writes build/layout/CELL.mag and CELL.gds. Both cells pass the kit's KLayout
DRC deck and Magic's full rules with no error and match their schematics in
LVS (`signoff run signoff/ddcc.toml` and `signoff run
signoff/bias_dist.toml`). Every whole-circuit bench simulates both cells from
their capacitance-only extraction, between the schematic resistors and
capacitors of biquad. bias_ref and ready_det are still simulated from their
schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Devices
     - Own row
   * - ddcc
     - 280.8 x 68.3 um
     - 47
     - pm_drawn, the follower's phase margin under its filter loads
       (ddcc_block bench, bias lines from bench replicas at 10 uA)
   * - bias_dist
     - 234.1 x 138.8 um
     - 69
     - replica_after_lines_drawn (bias_dist bench)

The pictures ddcc_layout.png and bias_dist_layout.png in doc/ are generated
by scripts/layout_png.py (`make layout-png`) from the GDS.

ddcc
----

NMOS devices sit in a bottom row and PMOS devices in a top row, with a
wiring channel between them. Every terminal rises on metal 3 to its own
metal 4 track, and a net that both rows use joins through a metal 3 riser at
the left edge. Each finger is its own generator cell with its own guard
ring, so neighbouring rings overlap into one tap strip.

.. list-table::
   :header-rows: 1

   * - Group
     - Order, left to right
     - Unit
   * - Input quad
     - dummy, XM1, XM2, XM3, XM4, XM4, XM3, XM2, XM1, dummy
     - nfet_01v8_lvt W/L 5/5, one finger
   * - Mirror
     - XMC1, then XMP1 and XMP2 interleaved four times, then XMC2, with
       XRM1 and XRM2 side by side
     - pfet_01v8_lvt W/L 12/1
   * - Standing sources
     - XMRP, then XMSX and XMSZ interleaved four times, with XRSX and XRSZ
       side by side
     - pfet_01v8 W/L 20/2
   * - Drivers
     - XMKX, then XMDX and XMDZ interleaved four times, then XMKZ, with
       XRDX and XRDZ side by side
     - nfet_01v8 W/L 6/2

Each pair's halves share a centroid in the quad, and the two pairs are
interleaved. The quad dummies have gate, drain and source on VSS. The header,
the power-down devices and the z hold sit at the left edge, and the Miller
MIM with its resistor at the right. Magic extracts a bent res_high_po longer
or shorter than its drawn segments, so each segment length is set for the
extracted L to match the schematic, within 0.05%. Metal 5 is left free for
the macro above.

bias_dist
---------

Four rows from the bottom: the MIMs and resistor snakes, the NMOS devices,
the PMOS devices and the IREF row. Each terminal rises on metal 2 into the
channel above its row, where each net has its own metal 3 track, and nets
that reach more than one channel join through metal 4 spines on the left.

The IREF row holds every PMOS copy of IREF as 13 units of pfet_01v8_lvt,
two fingers of W/L 8/4 each, in the order dummy, XMPNB, XMPCB, XMPNB, XMPCB,
XMPN, XMPI, XMPC, XMPCB, XMPNB, XMPCB, XMPNB, dummy. The four units of each
boost copy are centred on the diode XMPI, with XMPN and XMPC beside it. The
NMOS diodes sit beside their boost copies but are not interleaved with them.
The long delays XRW, XRH and XRR are 0.35 um snakes of 10, 20 and 8
segments.

Limits of this cut
------------------

- Both cells are loose. Their channels are sparse, and bias_dist carries
  1.8 pF of extracted wiring, most of it on the spines.
- Fingers are separate cells rather than one shared diffusion, so the
  arrays are wider than a hand-packed one.
- Antenna rules are not checked, since signoff does not run them.
