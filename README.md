# wakebiquad

wakebiquad is a duty-cycled channel-filter hard macro for the low-IF receive chain of a low-power radio on SKY130. It is a voltage-mode universal biquad of three DDCCs, four res_high_po resistors and two grounded cap_mim_m3_1 capacitors, set to fo = 1.59 MHz and Q = 1 with R = 10 kOhm and C = 10 pF. It runs from one 1.62 to 1.98 V supply over -40 to 85 C, sleeps with its bias off, and gives a settled bandpass output within 2.5 us of leaving power-down.

Around the filter sit a beta-multiplier reference with a start-up branch, a cascode bias distribution with power-down clamps and a fast-charge window, and a current-comparator detector that raises READY once the bias has settled. While asleep the integrating capacitors are held at VCM, so the filter starts from rest. At release the bias lines are charged hard for about 200 ns, and the capacitors stay held until a second line, PDB, rises about 0.42 us after release at tt (0.34 to 0.57 us over the corners, on the drawn core, in the signoff run at 4d539df), so the conveyors cannot kick them while their bias comes up. READY follows a slow replica of the bias lines that is blanked until the reference core reports that it runs.

```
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
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | power-down, high to sleep |
| VCM | in | signal ground, 1.0 V in the benches |
| VIN1 | in | signal input |
| VIN2, VIN3 | in | universal-mode inputs, held at VCM for the bandpass response |
| HP, BP, BPN | out | x outputs; drive gates only, like LP, because current drawn from them enters the integrators and moves fo and Q |
| LP | out | integrator node, drives gates only |
| READY | out | high once the bias has settled, rail to rail |

## Use

- READY means that the bias is good. BP is settled within 2.5 us of release, and READY can precede it by a few hundred nanoseconds (see the results).
- PD must be high while the supply ramps and for at least 50 ns at a time. A shorter pulse does not fully reset the fast-charge and hold delays, so the next wake-up is less quiet. wake_ctrl keeps PD high for at least 0.5 us and from reset.
- LP is an integrator node and drives gates only. HP, BP and BPN drive gates only too, because current drawn from them enters the integrators and moves fo and Q.
- PD presents about 1.6 pF, mostly the conveyor headers (estimated from the PD driver's current in the wake_cosim deck, outside CI), so a sky130hd buf_16 moves it in about 1.6 ns up and 0.8 ns down.

## Blocks

One block a file, each a hand-written SPICE subcircuit in spice/. The leaf cells are bias_ref, bias_dist, ddcc and ready_det; biquad and wakebiquad are the parents. The reasons for the sizes are given beside the devices, and design failures met on the way, with cause and fix, are in doc/notes/. The review table, Design review, is kept in doc/ beside them.

ddcc and bias_dist are drawn by short Magic scripts in layout/ that place the kit's device generators and wire them by hand. Each has its own analog configuration (signoff/ddcc.toml, signoff/bias_dist.toml) with DRC, LVS, a capacitance-only extraction and one row of its own, and ddcc's carries a planted layout fault (a missing via, tests/faults/) that LVS must catch. The pictures doc/ddcc_layout.png and doc/bias_dist_layout.png are generated from the GDS by scripts/layout_png.py.

## wake_ctrl

rtl/wake_ctrl.sv sequences PD and brings READY into the system clock domain.

| Port | Direction | Function |
|---|---|---|
| clk | in | 32 MHz system clock |
| rst_n | in | asynchronous reset, active low; pd is high from reset |
| wake | in | low asks for sleep; pd then stays high for at least 16 cycles (0.5 us) |
| ready_a | in | the macro's READY, asynchronous |
| pd | out | drives the macro's PD |
| ready | out | READY through a two-flop synchroniser, both flops held clear while pd is high |
| fail | out | set 96 cycles (3 us) after pd falls without ready, held until pd falls at the next wake-up |

Its self-checking Icarus testbench and reset test run through tb/run_logic.py, and flow/run_flow.py takes it through the stock OpenROAD flow on sky130hd at 32 MHz with slow and fast corners and a 5% derate (the flow's `make lvs` fails as installed and is skipped). A planted fault, a synchroniser flop left uncleared while pd is high (tests/faults/), must fail the testbench. From `signoff run signoff/wakebiquad.toml` at commit 4d539df on 2026-12-25:

| Row | Limit | Figure |
|---|---|---|
| Testbench failures | none | 0 |
| Outputs unknown after reset | none | 0 |
| Worst setup slack, slow and fast | at least 0 ns | 4.11 |
| Worst hold slack, slow and fast | at least 0 ns | 0.10 |
| Routing, DRC and antenna violations | none | 0 |

Inside the whole circuit, benches/wake_cosim.sp runs the RTL in ngspice through d_cosim with Icarus, clocked at 32 MHz with 0.1 ns edges, and drives PD through a bridge with the edges of a sky130hd buf_16. In the same run, ready follows wake by 35, 49 and 27 cycles at tt, ss_cold and ff_hot (at most 82, project row wake_ctrl_ready), and fail never rises (project row wake_ctrl_no_timeout).

## Results

The datasheet (doc/datasheet.rst) gives the characteristics with min, typical and max, the model's agreement, noise, the wake-up sequence and notes on use. The figures below are from `signoff run signoff/wakebiquad.toml` at commit 56e61a2 on 2026-12-25, in the clean-clone CI run, with ddcc and bias_dist simulated from their extracted layouts and bias_ref and ready_det from their schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| BP fo | 1.19 to 1.99 MHz | 1.535 | 1.241 | 1.960 |
| BP Q | 0.85 to 1.2 | 0.980 | 0.965 | 0.990 |
| BP THD, 200 mVpp at 1.59 MHz | at most 1% | 0.45 | 0.64 | 0.69 |
| BP THD, 300 mVpp at 1.59 MHz (project row) | at most 1% | 0.88 | 1.96 ** | 1.19 ** |
| BP peak gain | -1 to 1 dB | -0.62 | | |
| LP at fo/10, at 10 fo | -1 to 1 dB, at most -30 dB | -0.12, -31.5 | | |
| HP at 10 fo, at fo/10 (the next stage returns through VCM and its 50 Ohm) | -1 to 1 dB, at most -30 dB | -0.42, -52.9 | | |
| HP peak from 3 fo to 100 MHz (project row) | at most 2.3 dB | -0.40 | -0.23 | 0.11 |
| PD release to READY | at most 2.5 us | 0.95 | 1.29 | 0.70 |
| PD release to BP settled within 2%, worst of four tone phases | at most 2.5 us | 1.22 | 1.76 | 1.17 |
| READY after the bias is within 5% | at least 0 us | 0.32 | 0.41 | 0.36 |
| READY faults over four releases (project row) | none | 0 | 0 | 0 |
| READY faults and least margin over 30 mismatch samples (project rows) | none, at least 0 us | | 0, 0.28 | |
| Later of the two (stretch) | at most 1.5 us | 1.22 | 1.76 * | 1.17 |
| A and LP from VCM after the hold ends (project row) | at most 10 mV | 1.8 | 2.2 | 4.8 |
| IRPL settled after the last bias line (project row) | at least 0 ns | 811 | 1074 | 601 |
| Active supply current | at most 1.6 mA | 0.69 | | |
| Power-down supply current | at most 100 nA | | | 6.3 |
| LP offset, worst of 30 mismatch samples | at most 20 mV | 11.5 | | |
| DDCC follower phase margin | at least 45 deg | 80.0 | 81.4 | 77.2 |
| Least Vds - Vdsat in one conveyor, y at VCM +- 0.175 V (project row) | at least 0 mV | 0.9 | -20.1 ** | -55.3 ** |
| Reference current, .op and 20 us ramp | at least 3 uA | 9.97 | 7.29 | 13.48 |
| BP noise, 10 kHz to 10 MHz, .noise of the macro (project row) | at most 285 uV | 260 | | |
| Model fo against the transistors (model) | at most 3% | 0.96 | 0.90 | 1.06 |
| BP noise, 10 kHz to 10 MHz, model's .noise estimate (stretch) | at most 150 uV | 241 * | 197 * | 271 * |

A figure marked * misses a stretch row, which is printed and gates nothing. A figure marked ** misses a project row that stands open in signoff/pending after three recorded attempts (the headroom and 300 mVpp THD record in doc/attempts/).

The conveyor for dynamic range is described in the Conveyor for dynamic range note in doc/: the model now splits the BP noise by device class, half of whose power comes from the reference chain through the x standing source, and the noise and 300 mVpp aims stay open after the attempts recorded in doc/attempts/. The cascode bias diode is half a pair device with Rq of 12 kOhm and the pair cascodes are 40 um wide, and ddcc is redrawn with its drivers, standing sources and mirror common centroid. The dynamic range, the 1% THD amplitude in rms over the model's BP noise, is 53.4, 52.7 and 50.8 dB at tt, ss_cold and ff_hot (`make dynamic-range` on the drawn core at 56e61a2, in the datasheet). The LP offset's signed sigma is 4.9 mV over the 30 samples at tt, with a mean of -2.0 mV. The 300-sample run at tt (`make offset-long`) on the schematic is in the LP offset record in doc/attempts/. READY compares IRPL with 0.85 ICHK, 4.3 sigma of the ratio's mismatch below its settled value at ss_cold (the READY mismatch margin design note). In `signoff sim signoff/wakebiquad.toml wake wake_ready release --corner tt,ss_cold,ff_hot` at commit a59d325, READY rose after every release in each of 30 mismatch samples of the wake_ready bench at every corner, with a worst margin over the bias current of 0.29 us at ss_cold (project rows ready_mismatch_faults and ready_mismatch_after_bias, judged at ss_cold), and the wake bench gave READY 0.95, 1.29 and 0.70 us after release with margins of 0.32, 0.40 and 0.36 us at tt, ss_cold and ff_hot; the table's READY rows are from the run at 4d539df, before the change. The 300-sample run (`make ready-long`) is pending in the READY mismatch record in doc/attempts/. The conveyor's headroom row was met by a VBN unit at half density and a larger pair cascode resistor, after three recorded attempts (the DDCC headroom record in doc/attempts/). At the crossings it is met since the cascode bias diode became a pair device and the VBN devices went to L = 0.9 um (the DDCC headroom crossing record in doc/attempts/). The z hold's PMOS half is a low-threshold device, so the hold clamps z at 1.62 V as well (the release kick crossing record), and the Miller capacitor is 1.15 pF with 10 kOhm, which keeps HP peaking under its row at the fast cold crossings (the HP peaking crossing record). The clamp costs wake time at ss_cold, where BP now settles at 1.76 us, over the stretch wake figure. The model (wbq/model.py, bench model) takes each conveyor's figures from block decks at the same corner and predicts fo within 1.1% and Q within 3.7% of the transistors; its Q for R1 of 2 to 10 kOhm and the cited paper's figures are in the datasheet. The stretch noise row is missed, since the conveyors' own x noise, not their z stages, sets it. The drawn cells, their matching and their own rows are described in the Layout record in doc/. The crossings outside the signoff corners, run with `make crossings`, are in the Crossings record in doc/, and their misses stand in signoff/pending, which CI prints. Two planted circuit faults must be caught: the start-up kick of bias_ref enabled by PD instead of its inverse must fail the slow-ramp start-up row, and the conveyor's compensation capacitor drawn 15 um square, which moves the model's Cx and fo, must fail hp_peak (tests/faults/).

## Sign-off

The project needs `signoff`, the sign-off command installed with the kit, besides ngspice, Magic, netgen and KLayout (with its Python module for the layout pictures), Icarus Verilog, Yosys and the OpenROAD flow (FLOW_HOME), Python 3 with numpy, pytest and matplotlib, and make. Only a last line of SIGNOFF PASS is signed off. signoff/pending lists what is still open, which CI prints: the crossings of the corners that miss a row, run outside CI.

| Command | What it runs |
|---|---|
| `make sim` | the wake and ac benches at typical, printing their figures |
| `make bench BENCH=thd CORNER=ss_cold` | one bench at one corner |
| `make layout` | runs the Magic scripts in layout/, writing build/layout/CELL.mag and CELL.gds |
| `make test` | the measurement tests, then the layouts and `signoff run` on every configuration in signoff/ |
| `make layout-png` | regenerates the layout pictures in doc/ with scripts/layout_png.py |
| `make datasheet-plots RUN=...` | redraws the datasheet's curves in doc/ from the last signoff run's bench outputs, naming that run |
| `make crossings` | the shortest benches at the crossings of the corners, once and outside CI |
| `make offset-long` | the offset bench with 300 mismatch samples at typical, outside CI |
| `make dynamic-range RUN=...` | BP THD against tone amplitude and the model's noise at the three corners, outside CI, writing the datasheet's dynamic range table and naming the run |
| `make ready-long` | the wake_ready bench with 300 mismatch samples at ss_cold, outside CI |
| `.ci/run` | installs what it uses, prints the pending list and runs `make test` |

Every target that runs a bench or a test first installs numpy, pytest and matplotlib from requirements.txt if they are missing. doc/datasheet_table.rst is generated by scripts/datasheet_table.py from a run's spec/values.csv.

The benches are plain ngspice decks in benches/. Each feeds the macro through real source impedances and loads every output with the y input of a biased conveyor of the same design. Their figures are measured by wbq/post.py with the functions of wbq/measure.py, which tests/ checks against signals with known answers.
