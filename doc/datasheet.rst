Kagelo datasheet
================

Kagelo is an integer-N charge-pump PLL for the DRAM controller PHY of a low-power SoC on SKY130 (sky130A). It multiplies a 50 MHz reference by N = 11 to 16 and gives 550 to 800 MHz into 100 fF, at 1.8 V ±5 % from -40 to 105 °C. Between memory bursts it sleeps with the reference gated at its input and the bias, pump and ring off, and it wakes into lock from its kept band code and divide ratio.

Function
--------

The oscillator is a seven-stage negative-skewed ring. Each stage's main inverter takes its PMOS gate from three stages back and its NMOS gate from the previous stage. An auxiliary inverter on the node three stages back drives a native NMOS pass device (gate Vcn) and a PMOS pass device (gate Vcp) onto the node, so the pass pair adds a one-way current that leads the node and raises the frequency as Vcn rises. A four-bit band code switches binary-weighted slices, each with its auxiliary inverter, pass pair, main-inverter slice and its own supply and ground switches, beside an always-on unit slice, so every band tunes over the control window of 0.5 to 1.2 V.

A TSPC phase-frequency detector with a matched reference gate drives a cascode current-steering pump of about 25 µA into a passive filter (R about 16 kΩ in series with C1 of 23 pF, shunted by C2). kg_bias sets the pump current as Vgs/R with units of the filter's own resistor, so the loop gain holds over corners. A chain of four TSPC 2/3 cells divides the ring's output back to the reference. The control logic kg_ctrl sequences wake-up, searches the band, detects lock and loss of lock, and holds the registers.

.. code-block:: text

             ref_en                      kg_pll
    ref ──►[gate]──► kg_pfd ──up/dn──► kg_cp ──► kg_lf ──Vcn──┬──────────► kg_ring ──► kg_obuf ──► clk_out (100 fF)
             [twin]──►  ▲  └─lockwin               ▲ preset   └► kg_vcp ─Vcp─►  ▲   │
               ▲        │                      kg_bias                          │   └► kg_obuf ─► kg_div (4 × kg_div23)
               └────────┴──────────────────────── div_clk ◄──────────────────────────────────────────┘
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
     - clk_out a quarter cycle later (90 deg, within 5.4 deg), into 100 fF
   * - rst_n
     - in
     - asynchronous reset of kg_ctrl, low active
   * - standby
     - in
     - standby request, asynchronous, synchronised inside
   * - lock
     - out
     - high after 16 consecutive reference cycles inside the lock window
   * - reg_we, reg_addr[1:0], reg_wdata[7:0], reg_rdata[7:0]
     - in, in, in, out
     - register port on ref_clk
   * - ref_en, bias_en, cp_en, ring_en, preset, div_rst
     - kg_ctrl to kg_pll
     - sequencer outputs
   * - band[3:0], div_p[2:0], div_ext
     - kg_ctrl to kg_pll
     - band code and divider program (N = 16 with div_ext low, otherwise N = 8 + div_p)
   * - div_clk, lockwin
     - kg_pll to kg_ctrl
     - divided clock and the detector's lock-window flag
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
     - bit 0 lock, bit 1 lol (sticky, write 1 to clear), bit 2 cal_done, bit 3 cal_fail, bit 4 bad_write (write 1 to clear)

Sequences
---------

Standby is entered while standby is high. The reference is gated, the pump, ring and bias are disabled, and every internal gate rests at a rail. Lock, its counters and the search are cleared, and the band code and divide ratio stay in their registers. A two-flop synchroniser and the register clock gate on the ungated reference are the only logic that runs, and the register clock gate opens for reg_we.

.. list-table:: Wake
   :header-rows: 1
   :widths: 60 15 25

   * - Step
     - Cycles
     - Time
   * - synchronise the request, open the reference into the logic
     - 2
     - 40 ns
   * - enable the bias, preset C1 and Vcn from the divider
     - 8
     - 160 ns
   * - release the preset and, on one reference edge, the divider and the detector; enable the pump; open the reference into the detector half a cycle later, while it is low
     - 1
     - 20 ns
   * - settle into the lock window and count 16 cycles in it
     - about 50
     - about 1 µs

A band search runs on a cold start, on cal_start, on an accepted DIV write, when lock is not detected within 4 µs of waking and when lock stays low for 4 µs with the loop closed. It holds the filter at the preset voltage with the pump off and runs a binary search from the most significant bit. Each trial waits 4 cycles and counts divided-clock edges over 64 reference cycles. After the four trials the neighbouring band is tried and the band whose count is closer to 64 is kept. If the search ends on band 0 still fast or on band 15 still slow, the loop is closed in that band. After any search, 4 µs without lock sets cal_fail and stops automatic searches until cal_start, an accepted DIV write or a new wake.

