# ------------------------------------------------------------------------
# test_bist.py  cocotb tests of rowsieve_bist around the macro model
# ------------------------------------------------------------------------

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import LogicArray

from faults import FAULTS, promised
from rowsieve.model.behaviour import ACCESS_PS, BITS, WORDS, Macro, StuckAt

PERIOD_NS       = 20
INPUT_DELAY_NS  = 1
ALL_ONES        = (1 << BITS) - 1

BACKGROUND_WORDS = [0x0000, 0x5555, 0x3333, 0x0F0F, 0x00FF]
MARCH_CYCLES     = 160
TIMEOUT_MARGIN   = 40

ELEMENTS = [
    ("up",   ["w0"]),
    ("up",   ["r0", "w1"]),
    ("up",   ["r1", "w0"]),
    ("down", ["r0", "w1"]),
    ("down", ["r1", "w0"]),
    ("up",   ["r0"]),
]


def march_c_minus(backgrounds):
    """(address, write, word) of every access in order, word 0 for reads."""
    order = []
    for background in BACKGROUND_WORDS[:backgrounds]:
        for direction, operations in ELEMENTS:
            addresses = range(WORDS) if direction == "up" else reversed(range(WORDS))
            for address in addresses:
                for operation in operations:
                    write = operation[0] == "w"
                    word = background ^ (ALL_ONES if operation[1] == "1" else 0)
                    order.append((address, write, word if write else 0))
    return order


def record_detection(fault, outcome):
    """One line for the runner's coverage table."""
    with open(os.environ["ROWSIEVE_DETECTIONS"], "a") as detections:
        detections.write(f"{fault} {outcome}\n")


# ------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, faults=()):
        self.dut = dut
        self.macro = Macro(faults)
        self.backgrounds = int(dut.bist.BACKGROUNDS.value)
        self.test_cycles = MARCH_CYCLES * self.backgrounds + 1

    async def reset(self):
        dut = self.dut
        dut.bist_start.value = 0
        dut.addr.value = 0
        dut.we.value = 0
        dut.din.value = 0
        dut.dout.value = LogicArray("x" * BITS)
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)

        # Flops are unknown until bist_start low has been sampled once, so
        # the model is attached only after that edge.
        await self.cycle()
        await self.cycle()
        cocotb.start_soon(self.macro.serve(dut.clk, dut.dout, dut.ten,
                                           dut.addr, dut.we, dut.din,
                                           dut.ta, dut.twe, dut.td))

    async def cycle(self):
        """Next rising edge, then past the macro's 0.5 ns input hold."""
        await RisingEdge(self.dut.clk)
        await Timer(INPUT_DELAY_NS, unit="ns")

    def status(self):
        dut = self.dut
        return str(dut.ten.value), str(dut.bist_done.value), str(dut.bist_fail.value)

    def last_access(self):
        return self.macro.accesses[-1]

    async def run_test(self, check_order=True):
        """Raise bist_start and wait for bist_done. Returns bist_fail."""
        first = len(self.macro.accesses)
        self.dut.bist_start.value = 1
        await self.cycle()
        assert self.status() == ("1", "0", "0"), f"after start: ten, done, fail = {self.status()}"

        timeout = self.test_cycles + TIMEOUT_MARGIN
        for cycles in range(1, timeout + 1):
            await self.cycle()
            ten, done, fail = self.status()
            if done == "1":
                assert ten == "0", "ten still high after the edge that raised bist_done"
                break
            assert (ten, fail) == ("1", "0"), f"during the test: ten, fail = {ten}, {fail}"
        else:
            raise AssertionError(f"bist_done not raised within {timeout} cycles")

        if check_order:
            assert cycles == self.test_cycles, f"bist_done after {cycles} cycles, expected {self.test_cycles}"
            self.check_order(first)
        return int(self.dut.bist_fail.value)

    def check_order(self, first):
        taken = [(access.address, access.write, access.word)
                 for access in self.macro.accesses[first:] if access.test_port]
        expected = march_c_minus(self.backgrounds)

        for index, (got, wanted) in enumerate(zip(taken, expected)):
            assert got == wanted, f"access {index}: (address, write, word) {got}, expected {wanted}"
        assert len(taken) >= len(expected), f"{len(taken)} test-port accesses, expected {len(expected)}"

        # The edge that raises bist_done still takes one read of word 15
        # from the test port, which is never compared.
        extra = taken[len(expected):]
        assert [access[:2] for access in extra] == [(WORDS - 1, False)], f"test-port accesses after the last element: {extra}"

    async def pin_write(self, address, word):
        self.dut.addr.value = address
        self.dut.we.value = 1
        self.dut.din.value = word
        await self.cycle()
        access = self.last_access()
        assert not access.test_port, f"pin write taken from the test port: {access}"
        assert (access.address, access.write, access.word) == (address, True, word)

    async def pin_read(self, address):
        self.dut.addr.value = address
        self.dut.we.value = 0
        await self.cycle()
        access = self.last_access()
        assert not access.test_port, f"pin read taken from the test port: {access}"
        assert (access.address, access.write) == (address, False)

        # 1 ns past the access time
        await Timer(ACCESS_PS, unit="ps")
        return self.dut.dout.value


