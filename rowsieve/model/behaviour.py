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
# memory faults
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
class DecoderAlias:
    """Address selects the row of another address, and its own row is lost."""
    address: int
    row: int


# ------------------------------------------------------------------------
# array
# ------------------------------------------------------------------------

class Array:
    """16 words of 16 cells. A cell holds 0, 1 or None (never written)."""

    def __init__(self, faults=()):
        self.faults = list(faults)
        self.cells = [[None] * BITS for _ in range(WORDS)]
        for fault in self.faults:
            if isinstance(fault, StuckAt):
                self.cells[fault.word][fault.bit] = fault.value

    def row(self, address):
        for fault in self.faults:
            if isinstance(fault, DecoderAlias) and fault.address == address:
                return fault.row
        return address

    def read(self, address):
        return list(self.cells[self.row(address)])

    def write(self, address, word):
        row = self.row(address)
        for bit in range(BITS):
            self.set_cell(row, bit, (word >> bit) & 1)

    def set_cell(self, row, bit, value):
        old = self.cells[row][bit]
        new = value

        # faulty cell
        for fault in self.faults:
            if isinstance(fault, StuckAt) and (fault.word, fault.bit) == (row, bit):
                new = fault.value
            if isinstance(fault, Transition) and (fault.word, fault.bit) == (row, bit):
                if fault.rising and old != 1 and new == 1:
                    new = old
                if not fault.rising and old != 0 and new == 0:
                    new = old
        self.cells[row][bit] = new

        # coupled victims
        if old is None or old == new:
            return
        rose = new == 1
        for fault in self.faults:
            if not isinstance(fault, (IdempotentCoupling, InversionCoupling)):
                continue
            if (fault.aggressor, fault.bit) != (row, bit) or fault.rising != rose:
                continue
            victim = self.cells[fault.victim][fault.bit]
            if isinstance(fault, IdempotentCoupling):
                self.cells[fault.victim][fault.bit] = fault.value
            elif victim is not None:
                self.cells[fault.victim][fault.bit] = 1 - victim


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
