import random

import pytest

from trim.device import Device, DeviceError, check_reply
from trim.offset import OffsetRangeError, bisect_around, bisect_offsets
from trim.search import (MAJORITY, SETTLE, ZERO_TRIM, clocks_to_settle, majority_high,
                         majority_verdict, trim_search)


class FakeDevice(Device):
    """Comparators whose decision turns high at a known code.

    A comparator decides high once its code reaches its flip code, as a real
    comparator does once the trim has pushed its offset below zero.
    """

    def __init__(self, flips, noise=0.0, seed=1):
        self.flips = list(flips)
        self.comparators = len(flips)
        self.noise = noise
        self.rng = random.Random(seed)
        self.words = [0] * self.comparators
        self.level = None
        self.clocked = 0

    def set_trim(self, words):
        self.words = list(words)

    def set_level(self, volts):
        self.level = volts

    def clock(self, count):
        self.clocked += count
        rows = []
        for word, flip in zip(self.words, self.flips):
            margin = word - flip + 0.5
            rows.append([int(margin + self.rng.gauss(0, self.noise) > 0) for _ in range(count)])
        return rows


class ReplyDevice(FakeDevice):
    def __init__(self, reply):
        super().__init__([32, 32, 32])
        self.reply = reply

    def clock(self, count):
        return self.reply


@pytest.mark.parametrize("flips", [[1, 17, 32], [33, 47, 63], [40, 9, 32]])
def test_search_keeps_the_code_below_each_flip(flips):
    device = FakeDevice(flips)
    result = trim_search(device)
    assert result.words == [flip - 1 for flip in flips]
    assert device.words == result.words
    assert device.level == 0.6


def test_flip_at_code_zero_and_code_63():
    result = trim_search(FakeDevice([0, 63, 64]))
    assert result.words == [0, 62, 63]


def test_clock_count_is_204():
    device = FakeDevice([20, 30, 50])
    result = trim_search(device, early_stop=False)
    assert result.clocks == 204
    assert device.clocked == 204


def test_early_stop_reports_the_full_procedure():
    device = FakeDevice([20, 30, 50])
    result = trim_search(device)
    assert result.clocks == 204
    assert device.clocked < 204


