import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import extract
import measure
import model
import sequence

CASES = ROOT / "tests" / "cases"
ACCESSES = model.accesses()
READS = model.read_indices(ACCESSES)
NEEDS_ICARUS = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


# sequence

def test_accesses_write_two_words_then_read_every_code_once():
    assert [access.write for access in ACCESSES] == [True, True] + [False] * 8
    assert ACCESSES[READS[0]].word == 0x00 and ACCESSES[ONES].word == 0xFF
    assert [ACCESSES[index].trim for index in READS] == list(range(8))
    words = [ACCESSES[index].word for index in READS]
    assert all(first ^ second == 0xFF for first, second in zip(words, words[1:]))


# model output

def model_lines(updates, words=None):
    words = words or {index: ACCESSES[index].word for index in READS}
    return "".join(f"read {index} word {words[index]:02x} update {updates[index]:.4f}\n" for index in READS)


def test_model_output_known_answer():
    updates = {index: 2.0 + 0.1 * index for index in READS}
    words = {index: ACCESSES[index].word for index in READS}
    words[READS[-1]] ^= 0x05
    found = model.parse_model("VCD info\n" + model_lines(updates, words), ACCESSES)
    assert found[READS[0]] == (0, pytest.approx(2.2e-9))
    assert found[READS[-1]][0] == 2


def test_model_output_without_update_has_no_clock_to_data():
    updates = {index: 2.0 for index in READS}
    updates[READS[3]] = -8.5
    assert model.parse_model(model_lines(updates), ACCESSES)[READS[3]][1] is None


def test_model_output_unknown_bits_are_errors():
    text = model_lines({index: 2.0 for index in READS}).replace(f"read {READS[0]} word 00", f"read {READS[0]} word x0")
    assert model.parse_model(text, ACCESSES)[READS[0]][0] == 4


@pytest.mark.parametrize("damage", ["drop", "twice", "garble", "write"])
def test_model_output_damaged_fails(damage):
    text = model_lines({index: 2.0 for index in READS})
    lines = text.splitlines(True)
    if damage == "drop":
        text = "".join(lines[1:])
    elif damage == "twice":
        text = text + lines[0]
    elif damage == "garble":
        text = text.replace("update 2.0000", "update two", 1)
    else:
        text = text + "read 0 word ff update 2.0000\n"
    with pytest.raises(model.ModelBenchError):
        model.parse_model(text, ACCESSES)


# comparison

CODES = {4: 2, 5: 3}


def test_worst_error_known_answer_in_both_orders():
    model_reads = {4: (0, 2.2e-9), 5: (0, 2.0e-9)}
    for order in ((4, 5), (5, 4)):
        transistor = {index: {4: (0, 2.0e-9, 0.05, False), 5: (0, 2.0e-9, 0.05, False)}[index] for index in order}
        rows, worst, disagreements = model.compare(transistor, model_reads, {index: CODES[index] for index in order})
        assert worst == pytest.approx(10.0)
        assert disagreements == 0
        assert rows[2]["error"] == pytest.approx(10.0) and rows[3]["error"] == pytest.approx(0.0)


def test_error_is_relative_to_the_transistors():
    rows, worst, _ = model.compare({4: (0, 2.0e-9, 0.05, False)}, {4: (0, 1.0e-9)}, {4: 2})
    assert worst == pytest.approx(50.0)


def test_code_failing_on_transistors_is_left_out_and_counted():
    transistor = {4: (0, 2.0e-9, 0.05, False), 5: (3, 3.0e-9, -0.002, False)}
    model_reads = {4: (0, 2.1e-9), 5: (0, 9.0e-9)}
    rows, worst, disagreements = model.compare(transistor, model_reads, CODES)
    assert worst == pytest.approx(5.0)
    assert disagreements == 1
    assert rows[3]["error"] is None


