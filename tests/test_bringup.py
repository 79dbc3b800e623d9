# Bring-up script: step lists, printed lines and whole sessions

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "bringup.py"
FIT = ROOT / "tb" / "cocotb" / "model_fit_tt.json"
sys.path.insert(0, str(ROOT / "scripts"))
import bringup  # noqa: E402

REGISTERS = {"CTRL": 3, "DIVN": 16, "STATUS": 0x505, "BAND": 25, "FINE": 587, "ICP": 22, "CALCFG": 0xe60086,
             "LOOPCFG": 0x2670, "COUNT": 64, "TRIMUP": 262, "TRIMDN": 223, "state": "locked"}


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=600)


def session_environment():
    return {"PLL_PARAMETERS": str(FIT)}


# Step lists

def test_usual_steps():
    assert bringup.usual_steps([16, 17]) == ("reset,calcfg,divn=16,enable,wait-cal,wait-lock,read,"
                                             "divn=17,wait-lock,read")


def test_parse_steps():
    steps = bringup.parse_steps(" reset, calcfg=230 ,divn = 12,enable,wait-lock,read,clear-lol")
    assert steps == [("reset", None), ("calcfg", 230), ("divn", 12), ("enable", None), ("wait-lock", None),
                     ("read", None), ("clear-lol", None)]
    bringup.check_steps(steps)


def test_a_second_reset_is_allowed():
    bringup.check_steps(bringup.parse_steps("reset,divn=20,reset,divn=12"))


@pytest.mark.parametrize("text, message", [
    ("reset,divn=16,stop", "step 3 (stop) is not a step"),
    ("reset,divn", "step 2 (divn) needs a value"),
    ("reset=1", "step 1 (reset=1) takes no value"),
    ("reset,divn=16.0", "'16.0' is not a number"),
    ("reset,,read", "step 2 is empty"),
])
def test_misspelt_steps_fail(text, message):
    with pytest.raises(bringup.StepError, match=message.replace("(", r"\(").replace(")", r"\)")):
        bringup.parse_steps(text)


# Printed lines

def test_read_decodes_status():
    entry = {"index": 7, "name": "read", "value": None, "registers": REGISTERS}
    line, = bringup.describe(entry, 10)
    assert line.startswith(" 7/10 read ")
    assert "STATUS 0x00000505 locked (lock 1, lol 0, cal_done 1, cal_fail 0, fine_sat 0)" in line
    assert "DIVN 16, BAND 25, FINE 587, ICP 22, COUNT 64, TRIMUP 262, TRIMDN 223" in line


def test_read_of_a_failed_calibration():
    failed = dict(REGISTERS, STATUS=0x60a, state="calibration failed")
    line, = bringup.describe({"index": 3, "name": "read", "value": None, "registers": failed}, 3)
    assert "calibration failed (lock 0, lol 1, cal_done 0, cal_fail 1, fine_sat 0)" in line


def test_wait_gives_cycles_and_time():
    entry = {"index": 6, "name": "wait-lock", "value": None, "flag": "lock", "met": True, "status": 0x505,
             "waited": 201, "limit": 2500, "origin": "CTRL", "cycles": 1185, "state": "locked"}
    line, = bringup.describe(entry, 10)
    assert line == " 6/10 wait-lock  lock after 1185 cycles (4.74 us) from the CTRL write, 201 cycles waited"


def test_missed_waits_say_why():
    timed_out = {"index": 5, "name": "wait-cal", "value": None, "flag": "cal_done", "met": False,
                 "status": 0x200, "waited": 2502, "limit": 2500, "origin": "CTRL", "cycles": 2505,
                 "state": "band search", "registers": dict(REGISTERS, STATUS=0x200, state="band search")}
    lines = bringup.describe(timed_out, 9)
    assert lines[0].endswith("no cal_done in 2502 cycles (10.01 us) of waiting (limit 2500)")
    assert "band search" in lines[1]
    failed = dict(timed_out, name="wait-lock", flag="lock", status=0x608, waited=1000,
                  registers=dict(REGISTERS, STATUS=0x608, state="calibration failed"))
    assert "no lock, cal_fail set after 1000 cycles" in bringup.describe(failed, 9)[0]


def test_writes_name_the_register():
    calcfg = {"index": 2, "name": "calcfg", "value": None, "register": "CALCFG", "data": 0xe60086, "cycle": 9}
    assert bringup.describe(calcfg, 9)[0].endswith("wrote CALCFG 0x00e60086 (band step 230 LSB) at cycle 9")
    divn = {"index": 3, "name": "divn", "value": 17, "register": "DIVN", "data": 17, "cycle": 12}
    assert bringup.describe(divn, 9)[0].endswith("wrote DIVN 17 at cycle 12")


def test_unknown_logged_step_fails():
    with pytest.raises(bringup.StepError):
        bringup.describe({"index": 1, "name": "jump", "value": None}, 1)


# Following the progress file

