"""Reset test: every output of kakrx_logic known while reset is held and after its release."""

from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from kakrx.logic_harness import OUTPUT_PORTS, Apb, case, start_clock

HOLD_CYCLES = 8
WATCH_CYCLES = 32


def unknown_bits(dut):
    """{port: [bit, ...]} of outputs that are X or Z, bit 0 the least significant."""
    found = {}
    for name in OUTPUT_PORTS:
        text = str(getattr(dut, name).value)
        bits = [len(text) - 1 - index for index, char in enumerate(text) if char not in "01"]
        if bits:
            found[name] = sorted(bits)
    return found


@case()
async def reset_outputs(dut, figures):
    dut.reset_n.value = 0
    dut.q.value = 0
    dut.e.value = 0
    Apb(dut).idle()
    start_clock(dut)

    seen = {}
    await ClockCycles(dut.clk312, HOLD_CYCLES)
    await ReadOnly()
    for name, bits in unknown_bits(dut).items():
        seen.setdefault(name, set()).update(bits)

    await RisingEdge(dut.clk312)
    dut.reset_n.value = 1
    for _ in range(WATCH_CYCLES):
        await RisingEdge(dut.clk312)
        await ReadOnly()
        for name, bits in unknown_bits(dut).items():
            seen.setdefault(name, set()).update(bits)

    figures["reset_unknown"] = len(seen)
    listed = ", ".join(f"{name}[{','.join(str(bit) for bit in sorted(bits)[:4])}]" for name, bits in seen.items())
    assert not seen, f"unknown or floating outputs: {listed}"
    return f"{len(OUTPUT_PORTS)} outputs known during {HOLD_CYCLES} clk312 cycles of reset and {WATCH_CYCLES} after"
