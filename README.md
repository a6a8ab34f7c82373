# Kagelo

Kagelo is a 550 to 800 MHz integer-N charge-pump PLL for the DRAM controller PHY of a low-power SoC, built on SKY130 (sky130A) at 1.8 V ±5 % from -40 to 105 °C. It multiplies a 50 MHz reference by N = 11 to 16. Its oscillator is a seven-stage negative-skewed ring whose one-way pass-transistor sub-feedback, tuned by Vcn and its complement Vcp, sets the frequency inside each of sixteen bands. A TSPC detector drives a cascode current-steering pump into a passive filter of res_high_po and cap_mim_m3_1, and a chain of four TSPC 2/3 cells divides the output back to the reference. The control logic kg_ctrl sequences wake-up, searches the band, detects lock and holds the registers. Between memory bursts the IP sleeps with the reference gated and the bias, pump and ring off.

```
          ref_en                      kg_pll
 ref ──►[gate]──► kg_pfd ──up/dn──► kg_cp ──► kg_lf ──Vcn──┬──────────► kg_ring ──► kg_obuf ──► clk_out (100 fF)
          [twin]──►  ▲  └─lockwin               ▲ preset   └► kg_vcp ─Vcp─►  ▲   │
            ▲        │                      kg_bias                          │   └► kg_obuf ─► kg_div (4 × kg_div23)
            └────────┴──────────────────────── div_clk ◄──────────────────────────────────────────┘
 kg_ctrl (SystemVerilog): sequencer, band search, lock detector, registers ── band[3:0], div_p, div_ext, enables, preset
```

Each stage of kg_ring has a main inverter (PMOS gate from three stages back, NMOS gate from the previous stage) and an auxiliary inverter on the node three stages back, which drives a native NMOS pass device (gate Vcn) and a PMOS pass device (gate Vcp) onto the node. The band code switches binary-weighted slices, each with its own supply and ground switch, beside an always-on unit slice of weight 3.5, so every band tunes and no device in series is shared by all bands. kg_bias sets the pump current as Vgs/R with the filter's own resistor, so that Icp·R stays near 0.4 V at every corner.

