import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from kakrx import measure, sampling
from kakrx.word_path import (
    CAPTURE_TIMING,
    DAC_SETTLING,
    LOGIC_FLOP,
    LOGIC_FLOPS,
    BitClock,
    CaptureTiming,
    bit_clock,
    captured_groups,
    code_latency,
    corner_timing,
    error_place,
)

UI = 100e-12
PERIOD = 800e-12


# error place: a slice whose error bit repeats a known output bit

def slice_streams(rotation, first_sent, group_shift, bit, words=40, seed=11):
    """Outputs d0..d7 and err of a slice, and the error slicer's decisions on its even bits.

    Output d of word w carries sent bit 8 w + (d - rotation) % 8 + first_sent. The error bit
    of word w repeats the decision on the bit that output bit shows in word w + group_shift.
    Even bits are those of that bit's parity in the sent stream.
    """
    rng = np.random.default_rng(seed)
    sent = rng.integers(0, 2, 8 * words + first_sent + 64)
    groups = [sent[8 * np.arange(words) + (output - rotation) % 8 + first_sent] for output in range(8)]
    decisions = rng.integers(0, 2, len(sent))

    partner = 8 * (np.arange(words) + group_shift) + (bit - rotation) % 8 + first_sent
    even_bits = np.arange(first_sent + (partner[0] - first_sent) % 2, len(sent), 2)
    error_bits = decisions[partner]
    return sent, groups, error_bits, decisions[even_bits], even_bits


@pytest.mark.parametrize("rotation, first_sent, group_shift, bit", [
    (0, 40, 1, 0),    # error bit on d0 of the next group
    (0, 40, 0, 6),
    (0, 41, 1, 1),    # dividers in the other phase: groups begin with an odd bit
    (0, 41, 0, 7),
    (3, 40, 1, 2),
    (5, 37, 0, 5),
])
def test_error_place_finds_the_planted_bit(rotation, first_sent, group_shift, bit):
    sent, groups, error_bits, expected, even_bits = slice_streams(rotation, first_sent, group_shift, bit)
    comparison = measure.compare_rotations(sent, groups, range(-first_sent - 8, -first_sent + 9))
    assert (comparison.errors, comparison.rotation, comparison.latency) == (0, rotation, -first_sent)

    placement = sampling.place_error_samples(error_bits, expected, 3)
    assert placement.mismatches == 0
    place = error_place(comparison.rotation, comparison.latency, placement.offset, placement.shift, even_bits)
    assert place == (group_shift, bit, bit % 2)


def test_error_place_hand_worked():
    # first even decision on sent bit 34, received bit i is sent bit i + 27, offset 1: error
    # word w repeats sent bit 36 + 8 w, received bit 9 + 8 w, so d1 of the next group
    assert error_place(0, -27, 1, 0, [34, 36, 38]) == (1, 1, 1)
    assert error_place(0, -28, 1, 0, [34, 36, 38]) == (1, 0, 0)
    assert error_place(0, -28, 1, -2, [34, 36, 38]) == (-1, 0, 0)
    assert error_place(0, -36, 1, 0, [34, 36, 38]) == (0, 0, 0)
    assert error_place(2, -28, 1, 0, [34, 36, 38]) == (1, 2, 0)
    assert error_place(7, -27, 0, 0, [34, 36, 38]) == (0, 6, 0)


@pytest.mark.parametrize("arguments", [
    (8, -28, 1, 0, [34, 36]),
    (-1, -28, 1, 0, [34, 36]),
    (0, -28, 4, 0, [34, 36]),
    (0, -28, 1, 0.5, [34, 36]),
    (0, None, 1, 0, [34, 36]),
    (True, -28, 1, 0, [34, 36]),
    (0, -28, 1, 0, [34, 35, 36]),
    (0, -28, 1, 0, [34, 38]),
    (0, -28, 1, 0, []),
    (0, -28, 1, 0, None),
    (0, -28, 1, 0, [34.0, 36.0]),
    (0, -28, 1, 0, [[34, 36]]),
])
def test_error_place_refuses_garbled_input(arguments):
    with pytest.raises(ValueError):
        error_place(*arguments)


# bit clock

