# Summer bench: operating points fail at rc_slow

At the rc_slow crossing (mos ff, res and cap wcs, hbt bcs, 2.5 V, 1.2 V, 27 C) the summer bench ran for 3,175 CPU s and printed almost nothing. Its first operating point converged only by source stepping (outp = outn = 2.2945 V, vbn 0.628 V), and the gain sweep after it converged. The operating point after the gain sweep failed under every homotopy, the transient operating point stopped with 'timestep too small' on xdut.xqmp1, and every node went to NaN. Every later operating point of the deck then failed the same way, so the trim and tap figures read 0 or came from failed solutions. All figures here are from the schematic.

## What it is

The summer alone is not the problem. The error slicer on the outputs is. Short decks of the bench's first operating point at rc_slow, each with one part taken out, give:

| Deck, first operating point, rc_slow | Result | CPU s |
| --- | --- | --- |
| the bench as it is | source stepping | 9.6 |
| without the error slicer | dynamic gmin stepping | 1.4 |
| without the flop | source stepping | 10.8 |
| without the data latch and flop | fails (every homotopy) | 115 |
| without the h1 step summer | true gmin stepping | 6.3 |
| the summer alone | dynamic gmin stepping | 0.8 |
| the bench without rshunt | dynamic gmin stepping | 3.1 |
| the bench at tt | true gmin stepping | 6.5 |

Newton does not converge from ngspice's initial guess with 400 or 2000 iterations either, so it oscillates rather than crawls. With rshunt=1e12 the solution has both held latches of the loads (the error slicer's second latch and the flop) on their balanced point (ep = en = 2.350 V). Without rshunt the error slicer's latch resolves (ep = 2.201 V), outp moves by 1 uV, and dynamic gmin stepping finishes.

The outcome also depends on what ngspice solved before. The same operating point converged as the first analysis of the deck and failed after the gain sweep. After a `reset` it converged again, but a fresh operating point at trim code 33 failed under every homotopy, while a dc sweep from code 32 to 33 reached it (trim LSB 1.243 mV). Bench changes that should not matter move the failure around. With the code bits decoded by B sources from one source for each DAC (every bit voltage the same), rshunt removed and the codes reached by dc sweeps, the first operating point failed outright, although removing rshunt alone had made it easier. Nodesets did not help. Every node set to the source-stepped solution gave true gmin stepping, and the error slicer's nodes alone, or the latch outputs set to a decided state, made the operating point fail outright.

Two changes to copies of the error slicer, made only to find the cause, did not help either. A 10 Mohm resistor from each held latch's floating emitter node (sla, sdb) to ground left the first operating point on source stepping (6.5 CPU s), and ideal 170 ohm resistors in place of the replica's rppd loads (xrrp, xrrn, the only devices that warn of vmax during the iterations) made it fail outright (127 CPU s). So we have not found one node or loop to blame. The solve fails somewhere in the error slicer, and whether it fails depends on the numerical path.

At tt the bench was already close to the edge. In the crossed harness's tt run of the unchanged bench, all 59 operating points and sweep points failed Newton and dynamic gmin stepping. 42 converged by true gmin stepping and 17 by source stepping, none failed, and every figure matched the summer note's tt column (552 CPU s).

## Status

Open. No bench change is committed, because none of the forms tried converged at every operating point of the deck at rc_slow. The direction that worked in short decks is to reach each DAC code by a dc sweep from the balanced codes (trim 32, tap 0), so that each point starts from a neighbouring solution. That still needs one cold first point per sweep, which converges or not depending on the deck's history. A deck that reaches every DAC code in one dc sweep needs one cold point only. We tried it in a short deck at rc_slow, with the codes decoded by B sources from the sweep source, and its first point failed under every homotopy (118 CPU s), with the bits at the parameter vddl and with the bits scaled by v(vddl), which follows source stepping. So the open question is the cold operating point itself. The next step we would take is to find which of the error slicer's loops stops it, with the error slicer's own bench at rc_slow, which is outside this bench.

## Runs

| Figure | Run |
| --- | --- |
| failed run, 3,175 CPU s | the crossed summer bench at rc_slow, unchanged bench |
| first operating points, parts taken out, rshunt, iteration limits, nodesets | short decks of the bench circuit at rc_slow (tt for the tt row), hand run, not kept |
| history, reset and trim code 33 | short decks of the bench circuit at rc_slow without rshunt, hand run, not kept |
| B-source code bits | the crossed summer bench at rc_slow with that change, stopped after the failure |
| one sweep for every DAC code | short deck of the bench circuit at rc_slow, rshunt kept, hand run, not kept |
| keepers and ideal replica loads | first operating point at rc_slow with a changed copy of the error slicer, hand run, not kept |
| tt homotopies | the crossed summer bench at tt (`python -m kakrx.crossed --crossing tt --bench summer`), unchanged bench |

## At slow with the 150 ohm cell

At the slow corner itself, 7 of the 48 stack operating points of the bench fail under every homotopy with the 150 ohm cell, against 2 with the 300 ohm cell, each with the main pair's input at -100 mV. They fail the same way when run alone from a cold start or with `reset` before each point, and without rshunt the gain sweep and the first operating points fail as well. One of the two at tap code 63 converged once the error slicer was taken off the outputs, which again points at the error slicer. The summer note says how its slow row is covered.
