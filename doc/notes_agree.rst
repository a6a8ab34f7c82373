Loop bench
----------

Transistor run started off the transistor ring's lock
   model_agreement read 27.53, 19.49 and 10.27 % at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C (signoff sim of the loop bench on commit 8c97c5e). The transistor run starts at the settling run's lock, which the model oscillator sets from the ring table read 60 ns after the ring's enable. In the transistor run the ring's period at that Vcn was 2.68 ps a reference cycle short (tt_1v80_27C, from the periods between divided edges against the mean Vcn over each, 8.17 ps/mV for the transistor loop and 8.20 ps/mV for the model's), so the transistor ring ran about 0.11 MHz fast, the same as 0.33 mV of Vcn. The transistor loop therefore took a frequency step as well as the phase step and its Vcn came back about 0.3 mV below its start, which the model run, started in lock on its table, did not do. A transistor trial with vcn held read the ring at 800.14 to 800.15 MHz from 50 ns on against 800.01 MHz from the table at the same Vcn, and the divider running slows it by about 0.04 MHz. The loop bench now reads the ring's frequency and mean Vcn in its own transistor trial, between the divider's release and the first divided edge, and moves the model's row of that band to pass through that point (+0.127, +0.058 and +0.089 MHz at the three corners on commit 4dbcdd8). Rerunning the model deck of the release run with only that shift gave 13.2 % at tt_1v80_27C.

Model detector with 25 ps steps
   The model's detector sees each clock edge at the first time point after it, through its input bridges. With the loop bench's 25 ps maximum step the model's pump passed about 10 % less charge for each ps of phase offset than its shape (a kg_pfd_model and kg_cplf_model block deck at offsets of -100 to +100 ps gave 34.2 uA a second of offset with 1 ps steps and a kink of 5 ps near +40 ps with 10 ps steps, tt_1v80_27C), and a fit of the model run's charge a cycle against its phase error read 30.4 uA against the 34.2 uA of its shape. The model run now steps at 2.5 ps at most. Its Vcn samples moved by up to 0.15 mV against the run at 25 ps, and the model run costs about 15 CPU seconds for both steps.

Detector balance with the loop's clocks
   The model run took its step from the settling run's mean phase error over its last 17 cycles, -8.3 ps at tt_1v80_27C, but the settling run was still drifting (-9.2 to -7.3 ps) towards about -5.5 ps, and the settling run's divided clock comes from the model oscillator. A fit of the transistor run's charge a cycle (C1 and C2 from the filter measurement) against its phase error gave no net charge at +1.6 ps. kg_pfd driving kg_cp into a held output balanced at +6.4 ps with both clocks through a kit inverter (the model fit's detector run) and at +0.5 to +1.8 ps with the reference through the loop bench's two inverters and the divided clock from kg_div through kg_obuf (block deck of five offsets, tt_1v80_27C), because kg_div's slower edge moves kg_pfd's switching against the edge's mid-point. The loop bench's detector gain run now takes the reference through the loop's inverters and 10 fF and replays one recorded period of kg_div's output from the bench's divider run, whose load is now that of the loop (20 fF beside kg_pfd), and reads the offsets at kg_pfd's pins. The model's pump passes the measured charge at both offsets, q = G(t - t0): G sets the width-following current as before, and the difference at the two offsets goes to the side that it favours as a prompt fixed charge. The balance read 0.6, -13.3 and -2.9 ps at the three corners (commit 4dbcdd8), and the model run's first error is placed as far from its own balance as the transistor run's is from the measured one. With the divider run loaded by 10 fF the balance read 9.2 ps at tt_1v80_27C.

Vcn step when the hold opened
   The step run now holds vcn at C1's voltage through an ideal switch while the ring starts, in place of the preview run and the 180 ns release (the preset holds vcn in the product). When the hold opened with the reference gate, 5 ns before the first reference edge, the first Vcn sample sat 0.3 mV (tt_1v80_27C) and 0.4 mV (ss_1v71_m40C) below C1 and came back through R with about 14 ns within the compared cycles, and agree_pct read 35.21, 39.0 and 14.7 % (attempt 6 below). The hold now opens at 60 ns and the divider is released at 80 ns. At ss_1v71_m40C vcn dropped 0.56 mV when the hold opened and was back within 0.1 mV after 30 ns.

