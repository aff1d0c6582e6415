# Coupling varactors with diffusion on the centre node

In the second build each coupling path was two groups of four NMOS varactors in series, with
their gates on the tank node and the coupling gate and their sources and drains on the centre
node, where the DAC's trim voltage comes in. The drawn core lost its trim when hot: the core
bench on the extracted core spanned 0.025 degree at ss_hot, and the chain with the extracted
core railed at code 63 at both hot corners.

## Cause

Magic writes a shared source net's whole area on one device and as = 0, ps = 0 on the others,
and the kit's sg13_lv subcircuits read as = 0 as "not given" and compute a default source
junction. Seven of the eight varactors on each centre node got a second junction, 35% more
junction capacitance on the node that sets the trim (design note "Extracted varactors get a
second junction area"). Any arrangement with diffusion on the centre node keeps that
sensitivity, extracted or not, because the node's junction moves with the corner and the
temperature.

## Fix

The varactors are now sg13_lv PMOS with the gate on the centre node and drain, source and
n-well on the outer node (the tank node on one side, the coupling gate on the other). The
centre node carries only gates, and each varactor's junction is shorted by its own well tie,
so a default junction area written by the extraction sits between two terminals of one net and
costs nothing.

The sense of the trim stays as it was. A lower centre voltage raises the PMOS varactor's
source-gate voltage and its capacitance, as a lower centre voltage did for the NMOS varactors
with their sources on the centre node, so the phase still rises with trim_i and the DAC keeps
trim_i = tap(code), trim_q = tap(64 - code). The window moves down by about 0.12 V, to
0.086 to 0.348 V at 1.2 V, where the NMOS selection switches have at least 0.30 V of overdrive at
every corner (dac bench).

Window derivation, schematic core bench in band 3 with one trim input stepped from 0 to 0.5 V
and the other held at 0.2 V (scratch deck, `signoff sim` at each corner, not kept):

| Corner | Phase at 0 V | at 0.5 V | Half-way point | Tank common mode | Coupling-gate level |
|---|---|---|---|---|---|
| tt | 83.9 deg | 100.0 deg | 0.233 V | 0.529 V | 0.609 V |
| ss_cold | 84.2 deg | 96.9 deg | 0.210 V | 0.520 V | 0.689 V |
| ss_hot | 85.9 deg | 96.9 deg | 0.235 V | 0.520 V | 0.623 V |
| ff_hot | 84.8 deg | 100.7 deg | 0.256 V | 0.547 V | 0.513 V |

The half-way point, where the varactors cross their threshold, moves by 46 mV over the corners,
and the divider of vdd that sets the window follows the supply in the same sense (5% lower at
ss, 5% higher at ff). A window taken from a replica of the varactor bias would move less than
the window is wide, and was not built. What differs between corners is the height of the curve,
16 degrees at tt against 11 at ss_hot, so no placement of a fixed-width window gives the same
span everywhere. The width was therefore set on the extracted core, in the core bench (band 2,
vtune 0, `signoff sim signoff/qvco_core.toml core` at the four corners):

| Window at 1.2 V | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.050 to 0.385 V | ±15.1 | ±13.7 | ±11.3 | ±12.6 |
| 0.075 to 0.360 V | ±13.6 | ±12.4 | ±10.1 | ±11.3 |
| 0.083 to 0.351 V | ±13.1 | ±11.9 | ±9.7 | ±10.8 |

The last step, to 0.086 to 0.348 V, took about 2% more off every span: ±12.85 at tt, ±11.73 at
ss_cold, ±9.48 at ss_hot and ±10.63 at ff_hot in the CI run of commit 0979df6, where the same
core's error at code 32 without skew is at most 0.21 degree (core_mid_error). The spread of 1.35 to 1 between tt and ss_hot is what is left, against
1.9 to 1 for the second build.

The coupling path's lead stays far from the point where the strength term of the trim stops
helping (design note "Trim range collapses when hot"). The coupling gate leads the tank node
that drives it by 22 to 25 degrees at mid code, and the injected current lags the tank voltage
it enters by 65 to 68 degrees, at all four corners (same scratch runs, sine fits at 5.2 GHz).

## Centre node and DAC output at ss_hot

Scratch copy of the dac_step bench (code 32 to 48 to 40, band 2) saving the centre nodes, at
ss_hot, on the circuit of commit 8645287 and on the new schematic. The centre node's mean over
48 whole cycles equals the DAC output within 0.2 mV in both: no DC current flows into it once
settled.

| Circuit | cti_p over a cycle | DAC settling (dac_settling) |
|---|---|---|
| NMOS varactors, sources on the centre (8645287) | 0.237 to 0.597 V about 0.399 V | 9.27 ns |
| PMOS varactors, gates on the centre | -0.006 to 0.591 V about 0.282 V | 15.5 ns |

The new centre node swings further, because it now holds only gate capacitance, and settling got
slower. After a 16-code step the DAC output reaches 0.8 LSB of its final value in 5 ns and then
creeps in with a time constant near 7 ns. That tail has the time constant of the string's upper
end (RTOP in parallel with the rest of the string, on the 3.7 pF of CHI) and the size of the
charge that the step puts on the two centre nodes (about 0.5 pF of inverted gate) shared between
CHI and CLO. dac_settling stays in `signoff/pending` (11.7 to 14.0 ns on the extracted core in
the CI run of commit 0979df6). detector_settling, read 30 ns after the move, is at most 0.12 code
in that run.