def test_model_failing_where_transistors_pass_is_a_disagreement():
    _, _, disagreements = model.compare({4: (0, 2.0e-9, 0.05, False)}, {4: (8, 2.0e-9)}, {4: 2})
    assert disagreements == 1


def test_no_measurable_code_fails():
    with pytest.raises(model.ModelBenchError):
        model.compare({4: (1, 2.0e-9, 0.0, False)}, {4: (1, 2.0e-9)}, {4: 2})


def test_model_without_update_where_transistors_read_fails():
    with pytest.raises(model.ModelBenchError):
        model.compare({4: (0, 2.0e-9, 0.05, False)}, {4: (0, None)}, {4: 2})


# transistor clock-to-data

ONES = READS[1]


def q_table(vdd, crossings, start_levels):
    """A trace with CLK rising at the edge of the first read of 0xff and each Q bit ramping through half
    supply at its crossing (None: held at its start level)."""
    edge = sequence.edge_time(ONES)
    time_axis = numpy.linspace(edge - 5e-9, edge + sequence.PERIOD, 3001)
    table = {"time": time_axis, "clk": numpy.interp(time_axis, [edge - 50e-12, edge + 50e-12], [0, vdd])}
    for bit in range(sequence.BITS):
        low, high = (vdd, 0.0) if start_levels[bit] else (0.0, vdd)
        if crossings[bit] is None:
            table[f"q{bit}"] = numpy.full_like(time_axis, low)
        else:
            middle = edge + crossings[bit]
            table[f"q{bit}"] = numpy.interp(time_axis, [middle - 50e-12, middle + 50e-12], [low, high])
    return table


def test_clock_to_data_known_answer_is_the_last_moving_bit():
    crossings = [2.0e-9 + 0.1e-9 * bit for bit in range(8)]
    table = q_table(1.2, crossings, [0] * 8)
    assert model.clock_to_data_moved(table, ACCESSES, 1.2, ONES) == pytest.approx(2.7e-9, abs=2e-12)


def test_clock_to_data_skips_a_bit_already_at_its_value():
    crossings = [2.0e-9] * 7 + [None]
    table = q_table(1.2, crossings, [0] * 7 + [1])
    assert model.clock_to_data_moved(table, ACCESSES, 1.2, ONES) == pytest.approx(2.0e-9, abs=2e-12)


def test_clock_to_data_none_when_nothing_moves():
    table = q_table(1.2, [None] * 8, [1] * 8)
    assert model.clock_to_data_moved(table, ACCESSES, 1.2, ONES) is None


def test_clock_to_data_missing_signal_fails():
    table = q_table(1.2, [2e-9] * 8, [0] * 8)
    del table["q3"]
    with pytest.raises(measure.MeasureError):
        model.clock_to_data_moved(table, ACCESSES, 1.2, ONES)


# generator measurements

def test_tap_steps_known_answer_and_order():
    delays = [1.0, 0.9, 0.85, 0.7, 0.6, 0.5, 0.45, 0.3]
    steps = extract.tap_steps(delays)
    assert steps == pytest.approx([0.1, 0.05, 0.15, 0.1, 0.1, 0.05, 0.15])
    swapped = delays[:4] + [delays[5], delays[4]] + delays[6:]
    assert min(extract.tap_steps(swapped)) == pytest.approx(-0.1)


def test_tap_steps_need_eight_codes():
    with pytest.raises(extract.ExtractError):
        extract.tap_steps([1.0, 0.9])


def timer_table(vdd, delays):
    time_axis = numpy.linspace(0, 4e-9, 4001)
    table = {"time": time_axis, "wlen_early": numpy.interp(time_axis, [0.95e-9, 1.05e-9], [0, vdd])}
    for code, delay in enumerate(delays):
        table[f"sae{code}"] = numpy.interp(time_axis, [1e-9 + delay - 50e-12, 1e-9 + delay + 50e-12], [0, vdd])
    return table


