#!/usr/bin/env python3
# Controller mutants against the logic bench

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "drowsy_ctrl.sv"
OUT = ROOT / "build" / "logic_mutants"
RECORD = ROOT / "doc" / "runs" / "logic_mutants.txt"
FIGURE = re.compile(r"^(failures|reset_unknowns|protocol_errors) = (\d+)$", re.M)

# name, what the slip does, text in the controller, its replacement
MUTANTS = [
    ("r18_active_row7_drops_row0", "active mode: a request to row 7 drops row 0",
     "else\n                awake_next = 16'hffff;",
     "else\n                awake_next = (request && request_row == 4'd7) ? 16'hfffe : 16'hffff;"),
    ("r18_drowsy_idle_drops_last", "drowsy idle: the last-accessed row dropped",
     "awake_next = request ? request_onehot : (awake & last_onehot);",
     "awake_next = request ? request_onehot : 16'b0;"),
    ("sync_one_flop", "RST_N synchroniser with one flop",
     "assign rst_n_sync = reset_sync[1];",
     "assign rst_n_sync = reset_sync[0];"),
    ("sleep_ignores_held", "SLEEP does not wait for a held request",
     "assign sleep_edge = sleep && !held;",
     "assign sleep_edge = sleep;"),
    ("rowsel_on_stall", "ROWSEL loads the waking row at a stall edge",
     "rowsel <= perform ? request_onehot : 16'b0;",
     "rowsel <= (perform || hold_next) ? request_onehot : 16'b0;"),
    ("sleep_request_no_stall", "a request while SLEEP is high gets no STALL",
     "stall_next = ce;",
     "stall_next = 1'b0;"),
    ("held_address_from_pins", "the held request takes its address from the pins",
     "request_addr = held_addr;",
     "request_addr = addr;"),
    ("held_data_from_pins", "the held write takes its data from the pins",
     "request_din  = held_din;",
     "request_din  = din;"),
    ("active_no_wait", "active mode performs on a row without waiting a cycle",
     "assign row_ready = vddp_en & (held",
     "assign row_ready = vddp_en & (!drowsy_en || held"),
    ("drowsy_rise_keeps_all", "DROWSY_EN 0 to 1 keeps every row awake",
     "awake_next = request ? request_onehot : (awake & last_onehot);",
     "awake_next = request ? request_onehot : awake;"),
    ("drowsy_wake_keeps_previous", "drowsy request wakes its row but keeps the previous one",
     "awake_next = request ? request_onehot : (awake & last_onehot);",
     "awake_next = request ? (awake | request_onehot) : (awake & last_onehot);"),
    ("sleep_keeps_last_row", "SLEEP keeps the last-accessed row awake",
     "stall_next = ce;\n            awake_next = 16'b0;",
     "stall_next = ce;\n            awake_next = awake & last_onehot;"),
    ("held_sleep_keeps_rows", "drowsy mode keeps every row where SLEEP completes a held request",
     "            if (drowsy_en)\n                awake_next = awake & request_onehot;\n        end else begin",
     "        end else begin"),
    ("last_row_on_perform_only", "the last-accessed row follows performed requests only",
     "if (perform || hold_next)\n                last_row <= request_row;",
     "if (perform)\n                last_row <= request_row;"),
    ("d_loaded_on_reads", "D is loaded on reads too",
     "if (perform && request_we)\n                d <= request_din;",
     "if (perform)\n                d <= request_din;"),
    ("colsel_from_bit1", "COLSEL from the wrong address bit",
     "colsel <= request_addr[0];",
     "colsel <= request_addr[1];"),
    ("stall_not_reset", "STALL left out of the reset",
     "            stall       <= 1'b0;\n",
     ""),
    ("start_count_short", "rows leave VDD one edge before the start-up count runs out",
     "start_count != COUNT_DONE;",
     "start_count < COUNT_DONE - 1;"),
    ("ret_en_ignored", "RET_EN low leaves the rows to the drowsy policy",
     "assign rows_on_vdd = !ret_en || ",
     "assign rows_on_vdd = "),
    ("gen_off_at_once", "GEN_ON falls at the edge that sees RET_EN low",
     "gen_on_next = ret_en || (gen_on && awake != 16'hffff);",
     "gen_on_next = ret_en;"),
    ("awake_reset_zero", "reset puts every row on VRET",
     "            asleep      <= 16'b0;\n",
     "            asleep      <= 16'hffff;\n"),
    ("awake_kept_in_reset", "reset leaves the rows where they were",
     "            asleep      <= 16'b0;\n",
     ""),
    ("gen_on_kept_in_reset", "reset leaves GEN_ON high",
     "            gen_on      <= 1'b0;\n",
     "            gen_on      <= 1'b1;\n"),
    ("count_kept_in_reset", "reset leaves the start-up count where it was",
     "            start_count <= '0;\n",
     ""),
    ("vddp_kept_in_reset", "reset leaves VDDP_EN and ISO where they were",
     "            vddp_en     <= 1'b0;\n            iso_n       <= 1'b0;\n",
     ""),
    ("vddp_ignored", "a request is performed while VDDP is still waking",
     "assign row_ready = vddp_en & (",
     "assign row_ready = ("),
    ("iso_released_early", "ISO released at the edge that turns VDDP on",
     "assign iso_next     = !(vddp_en && vddp_en_next);",
     "assign iso_next     = !vddp_en_next;"),
    ("vddp_kept_in_sleep", "VDDP stays on in SLEEP",
     "assign vddp_en_next = !sleep_edge;",
     "assign vddp_en_next = 1'b1;"),
]

