Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below came with a failing case worked by hand, and the plan was changed before design started. The last column names the run that covers the finding and whether that run exists in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The first frequency plan took the slow corner at 0.77 of typical speed. The kit's gate delays at ss and 1.60 V are 1.9 to 3.2 times typical, so band 15 tops out near 600 to 730 MHz at the slow corner and band 0 lands at 550 to 590 MHz at the fast corner. Both range rows fail.
     - serious
     - The ring spans about 4.5 to 1 at typical: band 0 at 0.5 V at most 355 MHz, band 15 at 1.2 V at least 1.6 GHz, with estimated wire loads.
     - vco bench at the three corners (run). Crossings: one run outside CI (see the design notes).
   * - DR-2
     - The kit is in temperature inversion near 1.7 V, so a hot slow corner hides the slowest case by about 9 %.
     - serious
     - Corners tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C. Slow and hot, fast and cold become crossings.
     - Every bench at the three corners (sign-off run).
   * - DR-3
     - The search judges each band at the preset voltage while coverage is budgeted at the window's ends. At the fast corner with N = 11 band 0 counts 72 against 64 and sets cal_fail, although band 0 locks at 0.64 V.
     - serious
     - A search that ends on band 0 still fast or on band 15 still slow closes the loop in that band. cal_fail is set only if lock is then not detected within 4 us.
     - Logic bench cases slow_band15_n16, slow_n11, fast_n16 and fast_band0_n11 (run). Wake bench cold start at the three corners (sign-off run).
   * - DR-4
     - With 21 kOhm the detector's sampling delay and C2 add peaking, so the bandwidth is 1.7 times the crossover and reaches 5.3 MHz at 1.4 times the loop gain.
     - serious
     - R = 16 kOhm with the same Icp, C1 and C2. The bandwidth is read from the delayed loop.
     - Model bench at the three corners (run). Known-answer test of the loop analysis, 3.44 MHz for the first plan's values (run in pytest).
   * - DR-5
     - A ring at -90 dBc/Hz at 1 MHz with a 1 MHz flicker corner gives 12 to 16 ps of jitter through the loop, against 15 ps.
     - serious
     - The ring targets -94 dBc/Hz at 1 MHz with the flicker corner at or below 300 kHz at the slow corner, with twice the minimum length where speed allows. The ring's power budget rises to 4 mW.
     - Noise bench at the slow corner (not built yet, on the pending list). Power row in the loop bench (sign-off run).
   * - DR-6
     - The ring's phase at release adds up to 0.6 ns to the 2 ns step in the transistor run, which the model does not see, so agreement reads about 20 % by chance.
     - serious
     - The model run starts from the phase error and Vcn measured at the detector's pins in the transistor run.
     - Loop bench agreement figure (run) and its test that moves the ring's start by half a period (run in pytest).
   * - DR-7
     - The reference enable gate delays only the reference, by about 90 ps at typical and 150 ps at the slow corner, which becomes static phase error.
     - serious
     - A matched twin of the gate with its enable tied high sits on the divided input inside kg_pfd.
     - pfdcp bench, 10 mismatch samples at the three corners (run). Phase error in the loop bench (sign-off run).
   * - DR-8
     - The reference reaches the detector while the divider is held, so up is latched for nine cycles and lifts Vcn above the window when the pump starts.
     - moderate
     - The detector is held in reset with the divider. The reference is opened and the pump enabled on the divider-release edge.
     - kg_pfd holds both outputs low while rst is high (block run). Wake bench Vcn peak after the pump starts, three corners (sign-off run).
   * - DR-9
     - Gating the reference leaves lock and its counters frozen, so a standby either keeps a stale lock or sets lol.
     - moderate
     - Standby entry clears lock, its counters and the search. The 4 us timer starts at the divider release.
     - Logic bench wake case, and the wake bench's check that lock is low at the wake (sign-off run).
   * - DR-10
     - A DIV write while locked leaves the old band, so the loop sits at the rail with cal_done still set.
     - moderate
     - An accepted DIV write starts a search, and so does lock staying low for 4 us with the loop closed.
     - Logic bench cases div_write_locked and loss_of_lock (sign-off run).
   * - DR-11
     - The synchroniser and clock gate run on the ungated reference in standby, and an analog-only deck does not see their current.
     - moderate
     - The standby bench includes those cells and the reference buffer from the kit's SPICE, fed through the source impedance.
     - standby bench at tt (sign-off run).
   * - DR-12
     - With about 340 devices, a 2.5 us lock run and every bench measuring every band, CI needs 120 to 170 CPU minutes.
     - moderate
     - The lock run is 1.6 us, benches measure only the bands they need and use one ngspice session where they can, and faults aim at short benches.
     - CPU time per bench and CI wall time in the README (sign-off run).

