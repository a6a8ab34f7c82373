# Kagelo

Kagelo is a 550 to 800 MHz integer-N charge-pump PLL for the DRAM controller PHY of a low-power SoC, built on SKY130 (sky130A) at 1.8 V ±5 % from -40 to 105 °C. It multiplies a 50 MHz reference by N = 11 to 16. Its oscillator is a seven-stage negative-skewed ring whose one-way pass-transistor sub-feedback, tuned by Vcn and its complement Vcp, sets the frequency inside each of sixteen bands. A TSPC detector drives a cascode current-steering pump into a passive filter of res_high_po and cap_mim_m3_1, and a chain of four TSPC 2/3 cells divides the output back to the reference. The control logic kg_ctrl sequences wake-up, searches the band, detects lock and holds the registers. A second output, strobe, follows clk_out by a quarter cycle for the PHY's data strobes. Between memory bursts the IP sleeps with the reference gated and the bias, pump and ring off.

```
          ref_en                      kg_pll
 ref ──►[gate]──► kg_pfd ──up/dn──► kg_cp ──► kg_lf ──Vcn──┬──────────► kg_ring ──► kg_obuf ──► clk_out (100 fF)
          [twin]──►  ▲  └─lockwin               ▲ preset   └► kg_vcp ─Vcp─►  ▲   │
            ▲        │                      kg_bias                          │   └► kg_obuf ─► kg_div (4 × kg_div23)
            └────────┴──────────────────────── div_clk ◄──────────────────────────────────────────┘
 kg_ring nodes p2, p4 ──► kg_strobe ──► strobe (100 fF)
 kg_ctrl (SystemVerilog): sequencer, band search, lock detector, registers ── band[3:0], div_p, div_ext, enables, preset
```

Each stage of kg_ring has a main inverter (PMOS gate from three stages back, NMOS gate from the previous stage) and an auxiliary inverter on the node three stages back, which drives a native NMOS pass device (gate Vcn) and a PMOS pass device (gate Vcp) onto the node. The band code switches binary-weighted slices, each with its own supply and ground switch, beside an always-on unit slice of weight 3.5, so every band tunes and no device in series is shared by all bands. kg_bias sets the pump current as Vgs/R with the filter's own resistor, so that Icp·R stays near 0.4 V at every corner.

