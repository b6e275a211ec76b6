# ------------------------------------------------------------------------
# faults.py  memory faults injected by the bist bench
# ------------------------------------------------------------------------

from dataclasses import dataclass

from rowsieve.model.behaviour import (Bridge, DecoderAlias, DestructiveRead, IdempotentCoupling,
                                      IntraWordIdempotentCoupling, IntraWordInversionCoupling,
                                      InversionCoupling, NoWord, StuckAt, StuckOpen, Transition,
                                      TwoWords)


@dataclass(frozen=True)
class Injected:
    fault: object
    kind: str
    guaranteed: bool


# ------------------------------------------------------------------------
# fault classes, in the order of the coverage table
# ------------------------------------------------------------------------

STUCK_AT          = "stuck-at"
TRANSITION        = "transition"
IDEMPOTENT_WORDS  = "idempotent coupling between words"
INVERSION_WORDS   = "inversion coupling between words"
IDEMPOTENT_BITS   = "idempotent coupling within a word"
INVERSION_BITS    = "inversion coupling within a word"
BRIDGE            = "bridge within a word"
STUCK_OPEN        = "stuck-open cell"
ADDRESS           = "address decoder"
DESTRUCTIVE_READ  = "destructive read"

CLASSES = [STUCK_AT, TRANSITION, IDEMPOTENT_WORDS, INVERSION_WORDS, IDEMPOTENT_BITS,
           INVERSION_BITS, BRIDGE, STUCK_OPEN, ADDRESS, DESTRUCTIVE_READ]


def guaranteed(kind, fault):
    return Injected(fault, kind, True)


def not_guaranteed(kind, fault):
    return Injected(fault, kind, False)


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
# Every read of March C- but the first of an element follows a read of the
# neighbouring word that expects the same data. A stuck-open cell, or an
# address that opens no row, returns that previous output and passes. At the
# first address of an element the previous read is the last of the element
# before, which expected the complement. So only words 0 and 15 are
# guaranteed.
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
    "word_idempotent_low_rise_1":  guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10, rising=True, value=1)),
    "word_idempotent_low_fall_0":  guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10, rising=False, value=0)),
    "word_idempotent_low_fall_1":  guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10, rising=False, value=1)),
    "word_idempotent_high_rise_0": guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=True, value=0)),
    "word_idempotent_high_rise_1": guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=True, value=1)),
    "word_idempotent_high_fall_0": guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=False, value=0)),
    "word_idempotent_high_fall_1": guaranteed(IDEMPOTENT_BITS, IntraWordIdempotentCoupling(word=9, aggressor=13, victim=12, rising=False, value=1)),

    "word_inversion_low_rise":  guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=3, aggressor=6, victim=7, rising=True)),
    "word_inversion_low_fall":  guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=3, aggressor=6, victim=7, rising=False)),
    "word_inversion_high_rise": guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=12, aggressor=15, victim=0, rising=True)),
    "word_inversion_high_fall": guaranteed(INVERSION_BITS, IntraWordInversionCoupling(word=12, aggressor=15, victim=0, rising=False)),

    # bits 1 and 3 differ in index bit 1 alone, 8 and 12 in bit 2 alone
    "bridge_and_neighbours":   guaranteed(BRIDGE, Bridge(word=4, first=0, second=1, wired_and=True)),
    "bridge_and_nibbles":      guaranteed(BRIDGE, Bridge(word=10, first=8, second=12, wired_and=True)),
    "bridge_or_pairs":         guaranteed(BRIDGE, Bridge(word=7, first=1, second=3, wired_and=False)),
    "bridge_or_bytes":         guaranteed(BRIDGE, Bridge(word=14, first=7, second=15, wired_and=False)),

    "stuck_open_first_word":   guaranteed(STUCK_OPEN, StuckOpen(word=0, bit=11)),
    "stuck_open_last_word":    guaranteed(STUCK_OPEN, StuckOpen(word=15, bit=5)),
    "stuck_open_inner_word_7": not_guaranteed(STUCK_OPEN, StuckOpen(word=7, bit=2)),
    "stuck_open_inner_word_8": not_guaranteed(STUCK_OPEN, StuckOpen(word=8, bit=14)),

    "decoder_alias":           guaranteed(ADDRESS, DecoderAlias(address=4, row=11)),
    "two_words_and_above":     guaranteed(ADDRESS, TwoWords(address=3, other=12, wired_and=True)),
    "two_words_or_below":      guaranteed(ADDRESS, TwoWords(address=14, other=1, wired_and=False)),
    "no_word_last_address":    guaranteed(ADDRESS, NoWord(address=15)),
    "no_word_inner_address":   not_guaranteed(ADDRESS, NoWord(address=9)),

    "read_flips_0":            guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=1, bit=13, value=0, deceptive=False)),
    "read_flips_1":            guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=11, bit=8, value=1, deceptive=False)),
    "deceptive_read_flips_0":  not_guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=6, bit=1, value=0, deceptive=True)),
    "deceptive_read_flips_1":  not_guaranteed(DESTRUCTIVE_READ, DestructiveRead(word=12, bit=9, value=1, deceptive=True)),
}