A second reading of the plan and the specification, with nothing simulated, gave four more cases. Each held for the plan. Where a block exists, the shortest run that shows the case was made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - No transistor bench wakes the analog blocks. A preset switch that passes 0.85 V from 1.71 V at -40 C has almost no overdrive, and a beta multiplier stuck at zero current goes unseen if the operating point finds the live state, while the model still reports a fast relock.
     - serious
     - The preset path is a transmission gate sized for the slow corner (the first 20/40 um gate took 333 ns at ss_1v71_m40C, the 160/320 um gate settles in 103 ns against 160 ns). kg_bias starts from en low in a transient within 51 ns at every corner. A transistor wake run from settled standby at every corner is part of the wake bench.
     - kg_lf and kg_bias block runs at the three corners (run). Wake bench on transistors from settled standby at the three corners (sign-off run).
   * - R2-2
     - The beta multiplier's current falls where the ring slows, so Icp R Kvco spreads further than the 0.65 to 1.55 budget and no fixed Icp holds the bandwidth at both the slow and fast corners.
     - serious
     - The ring's gain was flattened and the beta multiplier replaced (RV-1 and RV-3).
     - Replaced by RV-3 below. Model bench bandwidth and gain ratio at the three corners (sign-off run).
   * - R2-3
     - When no band locks, one rule sets cal_fail while another starts a new search, so readers see a flickering cal_fail and a sweeping clock. A search that ends in a middle band never reports failure, and an automatic search can overwrite a manual band.
     - moderate
     - After any search, 4 us without lock sets cal_fail and stops automatic searches until cal_start, an accepted DIV write or a new wake. No automatic search runs while band_manual is set.
     - Logic bench case no_band (sign-off run).
   * - R2-4
     - A DIV write during standby is lost because the registers have no clock, so the IP wakes and locks at the old ratio with no error flag.
     - moderate
     - The register clock gate opens for reg_we during standby, and a DIV write made then requests a search on wake.
     - Logic bench case div_write_standby (sign-off run).

Review of the first loop
------------------------

