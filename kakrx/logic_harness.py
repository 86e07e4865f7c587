"""cocotb drivers around kakrx_logic: clocks, APB, the capture words and the training sequence."""

import functools
import inspect
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, RisingEdge, Timer

from kakrx import registers

CLOCK312_PS = 3200

# The capture stage's outputs settle 1.79 to 1.99 ns after a clk312 rise, so the bench changes
# q and e 1.3 ns before the next rise, inside that window.
DRIVE_BEFORE_PS = 1300

CODE_PORTS = ("boost", "tap", "level", "trim_even", "trim_odd", "trim_error", "cal_zero")
OUTPUT_PORTS = ("word_clock", "prdata", "pready", "pslverr") + CODE_PORTS + ("prbs_word",)
CAPTURE_BITS = 32


class BenchError(AssertionError):
    """The DUT did something that no case accepts (an unknown output, a hung bus)."""


def read_port(dut, name):
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise BenchError(f"output {name} is {value} at {get_sim_time('ns'):.1f} ns")
    return int(value)


def read_codes(dut):
    return {name: read_port(dut, name) for name in CODE_PORTS}


# register fields

def field_value(register, name, word):
    field = registers.FIELDS[register][name]
    return (word >> field.shift) & ((1 << field.width) - 1)


def field_word(register, word=0, **values):
    for name, value in values.items():
        field = registers.FIELDS[register][name]
        mask = ((1 << field.width) - 1) << field.shift
        if not 0 <= value < 1 << field.width:
            raise ValueError(f"{register}.{name} = {value} does not fit {field.width} bits")
        word = (word & ~mask) | (value << field.shift)
    return word


def decode(register, word):
    return {name: field_value(register, name, word) for name in registers.FIELDS[register]}


class Apb:
    """APB requester on the DUT's word clock, no wait states expected but honoured."""

    WAIT_LIMIT = 16
    WORDS = 3                                   # word clocks of a transfer without wait states

    def __init__(self, dut):
        self.dut = dut
        self.clock = dut.word_clock
        self.idle()

    def idle(self):
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        self.dut.pwrite.value = 0
        self.dut.paddr.value = 0
        self.dut.pwdata.value = 0

    async def transfer(self, address, write, data=0):
        await RisingEdge(self.clock)
        self.dut.psel.value = 1
        self.dut.penable.value = 0
        self.dut.pwrite.value = int(write)
        self.dut.paddr.value = address
        self.dut.pwdata.value = data
        await RisingEdge(self.clock)
        self.dut.penable.value = 1
        for _ in range(self.WAIT_LIMIT):
            await RisingEdge(self.clock)
            ready = read_port(self.dut, "pready")
            if ready:
                error = read_port(self.dut, "pslverr")
                value = 0 if write else read_port(self.dut, "prdata")
                self.idle()
                if error:
                    raise BenchError(f"pslverr on {'write' if write else 'read'} of {address:#04x}")
                return value
        raise BenchError(f"no pready within {self.WAIT_LIMIT} word clocks at {address:#04x}")

    async def read(self, register):
        return await self.transfer(registers.REGISTERS[register], False)

    async def write(self, register, word):
        await self.transfer(registers.REGISTERS[register], True, word)

    async def fields(self, register):
        return decode(register, await self.read(register))

    async def set(self, register, **values):
        """Read-modify-write of rw fields (write-1 pulse fields read back as 0)."""
        word = field_word(register, await self.read(register), **values)
        await self.write(register, word)


# clocks and reset

def start_clock(dut):
    clock = Clock(dut.clk312, CLOCK312_PS, unit="ps")
    clock.start()
    return clock


async def reset(dut, cycles=8):
    dut.reset_n.value = 0
    dut.q.value = 0
    dut.e.value = 0
    Apb(dut).idle()
    await ClockCycles(dut.clk312, cycles)
    dut.reset_n.value = 1
    await ClockCycles(dut.clk312, 4)


# capture words

class Capture:
    """Drives q and e once a clk312 cycle from a source, after reading the codes the logic drives.

    source(codes) returns (q, e) for the next capture. The trace keeps the time (ns) of every
    change of the codes."""

    def __init__(self, dut, source):
        self.dut = dut
        self.source = source
        self.cycle = 0
        self.trace = []
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def run(self):
        # One timer a cycle, DRIVE_BEFORE_PS ahead of each rising edge. The codes change only
        # at rising edges, so they are read settled at the same instant.
        last = None
        await RisingEdge(self.dut.clk312)
        await Timer(CLOCK312_PS - DRIVE_BEFORE_PS, unit="ps")
        while True:
            codes = read_codes(self.dut)
            if codes != last:
                self.trace.append((get_sim_time("ns"), codes))
                last = codes
            q, e = self.source(codes)
            self.dut.q.value = q
            self.dut.e.value = e
            self.cycle += 1
            await Timer(CLOCK312_PS, unit="ps")


class PlantSource:
    def __init__(self, plant):
        self.plant = plant

    def __call__(self, codes):
        return self.plant.capture(codes)


class WordSource:
    """Fixed captures (q, e) in order, then a fill value."""

    def __init__(self, captures, fill=(0, 0)):
        self.captures = list(captures)
        self.fill = fill
        self.sent = 0

    def __call__(self, codes):
        if self.sent < len(self.captures):
            self.sent += 1
            return self.captures[self.sent - 1]
        return self.fill

    @property
    def finished(self):
        return self.sent >= len(self.captures)


# training sequence

STATUS_POLL_WORDS = 8

