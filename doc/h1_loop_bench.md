# h1 loop bench

The h1 loop bench (bench `h1_loop`, deck `benches/h1_loop.sp`, post `kakrx.h1_loop`) times the direct h1 tap at its top code. A marginal even bit goes through the even summer into the even data latch, whose output switches the odd summer's h1 pair at tap code 63, and the bench reads how much of that h1 step is still missing when the odd latch samples. The project row holds it to 10 mV at every corner, half the statistical eye's limit.

## Circuit

The deck holds the part of the slice that the loop passes through, with its loads as in the slice:

| Part | As in the slice |
| --- | --- |
| bench clock, 5 GHz, 600 mVppd, 25 ps edges behind 50 ohm a side | as in the lane deck |
| clock buffer, driving both data latches, both flops, the error slicer and the first divider | as in the slice |
| first divider, driving the even and odd first demux2 stages | as in the slice; 45 fF a side stands for the second divider's clock input |
| even summer at tap code 0, its h1 inputs on the odd latch | its h1 pair carries no current, so the odd latch sees the pair's idle capacitance |
| odd summer at tap code 63, its h1 inputs on the even latch, its input held at common mode behind 50 ohm | its output carries h1 alone |
| both data latches with their flops, the flops into the first demux2 stages | as in the slice, clocked from the clock buffer and the first divider |
| error slicer on the even summer (trim 32, level 0), replica on the odd summer | as in the slice |
| bias block, 100 uA into iref from vddl | as in the lane's decks |

Every trim is at mid-scale and there is no mismatch. The even summer sits at tap code 0 so that its output is the marginal bit alone. The wire estimates are those in the cells. The demux2 outputs carry only their own wire estimates.

## Stimulus

The even summer input is one record of 4.6 ns against the bench clock, whose falls cross at 62.5 ps and every 200 ps after:

1. the operating point, at the marginal level;
2. two opposite bits (-150 mV at the summer input, about -170 mV at the latch input);
3. a trial marginal bit, sampled after the third fall;
4. the sampling instant sweep, 14 data changes;
5. two opposite bits;
6. the measured marginal bit, sampled after the twentieth fall, then ones to the end.

A marginal bit starts 45 ps before its fall, with a 25 ps edge, so it follows the opposite bit at the bit boundary and is still rising when the latch samples it. It is marginal when the latch input passes 10 mV at the even latch's sampling instant, and two steps set that. At the operating point a servo finds the summer input, u, that puts 10 mV at the latch input once settled. A marginal bit is g times u. The trial bit uses a guess, g = 5, and the transient pauses at 3.36 ns. The deck writes what it has and runs the post's calibration (`python3 -m kakrx.h1_loop --gain`), which takes the latch's instant from the sweep and the share r of the trial's step still missing at that instant. The trial runs from the level y0 at its start towards 5 u, so its latch input there is y = g u (1 - r) + y0 r. The same r gives the g that puts 10 mV at the instant, the deck loads it (`load`, `alter vgain`) and resumes. At slow the measured bit then gets g = 2.8 (2.6 at tt, 2.2 at fast). The post checks the result, and a measured bit more than 1 mV from 10 mV voids the run.

A bit that has settled at 10 mV before the latch opens is not marginal for the loop, because the latch tracks it, crosses zero well before its clock edge and starts the h1 step early (see the failure note on the settled marginal bit).

## Sampling instant

The data latch's instant comes from the lane's method (`kakrx.sampling`). The sweep alternates the even data between +-100 mV through 20 ps edges, once a period, 2 ps later against the bench clock each time, from 26 ps before its fall at 662.5 ps to its fall at 3262.5 ps. At the latch input the changes land from 22 ps before to 4 ps after the latch's clock edge at every corner. Each change is taken or missed, read 60 ps after the edge, and rising and falling changes give an instant each, their mean being the instant against the clkp fall at the latch pins. The spacing of 4 ps for each polarity leaves the instant known to about 1 ps.

