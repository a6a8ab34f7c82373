# Kagelo

Kagelo is a 550 to 800 MHz integer-N charge-pump PLL for the DRAM controller PHY of a low-power SoC, built on SKY130 (sky130A) at 1.8 V ±5 % from -40 to 105 °C. It multiplies a 50 MHz reference by N = 11 to 16. Its oscillator is a seven-stage negative-skewed ring whose one-way pass-transistor sub-feedback, tuned by Vcn and its complement Vcp, sets the frequency inside each of sixteen bands. A TSPC detector drives a cascode current-steering pump into a passive filter of res_high_po and cap_mim_m3_1, and a chain of four TSPC 2/3 cells divides the output back to the reference. The control logic kg_ctrl sequences wake-up, searches the band, detects lock and holds the registers. A second output, strobe, follows clk_out by a quarter cycle for the PHY's data strobes. Between memory bursts the IP sleeps with the reference gated and the bias, pump and ring off.

```
          ref_en                      kg_pll
 ref ──►[gate]──► kg_pfd ──up/dn──► kg_cp ──► kg_lf ──Vcn──┬──────────► kg_ring ──► kg_odrv ──► clk_out (100 fF)
          [twin]──►  ▲  └─lockwin               ▲ preset   └► kg_vcp ─Vcp─►  ▲   │
            ▲        │                      kg_bias ──vbp──► kg_reg ──vreg───┘   └► kg_obuf ─► kg_div (4 × kg_div23)
            └────────┴──────────────────────── div_clk ◄──────────────────────────────────────────┘
 kg_ring nodes p2, p4 ──► kg_strobe ──► strobe (100 fF)
 vreg supplies kg_ring, kg_vcp, kg_obuf, kg_odrv and kg_strobe; the other blocks run from vdd
 kg_ctrl (SystemVerilog): sequencer, band search, lock detector, registers ── band[3:0], div_p, div_ext, enables, preset
```

Each stage of kg_ring has a main inverter (PMOS gate from three stages back, NMOS gate from the previous stage) and an auxiliary inverter on the node three stages back, which drives a native NMOS pass device (gate Vcn) and a PMOS pass device (gate Vcp) onto the node. The band code switches binary-weighted slices, each with its own supply and ground switch, beside an always-on unit slice of weight 3.5, so every band tunes and no device in series is shared by all bands. kg_bias sets the pump current as Vgs/R with the filter's own resistor, so that Icp·R stays near 0.4 V at every corner. kg_reg supplies the ring group from vdd through the rail vreg (about 0.89 × vdd): a two-stage error amplifier with an lvt PMOS input pair drives a native NMOS follower (nfet_03v3_nvt, 3000 µm) through a PMOS level shifter, against a reference of 0.45 × vdd filtered by 20 pF through about 4 MΩ of res_xhigh_po. vreg therefore follows a step of vdd only with the filter's time constant of about 100 µs, far slower than the loop tracks, and the ring's pushing at 800 MHz falls from 375 to 1026 MHz/V to 9 to 58. kg_reg turns off with the bias, and its filter is held at the divider's level through standby, so it is ready at every wake without charging it.

