#!/usr/bin/env python3
"""Macro bench writer

Types out the whole-macro decks benches/function.sp, benches/retention.sp,
benches/access.sp, benches/standby.sp and benches/traffic.sp from the request sequences below. Each request names the
stall that the drowsy policy must give it, so the deck checks STALL, DOUT and
the row rails against a schedule written here once.
"""
import argparse
import pathlib
import random
import sys

# the SPICE line wrapper is shared with the netlist generator
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from gen_array import SUPPLY_GROUPS, macro_netlist, wrap  # noqa: E402
from gen_divider import HIGH_SHARE, LOW_SHARE  # noqa: E402

PERIOD_NS = 10.0
HIGH_NS = 5.0
EDGE_NS = 0.1
SETUP_NS = 4.0
SAMPLE_NS = 8.0
STALL_SAMPLE_NS = 5.0

# RST_N powers the generator down, so every deck waits out its start-up from GEN_ON with the
# clock stopped; the controller image of the benches counts START_EDGES edges after it
SETTLE_US = 0.02
GEN_START_US = 150.0
START_EDGES = 2
SETTLE_TOLERANCE_V = 0.05

# VDDP must be off before each wake, and the bitlines precharged through every sleep
VDDP_OFF_V = 0.05
BITLINE_SAG_V = 0.05
DOUT_HOLD_V = 0.05

# Step limit of the long decks. Clock edges and pin changes set their own breakpoints,
# so the limit only matters in the clock-stopped sleeps, where 10 ns cost most of the run.
MAX_STEP_NS = 100.0

# row-to-row traffic for the model's comparison (design review R2)
TRAFFIC_CYCLES = 200
TRAFFIC_SEED = 11


INPUTS = (["RST_N", "CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DI{b}" for b in range(8)]
          + ["SLEEP", "LEVEL", "DROWSY_EN", "RET_EN"])

# row whose rail make demo plots beside VRET
DEMO_ROW = 5

INCLUDES = ["macro", "array", "row", "column_slice", "ret_gen", "ctrl"]
LEVEL_INCLUDES = [name for name in INCLUDES if name != "macro"]


class Schedule:
    """Clock edges, pin values and the checks that go with them."""

    def __init__(self, settle_us, retention_enabled=True):
        self.time = settle_us * 1000.0
        self.start = self.time
        self.levels = {name: 0 for name in INPUTS}
        self.levels["RET_EN"] = 1 if retention_enabled else 0
        self.waves = {name: [(0.0, self.levels[name])] for name in INPUTS}
        # RST_N falls just after t=0 so the controller sees a reset edge
        self.waves["RST_N"] = [(0.0, 1), (1.0, 1), (1.0 + EDGE_NS, 0)]
        self.clock = [(0.0, 0)]
        self.edges = []
        self.reads = []
        self.stalls = []
        self.pauses = []
        self.starts = []
        self.memory = {}
        self.first_writes = {}
        self.writes = {}

    def set(self, **values):
        at = self.time - SETUP_NS
        for name, value in values.items():
            name = name.upper()
            if self.levels[name] != value:
                self.waves[name].append((at, self.levels[name]))
                self.waves[name].append((at + EDGE_NS, value))
                self.levels[name] = value

    def edge(self, **values):
        """One CLK rising edge with the given pins, then the clock's high phase."""
        self.set(**values)
        edge = self.time
        self.clock += [(edge, 0), (edge + EDGE_NS, 1), (edge + HIGH_NS, 1),
                       (edge + HIGH_NS + EDGE_NS, 0)]
        self.edges.append(edge)
        self.time += PERIOD_NS
        return edge

    def idle(self, **values):
        return self.edge(CE=0, WE=0, **values)

    def address(self, row, column):
        word = row * 2 + column
        return {f"A{i}": (word >> i) & 1 for i in range(5)}

    def request(self, row, column, data=None, stall=False, **values):
        """A read (data None) or a write; a stalled one gets its held edge."""
        pins = dict(CE=1, WE=0 if data is None else 1, **self.address(row, column), **values)
        if data is not None:
            pins.update({f"DI{b}": (data >> b) & 1 for b in range(8)})
        edge = self.edge(**pins)
        self.stalls.append((edge, 1 if stall else 0))
        performed = self.idle() if stall else edge
        if data is None:
            self.reads.append(dict(request=edge, performed=performed, row=row, column=column,
                                   expected=self.memory[(row, column)], woken=stall))
        else:
            self.write(edge, row, column, data)
        return edge

    def write(self, edge, row, column, data):
        self.writes[edge] = (row, column, data)
        self.memory[(row, column)] = data
        self.first_writes.setdefault((row, column), data)

    def pause(self, us, level_share, retained=True):
        """Clock stopped low in SLEEP; every row on the retention rail, or on VDD with RET_EN low."""
        start = self.time - PERIOD_NS + HIGH_NS + 1.0
        self.time += us * 1000.0
        last = [read for read in self.reads if read["performed"] < start]
        self.pauses.append(dict(start=start, end=self.time - SETUP_NS - 1.0,
                                share=level_share if retained else None,
                                dout=last[-1]["expected"] if last else None))

    def start_up(self, us=GEN_START_US, **values):
        """Raise GEN_ON, wait out the generator's start-up with the clock stopped, then count."""
        self.idle(**values)
        self.time += us * 1000.0
        share = HIGH_SHARE if self.levels["LEVEL"] else LOW_SHARE
        self.starts.append((self.time - SETUP_NS - 1.0, share))

        # one edge more than the count, so the rows have dropped where the policy drops them
        for _ in range(START_EDGES + 2):
            self.idle(**values)

    def retained_windows(self):
        """Spans from each start-up's end to the next fall of RET_EN, where VRET is driven."""
        falls = [time for time, value in self.waves["RET_EN"][1:] if value == 0]
        windows = []
        for start, _ in self.starts:
            ends = [fall for fall in falls if fall > start] + [self.stop() - 1.0]
            windows.append((start, min(ends)))
        return windows

    def stop(self):
        return self.time + PERIOD_NS


