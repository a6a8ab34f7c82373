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

Leaf cells are xschem schematics in `cells/` (kg_ring's is written by `cells/kg_ring.py` from its size table). The divider chain (`kg_div`), the oscillator group (`kg_vco`) and the analog top (`kg_pll`) are SPICE in `spice/`. kg_ctrl is in `rtl/`. The loop model in `model/` (Verilog-A oscillator with an f(band, Vcn) table, Verilog-A pump and filter, XSPICE detector and divider) is fitted at each corner by `kagelo/model.py` from block runs of the netlists.

## Results

The limits are the specification's. Corners are tt_1v80_27C (tt), ss_1v71_m40C (ss) and ff_1v89_105C (ff). The figures come from the clean-clone CI run of this release (`signoff run signoff/kagelo.toml` inside `.ci/run`, on this 8-core machine). Schematic means transistors with junction areas and estimated wire loads. Model means the behavioural loop fitted at the corner.

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| range_low, band 0 at Vcn 0.5 V | ≤ 550 MHz | 353.9 | 248.4 | 481.7 | schematic | vco bench |
| range_high, band 15 at Vcn 1.2 V | ≥ 800 MHz | 1812.6 | 1404.8 | 2186.7 | schematic | vco bench |
| band_overlap | ≥ 10 % | 44.3 | 49.0 | 38.1 | schematic | vco bench |
| tuning_slope (the project's own row), smallest slope over every band | > 0 MHz/V | 139.7 | 117.0 | 191.8 | schematic | vco bench |
| loop_bandwidth | 1.5 to 4.5 MHz | 2.69 | 2.00 | 2.26 | model | model bench |
| phase_margin | ≥ 55° | 67.5 | 68.0 | 64.2 | model | model bench |
| static_phase_error, worst of 10 samples | ≤ 150 ps | 105.9 | 95.7 | 92.4 | schematic | pfdcp bench, 10 mismatch samples |
| lock_typical, lock_corners | locked | yes | no (unmet) | yes | schematic and model | loop bench, two runs |
| reference_spur | ≤ -35 dBc | -49.01 | no figure | -51.89 | schematic | loop bench, transistor run |
| power at 800 MHz | ≤ 9 mW | 3.43 | | | schematic | loop bench, transistor run |
| duty_cycle (stretch, unmet) | 48 to 52 % | 38.8 | 31.6 | 40.8 | schematic | loop bench, transistor run |
| model_agreement (unmet) | ≤ 20 % | 63.3 | 52.2 | 87.7 | model and schematic | loop bench, model run against transistor run |
| standby_current | ≤ 20 µA | 3.76 | | | schematic | standby bench |
| relock_time | ≤ 2 µs | 1.07 | 1.19 | 1.15 | model with kg_ctrl | wake bench |
| cold_start (stretch) | ≤ 20 µs | 7.95 | 8.07 | 8.03 | model with kg_ctrl | wake bench |
| logic_failures, logic_cases, logic_reset | 0, ≥ 5, 0 | 0, 12, 0 | | | kg_ctrl in Icarus and around the model | logic bench |
| random_jitter | ≤ 15 ps rms | | not built | | model estimate | noise bench, not built |
| flow slack and violations | ≥ 0 ns, 0 | not built | | | | flow bench, not built |

An earlier run of the whole sign-off on this machine stopped in two places at ss, and the benches were changed before the CI run: the vco bench held five cycles before each ramp, too few in one band once the ring had started, and now holds eight, and the loop bench's settling run, still moving from -105 to -76 ps over its last 16 cycles, was lengthened from 80 to 96 reference cycles. In the CI run the settling run at ss locks (last 16 phase errors -76 to -72 ps), but the ten transistor cycles started from its C1 drift from +105 to -250 ps, about 50 ps a cycle at the end, so the transistor ring runs about 0.3 % slower than the model's table at that Vcn. locked is therefore 0 at ss, and the bench gives no spur there. The whole transistor loop at ss (below) does converge, to -81.5 ps, so the miss lies in how the transistor run is started, and it stays on the pending list.

Other figures of the same runs:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| band chosen for 800 MHz, lock voltage (V) | 4, 0.784 | 7, 0.877 | 2, 0.765 | model bench |
| Icp up and down (µA), R (kΩ) | 25.5, 25.8, 15.97 | 24.1, 24.8, 17.48 | 26.7, 26.8, 14.40 | model bench |
| C2 with the Vcn parasitics (pF), generator pole (MHz) | 0.677, 1224 | 0.755, 1824 | 0.604, 1372 | model bench |
| Kvco at the lock voltage (MHz/V), Icp·R·Kvco over its design value | 462, 1.18 | 338, 0.90 | 402, 0.97 | model bench |
| loop analysis with the Tref/2 detector delay: bandwidth (MHz), margin (deg) | 2.93, 63.2 | 2.16, 64.5 | 2.41, 60.6 | model bench |
| band 0 and band 15 at the preset voltage (MHz), preset voltage from kg_lf (V) | 435, 1586, 0.850 | 305, 1198, 0.806 | 578, 1946, 0.856 | vco bench |
| supply pushing at 800 MHz (MHz/V), kg_vco power at 800 MHz (mW) | 528, 2.92 | 980, 2.78 | 332, 3.29 | vco bench |
| fundamental mode from standby, from a held start and after a band change, every band | yes | yes | yes | vco bench |
| divider correct up to (MHz), margin over the highest frequency reached | 2379, 50 % | 1798, 50 % | 2919, 50 % | vco bench (a lower bound: bisected twice above) |
| settling time from the 2 ns start to ±100 ps (µs) | 1.16 | 1.32 | 1.00 | loop bench, settling run |
| kg_pll wake on transistors: bias ready (ns), preset error against the lock voltage (mV), Vcn peak after the pump starts (V) | 27.6, +63.8, 0.850 | 31.2, -72.7, 0.819 | 24.3, +87.2, 0.855 | wake bench, transistor run |

Every one of the ten transistor cycles of the loop bench at tt and ff held 16 output cycles, and the phase error fell towards the settling run's value. The model's agreement misses because after each edge the transistor pump holds Vcn 3 to 4 mV above C1 for about 10 ns (2 to 3 fC a cycle), which the model's pump and filter lack, while the phase errors of the two runs fall at nearly the same rate. Moving the ring's start by half a period moved agree_pct by 0.4 points (a second loop bench run at tt with the ring's start moved). The tt lock transient of the loop bench is `doc/img/lock.png`, and the tt tuning curves are `doc/img/tuning.png`.

### The whole transistor loop

`make loop-full` runs the whole loop on transistors at the three corners, one thread each. Its results are recorded here with their run.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | yes | no, still settling | yes |
| last 16 phase errors (ps) | -77.1 to -72.3 | -104.8 to -81.5 | -52.5 to -59.0 |
| settling time to ±100 ps (µs) | 1.10 | 1.32 | 0.98 |
| spur (dBc), power (mW), duty (%) | -44.35, 3.43, 38.8 | no spur, 3.18, 31.6 | -48.00, 3.85, 40.8 |
| CPU (min, one thread, three corners at once beside the sign-off run) | 43.4 | 41.4 | 44.1 |

These runs used 80 reference cycles (1.6 µs), before the settling length became 96 cycles. Every one of the last 16 cycles held 16 output cycles at every corner. At ss the phase error was still falling through -105 ps at the start of the last 16 cycles, so that corner missed the 100 ps window by time, not by count.

## CPU time and CI

CPU minutes a corner, one thread, from the clean-clone CI run, in which `signoff run` used every core of the 8-core machine (an ngspice run's CPU time grows with the load on the machine):

| Bench | tt | ss | ff | Source of the figure |
|---|---|---|---|---|
| vco | 7.0 to 7.3 | 7.0 to 7.3 | 7.0 to 7.3 | measured one corner at a time while the ring was designed; the bench prints no CPU time |
| pfdcp (10 samples) | not timed | not timed | not timed | |
| model | 3.7 | 3.1 | 3.5 | cpu_s of the model bench |
| wake | 7.2 | 6.5 | 7.0 | cpu_s of the wake bench |
| loop | 16.0 | 15.7 | 15.6 | cpu_s of the loop bench |
| standby, logic | under 3 together | | | |

On this 8-core machine, from a clean clone with an empty HOME and the shared documents beside it, `.ci/run` took 1753 s (29.2 minutes) of wall time and `make check` 162 CPU minutes (9474 s user, 228 s system), nearly all of it in `signoff run`, against the 100 CPU minutes allowed. The spec checks took 1336 s and the three faults 307 s of wall time, and the run ended SIGNOFF OPEN. The CPU budget is missed and stands on the pending list, and CI was not timed on 2 cores, where it would need about 80 minutes at this CPU time.

## How the design departs from the plan

kg_bias no longer holds a beta multiplier. Its core sets I = Vgs/R, with a weakly inverted NMOS of 40/1 µm and three units of the filter's resistor, so that the pump current does not follow the beta multiplier's 1/(µR²) spread against a ring whose gain changes little over the corners. The core mirror is pfet_01v8_lvt, because a regular PMOS diode leaves the follower no headroom at ss_1v71_m40C. This change has not been through the plan's review yet and stands on the pending list.

The pass NMOS of the ring is the native nfet_03v3_nvt, because nfet_01v8 is off below about 0.75 V at the slow corner and the bottom of the window did not tune.

The settling run of the loop bench uses the model's oscillator dividing its own phase, not kg_vco_model driving kg_div_model, because that pair cost about 7.5 CPU minutes at tt against about 4 (`benches/loop.py --blocks` keeps the pair).

kg_ctrl opens ref_en on the falling edge of the reference, half a cycle after it releases the divider and the detector, because kg_pfd latched up when its gate opened while the reference was high with more than about 150 ps of skew between the two outputs.

kg_div23 has a reset port (rst) after the plan's ports, because the divider must be held and released on a reference edge.

## Running it

The design needs these tools on the PATH: ngspice 45 with OpenVAF and its XSPICE code models (d_cosim with Icarus), Icarus Verilog, Yosys with read_slang, xschem, make, Python 3 with venv, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` runs every bench at the three corners and judges each figure against the locked limits in `signoff/kagelo.limits.toml` and the project's own rows in `signoff/kagelo.toml`. Its last line is SIGNOFF PASS, SIGNOFF OPEN (every failure is on `signoff/pending`) or SIGNOFF FAIL, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | the Python packages in `build/venv`, the netlists of the schematics and the Verilog-A models |
| `make rtl` | kg_ctrl through Yosys, which must infer no latch |
| `make loop` | the loop bench at tt_1v80_27C (`CORNER=` for another) |
| `make loop-full` | the whole transistor loop at the three corners |
| `make model-table` | the model bench at the three corners, then the loop-parameter table (`benches/loopgain.py`) |
| `make logic` | the logic bench |
| `make check` | the tests: `make rtl`, pytest on the measurement code, then `signoff run signoff/kagelo.toml` |

A bench run outside make needs `build/venv/bin` on the PATH, or runs as `signoff sim signoff/kagelo.toml BENCH --corner NAME`, whose configuration calls the project's Python.

`.ci/run` installs the Debian packages that the build uses, calls `make check`, and prints the pending list, the CPU time of `make check` and its own wall time. Its figures are given under CPU time and CI above.

`signoff run` plants three faults, each in a copy of the project: the head switch of kg_lf's preset divider gated from the buffered preset instead of its complement (caught on standby_current, 1048.7 µA at tt), kg_lf's filter resistor drawn at the width of the preset resistors (caught on phase_margin at every corner), and kg_ctrl's band search keeping the farther of the last two bands (caught on logic_failures). A ring fault that fed band1 into the bit-2 slices (overlap_pct -105.1 % at tt) was run once with `signoff sim`, and it is not among the sign-off's faults, because it reruns the vco bench at every corner, about 24 CPU minutes.

Unmet rows and unbuilt parts are listed in `signoff/pending`, which CI prints with every run. The design review of the plan is in `doc/design_review.rst`, and the failures met while the blocks were designed are in `doc/design_notes.rst`.

## References

- S. Kim, S. Kim and I. Hwang, "A Radio-Frequency PLL Using a High-Speed VCO with an Improved Negative Skewed Delay Scheme" (in Korean, title in translation), 2005.
- J.-H. Park, H. Kim and H.-J. Kim, "A Fast Locking Phase-Locked Loop using a New Dual-Slope Phase Frequency Detector and Charge Pump Architecture" (in Korean, title in translation), 2008.