The first loop was read against the specification and the plan: its netlists, tuning curves, lock transient and design notes, with the loop analysis recomputed from the measured pump current, resistor and ring gain. Apart from one crossing run and a feasibility run of the one-way sub-feedback, nothing was simulated for it. The plan was changed for each finding, and the blocks were changed to follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The band sections' control switches sat beside rail switches that were already on, so bands 10 to 15 were flat or falling below about 0.85 V at typical (band 15 at about -46 MHz/V). A search could keep a band whose floor lay above the target and park Vcn at the lower rail, and one Kvco could not model the curve.
     - serious
     - One-way sub-feedback: an auxiliary inverter on p(i-3) drives the Vcn/Vcp pass pair onto p(i), in binary-weighted slices with slices of the main inverter and an always-on unit slice. The frequency must rise at every ramp point of every band, and the model holds an f(band, Vcn) table.
     - vco bench min_slope_mhz_v at the three corners, held above zero by the project's row tuning_slope (run). Model bench and loop bench fitted from the table (sign-off run).
   * - RV-2
     - A ring header shared by every band set the top of the range, so band 15 followed the bias current (919 MHz at the slow corner) and the drawn ring would lose range_high.
     - serious
     - No series element is shared by all bands. Each slice has its own supply and ground switch. At typical band 0 at 0.5 V is at most 355 MHz and band 15 at 1.2 V at least 1.6 GHz on the schematic.
     - vco bench at the three corners (run). The drawn ring's ring_top row (not drawn yet, on the pending list).
   * - RV-3
     - Icp R Kvco could not be held: the beta multiplier's current was lowest where the ring was slowest, and the first loop's analysis gave 0.78 to 12.95 MHz of bandwidth.
     - serious
     - The ring's gain spread was reduced to about 1.6 over the corners, and the bias core became I = Vgs/R with the filter's own resistor, so Icp R no longer follows the beta multiplier's spread. A per-corner loop-parameter table is remade by the model bench.
     - Model bench gain_ratio, bw_mhz and pm_deg at the three corners (run). benches/loopgain.py table from a named model bench run.
   * - RV-4
     - With the first loop's power and bandwidth the jitter estimate scales to about 17 ps against 15 ps.
     - serious
     - RV-3's fix, and control devices longer than minimum. The native pass nmos is 0.5 um long.
     - Noise bench at the slow corner on the extracted ring (not built yet, on the pending list).
   * - RV-5
     - The loop bench took 33 CPU minutes or more a corner, and its limit was raised instead of building the two-run scheme.
     - serious
     - The two-run scheme in CI and the whole transistor loop as make loop-full. The loop bench's limit is 30 minutes.
     - CPU table and CI wall time in the README (sign-off run).
   * - RV-6
     - The mode was judged from standby only. The benches took the preset as a share of vdd. The loop analysis used the typical generator pole at every corner. A bench run outside make lost matplotlib.
     - minor
     - Mode checked from standby, from a held start and after a band change. Preset, generator pole and C2 measured at each corner. Benches run with the project's Python.
     - vco bench mode_ok and preset_v, model bench pole and C2 at the three corners (sign-off run).

Review of the bias core
-----------------------

The Vgs/R core that replaced the plan's beta multiplier (RV-3) was read in full from its schematic, with the model bench's pump figures at the three corners and a bias bench made for this review. The bench runs kg_bias with kg_cp as its load, reads a copy of the pump's up leg, and applies a 10 us supply ramp with the enable tied high, a 90 mV supply step and a 2 uA, 2 ns kick into the core's drive node. It was run at the three corners and, once, at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BC-1
     - The core's local loop (sense device, drive node, follower) had no dominant pole. After the kick the pump current rang at about 160 MHz, each swing 0.7 to 0.9 of the one before at ss_1v71_m40C, for more than 50 ns.
     - serious
     - A 6/6 um nmos gate, about 0.3 pF, on the drive node. The largest swing ratio is then 0.14, 0.20 and 0.10 at tt, ss and ff.
     - Bias bench kick_decay at the three corners, held at 0.3 or less by the project's row bias_damping (sign-off run).
   * - BC-2
     - A Vgs/R core has a zero-current state. The kick device releases it only once vbn is up, so a supply that rises slowly with the enable already high could leave the core off.
     - moderate
     - None needed. After the 10 us ramp the current is within 0.1 % of its value after a normal enable at every corner.
     - Bias bench ramp_start_ratio, held at 0.95 or more by the project's row bias_start (sign-off run).
   * - BC-3
     - The core mirror has no cascode, so the pump current moves 20 to 30 % per volt of supply. A 90 mV step moves Icp by 1.8 to 2.7 %.
     - minor
     - None. The loop gain with kg_cp's measured charge stays inside the rule's 0.65 to 1.55 with that change (gain_ratio_pump 0.89 to 1.49 over the corners and crossings), and the supply is the PHY's regulated rail.
     - Bias bench supply_pct_v at the three corners (run). Model bench gain_ratio_pump (sign-off run).
   * - BC-4
     - Icp R follows the sense device's Vgs and the ratio of two res_high_po groups, not the resistor's spread. The spread left is that of Vgs, 0.52 to 0.64 V over the corners.
     - minor
     - None. Icp R Kvco reads 0.90 to 1.18 of its design value.
     - Model bench gain_ratio at the three corners (sign-off run).

