* The extracted qvco_core carries its own wiring, so runs of it add no estimate
* (spice/qvco_core_estimate.spice serves schematic runs).
