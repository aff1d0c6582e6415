# Co-simulated decks cost a third more with the gear method

The CI run of commit 0979df6 took 96 minutes against the 60 that CI must end within (design
note "CPU time per bench" in doc/cpu_time.rst). Its two longest decks, chain and chain_recal, are
the only ones that co-simulate sar_cal through d_cosim, and they cost about 3 s of CPU per
simulated ns at tt, against about 1.5 to 2 s for the trim and tune decks, which hold the same core,
DAC, buffers and detector.

## What was run

Scratch copies of the CI run folders of commit 0979df6 (the same netlists and decks, with the
record cut short and `rusage all` added), one ngspice process each, on this machine, at tt. Not
kept; the counts are ngspice's own.

| Deck, record | Method | Time points | Rejected | CPU |
|---|---|---|---|---|
| chain, 60 ns | gear | 19,642 | 3,200 | 183 s |
| chain, 60 ns, SAR bridges and d_cosim replaced by fixed sources (code 32) | gear | 13,805 | 0 | 121 s |
| chain, 100 ns | gear | 35,530 | 6,924 | 326 s |
| chain, 100 ns | trap | 25,082 | 1,327 | 246 s |
| tune, 45 ns | gear | 10,355 | 0 | 76 s |
| tune, 45 ns, plus one adc_bridge on a fixed 1.2 V node into one dac_bridge or d_inverter | gear | 13,583 | 1,882 | 95 to 99 s |
| the same | trap | 10,740 | 233 | 65 s |

What did not change the chain's count of rejected points: trtol 14 or 20 (the same points to the
last one, so the local truncation error does not set them), itl4 = 40, gmin, abstol and vntol,
maxord = 3, the bridges' delays and rise times, d_cosim's delay, queue_size and irreversible,
holding the SAR's clock, holding or disconnecting each bridge input, removing the select or the
code bridges alone, and stopping the tank noise after start-up (its 100 ps breakpoints).

## Cause

With any event-driven XSPICE instance in the deck, even one whose input never moves, ngspice's
gear integration rejects about one time point in six, and the steps that follow a rejection
restart small. In the chain the rejections start about 25 ns into the run (en rises at 10 ns) and
go on at an even rate, with or without the SAR's clock, so the decks pay for them all along the
record, not at the logic's events. The ngspice source was not traced to the line that does it; what is
shown is the effect and that the trapezoidal method mostly avoids it. The benches without
co-simulation (tune, trim, calmodel's core run, startup, dac_step) have no rejected points, and
their steps are set by the 5 ps maximum step and the noise breakpoints, so the method makes no
difference to them (tune at 45 ns: the same 13,805 points with trap as with gear).

A larger maximum step is no way out for any bench: gear at 7 and 10 ps moved the trim deck's
frequency from 5.331 to 5.296 and 5.258 GHz and its code-0 phase by up to 0.8 degree (tt and
ss_hot, scratch runs of the CI folders).

## Fix

The two co-simulated CI decks, chain and chain_recal, integrate with the trapezoidal method at the
same 5 ps step (`.options method=trap reltol=1e-3`); the recorded co-simulated decks chain_long
and chain_ramp follow. The other benches keep gear, as the kit notes advise against the
'timestep too small' stops of SG13G2 MOS runs. The runs in doc/cpu_time.rst, "Integration
method of the co-simulated decks", put trap at 5 ps within 0.006 degree of a gear 2.5 ps
reference at tt, ss_hot and ff_hot (chain) and at tt (chain_recal), where gear at 5 ps had landed
one code away at ss_hot and read the recalibration at tt 0.44 degree low. Each deck took 17
to 19 minutes a corner there, eight runs side by side on the 8 cores.