def pwl(points, vdd="{vdd}"):
    text = " ".join(f"{t:.3f}n {vdd if v else 0}" for t, v in points)
    return f"pwl({text})"


def reset(schedule, **values):
    """One edge in reset, then the synchroniser's two edges with CE low."""
    schedule.idle(RST_N=0, **values)
    schedule.idle(RST_N=1)
    schedule.idle()


def function_sequence(settle_us=SETTLE_US, sleep_us=5.0):
    """Active mode from reset, drowsy wakes, SLEEP in a stall, both levels."""
    s = Schedule(settle_us)
    reset(s)
    s.start_up()
    words = {(0, 0): 0xA5, (5, 1): 0x3C, (10, 0): 0x96, (15, 1): 0x0F, (0, 1): 0xC3}

    # write in active mode: every row has been on VDD since reset
    for row, column in [(0, 0), (5, 1), (10, 0), (15, 1), (0, 1)]:
        s.request(row, column, words[(row, column)])

    # a read right after a write to another row of its column
    s.request(7, 0, 0x5A)
    s.request(0, 0)
    s.request(12, 1, 0x69)
    s.request(5, 1)

    # enable drowsy with a read of an awake row at the same edge
    s.request(0, 1, DROWSY_EN=1)
    s.request(5, 1, stall=True)

    # raise SLEEP during the stall; its held read completes first
    s.edge(CE=1, WE=0, **s.address(10, 0))
    s.stalls.append((s.edges[-1], 1))
    held = s.idle(SLEEP=1)
    s.reads.append(dict(request=s.edges[-2], performed=held, row=10, column=0,
                        expected=s.memory[(10, 0)], woken=True))
    s.idle(SLEEP=1)
    s.pause(sleep_us, LOW_SHARE)
    s.idle(SLEEP=0)

    # read back, each row waking with one stall
    for row, column in [(15, 1), (0, 0), (5, 1), (10, 0), (0, 1)]:
        s.request(row, column, stall=True)

    # inverse pattern at the high level
    s.idle(LEVEL=1)
    s.request(0, 1, words[(0, 1)] ^ 0xFF)
    s.request(0, 0, words[(0, 0)] ^ 0xFF)
    for row, column in [(5, 1), (10, 0)]:
        s.request(row, column, words[(row, column)] ^ 0xFF, stall=True)
    s.edge(CE=1, WE=1, **s.address(15, 1),
           **{f"DI{b}": ((words[(15, 1)] ^ 0xFF) >> b) & 1 for b in range(8)})
    s.stalls.append((s.edges[-1], 1))
    s.write(s.edges[-1], 15, 1, words[(15, 1)] ^ 0xFF)
    s.idle(SLEEP=1)
    s.idle(SLEEP=1)
    s.pause(sleep_us, HIGH_SHARE)
    s.idle(SLEEP=0)

    # back to active mode: one stall wakes every row
    s.request(15, 1, stall=True, DROWSY_EN=0)
    for row, column in [(0, 0), (5, 1), (10, 0), (0, 1)]:
        s.request(row, column)

    # words of all ones and all zeros for DOUT to hold through a sleep
    s.request(7, 1, 0xFF)
    s.request(12, 0, 0x00)

    # retention off with rows drowsy: every row wakes, then GEN_ON falls
    s.request(7, 1, DROWSY_EN=1)
    s.idle(RET_EN=0)
    s.idle()
    s.request(0, 0)

    # SLEEP with RET_EN low: rows stay on VDD, VDDP goes off, DOUT holds all ones
    s.request(7, 1)
    s.idle(SLEEP=1)
    s.idle(SLEEP=1)
    s.pause(sleep_us, LOW_SHARE, retained=False)
    s.request(5, 1, stall=True, SLEEP=0)

    # reset with RET_EN low keeps every row on VDD; VDDP wakes with one stall
    reset(s)
    s.request(10, 0, stall=True)
    for row, column in [(15, 1), (0, 1)]:
        s.request(row, column)

    # retention on while asleep: rows drop once the generator has started, DOUT holds all zeros
    s.request(12, 0)
    s.idle(SLEEP=1)
    s.idle(SLEEP=1)
    s.start_up(RET_EN=1, SLEEP=1)
    s.pause(sleep_us, LOW_SHARE)
    s.idle(SLEEP=0)
    for row, column in [(7, 1), (12, 0), (0, 0)]:
        s.request(row, column, stall=True)

    # retention off while asleep: rows return to VDD before the wake
    s.idle(SLEEP=1)
    s.idle(SLEEP=1)
    s.idle(SLEEP=1, RET_EN=0)
    s.idle(SLEEP=1)
    s.request(5, 1, stall=True, SLEEP=0)
    for row, column in [(10, 0), (15, 1), (0, 1), (7, 1)]:
        s.request(row, column)
    s.idle()
    return s


