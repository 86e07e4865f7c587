"""Block benches at the crossed corners, outside the sign-off run."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice"
OUT = ROOT / "build/crossed"
TABLE = ROOT / "doc/crossed_corners.md"

# two ngspice at a time on the shared machine
WORKERS = 2


@dataclass(frozen=True)
class Crossing:
    name: str
    mos: str
    res: str
    cap: str
    hbt: str
    vdd: float
    vddl: float
    temp: float
    about: str

    def header(self):
        dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[self.mos]
        sections = [("cornerMOSlv.lib", f"mos_{self.mos}"), ("cornerMOShv.lib", f"mos_{self.mos}"),
                    ("cornerRES.lib", f"res_{self.res}"), ("cornerCAP.lib", f"cap_{self.cap}"),
                    ("cornerHBT.lib", f"hbt_{self.hbt}"), ("cornerDIO.lib", dio)]
        lines = [f"* crossing {self.name}: {self.about}"]
        lines += [f".lib {MODELS / library} {section}" for library, section in sections]
        lines += [f".include {MODELS / 'sg13g2_bondpad.lib'}",
                  f".temp {self.temp:g}",
                  f".param vdd={self.vdd:g}",
                  f".param vddl={self.vddl:g}"]
        return lines


CROSSINGS = [
    Crossing("slow_cold", "ss", "wcs", "wcs", "wcs", 2.375, 1.14, -40,
             "mos ss, res, cap and hbt wcs, 2.375 V, 1.14 V, -40 C"),
    Crossing("fast_hot_low", "ff", "bcs", "bcs", "bcs", 2.375, 1.14, 125,
             "mos ff, res, cap and hbt bcs, 2.375 V, 1.14 V, 125 C"),
    Crossing("rc_slow", "ff", "wcs", "wcs", "bcs", 2.5, 1.2, 27,
             "res and cap wcs, hbt bcs, mos ff, 2.5 V, 1.2 V, 27 C"),
    Crossing("rc_fast", "ss", "bcs", "bcs", "wcs", 2.5, 1.2, 27,
             "res and cap bcs, hbt wcs, mos ss, 2.5 V, 1.2 V, 27 C"),
]

# a run of the same header at tt, to check the harness against the block notes
TYPICAL = Crossing("tt", "tt", "typ", "typ", "typ", 2.5, 1.2, 27, "typical, 2.5 V, 1.2 V, 27 C")


@dataclass(frozen=True)
class Check:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    source: str = ""


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    shown: tuple
    checks: tuple = ()
    post: str = ""
    rename: tuple = ()
    known: bool = True


# Sources of the limits
SPEC = "locked row"
HEADROOM = "plan, levels and headroom"
BUDGET = "plan, supply current budget"
NOTE = "block note"
PLAN = "plan, data path"
FUNCTION = "function"


# headroom rules of the plan
def _headroom(vce_min=None, vbc=None, vce_max=(), vbe_reverse=(), tail_high=(), tail_low=()):
    checks = []
    if vce_min:
        checks.append(Check(vce_min, low=0.4, source=HEADROOM))
    if vbc:
        checks.append(Check(vbc, high=0.3, source=HEADROOM))
    checks += [Check(name, high=2.0, source=HEADROOM) for name in vce_max]
    checks += [Check(name, high=1.0, source=HEADROOM) for name in vbe_reverse]
    checks += [Check(name, high=1.32, source=HEADROOM) for name in tail_high]
    checks += [Check(name, low=0.3, source=HEADROOM) for name in tail_low]
    return tuple(checks)


LATCH_HEADROOM = _headroom("vce_min_v", "vbc_fwd_max_v", ("vce_max_v", "powerup_vce_max_v"),
                           ("vbe_rev_max_v", "powerup_vbe_rev_max_v"),
                           ("tail_max_v", "powerup_tail_max_v", "bias_off_tail_v"), ("tail_min_v",))
LATCH_STACK = ("vce_min_v", "vbc_fwd_max_v", "vbc_fwd_peak_v", "vce_max_v", "tail_min_v", "tail_max_v",
               "bias_off_tail_v")

BENCHES = [
    Bench("return_loss", "benches/return_loss.sp", ("rl_min_db",),
          (Check("rl_min_db", low=10, source=SPEC),),
          post="kakrx.post.return_loss"),
    Bench("ctle", "benches/ctle.sp", ("peaking_db",),
          (Check("peaking_db", low=6, source=SPEC),),
          post="kakrx.post.ctle"),
    # stage 1 is npn13G2 (vce_max 1.6 V), stage 2 and the dummy npn13G2V (BVCEO 2.2 V)
    Bench("ctle_stack", "benches/blocks/ctle_stack.sp",
          ("idd_ma", "vce1_min_v", "vbc1_max_v", "vbc3_max_v", "vbe5_min_v", "powerup_vce1_max_v",
           "powerup_vbc1_max_v", "powerup_tail_max_v", "outp_v", "settled_outp_v"),
          (Check("idd_ma", high=10.2, source=BUDGET),
           Check("vce1_min_v", low=0.4, source=HEADROOM),
           Check("vce3_min_v", low=0.4, source=HEADROOM),
           Check("vbc1_max_v", high=0.3, source=HEADROOM),
           Check("vbc3_max_v", high=0.3, source=HEADROOM),
           Check("vbe5_min_v", low=-1.0, source=HEADROOM),
           Check("powerup_vce1_max_v", high=1.6, source=HEADROOM),
           Check("powerup_vce3_max_v", high=2.2, source=HEADROOM),
           Check("powerup_vce5_max_v", high=2.2, source=HEADROOM),
           Check("powerup_vbe3_min_v", low=-1.0, source=HEADROOM),
           Check("powerup_vbe5_min_v", low=-1.0, source=HEADROOM),
           Check("powerup_tail_max_v", high=1.32, source=HEADROOM),
           Check("settled_error_mv", low=-10, high=10, source=FUNCTION)),
          rename=(("i(vsup)", "vdd_current_a"), ("v(outp)", "outp_v"),
                  ("vecmin(vce1)", "vce1_min_v"), ("vecmax(vce1)", "vce1_max_v"),
                  ("vecmin(vce3)", "vce3_min_v"), ("vecmax(vce3)", "vce3_max_v"),
                  ("vecmax(vbc1)", "vbc1_max_v"), ("vecmax(vbc3)", "vbc3_max_v"),
                  ("vecmin(vbe5)", "vbe5_min_v"),
                  ("vecmax(vce1)#2", "powerup_vce1_max_v"), ("vecmax(vce3)#2", "powerup_vce3_max_v"),
                  ("vecmax(vce5)", "powerup_vce5_max_v"), ("vecmax(vbc1)#2", "powerup_vbc1_max_v"),
                  ("vecmin(vbe3)", "powerup_vbe3_min_v"), ("vecmin(vbe5)#2", "powerup_vbe5_min_v"),
                  ("vecmax(vtail)", "powerup_tail_max_v"),
                  ("v(outp)[length(time)-1]", "settled_outp_v"))),
    Bench("bias", "benches/blocks/bias.sp",
          ("vbn", "unit_ua", "unit_low_ua", "supply_ua", "ripple_mv", "settle_ns"),
          (Check("supply_ua", high=500, source=BUDGET),
           Check("unit_ua", low=97, source=NOTE),
           Check("unit_low_ua", low=82, source=NOTE),
           Check("settle_ns", low=0, high=399, source=FUNCTION))),
    Bench("summer", "benches/blocks/summer.sp",
          ("gain", "trim_lsb_mv", "trim_range_mv", "tap_step_mv", "tap_range_mv", "current_ma",
           "current_full_tap_ma"),
          (Check("trim_range_mv", low=62, source=NOTE),
           Check("tap_range_mv", low=120, source=NOTE),
           Check("current_full_tap_ma", high=4, source=BUDGET))),
    Bench("data_latch", "benches/blocks/data_latch.sp",
          ("swing_mv", "clk_to_q_ps", "decision_10mv_ps", "tau_ps", "min_input_mv", "errors", "i_ma")
          + LATCH_STACK,
          (Check("errors", high=0, source=FUNCTION),
           Check("powerup_complete", low=1, source=FUNCTION),
           Check("swing_mv", low=250, high=277, source=NOTE),
           Check("min_input_mv", high=10, source=NOTE),
           Check("i_ma", high=3, source=BUDGET)) + LATCH_HEADROOM),
    Bench("flop", "benches/blocks/flop.sp",
          ("swing_mv", "clk_to_q_ps", "errors", "i_ma") + LATCH_STACK,
          (Check("errors", high=0, source=FUNCTION),
           Check("powerup_complete", low=1, source=FUNCTION),
           Check("i_ma", high=2, source=BUDGET)) + LATCH_HEADROOM),
    Bench("error_slicer", "benches/blocks/error_slicer.sp",
          ("stage_gain", "trim_lsb_mv", "trim_range_mv", "level_lsb_mv", "level_range_mv",
           "sampling_difference_ps", "current_ma", "current_top_level_ma"),
          (Check("trim_range_mv", low=62, source=NOTE),
           Check("level_range_mv", low=315, source=NOTE),
           Check("sampling_difference_ps", low=-2, high=2, source=PLAN),
           Check("current_top_level_ma", high=5, source=BUDGET))),
    Bench("error_slicer_power_up", "benches/blocks/error_slicer_power_up.sp",
          ("vunit_error_mv_3ns", "vunit_error_mv_4ns", "vunit_error_mv_8ns"),
          (Check("vunit_error_mv_4ns", low=-1, high=1, source=NOTE),)),
    Bench("error_slicer_trim_step", "benches/blocks/error_slicer_trim_step.sp",
          ("stage_gain", "trim_step_worst_200ps_mv", "trim_step_worst_520ps_mv"),
          (Check("trim_step_worst_520ps_mv", low=-0.5, high=0.5, source=NOTE),)),
    Bench("retimer", "benches/blocks/retimer.sp",
          ("swing_mv", "clk_to_q_ps", "errors", "i_ma") + LATCH_STACK,
          (Check("errors", high=0, source=FUNCTION),
           Check("powerup_complete", low=1, source=FUNCTION),
           Check("i_ma", high=1.5, source=BUDGET)) + LATCH_HEADROOM),
    Bench("demux2", "benches/blocks/demux2.sp",
          ("swing_mv", "clk_to_q1_ps", "clk_to_q0_ps", "setup_ps", "hold_ps", "window_ps", "errors",
           "i_ma") + LATCH_STACK,
          (Check("errors", high=0, source=FUNCTION),
           Check("powerup_complete", low=1, source=FUNCTION),
           Check("setup_ps", high=10, source=NOTE),
           Check("hold_ps", high=3.2, source=NOTE),
           Check("i_ma", high=5, source=BUDGET)) + LATCH_HEADROOM),
    Bench("clock_buffer", "benches/blocks/clock_buffer.sp",
          ("swing_mv", "clock_high_v", "duty_pct", "delay_rise_ps", "delay_fall_ps", "rise_ps", "idd_ma",
           "vce_max_v", "vce_min_v", "vbc_max_v", "tail_vds_min_v", "tail_vds_max_v"),
          (Check("idd_ma", high=8, source=BUDGET),)
          + _headroom("vce_min_v", "vbc_max_v", ("vce_max_v", "powerup_vce_max_v"),
                      ("vbe_reverse_max_v", "powerup_vbe_reverse_max_v"),
                      ("tail_vds_max_v", "powerup_tail_vds_max_v"), ("tail_vds_min_v",))),
    Bench("divider", "benches/blocks/divider.sp",
          ("first_swing_mv", "second_swing_mv", "first_period_ps", "second_period_ps", "first_i_duty_pct",
           "first_i_to_q_ps", "second_i_to_q_ps", "bench_first_i_rise_ps", "bench_second_i_rise_ps",
           "first_ma", "second_ma", "vce_min_v", "vce_edge_min_v", "vbc_max_v", "tail_vds_min_v",
           "tail_vds_max_v"),
          (Check("first_period_ps", low=399, high=401, source=FUNCTION),
           Check("second_period_ps", low=799, high=801, source=FUNCTION),
           Check("first_i_duty_pct", low=49.5, high=50.5, source=NOTE),
           Check("first_q_duty_pct", low=49.5, high=50.5, source=NOTE),
           Check("second_i_duty_pct", low=49.5, high=50.5, source=NOTE),
           Check("second_q_duty_pct", low=49.5, high=50.5, source=NOTE),
           Check("first_ma", high=4, source=BUDGET),
           Check("second_ma", high=4, source=NOTE))
          + _headroom("vce_min_v", "vbc_max_v", ("vce_max_v", "powerup_vce_max_v"),
                      ("vbe_reverse_max_v", "powerup_vbe_reverse_max_v"),
                      ("tail_vds_max_v", "powerup_tail_vds_max_v"), ("tail_vds_min_v",))),
    Bench("cml2cmos", "benches/blocks/cml2cmos.sp",
          ("clock_load_delay_ps", "clock_level_delay_ps", "clock_level_duty_pct", "data_load_delay_ps",
           "data_level_delay_ps", "data_load_jitter_ps", "data_level_jitter_ps", "level_difference_ps",
           "out_high_v", "out_low_v", "vdd_current_ua", "vddl_current_ua"),
          (Check("clock_load_delay_ps", high=800, source=NOTE),
           Check("level_difference_ps", high=1, source=NOTE),
           Check("clock_level_delay_ps", high=800, source=NOTE),
           Check("data_load_delay_ps", high=800, source=NOTE),
           Check("data_level_delay_ps", high=800, source=NOTE),
           Check("vdd_current_ua", high=500, source=BUDGET),
           Check("vddl_current_ua", high=200, source=BUDGET),
           Check("vddl_data_current_ua", high=200, source=BUDGET))),
    Bench("cml2cmos_tail", "benches/blocks/cml2cmos_tail.sp",
          ("tail_ua_021", "tail_ua_030", "tail_ua_050", "tail_share_021_pct"),
          (Check("tail_share_021_pct", low=80, source=NOTE),)),
    Bench("cml2cmos_stack", "benches/blocks/cml2cmos_stack.sp",
          ("vce_min_steady", "vce_max_steady", "vbc_max_steady", "tail_vds_min", "vce_max_powerup",
           "vbe_reverse_max", "lv_node_max", "out_load", "out_clock"),
          (Check("vce_min_steady", low=0.4, source=HEADROOM),
           Check("vce_max_steady", high=2.0, source=HEADROOM),
           Check("vce_max_powerup", high=2.0, source=HEADROOM),
           Check("vbc_max_steady", high=0.3, source=HEADROOM),
           Check("vbe_reverse_max", high=1.0, source=HEADROOM),
           Check("tail_vds_min", low=0.3, source=HEADROOM),
           Check("lv_node_max", high=1.32, source=HEADROOM),
           Check("out_load", low=1.0, source=FUNCTION),
           Check("out_clock", low=1.0, source=FUNCTION))),
]


# block benches that are driven by a script of their own and are not run here, with the reason
NOT_RUN = {
    "benches/blocks/error_slicer_speed.sp": "run through kakrx.error_speed, which writes its own corner "
                                            "header and judges the decisions; its figure is the lane's",
}


def bench_list(root=ROOT):
    """The benches above, then any block bench that has no limits here yet, which always fails."""
    listed = {bench.deck for bench in BENCHES} | set(NOT_RUN)
    found = sorted(f"benches/blocks/{path.name}" for path in (root / "benches/blocks").glob("*.sp"))
    names = {bench.name for bench in BENCHES}
    extra = []
    for deck in found:
        if deck not in listed:
            name = Path(deck).stem
            extra.append(Bench(name if name not in names else f"blocks_{name}", deck, (), known=False))
    return BENCHES + extra


# ngspice and its log

# The title comes back as "Circuit: ...", and some titles name the error slicer, so a bare
# "error" counts only at the start of a line or before a colon.
FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*\berror:.*$|^.*timestep too small.*$|"
                      r"^.*simulation\(s\) aborted.*$|^.*singular matrix.*$|^.*no such vector.*$|"
                      r"^.*unable to open.*$|^.*measure.*failed.*$|^.*traceback.*$")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w().\[\]\-+*/]*)\s*=\s*(\S.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def parse_figures(text, rename=()):
    """Figures printed as "name = number"; a name seen again gets #2, #3 before renaming.

    Returns (figures, garbled): a dict of name to float, and the names whose value is no number.
    """
    names = dict(rename)
    seen = {}
    figures = {}
    garbled = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        seen[name] = seen.get(name, 0) + 1
        if seen[name] > 1:
            name = f"{name}#{seen[name]}"
        name = names.get(name, name)
        if NUMBER.match(value) and math.isfinite(float(value)):
            figures[name] = float(value)
        else:
            garbled.append(name)
    return figures, garbled


def spice_failures(text):
    return [match.group(0).strip() for match in FAILURES.finditer(text)]


def derived(bench, figures):
    """Figures that a bench prints only in parts."""
    found = dict(figures)
    if bench.name == "cml2cmos":
        pairs = [("clock_load_delay_ps", "clock_level_delay_ps"), ("data_load_delay_ps", "data_level_delay_ps")]
        if all(name in found for pair in pairs for name in pair):
            found["level_difference_ps"] = max(abs(found[load] - found[level]) for load, level in pairs)
    if bench.name == "ctle_stack":
        if "vdd_current_a" in found:
            found["idd_ma"] = -1e3 * found["vdd_current_a"]
        if "outp_v" in found and "settled_outp_v" in found:
            found["settled_error_mv"] = 1e3 * (found["settled_outp_v"] - found["outp_v"])
    return found


@dataclass
class Result:
    bench: str
    crossing: str
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    cpu_s: float = 0.0

    @property
    def passed(self):
        return not self.failures


def judge(bench, crossing, log_text, cpu_s=0.0):
    """Judge one run from its log: ngspice failures, missing or garbled figures, limits."""
    result = Result(bench.name, crossing, cpu_s=cpu_s)
    figures, garbled = parse_figures(log_text, bench.rename)
    figures = derived(bench, figures)
    result.figures = figures
    for line in spice_failures(log_text):
        result.failures.append(f"ngspice: {line[:120]}")
    if not bench.known:
        result.failures.append("no limits in kakrx/crossed.py for this bench")
    needed = list(dict.fromkeys([*bench.shown, *(check.figure for check in bench.checks)]))
    for name in needed:
        if name in garbled:
            result.failures.append(f"{name} garbled")
        elif name not in figures:
            result.failures.append(f"{name} missing")
    for check in bench.checks:
        value = figures.get(check.figure)
        if value is None:
            continue
        if value < check.low:
            result.failures.append(f"{check.figure} {value:.4g} below {check.low:g} ({check.source})")
        elif value > check.high:
            result.failures.append(f"{check.figure} {value:.4g} above {check.high:g} ({check.source})")
    return result


# decks

SUPPLY_PARAMETER = re.compile(r"(?i)\b(vdd|vddl)\s*=\s*\S+")


def crossed_deck(bench_path, crossing):
    """The bench with the crossing's header in place of its own models, temperature and supplies."""
    lines = bench_path.read_text().splitlines()
    title, body = lines[0], lines[1:]
    deck = [title] + crossing.header()
    for line in body:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".lib" or word == ".temp":
            continue
        if word == ".param":
            kept = SUPPLY_PARAMETER.sub("", line[len(".param"):]).split()
            if kept:
                deck.append(".param " + " ".join(kept))
            continue
        if word == ".include":
            target = line.split(None, 1)[1].strip().strip('"')
            local = (bench_path.parent / target).resolve()
            if local.exists():
                line = f'.include "{local}"'
            elif (STDCELL_SPICE / target).exists():
                line = f'.include "{STDCELL_SPICE / target}"'
        deck.append(line)
    return "\n".join(deck) + "\n"


