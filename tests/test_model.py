import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.device import ModelDevice, ModelError, ModelProcess, built
from model.sndr import SAMPLES, CYCLES, BenchError, sine_inputs, sndr_db, write_parameters
from trim.search import trim_search

DC_CODES = (1, 14, 17, 45, 62, 65, 110, 113, 126, 129, 162, 190, 193, 238, 241, 254)
LSB = 0.8 / 256
STEP = 0.24e-3


def quantised(values, bits=8):
    return np.clip(np.floor((values - 0.2) / 0.8 * 2 ** bits), 0, 2 ** bits - 1)


def test_sndr_of_an_ideal_quantiser():
    # 6.02 N + 1.76 dB less the 0.5 dB below full scale
    found = sndr_db(quantised(sine_inputs()))
    assert found == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.4)
    assert sndr_db(quantised(sine_inputs(), bits=6)) == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.4)


def test_sndr_of_a_known_noise():
    k = np.arange(SAMPLES)
    signal = 100 * np.sin(2 * np.pi * CYCLES * k / SAMPLES)
    noise = np.random.default_rng(5).normal(0, 1, SAMPLES)
    expected = 10 * math.log10(100 ** 2 / 2)
    assert sndr_db(signal + noise) == pytest.approx(expected, abs=0.6)
    assert sndr_db(signal + 2 * noise) == pytest.approx(expected - 6.02, abs=0.6)


def test_sndr_counts_a_harmonic_and_refuses_a_bad_record():
    k = np.arange(SAMPLES)
    signal = np.sin(2 * np.pi * CYCLES * k / SAMPLES)
    third = 0.1 * np.sin(2 * np.pi * (3 * CYCLES % SAMPLES) * k / SAMPLES)
    assert sndr_db(signal + third) == pytest.approx(20.0, abs=0.01)
    with pytest.raises(BenchError):
        sndr_db([1, 2, 3])
    with pytest.raises(BenchError):
        sndr_db(np.zeros(SAMPLES))


def test_thresholds_from_a_linear_balance():
    # 0.1 uA/mV through zero offset, slices of 24 nA a unit and a balanced code 32
    sweep = np.linspace(-0.03, 0.03, 241)
    slices = [24e-9 * 2 ** b for b in range(6)] + [24e-9 * 32]
    difference = 1e-4 * sweep + slices[5] - slices[6]
    table = blocks.thresholds_from_balance(sweep, difference, slices)
    assert table[32] == pytest.approx(0.0, abs=1e-7)
    assert table[33] == pytest.approx(-0.24e-3, rel=1e-3)
    assert table[0] == pytest.approx(32 * 0.24e-3, rel=1e-3)
    assert table[63] == pytest.approx(-31 * 0.24e-3, rel=1e-3)

    # a 1 mV offset moves every code by exactly that
    shifted = blocks.thresholds_from_balance(sweep + 1e-3, difference, slices)
    assert shifted[17] - table[17] == pytest.approx(1e-3, rel=1e-6)


def test_thresholds_refuse_a_falling_or_short_sweep():
    sweep = np.linspace(-0.03, 0.03, 241)
    slices = [24e-9 * 2 ** b for b in range(6)] + [24e-9 * 32]
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_balance(sweep, -1e-4 * sweep, slices)
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_balance(sweep, 1e-6 * sweep, slices)


def ideal_parameters(offsets=(0.0, 0.0, 0.0)):
    values = {"trim_celsius": 27.0, "corner_celsius": 27.0, "sampler.pedestal_low": 0.0,
              "sampler.pedestal_middle": 0.0, "sampler.pedestal_high": 0.0,
              "sampler.ktc_sigma": 0.0, "sampler.couple_th1": 0.0, "sampler.couple_th2": 0.0,
              "sampler.couple_top1": 0.0, "sampler.couple_bot1": 0.0, "sampler.couple_top2": 0.0,
              "sampler.couple_bot2": 0.0, "dac.vref1": 1.0, "dac.vref2": 0.2,
              "dac.c_threshold": 1.0, "dac.c_bridge": 0.5, "dac.c_plate": 0.0,
              "dac.mid_weight": 0.5, "dac.upper_shift": 0.0, "dac.lower_shift": 0.0,
              "dac.mid_shift": 0.0, "dac.mid_split": 0.0, "buf_end.join": 0.0}
    for name in blocks.BUFFERS:
        for part in ("offset_low", "offset_middle", "offset_high", "residual", "copy_end"):
            values[f"{name}.{part}"] = 0.0
    for name, offset in zip(blocks.COMPARATORS, offsets):
        values[f"{name}.noise_trim"] = 0.0
        values[f"{name}.noise_corner"] = 0.0
        for level in range(3):
            for code in range(64):
                values[f"{name}.offset_trim.{level}.{code}"] = offset + (32 - code) * STEP
                values[f"{name}.offset_corner.{level}.{code}"] = offset + (32 - code) * STEP
    return values