def test_bit_clock_fits_the_even_instants():
    bits = np.arange(30, 70, 2)
    instants = 4e-9 + bits * UI + np.where(bits % 4 == 0, 3e-12, -3e-12)
    clock = bit_clock(instants, bits)
    assert clock.interval == pytest.approx(UI, rel=1e-3)
    assert clock.instant(31) == pytest.approx(4e-9 + 31 * UI, abs=1e-12)


@pytest.mark.parametrize("change", [
    lambda instants, bits: (instants[:5], bits[:5]),
    lambda instants, bits: (instants, bits + np.arange(len(bits)) % 2),
    lambda instants, bits: (instants * 1.05, bits),
    lambda instants, bits: (np.where(bits == 40, instants + 40e-12, instants), bits),
    lambda instants, bits: (instants, bits.astype(float)),
    lambda instants, bits: (instants[:-1], bits),
    lambda instants, bits: (None, bits),
    lambda instants, bits: (instants, None),
    lambda instants, bits: (np.where(bits == 40, np.nan, instants), bits),
])
def test_bit_clock_refuses_garbled_input(change):
    bits = np.arange(30, 70, 2)
    with pytest.raises(ValueError):
        bit_clock(*change(4e-9 + bits * UI, bits))


# code latency: a hand-worked timeline
#
# clk1g25 rises at 0.8 k ns and falls 0.4 ns later, group k shows on d0..d7 from 0.25 ns after
# its rise, and received bit i was sampled at 0.1 i - 3.05 ns. The chain's clock comes 0.2 ns
# after each fall, so the fall before rise j takes group j - 1 and the load on rise j holds
# groups j - 4 to j - 1 (32 c = 8 j - 32). clk312 comes 0.2 + 0.3 + 0.5 + 1.6 = 2.6 ns after that
# fall, at 0.8 j + 2.2 ns, and the code settles 1.5 ns later at 0.8 j + 3.7 ns. The last bit
# sampled before is 8 j + 67 (at 0.8 j + 3.65 ns), so ui = 8 j + 68 - (8 j - 32) = 100, and the
# new word is ceil(100 / 64) = 2 words on when capture c opens its word, ceil(132 / 64) = 3 when
# it closes it.

RISING = PERIOD * np.arange(20)
FALLING = RISING + PERIOD / 2
TIMING = CaptureTiming(chain_delay=200e-12, word_setup=500e-12, output_setup=1300e-12)
DELAY = 1.5e-9
CLOCK = BitClock(-3.05e-9, UI)


def latency(**changes):
    arguments = dict(clock=CLOCK, rotation=0, latency=0, rising=RISING, falling=FALLING, skew_early=200e-12,
                     skew_late=250e-12, timing=TIMING, delay=DELAY) | changes
    return code_latency(**arguments)


def test_code_latency_hand_worked():
    assert latency() == (100, 100, 3, 2, (100, 100, 100, 100))


def test_code_latency_follows_delay_and_sampling():
    assert latency(delay=DELAY + 100e-12).by_phase == (101,) * 4
    assert latency(delay=DELAY + 800e-12).ui == 108
    assert latency(clock=BitClock(-3.05e-9 + 300e-12, UI)).ui == 97
    # received bit i is sent bit i + 5, so sent bit n is received n - 5
    assert latency(latency=-5, clock=BitClock(-3.05e-9 - 5 * UI, UI)).ui == 100


def test_code_latency_capture_timing():
    # a slower chain clock moves clk312 and the code with it
    later = TIMING._replace(chain_delay=300e-12)
    assert latency(timing=later).ui == 101
    # q earlier before clk312 means a slower word register flop, which we take for the chain's too
    assert latency(timing=TIMING._replace(output_setup=1100e-12)).ui == 102


@pytest.mark.parametrize("phase", range(4))
def test_code_latency_each_load_phase(phase):
    # the fall before every rise of one load phase comes 60 ps late
    late = np.where((np.arange(len(FALLING)) + 1) % 4 == phase, FALLING + 60e-12, FALLING)
    found = latency(falling=late)
    assert found.by_phase == tuple(101 if index == phase else 100 for index in range(4))
    assert (found.ui, found.ui_least) == (101, 100)
    assert (found.words, found.words_least) == (3, 2)


