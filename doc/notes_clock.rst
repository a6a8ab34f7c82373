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

Swapped strobe set rails within the duty row at the slow corner
   The deliberate test bug that draws kg_strobe's set interpolator rails the wrong way round (three units on p2, one on p4) was run on the strobe_alone bench in a patched copy. The strobe's duty read 53.86, 51.80 and 54.84 % at tt_1v80_27C, ss_1v71_m40C and ff_1v89_105C, against 50.30, 48.33 and 50.95 % without it. At ss_1v71_m40C the clean cell sits 1.7 points above the row's lower limit, and the bug's shift of 3.5 points leaves the duty inside 48 to 52 %. The strobe bench with the same patch at ss_1v71_m40C read the strobe's duty at 51.54 to 51.96 %, inside strobe_duty_high as well, and only strobe_phase caught it there (9.56 deg against 5.4). The fault therefore stays aimed at strobe_duty_high on the strobe bench, which it fails at tt_1v80_27C, and the strobe_alone bench does not catch it at every corner (signoff sim of strobe_alone at each corner and of the strobe bench at ss_1v71_m40C in a patched copy of commit 8c97c5e with the benches added).