def checkerboard(row, column, inverse):
    return 0xFF if ((row + column) % 2 == 1) != inverse else 0x00


def serpentine():
    for row in range(16):
        columns = (0, 1) if row % 2 == 0 else (1, 0)
        for column in columns:
            yield row, column


def retention_sequence(settle_us=SETTLE_US, sleep_us=40.0):
    """Checkerboard at the low level, its inverse at the high level."""
    s = Schedule(settle_us)
    reset(s, DROWSY_EN=1)
    s.start_up()
    for inverse, share, level in ((False, LOW_SHARE, 0), (True, HIGH_SHARE, 1)):
        s.idle(LEVEL=level)
        for row in range(16):
            for column in (0, 1):
                # row 0 is the last row of reset and stays awake after the start-up count
                waking = column == 0 and (inverse or row != 0)
                s.request(row, column, checkerboard(row, column, inverse), stall=waking)

        # the word read before SLEEP is the complement of the first word after it
        s.request(15, 0)
        s.idle(SLEEP=1)
        s.idle(SLEEP=1)
        s.pause(sleep_us, share)
        s.idle(SLEEP=0)
        previous_row = None
        for row, column in serpentine():
            s.request(row, column, stall=(row != previous_row))
            previous_row = row
    s.idle()
    return s


def access_sequence(settle_us=SETTLE_US):
    """Reads of 0x00 and 0xFF from one awake row, each after the other, then reads of one
    column right after a write of the other word to it."""
    s = Schedule(settle_us)
    reset(s)
    s.start_up()
    s.request(3, 0, 0x00)
    s.request(3, 1, 0xFF)
    for column in (0, 1, 0, 1):
        s.request(3, column)

    # read each word right after the column was written with the other one (rows on VDD)
    s.request(4, 0, 0xFF)
    s.request(4, 0)
    s.request(4, 0, 0xFF)
    s.request(3, 0)
    s.request(3, 0, 0x00)
    s.request(4, 0)
    s.idle()
    return s