The lock window is about 1 ns for either sign of phase error. Lock is asserted after 16 consecutive cycles in the window and dropped, with lol set, after 4 consecutive cycles out of it.

Integration
-----------

- Supply: one 1.8 V ±5 % rail for the analog top and the logic. The bias current moves by 20 to 30 % per volt of supply (bias bench), so the rail should be the PHY's regulated supply.
- Reference: 50 MHz, CMOS levels, through a source impedance of about 50 Ω. Its own phase noise adds to the jitter inside the loop bandwidth (see the noise budget).
- Load: clk_out drives 100 fF. A larger load lowers the duty cycle further.
- The vcn pin is for test and must not be loaded in use.

Results
-------

The figures come from the sign-off run inside the clean-clone CI run of this release, in which every bench ran at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C. Extracted means kg_ring from its layout (capacitance only) with the other blocks on their schematics. Model means the behavioural loop fitted at the corner from the same netlists. Random jitter is an estimate from the ring's impulse sensitivity and .noise, because ngspice has no periodic noise analysis.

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
     - 231.6
     - 156.7
     - 326.9
     - extracted
     - vco
   * - range_high, band 15 at Vcn 1.2 V
     - ≥ 800 MHz
     - 1311.9
     - 996.5
     - 1614.5
     - extracted
     - vco
   * - band_overlap
     - ≥ 10 %
     - 43.9
     - 50.9
     - 34.5
     - extracted
     - vco
   * - loop_bandwidth, N = 16
     - 1.5 to 4.5 MHz
     - 2.56
     - 2.54
     - 2.12
     - model
     - model
   * - phase_margin, N = 16
     - ≥ 55°
     - 66.4
     - 67.9
     - 63.0
     - model
     - model
   * - static_phase_error, worst of 10 mismatch samples
     - ≤ 150 ps
     - 97.4
     - 92.8
     - 94.0
     - schematic
     - pfdcp
   * - lock on transistors, N = 16
     - locked
     - yes
     - yes
     - yes
     - extracted and model
     - loop
   * - reference_spur
     - ≤ -35 dBc
     - -51.48
     - -50.22
     - -56.98
     - extracted
     - loop
   * - power at 800 MHz
     - ≤ 9 mW
     - 5.05
     -
     -
     - extracted
     - loop
   * - duty_cycle into 100 fF (stretch, unmet)
     - 48 to 52 %
     - 40.5
     - 34.5
     - 42.6
     - extracted
     - loop
   * - model_agreement
     - ≤ 20 %
     - 11.1
     - 10.7
     - 14.7
     - model against extracted
     - loop
   * - random_jitter, 10 kHz to 25 MHz (estimate)
     - ≤ 15 ps rms
     -
     - 2.34
     -
     - extracted ring, model loop
     - noise
   * - standby_current
     - ≤ 20 µA
     - 3.76
     -
     -
     - extracted
     - standby
   * - relock_time
     - ≤ 2 µs
     - 0.87
     - 1.27
     - 1.11
     - model with kg_ctrl
     - wake
   * - cold_start with band search (stretch)
     - ≤ 20 µs
     - 7.75
     - 8.17
     - 7.99
     - model with kg_ctrl
     - wake
   * - logic failures, cases, unknown outputs after reset
     - 0, ≥ 5, 0
     - 0, 12, 0
     -
     -
     - kg_ctrl in Icarus
     - logic
   * - kg_ctrl setup and hold slack, violations
     - ≥ 0, ≥ 0, 0
     - 0.194 ns, 0.125 ns, 0
     -
     -
     - routed kg_ctrl
     - flow
   * - kg_ring alone, band 15 at 1.2 V
     - ≥ 800 MHz
     - 1313.5
     - 999.0
     - 1616.0
     - extracted
     - ring

The ring's phase noise at ss_1v71_m40C is -104.5 dBc/Hz at 1 MHz with a flicker corner of 1981 kHz. Of the jitter, the ring gives 49.9 %, the filter resistor 28.9 %, the pump 19.8 % and the reference 1.4 %.

Area
----

kg_ring is 57.4 × 106.8 µm (6125 µm²) with its guard ring, and the routed kg_ctrl has a core of 17237 µm² (758 cells, 8607 µm²). The other blocks are not drawn yet. From their device area with a factor of 4, and C1 and C2 from their MIM area at 2 fF/µm² (about 12000 µm²), the IP needs about 0.042 mm², or about 0.030 mm² with the MIM capacitors placed over the logic.

Plots
-----

.. image:: img/tuning.png
   :alt: tuning curves of the sixteen bands

.. image:: img/lock.png
   :alt: lock transient of the loop bench

.. image:: img/phase_noise.png
   :alt: phase noise by source at ss_1v71_m40C

.. image:: img/ring_layout.png
   :alt: layout of kg_ring
