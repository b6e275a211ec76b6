# ------------------------------------------------------------------------
# faults.py  memory faults injected by the bist bench
# ------------------------------------------------------------------------

from dataclasses import dataclass

from rowsieve.model.behaviour import (Bridge, DecoderAlias, DestructiveRead, IdempotentCoupling,
                                      IncorrectRead, IntraWordIdempotentCoupling,
                                      IntraWordInversionCoupling, IntraWordStateCoupling,
                                      InversionCoupling, NoWord, ReadDisturb, Retention,
                                      StateCoupling, StuckAt, StuckOpen, Transition, TwoWords)


@dataclass(frozen=True)
class Injected:
    """guaranteed holds for the five backgrounds, one_background for the
    all-zero background alone."""
    fault: object
    kind: str
    guaranteed: bool
    one_background: bool


# ------------------------------------------------------------------------
# fault classes, in the order of the coverage table
# ------------------------------------------------------------------------

STUCK_AT          = "stuck-at"
TRANSITION        = "transition"
IDEMPOTENT_WORDS  = "idempotent coupling between words"
INVERSION_WORDS   = "inversion coupling between words"
IDEMPOTENT_BITS   = "idempotent coupling within a word"
INVERSION_BITS    = "inversion coupling within a word"
STATE_WORDS       = "state coupling between words"
STATE_BITS        = "state coupling within a word"
BRIDGE            = "bridge within a word"
STUCK_OPEN        = "stuck-open cell"
ADDRESS           = "address decoder"
INCORRECT_READ    = "incorrect read"
DESTRUCTIVE_READ  = "destructive read"
READ_DISTURB      = "read disturb of the next word"
RETENTION         = "retention"

CLASSES = [STUCK_AT, TRANSITION, IDEMPOTENT_WORDS, INVERSION_WORDS, IDEMPOTENT_BITS,
           INVERSION_BITS, STATE_WORDS, STATE_BITS, BRIDGE, STUCK_OPEN, ADDRESS,
           INCORRECT_READ, DESTRUCTIVE_READ, READ_DISTURB, RETENTION]

BACKGROUND_COUNTS = (1, 5)


def guaranteed(kind, fault):
    return Injected(fault, kind, True, True)


def five_backgrounds(kind, fault):
    return Injected(fault, kind, True, False)


def not_guaranteed(kind, fault):
    return Injected(fault, kind, False, False)


def promised(injected, backgrounds):
    """Whether March C- with this many backgrounds is guaranteed to detect."""
    if backgrounds not in BACKGROUND_COUNTS:
        raise ValueError(f"no guarantee is stated for {backgrounds} backgrounds")
    return injected.guaranteed if backgrounds == 5 else injected.one_background


# ------------------------------------------------------------------------
# faults
# ------------------------------------------------------------------------

# Stuck-at, transition and unlinked coupling between words are covered by
# March C- itself. Coupling faults between words pair neighbouring words in
# one bit, and "above" puts the aggressor at the higher address.
#
# Coupling and bridges within a word are covered by the backgrounds. Every
# write after up(w0) inverts every bit, and the all-zero background writes
# each pair of bits equal while the background of index bit k writes the
# pairs that differ in bit k unequal. So every pair is written both ways,
# which sensitises <up;1>, <down;0> and both bridges as well as the faults
# that the all-zero background alone finds. Bit pairs are chosen so that each
# of 0x5555, 0x3333, 0x0F0F and 0x00FF is the only background that writes
# some pair unequal. "high" puts the aggressor at the higher bit.
#
# A stuck-open cell, or an address that opens no row, leaves its bitlines at
# the precharge level, and each amplifier resolves on its own offset to a
# value that does not depend on the last read. March C- reads every word
# expecting 0 and then 1, so one of the two reads miscompares at every
# address. The fixed words come from two mismatch samples of the transistor
# macro.
#
# An address that opens a second row writes it before that row is read in
# the same element (up(r0,w1) when the second row lies above, down(r0,w1)
# when below), which March theory guarantees for the wired AND and OR alike.
#
# A read that returns the flipped value fails at once. A deceptive read
# returns the right value, and every read of March C- is followed by a write
# of the same word (in its element, or by up(w0) of the next background)
# before that cell is read again, so it is never guaranteed. It needs two
# reads in a row.
#
# A read disturb acts on the same bit of the word above or below. Some
# element reads the aggressor after the victim holds the complement of the
# disturbing value and before the victim is read again.
#
# State coupling between words is a bit-oriented fault, covered by March C-
# with any background. Within a word, <0;1> and <1;0> need only the pair
# written equal; <0;0> and <1;1> need it written unequal, which only the
# other four backgrounds do.
#
# The longest gap from a write of a cell to the next read of it is 31
# cycles for the complement of the background (every word) and 61 cycles
# for the background itself (word 0, 28 at word 9). A cell that loses its
# value more slowly than the gap for its word and value is missed. Bit 15
# is 0 in every background.