def standby_sequence(settle_us=SETTLE_US, sleep_us=30.0, retained=True):
    """Reset, SLEEP for two edges, then the clock stopped; RET_EN low throughout if not retained."""
    s = Schedule(settle_us, retention_enabled=retained)
    reset(s)
    if retained:
        s.start_up()
    else:
        s.idle()
    s.idle(SLEEP=1)
    s.idle(SLEEP=1)
    s.pause(sleep_us, LOW_SHARE, retained=retained)
    return s


def traffic_sequence(settle_us=SETTLE_US, cycles=TRAFFIC_CYCLES, seed=TRAFFIC_SEED):
    """Random reads and writes in drowsy mode, a request at every edge that is not held."""
    s = Schedule(settle_us)
    reset(s, DROWSY_EN=1)
    s.start_up()
    draw = random.Random(seed)
    awake_row = 0
    start = len(s.edges)
    while len(s.edges) - start < cycles:
        row, column = draw.randrange(16), draw.randrange(2)
        data = draw.randrange(256) if (row, column) not in s.memory or draw.random() < 0.5 else None
        s.request(row, column, data, stall=(row != awake_row))
        awake_row = row
    s.idle()
    return s


def power_up(schedule):
    """Word of every address at power-up: the complement of its first write."""
    words = {}
    for row in range(16):
        for column in (0, 1):
            first = schedule.first_writes.get((row, column))
            words[(row, column)] = (checkerboard(row, column, False) if first is None
                                    else first ^ 0xFF)
    return words


def deck_header(title, schedule, split=False):
    lines = [f"* {title}", "* Generated by benches/stimulus.py; edit the script, not this file"]
    if split:
        lines += [f".include $ROOT/netlist/{name}.spice" for name in LEVEL_INCLUDES]
        lines += ["", macro_netlist(ammeters=True).rstrip(), ""]
    else:
        lines += [f".include $ROOT/netlist/{name}.spice" for name in INCLUDES]
    pins = " ".join(["vdd", "0", "vref_pin", "clk", "rst_n", "ce", "we"]
                    + [f"a{i}" for i in range(5)] + [f"di{b}" for b in range(8)]
                    + ["sleep", "level", "drowsy_en", "ret_en"] + [f"do{b}" for b in range(8)]
                    + ["stall"])
    lines.append(wrap(f"XM {pins} macro"))
    lines += [
        "",
        ".csparam vdd={vdd}",
        ".csparam vref={vref}",
        "",
        "* supply and the 1.2 V reference behind 10 kohm",
        "vvdd vdd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref_pin 10k",
        "",
        "* clock and pins through their drivers' impedance",
        wrap(f"vclk clk_src 0 {pwl(schedule.clock)}"),
        "rclk clk_src clk 50",
    ]
    for name in INPUTS:
        node = name.lower()
        lines.append(wrap(f"v{node} {node}_src 0 {pwl(schedule.waves[name])}"))
        lines.append(f"r{node} {node}_src {node} 200")
    lines += ["", "* output pins into a next stage and 10 fF of wire, on a supply of their own",
              "vvload vload 0 {vdd}"]
    for b in range(8):
        lines.append(f"XLD{b} do{b} 0 0 vload vload load{b} sky130_fd_sc_hd__buf_2")
        lines.append(f"cdo{b} do{b} 0 10f")
    lines.append("XLDS stall 0 0 vload vload load_stall sky130_fd_sc_hd__buf_2")
    lines.append("cstall stall 0 10f")
    lines += ["", "* power-up state: the complement of each word's first write, so a write that",
              "* fails reads back as an error; a checkerboard elsewhere, so no cell starts metastable"]
    words = power_up(schedule)
    for row in range(16):
        nodes = []
        for cell in range(16):
            bit, column = divmod(cell, 2)
            side = "q" if (words[(row, column)] >> bit) & 1 == 0 else "qb"
            nodes.append(f"v(xm.xarr.xr{row}.xc{cell}.{side})=0")
        lines += [".ic " + " ".join(nodes[:8]), ".ic " + " ".join(nodes[8:])]

    # The output latches would start metastable and hold their pin drivers in crossbar for
    # microseconds; DOUT is the one latch node that the extracted slice names.
    lines += ["* output latches start holding 0", ".ic " + " ".join(f"v(do{b})=0" for b in range(8))]
    lines += ["", "* KLU is four times faster than SPARSE on the whole macro",
              ".option klu"]
    return lines