# mutants that change no output of the controller, with the reason
EQUIVALENT = {
    "last_row_on_perform_only": "no output differs: a held request is performed at the next edge, "
                                "which sets the row before any idle cycle reads it",
    "count_kept_in_reset": "no output differs: reset lowers GEN_ON, and every edge that finds "
                           "GEN_ON low clears the count",
}


def make_mutant(name, old, new, source):
    if source.count(old) != 1:
        raise SystemExit(f"mutant {name}: its text is not found exactly once in the controller")
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "drowsy_ctrl.sv"
    path.write_text(source.replace(old, new))
    return path


def run_bench(name, controller, cases=(), stop=True):
    command = [sys.executable, str(ROOT / "benches" / "logic.py"), "--controller", str(controller),
               "--out", str(OUT / name / "run")]
    if stop:
        command.append("--stop-on-failure")
    result = subprocess.run(command + list(cases), capture_output=True, text=True, cwd=ROOT)
    (OUT / name / "bench.log").write_text(result.stdout + result.stderr)
    figures = {key: int(value) for key, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures


def verdict(returncode, figures):
    if returncode != 0 or len(figures) < 3:
        return "error"
    if figures["failures"] or figures["reset_unknowns"]:
        return "caught"
    return "missed"


def main():
    source = CONTROLLER.read_text()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(name, what, make_mutant(name, old, new, source)) for name, what, old, new in MUTANTS]

    # Unmodified controller first: the bench must pass it
    (OUT / "original").mkdir(exist_ok=True)
    print("running the bench on the unmodified controller", flush=True)
    returncode, figures = run_bench("original", CONTROLLER, stop=False)
    if verdict(returncode, figures) != "missed":
        raise SystemExit(f"the unmodified controller does not pass the bench: {figures}")

    # Two mutants at a time
    def one(job):
        name, what, path = job
        returncode, figures = run_bench(name, path)
        result = verdict(returncode, figures)
        print(f"{name}: {result}", flush=True)
        return name, what, result, figures

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, jobs))

    # The flag of a request inside the synchroniser window
    (OUT / "flag_r22").mkdir(exist_ok=True)
    returncode, flag = run_bench("flag_r22", CONTROLLER, ["logic_flag_r22"], stop=False)
    flagged = returncode == 0 and flag.get("protocol_errors", 0) == 1

    caught = sum(1 for result in results if result[2] == "caught")
    lines = [
        "# generated by make logic-mutants: benches/logic.py on copies of rtl/drowsy_ctrl.sv,",
        "# each with one slip, every case until the first that fails (RTL, Icarus)",
        f"unmodified controller: failures {figures['failures']}, "
        f"reset_unknowns {figures['reset_unknowns']}",
        "",
    ]
    for name, what, result, counts in results:
        detail = ", ".join(f"{key} {value}" for key, value in sorted(counts.items()))
        lines.append(f"{result:7s} {name:28s} {what} ({detail})")
        if result == "missed" and name in EQUIVALENT:
            lines.append(f"{'':36s} {EQUIVALENT[name]}")
    lines += [
        "",
        f"caught {caught} of {len(results)}, missed "
        f"{sum(1 for result in results if result[2] == 'missed')}, "
        f"errors {sum(1 for result in results if result[2] == 'error')}",
        f"request inside the synchroniser window (tests/cases/logic_flag_r22.txt): "
        f"{'flagged' if flagged else 'NOT flagged'}, protocol_errors {flag.get('protocol_errors')}",
    ]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if flagged and all(result[2] != "error" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