def run_child(command, folder, log, environment):
    """Run one process with its output in log; returns (exit code, CPU seconds)."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_bench(bench, crossing):
    folder = OUT / crossing.name / bench.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text(crossed_deck(ROOT / bench.deck, crossing))
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), SIGNOFF_DIR=str(folder))
    code, cpu_s = run_child(["ngspice", "-b", str(deck)], folder, folder / "run.log", environment)
    log = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        log += f"\nerror: ngspice exit {code}\n"
    if bench.post:
        post_code, post_cpu = run_child([sys.executable, "-m", bench.post], ROOT, folder / "post.log", environment)
        cpu_s += post_cpu
        log += (folder / "post.log").read_text(errors="replace")
        if post_code != 0:
            log += f"\nerror: {bench.post} exit {post_code}\n"
    (folder / "cpu_s").write_text(f"{cpu_s:.1f}\n")
    return judge(bench, crossing.name, log, cpu_s)


def collect(bench, crossing):
    """Judge a run from the logs left in its folder; a folder with no log is a failure."""
    folder = OUT / crossing.name / bench.name
    log_path = folder / "run.log"
    if not log_path.exists():
        return Result(bench.name, crossing.name, failures=["not run (no log)"])
    log = log_path.read_text(errors="replace")
    if bench.post:
        post = folder / "post.log"
        log += post.read_text(errors="replace") if post.exists() else "\nerror: no post log\n"
    cpu_file = folder / "cpu_s"
    cpu_s = float(cpu_file.read_text()) if cpu_file.exists() else 0.0
    return judge(bench, crossing.name, log, cpu_s)


# table

def format_value(value):
    if value is None:
        return "none"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def write_table(results, benches, crossings, path, cpu_total, command="make crossed"):
    made = f"`{command}` (kakrx/crossed.py)"
    if "--collect" in command:
        made += ", which judges the logs that `make crossed` left in build/crossed"
    lines = [f"Generated by {made}. Do not edit by hand.", "",
             "# Crossed corners", "",
             "These runs put each block bench at the corners that the specification's ranges allow but the "
             "locked corners do not cover: the slow and fast process at the other temperature and at low "
             "supply, and the passives against the transistors at 27 C. They are not part of the sign-off run. "
             "Every figure comes from the schematic. Each run replaces the bench's own model sections, "
             "temperature and supply parameters with the crossing's header and keeps the rest of the deck.",
             "",
             "| Crossing | MOS | Resistors | Capacitors | HBT | vdd | vddl | Temperature |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.mos} | {crossing.res} | {crossing.cap} | {crossing.hbt} | "
                     f"{crossing.vdd:g} V | {crossing.vddl:g} V | {crossing.temp:g} C |")
    lines += ["", "A run fails on any ngspice error, a time step too small, a missing or garbled figure, or a "
              "figure outside its limit. The limits are the locked rows (return loss at least 10 dB, CTLE "
              "peaking at least 6 dB at top boost), the plan's headroom rules and supply current budgets, "
              "each block note's own stated ranges, and the bench's function (no bit errors, a finished "
              "power-up, the divided periods).", ""]

    own_supplies = [bench.deck for bench in benches if _sets_supplies(ROOT / bench.deck)]
    if own_supplies:
        lines += ["These decks set vdd and vddl in their own .param line, which the crossing's header replaces "
                  f"here: {_words(own_supplies)}.", ""]
    lines += ["The slicer bench (mismatch) and the lane are not run here. Both have their own rows in the "
              "sign-off.", ""]
    lines += [f"Not run here: {deck}, {reason}." for deck, reason in NOT_RUN.items()] + [""]

    by_bench = {}
    for result in results:
        by_bench.setdefault(result.bench, []).append(result)
    lines += ["## Summary", "", "| Bench | " + " | ".join(c.name for c in crossings) + " |",
              "| --- |" + " --- |" * len(crossings)]
    for bench in benches:
        if bench.name not in by_bench:
            continue
        cells = {r.crossing: ("pass" if r.passed else "FAIL") for r in by_bench[bench.name]}
        lines.append(f"| {bench.name} | " + " | ".join(cells.get(c.name, "not run") for c in crossings) + " |")
    lines += ["", f"CPU time of the whole run: {cpu_total:.0f} s.", ""]

    for bench in benches:
        if bench.name not in by_bench:
            continue
        shown = bench.shown if bench.known else ("figures",)
        lines += [f"## {bench.name}", "", f"Deck: {bench.deck}.", "",
                  "| Crossing | " + " | ".join(shown) + " | CPU s | Result |",
                  "| --- |" + " --- |" * (len(shown) + 2)]
        for result in by_bench[bench.name]:
            if bench.known:
                values = " | ".join(format_value(result.figures.get(name)) for name in bench.shown)
            else:
                values = ", ".join(f"{name} {format_value(value)}" for name, value in result.figures.items())
            verdict = "pass" if result.passed else "FAIL: " + "; ".join(result.failures)
            lines.append(f"| {result.crossing} | {values} | {result.cpu_s:.0f} | {verdict.replace('|', '/')} |")
        if bench.checks:
            limits = ", ".join(_limit_text(check) for check in bench.checks)
            lines += ["", f"Limits: {limits}."]
        lines.append("")
    path.write_text("\n".join(lines))


def _words(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _sets_supplies(deck):
    try:
        lines = deck.read_text().splitlines()
    except OSError:
        return False
    return any(line.split()[0].lower() == ".param" and SUPPLY_PARAMETER.search(line) for line in lines if line.split())


def _limit_text(check):
    if check.low > -math.inf and check.high < math.inf:
        return f"{check.figure} {check.low:g} to {check.high:g} ({check.source})"
    if check.low > -math.inf:
        return f"{check.figure} at least {check.low:g} ({check.source})"
    return f"{check.figure} at most {check.high:g} ({check.source})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--crossing", action="append", help="crossing name (default: all four; tt for a check)")
    parser.add_argument("--bench", action="append", help="bench name (default: all)")
    parser.add_argument("--collect", action="store_true", help="judge the logs in build/crossed without running")
    parser.add_argument("--table", type=Path, default=TABLE)
    arguments = parser.parse_args(argv)

    known = {crossing.name: crossing for crossing in CROSSINGS + [TYPICAL]}
    try:
        crossings = [known[name] for name in arguments.crossing] if arguments.crossing else CROSSINGS
        everything = bench_list()
        benches = ([next(b for b in everything if b.name == name) for name in arguments.bench]
                   if arguments.bench else everything)
    except (KeyError, StopIteration):
        parser.error("unknown crossing or bench")

    jobs = [(bench, crossing) for crossing in crossings for bench in benches]
    start = time.time()
    if arguments.collect:
        results = [collect(bench, crossing) for bench, crossing in jobs]
    else:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: run_bench(*job), jobs))
    order = [bench.name for bench in benches]
    results.sort(key=lambda r: (order.index(r.bench), [c.name for c in crossings].index(r.crossing)))
    cpu_total = sum(result.cpu_s for result in results)
    command = "python -m kakrx.crossed " + " ".join(argv if argv is not None else sys.argv[1:])
    write_table(results, benches, crossings, arguments.table, cpu_total,
                command.strip() if command.strip() != "python -m kakrx.crossed" else "make crossed")

    for result in results:
        verdict = "pass" if result.passed else "FAIL " + "; ".join(result.failures)
        print(f"{result.bench:15s} {result.crossing:13s} {result.cpu_s:7.0f} s  {verdict}")
    failed = sum(not result.passed for result in results)
    print(f"{len(results)} runs, {failed} failed, {cpu_total:.0f} CPU s, {time.time() - start:.0f} s wall; "
          f"table in {arguments.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