Recorded attempts at model_agreement after the pump's steering change
   Loop bench, agree_pct at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C (signoff sim, one corner a run, three at once):
   5. Release (commit 8c97c5e): 27.53, 19.49, 10.27 %.
   6. Ring read in the trial, 2.5 ps model steps, detector balance with the loop's clocks (divider run loaded by 10 fF), hold opening with the reference gate (working tree before commit 4dbcdd8): 35.21, 39.0, 14.7 %.
   7. As 6 with the hold opening at 60 ns and the divider run loaded as the loop (commit 4dbcdd8): 11.79, 11.19, 8.10 %; agree_errors_pct 7.05, 6.92, 6.67 %.
   8. As 7 with the CPU changes below (commit 0a14b33): 9.50, 12.43, 6.44 %; agree_errors_pct 6.65, 4.74, 5.89 %. The transistor run locked at the three corners, with spur_dbc -61.29, -66.43 and -56.10, power_mw 6.973, 5.761 and 8.283, duty_pct 49.17, 48.87 and 49.49, and settle_us 0.80, 0.90 and 0.84.
   model_agreement is met at the three corners and has left the pending list.

Opposite step
   The loop bench also prints agree_opposite_pct, the same comparison for the ten cycles after the reference is moved 100 ps later on the eleventh edge of the same transistor and model runs, each from its own first sample there; it gates nothing. It read 21.22, 14.07 and 20.39 % in attempt 7 and 18.69, 12.65 and 19.95 % in attempt 8. The largest difference is the first sample after the step: at tt_1v80_27C the model's Vcn moved 1.300 mV against the transistor loop's 1.045 mV for a step of -124.4 against -118.7 ps, and 1.306 against 1.189 mV for the +101.2 ps step. kg_pfd and kg_cp pass less charge for each ps of offset far from the balance than near it (34 uA a second of offset within 40 ps, 28 to 31 uA between 40 and 100 ps, block deck at tt_1v80_27C, the down side the weaker), and the model's pump takes the gain near lock. A pump model whose charge follows the measured curve out to 100 ps would close most of that difference; it was not built.

Loop bench CPU with the opposite step
   The release's loop bench took about 11.5 CPU minutes a corner, 6.6 of them in the transistor parts at tt_1v80_27C (a 61 ns preview, a 206 ns trial and a 400 ns run, 35, 130 and 231 s). The step run now holds vcn while the ring starts, so the preview is gone and the trial runs 106 ns, and the run covers 21 cycles (540 ns) for both steps. The settling run has 80 cycles instead of 96, the detector gain run two cycles instead of three, and the replayed divided clock keeps only the points that straight lines need within 2 mV (the replay with every recorded point cost 101 s at ss_1v71_m40C against 22 s). Parts in CPU minutes, signoff sim of the loop bench on commit 0a14b33, three corners at once (tt, ss, ff) and tt_1v80_27C alone:

   ============  ====  ====  ====  ========
   part          tt    ss    ff    tt alone
   ============  ====  ====  ====  ========
   ring          2.71  2.61  2.56  2.22
   divider       0.15  0.15  0.16  0.16
   filter        0.17  0.17  0.13  0.16
   pump          1.07  0.75  0.75  0.71
   settling      1.44  1.53  1.32  1.23
   transistor    5.56  5.53  6.46  8.04
   model         0.21  0.23  0.22  0.22
   total         11.3  11.0  11.6  12.7
   ============  ====  ====  ====  ========

   The same decks took very different CPU times from run to run on this shared machine: the ring decks that did not change took 130 s at tt_1v80_27C in the release run and 182 s in the three-corner run above, and the 540 ns transistor run took 265 s in one run and 417 s in the other with the same figures. Scaled to the release run's conditions by the unchanged decks, the bench costs about 8.1 minutes a corner, and from the lengths of the runs about 10.4, of which the opposite step's ten cycles are about 2.1. The aim of 9 minutes a corner with the opposite step is not shown to be met. Further cuts not tried: the hold opening at 40 ns and the release at 60 ns (the held ring was within 0.05 MHz of its final frequency 50 ns after the enable at the three corners, but vcn needed about 30 ns to come back after the hold opened at ss_1v71_m40C), and the lock voltage from two ring points instead of three.