The core's noise is counted in the pump's share of the noise bench. Its mismatch moves the pump current as a whole and was not run separately.

Review of the drawn ring and the loop on its extraction
-------------------------------------------------------

The drawn ring, its extraction and the loop figures read again on it were gone through with the sign-off run of the put-back (every bench at the three corners, kg_ring extracted with capacitance only) and the design notes of the same work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DL-1
     - The drawn nodes carry 71 to 75 fF against the 7 fF estimate, so the ring runs at 0.68 of its bare schematic and 800 MHz needs band 14 of 15 at ss_1v71_m40C (band 15 gives 834 MHz at the preset voltage). A slower layout or a lower supply would leave the top band short.
     - moderate
     - Not yet made. Moving the native pass devices into a strip of their own shortens the rows by about a third, and halving the node wiring gave 1171 instead of 999 MHz in a ring run at ss_1v71_m40C.
     - vco bench band_800 and f_band15_preset_mhz at the three corners, ring bench ring.fmax_mhz (sign-off run).
   * - DL-2
     - At the ring enable the band slices' control lines are charged from vcn and vcp. Vcn dipped by about 40 mV and vcp needed 60 ns to settle at ss_1v71_m40C, so the loop bench's transistor run did not start in lock and the model's ring runs read an unsettled ring.
     - serious
     - kg_vcp has three units of each device, the loop bench releases the divider 180 ns after the ring enable (120 ns before the filter resistor went to 25 kOhm) and starts its transistor run higher by the charge that C1 gives the lines, and ring runs are read from 14 ns. In the product the preset holds vcn for eight reference cycles while the ring starts.
     - Loop bench locked and agree_pct, model bench (sign-off run).
   * - DL-3
     - The model bench gates loop_bandwidth and phase_margin with a pump that passes its dc current during each pulse. kg_cp passes 17 to 21 uA a second of pulse width and a fixed charge given up over 10 to 20 ns, so the loop with the measured pump is about 30 % slower.
     - moderate
     - R in kg_lf from 16 to 25 kOhm (R1 76 um long instead of 48) with C1 and C2 unchanged, and the model bench gates the loop with kg_cp's measured shape. Before the change that loop gave 1.80, 1.85 and 1.51 MHz at tt, ss and ff and 1.32 MHz at ff_1v89_105C_rhigh. The ideal-pump figures are printed beside the gated ones.
     - Model bench bw_mhz and pm_deg at the three corners (sign-off run) and at the crossings (run), with bw_ideal_mhz and pm_ideal_deg printed and gating nothing.
   * - DL-4
     - The drawn ring's wiring adds about 1.5 mW at 800 MHz (kg_vco 4.56 against 2.92 mW at tt_1v80_27C).
     - minor
     - None. The loop's power stays under the limit.
     - Loop bench power_mw, vco bench power_800_mw (sign-off run).

The layout fault (every pass pmos gate of a slice drawn onto its Vcn line) is caught by LVS of kagelo_ring, and Magic DRC stays clean on it.

Review of the release
---------------------

