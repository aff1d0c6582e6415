# Wide PMOS fingers raise the threshold

At the same current density an sg13_lv_pmos finger of 20 um needs 0.06 V more Vsg than one of
12 um or less, 32 um needs 0.16 V more and 64 um 0.25 V more; NMOS fingers show no such shift.
A mirror between a narrow reference and a wide output finger therefore misses its ratio.

Fix: PMOS fingers in bias_gen and the comparator are at most 10 um, as repeated instances. The
qvco_core PMOS pairs use 10 um fingers. The lo_buffer's 25 um active loads and the 14 um tuning
varactors were simulated as drawn, and their currents and capacitance are part of the bench
figures; the active loads get smaller fingers when the amplitude trim uses them.

The shifts come from hand operating-point runs at tt, which are not kept in the project.