# settings by name (as the model's reference takes them) and the register field each one sets
SETTINGS = {
    "settle_limit": ("settle_limit", "words"),
    "calibration_limit": ("calibration_limit", "words"),
    "adaptation_limit": ("adaptation_limit", "words"),
    "lock_limit": ("lock_limit", "words"),
    "sar_settle": ("sar", "settle"),
    "adaptation_words": ("adaptation", "words"),
    "adaptation_minimum": ("adaptation", "minimum"),
    "lock_words": ("lock", "words"),
    "prbs31": ("control", "prbs31"),
}


def setting_defaults():
    return {name: registers.FIELDS[register][field].reset for name, (register, field) in SETTINGS.items()}


async def configure(apb, settings):
    """Write the named settings; the others keep their register values."""
    grouped = {}
    for name, value in settings.items():
        register, field = SETTINGS[name]
        grouped.setdefault(register, {})[field] = int(value)
    for register, values in grouped.items():
        await apb.set(register, **values)


def guard(settings):
    """Words after which a run that has not ended counts as hung: every state's limit and some margin."""
    limits = setting_defaults() | settings
    return (limits["settle_limit"] + 3 * limits["calibration_limit"] + limits["adaptation_limit"]
            + limits["lock_limit"] + 256)


class StateLog:
    """Simulation time of each status change seen while polling."""

    def __init__(self):
        self.changes = []

    def __call__(self, status):
        if not self.changes or self.changes[-1][1] != status:
            self.changes.append((get_sim_time("ns"), dict(status)))

    def states(self):
        return [(time, status["state"]) for time, status in self.changes]


async def wait_end(apb, guard_words, log=None, poll_words=STATUS_POLL_WORDS):
    """Poll status until busy drops with done or error set; None when guard_words pass first."""
    words = 0
    while words < guard_words:
        status = await apb.fields("status")
        if log is not None:
            log(status)
        if not status["busy"] and (status["done"] or status["error"]):
            return status
        if poll_words:
            await ClockCycles(apb.clock, poll_words)
        words += poll_words + Apb.WORDS
    return None


async def wait_state(apb, state, guard_words, log=None):
    """Poll status back to back until the sequencer is busy in state; returns the status, or None."""
    words = 0
    while words < guard_words:
        status = await apb.fields("status")
        if log is not None:
            log(status)
        if status["busy"] and status["state"] == state:
            return status
        if not status["busy"] and (status["done"] or status["error"]):
            return None
        words += Apb.WORDS
    return None


async def start(apb):
    await apb.set("control", start=1)


async def read_result(apb):
    result = {"status": await apb.fields("status")}
    result["codes"] = await apb.fields("codes")
    result["trims"] = await apb.fields("trims")
    result["link"] = await apb.fields("link")
    result["error_count"] = await apb.read("error_count")
    result["bit_count"] = await apb.read("bit_count")
    return result


def published(result):
    """Codes as the registers hold them, by the plant's names."""
    return {"boost": result["codes"]["boost"], "tap": result["codes"]["tap"], "level": result["codes"]["level"],
            **result["trims"]}


class Run:
    """One training run: reset, settings, start, and the Capture around a source."""

    def __init__(self, dut, source, settings=None):
        self.dut = dut
        self.source = source
        self.settings = dict(settings or {})
        self.apb = Apb(dut)
        self.log = StateLog()
        self.capture = None
        self.result = None
        self.started = None
        self.ended = None

    async def begin(self, from_reset=True):
        if from_reset:
            await reset(self.dut)
        self.capture = Capture(self.dut, self.source).start()
        await configure(self.apb, self.settings)
        await start(self.apb)
        self.started = get_sim_time("ns")
        await ClockCycles(self.apb.clock, 2)

    @property
    def words(self):
        """Word clocks from the start to the status read that saw the end."""
        return round((self.ended - self.started) / (2 * CLOCK312_PS / 1000))

    async def finish(self, guard_words=None):
        """Wait for the end and read every register back; result stays None if the run hangs."""
        status = await wait_end(self.apb, guard_words or guard(self.settings), self.log)
        self.ended = get_sim_time("ns")
        if status is not None:
            self.result = await read_result(self.apb)
        self.capture.stop()
        return self.result

    async def train(self, guard_words=None):
        await self.begin()
        return await self.finish(guard_words)


# case records

def write_record(name, passed, summary, figures=None):
    path = os.environ.get("KAKRX_RECORDS")
    if not path:
        return
    with open(path, "a") as records:
        records.write(json.dumps({"case": name, "passed": passed, "summary": summary, "figures": figures or {}}) + "\n")


# Sim-time limit of one case, far beyond the longest run the register limits allow at their
# reset values (about 86,000 words, 0.55 ms), so only a stuck clock or bus reaches it.
CASE_TIMEOUT_MS = 1


def case(timeout_ms=CASE_TIMEOUT_MS):
    """A cocotb test whose body returns a one-line summary.

    A body that takes a second argument gets a dict for its figures. A record goes to
    $KAKRX_RECORDS whether the body passes or raises, so the bench can list what a failed
    case saw."""

    def wrap(body):
        wants_figures = len(inspect.signature(body).parameters) > 1

        @functools.wraps(body)
        async def test(dut):
            figures = {}
            try:
                summary = await (body(dut, figures) if wants_figures else body(dut))
            except BaseException as error:
                message = f"{type(error).__name__}: {error}".splitlines()[0]
                if type(error).__name__ == "CancelledError":
                    message = f"stopped at the case's limit of {timeout_ms} ms of simulated time"
                write_record(body.__name__, False, message, figures)
                raise
            write_record(body.__name__, True, summary, figures)

        return cocotb.test(timeout_time=timeout_ms, timeout_unit="ms")(test)

    return wrap
