"""Macro bench writer tests"""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import stimulus  # noqa: E402

SEQUENCES = {"function": stimulus.function_sequence, "retention": stimulus.retention_sequence,
             "access": stimulus.access_sequence}


def evaluate(expression, names):
    python = expression
    for word, operator in ((" gt ", " > "), (" lt ", " < "), (" ne ", " != ")):
        python = python.replace(word, operator)
    return eval(python, {"abs": abs}, names)  # noqa: S307


def run_control(lines, measured, default=0.0):
    """Evaluate the meas, let, if and end lines of a control block on given measures."""
    names = {"vdd": 1.8, "vref": 1.2}
    taking = [True]
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "meas" and taking[-1]:
            names[words[2]] = measured.get(words[2], default)
        elif words[0] == "if":
            taking.append(taking[-1] and evaluate(line[3:], names))
        elif words[0] == "end":
            taking.pop()
        elif words[0] == "let" and taking[-1]:
            name, expression = line[4:].split("=", 1)
            names[name.strip()] = evaluate(expression, names)
    return names


def control(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


@pytest.mark.parametrize("name", SEQUENCES)
def test_expected_words_follow_the_writes(name):
    print(f"expected words of the {name} sequence")
    schedule = SEQUENCES[name]()
    memory = {}
    reads = {read["request"]: read for read in schedule.reads}
    for edge in schedule.edges:
        if edge in schedule.writes:
            row, column, data = schedule.writes[edge]
            memory[(row, column)] = data
        if edge in reads:
            read = reads[edge]
            assert read["expected"] == memory[(read["row"], read["column"])]
    assert len(reads) == len(schedule.reads)


def test_function_words():
    print("function sequence words")
    schedule = stimulus.function_sequence()
    assert schedule.memory[(0, 0)] == 0xA5 ^ 0xFF
    assert schedule.memory[(15, 1)] == 0x0F ^ 0xFF
    # 60 edges for the access modes, and about 40 more for retention off, reset and DOUT holds
    assert len(schedule.edges) <= 100


def test_function_covers_the_modes():
    print("function sequence: sleeps with retention off and on, DOUT holds of both words")
    schedule = stimulus.function_sequence()
    assert [pause["share"] is None for pause in schedule.pauses] == [False, False, True, False]
    assert {pause["dout"] for pause in schedule.pauses} >= {0x00, 0xFF}
    assert len(schedule.starts) == 2
    falls = [time for time, value in schedule.waves["RET_EN"] if value == 0]
    rises = [time for time, value in schedule.waves["RET_EN"][1:] if value == 1]
    assert len(falls) >= 2 and len(rises) >= 1


def test_read_after_write_in_one_column():
    print("write to one row, read another row of the same column at the next edge")
    schedule = stimulus.function_sequence()
    pairs = 0
    for read in schedule.reads:
        write = schedule.writes.get(read["request"] - stimulus.PERIOD_NS)
        if write and write[1] == read["column"] and write[0] != read["row"] and not read["woken"]:
            assert write[2] != read["expected"]
            pairs += 1
    assert pairs >= 2


def test_retention_words_are_a_checkerboard():
    print("retention expected words")
    schedule = stimulus.retention_sequence()
    woken = [read for read in schedule.reads if read["request"] > schedule.pauses[0]["end"]]
    assert (woken[0]["row"], woken[0]["column"]) == (0, 0)
    assert woken[0]["expected"] == stimulus.checkerboard(0, 0, False)
    assert [read["expected"] for read in schedule.reads[-2:]] == [
        stimulus.checkerboard(15, 1, True), stimulus.checkerboard(15, 0, True)]


@pytest.mark.parametrize("name", SEQUENCES)
def test_power_up_is_the_complement_of_the_first_write(name):
    print(f"power-up state of {name}")
    schedule = SEQUENCES[name]()
    words = stimulus.power_up(schedule)
    assert schedule.first_writes
    for address, word in schedule.first_writes.items():
        assert words[address] == word ^ 0xFF
    cells = [node for line in stimulus.deck_header(name, schedule)
             if line.startswith(".ic") for node in line.split()[1:] if "xm.xarr" in node]
    assert len(cells) == 256
    side = "q" if words[(0, 0)] & 1 == 0 else "qb"
    assert f"v(xm.xarr.xr0.xc0.{side})=0" in cells


@pytest.mark.parametrize("name", SEQUENCES)
def test_sample_times(name):
    print(f"sample times of {name}")
    schedule = SEQUENCES[name]()
    text = "\n".join(stimulus.check_lines(schedule))
    for number, read in enumerate(schedule.reads):
        performed = read["request"] + (stimulus.PERIOD_NS if read["woken"] else 0.0)
        assert read["performed"] == pytest.approx(performed)
        at = performed + stimulus.SAMPLE_NS
        assert f"meas tran r{number}b0 find v(do0) at={at:.3f}n" in text
    for number, (edge, _) in enumerate(schedule.stalls):
        assert f"meas tran s{number} find v(stall) at={edge + stimulus.STALL_SAMPLE_NS:.3f}n" in text


def test_settle_is_short():
    print("generator settle")
    for sequence in [*SEQUENCES.values(), stimulus.standby_sequence]:
        assert sequence().start == pytest.approx(stimulus.SETTLE_US * 1000.0)


def deck_with_right_values(name, vret_settled):
    """A deck of the sequence and the values its checks read on a correct run."""
    schedule = SEQUENCES[name]()
    deck = getattr(stimulus, f"{name}_deck")(schedule)
    right = {f"r{n}b{b}": 1.8 * ((read["expected"] >> b) & 1)
             for n, read in enumerate(schedule.reads) for b in range(8)}
    right.update({f"s{n}": 1.8 * stall for n, (_, stall) in enumerate(schedule.stalls)})
    right.update({f"vret_settled{n}": vret_settled * share / stimulus.LOW_SHARE
                  for n, (_, share) in enumerate(schedule.starts)})
    for n, pause in enumerate(schedule.pauses):
        right.update({f"p{n}w{row}": 1.8 if pause["share"] is None else 0.0 for row in range(16)})
        right.update({f"q{n}{line}{c}": 1.8 for c in range(16) for line in ("bl", "blb")})
        if pause["dout"] is not None:
            right.update({f"q{n}d{b}": 1.8 * ((pause["dout"] >> b) & 1) for b in range(8)})
    return deck, right


@pytest.mark.parametrize("name", ["function", "retention"])
@pytest.mark.parametrize("fault", ["vddp", "bitline", "dout", "awake"])
def test_sleep_faults_count_as_bit_errors(name, fault):
    print(f"{fault} fault in the last sleep of {name}")
    deck, right = deck_with_right_values(name, 1.2 * stimulus.LOW_SHARE)
    assert run_control(control(deck), right)["bit_errors"] == 0
    last = len(SEQUENCES[name]().pauses) - 1
    wrong = dict(right)
    if fault == "vddp":
        wrong[f"q{last}vddp"] = 0.08
    elif fault == "bitline":
        wrong[f"q{last}blb9"] = 1.8 - 0.06
    elif fault == "dout":
        wrong[f"q{last}d3"] = 0.9
    else:
        wrong[f"p{last}w4"] = 1.8 - wrong[f"p{last}w4"]
    names = run_control(control(deck), wrong)
    assert names["bit_errors"] == 1
    if fault == "bitline":
        assert names["bitline_sag_mv"] == pytest.approx(60.0)


@pytest.mark.parametrize("name", ["function", "retention"])
def test_stall_errors_count_as_bit_errors(name):
    print(f"a wrong STALL in {name}")
    deck, right = deck_with_right_values(name, 1.2 * stimulus.LOW_SHARE)
    assert run_control(control(deck), right)["bit_errors"] == 0
    wrong = dict(right, s0=1.8 - right["s0"])
    assert run_control(control(deck), wrong)["bit_errors"] == 1


@pytest.mark.parametrize("order", [(0.010, 0.030), (0.030, 0.010)])
def test_rail_error_takes_the_worst_row(order):
    print(f"rail errors in order {order}")
    schedule = stimulus.standby_sequence()
    level = 1.2 * schedule.pauses[0]["share"]
    measured = {f"e0r{row}": level + 0.001 for row in range(16)}
    measured["e0r3"] = level - order[0]
    measured["e0r9"] = level + order[1]
    names = run_control(stimulus.rail_lines(schedule), measured)
    assert names["rail_error_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_read_access_takes_the_worst_bit(order):
    print(f"access times in order {order}")
    deck = control(stimulus.access_deck(stimulus.access_sequence()))
    times = re.findall(r"meas tran (t\d+b\d+) ", "\n".join(deck))
    clocks = re.findall(r"meas tran (ck\d+) ", "\n".join(deck))
    assert len(times) > 2 and clocks
    measured = {name: 0.0 for name in clocks}
    measured.update({name: 2.5e-9 for name in times})
    measured[times[0]] += order[0]
    measured[times[-1]] += order[1]
    assert run_control(deck, measured)["read_access_ns"] == pytest.approx(4.5)


@pytest.mark.parametrize("order", [(0.12, 0.30), (0.30, 0.12)])
def test_split_at_sense_takes_the_least(order):
    print(f"bitline splits in order {order}")
    deck = control(stimulus.access_deck(stimulus.access_sequence()))
    splits = re.findall(r"meas tran sbl(\d+) ", "\n".join(deck))
    measured = {f"sbl{number}": 1.8 for number in splits}
    measured.update({f"sblb{number}": 1.3 for number in splits})
    measured[f"sbl{splits[0]}"], measured[f"sblb{splits[0]}"] = 1.8 - order[0], 1.8
    measured[f"sbl{splits[-1]}"], measured[f"sblb{splits[-1]}"] = 1.8, 1.8 - order[1]
    assert run_control(deck, measured)["split_at_sae_mv"] == pytest.approx(120.0)


def test_access_takes_the_last_crossing():
    print("access measures")
    deck = stimulus.access_deck(stimulus.access_sequence())
    measures = re.findall(r"meas tran t\d+b\d+ when v\(do\d\)=vdd/2 (\S+)", deck)
    assert measures and set(measures) == {"cross=LAST"}


@pytest.mark.parametrize("name", ["function", "retention"])
def test_unsettled_rail_counts_as_a_bit_error(name):
    print(f"generator off after the operating point in {name}")
    deck, right = deck_with_right_values(name, 1.2 * stimulus.LOW_SHARE + 0.004)
    assert run_control(control(deck), right)["bit_errors"] == 0
    off = dict(right, vret_settled0=-0.015)
    assert run_control(control(deck), off)["bit_errors"] == 1
