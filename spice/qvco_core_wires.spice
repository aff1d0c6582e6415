* Estimated wire loads of qvco_core's schematic, for the benches that hold the
* schematic and not the extracted core.
.subckt qvco_core_wires vss i_p i_n q_p q_n trim_i trim_q
xwip i_p vss cparasitic c=20f
xwin i_n vss cparasitic c=20f
xwqp q_p vss cparasitic c=20f
xwqn q_n vss cparasitic c=20f
xwti trim_i vss cparasitic c=10f
xwtq trim_q vss cparasitic c=10f
.ends qvco_core_wires
