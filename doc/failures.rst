Design failures
===============

Each entry gives what failed, its cause and the fix now in the design.

Input mux
---------

Off reference branch fed 45 uA into REF
   With INP at VDD + 0.9 V the off 16 um PMOS of the reference branch conducted, and a 1 um middle
   shunt could not sink its current, so the middle node rose to 1.62 V. The shunts are now 8 um
   and the leakage into REF is under 20 nA at every corner (``benches/blocks/input_mux.sp``).

Settling at REF 0.65 V took 2.1 ns at slow_cold
   With the switch wells on VDD the PMOS carried about 0.4 V of reverse body bias, and near
   0.65 V it is the only device that conducts. Each well now sits on its outer node. The full-swing
   step still misses the 0.5 ns budget: the run of ``benches/blocks/input_mux.sp`` at slow_cold
   (``make crossings``, with the 17 fF well junctions) settles to 1 mV in 1.75 ns at REF 0.65 V
   and 1.04 ns at REF 0.75 V, and the 40 mV step of the delay case in 0.65 ns, also over the
   budget. The full-swing step only follows a change of SEL_REF, a clock cycle before it is used,
   and the delay rows hold with the small step (4.65 ns worst, slow_cold, REF 0.65 V).

The well junctions stopped the transient
   The switch wells were first drawn in as the kit's antenna diodes. Their internal node stopped
   the leakage, overshoot and function benches with a timestep too small as PADP and INP passed
   0 V. Each well is now its junction capacitance, 17 fF, which is what the kit's n-well
   diode ddnwpsub gives for a 6 um x 4 um well at 0 V in plain ngspice; the same run gives 7 pA of
   reverse leakage at 85 C and 1.32 V, so leaving the diode out moves no leakage figure.

Rail clamp and ESD network
--------------------------

Longer secondary NMOS leaked more
   A longer lv NMOS was tried to cut the leakage of MN1 and MN2, but at ff and 85 C a 0.35 um
   device leaked 16 nA/um against 2.8 nA/um at 0.13 um, because the halo implant raises the
   threshold at short length. MN1, MN2 and the clamp NMOS use the minimum length.

A leakage window past the end of the run read as zero
   ngspice returns 0 for an ``avg`` measure whose window lies outside the run, so a shortened run
   printed a false leakage of 0 nA. The leakage bench now stops with an error when the run ends
   before its last window.

Logic testbench
---------------

A search result was missed once
   The testbench changed the comparator model's delay while delayed updates were still pending,
   so an old value landed last. The model is now reloaded while reset is held.

Comparator
----------

The input pair dropped out of saturation at low supply
   At ff, 85 C, 1.08 V with low-resistance passives and REF 0.75 V the bias gave 13.6 uA and the
   tail 89 uA. The 6 um x 0.5 um mirror PMOS then needed 0.65 V of Vsg, so the pair drains sat at
   0.43 V, only 64 mV above the tail, and the output never switched within +-150 mV. The mirror
   is now 12 um x 0.25 um, the same gate area at a quarter of the overdrive squared. The run of
   ``benches/blocks/core_trip.sp`` at that crossing shows a step of 1.44 mV and a tail margin of
   0.26 V. The systematic offset moved to about -9 mV at typical and -15 mV at fast_hot, well
   inside the trim range, and the core delay at slow_cold and REF 0.65 V rose from 3.99 to 4.10 ns.
   With this mirror and the 17 fF well junctions of the mux, ``signoff run`` gives a whole-circuit
   delay at slow_cold of 4.43 ns at REF 0.70 V and 4.65 ns at REF 0.65 V, against 4.27 and 4.49 ns
   before.

