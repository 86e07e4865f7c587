# kakrx

kakrx is a 10 Gb/s NRZ receiver lane for the SerDes ports of a network switch or retimer, in IHP SG13G2. It takes one lane from the pads to eight bits at 1.25 Gb/s at half rate: npn13G2 current-mode logic on 2.5 V carries the data path, and sg13_lv CMOS on 1.2 V carries bias, trims and control. Its technique is slicer offset calibration: every slicer has a 6-bit binary current trim into one load of its input pair against a fixed 32-unit branch in the other, and a successive-approximation search with the inputs held at common mode finds the code.

```
 pads+ESD   100R rsil     CTLE        summer(even)+h1 --> data latch E --> flop --> 1:2 --> 2x 1:2 --> 4 bits
 padp/n --> termination --> 2 stages --+                 |  ^                                               \
                                       |                 |  +--- h1 from latch O                             10x CML->CMOS --> d0..d7, err, clk1g25
                                       +-> summer(odd)+h1 --> data latch O --> flop --> 1:2 --> 2x 1:2 --> 4 bits /
                                       even summer --> error slicer (trim, level) --> retimer @1.25 GHz --> err
 clk5p/n --> clock buffer --> latches (5 GHz); divider /2 --> 2.5 GHz demux; divider /2 --> 1.25 GHz demux, retimer
```

The capture stage, the logic, the lane model, the drawn block and the bring-up code are not built yet (see Open items).

## Results

RESULTS

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
| --- | --- |
| `make lane` | the whole transistor lane at typical, through the sign-off command (`signoff sim signoff/kakrx.toml lane --corner tt`) |
| `make check` | what CI runs: the Python tests, then `signoff run signoff/kakrx.toml` |

Both make a Python virtual environment in `build/venv` with numpy, scipy, scikit-rf, matplotlib and pytest on first use. `make channel` regenerates the channel netlist and its plot.

The project needs these tools on the path:

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off command; only a run whose last line is SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | every simulation |
| IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2` | device models and the standard cells used as capture loads |
| Python 3.11 or later with venv, GNU make | model, scripts, tests |

## How the lane bench runs

The bench `lane` is one script (`python3 -m kakrx.lane`) that the sign-off command runs at each corner. It works in that order:

1. A single-bit pulse through the bench transmitter, the channel and the whole slice gives the cursors at the even data latch input and the even latch's clock edge.
2. The tap code is h1 of that pulse over the tap DAC's step, which a small deck of two summers measures at the same corner. The level code is the main cursor over the level DAC's 5 mV step. The CTLE runs at its top setting.
3. The trim codes come from the calibration search of the slicer bench, run by the same script at that corner without mismatch. This stands in for the logic's offset SAR, which is not built yet.
4. The bench clock is moved so that the even latch samples at the pulse peak, and the whole lane deck runs PRBS7 on the victim with both aggressors switching.
5. The eight converter outputs are sampled in the middle of their word windows, joined into one stream at the rotation that the data shows, and compared with the bits sent.

The lane deck starts from a supply ramp. A bench switch holds the bias at its settled voltage for the first 3 ns, because the bias would take 140 to 230 ns to charge its decoupling from 100 uA, and nothing is judged before 10 ns.

## Documents

| Document | Contents |
| --- | --- |
| doc/interfaces.md | supplies, levels, ports and behaviour of every block |
| doc/blocks/ | one note per block: design, stack at the crossed corners, breakdown, current |
| doc/channel.md | the channel ladder and the bench transmitter |
| doc/design_review.rst | the review of the plan and what covers each finding |
| doc/failures/ | design failures met on the way, with cause and fix |

## Open items

`signoff/pending` lists every locked row not met yet and every part of the specification not built, with its reason. CI prints it.
