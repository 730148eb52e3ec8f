fo at the crossings
===================

The fo row asks for 1.19 to 1.99 MHz. At the signoff corners the drawn core
gives 1.243 MHz at ss_cold and 1.956 MHz at ff_hot, but two crossings of
the corners pull further apart: fast devices with low passives at -40 C,
and slow devices with high passives at 85 C.

Analysis
--------

res_high_po rises about 6.4% from -40 to 85 C and the MIM has no
temperature coefficient, so moving the low passive corner from 85 C to
-40 C raises fo by about 5% (1.956 to 2.052 MHz), and moving the high
passive corner from -40 C to 85 C lowers it by about 4% (1.243 to
1.194 MHz). The two crossings therefore span a ratio of
about 1.72, and the window spans 1.99/1.19 = 1.672. No single centring of
fo can hold both. A choice of R or C moves both crossings by the same
factor, and so does a change of the conveyors' compensation, which sets fo
through the copied Miller current.

Attempts
--------

The first circuit's figures are those of the plan (wakebiquad
architecture, section Crossings). The others are recorded with their
crossing runs in the Crossings record in doc/.

.. list-table::
   :header-rows: 1

   * - Centring
     - ff, -40 C, 1.62 V, low passives
     - ss, 85 C, 1.62 V, high passives
     - ratio
   * - 1. First circuit
     - 2.032
     - 1.188
     - 1.71
   * - 2. Changed conveyor on the schematic, R4 10.8 kOhm, C1 and C2 69.3 um
     - 2.062
     - 1.192
     - 1.73
   * - 3. Drawn core, C1 and C2 trimmed to 68.2 um to bring the slow hot
       crossing inside
     - 2.055
     - 1.196
     - 1.72
   * - After the headroom change (drawn core, commit c08540b)
     - 2.052
     - 1.194
     - 1.72

The first centring missed both crossings. The second and third put the slow
hot crossing inside with 0.2 to 0.5% to spare and leave the fast cold one
3.1 to 3.6% over. The figures are from the ac bench at each crossing (`make
crossings`, or `signoff sim signoff/crossings/wakebiquad.toml ac --corner
ff_hot --at temp=-40 --at vdd=1.62` and `--corner ss_cold --at temp=85`).

Conclusion
----------

With fixed resistors and capacitors the row is out of reach at the fast
cold crossing, whose best figure is 2.052 MHz (and 2.039 MHz at 1.98 V).
ss devices with low passives at 27 C (2.029 MHz) miss for the same reason,
since that case cannot move down without the slow hot crossing leaving the
window. The switched resistor bank planned for programmable fo trims R2 and
R3 together and is the fix. It is not built, so the rows stay in
signoff/pending with these figures.
