# ------------------------------------------------------------------------
# behaviour.py  cycle behaviour of rowsieve_macro with memory faults
# ------------------------------------------------------------------------

from dataclasses import dataclass

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import LogicArray

WORDS = 16
BITS = 16

DOUT_HOLD_PS = 500
ACCESS_PS = 5000


# ------------------------------------------------------------------------
# cell faults
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class StuckAt:
    word: int
    bit: int
    value: int


@dataclass(frozen=True)
class Transition:
    """A cell that cannot rise (rising=True) or cannot fall."""
    word: int
    bit: int
    rising: bool


@dataclass(frozen=True)
class StuckOpen:
    """A cell that its access devices never reach.

    Writes leave it alone. Its bitlines stay at the precharge level in a
    read, so the column's amplifier resolves on its own offset and the read
    gives sensed, the same value after any word.
    """
    word: int
    bit: int
    sensed: int


@dataclass(frozen=True)
class IncorrectRead:
    """A read of the cell while it holds value returns the complement and
    leaves the cell as it was."""
    word: int
    bit: int
    value: int


@dataclass(frozen=True)
class DestructiveRead:
    """A read of the cell while it holds value flips it.

    A deceptive read still returns value, a plain one the flipped cell.
    """
    word: int
    bit: int
    value: int
    deceptive: bool


# ------------------------------------------------------------------------
# coupling between words, one bit
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class IdempotentCoupling:
    """A rise (or fall) of the aggressor forces the victim to value."""
    aggressor: int
    victim: int
    bit: int
    rising: bool
    value: int


@dataclass(frozen=True)
class InversionCoupling:
    """A rise (or fall) of the aggressor inverts the victim."""
    aggressor: int
    victim: int
    bit: int
    rising: bool


@dataclass(frozen=True)
class StateCoupling:
    """While the aggressor holds state, the victim is forced to value."""
    aggressor: int
    victim: int
    bit: int
    state: int
    value: int


@dataclass(frozen=True)
class ReadDisturb:
    """A read of the aggressor word forces the victim, the same bit of a
    neighbouring word, to value."""
    aggressor: int
    victim: int
    bit: int
    value: int


@dataclass(frozen=True)
class Retention:
    """A cell holding value loses it once cycles clock edges have passed
    since it was last written. Reads do not restore it."""
    word: int
    bit: int
    value: int
    cycles: int


# ------------------------------------------------------------------------
# faults between bits of one word
# ------------------------------------------------------------------------

# Both bits are written by the same access. The aggressor's transition acts
# after the write, so the victim ends forced (or inverted) whatever was
# written to it.

@dataclass(frozen=True)
class IntraWordIdempotentCoupling:
    """A rise (or fall) of the aggressor bit forces the victim bit to value."""
    word: int
    aggressor: int
    victim: int
    rising: bool
    value: int


@dataclass(frozen=True)
class IntraWordInversionCoupling:
    """A rise (or fall) of the aggressor bit inverts the victim bit."""
    word: int
    aggressor: int
    victim: int
    rising: bool


@dataclass(frozen=True)
class IntraWordStateCoupling:
    """While the aggressor bit holds state, the victim bit is forced to value."""
    word: int
    aggressor: int
    victim: int
    state: int
    value: int


@dataclass(frozen=True)
class Bridge:
    """Two cells of one word shorted. Both settle to the AND (or OR) of the
    values written."""
    word: int
    first: int
    second: int
    wired_and: bool


# ------------------------------------------------------------------------
# address faults
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class DecoderAlias:
    """Address selects the row of another address, and its own row is lost."""
    address: int
    row: int


@dataclass(frozen=True)
class NoWord:
    """Address opens no row. Writes are lost, and a read gives sensed, the
    word that the amplifiers' own offsets decide with every bitline at the
    precharge level."""
    address: int
    sensed: int


@dataclass(frozen=True)
class TwoWords:
    """Address opens its own row and another. Writes reach both, and reads
    give the wired AND (or OR) of the two."""
    address: int
    other: int
    wired_and: bool


# ------------------------------------------------------------------------
# array
# ------------------------------------------------------------------------

def wired(values, wired_and):
    if any(value is None for value in values):
        return None
    return int(all(values)) if wired_and else int(any(values))


