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
   0.65 V it is the only device that conducts. Each well now sits on its outer node, which brought
   the full-swing settling to 1.08 ns. The well junctions to the substrate are drawn in as kit
   diodes. The full-swing step still misses the 0.5 ns budget at slow_cold. The 40 mV step of the
   delay case settles in 0.41 ns.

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
