# Kagelo

Kagelo is a 550 to 800 MHz integer-N charge-pump PLL for the DRAM controller PHY of a low-power SoC, built on SKY130 (sky130A) at 1.8 V ±5 % from -40 to 105 °C. It multiplies a 50 MHz reference by N = 11 to 16. Its oscillator is a seven-stage negative-skewed ring whose one-way pass-transistor sub-feedback, tuned by Vcn and its complement Vcp, sets the frequency inside each of sixteen bands. A TSPC detector drives a cascode current-steering pump into a passive filter of res_high_po and cap_mim_m3_1, and a chain of four TSPC 2/3 cells divides the output back to the reference. The control logic kg_ctrl sequences wake-up, searches the band, detects lock and holds the registers. A second output, strobe, follows clk_out by a quarter cycle for the PHY's data strobes. Between memory bursts the IP sleeps with the reference gated and the bias, pump and ring off.

```
          ref_en                      kg_pll
 ref ──►[gate]──► kg_pfd ──up/dn──► kg_cp ──► kg_lf ──Vcn──┬──────────► kg_ring ──► kg_edge ──► clk_out (100 fF)
          [twin]──►  ▲  └─lockwin, goodwin      ▲ preset   └► kg_vcp ─Vcp─►  ▲   │
            ▲        │                      kg_bias ──vbp──► kg_reg ──vreg───┘   └► kg_obuf ─► kg_div (4 × kg_div23)
            └────────┴──────────────────────── div_clk ◄──────────────────────────────────────────┘
 kg_ring nodes p2, p4 (90°), p5, p3 (270°) ──► kg_strobe ──► strobe (100 fF)
 vreg supplies kg_ring, kg_vcp, kg_obuf, kg_edge and kg_strobe; the other blocks run from vdd
 kg_ctrl (SystemVerilog): sequencer, band search, lock detector, registers ── band[3:0], div_p, div_ext, enables, preset
```

Each stage of kg_ring has a main inverter (PMOS gate from three stages back, NMOS gate from the previous stage) and an auxiliary inverter on the node three stages back, which drives a native NMOS pass device (gate Vcn) and a PMOS pass device (gate Vcp) onto the node. The band code switches binary-weighted slices, each with its own supply and ground switch, beside an always-on unit slice of weight 3.5, so every band tunes and no device in series is shared by all bands. kg_bias sets the pump current as Vgs/R with the filter's own resistor, so that Icp·R stays near 0.4 V at every corner. kg_reg supplies the ring group from vdd through the rail vreg (about 0.89 × vdd): a two-stage error amplifier with an lvt PMOS input pair drives a native NMOS follower (nfet_03v3_nvt, 3000 µm) through a PMOS level shifter, against a reference of 0.45 × vdd filtered by 20 pF through about 4 MΩ of res_xhigh_po. vreg therefore follows a step of vdd only with the filter's time constant of about 100 µs, far slower than the loop tracks, and the ring's pushing at 800 MHz falls from 375 to 1026 MHz/V to 10 to 65. kg_reg turns off with the bias, and its filter is held at the divider's level through standby, so it is ready without charging it at a wake after at least 50 µs of standby and of vdd (datasheet, Sequences).

