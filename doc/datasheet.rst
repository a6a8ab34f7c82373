Kagelo datasheet
================

Kagelo is an integer-N charge-pump PLL for the DRAM controller PHY of a low-power SoC on SKY130 (sky130A). It multiplies a 50 MHz reference by N = 11 to 16 and gives 550 to 800 MHz into 100 fF, with a strobe output a quarter cycle later, at 1.8 V ±5 % from -40 to 105 °C. Between memory bursts it sleeps with the reference gated at its input and the bias, pump and ring off, and it wakes into lock from its kept band code and divide ratio.

Function
--------

The oscillator is a seven-stage negative-skewed ring. Each stage's main inverter takes its PMOS gate from three stages back and its NMOS gate from the previous stage. An auxiliary inverter on the node three stages back drives a native NMOS pass device (gate Vcn) and a PMOS pass device (gate Vcp) onto the node, so the pass pair adds a one-way current that leads the node and raises the frequency as Vcn rises. A four-bit band code switches binary-weighted slices, each with its auxiliary inverter, pass pair, main-inverter slice and its own supply and ground switches, beside an always-on unit slice, so every band tunes over the control window of 0.5 to 1.2 V.

A TSPC phase-frequency detector with a matched reference gate drives a cascode current-steering pump of about 26 µA into a passive filter (R about 18 kΩ in series with C1 of 23 pF, shunted by C2). The pump steers after its cascodes, into the output or into a dump node that a unity-gain buffer holds at the output's voltage, so each pulse's charge arrives within 2 ns and equal up and down pulses cancel within 0.2 fC. kg_bias sets the pump current as Vgs/R with units of the filter's own resistor, so the loop gain holds over corners. The ring, its Vcp generator and its buffers run from vreg, about 0.89 × vdd, which kg_reg regulates against a reference of vdd filtered with a time constant of about 100 µs, so a step of vdd reaches the ring only as slowly as the loop tracks it (row supply_step). A chain of four TSPC 2/3 cells divides the ring's output back to the reference. The control logic kg_ctrl sequences wake-up, searches the band, detects lock and loss of lock, and holds the registers. clk_out and strobe are built from rising edges of the ring, which lie a seventh of a period apart whatever the skew between rise and fall, so both outputs hold 48 to 52 % duty over the corners, the control window and temperature.

.. code-block:: text

             ref_en                      kg_pll
    ref ──►[gate]──► kg_pfd ──up/dn──► kg_cp ──► kg_lf ──Vcn──┬──────────► kg_ring ──► kg_edge ──► clk_out (100 fF)
             [twin]──►  ▲  └─lockwin, goodwin      ▲ preset   └► kg_vcp ─Vcp─►  ▲   │
               ▲        │                      kg_bias ──vbp──► kg_reg ──vreg───┘   └► kg_obuf ─► kg_div (4 × kg_div23)
               └────────┴──────────────────────── div_clk ◄──────────────────────────────────────────┘
    kg_ring nodes p2, p4 (90°), p5, p3 (270°) ──► kg_strobe ──► strobe (100 fF)
    vreg supplies kg_ring, kg_vcp, kg_obuf, kg_edge and kg_strobe; the other blocks run from vdd
    kg_ctrl (SystemVerilog): sequencer, band search, lock detector, registers ── band[3:0], div_p, div_ext, enables, preset

Ports
-----