FAULTS = {
    "stuck_at_0":              guaranteed(STUCK_AT, StuckAt(word=5, bit=3, value=0)),
    "stuck_at_1":              guaranteed(STUCK_AT, StuckAt(word=9, bit=12, value=1)),

    "transition_rising":       guaranteed(TRANSITION, Transition(word=2, bit=7, rising=True)),
    "transition_falling":      guaranteed(TRANSITION, Transition(word=13, bit=0, rising=False)),

    "idempotent_above_rise_0": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=True, value=0)),
    "idempotent_above_rise_1": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=True, value=1)),
    "idempotent_above_fall_0": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=False, value=0)),
    "idempotent_above_fall_1": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=False, value=1)),
    "idempotent_below_rise_0": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=True, value=0)),
    "idempotent_below_rise_1": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=True, value=1)),
    "idempotent_below_fall_0": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=False, value=0)),
    "idempotent_below_fall_1": guaranteed(IDEMPOTENT_WORDS, IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=False, value=1)),

    "inversion_above_rise":    guaranteed(INVERSION_WORDS, InversionCoupling(aggressor=1, victim=0, bit=9, rising=True)),
    "inversion_above_fall":    guaranteed(INVERSION_WORDS, InversionCoupling(aggressor=1, victim=0, bit=9, rising=False)),
    "inversion_below_rise":    guaranteed(INVERSION_WORDS, InversionCoupling(aggressor=14, victim=15, bit=6, rising=True)),
    "inversion_below_fall":    guaranteed(INVERSION_WORDS, InversionCoupling(aggressor=14, victim=15, bit=6, rising=False)),

    # bits 2 and 10 differ in index bit 3 alone, 13 and 12 in bit 0 alone
    "word_idempotent_low_rise_0":  guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10, rising=True, value=0)),
    "word_idempotent_low_rise_1":  five_backgrounds(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10, rising=True, value=1)),
    "word_idempotent_low_fall_0":  five_backgrounds(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10, rising=False, value=0)),
    "word_idempotent_low_fall_1":  guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10, rising=False, value=1)),
    "word_idempotent_high_rise_0": guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=True, value=0)),
    "word_idempotent_high_rise_1": five_backgrounds(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=True, value=1)),
    "word_idempotent_high_fall_0": five_backgrounds(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=False, value=0)),
    "word_idempotent_high_fall_1": guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=False, value=1)),

    "word_inversion_low_rise":  guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=3, aggressor=6, victim=7, rising=True)),
    "word_inversion_low_fall":  guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=3, aggressor=6, victim=7, rising=False)),
    "word_inversion_high_rise": guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=12, aggressor=15, victim=0, rising=True)),
    "word_inversion_high_fall": guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=12, aggressor=15, victim=0, rising=False)),

    # bits 1 and 3 differ in index bit 1 alone, 8 and 12 in bit 2 alone
    # <state;value>
    "state_above_0_0":         guaranteed(STATE_WORDS, StateCoupling(aggressor=3, victim=2, bit=10, state=0, value=0)),
    "state_above_1_0":         guaranteed(STATE_WORDS, StateCoupling(aggressor=3, victim=2, bit=10, state=1, value=0)),
    "state_below_0_1":         guaranteed(STATE_WORDS, StateCoupling(aggressor=12, victim=13, bit=1, state=0, value=1)),
    "state_below_1_1":         guaranteed(STATE_WORDS, StateCoupling(aggressor=12, victim=13, bit=1, state=1, value=1)),

    # bits 5 and 4 differ in index bit 0 alone, 9 and 13 in bit 2
    "word_state_0_0":          five_backgrounds(STATE_BITS, IntraWordStateCoupling(word=2, aggressor=5, victim=4, state=0, value=0)),
    "word_state_0_1":          guaranteed(STATE_BITS, IntraWordStateCoupling(word=2, aggressor=5, victim=4, state=0, value=1)),
    "word_state_1_0":          guaranteed(STATE_BITS, IntraWordStateCoupling(word=11, aggressor=9, victim=13, state=1, value=0)),
    "word_state_1_1":          five_backgrounds(STATE_BITS, IntraWordStateCoupling(word=11, aggressor=9, victim=13, state=1, value=1)),

    "bridge_and_neighbours":   five_backgrounds(BRIDGE, Bridge(word=4, first=0, second=1, wired_and=True)),
    "bridge_and_nibbles":      five_backgrounds(BRIDGE, Bridge(word=10, first=8, second=12, wired_and=True)),
    "bridge_or_pairs":         five_backgrounds(BRIDGE, Bridge(word=7, first=1, second=3, wired_and=False)),
    "bridge_or_bytes":         five_backgrounds(BRIDGE, Bridge(word=14, first=7, second=15, wired_and=False)),

    "stuck_open_first_word":   guaranteed(STUCK_OPEN, StuckOpen(word=0, bit=11, sensed=0)),
    "stuck_open_last_word":    guaranteed(STUCK_OPEN, StuckOpen(word=15, bit=5, sensed=1)),
    "stuck_open_inner_word_7": guaranteed(STUCK_OPEN, StuckOpen(word=7, bit=2, sensed=1)),
    "stuck_open_inner_word_8": guaranteed(STUCK_OPEN, StuckOpen(word=8, bit=14, sensed=0)),

    "decoder_alias":           guaranteed(ADDRESS, DecoderAlias(address=4, row=11)),
    "two_words_and_above":     guaranteed(ADDRESS, TwoWords(address=3, other=12, wired_and=True)),
    "two_words_or_below":      guaranteed(ADDRESS, TwoWords(address=14, other=1, wired_and=False)),
    "no_word_last_address":    guaranteed(ADDRESS, NoWord(address=15, sensed=0xAD96)),
    "no_word_inner_address":   guaranteed(ADDRESS, NoWord(address=9, sensed=0xDE7C)),

    "incorrect_read_0":        guaranteed(INCORRECT_READ, IncorrectRead(word=10, bit=4, value=0)),
    "incorrect_read_1":        guaranteed(INCORRECT_READ, IncorrectRead(word=5, bit=15, value=1)),

    "read_flips_0":            guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=1, bit=13, value=0, deceptive=False)),
    "read_flips_1":            guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=11, bit=8, value=1, deceptive=False)),
    "deceptive_read_flips_0":  not_guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=6, bit=1, value=0, deceptive=True)),
    "deceptive_read_flips_1":  not_guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=12, bit=9, value=1, deceptive=True)),

    "read_disturb_below_0":    guaranteed(READ_DISTURB, ReadDisturb(aggressor=4, victim=5, bit=6, value=0)),
    "read_disturb_below_1":    guaranteed(READ_DISTURB, ReadDisturb(aggressor=10, victim=11, bit=0, value=1)),
    "read_disturb_above_0":    guaranteed(READ_DISTURB, ReadDisturb(aggressor=7, victim=6, bit=12, value=0)),
    "read_disturb_above_1":    guaranteed(READ_DISTURB, ReadDisturb(aggressor=15, victim=14, bit=3, value=1)),

    "retention_1_fast":        guaranteed(RETENTION, Retention(word=6, bit=15, value=1, cycles=20)),
    "retention_0_fast":        guaranteed(RETENTION, Retention(word=9, bit=15, value=0, cycles=12)),
    "retention_1_slow":        not_guaranteed(RETENTION, Retention(word=0, bit=15, value=1, cycles=40)),
    "retention_0_slow":        not_guaranteed(RETENTION, Retention(word=0, bit=15, value=0, cycles=100)),
}