Leaf cells are xschem schematics in `cells/` (kg_ring's is written by `cells/kg_ring.py` from its size table). clk_out and strobe are built from rising edges of the ring only, because the seven nodes' rising edges lie exactly a seventh of a period apart whatever the skew between rise and fall. kg_edge interpolates p5, p0, p0 and p2 for clk_out's rising edge and p6 and p1 for its falling edge half a period later, and kg_strobe interpolates p2 and p4 for the strobe's rising edge (90°) and p5 and p3 for its falling edge (270°). In each cell the two edges start pulse terms that set and reset a NOR latch, and a taper of 3/1, 7.5/2.5 and 21/7 µm drives 100 fF from vreg (at ss_1v71_m40C clk_out swings from -0.04 to 1.58 V on a vreg of 1.515 V, strobe bench of the CI run). Every ring node carries two input loads of kg_obuf's size, so all fourteen edges see the same load. kg_cp steers after its cascodes: mirror, enable switch, cascode, then a switch to the output and one to a dump node that a folded buffer with a native input pair holds at the output's voltage, so no node of the pump is left without a dc path and a pulse's charge arrives within 2 ns. Each switch is driven through a local inverter, so it turns near mid-swing. kg_pfd gives a second flag, goodwin, from a tap after the third of its eight window delay stages, and kg_ctrl counts it into the pin clk_good beside lock. kg_ring is drawn in Magic by `layout/kg_ring.tcl` (`layout/kg_ring.mag`, 54.8 × 106.8 µm), and every bench that holds the ring simulates its extraction. The divider chain (`kg_div`), the oscillator group (`kg_vco`) and the analog top (`kg_pll`) are SPICE in `spice/`. kg_ctrl is in `rtl/`. The loop model in `model/` (Verilog-A oscillator with an f(band, Vcn) table, Verilog-A pump and filter, XSPICE detector and divider) is fitted at each corner by `kagelo/model.py` from block runs of the netlists.

## Results

The limits are the specification's. Corners are tt_1v80_27C (tt), ss_1v71_m40C (ss) and ff_1v89_105C (ff). Every figure in the table below comes from the sign-off run of the clean-clone CI run of commit 9cee7f5 (`signoff run` of both configurations inside `.ci/run`), unless a row names another run. The table of other figures after it is from the same run, unless a row names another, and the plots of tuning, lock and phase noise are copies of the benches' own output from it. Extracted means kg_ring from its layout (capacitance only) with the other blocks on their schematics, which carry junction areas and estimated wire loads. Schematic means no ring in the bench. Model means the behavioural loop fitted at the corner from the same netlists. The datasheet (`doc/datasheet.rst`) gives the same rows for integration.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| range_low, band 0 at Vcn 0.5 V | ≤ 550 MHz | 294.8 | 174.5 | 448.9 | extracted | vco |
| range_high, band 15 at Vcn 1.2 V | ≥ 800 MHz | 1609.2 | 1050.0 | 2134.4 | extracted | vco |
| band_overlap | ≥ 10 % | 35.9 | 42.6 | 21.5 | extracted | vco |
| tuning_slope (the project's own row) | > 0 MHz/V | 110.2 | 79.4 | 148.7 | extracted | vco |
| loop_bandwidth | 1.5 to 4.5 MHz | 2.80 | 2.62 | 2.47 | model with kg_cp's measured charge and kg_pfd's gain, on the extracted ring | model |
| phase_margin | ≥ 55° | 67.3 | 67.9 | 65.5 | model with kg_cp's measured charge and kg_pfd's gain, on the extracted ring | model |
| supply_step (the project's own row) | ≤ 25 ps | 10.12 | 21.82 | 6.99 | model driven by the extracted ring's measured frequency on kg_reg | loop |
| static_phase_error, worst of 10 mismatch samples | ≤ 150 ps | 32.4 | 37.2 | 34.9 | schematic | pfdcp |
| pump_up_prompt, pump_down_prompt (the project's own rows), share of a 200 ps pulse's charge within 2 ns, worst of Vcn 0.5, 0.85 and 1.2 V | ≥ 90 % | 99.04, 99.16 | 99.14, 99.17 | 98.92, 99.17 | schematic | pump |
| pump_net_low, pump_net_high (the project's own rows), net charge of equal up and down pulses at Vcn 0.5 and 1.2 V | ≤ 0.2 fC | 0.043, 0.079 | 0.075, 0.184 | 0.027, 0.025 | schematic | pump |
| lock_typical, lock_corners | locked | yes | yes | yes | extracted and model | loop, two runs |
| reference_spur | ≤ -35 dBc | -60.81 | -67.05 | -55.84 | extracted | loop, transistor run |
| power at 800 MHz | ≤ 9 mW | 6.97 | | | extracted | loop, transistor run |
| duty_cycle (stretch) | 48 to 52 % | 49.16 | 48.85 | 49.50 | extracted | loop, transistor run |
| model_agreement (agree_opposite_pct beside it, gating nothing: 18.95, 12.36, 15.64) | ≤ 20 % | 10.37 | 13.66 | 5.95 | model against extracted | loop, model run against transistor run |
| random_jitter (estimate) | ≤ 15 ps rms | | 6.56 | | extracted ring, model loop | noise |
| standby_current | ≤ 20 µA | 5.41 | | | extracted | standby |
| relock_time | ≤ 2 µs | 1.13 | 0.61 | 1.27 | model with kg_ctrl, fed from a transistor wake | wake |
| cold_start (stretch) | ≤ 20 µs | 8.01 | 7.49 | 8.15 | model with kg_ctrl | wake |
| logic_failures, logic_cases, logic_reset | 0, ≥ 5, 0 | 0, 17, 0 (2 listed misses) | | | kg_ctrl in Icarus and around the model | logic |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | 0.203, 0.142, 0 | | | routed kg_ctrl, library corners ss_100C_1v60 and ff_n40C_1v95, 5 % derate | flow |
| bias_start, bias_damping (the project's own rows) | ≥ 0.95, ≤ 0.3 | 1.00, 0.12 | 1.00, 0.18 | 1.00, 0.07 | schematic | bias |
| reg_ready (the project's own row) | ≤ 160 ns | 77.3 | 86.3 | 79.8 | schematic kg_reg with kg_bias and the ring's load | reg |
| reg_settle (the project's own row) | ≤ 100 ns | 35.9 | 33.1 | 38.6 | schematic kg_reg, load step between none and the ring's | reg |
| reg_supply_hold (the project's own row), vreg 1 µs after a 10 mV drop of vdd | ≤ 1 mV | 0.089 | 0.033 | 0.104 | schematic kg_reg with the ring's load | reg |
| reg_flag, reg_flag_mismatch (the project's own rows), changes of kg_reg's ready flag after its rise at the wake, vdd swept from 1.71 to 1.89 V and back at the corner's temperature and, at ss and ff, the other end of the range, nominal and 10 mismatch samples | 0 | 0, 0 | 0, 0 | 0, 0 | schematic kg_reg with kg_bias and about 450 Ω | reg_sweep |
| reg_sweep_hold, reg_sweep_hold_mismatch (the project's own rows), the same sweep, largest change of fb - ref from its level 1 µs after the wake | ≤ 5 mV | 0.243, 0.616 | 0.648, 0.799 | 0.592, 1.063 | schematic kg_reg with kg_bias and about 450 Ω | reg_sweep (samples at ss and ff: the CI run of commit e2dc2da) |
| good_window_early, good_window_late (the project's own rows) | 150 to 300 ps | 195, 205 | 235, 245 | 175, 175 | schematic kg_pfd with kg_cp | window |
| strobe_phase (the project's own row), worst of both edges | ≤ 5.4° | 1.46 | 4.72 | 2.51 | extracted ring, schematic kg_edge and kg_strobe | loop |
| clock_duty_low, clock_duty_high (the project's own rows), at the lock point and at Vcn 0.5 and 1.2 V | 48 to 52 % | 49.03, 49.66 | 48.77, 49.63 | 49.43, 49.89 | extracted ring, schematic kg_edge and kg_strobe | loop |
| strobe_duty_low, strobe_duty_high (the project's own rows), at the same points | 48 to 52 % | 50.38, 50.96 | 48.29, 48.70 | 51.06, 51.30 | extracted ring, schematic kg_edge and kg_strobe | loop |
| edge_alone_duty, strobe_alone_duty (the project's own rows), each cell alone on the corner's vreg driven by ring-like phases | 48 to 52 % | 49.23, 50.30 | 49.45, 48.33 | 49.55, 50.95 | schematic | edge_alone, strobe_alone |
| ring_top (kagelo_ring) | ≥ 800 MHz | 1956.8 | 1435.1 | 2438.9 | extracted, kg_ring alone | ring |

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| band chosen for 800 MHz, lock voltage (V) | 5, 0.902 | 12, 0.774 | 2, 0.939 | model |
| Icp up dc (µA), kg_cp's charge a second of up pulse with kg_pfd's gain (µA), that gain, R (kΩ) | 26.1, 34.2, 1.28, 18.0 | 24.9, 30.4, 1.19, 19.6 | 27.2, 36.5, 1.33, 16.2 | model |
| bandwidth (MHz) and margin (deg) with a pump that passes its dc current (gate nothing) | 2.16, 66.7 | 2.16, 68.3 | 1.90, 63.5 | model |
| t_reset of kg_pfd (ps), lock window (ns) | 175, 1.05 | 237, 1.37 | 145, 0.89 | model |
| band 0 and band 15 at the preset voltage (MHz), preset voltage (V) | 358, 1436, 0.850 | 211, 907, 0.806 | 524, 1934, 0.856 | vco |
| supply pushing at 800 MHz through kg_reg (MHz/V; 562, 1026 and 375 without it), kg_vco power at 800 MHz with the outputs unloaded (mW) | 22.0, 6.63 | 64.9, 5.49 | 10.0, 7.85 | vco |
| vreg (V), its load step: undershoot (mV) and settling to 1 mV (ns), kg_reg in standby (µA), vreg after a wake against its dc value (mV) | 1.594, 145.2, 35.9, 1.64, +1.21 | 1.515, 124.9, 33.1, 1.46, -1.44 | 1.673, 163.5, 38.6, 2.57, +1.24 | reg |
| fundamental mode from standby and at the upper rail, every band (held starts and band changes: make modes, commit 9fa6258) | yes | yes | yes | vco |
| divider correct up to (MHz), margin over the highest frequency reached | 2154, 50 % | 1480, 50 % | 2901, 50 % | vco (a lower bound, bisected once above) |
| settling time from the 2 ns start to ±100 ps (µs) | 0.78 | 0.90 | 0.84 | loop, settling run |
| bias: pump current (µA), ready after the enable (ns), supply sensitivity (%/V) | 29.0, 46.7, 23.9 | 27.7, 60.6, 29.7 | 30.3, 36.5, 19.8 | bias |
| strobe: worst edge (ps), rising edge against 90° and falling edge against 270° of clk_out's rising edge, means over 8 cycles (deg) | 5.1, -1.22, +1.03 | 16.5, +2.38, -3.94 | 8.7, -2.45, +1.95 | loop, its strobe run |
| fast-lock study in the model: relock (µs), gain over the relock without it | 0.61, 1.85 | 0.61, 1.00 | 0.91, 1.40 | wake bench with --fastlock (`make fastlock`, not run on these sources) |
| kg_ctrl: cells, cell area (µm²), core area (µm²) | 845, 9419, 18893 | | | flow |

The noise bench's estimate at ss (extracted ring at 800 MHz in band 12, impulse sensitivity from kicks in one transient, device noise from .noise with kg_reg at its operating point, the loop's transfer from the model's parameters with kg_cp's measured charge a second of pulse width and kg_pfd's gain, 10 kHz to 25 MHz) gives L(1 MHz) = -93.3 dBc/Hz with a flicker corner of 308 kHz, and its shares of the jitter are ring 95.6 % (of which kg_reg's noise on vreg 81.4 % of the whole), filter resistor 2.3 %, pump 2.0 % and reference 0.2 %. Of the ring's own share, kg_reg gives 85.2 %, the auxiliary inverters 10.6 % and the main inverters 3.1 %. The regulator's noise through the ring's sensitivity to vreg sets the jitter: 6.56 ps, within the 15 ps limit (design notes, Amplifier noise dominated the jitter). It is an estimate, because ngspice has no periodic noise analysis. The plots are copies of the benches' own output from the clean-clone CI run of commit 9cee7f5: `doc/img/tuning.png` (tuning curves, vco bench at tt), `doc/img/lock.png` (lock transient, loop bench at tt), `doc/img/phase_noise.png` (phase noise by source, noise bench at ss), `doc/img/strobe.png` (clk_out and strobe with the strobe's ideal points at 90° and 270° of clk_out's rising edges, from a `signoff sim` of the strobe bench at tt on commit 0bd6022, which read the same figures as the CI run) and `doc/img/ring_layout.png` (layout, `make -f layout/layout.mk ring-image`).

kg_cp steers after its cascodes, so a 200 ps pulse delivers 99 % of its charge within 2 ns and equal up and down pulses leave at most 0.18 fC, against 8.15 fC of which 2.57 fC in 2 ns and +1.15 fC at the release (RV-9). kg_pfd's pulses near lock change their widths by 1.19 to 1.33 times the phase offset, so the pump passes 30 to 37 µA for each second of offset against its dc current of 25 to 27 µA. The model bench measures that gain with kg_pfd driving kg_cp into a held output and puts it into the model's pump (design notes, Detector gain in the model). The filter resistor is 18 kΩ, centred on that charge, against the release's 25 kΩ, which made up for the late charge of the old pump. The static phase error fell from 92 to 98 ps to 33 to 37 ps. model_agreement reads 9.5, 12.4 and 6.4 % at tt, ss and ff (signoff sim of the loop bench on commit 0a14b33): the loop bench reads the transistor ring's frequency in its own transistor trial and moves the model's table to it, measures kg_pfd's and kg_cp's gain and balance with the loop's own clocks (the divided clock as kg_div drives it), and runs the model with 2.5 ps steps (design notes, Transistor run started off the transistor ring's lock, Detector balance with the loop's clocks, Model detector with 25 ps steps). The bench also prints the same comparison after an opposite step of the reference (agree_opposite_pct, 18.7, 12.7 and 20.0 %), which gates nothing.

### Whole loop on transistors

`make loop-full` runs the loop bench's whole-loop mode through `signoff sim` on `runs/kagelo_long.toml`, which includes the sign-off configuration, so the ring is the extraction and the other blocks the sign-off's netlists: every block on transistors, vcn and C1 started at kg_lf's preset voltage and the first reference edge 2 ns ahead of the first divided edge, for 160 reference cycles (3.2 µs). All three corners locked (`make loop-full` on the sources of commit 9fa6258, one run each, 44 to 46 CPU minutes a corner; a first run of each corner had stopped on the old 45-minute limit beside the CI run and the crossings, and the limit is now 120 minutes):

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock voltage (V) | 5, 0.898 | 12, 0.760 | 2, 0.937 |
| locked over the last 16 cycles | yes | yes | yes |
| settling to ±100 ps of the settled error (µs) | 0.92 | 1.46 | 0.82 |
| reference spur (dBc) | -70.4 | -66.8 | -84.3 |
| supply power (mW) | 6.96 | 5.76 | 8.27 |
| clk_out duty (%) | 49.17 | 48.86 | 49.49 |

At ss_1v71_m40C the preset sits 48 mV above the lock voltage, so the ring starts about 16 MHz fast, and the phase error comes back from about -1.7 ns with the filter's R·C1 of about 0.7 µs; a first run of 96 cycles ended 96 ps from the settled error and read unlocked (design notes, Whole loop from the preset short of lock at the slow corner). The sequencer's own wake and cold start run on the model in the wake bench (relock_time and cold_start above).

`make loop-step` runs the loop bench's settling run, then the whole loop on transistors at tt_1v80_27C from that lock, twice from the same deck: once with vdd dropped by 10 mV (1 ns edge) at a reference edge and once without. On the sources of commit 9fa6258 clk_out's largest movement against the run without the step was +12.47 ps, 20.4 ns after the step, and -6.3 ps over the last 16 edges, 642 ns after it, with lockwin and goodwin high in every cycle of the stepped run (36 CPU minutes). The supply bench's supply_step at tt_1v80_27C, from the loop model driven by the ring's measured frequency on kg_reg, gives 9.8 ps, so the model reads 2.7 ps (21 %) below the transistor loop. The model's run moves only the ring group's supply, while in the transistor loop the step also reaches kg_cp, kg_pfd, kg_div and kg_bias, which run from vdd; which of these makes the difference was not separated. Both are within the 25 ps of the row, and the model's worst corner (ss_1v71_m40C, 22.8 ps) has not been checked on transistors. A step this small does not move the clock out of the clock-good window, so the run shows that clk_good holds through it; the logic bench shows the flag dropping on a slide of 480 ps.

### Area

kg_ring is 54.84 × 106.79 µm = 5856 µm² with its guard ring (signoff's kg_ring.area_um2). The routed kg_ctrl has a core of 18893 µm² (9419 µm² of cells). The other blocks are not drawn, and their area is estimated here: C1 (about 23 pF) and C2 (about 0.7 pF) of cap_mim_m3_1 at 2 fF/µm² take about 12000 µm², the filter resistors (res_high_po, 18 kΩ in the loop and three 16 kΩ units in kg_bias) about 400 µm², and kg_bias, kg_cp, kg_pfd, kg_div, kg_vcp, kg_obuf and kg_strobe about 1500 µm² of device area (kg_strobe and the ring's second buffers add under 50 µm²), taken as 6000 µm² with a factor of 4 for wiring and spacing. kg_reg is not drawn either. Its decoupling and filter capacitors are MOS capacitors: C1 (20 pF, the reference filter, 2400 µm² of pfet gate), C4 (10 pF on vreg, 1200 µm² of nfet gate) and C3 (2 pF on the follower's gate, 240 µm²), beside 530 µm² of MIM (the 1 pF Miller capacitor C2 and the 55 fF C13), about 2700 µm² of transistors (the native follower 1500 µm²) and about 2600 µm² of resistor strips with their spacing (the 4 MΩ filter resistor 915 µm²). With a factor of 1.5 on the capacitors and resistors and 4 on the transistors, kg_reg takes about 0.021 mm². kg_cp's dump buffer adds about 230 µm² of devices and a 0.5 pF MIM capacitor (250 µm²), and kg_edge and kg_strobe about 26 µm² of gate area. In all the IP needs about 0.065 mm², or about 0.052 mm² with the MIM capacitors placed over the logic.

### Crossings

Each block's shortest bench was run once at the corners beside the sign-off's three that the specification's ranges allow (`make crossings` on the sources of commit 9fa6258, those of the CI run, no mismatch): ss_1v71_105C, ff_1v89_m40C, ff_1v71_105C, and ss_1v71_m40C and ff_1v89_105C with the passives at the opposite extreme (rlow, rhigh). kg_reg's ready flag stayed low at ff_1v89_m40C in that run, so vreg followed vdd there (design notes, kg_reg's ready flag over the supply range). With kg_reg mended, the vco, model and strobe benches were run again at ff_1v89_m40C and ff_1v89_105C_rhigh, and the reg and reg_sweep benches, now among the crossing benches, at every crossing (signoff sim of each bench at those corners, no mismatch, on the cells of commit 43f6573). The table marks those figures (a). Every row of the specification that a bench measured held. Three rows of the project's own missed: strobe_phase at ss_1v71_105C (6.43°) and ff_1v89_m40C (5.52°), both on the strobe's falling edge, whose interpolated reset edge and the latch's reset path move with temperature (design notes, Strobe's falling edge at two crossings), and good_window_early and good_window_late at ff_1v89_m40C (145 ps against at least 150), where the detector's delay line is fastest. The duty of both outputs stayed within 48 to 52 % at every crossing, so it holds from -40 to 105 °C. The ring's supply pushing through kg_reg reads 4.7 to 52.4 MHz/V at the crossings, against 10 to 65 MHz/V at the sign-off's corners, and kg_reg's rows hold at every crossing. The supply bench, which gives supply_step, is not among the crossing benches. `make crossings` ends with an error because of the misses above. These findings are open and stand beside the pending list, which holds only the sign-off's corners.

| Bench | Figure | ss_1v71_105C | ff_1v89_m40C | ff_1v71_105C | ss_1v71_m40C_rlow | ff_1v89_105C_rhigh |
|---|---|---|---|---|---|---|
| vco (extracted) | fmin, fmax (MHz), overlap (%) | 250.6, 1239.0, 29.1 | 354.3, 2101.4, 38.9 (a) | 391.3, 1860.0, 11.8 | 174.7, 1053.3, 42.4 | 447.2, 2123.3, 22.6 (a) |
| vco (extracted) | supply pushing at 800 MHz through kg_reg (MHz/V) | 52.4 | 4.69 (a) | 22.2 | 16.0 | 32.4 (a) |
| ring (extracted) | fmax (MHz) | 1505.5 | 2536.0 | 2199.6 | 1435.1 | 2438.9 |
| model (kg_cp's measured charge, kg_pfd's gain) | bandwidth (MHz), margin (deg) | 2.43, 67.9 | 3.45, 65.9 (a) | 2.95, 66.2 | 2.81, 65.2 | 2.36, 68.2 (a) |
| model | clock-good window, early and late (ps) | 275, 285 | 145, 145 | 205, 205 | 235, 245 | 175, 175 |
| bias | Icp (µA), ready (ns), kick decay | 22.3, 60.3, 0.10 | 37.7, 35.3, 0.14 | 29.1, 40.8, 0.06 | 36.9, 48.2, 0.18 | 22.7, 45.0, 0.09 |
| pfdcp | static phase error, no mismatch (ps) | 12.9 | 5.5 | 9.7 | 2.8 | 19.3 |
| strobe (extracted ring) | phase error, worst edge (deg), rising and falling edge means (deg) | 6.43, -3.64, -5.88 | 5.52, +0.88, +5.34 (a) | 2.55, -2.20, +2.25 | 4.15, +2.37, -3.75 | 2.59, -2.44, +1.93 (a) |
| strobe (extracted ring) | clk_out duty, lowest and highest (%) | 48.36, 48.64 | 49.85, 50.49 (a) | 49.09, 49.41 | 48.79, 49.67 | 49.42, 49.88 (a) |
| strobe (extracted ring) | strobe duty, lowest and highest (%) | 49.41, 49.65 | 50.96, 51.53 (a) | 50.94, 51.28 | 48.33, 48.74 | 51.05, 51.29 (a) |
| reg (schematic) | ready (ns), load step settling (ns), vreg 1 µs after a 10 mV drop of vdd (mV) | 105.0, 50.8, 0.086 (a) | 55.8, 28.4, 0.096 (a) | 69.4, 44.2, 0.119 (a) | 73.8, 28.8, 0.049 (a) | 109.6, 46.3, 0.052 (a) |
| reg_sweep (schematic) | ready flag changes, largest regulation excursion (mV) | 0, 0.65 (a) | 0, 0.59 (a) | 0, 0.72 (a) | 0, 0.68 (a) | 0, 0.66 (a) |

## CPU time and CI

Every bench simulates each of its decks in its own run folder, and a fault's copy simulates all that its rows need; no results are shared between benches and no cache is written. Rows that need the same measured parameters sit in one bench: the loop bench reads supply_step and the strobe and duty rows at its own lock point, and the window bench walks kg_pfd's clock-good window alone. `make signoff` runs `signoff run -j N`, with N the machine's cores up to six (`SIGNOFF_JOBS` in the Makefile). The sign-off starts a bench in the order of the first row that reads it, so the loop bench starts after the vco, model, noise and wake benches have freed their slots, about 7 minutes into the spec check, and its 15 to 20 CPU minutes a corner set the check's wall time. The faults run side by side, and each reruns its bench one corner after another.

The time budget is not met, and budget:time stands on the pending list after three recorded attempts. From a clean clone with an empty HOME, on this 8-core machine with nothing else running:

| Commit | What changed | Wall time of `.ci/run` (s) | CPU in `make check` (min) | spec, faults (s) |
|---|---|---|---|---|
| 1eceb05 | no deck cache | 2832 | 190.6 | 2010, 676 |
| 38d586a | loop bench listed first (no effect on the order, see above) | 2054 | 136.0 | 1358, 600 |
| b2519a2 | shorter benches (design notes, Sign-off within its time budget) | 2174 | 140.1 | 1531, 522 |
| b2519a2, with make loop-step beside it | the same | 2002 | 131.0 | 1390, 488 |
| 9cee7f5 | kg_reg's detectors mended, the reg_sweep bench (design notes, kg_reg's ready flag over the supply range); about twenty short kg_reg transients ran beside it in its first minutes | 2280 | 144.3 | 1651, 518 |
| e2dc2da | reg_sweep's samples at the three corners, and documents | 2416 | 159.4 | 1728, 549 |

Both SIGNOFF PASS in every run, and .ci/run exited 0. The benches of commit b2519a2 are cheaper deck for deck, each pair run side by side: the vco bench's ramps 31 % at tt_1v80_27C, the pfdcp bench's ten samples 56 %, the model bench about 25 %, the noise bench's kicks 23 %, the loop bench about 7 %. But the CPU time of one deck depends on what runs beside it: in the run of commit b2519a2 the unchanged transistor wake deck took 195 CPU seconds at tt_1v80_27C against 112 in the run of commit 38d586a, and the vco bench's ramps at ss_1v71_m40C 507 against 347, while the loop bench's transistor run, which runs last with fewer simulations beside it, took 354 against 378. With six ring decks of about 600 MB each at once the machine is bound by memory, not by the count of cores, so the saving did not show in the total. Reaching 100 CPU minutes and 30 minutes together needs the loop bench to start earlier or to run shorter (its transistor run, trial and supply-step ring decks are about 60 % of it), fewer ring decks at once, or decks that read the kit's models once for several runs. CI was not run on 2 cores.

With `make loop-step` running beside it from its own clone (one more ngspice run for the whole 33 minutes), a clean-clone `.ci/run` of commit b2519a2 with an empty HOME exited 0 in 2002 s with 131.0 CPU minutes in `make check` (7611 s user, 248 s system): kagelo SIGNOFF PASS (spec 40 of 40 in 1390 s, faults 5 of 5 in 488 s) and kagelo_ring SIGNOFF PASS. That it took less time than the run alone shows how much the machine's speed varies between runs. make loop-step itself passed in 1977 s (step_peak_ps 12.67 at 20.4 ns after the step, step_end_ps -5.91, no cycle with lockwin or goodwin low).

Each bench's time limit (`minutes`) is at least three times its wall time alone at its slowest corner, measured with `signoff sim -j 1`, one bench at a time, on the working tree of commit 1eceb05 (the loop bench on that commit), with at most three other simulations on the machine. The benches have only grown shorter since, apart from the loop bench's table point that is read alone when it drifts (one ring run more, at ff_1v89_105C), so the limits were not measured again; reg_sweep's was measured on the working tree of commit 14c4d85 with three other simulations on the machine. The last column is each bench's CPU in the CI run of commit 9cee7f5, whose reg_sweep read its samples at tt_1v80_27C alone (33 runs since commit dcc1040; 1.2 CPU minutes in the CI run of commit e2dc2da).

| Bench | Corner | Wall time alone (s) | Limit (min) | CPU in the CI run of 9cee7f5, tt / ss / ff (min) |
|---|---|---|---|---|
| loop (with supply step and clock outputs) | ss_1v71_m40C | about 900 (15.0 CPU min) | 45 | 18.8 / 18.2 / 19.9 |
| vco | ss_1v71_m40C | 394 | 30 | 6.6 / 8.4 / 6.2 |
| noise | ss_1v71_m40C | 369 | 20 | ss only: 7.4 |
| wake | ff_1v89_105C | 230 | 15 | 4.9 / 4.2 / 5.3 |
| flow | no corner | 207 | 15 | 6.4 |
| model | ff_1v89_105C | 162 | 15 | 2.5 / 2.5 / 2.5 |
| logic | no corner | 98 | 10 | not printed by the bench |
| window | ss_1v71_m40C | 47 | 5 | 0.7 / 0.7 / 0.7 |
| pfdcp, a mismatch sample | ss_1v71_m40C | 30 | 5 | 7.7 for the 30 samples |
| pump | ss_1v71_m40C | 29 | 5 | 0.4 / 0.4 / 0.4 |
| standby | tt_1v80_27C | 25 | 5 | 0.6 |
| bias | tt_1v80_27C | 19 | 5 | 0.4 / 0.4 / 0.4 |
| reg | ss_1v71_m40C | 10 | 5 | 0.2 / 0.2 / 0.2 |
| reg_sweep, a run | ff_1v89_105C | 3.5 | 5 | 0.4 for 13 runs |
| strobe_alone | ss_1v71_m40C | 5 | 5 | 0.1 / 0.1 / 0.1 |
| edge_alone | ff_1v89_105C | 4 | 5 | 0.1 / 0.1 / 0.1 |

The faults took 9.5 CPU minutes in that run besides the logic fault's bench, which prints no CPU time, 8.3 of them for the kg_lf resistor fault's model bench at the three corners. The supply and strobe benches of their own (`benches/supply.py`, 247 s at tt_1v80_27C, and `benches/strobe.py`, 148 s) run only at the crossings. The held starts and band changes of the vco bench run in `make modes` and the wake bench's fast-lock study in `make fastlock`; neither was run on these sources. On the sources of commit 9fa6258, with the same ring, every band started in its fundamental mode from a held node and after a band change at the three corners. Every figure of the CI run was read on nominal devices at the three sign-off corners, apart from the mismatch samples of the pfdcp and reg_sweep benches. `make crossings` was not run on these sources, so the crossing figures above are those of commit 9fa6258, but for the benches that were run again at the crossings on commit 43f6573 (Crossings).

## How the design departs from the plan

kg_bias holds a Vgs/R core instead of a beta multiplier. It sets I = Vgs/R, with a weakly inverted NMOS of 40/1 µm and three units of the filter's resistor, so that the pump current does not follow the beta multiplier's 1/(µR²) spread against a ring whose gain changes little over the corners. The core mirror is pfet_01v8_lvt, because a regular PMOS diode leaves the follower no headroom at ss_1v71_m40C. A 6/6 µm NMOS gate on its drive node damps the core's own loop. The core was reviewed as the plan's other blocks were (`doc/design_review.rst`, Review of the bias core).

The pass NMOS of the ring is the native nfet_03v3_nvt, because nfet_01v8 is off below about 0.75 V at the slow corner and the bottom of the window did not tune.

kg_vcp has six units of each device, because the drawn ring's control lines need vcp to settle within about 24 ns after the enable on the regulated rail (three units gave 40 to 50 ns at ss_1v71_m40C).

kg_reg is the plan's regulator in the form of a low-dropout regulator with an error amplifier and a native NMOS follower (nfet_03v3_nvt) as its output device, not a follower whose gate sits on vdd through an RC: such a follower alone passed 13 to 69 % of a step on its drain to its source (design notes, kg_reg and the regulated ring). Its reference is 0.45 × vdd, filtered by 20 pF through about 4 MΩ, and vreg is about 0.89 × vdd. To keep 800 MHz within the bands at ss_1v71_m40C on the lower rail, the ring's main and auxiliary inverters are 0.16 µm long instead of 0.23, its native pass devices 0.55 µm wide, and the switch that puts vcn on a slice's native pass gates has a pfet_01v8_lvt of 4 µm beside a 2 µm nmos; the ring was redrawn and extracted again.

Every deck that holds the ring asks ngspice for KLU, which ran the transistor loop about a third faster than the sparse solver with the same edges to 1e-5 ps (a 206 ns run at tt_1v80_27C: 84 against 128 CPU seconds). KLU failed some operating points of an earlier kg_reg, so a deck that fails on KLU is run once more on the sparse solver, its first deck and log kept beside it (`kagelo/spice.py`); the second run is judged as the first.

The loop bench's step run holds vcn at its starting voltage through a bench switch until 60 ns, while the ring starts, as kg_lf's preset holds it in the product, and releases the divider at 80 ns; the switch is open (1e13 Ω) for the whole compared run. The loop bench also reads supply_step and the strobe and duty rows at its own lock point, so that the band search, the filter and the pump are measured once a corner for all of them; `benches/supply.py` and `benches/strobe.py` keep benches of their own, with their own band search, for the crossings. The settling run of the loop bench uses the model's oscillator dividing its own phase, not kg_vco_model driving kg_div_model, because that pair cost about 7.5 CPU minutes at tt against about 4 (`benches/loop.py --blocks` keeps the pair). The model's pump takes kg_cp's charge a pulse as measured at the corner, scaled by kg_pfd's gain near lock as measured with kg_pfd driving kg_cp, both in the loop bench's model run and in the model bench's gated bandwidth and margin. The filter resistor is 18 kΩ instead of the plan's 16 kΩ, which centres the bandwidth on that charge.

Every bench includes the cells through a copy in which the extracted kg_ring's parallel fingers of one size and the same four nets are merged into one call with m and mult set to their count (798 to 281 transistors). The kit's model multiplies every current, charge and noise by m, so the copy carries the same circuit (the ring bench at tt_1v80_27C, run before the strobe added a second buffer to each node, gave 1313.46 MHz either way), at about 2.5 times less CPU time.

The strobe output and kg_strobe are not in the plan. They take the quarter-cycle phase that the specification leaves to later work. The revised plan asks for 48 to 52 % duty on both outputs, and it is held by building both outputs from rising edges of the ring in kg_edge and kg_strobe, not by a duty-cycle correction loop, so nothing has to settle after a wake and nothing runs in standby.

The clock-good flag is a second window in kg_pfd and a second detector in kg_ctrl beside lock (the pin clk_good and STATUS bit 5), not a narrower lock window, because the lock time, the relock and the search are budgeted on the 1 ns window. The behavioural view and the logic bench's typical loop keep the previous release's pump and filter values (25.5 µA, 25.06 kΩ) and band table (band 15 at vcn 1.2 V at 1305 MHz), because the view's logic reference is built on them, and are not refitted to this release's kg_cp, kg_lf and kg_ring, so the band that the view's search keeps, its lock voltage and its search differ from this ring's.

kg_ctrl opens ref_en on the falling edge of the reference, half a cycle after it releases the divider and the detector, because kg_pfd latched up when its gate opened while the reference was high with more than about 150 ps of skew between the two outputs.

kg_div23 has a reset port (rst) after the plan's ports, because the divider must be held and released on a reference edge.

## Integration views

`views/kagelo.sym` is the xschem symbol of the whole IP, and `views/kagelo_model.sv` is its behavioural model for digital simulation. The model's module is `kagelo`, the symbol's name, so a Verilog netlist of a schematic that holds the symbol binds to it. It holds the real kg_ctrl, and its analog part is the logic bench's loop model at tt_1v80_27C, solved between events, with the previous release's pump, filter and band table (datasheet, Integration views). `views/reference.py` writes `tests/cases/views_logic_reference.json` from a logic bench run, and `tests/test_views.py` plays that bench's typical and no_band sequences on the model in Icarus (`rtl/bench/kagelo_model_tb.sv`) and compares the figures. The datasheet gives the comparison.

## Fast-lock study

A dual-slope fast-lock mode after the second reference paper exists in the loop model only: a pulse of the detector older than about 0.47 ns at tt (the middle of kg_pfd's window delay line) passes three times the pump current until it ends. `make fastlock` runs the wake bench with the study at the three corners (bench wake_fastlock in `runs/kagelo_long.toml`) and prints fastlock_relock_us, fastlock_coldstart_us and fastlock_relock_gain, which gate nothing. The sign-off's wake bench leaves it out. kg_cp and kg_pfd have no boost leg or slope control, so the mode is not part of the product. A transistor trial outside the product, and why it was not put in, are in the design notes (Fast-lock study).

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
| `make fastlock` | the wake bench with the model's fast-lock study at the three corners, which the sign-off's wake bench leaves out |
| `make modes` | the vco bench with a held start and a band change in every band at the three corners, which the sign-off's vco bench leaves out |
| `make model-table` | the model bench at the three corners, then the loop-parameter table (`benches/loopgain.py`) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make logic` | the logic bench |
| `make views` | the IP's xschem symbol netlisted in batch mode and compiled with the behavioural model, then the model against the logic bench's figures (`tests/test_views.py`) |
| `make views-reference` | rewrites `tests/cases/views_logic_reference.json` from a logic bench run (`LOGIC_RUN=`), after a change of kg_ctrl, the logic bench or the model's typical values |
| `make check` | the tests: `make rtl`, pytest on the measurement code, then `signoff run` of `signoff/kagelo.toml` and `signoff/kagelo_ring.toml`, with at most six simulations at once |

A bench run outside make needs `build/venv/bin` on the PATH, or runs as `signoff sim signoff/kagelo.toml BENCH --corner NAME`, whose configuration calls the project's Python.

`.ci/run` installs the Debian packages that the build uses, calls `make check`, and prints the pending list, the CPU time of `make check` and its own wall time.

`signoff run` plants six faults, each in a copy of the project: the head switch of kg_lf's preset divider gated from the buffered preset instead of its complement (caught on standby_current), kg_lf's filter resistor drawn at the width of the preset resistors (caught on phase_margin), kg_reg's reference filter capacitor C1 drawn with its source, drain and well on vdd instead of vss (caught on reg_supply_hold in the reg bench, 19.4 mV against 1 mV, because every ring deck reaches kg_reg), kg_strobe's set interpolator rails drawn the wrong way round (caught on strobe_alone_duty, kg_strobe alone, at tt and ff; 53.86 and 54.84 % in a patched copy, and 51.79 % at ss, where the row does not see it), kg_ctrl's band search keeping the farther of the last two bands (caught on logic_failures), and, in kagelo_ring, every slice's pass pmos gate drawn onto the slice's Vcn line (caught by LVS). A ring fault that fed band1 into the bit-2 slices (overlap_pct -105.1 % at tt) was run once with `signoff sim` on the schematic ring, and it is not among the sign-off's faults, because it reruns the vco bench at every corner.

Unmet rows and unbuilt parts are listed in `signoff/pending`, which CI prints with every run. It holds the time budget (CPU time and CI above), two findings of the crossings, which no sign-off check reads: the strobe's falling edge at two crossings and the clock-good window at ff_1v89_m40C (Crossings above), and vreg starting up to 0.2 V high at a wake after less than 50 µs of standby, which no bench reads (datasheet, Sequences). Every other binding row is met, and the stretch rows duty_cycle and cold_start are met too. The logic bench keeps two listed misses that do not count as failures: with band 15 written by hand, the drawn ring reaches 800 MHz at vcn of about 0.2 V, below the control window, and the loop keeps lock there, because kg_ctrl has no monitor of vcn (design notes, Far band within reach below the window). The design review is in `doc/design_review.rst`, and the failures met while the blocks were designed are in `doc/design_notes.rst`.

## References

- S. Kim, S. Kim and I. Hwang, "A Radio-Frequency PLL Using a High-Speed VCO with an Improved Negative Skewed Delay Scheme" (in Korean, title in translation), 2005.
- J.-H. Park, H. Kim and H.-J. Kim, "A Fast Locking Phase-Locked Loop using a New Dual-Slope Phase Frequency Detector and Charge Pump Architecture" (in Korean, title in translation), 2008.