class Array:
    """16 words of 16 cells. A cell holds 0, 1 or None (never written).

    now is the clock edge of the access, which the macro sets.
    """

    def __init__(self, faults=()):
        self.faults = list(faults)
        self.cells = [[None] * BITS for _ in range(WORDS)]
        self.written = [[0] * BITS for _ in range(WORDS)]
        self.now = 0
        for fault in self.faults:
            if isinstance(fault, StuckAt):
                self.cells[fault.word][fault.bit] = fault.value

    def of(self, kind):
        return [fault for fault in self.faults if isinstance(fault, kind)]

    def rows(self, address):
        for fault in self.of(NoWord):
            if fault.address == address:
                return []
        for fault in self.of(DecoderAlias):
            if fault.address == address:
                return [fault.row]
        for fault in self.of(TwoWords):
            if fault.address == address:
                return [address, fault.other]
        return [address]

    def stuck_open(self, row, bit):
        for fault in self.of(StuckOpen):
            if (fault.word, fault.bit) == (row, bit):
                return fault
        return None

    # read

    def read(self, address):
        self.decay()
        rows = self.rows(address)
        if not rows:
            sensed = next(fault.sensed for fault in self.of(NoWord) if fault.address == address)
            return [(sensed >> bit) & 1 for bit in range(BITS)]

        wired_and = all(fault.wired_and for fault in self.of(TwoWords) if fault.address == address)
        word = [wired([self.read_cell(row, bit) for row in rows], wired_and) for bit in range(BITS)]
        for row in rows:
            self.disturb(row)
        return word

    def read_cell(self, row, bit):
        opened = self.stuck_open(row, bit)
        if opened:
            return opened.sensed

        value = self.cells[row][bit]
        for fault in self.of(DestructiveRead):
            if (fault.word, fault.bit, fault.value) == (row, bit, value):
                self.cells[row][bit] = 1 - value
                return value if fault.deceptive else 1 - value
        for fault in self.of(IncorrectRead):
            if (fault.word, fault.bit, fault.value) == (row, bit, value):
                return 1 - value
        return value

    def disturb(self, row):
        for fault in self.of(ReadDisturb):
            if fault.aggressor == row:
                self.cells[fault.victim][fault.bit] = fault.value
        self.hold_states()

    # write

    def write(self, address, word):
        self.decay()
        for row in self.rows(address):
            changed = []
            for bit in range(BITS):
                if self.stuck_open(row, bit):
                    continue
                old = self.cells[row][bit]
                new = self.set_cell(row, bit, (word >> bit) & 1)
                self.written[row][bit] = self.now
                if old is not None and old != new:
                    changed.append((bit, new))

            for bit, new in changed:
                self.couple(row, bit, new == 1)
            self.bridge(row)
        self.hold_states()

    def set_cell(self, row, bit, value):
        old = self.cells[row][bit]
        new = value
        for fault in self.of(StuckAt):
            if (fault.word, fault.bit) == (row, bit):
                new = fault.value
        for fault in self.of(Transition):
            if (fault.word, fault.bit) == (row, bit):
                if fault.rising and old != 1 and new == 1:
                    new = old
                if not fault.rising and old != 0 and new == 0:
                    new = old
        self.cells[row][bit] = new
        return new

    def couple(self, row, bit, rose):
        victims = []
        for fault in self.of(IdempotentCoupling) + self.of(InversionCoupling):
            if (fault.aggressor, fault.bit, fault.rising) == (row, bit, rose):
                victims.append((fault.victim, fault.bit, fault))
        for fault in self.of(IntraWordIdempotentCoupling) + self.of(IntraWordInversionCoupling):
            if (fault.word, fault.aggressor, fault.rising) == (row, bit, rose):
                victims.append((row, fault.victim, fault))

        for victim_row, victim_bit, fault in victims:
            victim = self.cells[victim_row][victim_bit]
            if isinstance(fault, (IdempotentCoupling, IntraWordIdempotentCoupling)):
                self.cells[victim_row][victim_bit] = fault.value
            elif victim is not None:
                self.cells[victim_row][victim_bit] = 1 - victim

    def hold_states(self):
        for fault in self.of(StateCoupling):
            if self.cells[fault.aggressor][fault.bit] == fault.state:
                self.cells[fault.victim][fault.bit] = fault.value
        for fault in self.of(IntraWordStateCoupling):
            if self.cells[fault.word][fault.aggressor] == fault.state:
                self.cells[fault.word][fault.victim] = fault.value

    def bridge(self, row):
        for fault in self.of(Bridge):
            if fault.word != row:
                continue
            cells = self.cells[row]
            value = wired([cells[fault.first], cells[fault.second]], fault.wired_and)
            cells[fault.first] = cells[fault.second] = value

    # retention

    def decay(self):
        for fault in self.of(Retention):
            cell = self.cells[fault.word][fault.bit]
            if cell == fault.value and self.now - self.written[fault.word][fault.bit] >= fault.cycles:
                self.cells[fault.word][fault.bit] = 1 - cell


# ------------------------------------------------------------------------
# macro ports
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Access:
    edge: int
    test_port: bool
    address: int
    write: bool
    word: int


def word_text(cells):
    """dout as Verilog bit text, bit 15 first, x for a never-written cell."""
    return "".join("x" if cell is None else str(cell) for cell in reversed(cells))


class Macro:
    """rowsieve_macro at its ports, one access per rising clock edge.

    Every input latch takes the test port (ta, twe, td) while ten is high
    and the pins (a, we, d) while it is low. A read drives q unknown from
    just after the 0.5 ns hold and the stored word from the 5 ns access.
    A write leaves q alone.
    """

    def __init__(self, faults=()):
        self.array = Array(faults)
        self.accesses = []
        self.edge = 0

    def access(self, ten, a, we, d, ta, twe, td):
        """One rising edge. Returns the word read, or None for a write."""
        self.edge += 1
        if ten:
            address, write, word = ta, twe, td
        else:
            address, write, word = a, we, d
        self.accesses.append(Access(self.edge, bool(ten), address, bool(write),
                                    word if write else 0))
        self.array.now = self.edge

        if write:
            self.array.write(address, word)
            return None
        return self.array.read(address)

    async def serve(self, clk, q, ten, a, we, d, ta, twe, td):
        """Run against the handles until the test ends."""
        handles = (ten, a, we, d, ta, twe, td)
        while True:
            await RisingEdge(clk)

            # Values read here are the ones from before this edge's flops
            # update. An unknown input stops the test, because the macro's
            # latches would then take a random word.
            values = [handle.value for handle in handles]
            if not all(value.is_resolvable for value in values):
                raise ValueError(f"unknown macro input at edge {self.edge + 1}: {values}")

            cells = self.access(*(int(value) for value in values))
            if cells is not None:
                cocotb.start_soon(self.drive_read(q, cells))

    @staticmethod
    async def drive_read(q, cells):
        await Timer(DOUT_HOLD_PS + 10, unit="ps")
        q.value = LogicArray("x" * BITS)

        await Timer(ACCESS_PS - DOUT_HOLD_PS - 10, unit="ps")
        q.value = LogicArray(word_text(cells))
