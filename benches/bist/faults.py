# ------------------------------------------------------------------------
# faults.py  memory faults injected by the bist bench
# ------------------------------------------------------------------------

from rowsieve.model.behaviour import (DecoderAlias, IdempotentCoupling,
                                      InversionCoupling, StuckAt, Transition)

# Coupling faults pair neighbouring words in one bit. "above" puts the
# aggressor at the higher address.
FAULTS = {
    "stuck_at_0":              StuckAt(word=5, bit=3, value=0),
    "stuck_at_1":              StuckAt(word=9, bit=12, value=1),
    "transition_rising":       Transition(word=2, bit=7, rising=True),
    "transition_falling":      Transition(word=13, bit=0, rising=False),
    "idempotent_above_rise_0": IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=True, value=0),
    "idempotent_above_rise_1": IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=True, value=1),
    "idempotent_above_fall_0": IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=False, value=0),
    "idempotent_above_fall_1": IdempotentCoupling(aggressor=8, victim=7, bit=4, rising=False, value=1),
    "idempotent_below_rise_0": IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=True, value=0),
    "idempotent_below_rise_1": IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=True, value=1),
    "idempotent_below_fall_0": IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=False, value=0),
    "idempotent_below_fall_1": IdempotentCoupling(aggressor=10, victim=11, bit=15, rising=False, value=1),
    "inversion_above_rise":    InversionCoupling(aggressor=1, victim=0, bit=9, rising=True),
    "inversion_above_fall":    InversionCoupling(aggressor=1, victim=0, bit=9, rising=False),
    "inversion_below_rise":    InversionCoupling(aggressor=14, victim=15, bit=6, rising=True),
    "inversion_below_fall":    InversionCoupling(aggressor=14, victim=15, bit=6, rising=False),
    "decoder_alias":           DecoderAlias(address=4, row=11),
}
