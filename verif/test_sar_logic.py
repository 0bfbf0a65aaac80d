import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from verif.expected import MID_CODE, expected_code, read_parameters

PERIOD_PS = 62500
HALF_PS = PERIOD_PS // 2

# half cycles from the start edge to the rise and the fall of sample, then cycles to the rise of rejoin and
# compare, to the fall of compare and to done
SAMPLE_RISE_HALVES = 1
SAMPLE_FALL_HALVES = 9
REJOIN_EDGE = 5
COMPARE_END_EDGE = 15
DONE_EDGE = 15

# a done later than this many cycles after its start counts as missing
DONE_TIMEOUT = 24


def now():
    return get_sim_time("step")


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.parameters = read_parameters(os.environ["LOGIC_BENCH_PARAMETERS"])
        self.full_scale = self.parameters.full_scale_v
        self.checked = 0
        self.errors = []
        self.dones = []
        self.sample_rises = 0
        self.sample_window = None
        self.rejoin_window = None
        self.compare_window = None
        self.feed = None
        self.fed = []
        self.clock = None

    def fail(self, text):
        self.errors.append(text)
        if len(self.errors) <= 20:
            self.dut._log.error("%s at %.1f ns: %s", self.name, now() / 1000, text)

    def check(self, what, got, wanted):
        self.checked += 1
        if got != wanted:
            self.fail(f"{what}: {got}, expected {wanted}")

    def code(self, vin):
        return expected_code(self.parameters, vin)

    def read(self, signal):
        value = signal.value
        if not value.is_resolvable:
            self.fail(f"{signal._name} is {value}")
            return None
        return value.to_unsigned()

    # clock and watchers
    def run_clock(self, start_high=True):
        self.clock = Clock(self.dut.clk, PERIOD_PS, "step")
        self.clock.start(start_high=start_high)

    async def watch_done(self):
        while True:
            await RisingEdge(self.dut.done)
            await ReadOnly()
            rise = now()
            self.dones.append((rise, self.read(self.dut.data)))
            await FallingEdge(self.dut.done)
            if now() - rise != PERIOD_PS:
                self.fail(f"done {(now() - rise) / 1000} ns wide")

    async def watch_sample(self):
        while True:
            await RisingEdge(self.dut.sample)
            rise = now()
            self.sample_rises += 1
            if self.feed:
                vin = self.feed.pop(0)
                self.dut.vin.value = vin
                self.fed.append(vin)
            await FallingEdge(self.dut.sample)
            self.sample_window = (rise, now())

    async def watch_window(self, signal, opens, closes, attribute):
        while True:
            await opens(signal)
            opened = now()
            await closes(signal)
            setattr(self, attribute, (opened, now()))

    async def begin(self):
        dut = self.dut
        dut.start.value = 0
        dut.pd.value = 0
        dut.rst_n.value = 0
        dut.vin.value = 0.0
        self.run_clock(start_high=False)
        cocotb.start_soon(self.watch_done())
        cocotb.start_soon(self.watch_sample())
        cocotb.start_soon(self.watch_window(self.dut.rejoin, FallingEdge, RisingEdge, "rejoin_window"))
        cocotb.start_soon(self.watch_window(self.dut.compare, RisingEdge, FallingEdge, "compare_window"))
        await self.falling(3)
        dut.rst_n.value = 1
        await self.falling(2)

    async def falling(self, count=1):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def start_for(self, vin, halves):
        """Starts a conversion of vin and returns that many half cycles after its start edge."""
        self.dut.vin.value = vin
        self.dut.start.value = 1
        await RisingEdge(self.dut.clk)
        for half in range(halves):
            await (RisingEdge(self.dut.clk) if half % 2 else FallingEdge(self.dut.clk))
        self.dut.start.value = 0

    async def quiet(self, cycles, what):
        seen = len(self.dones)
        await self.falling(cycles)
        if len(self.dones) != seen:
            self.fail(f"{len(self.dones) - seen} done pulses {what}")

    def record(self):
        with open(os.environ["LOGIC_BENCH_RECORD"], "a") as file:
            file.write(json.dumps({"test": self.name, "checked": self.checked, "failures": len(self.errors)}) + "\n")

    # one conversion from a start pulse of one cycle, driven at a falling edge
    async def convert(self, vin, gap=0):
        await self.falling(gap)
        seen = len(self.dones)
        self.sample_window = self.rejoin_window = self.compare_window = None
        self.dut.vin.value = vin
        self.dut.start.value = 1
        start_edge = now() + HALF_PS
        await self.falling()
        self.dut.start.value = 0
        for _ in range(DONE_TIMEOUT):
            if len(self.dones) > seen:
                break
            await self.falling()
        if len(self.dones) != seen + 1:
            self.fail(f"{len(self.dones) - seen} done pulses for one conversion of {vin:.6f} V")
            self.checked += 1
            return None
        rise, data = self.dones[-1]
        if rise - start_edge != DONE_EDGE * PERIOD_PS:
            self.fail(f"done {(rise - start_edge) / PERIOD_PS} cycles after start")
        if self.sample_window != (start_edge + SAMPLE_RISE_HALVES * HALF_PS, start_edge + SAMPLE_FALL_HALVES * HALF_PS):
            self.fail(f"sample high over {self.window(self.sample_window, start_edge)} cycles from start")
        if self.rejoin_window != (start_edge, start_edge + REJOIN_EDGE * PERIOD_PS):
            self.fail(f"rejoin low over {self.window(self.rejoin_window, start_edge)} cycles from start")
        if self.compare_window != (start_edge + REJOIN_EDGE * PERIOD_PS, start_edge + COMPARE_END_EDGE * PERIOD_PS):
            self.fail(f"compare high over {self.window(self.compare_window, start_edge)} cycles from start")
        self.check(f"code of {vin:.6f} V", data, self.code(vin))
        return data

    @staticmethod
    def window(times, origin):
        return None if times is None else tuple((time - origin) / PERIOD_PS for time in times)

    def random_inputs(self, seed, count, span=1.25):
        draw = random.Random(seed)
        return [draw.uniform(-span, span) * self.full_scale for _ in range(count)]