def test_entries_are_printed_while_the_session_runs(tmp_path):
    path = tmp_path / "progress.jsonl"
    emitted, seen = [], []
    lines = [json.dumps({"index": index}) + "\n" for index in (1, 2)]

    def running():
        seen.append(len(emitted))
        if lines:
            with path.open("a") as stream:
                stream.write(lines.pop(0))
            return True
        return False

    entries = bringup.follow(path, running, emitted.append, interval_s=0)
    assert [entry["index"] for entry in entries] == [1, 2]
    assert seen == [0, 1, 2]


@pytest.mark.parametrize("text", ['{"index": 1}\nnot json\n', '{"index": 1}\n{"index": 2'])
def test_garbled_progress_fails(tmp_path, text):
    path = tmp_path / "progress.jsonl"
    path.write_text(text)
    with pytest.raises(bringup.StepError):
        bringup.follow(path, lambda: False, lambda entry: None)


# Input refused before any simulation

@pytest.mark.parametrize("arguments, message", [
    (["11"], "DIVN 11 is outside 12 to 20"),
    (["21"], "DIVN 21 is outside 12 to 20"),
    (["0"], "DIVN 0 is outside 12 to 20"),
    (["16", "21"], "step 8 (divn=21): DIVN 21 is outside 12 to 20"),
    (["sixteen"], "'sixteen' is not a number"),
    (["--steps", "reset,divn=11,enable"], "step 2 (divn=11): DIVN 11 is outside 12 to 20"),
    (["--steps", "divn=16,reset,enable,wait-lock"], "step 1 (divn=16) writes a register before the first reset; "
                                                    "put reset first"),
    (["--steps", "read,reset"], "step 1 (read) reads the registers before the first reset"),
    (["--steps", ""], "the step list is empty"),
    (["16", "--steps", "reset"], "not both"),
    ([], "give the N to start at"),
    (["16", "--band-step", "1024"], "band step 1024 is outside 0 to 1023"),
])
def test_bad_input_runs_nothing(tmp_path, capsys, arguments, message):
    calls = []
    folder = tmp_path / "run"
    code = bringup.main([*arguments, "--out", str(folder)], simulate=lambda *given: calls.append(given))
    error = capsys.readouterr().err
    assert code == 1 and message in error and "nothing was run" in error
    assert calls == [] and not folder.exists()


def test_missing_fit_runs_nothing(tmp_path, capsys):
    calls = []
    code = bringup.main(["16", "--fit", str(tmp_path / "none.json"), "--out", str(tmp_path / "run")],
                        simulate=lambda *given: calls.append(given))
    assert code == 1 and "missing" in capsys.readouterr().err and calls == []


def test_the_command_refuses_a_bad_ratio(tmp_path):
    done = run_script(11, "--out", tmp_path / "run")
    assert done.returncode == 1 and "DIVN 11 is outside 12 to 20" in done.stderr
    assert not (tmp_path / "run").exists()


# Sessions in the simulator

def test_session_locks_at_16_and_17(tmp_path):
    done = run_script(16, 17, "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    steps = [match.group(1) for match in map(re.compile(r"\s*\d+/10 (\S+) ").match, lines) if match]
    assert steps == ["reset", "calcfg", "divn=16", "enable", "wait-cal", "wait-lock", "read", "divn=17",
                     "wait-lock", "read"]
    waits = [line for line in lines if " wait-lock " in line]
    assert "lock after" in waits[0] and "from the CTRL write" in waits[0]
    assert "lock after" in waits[1] and "from the DIVN write" in waits[1]
    relock = int(waits[1].split("lock after ")[1].split()[0])
    assert 100 < relock < 250
    reads = [line for line in lines if " read " in line]
    assert "locked (lock 1, lol 0, cal_done 1" in reads[1] and "DIVN 17" in reads[1] and "ICP 24" in reads[1]
    assert "cpu_s = " in done.stdout


def test_session_refuses_a_write_before_reset(tmp_path, capsys):
    code = bringup.run_session([["divn", 16], ["reset", None]], tmp_path, session_environment())
    output = capsys.readouterr()
    assert code == 1 and "divn=16" in output.err and "before reset is released" in output.err
    entries = [json.loads(line) for line in (tmp_path / "progress.jsonl").read_text().splitlines()]
    assert [entry.get("index") for entry in entries] == [None, 1, None] and "cycle" not in entries[1]


def test_register_block_refuses_divn_25(tmp_path, capsys):
    code = bringup.run_session([["reset", None], ["divn", 25], ["read", None]], tmp_path, session_environment())
    output = capsys.readouterr()
    assert code == 1 and "answered PSLVERR and did not take DIVN 25" in output.err
    assert "2/3 divn=25" in output.out and "3/3" not in output.out


def test_a_session_that_stops_early_fails(tmp_path, capsys):
    code = bringup.run_session([["reset", None], ["read", None]], tmp_path, session_environment(),
                               module="bringup_session_stops", module_folder=CASES)
    output = capsys.readouterr()
    assert code == 1 and "stopped after step 1 of 2" in output.err and "1/2 reset" in output.out
