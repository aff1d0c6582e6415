* Wiring of the drawn qvco_core, for runs that still simulate its schematic
* (signoff sim ... --schematic -D core_estimate=spice/qvco_core_estimate.spice).
* Each load is the net's wiring capacitance to vss in the extraction of commit
* 17dbaf3 (Magic, parasitics "c"). Its coupling to other nets is left out:
* taken to vss as well, it put the trim bench 110 to 120 MHz below the
* extracted core (doc/recorded_runs.md). The instance at the end reaches the
* core's inner nets as xcore.NET, so it serves the benches that hold the core
* as xcore at the top level (the chain holds it inside nuthatch_lo and is not
* served).
.subckt qvco_core_estimate vss i_p i_n q_p q_n cti_p cti_n ctq_p ctq_n
+ gci_p gci_n gcq_p gcq_n gpi_p gpi_n gpq_p gpq_n

* TANK
xtip i_p vss cparasitic c=32.2f
xtin i_n vss cparasitic c=36.5f
xtqp q_p vss cparasitic c=32.2f
xtqn q_n vss cparasitic c=36.6f

* CENTRE
xcip cti_p vss cparasitic c=7.1f
xcin cti_n vss cparasitic c=7.0f
xcqp ctq_p vss cparasitic c=7.0f
xcqn ctq_n vss cparasitic c=7.3f

* COUPLING GATES
xgip gci_p vss cparasitic c=5.3f
xgin gci_n vss cparasitic c=5.1f
xgqp gcq_p vss cparasitic c=5.0f
xgqn gcq_n vss cparasitic c=5.5f

* PMOS GATES
xpip gpi_p vss cparasitic c=10.2f
xpin gpi_n vss cparasitic c=10.5f
xpqp gpq_p vss cparasitic c=10.2f
xpqn gpq_n vss cparasitic c=9.2f
.ends qvco_core_estimate

xcore_estimate 0 i_p i_n q_p q_n xcore.cti_p xcore.cti_n xcore.ctq_p xcore.ctq_n
+ xcore.gci_p xcore.gci_n xcore.gcq_p xcore.gcq_n xcore.gpi_p xcore.gpi_n xcore.gpq_p xcore.gpq_n
+ qvco_core_estimate