def test_timer_delays_known_answer():
    delays = [1.0e-9 - 0.1e-9 * code for code in range(8)]
    found = extract.timer_delays(timer_table(0.9, delays), 0.9)
    assert found == pytest.approx(delays, abs=2e-12)


def test_timer_that_never_fires_fails():
    table = timer_table(0.9, [1e-9] * 8)
    table["sae5"] = numpy.zeros_like(table["time"])
    with pytest.raises(extract.ExtractError):
        extract.timer_delays(table, 0.9)


def test_slew_fit_known_answer():
    points = [(time, 0.3e9 * (time - 20e-12)) for time in (50e-12, 100e-12, 200e-12, 300e-12)]
    slew, lag = extract.fit_slew(points)
    assert slew == pytest.approx(0.3e9)
    assert lag == pytest.approx(20e-12)


def test_slew_fit_allows_negative_splits():
    slew, lag = extract.fit_slew([(-10e-12, -0.003), (90e-12, 0.027)])
    assert slew == pytest.approx(0.3e9) and lag == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("points", [[(1e-10, 0.03)], [(1e-10, 0.03), (1e-10, 0.04)], [(1e-10, 0.03), (2e-10, 0.01)]])
def test_slew_fit_bad_points_fail(points):
    with pytest.raises(extract.ExtractError):
        extract.fit_slew(points)


def offset_run(folder, values):
    for sample, value in enumerate(values, 1):
        path = folder / "spec" / "offset" / f"typ_vdd_0.9_sample_{sample}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"xp1_delvto_body_v: 1e-3\noffset_mv = {value}\noffset_tied_mv = 0.5\n")
    return folder


def test_offset_sigma_known_answer(tmp_path):
    sigma, count = extract.offset_sigma(offset_run(tmp_path, [1.0, 3.0, -2.0, 6.0]))
    assert count == 4
    assert sigma == pytest.approx(numpy.std([1.0, 3.0, -2.0, 6.0], ddof=1) * 1e-3)


@pytest.mark.parametrize("values", [[], [2.0], [1.0, "garbled"]])
def test_offset_sigma_bad_runs_fail(tmp_path, values):
    with pytest.raises(extract.ExtractError):
        extract.offset_sigma(offset_run(tmp_path, values))


def test_offset_draw_is_fixed_by_its_seed():
    first = extract.draw_offsets(-3e-3, 4e-3, 1)
    assert extract.draw_offsets(-3e-3, 4e-3, 1) == first
    assert extract.draw_offsets(-3e-3, 4e-3, 2) != first
    assert len(first) == 8


def test_control_cards_rename_and_refuse_a_floating_net():
    text = ".subckt control A B VDD VSS\nxgate A B VDD VSS ctl_inv wn=1u\n.ends\n"
    rename = {"a": "in", "b": "out", "vdd": "vdd", "vss": "0"}
    assert extract.control_cards(text, "control", ["xgate"], rename, "_3") == ["xgate_3 in out vdd 0 ctl_inv wn=1u"]
    with pytest.raises(extract.ExtractError):
        extract.control_cards(text, "control", ["xgate"], {"a": "in", "vdd": "vdd", "vss": "0"})
    with pytest.raises(extract.ExtractError):
        extract.control_cards(text, "control", ["xother"], rename)


