Design notes
============

Each entry is a failure met while the converter was brought up, with its cause
and the fix that went in.

Comparator
----------

Preamplifier tail out of headroom
   The first pair (4/0.25 um lvt) needed about 0.66 V of gate drive at 20 uA,
   which left the tail 0.14 V and a negative Vds - Vdsat (-38 mV at tt). The
   pair was widened to 24/0.18 um for weak inversion and the tail mirror made
   60/1 um.

Preamplifier gain under 5 at ff_hot
   With a 0.15 um pair and 2:1 cross-coupled loads the gain was 4.8 at ff_hot.
   The load ratio was raised to 3:2 and the pair length to 0.18 um, which gives
   7.9 to 9.9 over the corners.

Latch repeated its last decision at ff_hot
   The StrongARM nodes drove a NAND SR latch directly, whose input capacitance
   depends on the stored state, so the load favoured the previous decision.
   Inverters now buffer the StrongARM into a NOR SR latch, which loads both
   sides equally in reset.

Power-down leakage of the latch logic
   Minimum-length pfet_01v8 in the SR logic leaked about 170 nA at ff_hot. They
   were changed to pfet_01v8_hvt, as the standard cells use, and the current
   fell to 0.54 nA.

Equalizer residual
   With 1 um equalizing switches the fully steered preamplifier left 135 mV
   across its outputs while tracking. The switches were widened to 6 um, which
   leaves 15 to 25 mV.

Array and converter
-------------------

Bit weights read from top-plate steps
   The first cdac_dnl deck toggled each bit from mid code and read the top-plate
   step, with the sampling switches and the preamplifier on the top plates. The
   first section came out 2.7 % heavy against the later ones and no sample met
   the DNL limit. The top plates moved by up to 0.75 V, and the voltage-dependent
   capacitance of the switch junctions and the preamplifier's gates made large
   steps larger. Every decision of a conversion is taken with both top plates at
   the common mode, where that capacitance holds a fixed charge, so the deck now
   reads the charge that each bit moves into top plates held at 0.8 V. The step
   method stays in the full_scale deck, where the large-signal gain is wanted.