The released design (every binding row met, SIGNOFF PASS on both configurations) was reviewed from the netlists, the benches' waveforms and decks of the review's own at tt_1v80_27C and ss_1v71_m40C on the extracted ring, with the specification and the plan. The whole loop on transistors was run at the three corners through the sign-off command with the extracted ring. RV-7 and RV-11 were answered in the release with kg_reg, and RV-8 to RV-10 in the release after it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-7
     - The ring's supply pushing at 800 MHz (562, 1026 and 375 MHz/V at tt, ss and ff) was larger than its control gain (434, 428 and 367 MHz/V). In the loop bench's transistor deck at tt, started in lock, a 10 mV drop of vdd at a reference edge moved clk_out by up to 481 ps against the same run without the step; the loop function gave 503, 787 and 406 ps at the three corners. A PHY's supply moves by several mV when a burst starts.
     - serious
     - kg_reg, a regulator with an error amplifier and a native NMOS follower, supplies kg_ring, kg_vcp, kg_obuf, kg_odrv and kg_strobe from vdd through vreg; its reference is a divider of vdd filtered by 20 pF through about 4 MOhm (about 100 us), so vreg follows a step of vdd only as slowly as the loop tracks. The project's own row supply_step (at most 25 ps at every corner) is read from the loop model driven by the ring's measured frequency offset on kg_reg.
     - supply_step in the supply bench at the three corners (sign-off run); reg_ready and reg_settle in the reg bench; pushing_mhz_v in the vco bench; the transistor loop with the step at tt_1v80_27C (make loop-step, recorded in the README); the fault with kg_reg's filter capacitor drawn to vdd (sign-off faults).
   * - RV-8
     - Duty of clk_out (40.5, 34.5 and 42.6 % at the release) and the strobe's falling edge 117 and 192 ps early at tt and ss, because the strobe row read it against clk_out's falling edge.
     - serious
     - clk_out and the strobe are built from rising edges of the ring only, which lie exactly T/7 apart whatever the skew of rise and fall. kg_edge interpolates p5, p0, p0 and p2 for clk_out's set edge and p6 and p1 for its reset edge half a period later, kg_strobe interpolates p2 and p4 (90 deg) and p5 and p3 (270 deg), and in each cell the two edges start pulse terms that set and reset a NOR latch, followed by a taper that drives 100 fF from vreg. kg_odrv is gone. The reset interpolator's weights and the strobe's 270 deg input sizes were swept at tt_1v80_27C and held at the other corners (design notes, Clock edges from ring phases). The strobe's rising and falling edges are read against 90 and 270 deg of clk_out's rising edge.
     - The project's own rows clock_duty_low, clock_duty_high, strobe_duty_low and strobe_duty_high (48 to 52 % at the lock point and at Vcn 0.5 and 1.2 V in its band) and strobe_phase on both edges, in the strobe bench at the three corners; the stretch row duty_cycle in the loop bench; the strobe bench at the five crossings (make crossings, README); the fault with kg_strobe's set interpolator rails drawn the wrong way round (sign-off faults). strobe_phase misses at two crossings (README, Crossings).
   * - RV-9
     - The node between each steering switch and its cascode in kg_cp floated while its switch was open, so a pulse's charge arrived late and equal up and down pulses left +1.15 fC a cycle.
     - moderate
     - kg_cp runs mirror, enable switch, cascode and then the steering pair, one switch to out and one to a dump node that a folded buffer with a native input pair holds at out's voltage, so no node is left without a dc path. Each switch is driven through a local inverter from the opposite phase, so it turns near mid-swing. kg_lf's resistor is 18 kOhm, centred on the pump's prompt charge. kg_pfd's pulses near lock change their widths by 1.19 to 1.33 times the phase offset, which the model now takes from a run of kg_pfd driving kg_cp into a held output.
     - The project's own rows pump_up_prompt and pump_down_prompt (at least 90 % of a 200 ps pulse's charge within 2 ns) and pump_net_low and pump_net_high (at most 0.2 fC from equal up and down pulses at Vcn 0.5 and 1.2 V) in the pump bench at the three corners; static_phase_error; loop_bandwidth, phase_margin and model_agreement.
   * - RV-10
     - The lock window (64 to 108 % of an 800 MHz period) kept lock asserted while the clock slid by 480 ps.
     - moderate
     - A clock-good flag beside lock. kg_pfd samples up and dn at a tap after the third of its eight window delay stages (goodwin), and kg_ctrl asserts the pin clk_good (and STATUS bit 5) after 16 reference cycles in that window and drops it after 2 outside. Lock keeps the wide window, on which the lock time and the wake are budgeted.
     - The project's own rows good_window_early and good_window_late (150 to 300 ps) in the model bench at the three corners; the logic bench's slides of 480 ps (clk_good drops while lock holds) and 100 ps (clk_good holds); make loop-step prints goodwin for every cycle of the supply-step run. At the crossing ff_1v89_m40C the window is 145 ps, below its row's 150 ps (README, Crossings).
   * - RV-11
     - make loop-full stopped at its first ring run on an unknown subcircuit, and mended as it was it would have simulated the schematic ring.
     - moderate
     - make loop-full runs the loop bench's whole-loop mode through the sign-off command (a configuration that only the long targets use, which includes the sign-off's cells and corners) with the extracted ring.
     - make loop-full at the three corners, recorded in the README.