def slice_table(vdd, splits, right):
    """A slice trace: each read's wordline at +0.5 ns, SAE at +0.5 ns plus 0.1 ns a code, SAE_N 50 ps later,
    the held split, and Q at SAE + 0.8 ns, to the data where right says so."""
    time_axis = numpy.arange(0, extract.SLICE_START + len(extract.slice_reads()) * extract.SLICE_PERIOD, 5e-12)
    table = {name: numpy.zeros_like(time_axis) for name in ("wl", "sae", "sae_n", "dl", "dlb", "q0")}
    table["time"] = time_axis
    table["sae_n"] += vdd
    table["dl"] += vdd
    table["dlb"] += vdd
    q_level = 0.0
    for index, (code, column) in enumerate(extract.slice_reads()):
        start = extract.SLICE_START + index * extract.SLICE_PERIOD
        wordline = start + 0.5e-9
        sense = wordline + 0.1e-9 * (8 - code)
        data = 1 - column
        inside = (time_axis > wordline) & (time_axis < start + 6e-9)
        table["wl"][inside] = vdd
        table["sae"][(time_axis > sense) & (time_axis < start + 6e-9)] = vdd
        table["sae_n"][(time_axis > sense + 50e-12) & (time_axis < start + 6e-9)] = 0.0
        table["dlb" if data else "dl"][inside] = vdd - splits[index]
        value = data if right[index] else 1 - data
        settle = (time_axis >= sense + 0.8e-9) & (time_axis < start + extract.SLICE_PERIOD)
        before = (time_axis >= start) & (time_axis < sense + 0.8e-9)
        table["q0"][before] = q_level
        table["q0"][settle] = value * vdd
        q_level = value * vdd
    return table


def test_slice_figures_known_answer():
    count = len(extract.slice_reads())
    splits = [0.05 + 0.01 * index for index in range(count)]
    right = [True] * (count - 1) + [False]
    found = extract.slice_figures(slice_table(1.2, splits, right), 1.2)
    assert [read["code"] for read in found] == [0] + [code for code in range(8) for _ in range(2)]
    assert [read["data"] for read in found[:3]] == [1, 0, 1]
    assert found[1]["wordline_to_sense"] == pytest.approx(0.8e-9, abs=6e-12)
    assert found[1]["split"] == pytest.approx(0.06, abs=1e-6)
    assert found[2]["split"] == pytest.approx(0.07, abs=1e-6)
    assert found[1]["sense_to_q"] == pytest.approx(0.8e-9, abs=6e-12)
    assert not found[-1]["right"] and found[-1]["sense_to_q"] is None


def test_slice_figures_missing_sense_enable_fails():
    count = len(extract.slice_reads())
    table = slice_table(1.2, [0.05] * count, [True] * count)
    table["sae_n"][:] = 1.2
    with pytest.raises(extract.ExtractError):
        extract.slice_figures(table, 1.2)


def test_parameter_file_round_trip_names():
    text = extract.parameter_text("Generated by test", {"lag0_ns": 0.01, "slew_mv_per_ns": 300.0}, ["note"])
    assert text.splitlines() == ["# Generated by test", "# note", "lag0_ns 0.01", "slew_mv_per_ns 300"]


# the model in Icarus

@NEEDS_ICARUS
def test_model_known_answer(tmp_path):
    """tests/cases/model_params.txt: clock to wordline 1 ns, slew 200 mV/ns, lags 0.1 ns, sense to Q
    0.5 ns, offsets -3 mV. Code 0 gives 180 mV and Q at 2.5 ns, code 6 gives 10 mV and code 7
    -10 mV, so the read of 0xff at code 7 returns 0x00."""
    found = model.run_model(tmp_path, ACCESSES, CASES / "model_params.txt")
    assert found[READS[0]] == (0, pytest.approx(2.5e-9))
    assert found[READS[6]] == (0, pytest.approx(1.65e-9))
    assert found[READS[7]] == (8, pytest.approx(1.55e-9))


@NEEDS_ICARUS
def test_model_offset_sign(tmp_path):
    params = (CASES / "model_params.txt").read_text()
    params = params.replace("offset2_mv -3", "offset2_mv 200").replace("offset5_mv -3", "offset5_mv -200")
    (tmp_path / "params.txt").write_text(params)
    found = model.run_model(tmp_path / "run", ACCESSES, tmp_path / "params.txt")
    # a large positive offset reads 0 where a 1 is stored, a large negative one reads 1 where a 0 is
    assert found[READS[0]][0] == 1
    assert found[READS[1]][0] == 1