Leaf cells are xschem schematics in `cells/` (kg_ring's is written by `cells/kg_ring.py` from its size table). kg_strobe interpolates between the ring nodes p2 and p4, three to one, through a copy of kg_obuf's path, and every ring node carries two buffer inputs so that all fourteen edges see the same load. kg_ring is drawn in Magic by `layout/kg_ring.tcl` (`layout/kg_ring.mag`, 57.4 × 106.8 µm), and every bench that holds the ring simulates its extraction. The divider chain (`kg_div`), the oscillator group (`kg_vco`) and the analog top (`kg_pll`) are SPICE in `spice/`. kg_ctrl is in `rtl/`. The loop model in `model/` (Verilog-A oscillator with an f(band, Vcn) table, Verilog-A pump and filter, XSPICE detector and divider) is fitted at each corner by `kagelo/model.py` from block runs of the netlists.

## Results

The limits are the specification's. Corners are tt_1v80_27C (tt), ss_1v71_m40C (ss) and ff_1v89_105C (ff). Every figure below comes from the sign-off run of the clean-clone CI run of this release (`signoff run` of both configurations inside `.ci/run`), unless a row names another run. Extracted means kg_ring from its layout (capacitance only) with the other blocks on their schematics, which carry junction areas and estimated wire loads. Schematic means no ring in the bench. Model means the behavioural loop fitted at the corner from the same netlists. The datasheet (`doc/datasheet.rst`) gives the same rows for integration.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| range_low, band 0 at Vcn 0.5 V | ≤ 550 MHz | 229.6 | 155.4 | 323.9 | extracted | vco |
| range_high, band 15 at Vcn 1.2 V | ≥ 800 MHz | 1305.3 | 989.8 | 1606.9 | extracted | vco |
| band_overlap | ≥ 10 % | 43.8 | 50.9 | 34.5 | extracted | vco |
| tuning_slope (the project's own row) | > 0 MHz/V | 102.8 | 79.4 | 129.1 | extracted | vco |
| loop_bandwidth | 1.5 to 4.5 MHz | 2.83 | 3.10 | 2.11 | model with kg_cp's measured charge, on the extracted ring | model |
| phase_margin | ≥ 55° | 67.5 | 65.5 | 67.6 | model with kg_cp's measured charge, on the extracted ring | model |
| static_phase_error, worst of 10 mismatch samples | ≤ 150 ps | 98.0 | 92.4 | 94.6 | schematic | pfdcp |
| lock_typical, lock_corners | locked | yes | yes | yes | extracted and model | loop, two runs |
| reference_spur | ≤ -35 dBc | -49.74 | -47.36 | -56.22 | extracted | loop, transistor run |
| power at 800 MHz | ≤ 9 mW | 5.55 | | | extracted | loop, transistor run |
| duty_cycle (stretch, unmet) | 48 to 52 % | 40.5 | 34.5 | 42.6 | extracted | loop, transistor run |
| model_agreement | ≤ 20 % | 8.9 | 13.0 | 8.3 | model against extracted | loop, model run against transistor run |
| random_jitter (estimate) | ≤ 15 ps rms | | 2.62 | | extracted ring, model loop | noise |
| standby_current | ≤ 20 µA | 3.76 | | | extracted | standby |
| relock_time | ≤ 2 µs | 0.69 | 0.61 | 0.97 | model with kg_ctrl, fed from a transistor wake | wake |
| cold_start (stretch) | ≤ 20 µs | 7.57 | 7.49 | 7.85 | model with kg_ctrl | wake |
| logic_failures, logic_cases, logic_reset | 0, ≥ 5, 0 | 0, 14, 0 (2 listed misses) | | | kg_ctrl in Icarus and around the model | logic |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | 0.194, 0.125, 0 | | | routed kg_ctrl, library corners ss_100C_1v60 and ff_n40C_1v95, 5 % derate | flow |
| bias_start, bias_damping (the project's own rows) | ≥ 0.95, ≤ 0.3 | 1.00, 0.14 | 1.00, 0.20 | 1.00, 0.10 | schematic | bias |
| strobe_phase (the project's own row) | ≤ 5.4° | 0.86 | 2.40 | 2.40 | extracted ring, schematic kg_strobe | strobe |
| strobe_duty (the project's own row, stretch, unmet) | 48 to 52 % | 40.9 | 35.3 | 41.7 | extracted ring, schematic kg_strobe | strobe |
| ring_top (kagelo_ring) | ≥ 800 MHz | 1305.9 | 993.8 | 1606.1 | extracted, kg_ring alone | ring |

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| band chosen for 800 MHz, lock voltage (V) | 8, 0.826 | 14, 0.774 | 5, 0.804 | model |
| Icp up dc (µA), kg_cp's charge a second of up pulse (µA), R (kΩ) | 25.5, 19.5, 25.1 | 24.1, 20.7, 27.4 | 26.7, 19.3, 22.6 | model |
| generator pole (MHz), Icp·R·Kvco over its design value with the dc and the measured current | 1456, 1.74, 1.24 | 638, 1.77, 1.34 | 1503, 1.39, 0.96 | model |
| bandwidth (MHz) and margin (deg) with a pump that passes its dc current (gate nothing) | 4.17, 64.6 | 4.28, 62.6 | 3.17, 67.3 | model |
| band 0 and band 15 at the preset voltage (MHz), preset voltage (V) | 283, 1136, 0.850 | 194, 829, 0.806 | 388, 1430, 0.856 | vco |
| supply pushing at 800 MHz (MHz/V), kg_vco power at 800 MHz with the strobe unloaded (mW) | 562, 5.12 | 1026, 4.67 | 375, 5.76 | vco |
| fundamental mode from standby, from a held start and after a band change, every band | yes | yes | yes | vco |
| divider correct up to (MHz), margin over the highest frequency reached | 1704, 50 % | 1575, 50 % | 2145, 50 % | vco (a lower bound, bisected once above) |
| settling time from the 2 ns start to ±100 ps (µs) | 1.40 | 1.30 | 1.22 | loop, settling run |
| bias: pump current (µA), ready after the enable (ns), supply sensitivity (%/V) | 29.0, 30.1, 23.9 | 27.7, 42.5, 29.7 | 30.3, 28.3, 19.8 | bias |
| strobe: phase error (ps), rising and falling edge against 90° (deg) | 3.0, -0.86, +0.50 | 8.3, -2.31, +0.35 | 8.3, +2.40, -0.68 | strobe |
| fast-lock study in the model: relock (µs), gain over the relock without it | 0.65, 1.06 | 0.61, 1.00 | 0.67, 1.45 | wake |
| kg_ctrl: cells, cell area (µm²), core area (µm²) | 758, 8607, 17237 | | | flow |

The noise bench's estimate at ss (extracted ring at 800 MHz in band 14, impulse sensitivity from kicks in one transient, device noise from .noise, the loop's transfer from the model's parameters with kg_cp's measured charge a second of pulse width, 10 kHz to 25 MHz) gives L(1 MHz) = -104.5 dBc/Hz with a flicker corner of 2044 kHz, well above the 300 kHz that the plan aimed at with its longer control devices (DR-5), and its shares of the jitter are ring 36.7 %, filter resistor 31.2 %, pump 30.9 % and reference 1.3 %. Of the ring's share, the auxiliary inverters give 57.9 % and the main inverters 35.3 %. It is an estimate, because ngspice has no periodic noise analysis. The plots are copies of the benches' own output from the first clean-clone CI run of these sources, whose figures equal this one's: `doc/img/tuning.png` (tuning curves, vco bench at tt), `doc/img/lock.png` (lock transient, loop bench at tt), `doc/img/phase_noise.png` (phase noise by source, noise bench at ss), `doc/img/strobe.png` (clk_out and strobe, strobe bench at tt) and `doc/img/ring_layout.png` (layout, `make -f layout/layout.mk ring-image`).

kg_cp passes only 17 to 21 µA a second of pulse width, about 0.7 of its dc current, because its cascode sources hold back much of each pulse's charge. The filter resistor was therefore raised from the plan's 16 to 25 kΩ with C1 and C2 kept, which centres the loop with the measured pump between 1.5 and 4.5 MHz over the corners and the crossings (design notes, Loop bandwidth with the pump's measured charge).

### Area

kg_ring is 57.36 × 106.79 µm = 6125 µm² with its guard ring (signoff's kg_ring.area_um2). The routed kg_ctrl has a core of 17237 µm² (8607 µm² of cells). The other blocks are not drawn, and their area is estimated here: C1 (about 23 pF) and C2 (about 0.7 pF) of cap_mim_m3_1 at 2 fF/µm² take about 12000 µm², the filter resistors (res_high_po, 25 kΩ in the loop and three 16 kΩ units in kg_bias) about 400 µm², and kg_bias, kg_cp, kg_pfd, kg_div, kg_vcp, kg_obuf and kg_strobe about 1500 µm² of device area (kg_strobe and the ring's second buffers add under 50 µm²), taken as 6000 µm² with a factor of 4 for wiring and spacing. In all the IP needs about 0.042 mm², or about 0.030 mm² with the MIM capacitors placed over the logic.

### Crossings

Each block's shortest bench was run once at the corners beside the sign-off's three that the specification's ranges allow (`make crossings` on the sources of this release, no mismatch): ss_1v71_105C, ff_1v89_m40C, ff_1v71_105C, and ss_1v71_m40C and ff_1v89_105C with the passives at the opposite extreme (rlow, rhigh). Every row that a bench measured held, and only the stretch row strobe_duty was missed, as at the sign-off's corners. Two benches had stopped at the crossings before and were mended (design notes): the model bench's fit of kg_cp's charge at ss_1v71_105C and ff_1v89_105C_rhigh, and the vco bench's hold at the top of the window at ff_1v71_105C.

| Bench | Figure | ss_1v71_105C | ff_1v89_m40C | ff_1v71_105C | ss_1v71_m40C_rlow | ff_1v89_105C_rhigh |
|---|---|---|---|---|---|---|
| vco (extracted) | fmin, fmax (MHz), overlap (%) | 193.5, 1027.1, 42.1 | 283.8, 1696.9, 43.8 | 291.8, 1444.8, 31.1 | 155.4, 989.8, 50.9 | 323.9, 1606.9, 34.5 |
| ring (extracted) | fmax_mhz | 1027.6 | 1702.2 | 1444.0 | 993.8 | 1606.1 |
| model (extracted ring, kg_cp's measured charge) | bw_mhz, pm_deg | 1.99, 67.5 | 3.26, 67.1 | 1.91, 67.2 | 3.41, 66.7 | 2.02, 68.4 |
| bias | icp_ua, ready_ns, kick_decay | 22.3, 41.9, 0.13 | 37.7, 25.4, 0.16 | 29.1, 29.7, 0.10 | 36.9, 37.9, 0.17 | 22.7, 34.4, 0.12 |
| pfdcp | phase_error_ps (no mismatch) | 75.6 | 45.3 | 62.3 | 37.2 | 72.6 |
| strobe (extracted ring) | phase error (deg), duty (%) | 2.42, 38.9 | 1.67, 41.5 | 2.02, 41.3 | 2.40, 35.3 | 2.40, 41.7 |

## CPU time and CI

CPU minutes a corner, one thread each, from the cpu_s that each bench prints in the clean-clone CI run, in which `signoff run` kept every core of the 8-core machine busy (an ngspice run's CPU time grows with the load on the machine):

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 3.0 | 3.0 | 2.8 |
| pfdcp (10 mismatch samples) | 1.9 | 2.3 | 2.1 |
| model | 1.6 | 1.7 | 1.6 |
| wake | 2.4 | 2.3 | 2.3 |
| loop | 7.8 | 7.5 | 7.8 |
| noise | | 2.9 | |
| strobe | 1.0 | 1.0 | 1.0 |
| bias | 0.2 | 0.2 | 0.2 |
| standby | 0.4 | | |
| logic (no corner) | 1.5 | | |
| flow (no corner) | 4.7 | | |

From a clean clone with an empty HOME, on this 8-core machine, the CI run of the sources with the logic bench's listed misses took 976 s (16.3 minutes) of wall time in `.ci/run` and 74.1 CPU minutes in `make check` (4258 s user, 187 s system), of which the build, the tests and Yosys take about 3. The spec checks of kagelo took 648 s and its three faults 254 s of wall time, and kagelo_ring took about 27 s. Both configurations ended SIGNOFF PASS. The benches above add up to about 63 CPU minutes and the faults (standby at tt, the model bench at three corners, the logic bench) to about 8, so `signoff run` took about 71 CPU minutes, within the 100 allowed. Two earlier clean-clone runs of this session's sources, before the logic bench's last change, took 987 and 988 s and 76.7 and 72.7 CPU minutes, with the same figures but logic_cases, and a run after the README's update took 928 s and 73.0 CPU minutes. CI was not timed on 2 cores, where about 75 CPU minutes need about 40 minutes, well inside the 120-minute stop.

The budget was met at the second attempt (design notes, Extracted ring simulated finger by finger): every bench includes the cells through a copy in which the extracted ring's parallel fingers are merged, which cut the benches that hold the ring by 40 to 60 % in single runs at tt_1v80_27C. The CI run before it took 109.5 CPU minutes for make check.

`signoff run --release` was run on both configurations in the clone of the first of those runs, and both ended SIGNOFF PASS (kagelo: lock, spec and faults; kagelo_ring: lock, DRC, LVS, extraction, spec and the layout fault), with every figure the same as in that run. The project's pending list is empty, so nothing stands against the release.

## How the design departs from the plan

kg_bias holds a Vgs/R core instead of a beta multiplier. It sets I = Vgs/R, with a weakly inverted NMOS of 40/1 µm and three units of the filter's resistor, so that the pump current does not follow the beta multiplier's 1/(µR²) spread against a ring whose gain changes little over the corners. The core mirror is pfet_01v8_lvt, because a regular PMOS diode leaves the follower no headroom at ss_1v71_m40C. A 6/6 µm NMOS gate on its drive node damps the core's own loop. The core was reviewed as the plan's other blocks were (`doc/design_review.rst`, Review of the bias core).

The pass NMOS of the ring is the native nfet_03v3_nvt, because nfet_01v8 is off below about 0.75 V at the slow corner and the bottom of the window did not tune.

kg_vcp has three units of each device, because the drawn ring's control lines need vcp to settle in about 30 ns after the enable.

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
| `make loop-full` | the whole transistor loop at the three corners |
| `make model-table` | the model bench at the three corners, then the loop-parameter table (`benches/loopgain.py`) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make logic` | the logic bench |
| `make views` | the IP's xschem symbol netlisted in batch mode and compiled with the behavioural model, then the model against the logic bench's figures (`tests/test_views.py`) |
| `make views-reference` | rewrites `tests/cases/views_logic_reference.json` from a logic bench run (`LOGIC_RUN=`), after a change of kg_ctrl, the logic bench or the model's typical values |
| `make check` | the tests: `make rtl`, pytest on the measurement code, then `signoff run` of `signoff/kagelo.toml` and `signoff/kagelo_ring.toml` |

A bench run outside make needs `build/venv/bin` on the PATH, or runs as `signoff sim signoff/kagelo.toml BENCH --corner NAME`, whose configuration calls the project's Python.

`.ci/run` installs the Debian packages that the build uses, calls `make check`, and prints the pending list, the CPU time of `make check` and its own wall time.

`signoff run` plants four faults, each in a copy of the project: the head switch of kg_lf's preset divider gated from the buffered preset instead of its complement (caught on standby_current), kg_lf's filter resistor drawn at the width of the preset resistors (caught on phase_margin), kg_ctrl's band search keeping the farther of the last two bands (caught on logic_failures), and, in kagelo_ring, every slice's pass pmos gate drawn onto the slice's Vcn line (caught by LVS). A ring fault that fed band1 into the bit-2 slices (overlap_pct -105.1 % at tt) was run once with `signoff sim` on the schematic ring, and it is not among the sign-off's faults, because it reruns the vco bench at every corner.

Unmet rows and unbuilt parts are listed in `signoff/pending`, which CI prints with every run. It is empty in this release: every binding row is met, and the two stretch rows that are missed (duty_cycle, and the project's own strobe_duty) gate nothing and are printed by the sign-off and in the tables above. The logic bench keeps two listed misses that do not count as failures: with band 15 written by hand, the drawn ring reaches 800 MHz at vcn of about 0.2 V, below the control window, and the loop keeps lock there, because kg_ctrl has no monitor of vcn (design notes, Far band within reach below the window). The design review is in `doc/design_review.rst`, and the failures met while the blocks were designed are in `doc/design_notes.rst`.

## References

- S. Kim, S. Kim and I. Hwang, "A Radio-Frequency PLL Using a High-Speed VCO with an Improved Negative Skewed Delay Scheme" (in Korean, title in translation), 2005.
- J.-H. Park, H. Kim and H.-J. Kim, "A Fast Locking Phase-Locked Loop using a New Dual-Slope Phase Frequency Detector and Charge Pump Architecture" (in Korean, title in translation), 2008.