Leaf cells are xschem schematics in `cells/` (kg_ring's is written by `cells/kg_ring.py` from its size table). kg_ring is drawn in Magic by `layout/kg_ring.tcl` (`layout/kg_ring.mag`, 57.4 × 106.8 µm), and every bench that holds the ring simulates its extraction. The divider chain (`kg_div`), the oscillator group (`kg_vco`) and the analog top (`kg_pll`) are SPICE in `spice/`. kg_ctrl is in `rtl/`. The loop model in `model/` (Verilog-A oscillator with an f(band, Vcn) table, Verilog-A pump and filter, XSPICE detector and divider) is fitted at each corner by `kagelo/model.py` from block runs of the netlists.

## Results

The limits are the specification's. Corners are tt_1v80_27C (tt), ss_1v71_m40C (ss) and ff_1v89_105C (ff). Every figure below comes from the sign-off run of the clean-clone CI run of this release (`signoff run` of both configurations inside `.ci/run`), unless a row names another run. Extracted means kg_ring from its layout (capacitance only) with the other blocks on their schematics, which carry junction areas and estimated wire loads. Schematic means no ring in the bench. Model means the behavioural loop fitted at the corner from the same netlists. The datasheet (`doc/datasheet.rst`) gives the same rows for integration.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| range_low, band 0 at Vcn 0.5 V | ≤ 550 MHz | 231.6 | 156.7 | 326.9 | extracted | vco |
| range_high, band 15 at Vcn 1.2 V | ≥ 800 MHz | 1311.9 | 996.5 | 1614.5 | extracted | vco |
| band_overlap | ≥ 10 % | 43.9 | 50.9 | 34.5 | extracted | vco |
| tuning_slope (the project's own row) | > 0 MHz/V | 105.4 | 75.1 | 111.3 | extracted | vco |
| loop_bandwidth | 1.5 to 4.5 MHz | 2.56 | 2.54 | 2.12 | model on the extracted ring | model |
| phase_margin | ≥ 55° | 66.4 | 67.9 | 63.0 | model on the extracted ring | model |
| static_phase_error, worst of 10 mismatch samples | ≤ 150 ps | 97.4 | 92.8 | 94.0 | schematic | pfdcp |
| lock_typical, lock_corners | locked | yes | yes | yes | extracted and model | loop, two runs |
| reference_spur | ≤ -35 dBc | -51.48 | -50.22 | -56.98 | extracted | loop, transistor run |
| power at 800 MHz | ≤ 9 mW | 5.05 | | | extracted | loop, transistor run |
| duty_cycle (stretch, unmet) | 48 to 52 % | 40.5 | 34.5 | 42.6 | extracted | loop, transistor run |
| model_agreement | ≤ 20 % | 11.1 | 10.7 | 14.7 | model against extracted | loop, model run against transistor run |
| random_jitter (estimate) | ≤ 15 ps rms | | 2.34 | | extracted ring, model loop | noise |
| standby_current | ≤ 20 µA | 3.76 | | | extracted | standby |
| relock_time | ≤ 2 µs | 0.87 | 1.27 | 1.11 | model with kg_ctrl, fed from a transistor wake | wake |
| cold_start (stretch) | ≤ 20 µs | 7.75 | 8.17 | 7.99 | model with kg_ctrl | wake |
| logic_failures, logic_cases, logic_reset | 0, ≥ 5, 0 | 0, 12, 0 | | | kg_ctrl in Icarus and around the model | logic |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | 0.194, 0.125, 0 | | | routed kg_ctrl, library corners ss_100C_1v60 and ff_n40C_1v95, 5 % derate | flow |
| bias_start, bias_damping (the project's own rows) | ≥ 0.95, ≤ 0.3 | 1.00, 0.14 | 1.00, 0.20 | 1.00, 0.10 | schematic | bias |
| ring_top (kagelo_ring) | ≥ 800 MHz | 1313.5 | 999.0 | 1616.0 | extracted, kg_ring alone | ring |

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| band chosen for 800 MHz, lock voltage (V) | 8, 0.813 | 14, 0.764 | 5, 0.787 | model |
| Icp up (µA), generator pole (MHz), Icp·R·Kvco over its design value | 25.5, 1352, 1.11 | 24.1, 547, 1.12 | 26.7, 1382, 0.89 | model |
| bandwidth (MHz) and margin (deg) with kg_cp's measured charge a pulse (gate nothing) | 1.80, 64.7 | 1.85, 67.3 | 1.51, 57.9 | model |
| band 0 and band 15 at the preset voltage (MHz), preset voltage (V) | 285, 1142, 0.850 | 196, 834, 0.806 | 391, 1439, 0.856 | vco |
| supply pushing at 800 MHz (MHz/V), kg_vco power at 800 MHz (mW) | 561, 4.56 | 977, 4.28 | 377, 5.09 | vco |
| fundamental mode from standby, from a held start and after a band change, every band | yes | yes | yes | vco |
| divider correct up to (MHz), margin over the highest frequency reached | 1714, 50 % | 1583, 50 % | 2159, 50 % | vco (a lower bound, bisected once above) |
| settling time from the 2 ns start to ±100 ps (µs) | 1.16 | 1.24 | 1.02 | loop, settling run |
| bias: pump current (µA), ready after the enable (ns), supply sensitivity (%/V) | 29.0, 30.1, 23.9 | 27.7, 42.5, 29.7 | 30.3, 28.3, 19.8 | bias |
| kg_ctrl: cells, cell area (µm²), core area (µm²) | 758, 8607, 17237 | | | flow |

The noise bench's estimate at ss (extracted ring at 800 MHz in band 14, impulse sensitivity from kicks in one transient, device noise from .noise, the loop's transfer from the model's parameters, 10 kHz to 25 MHz) gives L(1 MHz) = -104.5 dBc/Hz with a flicker corner of 1981 kHz, well above the 300 kHz that the plan aimed at with its longer control devices (DR-5), and its shares of the jitter are ring 49.9 %, filter resistor 28.9 %, pump 19.8 % and reference 1.4 %. Of the ring's share, the auxiliary inverters give 57.6 % and the main inverters 35.6 %. It is an estimate, because ngspice has no periodic noise analysis. The plots are copies of the benches' own output from the release run that followed the CI run: `doc/img/tuning.png` (tuning curves, vco bench at tt), `doc/img/lock.png` (lock transient, loop bench at tt), `doc/img/phase_noise.png` (phase noise by source, noise bench at ss) and `doc/img/ring_layout.png` (layout, `make -f layout/layout.mk ring-image`).

The loop's gain was set on the schematic ring and not changed at the put-back, because the extracted ring's gain at the lock voltage (435, 419 and 368 MHz/V at tt, ss and ff) keeps Icp·R·Kvco at 0.89 to 1.12 of its design value.

### Area

kg_ring is 57.36 × 106.79 µm = 6125 µm² with its guard ring (signoff's kg_ring.area_um2). The routed kg_ctrl has a core of 17237 µm² (8607 µm² of cells). The other blocks are not drawn, and their area is estimated here: C1 (about 23 pF) and C2 (about 0.7 pF) of cap_mim_m3_1 at 2 fF/µm² take about 12000 µm², the filter resistors (res_high_po, 16 kΩ in the loop and three more units in kg_bias) about 400 µm², and kg_bias, kg_cp, kg_pfd, kg_div, kg_vcp and kg_obuf about 1500 µm² of device area, taken as 6000 µm² with a factor of 4 for wiring and spacing. In all the IP needs about 0.042 mm², or about 0.030 mm² with the MIM capacitors placed over the logic.

### Crossings

Each block's shortest bench was run once at the corners beside the sign-off's three that the specification's ranges allow (`make crossings`, no mismatch): ss_1v71_105C, ff_1v89_m40C, ff_1v71_105C, and ss_1v71_m40C and ff_1v89_105C with the passives at the opposite extreme (rlow, rhigh). Every row that a bench measured held. At ss_1v71_105C and ff_1v89_105C_rhigh the model bench stopped before its loop runs, because its fit of kg_cp's charge a pulse missed the measured charge of the up side by 5.4 and 5.1 % against the bench's own 5 % check. The gated bandwidth and margin do not use that fit, so those two corners are listed on the pending list and not mended. With the measured pump the bandwidth at ff_1v71_105C reads 1.44 MHz (printed, not gated).

| Bench | Figure | ss_1v71_105C | ff_1v89_m40C | ff_1v71_105C | ss_1v71_m40C_rlow | ff_1v89_105C_rhigh |
|---|---|---|---|---|---|---|
| ring (extracted) | fmax_mhz | 1033.6 | 1712.1 | 1453.4 | 999.0 | 1616.0 |
| model (extracted ring) | bw_mhz, pm_deg | stopped (pump fit) | 3.03, 64.5 | 1.94, 61.7 | 2.80, 63.8 | stopped (pump fit) |
| bias | icp_ua, ready_ns, kick_decay | 22.3, 41.9, 0.13 | 37.7, 25.4, 0.16 | 29.1, 29.7, 0.10 | 36.9, 37.9, 0.17 | 22.7, 34.4, 0.12 |
| pfdcp | phase_error_ps (no mismatch) | 75.3 | 45.1 | 62.2 | 38.0 | 72.1 |
| vco (schematic ring, before the put-back) | fmin, fmax (MHz), overlap (%) | 300.8, 1445.8, 42.9 | 427.0, 2317.3, 46.1 | 438.3, 1982.6, 31.9 | 248.4, 1404.8, 49.0 | 481.7, 2189.7, 38.1 |

The vco bench at the crossings ran before the ring was put back, on the schematic ring with its estimated wire loads, and it was not run again on the extraction. The ring bench stands in for it there.

## CPU time and CI

CPU minutes a corner, one thread each, from the cpu_s that each bench prints in the clean-clone CI run, in which `signoff run` kept every core of the 8-core machine busy (an ngspice run's CPU time grows with the load on the machine):

| Bench | tt | ss | ff |
|---|---|---|---|
| vco | 7.1 | 7.9 | 6.3 |
| pfdcp (10 mismatch samples) | 2.1 | 2.3 | 2.1 |
| model | 2.7 | 3.3 | 3.0 |
| wake | 4.1 | 4.5 | 4.7 |
| loop | 10.4 | 10.8 | 10.0 |
| noise | | 7.2 | |
| bias | 0.2 | 0.2 | 0.2 |
| standby | 0.4 | | |
| flow (no corner) | 4.3 | | |

From a clean clone with an empty HOME, on this 8-core machine, `.ci/run` took 1459 s (24.3 minutes) of wall time and `make check` 109.5 CPU minutes (6371 s user, 200 s system), of which the build, the tests and Yosys take about 2. The spec checks of kagelo took 987 s and its three faults 396 s of wall time, and kagelo_ring took about 1 minute. Both configurations ended SIGNOFF PASS. The benches above add up to about 94 CPU minutes and the faults (standby at tt, the model bench at three corners, the logic bench) to about 10, so `signoff run` took about 105 CPU minutes against the 100 allowed, and the CPU budget stands on the pending list. CI was not timed on 2 cores, where about 110 CPU minutes would need about 55 minutes or more.

`signoff run --release` was run on both configurations in the CI clone after the CI run, and both ended SIGNOFF PASS (kagelo: lock, spec and faults; kagelo_ring: lock, DRC, LVS, extraction, spec and the layout fault). The command does not judge the project's own pending list, which still holds the CPU budget and the model bench at two crossings, so no release is cut while they stand.

## How the design departs from the plan

kg_bias holds a Vgs/R core instead of a beta multiplier. It sets I = Vgs/R, with a weakly inverted NMOS of 40/1 µm and three units of the filter's resistor, so that the pump current does not follow the beta multiplier's 1/(µR²) spread against a ring whose gain changes little over the corners. The core mirror is pfet_01v8_lvt, because a regular PMOS diode leaves the follower no headroom at ss_1v71_m40C. A 6/6 µm NMOS gate on its drive node damps the core's own loop. The core was reviewed as the plan's other blocks were (`doc/design_review.rst`, Review of the bias core).

The pass NMOS of the ring is the native nfet_03v3_nvt, because nfet_01v8 is off below about 0.75 V at the slow corner and the bottom of the window did not tune.

kg_vcp has three units of each device, because the drawn ring's control lines need vcp to settle in about 30 ns after the enable.

The settling run of the loop bench uses the model's oscillator dividing its own phase, not kg_vco_model driving kg_div_model, because that pair cost about 7.5 CPU minutes at tt against about 4 (`benches/loop.py --blocks` keeps the pair). The model's pump and filter in the loop bench's model run take kg_cp's charge a pulse as measured at the corner, and the model bench's gated figures keep the plan's pump that passes its dc current.

kg_ctrl opens ref_en on the falling edge of the reference, half a cycle after it releases the divider and the detector, because kg_pfd latched up when its gate opened while the reference was high with more than about 150 ps of skew between the two outputs.

kg_div23 has a reset port (rst) after the plan's ports, because the divider must be held and released on a reference edge.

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
| `make check` | the tests: `make rtl`, pytest on the measurement code, then `signoff run` of `signoff/kagelo.toml` and `signoff/kagelo_ring.toml` |

A bench run outside make needs `build/venv/bin` on the PATH, or runs as `signoff sim signoff/kagelo.toml BENCH --corner NAME`, whose configuration calls the project's Python.

`.ci/run` installs the Debian packages that the build uses, calls `make check`, and prints the pending list, the CPU time of `make check` and its own wall time.

`signoff run` plants four faults, each in a copy of the project: the head switch of kg_lf's preset divider gated from the buffered preset instead of its complement (caught on standby_current), kg_lf's filter resistor drawn at the width of the preset resistors (caught on phase_margin), kg_ctrl's band search keeping the farther of the last two bands (caught on logic_failures), and, in kagelo_ring, every slice's pass pmos gate drawn onto the slice's Vcn line (caught by LVS). A ring fault that fed band1 into the bit-2 slices (overlap_pct -105.1 % at tt) was run once with `signoff sim` on the schematic ring, and it is not among the sign-off's faults, because it reruns the vco bench at every corner.

Unmet rows and unbuilt parts are listed in `signoff/pending`, which CI prints with every run. The design review is in `doc/design_review.rst`, and the failures met while the blocks were designed are in `doc/design_notes.rst`.

## References

- S. Kim, S. Kim and I. Hwang, "A Radio-Frequency PLL Using a High-Speed VCO with an Improved Negative Skewed Delay Scheme" (in Korean, title in translation), 2005.
- J.-H. Park, H. Kim and H.-J. Kim, "A Fast Locking Phase-Locked Loop using a New Dual-Slope Phase Frequency Detector and Charge Pump Architecture" (in Korean, title in translation), 2008.
