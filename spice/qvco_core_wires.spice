* Estimated loads of the wires between qvco_core and the blocks beside it,
* which are not drawn. The core's own wiring comes from its extraction.
* Tank nodes: about 100 um of metal 5 from the core's spine to the coil's
* port and the buffer's input, at 0.1 fF/um.
* trim_i and trim_q: the wire to the DAC is estimated inside trim_dac (20 fF).
.subckt qvco_core_wires vss i_p i_n q_p q_n trim_i trim_q
xwip i_p vss cparasitic c=10f
xwin i_n vss cparasitic c=10f
xwqp q_p vss cparasitic c=10f
xwqn q_n vss cparasitic c=10f
.ends qvco_core_wires