def test_early_stop_clocks_no_more_than_a_clear_majority_needs():
    device = FakeDevice([1, 1, 1])
    trim_search(device)
    assert device.clocked == 6 * (SETTLE + MAJORITY // 2)
    device = FakeDevice([64, 64, 64])
    trim_search(device)
    assert device.clocked == 6 * (SETTLE + MAJORITY // 2 + 1)


class ScriptedDevice(FakeDevice):
    """Noisy decisions that depend only on the code and the clock's place in its step.

    A run that stops a step early then sees the same decisions as a full run,
    so both must keep the same words.
    """

    def __init__(self, flips, noise, seed):
        super().__init__(flips, noise, seed)
        self.seed = seed
        self.position = 0

    def set_trim(self, words):
        super().set_trim(words)
        self.position = 0

    def clock(self, count):
        self.clocked += count
        rows = []
        for index, (word, flip) in enumerate(zip(self.words, self.flips)):
            row = []
            for place in range(self.position, self.position + count):
                draw = random.Random(hash((self.seed, index, word, place))).gauss(0, self.noise)
                row.append(int(word - flip + 0.5 + draw > 0))
            rows.append(row)
        self.position += count
        return rows


@pytest.mark.parametrize("seed", range(12))
def test_early_stop_keeps_the_words_of_the_full_majority(seed):
    flips = [10 + seed, 32, 55 - seed]
    full = ScriptedDevice(flips, noise=1.5, seed=seed)
    early = ScriptedDevice(flips, noise=1.5, seed=seed)
    assert trim_search(early).words == trim_search(full, early_stop=False).words
    assert early.clocked <= full.clocked


def test_majority_verdict_settles_at_16_ones_or_17_zeros():
    assert majority_verdict([1] * 16, 32) is True
    assert majority_verdict([1] * 15 + [0] * 16, 32) is None
    assert majority_verdict([0] * 17, 32) is False
    assert majority_verdict([0] * 16, 32) is None
    assert majority_verdict([], 32) is None
    for ones in range(33):
        row = [1] * ones + [0] * (32 - ones)
        assert majority_verdict(row, 32) == majority_high(row)


def test_clocks_to_settle():
    assert clocks_to_settle([], 32) == 16
    assert clocks_to_settle([0] * 10, 32) == 7
    assert clocks_to_settle([1] * 12 + [0] * 14, 32) == 3


def test_search_holds_with_noise_of_a_third_of_a_step():
    flips = [12, 32, 51]
    result = trim_search(FakeDevice(flips, noise=0.3, seed=7))
    assert all(abs(word - (flip - 1)) <= 1 for word, flip in zip(result.words, flips))


def test_majority_and_ties():
    assert majority_high([1] * 17 + [0] * 15)
    assert not majority_high([1] * 15 + [0] * 17)
    assert majority_high([1, 0] * 16)
    with pytest.raises(ValueError):
        majority_high([])


def test_tie_clears_the_bit_under_test():
    class TieDevice(FakeDevice):
        def clock(self, count):
            start = self.clocked
            self.clocked += count
            return [[(start + i + 1) % 2 for i in range(count)] for _ in self.words]

    assert trim_search(TieDevice([32, 32, 32])).words == [0, 0, 0]
    assert trim_search(TieDevice([32, 32, 32]), early_stop=False).words == [0, 0, 0]


@pytest.mark.parametrize("reply", [
    None,
    [[0] * 2, [0] * 2],
    [[0, 1], [0, 1], [0]],
    [[0, 2], [0, 1], [0, 1]],
    [[0, "1"], [0, 1], [0, 1]],
    [[0, True], [0, 1], [0, 1]],
    "garbled",
])
def test_missing_or_garbled_reply_fails(reply):
    with pytest.raises(DeviceError):
        trim_search(ReplyDevice(reply))


def test_check_reply_returns_rows():
    assert check_reply(([0, 1], (1, 1)), 2, 2) == [[0, 1], [1, 1]]


def test_bisection_finds_known_offsets():
    offsets = [-1.234e-3, 0.5e-3, 2.0e-3]

    def decide(deltas):
        return [int(delta > offset) for delta, offset in zip(deltas, offsets)]

    found = bisect_offsets(decide, 3, -2.56e-3, 2.56e-3, 10)
    for value, offset in zip(found, offsets):
        assert value == pytest.approx(offset, abs=5.2e-6)


def test_bisection_sign_follows_the_decision():
    def decide(deltas):
        return [int(delta > 1e-3) for delta in deltas]

    assert bisect_offsets(decide, 1, -4e-3, 4e-3, 12)[0] == pytest.approx(1e-3, abs=2e-6)


def test_bisection_out_of_window_fails():
    def decide(deltas):
        return [int(delta > 3e-3) for delta in deltas]

    with pytest.raises(OffsetRangeError):
        bisect_offsets(decide, 1, -2e-3, 2e-3, 8)


def test_bisection_windows_of_their_own():
    offsets = [-3.0e-3, 0.2e-3, 4.1e-3]

    def decide(deltas):
        return [int(delta > offset) for delta, offset in zip(deltas, offsets)]

    found = bisect_around(decide, [-2.9e-3, 0.0, 4.0e-3], 0.4e-3, 4)
    for value, offset in zip(found, offsets):
        assert value == pytest.approx(offset, abs=0.026e-3)
    with pytest.raises(OffsetRangeError):
        bisect_around(decide, [0.0, 0.0, 0.0], 0.4e-3, 4)


def test_bisection_garbled_decision_fails():
    with pytest.raises(DeviceError):
        bisect_offsets(lambda deltas: [0.5 for _ in deltas], 2, -1e-3, 1e-3, 4)
    with pytest.raises(DeviceError):
        bisect_offsets(lambda deltas: [1], 2, -1e-3, 1e-3, 4)


def test_zero_trim_is_code_32():
    assert ZERO_TRIM == 32


def pwl_values(text):
    return [float(v.rstrip("n")) for v in text.split()]


def test_noise_steps_once_a_clock_in_reset():
    from trim.ngspice import FIRST_RISE_NS, NOISE_STEP_NS, PERIOD_NS, noise_points

    values = pwl_values(noise_points(1e-3, 3, random.Random(5)))
    times, levels = values[0::2], values[1::2]
    assert times[0] == 0 and levels[0] == 0
    edges = times[1::2]
    assert edges[1] == pytest.approx(FIRST_RISE_NS + PERIOD_NS - NOISE_STEP_NS)
    assert edges[2] - edges[1] == pytest.approx(PERIOD_NS)
    assert levels[2] != levels[4]
    assert levels[3] == levels[2]


def test_noise_steps_on_the_falling_clock_edge():
    from trim.ngspice import EDGE_NS, FIRST_RISE_NS, HIGH_NS, PERIOD_NS, noise_points

    values = pwl_values(noise_points(1e-3, 4, random.Random(5)))
    times = values[0::2]
    for i in (1, 2, 3):
        fall = FIRST_RISE_NS + (i - 1) * PERIOD_NS + EDGE_NS + HIGH_NS
        assert times[2 * i + 1] == pytest.approx(fall)
        assert times[2 * i + 2] == pytest.approx(fall + EDGE_NS)


def test_noise_sigma_is_the_one_asked_for():
    from statistics import pstdev

    from trim.ngspice import noise_points

    values = pwl_values(noise_points(0.7e-3, 4000, random.Random(3)))
    held = values[3::4]
    assert pstdev(held) == pytest.approx(0.7e-3, rel=0.05)


def test_logic_levels():
    from trim.ngspice import logic_level

    assert logic_level(0.02, 1.2, 1) == 0
    assert logic_level(1.19, 1.2, 1) == 1
    with pytest.raises(DeviceError):
        logic_level(0.6, 1.2, 2)


def test_report_prints_every_untrimmed_offset():
    from trim.bench import report
    from trim.search import TrimResult

    residuals = [(27.0, 0.6, [0.1e-3, -0.2e-3, 0.3e-3]), (105.0, 1.0, [0.4e-3, -1.1e-3, 0.2e-3])]
    lines = report(0.35e-3, [1.5e-3, -2.25e-3, 0.75e-3], TrimResult([27, 40, 30], 204), residuals)
    untrimmed = [line for line in lines if line.startswith("offset_untrimmed")]
    assert untrimmed == ["offset_untrimmed_mv = 1.5000", "offset_untrimmed_1_mv = 1.5000",
                         "offset_untrimmed_2_mv = -2.2500", "offset_untrimmed_3_mv = 0.7500"]
    assert "offset_trimmed_mv = 1.1000" in lines
    assert "noise_sigma_mv = 0.3500" in lines


@pytest.mark.parametrize("words, expected", [([16, 40, 31], (0, 16)), ([40, 16, 31], (1, 16)),
                                             ([33, 31, 60], (2, 28)), ([3, 62, 32], (1, 30)), ([62, 3, 32], (0, 30))])
def test_largest_trim_picks_the_code_furthest_from_32(words, expected):
    from trim.bench import largest_trim

    residuals = [(27.0, 0.6, [0.1e-3, 0.2e-3, -0.3e-3]), (105.0, 0.6, [-0.9e-3, 0.8e-3, 0.7e-3])]
    index, steps, residual = largest_trim(words, residuals)
    assert (index, steps) == expected
    assert residual == [-0.9e-3, 0.8e-3, 0.7e-3][index]


@pytest.mark.parametrize("untrimmed, words, residuals", [
    ([1e-3, 1e-3], [32, 32, 32], [(27.0, 0.6, [0.0, 0.0, 0.0])]),
    ([1e-3] * 3, [32, 32, 32], []),
    ([1e-3] * 3, [32, 32, 32], [(27.0, 0.6, [0.0, 0.0])]),
    ([], [], [(27.0, 0.6, [])]),
])
def test_report_with_missing_figures_fails(untrimmed, words, residuals):
    from trim.bench import BenchError, report
    from trim.search import TrimResult

    with pytest.raises(BenchError):
        report(0.3e-3, untrimmed, TrimResult(words, 204), residuals)


def test_largest_code_residual_reads_only_away_from_the_trim_temperature():
    from trim.bench import largest_code_residuals

    residuals = [(27.0, 0.2, [2.0e-3, 0.1e-3, 0.0]), (27.0, 0.6, [0.0, -0.1e-3, 0.0]),
                 (-40.0, 0.2, [0.0, -0.3e-3, 0.0]), (-40.0, 1.0, [0.0, -0.6e-3, 0.0]),
                 (105.0, 0.6, [0.0, 0.5e-3, 0.0]), (105.0, 1.0, [0.0, 0.2e-3, 0.0])]
    assert largest_code_residuals(1, residuals) == {-40.0: -0.6e-3, 105.0: 0.5e-3}
    assert largest_code_residuals(0, residuals) == {-40.0: 0.0, 105.0: 0.0}


@pytest.mark.parametrize("cold, hot, expected", [(-0.9e-3, 0.4e-3, "-0.9000"), (0.4e-3, -0.9e-3, "-0.9000"),
                                                  (0.3e-3, 1.2e-3, "1.2000")])
def test_report_prints_the_worst_of_the_largest_code_in_both_orders(cold, hot, expected):
    from trim.bench import report
    from trim.search import TrimResult

    residuals = [(27.0, 0.6, [0.1e-3, 0.1e-3, 0.1e-3]), (-40.0, 0.6, [0.2e-3, cold, 0.2e-3]),
                 (105.0, 0.6, [-0.2e-3, hot, 0.1e-3])]
    lines = report(0.3e-3, [1e-3] * 3, TrimResult([30, 12, 35], 204), residuals)
    assert f"offset_largest_code_mv = {expected}" in lines
    assert "largest_trim_steps = 20" in lines


def test_largest_code_without_a_second_temperature_fails():
    from trim.bench import BenchError, largest_code_residuals, report
    from trim.search import TrimResult

    residuals = [(27.0, 0.6, [0.1e-3, 0.1e-3, 0.1e-3]), (27.0, 1.0, [0.2e-3, 0.1e-3, 0.1e-3])]
    with pytest.raises(BenchError):
        largest_code_residuals(0, residuals)
    with pytest.raises(BenchError):
        report(0.3e-3, [1e-3] * 3, TrimResult([30, 12, 35], 204), residuals)