@pytest.fixture(scope="module")
def binary():
    return built()


def start(binary, tmp_path, values):
    write_parameters(tmp_path / "parameters.txt", values)
    process = ModelProcess(binary, tmp_path / "parameters.txt", 1, tmp_path / "model.log")
    process.send("words 32 32 32")
    return process


def test_ideal_model_converts_the_sixteen_inputs(binary, tmp_path):
    process = start(binary, tmp_path, ideal_parameters())
    try:
        codes = process.convert([0.2 + (n + 0.5) * LSB for n in DC_CODES])
        ramp = process.convert([0.2 + (n + 0.5) * LSB for n in range(256)])
    finally:
        process.close()
    assert codes == list(DC_CODES)
    assert ramp == list(range(256))


def test_a_comparator_offset_moves_its_decisions(binary, tmp_path):
    # cmp_mid 2 LSB high: 129.5 LSB falls below it at step 1, 130.5 LSB at step 4
    process = start(binary, tmp_path, ideal_parameters((0.0, 2 * LSB, 0.0)))
    try:
        codes = process.convert([0.2 + 129.5 * LSB, 0.2 + 130.5 * LSB, 0.2 + 131.5 * LSB])
    finally:
        process.close()
    assert codes == [127, 129, 131]


def test_trim_on_the_model_finds_each_flip(binary, tmp_path):
    # offsets of +2.0, -1.0 and +0.5 mV cross zero between codes 40 and 41, 27 and 28, 34 and 35
    process = start(binary, tmp_path, ideal_parameters((2.0e-3, -1.0e-3, 0.5e-3)))
    try:
        device = ModelDevice(process)
        result = trim_search(device, level=0.6)
    finally:
        process.close()
    assert result.words == [40, 27, 34]
    assert result.clocks == 6 * (32 + 2)


def test_a_missing_parameter_stops_the_model(binary, tmp_path):
    values = ideal_parameters()
    del values["dac.mid_weight"]
    with pytest.raises(ModelError):
        start(binary, tmp_path, values)


def test_copy_events_follow_the_switch_states():
    # buf_th1 onto vbot1 for the two halves 2 and 3, buf_end joining vtop2 at half 3
    t1_bot1 = 1 << 20
    es_top2 = 1 << 35
    states = [0, 0, t1_bot1, t1_bot1 | es_top2, es_top2, 0]
    assert blocks.copy_events(states, 100.0) == [("buf_th1", "bot1", 150.0, 200.0)]
    assert blocks.join_events(states, 100.0) == [("top2", 175.0)]
    assert blocks.copy_events([0, t1_bot1], 100.0) == []


def test_gate_drive_breaks_at_the_edge_and_makes_a_guard_later():
    points = blocks.drive_points([0, 1, 1, 0], 3.3, 100.0)
    assert points == [(0.0, 0.0), (102.0, 0.0), (103.0, 3.3), (150.0, 3.3), (150.5, 0.0)]


def test_agreement_takes_the_largest_difference_either_way():
    from model.agreement import agreement_lsb
    assert agreement_lsb([1, 14, 17], [1, 15, 17]) == 1
    assert agreement_lsb([1, 15, 17], [1, 14, 20]) == 3
    assert agreement_lsb([3, 15], [1, 15]) == 2
    with pytest.raises(ValueError):
        agreement_lsb([1, 2], [1])
    with pytest.raises(ValueError):
        agreement_lsb([], [])


def test_group_inputs_and_a_garbled_run_log(tmp_path):
    from model.agreement import group_inputs, transistor_codes
    volts, codes = group_inputs(4)
    assert codes == [110, 113]
    assert volts[1] == pytest.approx(0.2 + 113.5 * LSB)
    with pytest.raises(ValueError):
        group_inputs(9)
    log = tmp_path / "run.log"
    log.write_text("code_a = 110\ncode_b = 113\n")
    assert transistor_codes(log) == [110, 113]
    log.write_text("code_a = 110\n")
    with pytest.raises(ValueError):
        transistor_codes(log)


