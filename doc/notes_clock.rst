Clock cells alone
-----------------

The edge_alone and strobe_alone benches run kg_edge and kg_strobe each alone on a held supply at the corner's vreg, into 100 fF. Seven pulse sources drive the ring nodes through 1 kOhm, a seventh of a period apart at 800 MHz, with the extracted ring's swing and 20 to 80 % edges at the corner, and each node carries two input loads of kg_obuf's size as in kg_vco. The other cell's set and reset edges drive the stop inputs the same way, timed as in the oscillator. The supply and the ring's figures were read from the reg bench and from the strobe bench's lock-point run with the ring nodes written out (signoff sim at each corner, commit 8c97c5e):

.. list-table::
   :header-rows: 1

   * - Corner
     - vreg (V)
     - Ring node swing (V)
     - Ring node rise, fall (ps)
   * - tt_1v80_27C
     - 1.594
     - 0.079 to 1.312
     - 211.8, 112.5
   * - ss_1v71_m40C
     - 1.515
     - 0.023 to 1.314
     - 210.9, 100.9
   * - ff_1v89_105C
     - 1.673
     - 0.160 to 1.283
     - 210.7, 128.5

Both cells hold the duty rows alone on nominal devices (signoff sim of edge_alone and strobe_alone at each corner, commit 31cf13e), close to the lock-point run of the strobe bench with the ring nodes written out, which read clk_out at 49.19, 48.90 and 49.46 % and the strobe at 50.62, 48.31 and 51.23 % at the same level of half vdd:

.. list-table::
   :header-rows: 1

   * - Corner
     - clk_out duty alone (%)
     - strobe duty alone (%)
     - CPU time a bench (s)
   * - tt_1v80_27C
     - 49.23
     - 50.30
     - 3.0 to 3.1
   * - ss_1v71_m40C
     - 49.45
     - 48.33
     - 2.9 to 3.2
   * - ff_1v89_105C
     - 49.55
     - 50.95
     - 3.0 to 4.6

Swapped strobe set rails within the duty row at the slow corner
   The deliberate test bug that draws kg_strobe's set interpolator rails the wrong way round (three units on p2, one on p4) was run on the strobe_alone bench in a patched copy of commit 31cf13e. The strobe's duty read 53.86, 51.79 and 54.84 % at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C, against 50.30, 48.33 and 50.95 % without it. At ss_1v71_m40C the clean cell reads 3.67 points below the row's upper limit, and the bug raises the duty by 3.46 points. The strobe bench with the same patch (commit 8c97c5e's cells and bench) read strobe_duty_high at 54.09, 51.96 and 54.88 %, so it misses the bug at ss_1v71_m40C too, where only strobe_phase caught it (9.56 deg against 5.4). The fault is now aimed at strobe_alone_duty, which it fails at tt_1v80_27C and ff_1v89_105C as strobe_duty_high did, and its copy reruns a bench of about 3 CPU seconds a corner instead of the strobe bench's 100 to 115. Neither row reads the bug at ss_1v71_m40C.
