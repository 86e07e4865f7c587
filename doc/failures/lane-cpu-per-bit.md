# Lane bench above 2 CPU s a compared bit

A whole lane bench run costs 400 to 760 CPU s for 136 or 144 compared bits on the shared machine, against about 290 s at 2 CPU s a bit. The lane deck takes 55 to 65 % of it, the pulse run 15 % and the other decks the rest. All figures here come from the schematic.

## Where the lane deck's time goes

ngspice's own statistics (`rusage all`) of the lane deck of the CI run at tt, cut to its first 3 ns, one thread:

| Item | Value |
| --- | --- |
| equations | 8162 |
| time points (rejected) | 843 (26) |
| Newton iterations | 3232, 3.8 a point |
| device loads | 36.5 s of 44.1 s analysis |
| factor, solve, truncation | 3.0 s, 0.9 s, 1.3 s |
| netlist expansion and parsing | 6.2 s, before any analysis |

A `perf` profile of the same deck over 1.5 ns puts 35 % of the samples in the PSP103 model, 14 % in libm (mostly its pow, exp and log), 34 % in ngspice itself (the HBT model, KLU and the sources) and 2 % in the rppd model. The cost is therefore Newton iterations times one load of every device.

We ran the same 3 ns with parts left out, to see which part sets what. These decks were for diagnosis only:

| Deck | Newton iterations | Load time an iteration |
| --- | --- | --- |
| whole lane deck | 3232 | 11.3 ms |
| without the nine capture flop loads | 3230 | 9.3 ms |
| without those and the ten converters | 3234 | 6.5 ms |

The CML core sets the iteration count, and the converters and the capture loads only add to each iteration's cost. Neither can be left out.

## Steps, breakpoints and tolerances

Over the whole 20 ns at tt, 3009 steps sit at the 5 ps maximum and 2396 are shorter, all just after a corner of the PULSE clock. A clock without breakpoints costs more Newton iterations than the points it saves (see the note on the bench clock without breakpoints). Other settings, on the same 3 ns at tt unless stated:

| Setting | Time points (rejected) | Newton iterations |
| --- | --- | --- |
| 5 ps, default tolerances (the bench) | 843 (26) | 3232 |
| 2.5 ps | 1393 (1) | 4788 |
| 6 ps | 836 (88) | 3261 |
| 7 ps | 726 (59) | 2902 |
| 8 ps | 736 (81) | 2997 |
| 7 ps, itl4 20 | 726 (59) | 2902 |
| abstol 1e-10, vntol 1e-5 | 843 (26) | 3177 |
| reltol 3e-3 | 790 (1) | 2961 |
| reltol 5e-3, abstol 1e-10, vntol 1e-5 | 786 (0) | 2824 |
| 5 ps, first 8 ns | 2243 (76) | 8950 |
| 7 ps, first 8 ns | 1926 (159) | 8085 |

A whole bench run at 7 ps (lane and pulse decks) failed its half-step check at tt with -22 dB of crosstalk: against a 3.5 ps run the eye moved by 2.4 mV and the latch-input samples by up to 2.47 mV. The lane stays at 5 ps. Looser tolerances were not tried in a whole run, so they are not used.

The sampling-instant deck was tried at 5 ps in place of 2.5 ps, which saved 23 % of its iterations at tt. Its instants stayed within 0.1 ps of the 2.5 ps run at tt, slow and fast, but at fast with -22 dB the latch instant moved from -4.6 to -2.5 ps and the clock phase with it, so that deck stays at 2.5 ps.

## What changed

The tap step deck now solves one operating point in place of a 2 ns transient whose inputs are all DC. It prints the same step to seven digits and costs about 1 CPU s in place of 7 to 10 s. The pulse run ends two bits earlier, at 5.0 ns, still 0.67 ns after the pulse peak at every corner, which saves about 4 % of it. Its peak, cursors and common mode are unchanged, and the even clock edge moved by less than 0.01 ps.

These save about 10 to 15 CPU s a run, so the lane bench stays at about 3 to 5 CPU s a compared bit in total, and the lane deck alone at 1.2 to 2.4 CPU s a bit. Reaching 2 CPU s a bit in total needs about a third fewer device loads, which no step, tolerance or source setting gave here without failing its check.