@NEEDS_ICARUS
@pytest.mark.parametrize("damage", ["missing", "garbled", "unknown"])
def test_model_refuses_a_bad_parameter_file(tmp_path, damage):
    params = (CASES / "model_params.txt").read_text()
    if damage == "missing":
        params = params.replace("lag3_ns 0.1\n", "")
    elif damage == "garbled":
        params = params.replace("lag3_ns 0.1", "lag3_ns 0.1 ns")
    else:
        params += "lag_ps 100\n"
    (tmp_path / "params.txt").write_text(params)
    with pytest.raises(model.ModelBenchError):
        model.run_model(tmp_path / "run", ACCESSES, tmp_path / "params.txt")


@NEEDS_ICARUS
def test_model_without_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelBenchError):
        model.run_model(tmp_path / "run", ACCESSES, tmp_path / "absent.txt")


def test_code_lags_give_every_code_its_split():
    splits = [0.1 - 0.015 * code for code in range(8)]
    delays = [0.4e-9 - 0.04e-9 * code for code in range(8)]
    lags = extract.code_lags(splits, 0.4e9, delays)
    assert [0.4e9 * (delays[code] - lags[code]) for code in range(8)] == pytest.approx(splits)
    assert lags[0] == pytest.approx(0.4e-9 - 0.25e-9)


def test_code_splits_separate_the_data_and_the_common_part():
    reads = [{"code": code, "data": data, "split": 0.05 - 0.005 * code + (0.002 if data else -0.002)}
             for code in range(8) for data in (0, 1)]
    splits = extract.code_splits(reversed(reads))
    assert splits[3] == (pytest.approx(0.035), pytest.approx(0.002))
    assert splits[0] == (pytest.approx(0.05), pytest.approx(0.002))


@pytest.mark.parametrize("damage", ["missing", "twice"])
def test_code_splits_need_a_zero_and_a_one_at_every_code(damage):
    reads = [{"code": code, "data": data, "split": 0.01} for code in range(8) for data in (0, 1)]
    reads = reads[:-1] if damage == "missing" else reads + [reads[0]]
    with pytest.raises(extract.ExtractError):
        extract.code_splits(reads)


def test_edge_shape_runs_from_old_to_new_level():
    time_axis = numpy.linspace(0, 2e-9, 2001)
    values = numpy.interp(time_axis, [0.9e-9, 1.1e-9], [0.0, 1.2])
    shape = extract.edge_shape({"time": time_axis, "x": values}, "x", 1.0e-9, True, 1.2)
    assert shape[0][0] == pytest.approx(-0.098e-9, abs=2e-12) and shape[0][1] < 0.025
    assert shape[-1][0] == pytest.approx(0.098e-9, abs=2e-12) and shape[-1][1] > 1.175
    falling = extract.edge_shape({"time": time_axis, "x": 1.2 - values}, "x", 1.0e-9, False, 1.2)
    assert falling[0][1] > 1.175 and falling[-1][1] < 0.025


def test_edge_shape_that_never_settles_fails():
    time_axis = numpy.linspace(0, 2e-9, 2001)
    values = numpy.interp(time_axis, [0.9e-9, 1.1e-9], [0.0, 0.9])
    with pytest.raises(extract.ExtractError):
        extract.edge_shape({"time": time_axis, "x": values}, "x", 1.0e-9, True, 1.2)


def test_replayed_edges_are_placed_on_their_middle_and_never_overlap():
    points = [(0.0, 0.0)]
    extract.replay(points, [(-0.1e-9, 0.0), (0.0, 0.6), (0.1e-9, 1.2)], 2e-9, "x")
    assert points == [(0.0, 0.0), (1.9e-9, 0.0), (2.0e-9, 0.6), (2.1e-9, 1.2)]
    with pytest.raises(extract.ExtractError):
        extract.replay(points, [(-0.2e-9, 1.2), (0.2e-9, 0.0)], 2.1e-9, "x")


