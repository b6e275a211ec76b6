# ------------------------------------------------------------------------
# test_bist_runner.py  readers, coverage and memory faults of the bist bench
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bist"
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "bist"), str(ROOT / "benches" / "reset")]

import faults  # noqa: E402
import run_bist  # noqa: E402
import run_reset  # noqa: E402
from rowsieve.model import behaviour  # noqa: E402

FAULT_NAMES = ["stuck_at_0", "stuck_at_1", "decoder_alias"]


# ------------------------------------------------------------------------
# cocotb results
# ------------------------------------------------------------------------

def test_results_known_answer():
    expected = run_bist.expected_tests(FAULT_NAMES)
    outcomes = run_bist.read_results(CASES / "results_good.xml", expected)

    # one failure, one error and one skipped test, two of them fault tests
    assert outcomes == {
        "test_clean_memory": True,
        "test_fault/fault=stuck_at_0": True,
        "test_fault/fault=stuck_at_1": False,
        "test_fault/fault=decoder_alias": False,
        "test_start_dropped_mid_test": True,
        "test_start_dropped_after_fail": True,
        "test_pins_after_done": False,
    }


def test_results_expected_names():
    expected = run_bist.expected_tests(FAULT_NAMES)
    assert expected[:4] == run_bist.PLAIN_TESTS
    assert expected[4:] == [f"test_fault/fault={name}" for name in FAULT_NAMES]


def test_results_unexpected_test():
    expected = run_bist.expected_tests(FAULT_NAMES[:2])
    with pytest.raises(run_bist.ResultsError, match="unexpected"):
        run_bist.read_results(CASES / "results_good.xml", expected)


@pytest.mark.parametrize("name", ["results_garbled.xml", "results_missing_test.xml",
                                  "results_duplicate.xml", "results_empty.xml",
                                  "results_absent.xml"])
def test_results_unusable(name):
    expected = run_bist.expected_tests(FAULT_NAMES)
    with pytest.raises(run_bist.ResultsError):
        run_bist.read_results(CASES / name, expected)


# ------------------------------------------------------------------------
# detections
# ------------------------------------------------------------------------

def test_detections_known_answer():
    detections = run_bist.read_detections(CASES / "detections_good.txt", FAULT_NAMES)
    assert detections == {"stuck_at_0": True, "stuck_at_1": False, "decoder_alias": False}


@pytest.mark.parametrize("name, reason", [
    ("detections_garbled.txt", "garbled"),
    ("detections_cut.txt", "garbled"),
    ("detections_duplicate.txt", "twice"),
    ("detections_missing.txt", "missing"),
    ("detections_unexpected.txt", "unexpected"),
    ("detections_empty.txt", "missing"),
    ("detections_absent.txt", "No such file"),
])
def test_detections_unusable(name, reason):
    with pytest.raises(run_bist.ResultsError, match=reason):
        run_bist.read_detections(CASES / name, FAULT_NAMES)


# ------------------------------------------------------------------------
# coverage
# ------------------------------------------------------------------------

def three_faults(alias_guaranteed=True):
    return {
        "stuck_at_0":    faults.guaranteed(faults.STUCK_AT, behaviour.StuckAt(word=5, bit=3, value=0)),
        "stuck_at_1":    faults.guaranteed(faults.STUCK_AT, behaviour.StuckAt(word=9, bit=12, value=1)),
        "decoder_alias": faults.Injected(behaviour.DecoderAlias(address=4, row=11), faults.ADDRESS,
                                         alias_guaranteed, alias_guaranteed),
    }


def outcomes_of(passed):
    return {f"test_fault/fault={name}": value for name, value in passed.items()}


def test_coverage_known_answer():
    expected = run_bist.expected_tests(FAULT_NAMES)
    outcomes = run_bist.read_results(CASES / "results_good.xml", expected)
    detections = run_bist.read_detections(CASES / "detections_good.txt", FAULT_NAMES)

    rows = run_bist.coverage(three_faults(), [faults.STUCK_AT, faults.ADDRESS], outcomes, detections)
    assert rows == [("stuck-at", 2, 1, 2, ["stuck_at_1"]),
                    ("address decoder", 1, 0, 1, ["decoder_alias"])]


def test_coverage_listed_miss():
    # a miss that is not guaranteed passes its test
    outcomes = outcomes_of({"stuck_at_0": True, "stuck_at_1": True, "decoder_alias": True})
    detections = {"stuck_at_0": True, "stuck_at_1": True, "decoder_alias": False}

    rows = run_bist.coverage(three_faults(alias_guaranteed=False), [faults.ADDRESS, faults.STUCK_AT],
                             outcomes, detections)
    assert rows == [("address decoder", 1, 0, 0, ["decoder_alias"]),
                    ("stuck-at", 2, 2, 2, [])]