The even and odd latches are one cell on one clock pair with the edges swapped, so the odd latch's instant is the same offset from its own edge, the rise of ck5p - ck5n. The sweep runs on the even latch because the odd summer carries the h1 offset of tap code 63.

## Figures

The odd summer output at the odd latch's instant after the measured bit is compared with its value two and three periods later, at the same clock phase, while the ones hold the even latch high. The later one is the settled h1. It must agree with the earlier one within 0.5 mV, or the run is void. Comparing at the same phase keeps the odd latch's kickback out of the difference, except for the part that depends on its previous decision, which differs between the instants (it is in the figure).

| Figure | Meaning |
| --- | --- |
| `unsettled_mv` | h1 left at the odd latch's instant, its distance from the settled h1 either way (the row) |
| `remainder_mv` | the same, positive while the old sign is still there, negative for an overshoot |
| `step_mv` | settled h1 against the h1 one period before the odd instant |
| `marginal_mv` | even latch input at its instant |
| `resolve_ps` | even latch output's zero crossing after its clock edge, negative when it crosses while tracking |
| `instant_ps`, `instant_skew_ps` | the data latch's instant against its clkp fall, and its rising minus falling instant |
| `drift_mv` | settled h1 three periods after the instant less that two periods after |
| `cpu_s` | CPU seconds of the deck |

The post voids a run when the sweep does not reach the instant, the trial does not step, the calibration is out of range, the measured bit misses 10 mV by more than 1 mV, the even latch output does not rise once around the measured bit, the odd clock edge is not about 100 ps after the even one, the settled h1 still moves, or the step is under 50 mV.

## Results

Sign-off runs on the schematic, `signoff sim signoff/kakrx.toml h1_loop --corner C`. The 300 ohm summer is the cell before the change described in the failure note on the h1 output pole, in the same deck.

| Figure | tt | slow | fast | tt, 300 ohm summer | slow, 300 ohm summer | fast, 300 ohm summer |
| --- | --- | --- | --- | --- | --- | --- |
| unsettled h1 | 3.08 mV | 2.79 mV | 2.51 mV | 7.81 mV | 11.50 mV | 5.17 mV |
| h1 step | -256.6 mV | -229.0 mV | -275.3 mV | -255.5 mV | -226.5 mV | -273.3 mV |
| marginal bit | 9.91 mV | 9.77 mV | 9.69 mV | 10.53 mV | 10.30 mV | 10.61 mV |
| even latch output crossing | -4.6 ps | 1.3 ps | -7.2 ps | -1.4 ps | 3.5 ps | -3.9 ps |
| data latch instant | -7.1 ps | -5.1 ps | -4.7 ps | -7.6 ps | -6.2 ps | -7.1 ps |
| CPU | 25.2 s | 24.4 s | 29.6 s | 17.1 s | 15.0 s | 19.3 s |

The CPU seconds come from a shared machine, with two to four other ngspice runs beside each deck; the same deck, on a cell that differed only in 71 ohm of degeneration, took 15.8 to 20.3 s a corner when the machine was quieter. The transient's largest step is 4 ps. Hand runs of the same decks at 2.5 ps gave 3.09, 2.96 and 2.50 mV, within 0.17 mV of these. At slow the instant came out 2.0 ps earlier there, one step of the sweep's grid, and that accounts for most of the difference.

## Runs

| Figure | Run |
| --- | --- |
| results | `signoff sim signoff/kakrx.toml h1_loop --corner C --out build/NAME`, schematic, tt, slow and fast, on the present cells and on a copy of the tree with the 300 ohm summer |
| 2.5 ps step | the same decks with the largest step at 2.5 ps, hand run |

The measurement and the calibration have tests of their own (`tests/test_h1_loop.py`): a synthetic record with a known latch instant and a first-order h1 step, either sign of step, an overshoot, an inverted clock, a moving reference, a bit that is not marginal, and missing or garbled files.
