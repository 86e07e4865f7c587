# cocotb rewrote every imported module's assertions

A training run of about 700 words took 7 s of CPU, and a profile inside the simulation put 4 s of it in pytest's assertion rewriting: cocotb installs pytest's import hook for every `*.py` by default, so numpy, scipy and the model were parsed and compiled again on import, 418 modules. The bench now sets `COCOTB_REWRITE_ASSERTION_FILES` to `bench_*.py`, which keeps the rewritten messages in the case modules, and the same run takes 3.3 s.