def check_lines(schedule):
    """Bit, stall and sleep checks as ngspice measures."""
    lines = ["let bit_errors = 0", "let stall_errors = 0", "let awake_in_sleep = 0"]
    for number, read in enumerate(schedule.reads):
        at = read["performed"] + SAMPLE_NS
        for b in range(8):
            bit = (read["expected"] >> b) & 1
            lines.append(f"meas tran r{number}b{b} find v(do{b}) at={at:.3f}n")
            lines.append(f"let bit_errors = bit_errors + ((r{number}b{b} gt vdd/2) ne {bit})")
    for number, (edge, stall) in enumerate(schedule.stalls):
        lines.append(f"meas tran s{number} find v(stall) at={edge + STALL_SAMPLE_NS:.3f}n")
        lines.append(f"let stall_errors = stall_errors + ((s{number} gt vdd/2) ne {stall})")
    for number, pause in enumerate(schedule.pauses):
        window = f"from={pause['start']:.3f}n to={pause['end']:.3f}n"

        # every row on VRET, or every row on VDD while retention is off
        for row in range(16):
            if pause["share"] is None:
                lines.append(f"meas tran p{number}w{row} min v(xm.awake{row}) {window}")
                lines.append(f"let awake_in_sleep = awake_in_sleep + (p{number}w{row} lt vdd/2)")
            else:
                lines.append(f"meas tran p{number}w{row} max v(xm.awake{row}) {window}")
                lines.append(f"let awake_in_sleep = awake_in_sleep + (p{number}w{row} gt vdd/2)")
    return lines


def sleep_lines(schedule):
    """VDDP off before each wake, bitlines precharged and DOUT held through each sleep."""
    lines = ["let vddp_on_at_wake = 0", "let dout_changed = 0", "let bitline_low = 10"]
    for number, pause in enumerate(schedule.pauses):
        window = f"from={pause['start']:.3f}n to={pause['end']:.3f}n"
        lines.append(f"meas tran q{number}vddp find v(xm.vddp) at={pause['end']:.3f}n")
        lines.append(f"let vddp_on_at_wake = vddp_on_at_wake + (q{number}vddp gt {VDDP_OFF_V:g})")
        for column in range(16):
            for line in (f"bl{column}", f"blb{column}"):
                lines.append(f"meas tran q{number}{line} min v(xm.{line}) {window}")
                lines.append(f"if q{number}{line} lt bitline_low")
                lines.append(f"let bitline_low = q{number}{line}")
                lines.append("end")
        if pause["dout"] is None:
            continue
        for b in range(8):
            if (pause["dout"] >> b) & 1:
                lines.append(f"meas tran q{number}d{b} min v(do{b}) {window}")
                lines.append(f"let dout_changed = dout_changed + (q{number}d{b} lt vdd - {DOUT_HOLD_V:g})")
            else:
                lines.append(f"meas tran q{number}d{b} max v(do{b}) {window}")
                lines.append(f"let dout_changed = dout_changed + (q{number}d{b} gt {DOUT_HOLD_V:g})")
    lines += ["let bitline_sag_mv = (vdd - bitline_low)*1000",
              f"let bitline_sagged = bitline_sag_mv gt {BITLINE_SAG_V * 1000:g}"]
    return lines