@NEEDS_ICARUS
def test_model_common_split_moves_the_fast_code(tmp_path):
    """Code 7 reads 0xff at -10 mV toward the data and fails; 20 mV of DL - DLB that does not follow
    the data turns it into +10 mV, above the -3 mV offsets."""
    params = (CASES / "model_params.txt").read_text().replace("common7_mv 0", "common7_mv 20")
    (tmp_path / "params.txt").write_text(params)
    found = model.run_model(tmp_path / "run", ACCESSES, tmp_path / "params.txt")
    assert found[READS[7]][0] == 0
    assert found[READS[6]][0] == 0


def test_model_split_of_the_bench_follows_the_data():
    parameters = {"slew_mv_per_ns": 200.0, "wordline_to_sense5_ns": 0.3, "lag5_ns": 0.1, "common5_mv": 4.0}
    assert model.model_split(parameters, 5, 1) == pytest.approx(44.0)
    assert model.model_split(parameters, 5, 0) == pytest.approx(36.0)


@NEEDS_ICARUS
def test_model_bit_near_its_offset_resolves_late(tmp_path):
    """With 10 mV ns of resolve charge, the read of 0x00 at code 0 (-180 mV) sets Q 0.5 + 10/177 ns
    after sense enable, and a bit whose offset is -170 mV waits 0.5 + 10/10 ns, still reading its 0."""
    params = (CASES / "model_params.txt").read_text().replace("resolve_mv_ns 0", "resolve_mv_ns 10")
    (tmp_path / "plain.txt").write_text(params)
    (tmp_path / "near.txt").write_text(params.replace("offset3_mv -3", "offset3_mv -170"))
    plain = model.run_model(tmp_path / "plain", ACCESSES, tmp_path / "plain.txt")
    near = model.run_model(tmp_path / "near", ACCESSES, tmp_path / "near.txt")
    assert plain[READS[0]] == (0, pytest.approx((2.5 + 10 / 177) * 1e-9, abs=2e-12))
    assert near[READS[0]] == (0, pytest.approx(3.5e-9, abs=2e-12))


def test_resolve_fit_known_answer():
    points = [(margin, 0.8e-9 + 2.5e-12 / margin) for margin in (0.01, 0.03, 0.1)]
    settled, charge = extract.fit_resolve(points)
    assert settled == pytest.approx(0.8e-9) and charge == pytest.approx(2.5e-12)


def test_resolve_fit_never_speeds_up_a_small_margin():
    settled, charge = extract.fit_resolve([(0.01, 0.7e-9), (0.1, 0.9e-9)])
    assert charge == 0.0 and settled == pytest.approx(0.8e-9)


@pytest.mark.parametrize("points", [[(0.01, 1e-9)], [(0.01, 1e-9), (0.01, 2e-9)], [(0.0, 1e-9), (0.01, 2e-9)]])
def test_resolve_fit_bad_points_fail(points):
    with pytest.raises(extract.ExtractError):
        extract.fit_resolve(points)


def test_read_after_a_busy_edge_is_not_compared():
    transistor = {4: (0, 2.0e-9, 0.05, False), 5: (0, 2.0e-9, 0.05, True)}
    rows, worst, disagreements = model.compare(transistor, {4: (0, 2.1e-9), 5: (8, None)}, CODES)
    assert worst == pytest.approx(5.0)
    assert rows[3]["busy"] and rows[3]["error"] is None
    assert disagreements == 0


def sense_table(vdd, release):
    """SAE_N falls 4 ns into the first read's cycle and rises again at release after that edge."""
    edge = sequence.edge_time(READS[0])
    time_axis = numpy.linspace(edge, edge + 2 * sequence.PERIOD, 4001)
    sae_n = numpy.where((time_axis > edge + 4e-9) & (time_axis < edge + release), 0.0, vdd)
    return {"time": time_axis, "sae_n": sae_n, "vdd": numpy.full_like(time_axis, vdd)}


