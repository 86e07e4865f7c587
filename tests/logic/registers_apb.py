"""APB tests of kakrx_registers, run by tests/test_registers.py through the cocotb runner."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from kakrx.registers import FIELDS, REGISTERS

PULSE = "w1 pulse"
READ_ONLY = "r"
LOADED = "rw, load"

APB_OUTPUTS = ("prdata", "pready", "pslverr")
UNMAPPED = (0x38, 0x3C, 0x80, 0xFC, 0x01, 0x06, 0x0A)


def port(register, field):
    return f"{register}_{field}"


def output_ports():
    names = list(APB_OUTPUTS)
    for register, fields in FIELDS.items():
        names += [port(register, name) for name, field in fields.items() if field.access != READ_ONLY]
    return names


def input_ports():
    names = []
    for register, fields in FIELDS.items():
        for name, field in fields.items():
            if field.access == READ_ONLY:
                names.append(port(register, name))
            elif field.access == LOADED:
                names += [port(register, name) + "_next", port(register, name) + "_load"]
    return names


def number(handle):
    value = handle.value
    assert value.is_resolvable, f"{handle._name} is {value}"
    return int(value)


def word(register, values):
    """Register word from {field: value}, fields not given taken as 0."""
    result = 0
    for name, value in values.items():
        field = FIELDS[register][name]
        assert 0 <= value < 1 << field.width
        result |= value << field.shift
    return result


def split(register, data):
    return {name: (data >> field.shift) & ((1 << field.width) - 1) for name, field in FIELDS[register].items()}


def readable(register):
    return {name: field for name, field in FIELDS[register].items() if field.access != PULSE}


def writable(register):
    return {name: field for name, field in FIELDS[register].items() if field.access in ("rw", LOADED)}


async def start(dut):
    """Start pclk, reset with every input low and check the outputs during and after reset."""
    dut.presetn.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", *input_ports()):
        getattr(dut, name).value = 0
    Clock(dut.pclk, 10, unit="ns").start()

    await Timer(1, unit="ns")
    check_reset_outputs(dut)
    for _ in range(2):
        await FallingEdge(dut.pclk)
    dut.presetn.value = 1
    await FallingEdge(dut.pclk)
    check_reset_outputs(dut)


def check_reset_outputs(dut):
    for name in output_ports():
        number(getattr(dut, name))
    assert number(dut.prdata) == 0
    assert number(dut.pready) == 1
    assert number(dut.pslverr) == 0
    for register, fields in FIELDS.items():
        for name, field in fields.items():
            if field.access != READ_ONLY:
                expected = 0 if field.access == PULSE else field.reset
                assert number(getattr(dut, port(register, name))) == expected, f"{register}.{name}"


async def transfer(dut, address, data=None):
    """One APB transfer, driven at falling edges; returns (read data, pslverr)."""
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = 0 if data is None else data
    await FallingEdge(dut.pclk)

    # access cycle, the response is valid until the next rising edge
    dut.penable.value = 1
    assert number(dut.pready) == 1
    result = number(dut.prdata), number(dut.pslverr)
    await FallingEdge(dut.pclk)

    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    assert number(dut.pslverr) == 0
    assert number(dut.prdata) == 0
    return result


async def read(dut, address):
    data, error = await transfer(dut, address)
    assert error == 0, f"pslverr on read of {address:#x}"
    return data


async def write(dut, address, data):
    _, error = await transfer(dut, address, data)
    assert error == 0, f"pslverr on write of {address:#x}"


async def check_all(dut, expected):
    """Every register against {register: word} and the field outputs against the words."""
    for register, value in expected.items():
        assert await read(dut, REGISTERS[register]) == value, f"{register} reads wrong"
        for name, field_value in split(register, value).items():
            if FIELDS[register][name].access in ("rw", LOADED):
                assert number(getattr(dut, port(register, name))) == field_value, f"{register}.{name}"


def reset_words():
    return {
        register: word(register, {name: field.reset for name, field in readable(register).items() if field.reset is not None})
        for register in FIELDS
    }


@cocotb.test()
async def reset_values(dut):
    await start(dut)
    await check_all(dut, reset_words())


@cocotb.test()
async def write_and_read_back(dut):
    await start(dut)
    expected = reset_words()

    # Each register gets its own pattern, so a write that lands in the wrong register or
    # field shows up in the full read-back below.
    for pattern in (0xFFFFFFFF, 0xA5C3_5A3C, 0x0000_0000, 0x1234_5678):
        for index, register in enumerate(FIELDS):
            fields = writable(register)
            if not fields:
                continue
            data = pattern ^ (0x0101_0101 * index)
            await write(dut, REGISTERS[register], data)
            expected[register] = word(register, {name: value for name, value in split(register, data).items() if name in fields})
        await check_all(dut, expected)


@cocotb.test()
async def read_only_fields_show_inputs(dut):
    await start(dut)
    read_only = {register: {name: field for name, field in fields.items() if field.access == READ_ONLY} for register, fields in FIELDS.items()}
    read_only = {register: fields for register, fields in read_only.items() if fields}
    assert set(read_only) == {"status", "link", "error_count", "bit_count"}

    for seed in (0x9E3779B9, 0x6A09E667, 0):
        for register, fields in read_only.items():
            values = {}
            for position, (name, field) in enumerate(fields.items()):
                value = (seed >> position | seed << (32 - position)) & ((1 << field.width) - 1)
                values[name] = value
                getattr(dut, port(register, name)).value = value
            await FallingEdge(dut.pclk)

            await write(dut, REGISTERS[register], 0xFFFFFFFF if seed else 0x5555AAAA)
            assert await read(dut, REGISTERS[register]) == word(register, values), register


@cocotb.test()
async def write_one_pulses(dut):
    await start(dut)
    pulses = [name for name, field in FIELDS["control"].items() if field.access == PULSE]
    assert pulses == ["start", "abort", "clear_counters"]

    for name in pulses:
        other = [port("control", pulse) for pulse in pulses if pulse != name]
        samples = {port("control", pulse): [] for pulse in pulses}

        async def watch():
            for _ in range(6):
                await FallingEdge(dut.pclk)
                for signal in samples:
                    samples[signal].append(number(getattr(dut, signal)))

        task = cocotb.start_soon(watch())
        await write(dut, REGISTERS["control"], 1 << FIELDS["control"][name].shift)
        await task

        # The write takes effect at the edge that ends the access cycle, so the pulse is
        # seen at the second falling edge of the watch and at no other.
        assert samples[port("control", name)] == [0, 1, 0, 0, 0, 0], name
        for signal in other:
            assert samples[signal] == [0] * 6, signal
        assert await read(dut, REGISTERS["control"]) == 0

    # writing zeros raises nothing
    samples = []

    async def watch_all():
        for _ in range(6):
            await FallingEdge(dut.pclk)
            samples.append(sum(number(getattr(dut, port("control", pulse))) for pulse in pulses))

    task = cocotb.start_soon(watch_all())
    await write(dut, REGISTERS["control"], 0)
    await task
    assert samples == [0] * 6


@cocotb.test()
async def load_wins_over_software(dut):
    await start(dut)
    codes = REGISTERS["codes"]

    # load alone
    dut.codes_tap_next.value = 21
    dut.codes_tap_load.value = 1
    await FallingEdge(dut.pclk)
    dut.codes_tap_load.value = 0
    assert number(dut.codes_tap) == 21
    assert await read(dut, codes) == word("codes", {"boost": 7, "tap": 21, "level": 0})

    # The load is held through the access cycle, so it meets the software write at the
    # same rising edge. The loaded field keeps the sequencer's value, the others take the write.
    dut.codes_tap_next.value = 5
    dut.codes_tap_load.value = 1
    await write(dut, codes, word("codes", {"boost": 2, "tap": 60, "level": 33}))
    dut.codes_tap_load.value = 0
    assert number(dut.codes_tap) == 5
    assert number(dut.codes_boost) == 2
    assert number(dut.codes_level) == 33
    assert await read(dut, codes) == word("codes", {"boost": 2, "tap": 5, "level": 33})

    # every loaded field, the other order of values
    loaded = [(register, name) for register, fields in FIELDS.items() for name, field in fields.items() if field.access == LOADED]
    assert len(loaded) == 6
    for register, name in loaded:
        width = FIELDS[register][name].width
        value = (1 << width) - 2
        getattr(dut, port(register, name) + "_next").value = value
        getattr(dut, port(register, name) + "_load").value = 1
        await write(dut, REGISTERS[register], 0)
        getattr(dut, port(register, name) + "_load").value = 0
        assert number(getattr(dut, port(register, name))) == value, f"{register}.{name}"
        assert split(register, await read(dut, REGISTERS[register]))[name] == value

    # without load the next value is ignored
    dut.trims_trim_odd_next.value = 9
    await FallingEdge(dut.pclk)
    await FallingEdge(dut.pclk)
    assert number(dut.trims_trim_odd) == 0


@cocotb.test()
async def unmapped_addresses(dut):
    await start(dut)
    expected = reset_words()
    for address in UNMAPPED:
        assert await transfer(dut, address) == (0, 1), f"read of {address:#x}"
        assert await transfer(dut, address, 0xFFFFFFFF) == (0, 1), f"write of {address:#x}"
    await check_all(dut, expected)
    for address in REGISTERS.values():
        assert (await transfer(dut, address))[1] == 0


@cocotb.test()
async def asynchronous_reset(dut):
    await start(dut)
    await write(dut, REGISTERS["trims"], 0)
    await write(dut, REGISTERS["sar"], 0xFF)

    # reset between clock edges
    await Timer(2, unit="ns")
    dut.presetn.value = 0
    await Timer(1, unit="ns")
    check_reset_outputs(dut)
    dut.presetn.value = 1
