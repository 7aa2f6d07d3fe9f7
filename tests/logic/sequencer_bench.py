"""Sequencer against its reference model"""

import random

import cocotb
from cocotb.triggers import Timer

from sequencer_model import PERIOD_CLOCKS, Sequencer

HALF_PERIOD_NS = 375
SETTLE_NS = 1

# TEST changes are kept this far from a CLK edge, where the release of the clear is a race
EDGE_GUARD_NS = 5

RANDOM_SEED = 1
RANDOM_SEGMENTS = 150


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.model = Sequencer()
        self.clk = 0
        self.half_periods = 0
        self.checks = 0
        self.mismatches = []

    async def start(self):
        self.dut.clk.value = 0
        self.dut.test.value = 0
        self.dut.por_n.value = 1
        self.model.set_test(0)
        await Timer(HALF_PERIOD_NS, "ns")
        self.check("start")

    def check(self, where):
        self.checks += 1
        got = (str(self.dut.inj.value), str(self.dut.strobe.value))
        expected = tuple(str(value) for value in self.model.outputs)
        if got != expected:
            self.mismatches.append(
                f"{where}, half period {self.half_periods}, edge {self.model.rising_edges}: "
                f"INJ, STROBE = {got}, expected {expected}")

    async def half_period(self, test_level=None, offset_ns=None):
        """One CLK edge, and a TEST change inside the half period that it starts."""
        self.clk ^= 1
        self.half_periods += 1
        self.dut.clk.value = self.clk
        if self.clk:
            self.model.rising()
        else:
            self.model.falling()
        await Timer(SETTLE_NS, "ns")
        self.check("rising CLK" if self.clk else "falling CLK")
        elapsed = SETTLE_NS

        if test_level is not None:
            await Timer(offset_ns - elapsed, "ns")
            self.dut.test.value = test_level
            self.model.set_test(test_level)
            await Timer(SETTLE_NS, "ns")
            self.check("TEST rise" if test_level else "TEST fall")
            elapsed = offset_ns + SETTLE_NS

        await Timer(HALF_PERIOD_NS - elapsed, "ns")

    async def clocks(self, count):
        for _ in range(2 * count):
            await self.half_period()

    async def set_test(self, level, clk_level, offset_ns=HALF_PERIOD_NS // 2):
        """Change TEST in the next half period in which CLK is at clk_level."""
        if self.clk != clk_level ^ 1:
            await self.half_period()
        await self.half_period(level, offset_ns)

    async def change_after_edge(self, count, level, clk_level, offset_ns=HALF_PERIOD_NS // 2):
        """Change TEST in the CLK high or low phase that follows rising edge number count."""
        last = count - 1 if clk_level else count
        while self.model.rising_edges < last or self.clk != clk_level ^ 1:
            await self.half_period()
        await self.half_period(level, offset_ns)

    def verdict(self):
        self.dut._log.info(f"{self.checks} checks, {len(self.mismatches)} mismatches")
        assert not self.mismatches, "\n".join(self.mismatches[:10])


async def cleared_start(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.clocks(2)
    return bench


@cocotb.test()
async def toggle_every_128_clocks(dut):
    """Edge numbers of STROBE and the INJ toggles, written out apart from the model"""
    bench = await cleared_start(dut)
    await bench.set_test(1, clk_level=0)

    strobe_edges = []
    toggle_edges = []
    inj = 0
    for edge in range(1, 10 * PERIOD_CLOCKS + 5):
        await bench.half_period()
        if str(dut.strobe.value) == "1":
            strobe_edges.append(edge)
        await bench.half_period()
        if str(dut.inj.value) != str(inj):
            toggle_edges.append(edge)
            inj ^= 1

    expected_strobes = [PERIOD_CLOCKS * k - 1 for k in range(1, 11)]
    expected_toggles = [PERIOD_CLOCKS * k for k in range(1, 11)]
    dut._log.info(f"STROBE high after rising edges {strobe_edges[:3]} ...")
    dut._log.info(f"INJ toggled after the falling edges that follow rising edges {toggle_edges[:3]} ...")
    assert strobe_edges == expected_strobes, f"STROBE after edges {strobe_edges}"
    assert toggle_edges == expected_toggles, f"INJ toggled after edges {toggle_edges}"
    bench.verdict()


@cocotb.test()
async def held_clear_while_test_low(dut):
    """CLK runs for three toggle periods with TEST low"""
    bench = await cleared_start(dut)
    await bench.clocks(3 * PERIOD_CLOCKS)
    bench.verdict()


@cocotb.test()
async def test_falls_mid_count(dut):
    """TEST falls after several counts, around a toggle too, in either CLK phase"""
    bench = await cleared_start(dut)
    counts = [1, 2, 64, 126, 127, 128, 129, 255, 256, 383]
    for count in counts:
        for clk_level in (1, 0):
            await bench.set_test(1, clk_level=0)
            await bench.change_after_edge(count, 0, clk_level)
            await bench.clocks(3)
            await bench.set_test(1, clk_level=0)
            await bench.clocks(PERIOD_CLOCKS + 40)
            await bench.set_test(0, clk_level=1)
            await bench.clocks(2)
            dut._log.info(f"TEST fell after edge {count} with CLK {'high' if clk_level else 'low'}")
    bench.verdict()


@cocotb.test()
async def test_rises_in_either_phase(dut):
    """TEST rises early, midway and late in the CLK high and low phases"""
    bench = await cleared_start(dut)
    for clk_level in (1, 0):
        for offset in (EDGE_GUARD_NS, HALF_PERIOD_NS // 2, HALF_PERIOD_NS - EDGE_GUARD_NS):
            await bench.set_test(1, clk_level=clk_level, offset_ns=offset)
            await bench.clocks(2 * PERIOD_CLOCKS + 3)
            await bench.set_test(0, clk_level=1)
            await bench.clocks(2)
            dut._log.info(f"TEST rose {offset} ns into the CLK {'high' if clk_level else 'low'} phase")
    bench.verdict()


@cocotb.test()
async def random_test_changes(dut):
    """TEST high and low for random numbers of clocks, from a fixed seed"""
    bench = await cleared_start(dut)
    generator = random.Random(RANDOM_SEED)
    for segment in range(RANDOM_SEGMENTS):
        offset = generator.randint(EDGE_GUARD_NS, HALF_PERIOD_NS - EDGE_GUARD_NS)
        await bench.set_test(1, clk_level=generator.randint(0, 1), offset_ns=offset)
        await bench.clocks(generator.randint(1, 5 * PERIOD_CLOCKS))
        offset = generator.randint(EDGE_GUARD_NS, HALF_PERIOD_NS - EDGE_GUARD_NS)
        await bench.set_test(0, clk_level=generator.randint(0, 1), offset_ns=offset)
        await bench.clocks(generator.randint(0, 8))
        if segment % 25 == 24:
            dut._log.info(f"{segment + 1} segments, {bench.half_periods // 2} clocks")
    bench.verdict()


@cocotb.test()
async def power_on_reset_while_counting(dut):
    """The power-on reset pulses low mid-count with TEST high, as after a supply dip"""
    bench = await cleared_start(dut)
    await bench.set_test(1, clk_level=0)
    for count in (5, 127, 200):
        await bench.clocks(count)
        await Timer(HALF_PERIOD_NS // 2, "ns")
        dut.por_n.value = 0
        bench.model.set_power_on_reset(True)
        await Timer(SETTLE_NS, "ns")
        bench.check("reset asserted")
        await bench.clocks(1)
        dut.por_n.value = 1
        bench.model.set_power_on_reset(False)
        await Timer(SETTLE_NS, "ns")
        bench.check("reset released")
        await Timer(HALF_PERIOD_NS // 2 - 2 * SETTLE_NS, "ns")
        await bench.clocks(PERIOD_CLOCKS + 10)
        dut._log.info(f"reset pulsed after {count} clocks")
    bench.verdict()