def test_busy_edge_known_answer():
    assert not model.busy_at_edge(sense_table(0.9, 8e-9), ACCESSES, READS[1])
    assert model.busy_at_edge(sense_table(0.9, 11e-9), ACCESSES, READS[1])
    assert not model.busy_at_edge(sense_table(0.9, 11e-9), ACCESSES, READS[0])


def test_busy_edge_without_sense_enable_fails():
    table = sense_table(0.9, 8e-9)
    del table["sae_n"]
    with pytest.raises(measure.MeasureError):
        model.busy_at_edge(table, ACCESSES, READS[1])


@NEEDS_ICARUS
def test_model_ignores_an_edge_while_a_read_resolves(tmp_path):
    """With 2000 mV ns of resolve charge the read of 0x00 at code 0 (177 mV over its offset) resolves
    11.8 ns after sense enable, so Q moves after the next edge, which the model ignores whole."""
    params = (CASES / "model_params.txt").read_text().replace("resolve_mv_ns 0", "resolve_mv_ns 2000")
    (tmp_path / "params.txt").write_text(params)
    found = model.run_model(tmp_path / "run", ACCESSES, tmp_path / "params.txt")
    assert found[READS[0]] == (8, None)
    assert found[READS[1]] == (8, None)
    assert found[READS[2]][0] == 0


def test_testbench_never_waits_a_negative_time():
    delays = [float(line.split("#(")[1].split(")")[0]) for line in model.testbench(ACCESSES).splitlines()
              if line.strip().startswith("#(")]
    assert len(delays) == 3 * len(ACCESSES) + len(READS)
    assert min(delays) >= 0


class Finished:
    def wait(self):
        return 0


class Log:
    def close(self):
        pass


def macro_folder(tmp_path, log):
    (tmp_path / "ngspice.log").write_text(log)
    (tmp_path / "trace.txt").write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    return tmp_path


def test_macro_analysis_time_known_answer(tmp_path):
    folder = macro_folder(tmp_path, "Transient timepoints = 3135\n\nTransient analysis time = 194.117\n")
    table, analysis = model.finish_macro(folder, Finished(), Log())
    assert analysis == pytest.approx(194.117)
    assert list(table) == ["time", "clk"]


@pytest.mark.parametrize("log", ["Transient timepoints = 3135\n", "Transient analysis time = 1\nTransient analysis time = 2\n",
                                 "Transient analysis time = 1\ntimestep too small\n"])
def test_macro_log_without_one_analysis_time_or_with_a_failure_fails(tmp_path, log):
    with pytest.raises(model.ModelBenchError):
        model.finish_macro(macro_folder(tmp_path, log), Finished(), Log())


# front end: the wordline's end

def ramp(time_axis, middle, rising, vdd, width=40e-12):
    """A linear edge through middle, from 0 to VDD or back, width long."""
    fraction = numpy.clip((time_axis - middle) / width + 0.5, 0.0, 1.0)
    return vdd * (fraction if rising else 1.0 - fraction)


def pulse_table(vdd, replica, rise, node, end, fall, kick=0.0):
    """The code-7 read of the front end with the replica, the wordline, the timer's end node and WLEN's
    fall at the given times from the read's edge; the wordline kicks above VDD just before it falls."""
    edge = sequence.edge_time(extract.PULSE_READ)
    time_axis = numpy.arange(edge - 1e-9, edge + sequence.PERIOD, 5e-12)
    wordline = numpy.minimum(ramp(time_axis, edge + rise, True, vdd), ramp(time_axis, edge + fall, False, vdd))
    wordline += kick * ((time_axis > edge + fall - 60e-12) & (time_axis < edge + fall - 20e-12))
    return {
        "time": time_axis,
        extract.FRONT_WORDLINE: wordline,
        extract.PULSE_WORDLINE: wordline,
        "xmem.xsense.replica_wl": ramp(time_axis, edge + replica, True, vdd),
        extract.PULSE_NODE: ramp(time_axis, edge + node, True, vdd),
        "xmem.wlen": ramp(time_axis, edge + end, False, vdd),
    }