def rail_lines(schedule):
    """Distance of every row rail from its designed level at the end of each sleep."""
    lines = ["let rail_error = 0"]
    for number, pause in enumerate(schedule.pauses):
        for row in range(16):
            name = f"e{number}r{row}"
            lines.append(f"meas tran {name} find v(xm.xarr.xr{row}.vddr) at={pause['end']:.3f}n")
            lines.append(f"let {name} = abs({name} - vref*{pause['share']:.9f})")
            lines.append(f"if {name} gt rail_error")
            lines.append(f"let rail_error = {name}")
            lines.append("end")
    lines.append("let rail_error_mv = rail_error*1000")
    return lines


def settle_lines(schedule):
    """VRET on its level at the end of every start-up wait."""
    # A start-up wait too short for the generator would let rows drop onto a rail still
    # moving, and the reads could still pass, so a rail far from its level counts as an error.
    lines = ["let unsettled = 0"]
    for number, (at, share) in enumerate(schedule.starts):
        lines.append(f"meas tran vret_settled{number} find v(xm.vret) at={at:.3f}n")
        lines.append(f"let unsettled = unsettled + "
                     f"(abs(vret_settled{number} - vref*{share:.9f}) gt {SETTLE_TOLERANCE_V:g})")
    return lines


def vret_lines(schedule):
    """VRET's least and greatest values wherever the generator drives it."""
    lines = ["let vret_min_v = 10", "let vret_max_v = 0"]
    for number, (start, stop) in enumerate(schedule.retained_windows()):
        window = f"from={start:.3f}n to={stop:.3f}n"
        lines += [f"meas tran vret_low{number} min v(xm.vret) {window}",
                  f"meas tran vret_high{number} max v(xm.vret) {window}",
                  f"if vret_low{number} lt vret_min_v", f"let vret_min_v = vret_low{number}", "end",
                  f"if vret_high{number} gt vret_max_v", f"let vret_max_v = vret_high{number}", "end"]
    return lines


def figures(*names):
    return [f'echo "{name} = $&{name}"' for name in names]


def preamble():
    """Control lines every macro deck starts with."""
    # XSPICE bridges drop trtol to 1, which takes 1.6x the steps with no change in the
    # figures on this macro; restore the SPICE default
    return ["set num_threads=1", "set xtrtol=7"]


def sleep_nodes():
    return ["xm.vddp"] + [f"xm.{line}{c}" for c in range(16) for line in ("bl", "blb")]


def saves(extra=()):
    nodes = ["clk", "stall", "xm.vret"] + [f"do{b}" for b in range(8)] + list(extra)
    return wrap("save " + " ".join(f"v({n})" for n in nodes))