@pytest.mark.parametrize("passed, detected, guaranteed, reason", [
    (True, False, True, "test passed but fault missed"),
    (False, True, True, "test failed but fault detected"),
    (False, False, False, "test failed but fault missed"),
])
def test_coverage_inconsistent(passed, detected, guaranteed, reason):
    outcomes = outcomes_of({"stuck_at_0": True, "stuck_at_1": True, "decoder_alias": passed})
    detections = {"stuck_at_0": True, "stuck_at_1": True, "decoder_alias": detected}
    with pytest.raises(run_bist.ResultsError, match=reason):
        run_bist.coverage(three_faults(guaranteed), [faults.STUCK_AT, faults.ADDRESS], outcomes, detections)


@pytest.mark.parametrize("classes, reason", [
    ([faults.STUCK_AT], "no listed class"),
    ([faults.STUCK_AT, faults.ADDRESS, faults.BRIDGE], "no fault injected"),
])
def test_coverage_classes(classes, reason):
    outcomes = outcomes_of(dict.fromkeys(FAULT_NAMES, True))
    detections = dict.fromkeys(FAULT_NAMES, True)
    with pytest.raises(run_bist.ResultsError, match=reason):
        run_bist.coverage(three_faults(), classes, outcomes, detections)


def test_coverage_table():
    table = run_bist.coverage_table([("stuck-at", 2, 1, 2, ["stuck_at_1"]),
                                     ("address decoder", 3, 3, 2, [])])
    assert table.splitlines() == [
        "Class            Injected  Detected  Guaranteed  Missed",
        "stuck-at                2         1           2  stuck_at_1",
        "address decoder         3         3           2  none",
    ]


def test_coverage_one_background():
    # a fault guaranteed with five backgrounds but not with one passes when missed
    injected = {"stuck_at_0": faults.guaranteed(faults.STUCK_AT, behaviour.StuckAt(word=5, bit=3, value=0)),
                "bridge": faults.five_backgrounds(faults.BRIDGE, behaviour.Bridge(word=4, first=0, second=1,
                                                                                wired_and=True))}
    outcomes = outcomes_of({"stuck_at_0": True, "bridge": True})
    detections = {"stuck_at_0": True, "bridge": False}

    rows = run_bist.coverage(injected, [faults.STUCK_AT, faults.BRIDGE], outcomes, detections, backgrounds=1)
    assert rows == [("stuck-at", 1, 1, 1, []), ("bridge within a word", 1, 0, 0, ["bridge"])]
    with pytest.raises(run_bist.ResultsError, match="test passed but fault missed"):
        run_bist.coverage(injected, [faults.STUCK_AT, faults.BRIDGE], outcomes, detections, backgrounds=5)
    with pytest.raises(ValueError, match="3 backgrounds"):
        run_bist.coverage(injected, [faults.STUCK_AT, faults.BRIDGE], outcomes, detections, backgrounds=3)


def test_bench_faults_cover_every_class():
    kinds = [injected.kind for injected in faults.FAULTS.values()]
    assert set(kinds) == set(faults.CLASSES)
    assert len(faults.FAULTS) == 63
    assert sum(not injected.guaranteed for injected in faults.FAULTS.values()) == 4
    assert sum(not injected.one_background for injected in faults.FAULTS.values()) == 14


# ------------------------------------------------------------------------
# memory faults of the behavioural array
# ------------------------------------------------------------------------

def test_intra_word_coupling_acts_after_the_write():
    array = behaviour.Array([behaviour.IntraWordIdempotentCoupling(word=6, aggressor=2, victim=10,
                                                                   rising=True, value=1)])
    array.write(6, 0x0000)
    array.write(6, 0x0004)
    assert array.read(6) == [int(bit in (2, 10)) for bit in range(16)]

    # a fall of the aggressor leaves the victim as written
    array.write(6, 0x0400)
    assert array.read(6) == [int(bit == 10) for bit in range(16)]


def test_intra_word_inversion_from_a_higher_bit():
    array = behaviour.Array([behaviour.IntraWordInversionCoupling(word=3, aggressor=7, victim=6, rising=False)])
    array.write(3, 0x00C0)
    array.write(3, 0x0040)
    assert array.read(3)[6:8] == [0, 0]


@pytest.mark.parametrize("wired_and, written, stored", [(True, 0x0002, 0x0000), (False, 0x0002, 0x0003),
                                                         (True, 0x0003, 0x0003), (False, 0x0000, 0x0000)])
def test_bridge(wired_and, written, stored):
    array = behaviour.Array([behaviour.Bridge(word=4, first=0, second=1, wired_and=wired_and)])
    array.write(4, written)
    assert array.read(4) == [(stored >> bit) & 1 for bit in range(16)]


@pytest.mark.parametrize("sensed", [0, 1])
def test_stuck_open_gives_a_fixed_value(sensed):
    array = behaviour.Array([behaviour.StuckOpen(word=7, bit=2, sensed=sensed)])
    array.write(6, 0xFFFF)
    array.write(7, 0x0000)
    assert array.read(6)[2] == 1
    assert array.read(7) == [int(bit == 2 and sensed) for bit in range(16)]
    array.write(6, 0x0000)
    array.write(7, 0xFFFF)
    assert array.read(6)[2] == 0
    assert array.read(7) == [int(bit != 2 or sensed) for bit in range(16)]