def test_wordline_pulse_known_answer():
    found = extract.wordline_pulse(pulse_table(1.2, 1.2e-9, 1.4e-9, 1.55e-9, 1.7e-9, 2.0e-9, kick=0.1), 1.2)
    assert found["peak"] == pytest.approx(1.0)
    assert found["width"] == pytest.approx(0.6e-9, abs=6e-12)
    # the node comes 0.35 ns after the replica, the lead is 0.2 ns and the 10-90% rise 32 ps
    assert found["end_margin"] == pytest.approx(0.35e-9 - 0.2e-9 - 32e-12, abs=6e-12)


def test_wordline_pulse_cut_short_has_a_low_peak():
    found = extract.wordline_pulse(pulse_table(1.2, 1.2e-9, 1.4e-9, 1.3e-9, 1.39e-9, 1.42e-9), 1.2)
    assert found["peak"] < 0.3
    assert found["width"] == 0.0
    assert found["end_margin"] < 0


def test_wordline_pulse_without_a_wordline_fails():
    table = pulse_table(1.2, 1.2e-9, 1.4e-9, 1.55e-9, 1.7e-9, 2.0e-9)
    table[extract.PULSE_WORDLINE] = numpy.zeros_like(table["time"])
    with pytest.raises(extract.ExtractError):
        extract.wordline_pulse(table, 1.2)


def test_timer_copies_load_sae_and_the_end_with_their_gates():
    lines = extract.timer_copies((ROOT / "spice" / "control.sp").read_text()).splitlines()[1:]
    assert len(lines) == len(extract.TIMER_LOADS) * extract.CODES
    wordline_gate = [line.split() for line in lines if line.startswith("xwlen_3 ")]
    assert wordline_gate == [["xwlen_3", "0", "sae3", "pulse_done3", "vdd", "wlen3", "vdd", "0", "ctl_wordline_gate"]]


def test_slice_copies_cover_the_end_state():
    lines = extract.slice_copies((ROOT / "spice" / "control.sp").read_text(),
                                 (ROOT / "spice" / "bowlatch.sp").read_text()).splitlines()
    names = [line.split()[0] for line in lines if not line.startswith("*")]
    assert {"xend_set", "xend", "xend_hold"} <= set(names)


def test_slice_wordline_ends_no_sooner_than_the_shortest_pulse():
    shape = [(-20e-12, 0.0), (0.0, 0.6), (20e-12, 1.2)]
    fall = [(-20e-12, 1.2), (0.0, 0.6), (20e-12, 0.0)]
    timing = {"active_to_wordline": 1e-9, "sense_to_wordline_fall": 0.3e-9, "wordline_fall_to_sense_fall": 0.2e-9,
              "shortest_wordline": 0.6e-9,
              "shapes": {"active": shape, "wordline": shape, "wordline_fall": fall, "sense": shape, "sense_fall": fall}}
    delays = [0.5e-9 - 0.05e-9 * code for code in range(extract.CODES)]
    text = extract.slice_stimulus(timing, delays, 1.2)
    reads = extract.slice_reads()
    for column, name in enumerate(extract.SLICE_WORDLINES):
        tokens = " ".join(line[1:] for line in text.split(f"v{name} ")[1].split(f"r{name}")[0].splitlines()[1:-1]).split()
        times = [float(token[:-1]) * 1e-9 for token in tokens[0::2]]
        levels = [float(token) for token in tokens[1::2]]
        middles = [moment for moment, level in zip(times, levels) if level == 0.6]
        widths = [fall_time - rise_time for rise_time, fall_time in zip(middles[0::2], middles[1::2])]
        codes = [code for code, read_column in reads if read_column == column]
        assert len(widths) == len(codes)
        for code, width in zip(codes, widths):
            assert width == pytest.approx(max(delays[code] + 0.3e-9, 0.6e-9), abs=1e-13)
