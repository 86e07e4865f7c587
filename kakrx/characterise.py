"""Model decks: the lane model's parameter set at one corner (bench model, `python3 -m kakrx.lane --model`)."""

import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

from kakrx import channel, lane, measure, pulse, sampling, waveform
from kakrx import train
from kakrx.model import codes as model_codes
from kakrx.model import eye as model_eye
from kakrx.model import parameters as model_parameters
from kakrx.lane import CONTROL, Codes, LaneError, code_nodes

UI = lane.UI
CODE_TOP = 63

# noise: white and pad-referred over the band, jitter as given to the model
PAD_NOISE_RMS = 1.5e-3
NOISE_BANDWIDTH = 10e9
JITTER_RMS = 1e-12

# trim codes of the offset deck (offset at the middle one), and the second level code
TRIM_CODES = (16, 32, 48)
LEVEL_CODE = 40

# Shift of the error slicer's input against the summer output: a band around 0 for every
# trim code at level 0, and one around the nominal level step times LEVEL_CODE.
SHIFT_REACH = 60e-3
SHIFT_STEP = 4e-3
NOMINAL_LEVEL_STEP = 5e-3

# plausible steps; anything outside means a wrong sign, unit or code
TRIM_STEP_RANGE = (0.1e-3, 5e-3)
LEVEL_STEP_RANGE = (1e-3, 10e-3)

# CTLE mismatch loop: seeds 1 to MISMATCH_SAMPLES, then seed 1 again, which must repeat
MISMATCH_SAMPLES = 64
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

# Transient check of the victim pulse. The deck starts PULSE_CHECK_START after the bit is
# sent, where the far-end source is still below PULSE_CHECK_QUIET of its peak, so it starts
# from its operating point.
PULSE_CHECK_START = 0.8e-9
PULSE_CHECK_QUIET = 1e-3
PULSE_CHECK_TABLE = 2e-12
PULSE_CHECK_MAX_STEP = 2e-12
PULSE_CHECK_CURSORS = (-1, 1, 2, 3)

# largest departure of the nominal DC curve from odd symmetry that still lets it be mirrored
CURVE_SYMMETRY = 0.1e-3

# Word path (error bit's place, code latency) as the lane printed it at each corner. The
# model bench runs no whole lane, so it takes this committed set (tests/cases, with the
# script that made it from lane runs).
WORD_PATH_CASES = lane.ROOT / "tests" / "cases" / "word_path.json"

# seed of the plant's noise in the training run
TRAINING_SEED = 1

# a training that publishes no code prints this distance, beyond any code
NO_CODE_DISTANCE = 64


# measurements

def noise_gain(frequency, transfer, bandwidth=NOISE_BANDWIDTH):
    """Root of the mean of |transfer|^2 over 0 to bandwidth (trapezoid rule on the grid given).

    The grid must start at 0 Hz, rise, and hold a point at the band's top.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 2:
        raise ValueError("the transfer needs one value per frequency, at least two")
    if not (np.isfinite(frequency).all() and np.isfinite(transfer).all()):
        raise ValueError("the transfer or its grid holds a non-finite value")
    if frequency[0] != 0.0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the grid must start at 0 Hz and rise")
    if not bandwidth > 0:
        raise ValueError(f"bandwidth {bandwidth!r} is not positive")
    top = np.flatnonzero(np.isclose(frequency, bandwidth, rtol=1e-9, atol=0))
    if len(top) != 1:
        raise ValueError(f"the grid has no point at {bandwidth:g} Hz")
    inside = slice(0, top[0] + 1)
    power = np.abs(transfer[inside]) ** 2
    return float(np.sqrt(np.trapezoid(power, frequency[inside]) / bandwidth))


def mismatch_sigma(samples, count=MISMATCH_SAMPLES):
    """Standard deviation of the mismatch samples about their mean (n - 1 in the denominator)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size != count:
        raise ValueError(f"{samples.size} mismatch samples, not {count}")
    if not np.isfinite(samples).all():
        raise ValueError("a mismatch sample is not a finite number")
    if np.unique(samples).size != samples.size:
        raise ValueError("two mismatch samples are equal, so the seeds did not draw anew")
    return float(np.std(samples, ddof=1))


