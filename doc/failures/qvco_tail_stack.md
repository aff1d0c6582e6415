# QVCO tail stack does not fit at ss_cold

The plan put an NMOS tail under each complementary core. At ss_cold (ss, 1.14 V, -20 C) a 20 um NMOS
cross-coupled device needs 0.76 V of Vgs and a 40 um PMOS needs 1.06 V of Vsg to carry 1.5 mA each
(operating-point run of the two devices as diodes, kit models at ss and -20 C). Their sum is 1.82 V
before any tail, so the tail and the DC-coupled PMOS gates cannot both stay.

Fix: the tails are gone and the PMOS gates of each core are AC-coupled through cap_cmim and biased
through rppd from a diode replica inside qvco_core, which carries a copy of the 100 uA nb_core
reference. The core current follows the replica, the NMOS pair sits at its own Vgs, and the tank
common mode settles near 0.55 V at tt.

The operating points come from a two-diode deck run by hand, which is not kept in the project.