Review of the clock-edge release
--------------------------------

The release with kg_reg, the duty path from ring phases, kg_cp with its steering after the cascodes and the clock-good flag was reviewed from the netlists, the sign-off configuration, the pending list and the benches' decks and logs, with runs of the review's own on the same sources: two clean-clone CI runs with other simulations beside them, the reg and supply benches at the crossings ff_1v89_m40C and ff_1v89_105C_rhigh, the whole transistor loop with the 10 mV supply step at ss_1v71_m40C, the whole transistor loop from the preset at N = 11 at ss_1v71_m40C (locked, settled to ±100 ps in 1.62 us, spur -78.6 dBc), the strobe bench's deck at tt_1v80_27C with mismatch at three fixed seeds and at 549 MHz, and kg_cp's enable into a held output. On nominal devices the duty path held at every point that was run, and kg_pfd showed no dead zone. RV-13 to RV-15 are answered in this release, and RV-20 and RV-12, but for the supply bench at the crossings, in the one after it. RV-16 to RV-19 are planned for later releases, and their last column names the run that is to cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-12
     - kg_reg leaves regulation at ff_1v89_m40C, inside the specification's ranges: the reg bench stops with fb at 0.949 V against ref at 0.852 V, vreg sits 55 mV below vdd from the operating point and falls to 1.667 V after a 10 mV drop of vdd, and the loop model gives 6435 ps for supply_step there. Neither the reg nor the supply bench was among the crossing benches.
     - serious
     - kg_reg's ready and bias-on detectors have a designed margin (RV-20). Planned: the supply bench at every crossing.
     - reg_sweep at the three corners, with the other end of the temperature range inside the ss and ff runs, and the reg and reg_sweep benches in make crossings. supply_step is not read at the crossings.
   * - RV-13
     - Benches shared decks through a cache. kagelo/spice.py handed a bench the log and outputs of a deck that another bench had simulated, chosen by a digest of the project's own, and a fault's copy read the sign-off run's cache. It once hid the logic fault (the co-simulation read a compiled host that the digest did not cover), and its locks put other benches' simulations into a bench's wall time.
     - serious
     - The cache is gone. Every bench simulates each of its decks in its own run folder, and a fault's copy simulates all that its rows need. Rows that need the same measured parameters sit in one bench: the loop bench reads supply_step and the strobe and duty rows at its own lock point, the window bench measures the clock-good window alone, and the kg_strobe fault is caught on kg_strobe alone.
     - tests/test_spice.py runs one deck in two bench folders and finds it simulated in each, with nothing written outside them. Every bench of the sign-off run (its run folders hold each deck's own log and CPU time); the five faults, each simulated in its copy (sign-off faults).
   * - RV-14
     - model_agreement read 27.5, 19.5 and 10.3 % at tt, ss and ff after kg_cp changed (8.8 % before). The phase errors agreed within 6.4 %, but the transistor loop's Vcn returned to its start faster than the model's from the fourth cycle after the step.
     - serious
     - The loop bench reads the transistor ring's frequency at its start in its own trial run and moves the model's band row there, the model run steps at 2.5 ps at most so that its detector sees each edge in time, and kg_pfd's balance and gain are measured with the loop's reference path and a replay of kg_div's own divided clock into kg_cp with its output held (design notes, Loop model after the steering pump). The comparison is unchanged.
     - model_agreement in the loop bench at the three corners (9.50, 12.43 and 6.44 % in signoff sim on commit 0a14b33), with agree_opposite_pct, the same comparison for the ten cycles after an opposite step of the same runs, printed beside it and gating nothing.
   * - RV-15
     - Time limits without margin. Two clean-clone CI runs with one and with three other simulations beside them ended SIGNOFF FAIL, with the model bench at all three corners, the vco bench at ss_1v71_m40C, the loop, noise and strobe fault benches out of time.
     - moderate
     - Every bench's limit is at least three times its own wall time alone at its slowest corner, and the benches were shortened where no row reads the time they simulate (design notes, Sign-off within its time budget). The budget is still missed after three recorded attempts: the clean-clone CI run of commit b2519a2 took 2174 s and 140.1 CPU minutes, because the CPU time of each ring deck grows with the decks beside it (README, CPU time and CI, and signoff/pending).
     - The README's table of each bench's wall time alone; clean-clone CI runs alone and with make loop-step beside them (README, CPU time and CI).
   * - RV-16
     - The clock-good window reads 145 ps at ff_1v89_m40C (at least 150) and 275 to 285 ps at ss_1v71_105C, because its delay follows the corner two to one, and the strobe's falling edge reads 6.43 deg at ss_1v71_105C and 7.51 deg at ff_1v89_m40C (at most 5.4).
     - moderate
     - Planned: a window delay that tracks the corners less, and the strobe's reset path matched to its set path over temperature.
     - Planned: the model, pump and strobe benches at every crossing. Not covered in this release (signoff/pending, crossings:good_window and crossings:strobe_phase).
   * - RV-17
     - On transistors a 10 mV drop of vdd moved clk_out by 25.31 ps at ss_1v71_m40C (12.47 ps at tt), against 22.8 and 9.8 ps in the supply bench's model. kg_div (1.1 ns of delay) and kg_pfd run from vdd, so the detector's error jumps by 31.5 ps at the first reference edge after the step, and the loop moves clk_out to make up for that delay while vdd stays low. The model moves only the ring group's supply.
     - serious
     - Planned: the feedback path's delay taken off the unregulated supply or matched in the reference path, and the supply bench's model carrying every block's delay step.
     - Planned: make loop-step at tt and ss, and the supply bench with every block's step. Not covered in this release.
   * - RV-18
     - The clock rows are read on nominal devices only. At tt at the lock point with mismatch at three fixed seeds the worst strobe edge read 10.78, 11.43 and 8.45 deg (5.4 allowed) and clk_out's duty 46.69, 54.80 and 51.29 % (48 to 52).
     - serious
     - Planned: kg_edge and kg_strobe sized for matching where they set the edges, or a duty corrector that works continuously if the ring's phase spacing dominates.
     - Planned: the cells alone with ten mismatch samples at every corner, and the strobe bench with samples at tt. In this release the edge_alone and strobe_alone benches read each cell alone on nominal devices (project rows edge_alone_duty and strobe_alone_duty).
   * - RV-19
     - The clock rows are read at 800 MHz only. At 549 MHz (band 2, N = 11, tt) the strobe's falling edge error is 3.4 deg on average and 3.96 deg worst, within the row. kg_cp's enable is never simulated on transistors in a bench (3.5 to 3.9 fC from Vcn within 20 ns at tt).
     - minor
     - Planned: the strobe bench reads 550 MHz beside 800 MHz.
     - Planned: strobe bench. Not covered in this release.
   * - RV-20
     - kg_reg's ready flag toggled inside the supply range at -40 °C, from equal ready mirrors and a bias-on detector at its threshold.
     - serious
     - Ready mirror ratio of two with a latch, and a weaker bias-on pull-down.
     - reg_sweep rows with ten samples.