def mismatch_header(text):
    """The corner's header with every model section that has one replaced by its mismatch section.

    Every library in MISMATCH_LIBRARIES must be loaded once and have the section; the
    header's own seed is dropped, because the loop seeds each sample itself.
    """
    lines = []
    found = set()
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.options?\s+seed\s*=", line):
            continue
        match = re.match(r"(?i)^\s*\.lib\s+(\S+)\s+(\S+)\s*$", line)
        if match and Path(match.group(1)).name in MISMATCH_LIBRARIES:
            library, section = match.group(1), match.group(2)
            name = Path(library).name
            if name in found:
                raise LaneError(f"the header loads {name} twice")
            found.add(name)
            wanted = f"{section}_mismatch"
            try:
                sections = re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", Path(library).read_text(errors="replace"))
            except OSError as error:
                raise LaneError(f"cannot read the model library {library}: {error}") from None
            if wanted.lower() not in (item.lower() for item in sections):
                raise LaneError(f"{library} has no section {wanted}")
            line = f".lib {library} {wanted}"
        lines.append(line)
    missing = [name for name in MISMATCH_LIBRARIES if name not in found]
    if missing:
        raise LaneError(f"the header loads no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def printed_series(output, name, count):
    """Values printed as 'name_1 = v' ... 'name_count = v', each exactly once."""
    return [lane.printed_value(output, f"{name}_{index}") for index in range(1, count + 1)]


# decks

def slicer_offsets(corner):
    """Offsets at trim 32 and trim steps of both data latches and the error slicer, and the level step.

    cal_zero is asserted, so the summers see the CTLE's idle output, as in calibration. The
    data latches track, and each one's offset is its summer's output difference. The error
    slicer sits on the even summer behind a floating differential source that is swept to
    the shift at which its input stage passes zero, so its threshold is read against the
    summer output it really sees. Every trim moves to each of TRIM_CODES at level 0, and
    the level moves to LEVEL_CODE at trim 32.
    """
    sweeps, shift = offset_sweeps()
    count = len(sweeps[0][3])
    points = np.arange(shift.size, dtype=float)

    # Codes and shift follow one swept point index, so the deck solves one operating point.
    # A DC sweep per code set took true gmin stepping at fast for each one, 24 CPU s in all.
    lines = [
        "* kakrx slicer offsets with cal_zero asserted",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* The operating point at slow met a singular matrix in gmin stepping without it.",
        ".options rshunt=1e12",
        "",
        *lane.front_end_supplies(),
        "",
        "* pads at the centre tap's common mode, 50 ohm a side; the CTLE idles on cal_zero",
        f"vfarcm farcm 0 {{{lane.CENTRE_TAP:g}*vdd}}",
        "rfarp farcm fvp 50",
        "rfarn farcm fvn 50",
        "xterm fvp fvn vcm vdd vddl 0 termination",
        f"xctle fvp fvn cp cn {code_nodes(lane.BOOST, 3)} one vbn vdd vddl 0 ctle",
        "",
        "* trim and level codes and the shift, one set for each run of points",
        "vpoint point 0 0",
    ]
    table = [f"+ {point:g}, {value:.9g}," for point, value in zip(points, shift)]
    table[-1] = table[-1].rstrip(",")
    lines += ["bshift shift 0 v = pwl(v(point),", *table, "+ )"]
    for prefix, index in (("te", 1), ("to", 1), ("tx", 1), ("lv", 2)):
        for bit in range(6):
            table = []
            for number, sweep in enumerate(sweeps):
                level = "1" if (sweep[index] >> bit) & 1 else "0"
                table += [(number * count - 0.25, level), ((number + 1) * count - 0.75, level)]
            pairs = ", ".join(f"{point:g}, {level}" for point, level in table)
            lines.append(f"b{prefix}{bit} {prefix}{bit} 0 v = vddl * pwl(v(point), {pairs})")
    bits = {prefix: " ".join(f"{prefix}{bit}" for bit in reversed(range(6))) for prefix in ("te", "to", "tx", "lv")}
    lines += [
        "",
        "* summers at tap code 0, both data latches tracking",
        f"xsume cp cn h h sep sen {code_nodes(0, 6)} {bits['te']} vbn vdd vddl 0 summer",
        f"xsumo cp cn h h sop son {code_nodes(0, 6)} {bits['to']} vbn vdd vddl 0 summer",
        f"vckp ckp 0 {{vdd-{lane.PIN_CLOCK_HIGH}}}",
        f"vckn ckn 0 {{vdd-{lane.PIN_CLOCK_LOW}}}",
        "xlate sep sen ckp ckn qep qen vbn vdd vddl 0 data_latch",
        "xlato sop son ckp ckn qop qon vbn vdd vddl 0 data_latch",
        "xdummy sop son vdd 0 error_replica",
        "",
        "* error slicer on the even summer through the swept shift",
        "eshiftp xip sep shift 0 0.5",
        "eshiftn xin sen shift 0 -0.5",
        f"xerror xip xin ckp ckn xep xen {bits['tx']} {bits['lv']} vbn vdd vddl 0 error_slicer",
        "",
        *CONTROL,
        "",
        "* The direct Newton attempt at the operating point fails into gmin stepping.",
        "option noopiter",
        f"dc vpoint 0 {points[-1]:g} 1",
        "let shift = v(shift)",
        "let even = v(sep) - v(sen)",
        "let odd = v(sop) - v(son)",
        "let stage = v(xerror.sp) - v(xerror.sn)",
        "wrdata slicer_offsets.dat shift even odd stage",
        "quit",
        ".endc",
        ".end",
    ]
    lane.run_deck(corner, "slicer_offsets", lines)

    return offsets_from_sweeps(*read_slicer_offsets(corner.folder / "slicer_offsets.dat"))


def read_slicer_offsets(path):
    """Summer outputs at zero shift and error slicer thresholds of every run of the offset deck."""
    sweeps, shift = offset_sweeps()
    count = len(sweeps[0][3])
    points = np.arange(shift.size, dtype=float)
    point, found = waveform.read_wrdata(path, ["shift", "even", "odd", "stage"])
    if point.shape != points.shape or np.abs(point - points).max() > 1e-6:
        raise LaneError("the slicer offset deck did not write every point of its sweep")
    if np.abs(found["shift"] - shift).max() > 1e-6:
        raise LaneError("the slicer offset deck's shift does not follow its table")
    summers, thresholds = {}, {}
    for number, (name, _, _, values) in enumerate(sweeps):
        run = slice(number * count, (number + 1) * count)
        try:
            thresholds[name] = sampling.threshold(values, found["stage"][run])
        except ValueError as error:
            raise LaneError(f"error slicer threshold at {name}: {error}") from None
        if name.startswith("trim"):
            summers[name] = {side: float(np.interp(0.0, values, found[side][run])) for side in ("even", "odd")}
    return summers, thresholds


def offset_sweeps():
    """(name, trim code, level code, shifts) of each run of points in the offset deck, and every shift in order."""
    shifts = np.linspace(-SHIFT_REACH, SHIFT_REACH, int(round(2 * SHIFT_REACH / SHIFT_STEP)) + 1)
    sweeps = [(f"trim{code}", code, 0, shifts) for code in TRIM_CODES]
    sweeps.append((f"level{LEVEL_CODE}", 32, LEVEL_CODE, shifts + LEVEL_CODE * NOMINAL_LEVEL_STEP))
    return sweeps, np.concatenate([values for *_, values in sweeps])


def offsets_from_sweeps(summers, thresholds, trims=TRIM_CODES, level=LEVEL_CODE):
    """Offsets, trim steps and level step from the offset deck's readings.

    summers[name][side] is a summer's output difference at zero shift and thresholds[name]
    the shift at which the error slicer's stage passes zero, for the sweeps trimN (every
    trim at N, level 0) and levelL (trim 32).
    """
    low, middle, high = trims
    error = {code: summers[f"trim{code}"]["even"] + thresholds[f"trim{code}"] for code in trims}
    result = {"offset": {}, "trim_step": {}}
    for side in ("even", "odd"):
        result["offset"][side] = summers[f"trim{middle}"][side]
        result["trim_step"][side] = (summers[f"trim{high}"][side] - summers[f"trim{low}"][side]) / (high - low)
    result["offset"]["error"] = -thresholds[f"trim{middle}"]
    result["trim_step"]["error"] = (error[low] - error[high]) / (high - low)
    result["level_step"] = (thresholds[f"level{level}"] - thresholds[f"trim{middle}"]) / level

    for side, step in result["trim_step"].items():
        if not TRIM_STEP_RANGE[0] < step < TRIM_STEP_RANGE[1]:
            raise LaneError(f"the {side} trim step {step * 1e3:.3f} mV is outside any plausible range")
    if not LEVEL_STEP_RANGE[0] < result["level_step"] < LEVEL_STEP_RANGE[1]:
        raise LaneError(f"the level step {result['level_step'] * 1e3:.3f} mV is outside any plausible range")
    return result


def ctle_offsets(corner, load_current):
    """CTLE output offsets of MISMATCH_SAMPLES mismatch draws, DC operating points only.

    The CTLE runs at its top setting, behind the termination and the pads at the centre
    tap's common mode, loaded by the summers' input current from the front end's operating
    point. Each sample reloads the circuit under its own seed; seed 1 runs again at the end
    and must give the same offset to the last printed digit.
    """
    header = corner.folder / "header_mismatch.spice"
    header.write_text(mismatch_header(corner.header.read_text()))
    current_p, current_n = load_current
    lines = [
        "* kakrx CTLE offset, mismatch loop",
        f'.include "{header}"',
        f'.include "{corner.netlist}"',
        "",
        "* as in the front end decks",
        ".options rshunt=1e12",
        "",
        "vvdd vdd 0 {vdd}",
        "vvddl vddl 0 {vddl}",
        "vone one 0 {vddl}",
        lane.reference_source(),
        "xbias iref vbn vdd vddl 0 bias",
        f"vfarcm farcm 0 {{{lane.CENTRE_TAP:g}*vdd}}",
        "rfarp farcm fvp 50",
        "rfarn farcm fvn 50",
        "xterm fvp fvn vcm vdd vddl 0 termination",
        f"xctle fvp fvn cp cn {code_nodes(lane.BOOST, 3)} 0 vbn vdd vddl 0 ctle",
        "",
        "* both summers' input current, from the front end's operating point",
        f"iloadp cp 0 {current_p:.6g}",
        f"iloadn cn 0 {current_n:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "",
        *mismatch_loop("v(cp) - v(cn)"),
        "quit",
        ".endc",
        ".end",
    ]
    return mismatch_values(lane.run_deck(corner, "ctle_mismatch", lines))


def mismatch_loop(value, samples=MISMATCH_SAMPLES):
    """Control lines: an operating point under each seed 1 to samples and under seed 1 again, printing value."""
    return [
        "* mc_source reads the deck again, and its parameters draw anew from the seed just set.",
        "* Some draws send the direct Newton attempt into a singular matrix before gmin stepping",
        "* finds the point, so every point starts with gmin stepping.",
        "let sample = 1",
        f"dowhile sample <= {samples}",
        "  setseed $&sample",
        "  mc_source",
        "  option noopiter",
        "  op",
        f"  let value = {value}",
        '  echo "sample_$&sample = $&value"',
        "  let sample = sample + 1",
        "end",
        "setseed 1",
        "mc_source",
        "option noopiter",
        "op",
        f"let value = {value}",
        'echo "repeat = $&value"',
    ]


def mismatch_values(output, samples=MISMATCH_SAMPLES):
    """The values that a mismatch loop printed, checked against the repeat of seed 1."""
    values = printed_series(output, "sample", samples)
    repeat = lane.printed_value(output, "repeat")
    if repeat != values[0]:
        raise LaneError(f"seed 1 gave {values[0]:g} and then {repeat:g}, so the draws are not seeded")
    return values


def symbol_source(frequency, far_end):
    """Differential Thevenin source at the victim's far end for one +1 symbol, on the pulse grid.

    The front end's pulse is this source through its transfer, so a transient deck driven by
    it gives the same pulse wherever the front end is linear.
    """
    return pulse.single_bit_pulse(frequency, np.ones(len(frequency)), far_end)


def pulse_check(corner, frequency, far_end, peak_time):
    """Victim pulse of a transient run of the front end at the AC pulse's cursor instants.

    The front end deck of the AC run is driven by the far-end source of one victim symbol
    from its own operating point, from PULSE_CHECK_START after the bit is sent. Returns the
    cursors h-1 to h3 (their index k at peak_time + k UI) and the transient's own peak time.
    """
    time, source = symbol_source(frequency, far_end)
    start = np.searchsorted(time, PULSE_CHECK_START)
    if np.abs(source[:start + 1]).max() > PULSE_CHECK_QUIET * np.abs(source).max():
        raise LaneError("the far-end source is not quiet before the pulse check starts")
    stop = peak_time + (max(PULSE_CHECK_CURSORS) + 0.5) * UI - PULSE_CHECK_START
    table = np.arange(0.0, stop + PULSE_CHECK_TABLE, PULSE_CHECK_TABLE)
    values = np.interp(table + PULSE_CHECK_START, time, source)
    lines = [
        *lane.front_end_lines(corner, "kakrx front end, victim pulse check",
                              ["* far-end source of one victim symbol, from just before it arrives",
                               *lane.pwl_source("bfar", "far", table, values)]),
        *CONTROL,
        "option method=gear",
        "option noopiter",
        f"tran {PULSE_CHECK_MAX_STEP:g} {stop:.6g} 0 {PULSE_CHECK_MAX_STEP:g}",
        "let output = v(sep) - v(sen)",
        "wrdata pulse_check.dat output",
        "quit",
        ".endc",
        ".end",
    ]
    lane.run_deck(corner, "pulse_check", lines)

    return pulse_check_cursors(corner.folder / "pulse_check.dat", peak_time)


def pulse_check_cursors(path, peak_time):
    """Cursors of the pulse check's record at peak_time + k UI, and its own peak time.

    The record's time 0 is PULSE_CHECK_START after the bit is sent, and its first value is
    the latch input at the operating point, which is taken off.
    """
    run, found = waveform.read_wrdata(path, ["output"])
    response = found["output"] - found["output"][0]
    run = run + PULSE_CHECK_START
    indices = np.array(sorted({0, *PULSE_CHECK_CURSORS}))
    if run[-1] < peak_time + indices[-1] * UI:
        raise LaneError("the pulse check ended before its last cursor")
    values = np.interp(peak_time + indices * UI, run, response)
    try:
        own_peak, _ = measure.peak(run, response, peak_time - UI)
    except ValueError as error:
        raise LaneError(f"the pulse check has no peak: {error}") from None
    return dict(zip(indices.tolist(), values)), own_peak


# the parameter set

def word_path(corner_name, path=WORD_PATH_CASES):
    """The lane's word path at a corner from the committed set: error place and code latency."""
    try:
        found = json.loads(Path(path).read_text())["corners"][corner_name]
        return {"error_group_shift": int(found["error_group_shift"]), "error_bit": int(found["error_bit"]),
                "latency_ui": float(found["latency_ui"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LaneError(f"no word path for corner {corner_name} in {path}: {error!r}") from None


def optimum_codes(parameters):
    """The model's optimum codes (kakrx.model.codes) as the lane's Codes, and the model's cursors.

    The sampling instants are not known yet when the codes are picked, and the optimum does
    not use them."""
    found = model_codes.optimum(model_parameters.from_dict(parameters | {"latch_instant": 0.0, "error_instant": 0.0}))
    codes = Codes(boost=found.codes["boost"], tap=found.codes["tap"], trim_even=found.codes["trim_even"],
                  trim_odd=found.codes["trim_odd"], trim_error=found.codes["trim_error"], level=found.codes["level"])
    return codes, {"h1": found.h1, "level_median": found.median, "at_end": found.at_end}


def error_threshold(parameters, codes):
    """The error slicer's threshold at the latch input that the parameter set gives at these codes."""
    return (codes.level * parameters["level_step"] - parameters["offset"]["error"]
            - (codes.trim_error - 32) * parameters["trim_step"]["error"])


def static_curve(source, output, gain):
    """Latch input against its linear value (source times the 0 Hz gain), both zero at zero input.

    The DC sweep reaches further below zero than above it. The front end without mismatch is
    odd-symmetric, so the points below minus the sweep's top are mirrored above it, once the
    overlap confirms the symmetry within CURVE_SYMMETRY.
    """
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.ndim != 1 or source.shape != output.shape or source.size < 3:
        raise LaneError("the DC curve needs matching source and output sweeps")
    if not (np.isfinite(source).all() and np.isfinite(output).all()) or np.any(np.diff(source) <= 0):
        raise LaneError("the DC curve's source must be finite and rise strictly")
    zero = np.argmin(np.abs(source))
    if abs(source[zero]) > 1e-9:
        raise LaneError("the DC sweep has no point at zero input")
    output = output - output[zero]

    overlap = min(source[-1], -source[0])
    inside = np.abs(source) <= overlap
    asymmetry = np.abs(output[inside] + np.interp(-source[inside], source, output)).max()
    if asymmetry > CURVE_SYMMETRY:
        raise LaneError(f"the DC curve is {asymmetry * 1e3:.3f} mV from odd symmetry, so it cannot be mirrored")
    beyond = -source[::-1] > source[-1]
    source = np.concatenate([source, -source[::-1][beyond]])
    output = np.concatenate([output, -output[::-1][beyond]])
    return {"linear": (source * gain).tolist(), "output": output.tolist()}


def characterise(corner, check_pulse=True):
    """Every deck of the model bench at the model's optimum codes.

    Returns the parameter set, those codes, the extra figures, the front end's pulse run
    (prep) and its sampling instants (front). The lane leaves out the transient pulse check."""
    prep = lane.front_end_pulse(corner)
    frequency, transfer = prep["frequency"], prep["transfer"]
    gain = transfer[0].real

    pulses = {}
    for line in channel.LINES:
        time, pulses[line] = pulse.single_bit_pulse(frequency, transfer, prep["far_ends"][:, channel.NEAR[line]])
    step = time[1] - time[0]
    if not np.isclose(step, pulse.STEP, rtol=1e-9):
        raise LaneError(f"the pulse grid's step is {step:g} s, not {pulse.STEP:g} s")
    peak_time = prep["latency"]
    sampling_time = float(np.rint(peak_time / step) * step)

    tap_step, prep["latch_high"], prep["latch_low"] = lane.tap_step(corner)
    prep["tap_step"] = tap_step
    offsets = slicer_offsets(corner)

    summer_gain = prep["ctle_transfer"][0]
    if abs(summer_gain.imag) > 1e-6 * abs(summer_gain) or not 0.2 < summer_gain.real < 10:
        raise LaneError(f"the summer's DC gain {summer_gain:.4g} is no plausible real gain")
    ctle = np.array(ctle_offsets(corner, prep["load_current"]))
    sigma = mismatch_sigma(ctle) * summer_gain.real

    pad_gain = noise_gain(frequency, prep["pad_transfer"])
    parameters = {
        "corner": corner.name, "fext_db": corner.fext_db, "boost": lane.BOOST,
        "unit_interval": UI, "pulse_step": float(step),
        "victim": np.round(pulses["victim"], 9).tolist(),
        "aggressors": [np.round(pulses[line], 9).tolist() for line in ("a1", "a2")],
        "sampling_time": sampling_time,
        "tap_step": tap_step, "level_step": offsets["level_step"],
        "trim_step": offsets["trim_step"], "offset": offsets["offset"],
        "pad_noise_rms": PAD_NOISE_RMS, "noise_bandwidth": NOISE_BANDWIDTH, "noise_gain": pad_gain,
        "noise_rms": PAD_NOISE_RMS * pad_gain, "jitter_rms": JITTER_RMS,
        "ctle_offset_sigma": sigma,
        "ctle_offset_method": f"fixed-seed mismatch loop, {MISMATCH_SAMPLES} samples",
        "curve": static_curve(prep["curve_source"], prep["curve_output"], gain),
        "word_path": word_path(corner.name),
    }

    codes, cursors = optimum_codes(parameters)
    front = lane.front_end(corner, codes, prep["common_mode"])
    parameters |= {"latch_instant": front.latch_instant, "error_instant": front.error_instant}
    figures = {
        "ac_peak_ps": peak_time * 1e12,
        "level_median_mv": cursors["level_median"] * 1e3,
        "summer_gain": summer_gain.real,
        "ctle_offset_mean_mv": float(np.mean(ctle)) * 1e3,
        "ctle_offset_sigma_ctle_mv": mismatch_sigma(ctle) * 1e3,
        "latch_skew_ps": front.latch_skew * 1e12, "error_skew_ps": front.error_skew * 1e12,
        "summer_input_ua": sum(prep["load_current"]) / 2 * 1e6,
        "error_threshold_dc_mv": front.threshold * 1e3,
        "error_threshold_model_mv": error_threshold(parameters, codes) * 1e3,
    }
    if check_pulse:
        figures |= pulse_figures(corner, prep)
    return parameters, codes, figures, prep, front


def pulse_figures(corner, prep):
    """The transient victim pulse against the AC pulse's cursors."""
    peak_time = prep["latency"]
    transient, transient_peak = pulse_check(corner, prep["frequency"], prep["far_ends"][:, channel.NEAR["victim"]],
                                            peak_time)
    linear = dict(zip(range(-2, 6), prep["cursors"]))
    return {
        "pulse_check_mv": max(abs(transient[k] - linear[k]) for k in PULSE_CHECK_CURSORS) * 1e3,
        "pulse_check_main_ac_mv": linear[0] * 1e3,
        "pulse_check_main_transient_mv": transient[0] * 1e3,
        "pulse_check_peak_shift_ps": (transient_peak - peak_time) * 1e12,
        **{(f"pulse_check_h{k}_mv" if k > 0 else f"pulse_check_pre{-k}_mv"): transient[k] * 1e3
           for k in PULSE_CHECK_CURSORS},
    }


def parameter_figures(parameters, codes):
    """Every scalar of the parameter set as a printed figure, in mV, ps and GHz."""
    step = parameters["pulse_step"]
    per_ui = int(round(parameters["unit_interval"] / step))
    index = int(round(parameters["sampling_time"] / step))
    figures = {"fext_db": parameters["fext_db"], "boost": parameters["boost"],
               "unit_interval_ps": parameters["unit_interval"] * 1e12, "pulse_step_ps": step * 1e12,
               "sampling_time_ps": parameters["sampling_time"] * 1e12}
    victim = np.asarray(parameters["victim"])
    for k in range(-2, 6):
        name = "victim_main_mv" if k == 0 else (f"victim_h{k}_mv" if k > 0 else f"victim_pre{-k}_mv")
        figures[name] = victim[index + k * per_ui] * 1e3
    for line, shape in zip(("a1", "a2"), parameters["aggressors"]):
        shape = np.asarray(shape)
        top = np.argmax(np.abs(shape))
        cursors = shape[index % per_ui::per_ui]
        worst = np.argmax(np.abs(cursors))
        figures[f"aggressor_{line}_peak_mv"] = shape[top] * 1e3
        figures[f"aggressor_{line}_peak_ps"] = top * step * 1e12
        figures[f"aggressor_{line}_worst_cursor_mv"] = cursors[worst] * 1e3
        figures[f"aggressor_{line}_worst_cursor_ui"] = worst - index // per_ui
    figures["tap_step_mv"] = parameters["tap_step"] * 1e3
    figures["level_step_mv"] = parameters["level_step"] * 1e3
    for side in ("even", "odd", "error"):
        figures[f"trim_step_{side}_mv"] = parameters["trim_step"][side] * 1e3
        figures[f"offset_{side}_mv"] = parameters["offset"][side] * 1e3
    figures |= {
        "pad_noise_rms_mv": parameters["pad_noise_rms"] * 1e3,
        "noise_bandwidth_ghz": parameters["noise_bandwidth"] / 1e9,
        "noise_gain": parameters["noise_gain"], "noise_rms_mv": parameters["noise_rms"] * 1e3,
        "jitter_rms_ps": parameters["jitter_rms"] * 1e12,
        "ctle_offset_sigma_mv": parameters["ctle_offset_sigma"] * 1e3,
        "curve_points": len(parameters["curve"]["linear"]),
        "latch_instant_ps": parameters["latch_instant"] * 1e12,
        "error_instant_ps": parameters["error_instant"] * 1e12,
        "error_group_shift": parameters["word_path"]["error_group_shift"],
        "error_bit": parameters["word_path"]["error_bit"],
        "tap_code": codes.tap, "level_code": codes.level, "trim_even": codes.trim_even,
        "trim_odd": codes.trim_odd, "trim_error": codes.trim_error,
    }
    return figures


def parameter_text(parameters):
    """The parameter set as JSON, one top-level key a line."""
    return "{\n" + ",\n".join(f" {json.dumps(key)}: {json.dumps(value)}" for key, value in parameters.items()) + "\n}\n"


def model_figures(parameters, codes):
    """Statistical eye and timing margin at 1e-12 with the model's own optimum codes."""
    found = model_parameters.from_dict(parameters)
    statistical = model_eye.statistical_eye(found, codes.tap)
    bathtub = model_eye.bathtub(found, codes.tap)
    return {"stat_eye_mv": statistical.height * 1e3, "stat_eye_lower_mv": statistical.lower * 1e3,
            "stat_eye_upper_mv": statistical.upper * 1e3, "stat_eye_residual_h1_mv": statistical.residual_h1 * 1e3,
            "timing_margin_ui": bathtub.margin}


def training_figures(result):
    """The logic's training on the plant: status, each code and its distance from the optimum.

    A training that ends without done publishes no codes it can be judged on, so its distance
    prints as NO_CODE_DISTANCE."""
    done = result["status"] == "done"
    figures = {"training_done": int(done), "training_words": result.get("words") or 0}
    names = ("tap", "level", "trim_even", "trim_odd", "trim_error")
    for name in names:
        figures[f"optimum_{name}"] = result["optimum"][name]
    if done:
        for name in names:
            figures[f"trained_{name}"] = result["codes"][name]
            figures[f"distance_{name}_lsb"] = result["distance_lsb"][name]
        figures["code_distance_lsb"] = max(abs(result["distance_lsb"][name]) for name in names)
    else:
        figures["code_distance_lsb"] = NO_CODE_DISTANCE
    return figures


def train_on_model(corner, path):
    """The logic trained around the plant of this parameter set; returns the result dict."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return train.train(path, TRAINING_SEED, corner.folder / "train")
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        lane.CPU["training"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main():
    """The model bench. A failed training is a figure, so the bench still exits 0 then."""
    try:
        corner = lane.Corner.from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        parameters, codes, extra = characterise(corner)[:3]
        path = corner.folder / "parameters.json"
        path.write_text(parameter_text(parameters))
        extra |= model_figures(parameters, codes)
        result = train_on_model(corner, path)
    except (LaneError, pulse.PulseError, ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (corner.folder / "training.json").write_text(json.dumps(result, indent=1) + "\n")
    extra |= training_figures(result)
    print(f"training: {result['status']} in state {result['state']}, cause {result['cause']}")

    for name, value in (parameter_figures(parameters, codes) | extra).items():
        print(f"{name} = {round(value, 4) + 0.0 if isinstance(value, float) else value}")
    for name, seconds in lane.CPU.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s_total = {sum(lane.CPU.values()) + own.ru_utime + own.ru_stime:.1f}")
    return 0