def test_corner_key_ignores_the_dc_group_alone(tmp_path):
    from model.agreement import corner_key
    cells = tmp_path / "cells.spice"
    inner = tmp_path / "inner.spice"
    inner.write_text(".subckt a x\nr1 x 0 1k\n.ends\n")
    cells.write_text(f'.include "{inner}"\n')
    headers = []
    for name, text in (("g1", ".temp 27\n.param dc_group=1\n"), ("g2", ".temp 27\n.param dc_group=2\n"),
                       ("hot", ".temp 105\n.param dc_group=1\n")):
        header = tmp_path / f"{name}.spice"
        header.write_text(text)
        headers.append(header)
    key = corner_key(headers[0], cells, 3.3, 1.2, 27.0, 1)
    assert corner_key(headers[1], cells, 3.3, 1.2, 27.0, 1) == key
    assert corner_key(headers[2], cells, 3.3, 1.2, 27.0, 1) != key
    assert corner_key(headers[0], cells, 3.0, 1.2, 27.0, 1) != key
    # a change in an included cell, as a planted fault makes, gives another key
    inner.write_text(".subckt a x\nr1 x 0 2k\n.ends\n")
    assert corner_key(headers[0], cells, 3.3, 1.2, 27.0, 1) != key


def test_corner_parameters_run_the_block_simulations_once(tmp_path, monkeypatch):
    from model import agreement
    runs = []

    def fake_prepare(folder, *args, workers=1):
        runs.append(folder)
        path = Path(folder) / "model_parameters.txt"
        path.write_text(f"# from {folder}\n")
        return "binary", path

    monkeypatch.setattr(agreement, "prepare", fake_prepare)
    monkeypatch.setattr(agreement, "built", lambda: "binary")
    header = tmp_path / "header.spice"
    header.write_text(".param dc_group=1\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    shared = tmp_path / "shared"
    files = []
    for group in ("a", "b"):
        work = tmp_path / group
        work.mkdir()
        files.append(agreement.corner_parameters(work, header, cells, 3.3, 1.2, 27.0, 1, shared)[1])
    assert runs == [tmp_path / "a"]
    assert files[1].read_text() == files[0].read_text() == f"# from {tmp_path / 'a'}\n"
    assert "earlier dc_group" in (tmp_path / "b" / "parameters_from.txt").read_text()


def test_block_simulations_side_by_side_give_the_same_parameters(monkeypatch):
    from model import sndr

    def tables(*args):
        found = {(name, t, l): [1e-4 * (code + 10 * l + 100 * t) for code in range(64)]
                 for name in blocks.COMPARATORS for t in range(2) for l in range(3)}
        return found, {(name, t): 1e-5 * t for name in blocks.COMPARATORS for t in range(2)}

    monkeypatch.setattr(blocks, "comparator_tables", tables)
    monkeypatch.setattr(blocks, "comparator_noise", lambda *args: 2e-4 if args[-1] == "trim" else 3e-4)
    monkeypatch.setattr(blocks, "buffer_offsets",
                        lambda *args: {name: (1e-4, 2e-4, 3e-4) for name in blocks.BUFFERS})
    share = {"share_ratio": 0.49, "mid_weight": 0.51, "upper_shift": 1e-3, "lower_shift": -1e-3,
             "mid_shift": 2e-4, "mid_split": 3e-4}
    monkeypatch.setattr(blocks, "share_parameters", lambda *args: share)
    monkeypatch.setattr(blocks, "sampler_pedestal", lambda *args: (4e-4, 5e-4, 6e-4))
    monkeypatch.setattr(blocks, "hold_coupling",
                        lambda *args: {node: 1e-3 for node in blocks.COUPLED_NODES})

    serial = sndr.parameters("folder", "header", "netlist", 3.0, 1.08, 105.0, 0)
    side_by_side = sndr.parameters("folder", "header", "netlist", 3.0, 1.08, 105.0, 0, workers=3)
    assert list(serial[0].items()) == list(side_by_side[0].items())
    assert serial[0]["cmp_th1.noise_corner"] == 3e-4