Leaf cells are xschem schematics in `cells/` (kg_ring's is written by `cells/kg_ring.py` from its size table). clk_out is driven by kg_odrv, a four-stage taper sized for 100 fF from vreg at the slow corner. kg_strobe interpolates between the ring nodes p2 and p4, three to one, through a copy of kg_obuf's path, and every ring node carries two buffer inputs so that all fourteen edges see the same load. kg_ring is drawn in Magic by `layout/kg_ring.tcl` (`layout/kg_ring.mag`, 54.8 × 106.8 µm), and every bench that holds the ring simulates its extraction. The divider chain (`kg_div`), the oscillator group (`kg_vco`) and the analog top (`kg_pll`) are SPICE in `spice/`. kg_ctrl is in `rtl/`. The loop model in `model/` (Verilog-A oscillator with an f(band, Vcn) table, Verilog-A pump and filter, XSPICE detector and divider) is fitted at each corner by `kagelo/model.py` from block runs of the netlists.

## Results

The limits are the specification's. Corners are tt_1v80_27C (tt), ss_1v71_m40C (ss) and ff_1v89_105C (ff). Every figure below comes from the sign-off run of the clean-clone CI run of this release (`signoff run` of both configurations inside `.ci/run`), unless a row names another run. Extracted means kg_ring from its layout (capacitance only) with the other blocks on their schematics, which carry junction areas and estimated wire loads. Schematic means no ring in the bench. Model means the behavioural loop fitted at the corner from the same netlists. The datasheet (`doc/datasheet.rst`) gives the same rows for integration.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| range_low, band 0 at Vcn 0.5 V | ≤ 550 MHz | 295.2 | 174.9 | 449.5 | extracted | vco |
| range_high, band 15 at Vcn 1.2 V | ≥ 800 MHz | 1609.5 | 1050.7 | 2132.8 | extracted | vco |
| band_overlap | ≥ 10 % | 35.9 | 42.7 | 20.8 | extracted | vco |
| tuning_slope (the project's own row) | > 0 MHz/V | 110.2 | 82.5 | 131.7 | extracted | vco |
| loop_bandwidth | 1.5 to 4.5 MHz | 2.04 | 2.25 | 1.67 | model with kg_cp's measured charge, on the extracted ring | model |
| phase_margin | ≥ 55° | 67.7 | 67.6 | 66.4 | model with kg_cp's measured charge, on the extracted ring | model |
| supply_step (the project's own row) | ≤ 25 ps | 10.0 | 22.2 | 6.6 | model driven by the extracted ring's measured frequency on kg_reg | supply |
| static_phase_error, worst of 10 mismatch samples | ≤ 150 ps | 73.3 | 66.1 | 64.2 | schematic | pfdcp |
| lock_typical, lock_corners | locked | yes | yes | yes | extracted and model | loop, two runs |
| reference_spur | ≤ -35 dBc | -52.40 | -50.13 | -59.19 | extracted | loop, transistor run |
| power at 800 MHz | ≤ 9 mW | 6.73 | | | extracted | loop, transistor run |
| duty_cycle (stretch, unmet) | 48 to 52 % | 43.2 | 40.2 | 44.9 | extracted | loop, transistor run |
| model_agreement | ≤ 20 % | 8.8 | 15.6 | 9.6 | model against extracted | loop, model run against transistor run |
| random_jitter (estimate) | ≤ 15 ps rms | | 7.52 | | extracted ring, model loop | noise |
| standby_current | ≤ 20 µA | 5.41 | | | extracted | standby |
| relock_time | ≤ 2 µs | 1.05 | 0.61 | 1.29 | model with kg_ctrl, fed from a transistor wake | wake |
| cold_start (stretch) | ≤ 20 µs | 7.95 | 7.49 | 8.15 | model with kg_ctrl | wake |
| logic_failures, logic_cases, logic_reset | 0, ≥ 5, 0 | 0, 14, 0 (2 listed misses) | | | kg_ctrl in Icarus and around the model | logic |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | 0.194, 0.125, 0 | | | routed kg_ctrl, library corners ss_100C_1v60 and ff_n40C_1v95, 5 % derate | flow |
| bias_start, bias_damping (the project's own rows) | ≥ 0.95, ≤ 0.3 | 1.00, 0.14 | 1.00, 0.20 | 1.00, 0.10 | schematic | bias |
| reg_ready (the project's own row) | ≤ 160 ns | 110.0 | 152.7 | 97.0 | schematic kg_reg with kg_bias and the ring's load | reg |
| reg_settle (the project's own row) | ≤ 100 ns | 35.9 | 33.1 | 38.6 | schematic kg_reg, load step between none and the ring's | reg |
| strobe_phase (the project's own row) | ≤ 5.4° | 2.01 | 4.53 | 4.70 | extracted ring, schematic kg_strobe | strobe |
| strobe_duty (the project's own row, stretch, unmet) | 48 to 52 % | 43.6 | 40.9 | 43.4 | extracted ring, schematic kg_strobe | strobe |
| ring_top (kagelo_ring) | ≥ 800 MHz | 1956.8 | 1435.1 | 2438.9 | extracted, kg_ring alone | ring |

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| band chosen for 800 MHz, lock voltage (V) | 5, 0.902 | 12, 0.772 | 2, 0.939 | model |
| Icp up dc (µA), kg_cp's charge a second of up pulse (µA), R (kΩ) | 25.5, 19.5, 25.1 | 24.1, 20.7, 27.4 | 26.7, 19.3, 22.6 | model |
| generator pole (MHz), Icp·R·Kvco over its design value with the dc and the measured current | 2941, 1.32, 0.94 | 857, 1.37, 1.05 | 3448, 1.10, 0.76 | model |
| bandwidth (MHz) and margin (deg) with a pump that passes its dc current (gate nothing) | 3.06, 66.2 | 3.19, 65.5 | 2.50, 67.2 | model |
| band 0 and band 15 at the preset voltage (MHz), preset voltage (V) | 358, 1438, 0.850 | 211, 910, 0.806 | 525, 1936, 0.856 | vco |
| supply pushing at 800 MHz through kg_reg (MHz/V; 562, 1026 and 375 without it at the release), kg_vco power at 800 MHz with the strobe unloaded (mW) | 19.6, 6.48 | 57.6, 5.38 | 8.6, 7.74 | vco |
| vreg (V), its load step: undershoot (mV) and settling to 1 mV (ns), kg_reg in standby (µA), vreg after a wake against its dc value (mV) | 1.594, 145.8, 35.9, 1.64, +1.26 | 1.515, 124.7, 33.1, 1.46, -1.43 | 1.673, 164.9, 38.6, 2.52, +1.34 | reg |
| fundamental mode from standby, from a held start and after a band change, every band | yes | yes | yes | vco |
| divider correct up to (MHz), margin over the highest frequency reached | 2157, 50 % | 1485, 50 % | 2904, 50 % | vco (a lower bound, bisected once above) |
| settling time from the 2 ns start to ±100 ps (µs) | 1.52 | 1.50 | 1.30 | loop, settling run |
| bias: pump current (µA), ready after the enable (ns), supply sensitivity (%/V) | 29.0, 30.1, 23.9 | 27.7, 42.5, 29.7 | 30.3, 28.3, 19.8 | bias |
| strobe: phase error (ps), rising and falling edge against 90° (deg) | 7.0, +0.61, +1.85 | 15.8, +1.22, +4.18 | 16.3, +4.60, -0.90 | strobe |
| fast-lock study in the model: relock (µs), gain over the relock without it | 0.61, 1.72 | 0.61, 1.00 | 0.81, 1.59 | wake |
| kg_ctrl: cells, cell area (µm²), core area (µm²) | 758, 8607, 17237 | | | flow |

The noise bench's estimate at ss (extracted ring at 800 MHz in band 12, impulse sensitivity from kicks in one transient, device noise from .noise with kg_reg at its operating point, the loop's transfer from the model's parameters with kg_cp's measured charge a second of pulse width, 10 kHz to 25 MHz) gives L(1 MHz) = -92.9 dBc/Hz with a flicker corner of 288 kHz, and its shares of the jitter are ring 94.2 % (of which kg_reg's noise on vreg 80.4 % of the whole), pump 2.9 %, filter resistor 2.8 % and reference 0.1 %. Of the ring's own share, kg_reg gives 85.4 %, the auxiliary inverters 10.5 % and the main inverters 3.0 %. The regulator's noise (17.9 nV/√Hz on vreg at 1 MHz at ss) through the ring's sensitivity to vreg now sets the jitter: 7.52 ps against 2.62 ps at the release without kg_reg, within the 15 ps limit (design notes, Amplifier noise dominated the jitter). It is an estimate, because ngspice has no periodic noise analysis. The plots are copies of the benches' own output from the clean-clone CI run of these sources: `doc/img/tuning.png` (tuning curves, vco bench at tt), `doc/img/lock.png` (lock transient, loop bench at tt), `doc/img/phase_noise.png` (phase noise by source, noise bench at ss), `doc/img/strobe.png` (clk_out and strobe, strobe bench at tt) and `doc/img/ring_layout.png` (layout, `make -f layout/layout.mk ring-image`).

kg_cp passes only 17 to 21 µA a second of pulse width, about 0.7 of its dc current, because its cascode sources hold back much of each pulse's charge. The filter resistor was therefore raised from the plan's 16 to 25 kΩ with C1 and C2 kept, which centres the loop with the measured pump between 1.5 and 4.5 MHz over the corners and the crossings (design notes, Loop bandwidth with the pump's measured charge).

### Whole loop on transistors

`make loop-full` runs the loop bench's whole-loop mode through `signoff sim` on `runs/kagelo_long.toml`, which includes the sign-off configuration, so the ring is the extraction and the other blocks the sign-off's netlists: every block on transistors, vcn and C1 started at kg_lf's preset voltage and the first reference edge 2 ns ahead of the first divided edge, for 160 reference cycles (3.2 µs). All three corners locked (`make loop-full` on the sources of this release, one run each, about 24 CPU minutes a corner):

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage (V) | 5, 0.897 | 12, 0.758 | 2, 0.937 |
| locked over the last 16 cycles | yes | yes | yes |
| settling to ±100 ps of the settled error (µs) | 1.22 | 2.80 | 1.20 |
| reference spur (dBc) | -49.9 | -52.4 | -51.9 |
| supply power (mW) | 6.72 | 5.55 | 8.03 |
| clk_out duty (%) | 43.3 | 40.2 | 44.9 |

At ss_1v71_m40C the preset sits 48 mV above the lock voltage, so the ring starts about 16 MHz fast, and the phase error comes back from about -1.7 ns with the filter's R·C1 of about 0.7 µs; a first run of 96 cycles ended 96 ps from the settled error and read unlocked (design notes, Whole loop from the preset short of lock at the slow corner). The sequencer's own wake and cold start run on the model in the wake bench (relock_time and cold_start above).

`make loop-step` runs the loop bench's settling run, then the whole loop on transistors at tt_1v80_27C from that lock, twice from the same deck: once with vdd dropped by 10 mV (1 ns edge) at a reference edge and once without. clk_out's largest movement against the run without the step was +12.85 ps, 23.8 ns after the step, and +0.98 ps over the last 16 edges, 641 ns after it, with lockwin high in every cycle (about 26 CPU minutes). The supply bench's supply_step at tt_1v80_27C, from the loop model driven by the ring's measured frequency on kg_reg, gives +10.0 ps about 40 ns after the step, so the model reads 2.9 ps (22 %) below the transistor loop and its peak comes later. The model's run moves only the ring group's supply, while in the transistor loop the step also reaches kg_cp, kg_pfd, kg_div and kg_bias, which run from vdd; which of these makes the difference was not separated. Both are within the 25 ps of the row, and the model's worst corner (ss_1v71_m40C, 22.2 ps) has not been checked on transistors.

### Area

kg_ring is 54.84 × 106.79 µm = 5856 µm² with its guard ring (signoff's kg_ring.area_um2). The routed kg_ctrl has a core of 17237 µm² (8607 µm² of cells). The other blocks are not drawn, and their area is estimated here: C1 (about 23 pF) and C2 (about 0.7 pF) of cap_mim_m3_1 at 2 fF/µm² take about 12000 µm², the filter resistors (res_high_po, 25 kΩ in the loop and three 16 kΩ units in kg_bias) about 400 µm², and kg_bias, kg_cp, kg_pfd, kg_div, kg_vcp, kg_obuf and kg_strobe about 1500 µm² of device area (kg_strobe and the ring's second buffers add under 50 µm²), taken as 6000 µm² with a factor of 4 for wiring and spacing. kg_reg is not drawn either. Its decoupling and filter capacitors are MOS capacitors: C1 (20 pF, the reference filter, 2400 µm² of pfet gate), C4 (10 pF on vreg, 1200 µm² of nfet gate) and C3 (2 pF on the follower's gate, 240 µm²), beside 530 µm² of MIM (the 1 pF Miller capacitor C2 and the 55 fF C13), about 2700 µm² of transistors (the native follower 1500 µm²) and about 2600 µm² of resistor strips with their spacing (the 4 MΩ filter resistor 915 µm²). With a factor of 1.5 on the capacitors and resistors and 4 on the transistors, kg_reg takes about 0.021 mm²; kg_odrv adds under 10 µm² of devices. In all the IP needs about 0.063 mm², or about 0.050 mm² with the MIM capacitors placed over the logic.

### Crossings

The crossings below were run on the sources of the previous release, before kg_reg, kg_odrv and the ring's new sizes, and have not been run again on these sources, so they describe that design, not this one. Each block's shortest bench was run once at the corners beside the sign-off's three that the specification's ranges allow (`make crossings`, no mismatch): ss_1v71_105C, ff_1v89_m40C, ff_1v71_105C, and ss_1v71_m40C and ff_1v89_105C with the passives at the opposite extreme (rlow, rhigh). Every row that a bench measured held, and only the stretch row strobe_duty was missed, as at the sign-off's corners. Two benches had stopped at the crossings before and were mended (design notes): the model bench's fit of kg_cp's charge at ss_1v71_105C and ff_1v89_105C_rhigh, and the vco bench's hold at the top of the window at ff_1v71_105C.

| Bench | Figure | ss_1v71_105C | ff_1v89_m40C | ff_1v71_105C | ss_1v71_m40C_rlow | ff_1v89_105C_rhigh |
|---|---|---|---|---|---|---|
| vco (extracted) | fmin, fmax (MHz), overlap (%) | 193.5, 1027.1, 42.1 | 283.8, 1696.9, 43.8 | 291.8, 1444.8, 31.1 | 155.4, 989.8, 50.9 | 323.9, 1606.9, 34.5 |
| ring (extracted) | fmax_mhz | 1027.6 | 1702.2 | 1444.0 | 993.8 | 1606.1 |
| model (extracted ring, kg_cp's measured charge) | bw_mhz, pm_deg | 1.99, 67.5 | 3.26, 67.1 | 1.91, 67.2 | 3.41, 66.7 | 2.02, 68.4 |
| bias | icp_ua, ready_ns, kick_decay | 22.3, 41.9, 0.13 | 37.7, 25.4, 0.16 | 29.1, 29.7, 0.10 | 36.9, 37.9, 0.17 | 22.7, 34.4, 0.12 |
| pfdcp | phase_error_ps (no mismatch) | 75.6 | 45.3 | 62.3 | 37.2 | 72.6 |
| strobe (extracted ring) | phase error (deg), duty (%) | 2.42, 38.9 | 1.67, 41.5 | 2.02, 41.3 | 2.40, 35.3 | 2.40, 41.7 |

## CPU time and CI

`make signoff` runs `signoff run -j N`, with N the machine's cores up to six (`SIGNOFF_JOBS` in the Makefile), because an ngspice run's CPU time grows with the load on the machine: on this 8-core machine the kagelo sign-off run of the same sources took 113.2 CPU minutes in 20.8 minutes of wall time with eight simulations at once and 93.6 in 28.1 minutes with four (design notes, CPU time that grows with the machine's load).

From a clean clone with an empty HOME, on this 8-core machine, `.ci/run` of commit a94d6a4 took 1405 s (23.4 minutes) of wall time and 95.4 CPU minutes in `make check` (5436 s user, 289 s system), of which the build, the tests and Yosys take about 3. So `signoff run` of both configurations took about 92 CPU minutes, within the 100 allowed, and CI stayed within the 30 minutes. The spec checks of kagelo took 896 s and its five faults 419 s of wall time, and both configurations ended SIGNOFF PASS (the lock check reads N/A in a clean clone, which has no copy of the locked limits beside it; it passed in the sign-off runs of the working checkout). CI was not timed on 2 cores, where `make signoff` runs two simulations at once. The machine's own speed varies: a kagelo sign-off run of the sources before the supply bench took 137.9 CPU minutes and 31.3 minutes with eight at once on the same day, and the same vco bench at tt_1v80_27C took from 289 to 651 CPU seconds across that day's runs.

CPU minutes a corner in that run, one thread each, from the cpu_s that each bench prints; a bench that found a deck already simulated by another bench of the same sign-off run copied its outputs and counts none of its CPU time (below). They add up to 80.3 CPU minutes, and the benches that the faults reran 8.2:

| Bench | tt | ss | ff |
|---|---|---|---|
| bias | 0.2 | 0.1 | 0.1 |
| flow (no corner) | 4.2 |  |  |
| loop | 8.0 | 7.9 | 7.7 |
| model | 2.1 | 2.1 | 2.4 |
| noise |  | 3.8 |  |
| pfdcp (10 mismatch samples) | 1.6 | 2.0 | 1.8 |
| reg | 0.1 | 0.1 | 0.1 |
| standby | 0.4 |  |  |
| strobe | 0.3 | 0.3 | 0.3 |
| supply | 1.7 | 1.5 | 1.6 |
| vco | 7.5 | 8.3 | 7.0 |
| wake | 2.6 | 2.6 | 1.9 |

Inside one sign-off run, a deck that another bench has already simulated is not simulated again: `kagelo/spice.py` (run) copies its log and output files into the second bench's folder beside a NAME.cached file that names the first run, under a lock, so two benches never run the same deck at once. A deck's key covers its own lines with the project files that it includes read in, every subcircuit that it reaches from them (a cell that the deck never calls leaves the key alone), the contents of the other project files that it names and of the files in its run folder that it names (the co-simulation's compiled logic), and the .spiceinit without the project's root. The cache lives in the sign-off run's own output folder, which each run empties first, and a fault's copy uses the same one, so a deck that reaches the planted fault has a new key and is simulated, and one that does not is the same simulation as without the fault. In this run the spec checks took 70 decks from the cache and the faults' copies 28: the wake, noise and supply benches take the model bench's band search, curve, filter, detector, divider and pump runs, the loop and strobe benches its band search, the fault on kg_lf's resistor the ring's band search and curve and the detector, divider and pump runs at every corner, and the fault on kg_reg's filter the preset, detector and divider runs at every corner and the pump run at one. Each ngspice session writes its own CPU time beside its log (NAME.cpu).

An earlier clean-clone CI run of these sources (commit 77f14c8, before the faults' copies shared the cache) took 1297 s of wall time and 87.4 CPU minutes in `make check` (4962 s user, 285 s system), also SIGNOFF PASS on both configurations. The runs before this release's CPU work, with eight simulations at once, took 1340 to 1809 s and 109.6 to 146.7 CPU minutes in `make check` (design notes, CPU budget of the sign-off run with kg_reg).

## How the design departs from the plan

kg_bias holds a Vgs/R core instead of a beta multiplier. It sets I = Vgs/R, with a weakly inverted NMOS of 40/1 µm and three units of the filter's resistor, so that the pump current does not follow the beta multiplier's 1/(µR²) spread against a ring whose gain changes little over the corners. The core mirror is pfet_01v8_lvt, because a regular PMOS diode leaves the follower no headroom at ss_1v71_m40C. A 6/6 µm NMOS gate on its drive node damps the core's own loop. The core was reviewed as the plan's other blocks were (`doc/design_review.rst`, Review of the bias core).

The pass NMOS of the ring is the native nfet_03v3_nvt, because nfet_01v8 is off below about 0.75 V at the slow corner and the bottom of the window did not tune.

kg_vcp has six units of each device, because the drawn ring's control lines need vcp to settle within about 24 ns after the enable on the regulated rail (three units gave 40 to 50 ns at ss_1v71_m40C).

kg_reg is the plan's regulator in the form of a low-dropout regulator with an error amplifier and a native NMOS follower (nfet_03v3_nvt) as its output device, not a follower whose gate sits on vdd through an RC: such a follower alone passed 13 to 69 % of a step on its drain to its source (design notes, kg_reg and the regulated ring). Its reference is 0.45 × vdd, filtered by 20 pF through about 4 MΩ, and vreg is about 0.89 × vdd. To keep 800 MHz within the bands at ss_1v71_m40C on the lower rail, the ring's main and auxiliary inverters are 0.16 µm long instead of 0.23, its native pass devices 0.55 µm wide, and the switch that puts vcn on a slice's native pass gates has a pfet_01v8_lvt of 4 µm beside a 2 µm nmos; the ring was redrawn and extracted again. clk_out is driven by a new leaf kg_odrv (a four-stage taper to 14/7 µm), because kg_obuf's 4/2 µm stage reached only 0.99 V into 100 fF at ss_1v71_m40C on vreg; the strobe's output stage is the same taper.

Every deck that holds the ring asks ngspice for KLU, which ran the transistor loop about a third faster than the sparse solver with the same edges to 1e-5 ps (a 206 ns run at tt_1v80_27C: 84 against 128 CPU seconds). KLU failed some operating points of an earlier kg_reg, so a deck that fails on KLU is run once more on the sparse solver, its first deck and log kept beside it (`kagelo/spice.py`); the second run is judged as the first.

The settling run of the loop bench uses the model's oscillator dividing its own phase, not kg_vco_model driving kg_div_model, because that pair cost about 7.5 CPU minutes at tt against about 4 (`benches/loop.py --blocks` keeps the pair). The model's pump takes kg_cp's charge a pulse as measured at the corner, both in the loop bench's model run and in the model bench's gated bandwidth and margin, because kg_cp passes only about 0.7 of its dc current during a pulse. The filter resistor is 25 kΩ instead of the plan's 16 kΩ, which centres the bandwidth on that charge.

Every bench includes the cells through a copy in which the extracted kg_ring's parallel fingers of one size and the same four nets are merged into one call with m and mult set to their count (798 to 281 transistors). The kit's model multiplies every current, charge and noise by m, so the copy carries the same circuit (the ring bench at tt_1v80_27C, run before the strobe added a second buffer to each node, gave 1313.46 MHz either way), at about 2.5 times less CPU time.

The strobe output and kg_strobe are not in the plan. They take the quarter-cycle phase that the specification leaves to later work.

kg_ctrl opens ref_en on the falling edge of the reference, half a cycle after it releases the divider and the detector, because kg_pfd latched up when its gate opened while the reference was high with more than about 150 ps of skew between the two outputs.

kg_div23 has a reset port (rst) after the plan's ports, because the divider must be held and released on a reference edge.

## Integration views

`views/kagelo.sym` is the xschem symbol of the whole IP, and `views/kagelo_model.sv` is its behavioural model for digital simulation. The model's module is `kagelo`, the symbol's name, so a Verilog netlist of a schematic that holds the symbol binds to it. It holds the real kg_ctrl, and its analog part is the logic bench's loop model at tt_1v80_27C, solved between events. `views/reference.py` writes `tests/cases/views_logic_reference.json` from a logic bench run, and `tests/test_views.py` plays that bench's typical and no_band sequences on the model in Icarus (`rtl/bench/kagelo_model_tb.sv`) and compares the figures. The datasheet gives the comparison.

## Fast-lock study

A dual-slope fast-lock mode after the second reference paper exists in the loop model only: a pulse of the detector older than about 0.47 ns at tt (the middle of kg_pfd's window delay line) passes three times the pump current until it ends. The wake bench runs the model's wake once more with it and prints fastlock_relock_us, fastlock_coldstart_us and fastlock_relock_gain, which gate nothing. kg_cp and kg_pfd have no boost leg or slope control, so the mode is not part of the product. A transistor trial outside the product, and why it was not put in, are in the design notes (Fast-lock study).

## Running it

The design needs these tools on the PATH: ngspice 45 with OpenVAF and its XSPICE code models (d_cosim with Icarus), Icarus Verilog, Yosys with read_slang, xschem, Magic, Netgen, KLayout's Python module, the OpenROAD flow scripts under `$FLOW_HOME`, make, Python 3 with venv, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` runs every bench at the three corners and judges each figure against the locked limits in `signoff/kagelo.limits.toml` and `signoff/kagelo_ring.limits.toml` and the project's own rows in `signoff/kagelo.toml`. For kagelo_ring it also runs DRC, LVS and the extraction of the drawn ring. Its last line is SIGNOFF PASS, SIGNOFF OPEN (every failure is on `signoff/pending`) or SIGNOFF FAIL, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | the Python packages in `build/venv`, the netlists of the schematics and the Verilog-A models |
| `make rtl` | kg_ctrl through Yosys, which must infer no latch |
| `make flow` | kg_ctrl through the kit's stock OpenROAD flow into `build/flow/work` (the flow bench runs it too) |
| `make -f layout/layout.mk ring-layout` | redraws `layout/kg_ring.mag` from `layout/kg_ring.tcl` and writes its GDS into `build/layout` (`ring-image` draws the PNG) |
| `make loop` | the loop bench at tt_1v80_27C (`CORNER=` for another) |
| `make loop-full` | the whole transistor loop from the preset voltage at the three corners, through `signoff sim` on `runs/kagelo_long.toml` with the extracted ring |
| `make loop-step` | the whole transistor loop at tt_1v80_27C with and without a 10 mV step of vdd, against the model's supply step |
| `make model-table` | the model bench at the three corners, then the loop-parameter table (`benches/loopgain.py`) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make logic` | the logic bench |
| `make views` | the IP's xschem symbol netlisted in batch mode and compiled with the behavioural model, then the model against the logic bench's figures (`tests/test_views.py`) |
| `make views-reference` | rewrites `tests/cases/views_logic_reference.json` from a logic bench run (`LOGIC_RUN=`), after a change of kg_ctrl, the logic bench or the model's typical values |
| `make check` | the tests: `make rtl`, pytest on the measurement code, then `signoff run` of `signoff/kagelo.toml` and `signoff/kagelo_ring.toml`, with at most six simulations at once |

A bench run outside make needs `build/venv/bin` on the PATH, or runs as `signoff sim signoff/kagelo.toml BENCH --corner NAME`, whose configuration calls the project's Python.

`.ci/run` installs the Debian packages that the build uses, calls `make check`, and prints the pending list, the CPU time of `make check` and its own wall time.

`signoff run` plants five faults, each in a copy of the project: the head switch of kg_lf's preset divider gated from the buffered preset instead of its complement (caught on standby_current), kg_lf's filter resistor drawn at the width of the preset resistors (caught on phase_margin), kg_reg's reference filter capacitor C1 drawn with its source, drain and well on vdd instead of vss (caught on supply_step), kg_ctrl's band search keeping the farther of the last two bands (caught on logic_failures), and, in kagelo_ring, every slice's pass pmos gate drawn onto the slice's Vcn line (caught by LVS). A ring fault that fed band1 into the bit-2 slices (overlap_pct -105.1 % at tt) was run once with `signoff sim` on the schematic ring, and it is not among the sign-off's faults, because it reruns the vco bench at every corner.

Unmet rows and unbuilt parts are listed in `signoff/pending`, which CI prints with every run. It is empty: the time budget, which stood there until this release, was met in the last clean-clone CI run (CPU time and CI above); every binding row is met, and the two stretch rows that are missed (duty_cycle, and the project's own strobe_duty) gate nothing and are printed by the sign-off and in the tables above. The logic bench keeps two listed misses that do not count as failures: with band 15 written by hand, the drawn ring reaches 800 MHz at vcn of about 0.2 V, below the control window, and the loop keeps lock there, because kg_ctrl has no monitor of vcn (design notes, Far band within reach below the window). The design review is in `doc/design_review.rst`, and the failures met while the blocks were designed are in `doc/design_notes.rst`.

## References

- S. Kim, S. Kim and I. Hwang, "A Radio-Frequency PLL Using a High-Speed VCO with an Improved Negative Skewed Delay Scheme" (in Korean, title in translation), 2005.
- J.-H. Park, H. Kim and H.-J. Kim, "A Fast Locking Phase-Locked Loop using a New Dual-Slope Phase Frequency Detector and Charge Pump Architecture" (in Korean, title in translation), 2008.