The analog top kg_pll and the logic kg_ctrl are delivered side by side. kg_ctrl's outputs connect to kg_pll's inputs of the same names.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Use
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, shared by the analog top and the logic
   * - ref_clk (kg_ctrl), ref (kg_pll)
     - in
     - 50 MHz reference, the same net
   * - clk_out
     - out
     - 550 to 800 MHz into 100 fF
   * - strobe
     - out
     - clk_out a quarter cycle later (90 deg, within 5.4 deg at the three corners, at vdd/2 (Crossings)), into 100 fF
   * - rst_n
     - in
     - asynchronous reset of kg_ctrl, low active. After power-up, hold it low (or standby high) for at least 50 µs with vdd up before the first wake or cold start (Sequences)
   * - standby
     - in
     - standby request, asynchronous, synchronised inside
   * - lock
     - out
     - high after 16 consecutive reference cycles inside the lock window
   * - clk_good
     - out
     - high after 16 consecutive reference cycles inside the clock-good window (about 0.2 ns), low after 2 outside it
   * - reg_we, reg_addr[1:0], reg_wdata[7:0], reg_rdata[7:0]
     - in, in, in, out
     - register port on ref_clk
   * - ref_en, bias_en, cp_en, ring_en, preset, div_rst
     - kg_ctrl to kg_pll
     - sequencer outputs
   * - band[3:0], div_p[2:0], div_ext
     - kg_ctrl to kg_pll
     - band code and divider program (N = 16 with div_ext low, otherwise N = 8 + div_p)
   * - div_clk, lockwin, goodwin
     - kg_pll to kg_ctrl
     - divided clock and the detector's lock-window and clock-good-window flags
   * - vcn
     - out
     - filter node, for test only

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - bit 0 cal_start (write 1 to start a band search), bit 1 band_manual (no automatic search while set)
   * - 1
     - DIV
     - n[4:0], 11 to 16. A write outside that range is refused and sets STATUS.bad_write. An accepted write starts a band search, or requests one for the next wake when written in standby.
   * - 2
     - BAND
     - band[3:0], from the search or written while no search runs
   * - 3
     - STATUS
     - bit 0 lock, bit 1 lol (sticky, write 1 to clear), bit 2 cal_done, bit 3 cal_fail, bit 4 bad_write (write 1 to clear), bit 5 clk_good

Sequences
---------