# ------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------

@cocotb.test()
async def test_clean_memory(dut):
    bench = Bench(dut)
    await bench.reset()

    assert await bench.run_test() == 0, "bist_fail raised on a clean memory"

    for _ in range(8):
        await bench.cycle()
        assert bench.status() == ("0", "1", "0"), f"after the test: ten, done, fail = {bench.status()}"
        assert not bench.last_access().test_port


@cocotb.test()
@cocotb.parametrize(fault=[cocotb.Param(value=name, name=name) for name in FAULTS])
async def test_fault(dut, fault):
    injected = FAULTS[fault]
    bench = Bench(dut, [injected.fault])
    await bench.reset()

    # The order is held by the clean-memory test, so a miss here is a
    # detection miss alone. A fault that March theory does not guarantee
    # passes when missed, and the runner lists it.
    guaranteed = promised(injected, bench.backgrounds)
    outcome = "missed"
    try:
        if await bench.run_test(check_order=False) == 1:
            outcome = "detected"
    finally:
        record_detection(fault, outcome)
    assert outcome == "detected" or not guaranteed, f"{fault} not detected"


@cocotb.test()
async def test_start_dropped_mid_test(dut):
    bench = Bench(dut)
    await bench.reset()

    # into down(r0,w1)
    dut.bist_start.value = 1
    for _ in range(100):
        await bench.cycle()
    assert bench.status() == ("1", "0", "0")

    # drop with a pin write waiting
    dut.bist_start.value = 0
    dut.addr.value = 7
    dut.we.value = 1
    dut.din.value = 0x1234
    await bench.cycle()
    assert bench.status() == ("0", "0", "0"), f"at the edge sampling low: ten, done, fail = {bench.status()}"
    assert bench.last_access().test_port, "the dropping edge still takes the sequencer's access"

    # pins from the next edge
    await bench.cycle()
    access = bench.last_access()
    assert (access.test_port, access.address, access.write, access.word) == (False, 7, True, 0x1234)

    assert await bench.pin_read(7) == LogicArray.from_unsigned(0x1234, BITS)
    assert bench.status() == ("0", "0", "0")

    # restart from the first element
    assert await bench.run_test() == 0, "bist_fail raised after a restart on a clean memory"


@cocotb.test()
async def test_start_dropped_after_fail(dut):
    bench = Bench(dut, [StuckAt(word=3, bit=8, value=1)])
    await bench.reset()

    assert await bench.run_test() == 1

    dut.bist_start.value = 0
    await bench.cycle()
    assert bench.status() == ("0", "0", "0"), f"at the edge sampling low: ten, done, fail = {bench.status()}"

    await bench.cycle()
    assert bench.status() == ("0", "0", "0")


@cocotb.test()
async def test_pins_after_done(dut):
    bench = Bench(dut, [StuckAt(word=0, bit=0, value=1)])
    await bench.reset()

    assert await bench.run_test() == 1

    # bist_start stays high throughout
    for address, word in [(5, 0x5555), (10, 0xAAAA), (5, 0xA5A5), (15, 0xFFFF), (10, 0x0001)]:
        await bench.pin_write(address, word)
        assert bench.status() == ("0", "1", "1"), f"during a pin write: ten, done, fail = {bench.status()}"

        value = await bench.pin_read(address)
        assert value == LogicArray.from_unsigned(word, BITS), f"word {address}: read {value}, wrote {word:#06x}"
        assert bench.status() == ("0", "1", "1"), f"during a pin read: ten, done, fail = {bench.status()}"

    # no second test while bist_start stays high
    for _ in range(200):
        await bench.cycle()
        assert bench.status() == ("0", "1", "1")
        assert not bench.last_access().test_port