def function_deck(schedule):
    lines = deck_header("Whole macro function, two patterns and two sleeps", schedule)
    awake = [f"xm.awake{r}" for r in range(16)] + [f"xm.xarr.xr{DEMO_ROW}.vddr"]
    lines += ["", ".control", *preamble(), saves(awake + sleep_nodes()),
              f"tran 20p {schedule.stop():.3f}n 0 {MAX_STEP_NS:g}n"]
    lines += (check_lines(schedule) + settle_lines(schedule) + vret_lines(schedule)
              + sleep_lines(schedule))
    lines += ["let bit_errors = bit_errors + stall_errors + awake_in_sleep + unsettled"
              " + vddp_on_at_wake + dout_changed + bitline_sagged",
              "let vret_min_mv = vret_min_v*1000", "let vret_max_mv = vret_max_v*1000",
              *figures("bit_errors", "stall_errors", "awake_in_sleep", "unsettled",
                       "vddp_on_at_wake", "dout_changed", "bitline_sag_mv",
                       "vret_min_mv", "vret_max_mv"),
              wrap(f"wrdata function_demo.txt v(clk) v(xm.vret) v(xm.xarr.xr{DEMO_ROW}.vddr) "
                   + " ".join(f"v(do{b})" for b in range(8))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def retention_deck(schedule):
    lines = deck_header("Retention at both levels, 40 us asleep each", schedule)
    rails = [f"xm.xarr.xr{r}.vddr" for r in range(16)] + [f"xm.awake{r}" for r in range(16)]
    lines += ["", ".control", *preamble(), saves(rails + sleep_nodes()),
              f"tran 20p {schedule.stop():.3f}n 0 {MAX_STEP_NS:g}n"]
    lines += (check_lines(schedule) + settle_lines(schedule) + rail_lines(schedule)
              + vret_lines(schedule) + sleep_lines(schedule))
    lines += ["let bit_errors = bit_errors + stall_errors + awake_in_sleep + unsettled"
              " + vddp_on_at_wake + dout_changed + bitline_sagged",
              "let vret_min_mv = vret_min_v*1000", "let vret_max_mv = vret_max_v*1000",
              *figures("bit_errors", "stall_errors", "awake_in_sleep", "unsettled",
                       "vddp_on_at_wake", "dout_changed", "bitline_sag_mv",
                       "rail_error_mv", "vret_min_mv", "vret_max_mv"),
              wrap("wrdata retention_dout.txt v(clk) " + " ".join(f"v(do{b})" for b in range(8))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def access_deck(schedule):
    lines = deck_header("Read access, clock to output", schedule)
    lines += ["", ".control", *preamble(), saves(["xm.sae", "xm.xcol0.sbl", "xm.xcol0.sblb"]),
              f"tran 10p {schedule.stop():.3f}n 0 {MAX_STEP_NS:g}n"]
    lines += check_lines(schedule)
    lines += ["let read_access = 0", "let split_at_sae = 1"]
    for number, read in enumerate(schedule.reads):
        if number == 0:
            continue
        edge = read["performed"]
        previous = schedule.reads[number - 1]["expected"]
        lines.append(f"meas tran ck{number} when v(clk)=vdd/2 rise=1"
                     f" from={edge - 1:.3f}n to={edge + 1:.3f}n")

        # bitline split of slice 0 as the sense amplifier fires
        lines.append(f"meas tran sae{number} when v(xm.sae)=vdd/2 rise=1"
                     f" from={edge:.3f}n to={edge + PERIOD_NS / 2:.3f}n")
        lines.append(f"meas tran sbl{number} find v(xm.xcol0.sbl) at=$&sae{number}")
        lines.append(f"meas tran sblb{number} find v(xm.xcol0.sblb) at=$&sae{number}")
        lines.append(f"let split{number} = abs(sbl{number} - sblb{number})")
        lines.append(f"if split{number} lt split_at_sae")
        lines.append(f"let split_at_sae = split{number}")
        lines.append("end")

        # last crossing of each bit that changes, so a glitch does not shorten the figure
        for b in range(8):
            if ((read["expected"] ^ previous) >> b) & 1 == 0:
                continue
            name = f"t{number}b{b}"
            lines.append(f"meas tran {name} when v(do{b})=vdd/2 cross=LAST"
                         f" from={edge - PERIOD_NS / 2:.3f}n to={edge + PERIOD_NS:.3f}n")
            lines.append(f"let {name} = {name} - ck{number}")
            lines.append(f"if {name} gt read_access")
            lines.append(f"let read_access = {name}")
            lines.append("end")
    lines += ["let read_access_ns = read_access*1e9", "let split_at_sae_mv = split_at_sae*1000",
              *figures("read_access_ns", "bit_errors", "split_at_sae_mv"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def standby_deck(schedule, title="Macro standby current at the low level, by block"):
    lines = deck_header(title, schedule, split=True)
    pause = schedule.pauses[-1]
    window = f"from={pause['end'] - 10000:.3f}n to={pause['end']:.3f}n"
    ammeters = [f"v.xm.vam_{group}" for group in SUPPLY_GROUPS]
    lines += ["", ".control", *preamble(),
              wrap("save v(xm.vret) v(xm.vddp) i(vvdd) i(vvref) i(vvload) "
                   + " ".join(f"i({name})" for name in ammeters) + " "
                   + " ".join(f"v(do{b})" for b in range(8))),
              f"tran 1n {pause['end']:.3f}n 0 {MAX_STEP_NS:g}n",
              "let itotal = -(i(vvdd) + i(vvref))",
              "let ptotal = -(i(vvdd)*vdd + i(vvref)*vref)",
              f"meas tran i_total avg itotal {window}",
              f"meas tran p_total avg ptotal {window}",
              f"meas tran i_ref avg i(vvref) {window}",
              f"meas tran i_load avg i(vvload) {window}",
              f"meas tran vret_v avg v(xm.vret) {window}",
              f"meas tran vddp_v max v(xm.vddp) {window}",
              "let total_na = i_total*1e9", "let power_nw = p_total*1e9", "let reference_na = -i_ref*1e9",
              "let load_na = -i_load*1e9", "let vret_mv = vret_v*1000", "let vddp_mv = vddp_v*1000"]

    # current of each block, in at its supply
    names = []
    for group in SUPPLY_GROUPS:
        lines += [f"meas tran i_{group} avg i(v.xm.vam_{group}) {window}",
                  f"let {group}_na = i_{group}*1e9"]
        names.append(f"{group}_na")
    lines += [f"meas tran i_timing_peak max i(v.xm.vam_timing_vdd) {window}",
              "let pre_n_driver_peak_na = i_timing_peak*1e9"]

    # DOUT held at its power-up 0 through the sleep
    lines.append("let dout_drift = 0")
    for b in range(8):
        lines += [f"meas tran dout{b} max v(do{b}) {window}",
                  f"if dout{b} gt dout_drift", f"let dout_drift = dout{b}", "end"]
    lines += ["let dout_drift_mv = dout_drift*1000",
              *figures("total_na", "power_nw", "reference_na", *names, "pre_n_driver_peak_na", "load_na",
                       "vret_mv", "vddp_mv", "dout_drift_mv"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def traffic_deck(schedule):
    lines = deck_header("Row-to-row traffic in drowsy mode", schedule)
    start = schedule.edges[3] - SETUP_NS
    stop = schedule.stop() - 1.0
    headers = [f"@m.xm.xarr.xr{r}.xsw.xhdr.msky130_fd_pr__pfet_01v8[id]" for r in range(16)]
    lines += ["", ".control", *preamble(), saves([f"xm.awake{r}" for r in range(16)]),
              wrap("save " + " ".join(headers) + " i(vvdd)"),
              f"tran 20p {schedule.stop():.3f}n 0 {MAX_STEP_NS:g}n"]
    lines += check_lines(schedule) + settle_lines(schedule)
    lines += [wrap("let pheaders = (" + " + ".join(headers) + ")*vdd"),
              "let psupply = -i(vvdd)*vdd",
              f"meas tran header_w avg pheaders from={start:.3f}n to={stop:.3f}n",
              f"meas tran supply_w avg psupply from={start:.3f}n to={stop:.3f}n",
              f"meas tran vret_mean avg v(xm.vret) from={start:.3f}n to={stop:.3f}n",
              f"meas tran vret_peak max v(xm.vret) from={start:.3f}n to={stop:.3f}n",
              "let bit_errors = bit_errors + stall_errors + unsettled",
              "let header_uw = header_w*1e6", "let supply_uw = supply_w*1e6",
              "let vret_mean_mv = vret_mean*1000", "let vret_peak_mv = vret_peak*1000",
              *figures("bit_errors", "stall_errors", "unsettled", "header_uw", "supply_uw",
                       "vret_mean_mv", "vret_peak_mv"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def traffic_stream(schedule):
    """Pins at every edge of a schedule, for the model to replay."""
    rows = []
    for edge in schedule.edges:
        at = edge - SETUP_NS + EDGE_NS
        values = []
        for name in INPUTS:
            level = 0
            for time, value in schedule.waves[name]:
                if time <= at:
                    level = value
            values.append(level)
        rows.append(f"{edge:.3f} " + " ".join(str(v) for v in values))
    return "# edge_ns " + " ".join(INPUTS) + "\n" + "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=pathlib.Path(__file__).resolve().parent, type=pathlib.Path)
    args = parser.parse_args()
    decks = {"function": function_deck(function_sequence()),
             "retention": retention_deck(retention_sequence()),
             "access": access_deck(access_sequence()),
             "standby": standby_deck(standby_sequence()),
             "standby_off": standby_deck(standby_sequence(retained=False),
                                         "Macro standby current with retention off, by block"),
             "traffic": traffic_deck(traffic_sequence())}
    for name, text in decks.items():
        path = args.out / f"{name}.sp"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