Standby is entered while standby is high. The reference is gated, the pump, ring, bias and kg_reg are disabled (kg_reg keeps its reference filter at the divider's level, so vreg is ready without charging it at a wake that comes at least 50 µs after power-up and after at least 50 µs of standby), and every internal gate rests at a rail. Lock, its counters and the search are cleared, and the band code and divide ratio stay in their registers. A two-flop synchroniser and the register clock gate on the ungated reference are the only logic that runs, and the register clock gate opens for reg_we.

After power-up kg_reg's reference filter starts empty, and it charges from the reference divider while kg_ctrl holds the bias off in reset or in standby. The first wake or cold start must therefore come at least 50 µs after vdd is up. In transients of kg_bias and kg_reg on their schematics with about 450 Ω on vreg, a 100 ns supply ramp and the first enable after it (one run a case at each corner, outside the benches, on the cells of commit 14c4d85), vreg 1 µs after the enable was 773, 713 and 762 mV below its level in a wake 200 µs after the ramp at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C for an enable 1 µs after the ramp, 181, 226 and 131 mV below for 10 µs, 15 mV below at ss_1v71_m40C for 30 µs, and within 3 mV at the three corners for 50 µs. A band search on a ring that far below its rail keeps a band that is wrong once vreg has settled.

After a shorter standby vreg starts high. 1 µs after a wake that followed 2 µs of standby (and 2 µs awake before it), vreg was 151, 12 and 198 mV above its level after a long standby at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C, after 20 µs of standby 23, 26 and 26 mV above, and after 50 µs within 5 mV (schematic transients of the same kind, on the cells of commit 43f6573). The excess decays with the reference filter's 100 µs, and the ring's supply pushing then moves the kept band's lock voltage, so a wake after a standby shorter than 50 µs is not covered by the relock time below.

.. list-table:: Wake
   :header-rows: 1
   :widths: 60 15 25

   * - Step
     - Cycles
     - Time
   * - synchronise the request, open the reference into the logic
     - 2
     - 40 ns
   * - enable the bias and kg_reg (vreg within 1 mV in 77 to 86 ns over the corners), preset C1 and Vcn from the divider
     - 8
     - 160 ns
   * - release the preset and, on one reference edge, the divider and the detector; enable the pump; open the reference into the detector half a cycle later, while it is low
     - 1
     - 20 ns
   * - settle into the lock window and count 16 cycles in it
     - about 50
     - about 1 µs

A band search runs on a cold start, on cal_start, on an accepted DIV write, when lock is not detected within 4 µs of waking and when lock stays low for 4 µs with the loop closed. It holds the filter at the preset voltage with the pump off and runs a binary search from the most significant bit. Each trial waits 4 cycles and counts divided-clock edges over 64 reference cycles. After the four trials the neighbouring band is tried and the band whose count is closer to 64 is kept. If the search ends on band 0 still fast or on band 15 still slow, the loop is closed in that band. After any search, 4 µs without lock sets cal_fail and stops automatic searches until cal_start, an accepted DIV write or a new wake.

The relock time of 0.61 to 1.27 µs (row relock_time) holds for a wake near the temperature at which the kept band was searched. After a large change of temperature since the search the kept band can fail to relock, and lock then follows the 4 µs timeout and a new search. Writing cal_start after such a wake starts the search at once.

The lock window is about 1 ns for either sign of phase error. Lock is asserted after 16 consecutive cycles in the window and dropped, with lol set, after 4 consecutive cycles out of it.

clk_good uses a second, narrower window of the detector, taken after the third of its eight delay stages: 175 to 255 ps for either sign over the corners (model bench, three corners, working tree of the clock-good change), inside a quarter of the 1.25 ns output period and wider than the 150 ps allowed for the static phase error. It is asserted after 16 consecutive cycles in that window and dropped after 2 outside it, with no sticky flag. Because lock keeps the wide window that the lock time and the wake are budgeted on, a clock that slides by 480 ps keeps lock but drops clk_good four reference cycles later (logic bench). clk_good rises after lock and falls before it, and it is low in reset, in standby and while the loop is open.

Quarter-cycle strobe
--------------------

strobe is clk_out delayed by a quarter of its period, so that a DDR PHY can sample data at the centre of each unit interval. Both outputs are built from the rising edges of the ring's nodes, which lie exactly a seventh of a period apart whatever the skew between the nodes' rise and fall (rising order p0, p2, p4, p6, p1, p3, p5). kg_edge sets clk_out on an interpolation of p5, p0, p0 and p2, centred on p0's rising edge, and resets it on an interpolation of p6 and p1, half a period later. kg_strobe sets the strobe on an interpolation of p2 and p4 (90 deg) and resets it on one of p5 and p3 (270 deg). In each cell the two interpolated edges start pulse terms that set and reset a NOR latch, each term ending on the other output's next edge, and a taper of 3/1, 7.5/2.5 and 21/7 µm drives 100 fF from vreg. Every ring node carries two input loads of kg_obuf's size, so all fourteen ring edges see the same load.

The phase error is measured at 800 MHz with both outputs into 100 fF, the strobe's rising edge against 90 deg and its falling edge against 270 deg of clk_out's rising edge, as the worst edge of 8 cycles, and must stay within 5.4 deg, 3 % of the 625 ps unit interval. The duty of both outputs is read at the lock point and with Vcn at 0.5 and 1.2 V in the same band, and must stay within 48 to 52 %.

The edges are timed where they cross vdd/2, while both outputs swing from 0 to vreg (about 0.89 × vdd), and timed at half of their own swing the strobe's error is larger and exceeds 5.4 deg at ff_1v89_105C (5.72 against 3.15 deg over 297 cycles of the loop bench's closed transistor loop there on the extracted ring, its deck run again with the strobe written out, on the cells of commit 43f6573).

