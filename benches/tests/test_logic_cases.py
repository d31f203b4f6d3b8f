"""Logic bench case reader tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import logic  # noqa: E402


def write_case(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return path


def test_directed_commands(tmp_path):
    path = write_case(tmp_path, "# comment\ndrowsy 0\nwrite 9 0xa5  # stall\nidle\nidle 3\nread 31\n"
                                "repeat\nstop 400\nreset\n")
    assert logic.translate(path).splitlines() == [
        "drowsy 0 0 0 0 0 0 0 0 0 0",
        "write 9 165 0 0 0 0 0 0 0 0",
        "idle 1 0 0 0 0 0 0 0 0 0",
        "idle 3 0 0 0 0 0 0 0 0 0",
        "read 31 0 0 0 0 0 0 0 0 0",
        "repeat 0 0 0 0 0 0 0 0 0 0",
        "stop 400 0 0 0 0 0 0 0 0 0",
        "reset 0 0 0 0 0 0 0 0 0 0",
        "end 0 0 0 0 0 0 0 0 0 0",
    ]


def test_random_settings_in_any_order(tmp_path):
    path = write_case(tmp_path, "random level=5 drowsy=2 stop=5 sleep=8 reset=3 write=400 "
                                "request=700 edges=3000 seed=11\n")
    assert logic.translate(path).splitlines()[0] == "random 11 3000 700 400 3 8 5 2 5 0"


@pytest.mark.parametrize("text", [
    "read 32\n",
    "write 3\n",
    "write 3 256\n",
    "sleep 2\n",
    "ret 2\n",
    "random seed=1 edges=10 request=1 write=1 reset=1 sleep=1 stop=1 drowsy=1 level=1 ret=1001\n",
    "idle 0\n",
    "jump 4\n",
    "read five\n",
    "random seed=1 edges=10\n",
    "random seed=1 edges=10 request=1 write=1 reset=1 sleep=1 stop=1 drowsy=1 level=1 speed=2\n",
    "random seed=1 edges=10 request=1001 write=1 reset=1 sleep=1 stop=1 drowsy=1 level=1\n",
    "# only a comment\n",
])
def test_unreadable_lines_fail(tmp_path, text):
    with pytest.raises(logic.CaseError):
        logic.translate(write_case(tmp_path, text))


def test_every_listed_case_reads():
    for name in logic.CASES + ["logic_flag_r22"]:
        assert logic.translate(logic.CASES_DIR / f"{name}.txt").endswith("end 0 0 0 0 0 0 0 0 0 0\n")