async def run(dut, name, sequence):
    bench = Bench(dut, name)
    try:
        await bench.begin()
        await sequence(bench)
        await bench.falling(2)
        if str(dut.done.value) != "0":
            bench.fail("done still high at the end")
    except Exception as error:
        bench.fail(f"sequence stopped: {error!r}")
        raise
    finally:
        bench.record()
    dut._log.info("%s: %d checked, %d failures", name, bench.checked, len(bench.errors))
    assert not bench.errors, f"{len(bench.errors)} failures, first: {bench.errors[0]}"


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def random_conversions(dut):
    async def sequence(bench):
        edges = [-2.0, -1.0, -0.5 / 512, 0.0, 0.5 / 512, 1.0, 2.0]
        inputs = [edge * bench.full_scale for edge in edges] + bench.random_inputs(11, 640)
        gaps = random.Random(12)
        for vin in inputs:
            await bench.convert(vin, gap=gaps.randrange(4))
        await bench.quiet(DONE_TIMEOUT, "after the last conversion")

    await run(dut, "random_conversions", sequence)


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def code_ramp(dut):
    async def sequence(bench):
        # two inputs an LSB, a fixed fraction off the ideal transitions, across every code
        lsb = bench.full_scale / 512
        for step in range(-1040, 1040):
            await bench.convert((step + 0.37) * lsb / 2)
        codes = {data for _, data in bench.dones}
        if len(codes) < 1000:
            bench.fail(f"ramp gave {len(codes)} distinct codes")

    await run(dut, "code_ramp", sequence)


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def back_to_back(dut):
    count = 400

    async def sequence(bench):
        bench.feed = bench.random_inputs(21, count)
        first = bench.sample_rises
        dut.start.value = 1
        for _ in range(16 * count + DONE_TIMEOUT):
            if len(bench.fed) >= count:
                break
            await bench.falling()
        dut.start.value = 0
        for _ in range(DONE_TIMEOUT):
            if len(bench.dones) >= count:
                break
            await bench.falling()
        await bench.quiet(DONE_TIMEOUT, "after start fell")

        started = bench.sample_rises - first
        if started != count or len(bench.dones) != count:
            bench.fail(f"{started} conversions started and {len(bench.dones)} done pulses for {count} inputs")
        for index, ((rise, data), vin) in enumerate(zip(bench.dones, bench.fed)):
            bench.check(f"back-to-back code {index} of {vin:.6f} V", data, bench.code(vin))
            if index and rise - bench.dones[index - 1][0] != 16 * PERIOD_PS:
                bench.fail(f"done {index} {(rise - bench.dones[index - 1][0]) / PERIOD_PS} cycles after the one before")

    await run(dut, "back_to_back", sequence)


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def start_while_busy(dut):
    async def sequence(bench):
        inputs = bench.random_inputs(31, DONE_EDGE, span=0.9)
        for edge, first in enumerate(inputs, 1):
            second = first + (0.5 if first < 0 else -0.5) * bench.full_scale
            seen = len(bench.dones)
            dut.vin.value = first
            dut.start.value = 1
            await bench.falling()
            dut.start.value = 0

            # the second input is applied after the first is held, and start again so that it is seen at rising
            # edge `edge` of the conversion
            for falling in range(1, 24):
                if falling == edge:
                    dut.start.value = 1
                if falling == edge + 1:
                    dut.start.value = 0
                if falling == 5:
                    await Timer(1, "ns")
                    dut.vin.value = second
                await bench.falling()
            dut.start.value = 0
            await bench.quiet(DONE_TIMEOUT, "after the conversion")

            dones = bench.dones[seen:]
            if len(dones) != 1:
                bench.fail(f"{len(dones)} done pulses with start again at edge {edge}")
            bench.check(f"code with start again at edge {edge}", dones[0][1] if dones else None, bench.code(first))

    await run(dut, "start_while_busy", sequence)


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def power_down(dut):
    async def sequence(bench):
        draw = random.Random(41)
        # half cycles after the start edge at which the clock stops: tracking, then two points in the comparisons
        for halves in list(range(9)) + [12, 25]:
            kept = await bench.convert(draw.uniform(-1, 1) * bench.full_scale, gap=1)

            await bench.start_for(draw.uniform(-1, 1) * bench.full_scale, halves)
            bench.clock.stop()
            clock_high = str(dut.clk.value) == "1"
            await Timer(20, "ns")

            dut.pd.value = 1
            await Timer(2, "ns")
            if (str(dut.sample.value) != "0" or str(dut.rejoin.value) != "1" or str(dut.latch_clk.value) != "0"
                    or str(dut.compare.value) != "0"):
                bench.fail(f"conversion not aborted by pd after {halves} half cycles: sample {dut.sample.value}, "
                           f"rejoin {dut.rejoin.value}, latch_clk {dut.latch_clk.value}, compare {dut.compare.value}")
            if bench.read(dut.dac_n) != MID_CODE:
                bench.fail(f"dac_n {dut.dac_n.value} in power-down")
            await Timer(500, "ns")
            dut.pd.value = 0
            await Timer(200, "ns")
            bench.run_clock(start_high=not clock_high)

            await bench.quiet(DONE_TIMEOUT, f"after pd at {halves} half cycles")
            bench.check(f"data kept through pd at {halves} half cycles", bench.read(dut.data), kept)
            await bench.convert(draw.uniform(-1, 1) * bench.full_scale)

    await run(dut, "power_down", sequence)


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def reset_mid_conversion(dut):
    async def sequence(bench):
        draw = random.Random(51)
        # reset after every half cycle from the start edge to the falling edge before done
        for halves in range(1, 2 * DONE_EDGE):
            await bench.convert(draw.uniform(-1, 1) * bench.full_scale, gap=1)

            await bench.start_for(draw.uniform(-1, 1) * bench.full_scale, halves)
            await Timer(5, "ns")
            dut.rst_n.value = 0
            await Timer(2, "ns")
            if str(dut.done.value) != "0" or str(dut.sample.value) != "0" or str(dut.compare.value) != "0":
                bench.fail(f"done {dut.done.value}, sample {dut.sample.value}, compare {dut.compare.value} in reset")
            bench.check(f"data in reset after {halves} half cycles", bench.read(dut.data), 0)
            await Timer(10, "ns")
            dut.rst_n.value = 1

            await bench.quiet(DONE_TIMEOUT, f"after reset at {halves} half cycles")
            if bench.read(dut.data) != 0:
                bench.fail(f"data {dut.data.value} after reset")
            await bench.convert(draw.uniform(-1, 1) * bench.full_scale)

    await run(dut, "reset_mid_conversion", sequence)