def test_no_word_gives_a_fixed_word():
    array = behaviour.Array([behaviour.NoWord(address=9, sensed=0xAD96)])
    array.write(9, 0x1234)
    assert array.read(9) == [(0xAD96 >> bit) & 1 for bit in range(16)]
    array.write(8, 0x5252)
    assert array.read(8) == [(0x5252 >> bit) & 1 for bit in range(16)]
    assert array.read(9) == [(0xAD96 >> bit) & 1 for bit in range(16)]


def test_incorrect_read_leaves_the_cell():
    array = behaviour.Array([behaviour.IncorrectRead(word=5, bit=15, value=1)])
    array.write(5, 0x8000)
    assert array.read(5)[15] == 0
    assert array.read(5)[15] == 0
    array.write(5, 0x0000)
    assert array.read(5)[15] == 0


def test_read_disturb_of_the_next_word():
    array = behaviour.Array([behaviour.ReadDisturb(aggressor=4, victim=5, bit=6, value=0)])
    array.write(5, 0xFFFF)
    array.write(4, 0x0000)
    assert array.read(5)[6] == 1
    array.read(4)
    assert array.read(5) == [int(bit != 6) for bit in range(16)]


@pytest.mark.parametrize("state, value", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_state_coupling_within_a_word(state, value):
    array = behaviour.Array([behaviour.IntraWordStateCoupling(word=2, aggressor=5, victim=4, state=state,
                                                              value=value)])
    for written in (0x0000, 0x0010, 0x0020, 0x0030):
        array.write(2, written)
        aggressor, victim = (written >> 5) & 1, (written >> 4) & 1
        assert array.read(2)[4] == (value if aggressor == state else victim)


def test_state_coupling_between_words():
    array = behaviour.Array([behaviour.StateCoupling(aggressor=3, victim=2, bit=10, state=1, value=0)])
    array.write(2, 0x0400)
    assert array.read(2)[10] == 1
    array.write(3, 0x0400)
    assert array.read(2)[10] == 0
    array.write(2, 0x0400)
    assert array.read(2)[10] == 0
    array.write(3, 0x0000)
    array.write(2, 0x0400)
    assert array.read(2)[10] == 1


def march_c_minus_on(array, background=0):
    """March C- on the behavioural array, one access an edge. True when a
    read miscompares."""
    ones = 0xFFFF
    elements = [(range(16), ["w0"]), (range(16), ["r0", "w1"]), (range(16), ["r1", "w0"]),
                (range(15, -1, -1), ["r0", "w1"]), (range(15, -1, -1), ["r1", "w0"]), (range(16), ["r0"])]
    failed = False
    for addresses, operations in elements:
        for address in addresses:
            for operation in operations:
                array.now += 1
                word = background ^ (ones if operation[1] == "1" else 0)
                if operation[0] == "w":
                    array.write(address, word)
                else:
                    failed |= array.read(address) != [(word >> bit) & 1 for bit in range(16)]
    return failed


@pytest.mark.parametrize("word, value, longest", [(0, 0, 61), (9, 0, 28), (0, 1, 31), (15, 1, 31)])
def test_retention_gap(word, value, longest):
    detected = [march_c_minus_on(behaviour.Array([behaviour.Retention(word=word, bit=15, value=value,
                                                                      cycles=cycles)]))
                for cycles in (longest, longest + 1)]
    assert detected == [True, False]


@pytest.mark.parametrize("wired_and, read", [(True, 0x0030), (False, 0x00FC)])
def test_two_words(wired_and, read):
    array = behaviour.Array([behaviour.TwoWords(address=3, other=12, wired_and=wired_and)])
    array.write(12, 0x00CC)
    array.write(3, 0x00F0)
    assert array.read(12) == [(0x00F0 >> bit) & 1 for bit in range(16)]
    array.write(12, 0x003C)
    assert array.read(3) == [(read >> bit) & 1 for bit in range(16)]


@pytest.mark.parametrize("deceptive, first", [(True, 1), (False, 0)])
def test_destructive_read(deceptive, first):
    array = behaviour.Array([behaviour.DestructiveRead(word=12, bit=9, value=1, deceptive=deceptive)])
    array.write(12, 0x0200)
    assert array.read(12)[9] == first
    assert array.read(12)[9] == 0


# ------------------------------------------------------------------------
# reset test output
# ------------------------------------------------------------------------

def test_reset_known_answer():
    text = (CASES / "reset_good.out").read_text()
    assert run_reset.read_unknown_outputs(text) == 12


@pytest.mark.parametrize("name", ["reset_garbled.out", "reset_twice.out", "reset_empty.out"])
def test_reset_unusable(name):
    with pytest.raises(run_reset.ResultsError):
        run_reset.read_unknown_outputs((CASES / name).read_text())
