import pytest

from measure.dumps import DumpError, judge, parse

GOOD = ("dumps_single tt: drop1_vret_min=0.44644, drop1_vret_max=0.45469, v_end=0.44414..0.44644,"
        " l_end=0.45, drop1_back_us=0, burst16_vret_min=0.44414, burst16_vret_max=0.47544,"
        " burst16_back_us=0.57174, level_v=0.45\n")


def test_met_dumps():
    lines, ok = judge(parse("noise line\n" + GOOD))
    assert ok
    assert len(lines) == 2
    assert lines[0].startswith("tt burst16:")


def test_undershoot_is_missed():
    text = GOOD.replace("burst16_vret_min=0.44414", "burst16_vret_min=0.425")
    lines, ok = judge(parse(text))
    assert not ok
    assert "25.0 mV below" in lines[0]


def test_burst_overshoot_is_missed_but_not_for_a_single_drop():
    text = GOOD.replace("burst16_vret_max=0.47544", "burst16_vret_max=0.52")
    text = text.replace("drop1_vret_max=0.45469", "drop1_vret_max=0.52")
    lines, ok = judge(parse(text))
    assert not ok
    assert "MISSED" in lines[0] and "MISSED" not in lines[1]


def test_slow_return_is_missed():
    lines, ok = judge(parse(GOOD.replace("drop1_back_us=0", "drop1_back_us=6")))
    assert not ok


def test_garbled_and_missing_input_fail():
    with pytest.raises(DumpError):
        parse("dumps_single tt: the measure t_back found nothing\n")
    with pytest.raises(DumpError):
        parse("")
    with pytest.raises(DumpError):
        judge(parse(GOOD.replace(" l_end=0.45,", "")))
    with pytest.raises(DumpError):
        judge(parse(GOOD.replace(" drop1_back_us=0,", "")))


def test_level_spread():
    lines, _ = judge(parse(GOOD.replace(" l_end=0.45,", " l_end=0.4495..0.4503,")))
    assert lines
    with pytest.raises(DumpError):
        judge(parse(GOOD.replace(" l_end=0.45,", " l_end=0.44..0.45,")))