.. list-table:: Strobe phase and duty at 800 MHz (the loop bench's strobe run, sign-off run of the CI run named in Results)
   :header-rows: 1

   * - Corner
     - Phase error, worst edge
     - Rising, falling edge, means over 8 cycles
     - Strobe duty, lowest and highest
     - clk_out duty, lowest and highest
   * - tt_1v80_27C
     - 1.46 deg (5.1 ps)
     - -1.22, +1.03 deg
     - 50.38, 50.96 %
     - 49.03, 49.66 %
   * - ss_1v71_m40C
     - 4.72 deg (16.5 ps)
     - +2.38, -3.94 deg
     - 48.29, 48.70 %
     - 48.77, 49.63 %
   * - ff_1v89_105C
     - 2.51 deg (8.7 ps)
     - -2.45, +1.95 deg
     - 51.06, 51.30 %
     - 49.43, 49.89 %

The weights of clk_out's reset interpolator and the input sizes of the strobe's 270 deg interpolator were swept at tt_1v80_27C and hold at the other corners, where the duty stays within 48 to 52 % over the control window and at the crossings (Crossings, below). The strobe's falling edge moves more with temperature than its rising edge, and at two crossings its phase error exceeds 5.4 deg (Crossings).

Integration
-----------

- Supply: one 1.8 V ±5 % rail for the analog top and the logic. The bias current moves by 20 to 30 % per volt of supply (bias bench), so the rail should be the PHY's regulated supply.
- Reference: 50 MHz, CMOS levels, through a source impedance of about 50 Ω. Its own phase noise adds to the jitter inside the loop bandwidth (see the noise budget).
- Load: clk_out and strobe each drive 100 fF. A larger load slows both edges of the driven output alike, and if the two loads differ it moves the strobe's phase.
- clk_good: use it, not lock, to qualify the clock for data transfer. It drops within four reference cycles of a slide of more than about 0.2 ns, where lock keeps its 1 ns window.
- The vcn pin is for test and must not be loaded in use.

Integration views
-----------------

The IP is delivered with an xschem symbol (views/kagelo.sym) and a behavioural model (views/kagelo_model.sv) for the SoC's own simulation. Both carry the fourteen pins of the port table that leave the IP, and the connections between kg_ctrl and kg_pll stay inside. The symbol is marked as a primitive, so a netlist that uses it calls kagelo and defines nothing in its place.

The model is the module kagelo. It holds the real kg_ctrl, and its analog part follows the logic bench's loop model with the values at tt_1v80_27C. The oscillator reads the band table at vcn, the divider counts the oscillator's edges, the three-state detector drives the pump into the filter, and lockwin comes from the detector's own phase error. Once locked, clk_out runs at exactly N times the reference with a duty cycle of 49.2 %, and strobe follows it by a quarter of its present period. In standby the model gives no clock, and its supply_current (a real inside the model) reads 0. Awake it reads the loop bench's power at 800 MHz in every state. The outputs are unknown unless vdd is 1 and vss is 0, and vcn is a real port. The model has no jitter, no supply or temperature dependence and no other corner. Its pump and filter (25.5 µA, 25.06 kΩ) and its band table, like those of the logic bench's typical loop, are still the previous release's, because the model's logic reference is built on them; they are not refitted to this release's kg_cp, kg_lf and kg_ring (18 kΩ, about 34 µA a second of offset with kg_pfd's gain, and band 15 at vcn 1.2 V at 1609.2 MHz at tt_1v80_27C, where the model's table gives 1305.25 MHz). The band that the model's search keeps, its lock voltage and the search itself therefore differ from this ring's: at N = 16 its cold start keeps band 8, whose table reaches 800 MHz at about 0.84 V, where the model bench finds this ring's band 5 and a lock voltage of 0.902 V at tt_1v80_27C (the sign-off run named in Results).

.. list-table:: Model against the logic bench (the logic bench run that tests/cases/views_logic_reference.json was written from, and the model in Icarus)
   :header-rows: 1
   :widths: 34 26 20 20

   * - Sequence
     - Time
     - Logic bench
     - Model
   * - cold start
     - reset to lock
     - 7.58 µs
     - 7.62 µs
   * - DIV written with 11 while locked
     - write to lock
     - 7.84 µs
     - 7.80 µs
   * - DIV written with 16 in standby
     - wake to lock
     - 7.50 µs
     - 7.54 µs
   * - wake
     - wake to lock
     - 0.66 µs
     - 0.68 µs
   * - no band reaches 800 MHz
     - loop closed to cal_fail
     - 4.01 µs
     - 4.01 µs

The band codes, DIV reads, STATUS values and search counts are the same in every case, and the times must agree within 0.1 µs (tests/test_views.py).

Results
-------

The figures come from the sign-off run inside the clean-clone CI run of commit 9cee7f5, in which every bench ran at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C, apart from reg_sweep's mismatch samples at ss and ff, which are from the clean-clone CI run of commit e2dc2da (the same figures elsewhere). Extracted means kg_ring from its layout (capacitance only) with the other blocks on their schematics. Model means the behavioural loop fitted at the corner from the same netlists. Random jitter is an estimate from the ring's impulse sensitivity and .noise, because ngspice has no periodic noise analysis.

.. list-table:: Results (tt_1v80_27C, ss_1v71_m40C, ff_1v89_105C)
   :header-rows: 1
   :widths: 30 13 11 11 11 14 10

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Bench
   * - range_low, band 0 at Vcn 0.5 V
     - ≤ 550 MHz
     - 294.8
     - 174.5
     - 448.9
     - extracted
     - vco
   * - range_high, band 15 at Vcn 1.2 V
     - ≥ 800 MHz
     - 1609.2
     - 1050.0
     - 2134.4
     - extracted
     - vco
   * - band_overlap
     - ≥ 10 %
     - 35.9
     - 42.6
     - 21.5
     - extracted
     - vco
   * - loop_bandwidth, N = 16
     - 1.5 to 4.5 MHz
     - 2.80
     - 2.62
     - 2.47
     - model with kg_cp's measured charge and kg_pfd's gain
     - model
   * - phase_margin, N = 16
     - ≥ 55°
     - 67.3
     - 67.9
     - 65.5
     - model with kg_cp's measured charge and kg_pfd's gain
     - model
   * - supply_step, 10 mV drop of vdd in lock (the project's own row)
     - ≤ 25 ps
     - 10.12
     - 21.82
     - 6.99
     - model driven by the extracted ring on kg_reg
     - loop
   * - kg_reg ready after the bias enable, load step settling, vreg 1 µs after a 10 mV drop of vdd (the project's own rows)
     - ≤ 160 ns, ≤ 100 ns, ≤ 1 mV
     - 77.3, 35.9, 0.089
     - 86.3, 33.1, 0.033
     - 79.8, 38.6, 0.104
     - schematic
     - reg
   * - kg_reg's ready flag, changes after its rise at the wake with vdd swept from 1.71 to 1.89 V and back, nominal and 10 mismatch samples (the project's own rows)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - schematic
     - reg_sweep
   * - kg_reg in regulation over the same sweep, largest change of fb - ref, nominal and worst of 10 mismatch samples (the project's own rows)
     - ≤ 5 mV
     - 0.243, 0.616
     - 0.648, 0.799
     - 0.592, 1.063
     - schematic
     - reg_sweep
   * - static_phase_error, worst of 10 mismatch samples
     - ≤ 150 ps
     - 32.4
     - 37.2
     - 34.9
     - schematic
     - pfdcp
   * - pump charge within 2 ns of a 200 ps pulse, up and down (the project's own rows)
     - ≥ 90 %
     - 99.04, 99.16
     - 99.14, 99.17
     - 98.92, 99.17
     - schematic
     - pump
   * - net charge of equal up and down pulses at Vcn 0.5 and 1.2 V (the project's own rows)
     - ≤ 0.2 fC
     - 0.043, 0.079
     - 0.075, 0.184
     - 0.027, 0.025
     - schematic
     - pump
   * - lock on transistors, N = 16
     - locked
     - yes
     - yes
     - yes
     - extracted and model
     - loop
   * - reference_spur
     - ≤ -35 dBc
     - -60.81
     - -67.05
     - -55.84
     - extracted
     - loop
   * - power at 800 MHz, clk_out and strobe into 100 fF each
     - ≤ 9 mW
     - 6.97
     -
     -
     - extracted
     - loop
   * - duty_cycle into 100 fF, locked (stretch)
     - 48 to 52 %
     - 49.16
     - 48.85
     - 49.50
     - extracted
     - loop
   * - model_agreement
     - ≤ 20 %
     - 10.37
     - 13.66
     - 5.95
     - model against extracted
     - loop
   * - random_jitter, 10 kHz to 25 MHz (estimate)
     - ≤ 15 ps rms
     -
     - 6.56
     -
     - extracted ring, model loop
     - noise
   * - standby_current
     - ≤ 20 µA
     - 5.41
     -
     -
     - extracted
     - standby
   * - relock_time
     - ≤ 2 µs
     - 1.13
     - 0.61
     - 1.27
     - model with kg_ctrl
     - wake
   * - cold_start with band search (stretch)
     - ≤ 20 µs
     - 8.01
     - 7.49
     - 8.15
     - model with kg_ctrl
     - wake
   * - logic failures, cases, unknown outputs after reset
     - 0, ≥ 5, 0
     - 0, 17, 0 (2 listed misses)
     -
     -
     - kg_ctrl in Icarus
     - logic
   * - kg_ctrl setup and hold slack, violations
     - ≥ 0, ≥ 0, 0
     - 0.203 ns, 0.142 ns, 0
     -
     -
     - routed kg_ctrl
     - flow
   * - clock-good window, divided edge early and late (the project's own rows)
     - 150 to 300 ps
     - 195, 205
     - 235, 245
     - 175, 175
     - schematic
     - window
   * - strobe phase error, rising edge against 90° and falling edge against 270° of clk_out's rising edge (the project's own row)
     - ≤ 5.4°
     - 1.46
     - 4.72
     - 2.51
     - extracted ring
     - loop
   * - clk_out duty into 100 fF, lowest and highest of the lock point and Vcn 0.5 and 1.2 V (the project's own rows)
     - 48 to 52 %
     - 49.03, 49.66
     - 48.77, 49.63
     - 49.43, 49.89
     - extracted ring
     - loop
   * - strobe duty into 100 fF, the same points (the project's own rows)
     - 48 to 52 %
     - 50.38, 50.96
     - 48.29, 48.70
     - 51.06, 51.30
     - extracted ring
     - loop
   * - kg_ring alone, band 15 at 1.2 V
     - ≥ 800 MHz
     - 1956.8
     - 1435.1
     - 2438.9
     - extracted
     - ring

The ring's phase noise at ss_1v71_m40C is -93.3 dBc/Hz at 1 MHz with a flicker corner of 308 kHz. Of the jitter, the ring gives 95.6 % (kg_reg's noise on vreg 81.4 % of the whole), the filter resistor 2.3 %, the pump 2.0 % and the reference 0.2 %, with the loop's gain taken from kg_cp's measured charge and kg_pfd's gain.

Through kg_reg the ring's supply pushing at 800 MHz is 22.0, 64.9 and 10.0 MHz/V at tt, ss and ff (vco bench), against its control gain of about 280 to 330 MHz/V. A 10 mV drop of vdd in lock moves clk_out by at most 10.1, 21.8 and 7.0 ps (row supply_step, the loop model driven by the ring's measured frequency on kg_reg); the whole transistor loop at tt_1v80_27C with the same step moved clk_out by at most 12.5 ps, 20 ns after the step, and the detector's lockwin and goodwin stayed high in every cycle (make loop-step, README). vreg then follows vdd with kg_reg's reference filter, about 100 µs, which the loop tracks. vreg is 1.594, 1.515 and 1.673 V at tt, ss and ff.

Crossings
---------

Each block's shortest bench was run once at the corners beside the three above that the specification's ranges allow: slow and hot, fast and cold, fast and hot at low supply, and the passives at the opposite extreme of the transistors both ways (rlow, rhigh). Every row of the specification that a bench measured held. The strobe's phase error exceeds 5.4 deg on its falling edge at ss_1v71_105C (6.43 deg) and ff_1v89_m40C (5.52 deg), and the clock-good window is 145 ps at ff_1v89_m40C, below the 150 ps of its row. The duty of both outputs stays within 48 to 52 % at every crossing. kg_reg holds its rows at every crossing, its ready flag rises once a wake with vdd swept over the supply range, and the ring's supply pushing through kg_reg reads 4.7 to 52.4 MHz/V at the crossings, against 10 to 65 MHz/V at the three corners above. The supply step itself was not read at the crossings.

.. list-table:: Crossings (make crossings on the sources of commit 9fa6258, one run each, no mismatch; figures marked (a) from signoff sim of each bench at that corner on the cells of commit 43f6573, after kg_reg's ready and bias-on detectors were mended)
   :header-rows: 1

   * - Bench
     - Figure
     - ss_1v71_105C
     - ff_1v89_m40C
     - ff_1v71_105C
     - ss_1v71_m40C_rlow
     - ff_1v89_105C_rhigh
   * - vco (extracted)
     - fmin, fmax (MHz), overlap (%)
     - 250.6, 1239.0, 29.1
     - 354.3, 2101.4, 38.9 (a)
     - 391.3, 1860.0, 11.8
     - 174.7, 1053.3, 42.4
     - 447.2, 2123.3, 22.6 (a)
   * - vco (extracted)
     - supply pushing at 800 MHz through kg_reg (MHz/V)
     - 52.4
     - 4.69 (a)
     - 22.2
     - 16.0
     - 32.4 (a)
   * - ring (extracted)
     - fmax (MHz)
     - 1505.5
     - 2536.0
     - 2199.6
     - 1435.1
     - 2438.9
   * - model (kg_cp's measured charge, kg_pfd's gain)
     - bandwidth (MHz), margin (deg)
     - 2.43, 67.9
     - 3.45, 65.9 (a)
     - 2.95, 66.2
     - 2.81, 65.2
     - 2.36, 68.2 (a)
   * - model
     - clock-good window, early and late (ps)
     - 275, 285
     - 145, 145
     - 205, 205
     - 235, 245
     - 175, 175
   * - bias
     - Icp (µA), ready (ns), kick decay
     - 22.3, 60.3, 0.10
     - 37.7, 35.3, 0.14
     - 29.1, 40.8, 0.06
     - 36.9, 48.2, 0.18
     - 22.7, 45.0, 0.09
   * - pfdcp
     - static phase error, no mismatch (ps)
     - 12.9
     - 5.5
     - 9.7
     - 2.8
     - 19.3
   * - strobe (extracted ring)
     - phase error, worst edge (deg), rising and falling edge means (deg)
     - 6.43, -3.64, -5.88
     - 5.52, +0.88, +5.34 (a)
     - 2.55, -2.20, +2.25
     - 4.15, +2.37, -3.75
     - 2.59, -2.44, +1.93 (a)
   * - strobe (extracted ring)
     - clk_out duty, lowest and highest (%)
     - 48.36, 48.64
     - 49.85, 50.49 (a)
     - 49.09, 49.41
     - 48.79, 49.67
     - 49.42, 49.88 (a)
   * - strobe (extracted ring)
     - strobe duty, lowest and highest (%)
     - 49.41, 49.65
     - 50.96, 51.53 (a)
     - 50.94, 51.28
     - 48.33, 48.74
     - 51.05, 51.29 (a)
   * - reg (schematic)
     - ready (ns), load step settling (ns), vreg 1 µs after a 10 mV drop of vdd (mV)
     - 105.0, 50.8, 0.086 (a)
     - 55.8, 28.4, 0.096 (a)
     - 69.4, 44.2, 0.119 (a)
     - 73.8, 28.8, 0.049 (a)
     - 109.6, 46.3, 0.052 (a)
   * - reg_sweep (schematic)
     - ready flag changes, largest regulation excursion (mV)
     - 0, 0.65 (a)
     - 0, 0.59 (a)
     - 0, 0.72 (a)
     - 0, 0.68 (a)
     - 0, 0.66 (a)

Area
----

kg_ring is 54.8 × 106.8 µm (5856 µm²) with its guard ring, and the routed kg_ctrl has a core of 18893 µm² (845 cells, 9419 µm²). The other blocks, kg_edge and kg_strobe among them, are not drawn yet. From their device area with a factor of 4, and C1 and C2 from their MIM area at 2 fF/µm² (about 12000 µm²), the IP needed about 0.042 mm² before the regulator. kg_reg, not drawn yet, adds about 0.021 mm² (its 20 pF reference filter and 10 pF decoupling capacitor are MOS capacitors of 3600 µm², with the native follower, the amplifier and the resistor strips), so the IP needed about 0.063 mm². kg_cp's dump buffer adds about 230 µm² of devices and a 0.5 pF MIM capacitor (250 µm²), and kg_edge and kg_strobe about 26 µm² of gate area, about 0.002 mm² in all with the factor of 4, so the IP needs about 0.065 mm², or about 0.052 mm² with the MIM capacitors placed over the logic.

Plots
-----

.. image:: img/tuning.png
   :alt: tuning curves of the sixteen bands

.. image:: img/lock.png
   :alt: lock transient of the loop bench

.. image:: img/phase_noise.png
   :alt: phase noise by source at ss_1v71_m40C

.. image:: img/strobe.png
   :alt: clk_out and strobe at 800 MHz, tt_1v80_27C, with the strobe's ideal edges at 90 and 270 deg of clk_out's rising edges

.. image:: img/ring_layout.png
   :alt: layout of kg_ring