@pytest.mark.parametrize("delay, ui, words, least", [(0.5e-9, 90, 2, 2), (1.5e-9, 100, 3, 2), (4.4e-9, 129, 3, 3)])
def test_code_latency_word_phases(delay, ui, words, least):
    # The last old bit is 84.5 + 10 delay (ns) rounded down. A capture that closes its word puts
    # the word's start 32 UI earlier, which costs a word unless ui is 65 to 96 or 129 to 160.
    found = latency(delay=delay)
    assert found.ui == ui
    assert (found.words, found.words_least) == (words, least)
    assert words == math.ceil((ui + 32) / 64) and least == math.ceil(ui / 64)


def test_code_latency_rotation():
    # Output d carries received bit (d - 3) % 8 of its group, so d0 to d2 hold its latest bits.
    # In group 12 of the capture, d3 to d6 (indices 99 to 102) carry received bits 96 to 99 from
    # its start, all sampled before the code settles, and d0 to d2 and d7 carry 100 to 103.
    assert latency(rotation=3).ui == 103
    # 0.2 ns later received bits 100 and 101, on d7 and d0 (indices 103 and 96), are old too
    assert latency(rotation=3, delay=DELAY + 200e-12).ui == 104


def test_code_latency_chain_clock_inside_the_change():
    # outputs changing up to 0.65 ns after the rise put the chain's clock (0.6 ns) inside the change
    with pytest.raises(ValueError, match="outputs change"):
        latency(skew_late=650e-12)


@pytest.mark.parametrize("changes", [
    dict(clock=None),
    dict(clock=(0.0, UI)),
    dict(timing=None),
    dict(rising=None),
    dict(falling=None),
    dict(rising=RISING[::-1]),
    dict(falling=np.where(np.arange(20) == 7, np.nan, FALLING)),
    dict(skew_early=None),
    dict(skew_late=np.nan),
    dict(skew_early=300e-12, skew_late=250e-12),
    dict(delay=None),
    dict(rotation=8),
    dict(latency=1.5),
    dict(rising=RISING[:6], falling=FALLING[:6]),
    dict(delay=50e-9),
    dict(clock=BitClock(9e-9, UI)),
])
def test_code_latency_refuses_missing_input(changes):
    with pytest.raises(ValueError):
        latency(**changes)


def test_captured_groups():
    groups = captured_groups(RISING, FALLING, 200e-12, 250e-12, 200e-12)
    assert groups.tolist() == list(range(19)) + [-1]
    # a chain clock 0.8 ns after the fall takes the next group
    assert captured_groups(RISING, FALLING, 200e-12, 250e-12, 800e-12).tolist() == list(range(1, 19)) + [-1, -1]


# corner figures

def test_corner_timing():
    timing, delay = corner_timing("tt")
    assert timing == (184e-12, 515e-12, 1317e-12)
    assert delay == pytest.approx(2 * 0.328648e-9 + 1e-9)
    assert corner_timing("slow")[1] > delay > corner_timing("fast")[1]
    with pytest.raises(ValueError):
        corner_timing("nokit")
    assert set(CAPTURE_TIMING) == set(LOGIC_FLOP) == {"tt", "slow", "fast"}
    assert LOGIC_FLOPS == 2 and DAC_SETTLING == 1e-9


def liberty_clock_to_q(path, slew, load):
    """Later of rise and fall clock to Q of sg13g2_dfrbpq_1 at one table point of a Liberty file."""
    text = path.read_text()
    cell = text[text.index("cell (sg13g2_dfrbpq_1)"):]
    pin = cell[cell.index("pin (Q)"):]
    found = []
    for table in ("cell_rise", "cell_fall"):
        match = re.search(table + r'\s*\(\w+\)\s*\{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);',
                          pin, re.S)
        slews = [float(value) for value in match.group(1).split(",")]
        loads = [float(value) for value in match.group(2).split(",")]
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(3))]
        found.append(rows[slews.index(slew)][loads.index(load)])
    return max(found) * 1e-9


@pytest.mark.parametrize("corner, library", [
    ("tt", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C"),
])
def test_logic_flop_matches_the_liberty(corner, library):
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    path = folder / f"sg13g2_stdcell_{library}.lib"
    assert path.is_file(), f"{path} is missing"
    assert LOGIC_FLOP[corner] == pytest.approx(liberty_clock_to_q(path, 0.174, 0.039), abs=1e-15)
