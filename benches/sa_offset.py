#!/usr/bin/env python3
# Sense amplifier offset bench

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from offset import OffsetError, Session, Unresolved, bisect_offset, logic_level, read_figure, report  # noqa: E402

SEARCH_MV = 120.0
TOLERANCE_MV = 0.05
# A decision still unsettled 6 ns after SAE lies in the metastable window, tens of microvolts wide at ss_cold.
# The extracted slice's wiring on XP and XN slows regeneration at ss_cold: 3 ns left decisions 7.5 mV out unsettled.
UNRESOLVED_SPAN_MV = 0.25
CELLS_PER_COLUMN = 16
SAE_RISE_NS = 2.8
SETTLE_NS = 6.0
# common droop of both bitlines, half the budgeted split at SAE
DROOP_MV = 50.0

DECK = """\
* sense amplifier offset
.include {header}
.include {netlist}
{includes}
vdd vdd 0 {{vdd}}
XSLICE pre_n rsel_n0 rsel_n1 wsel0 wsel1 sae wen iso d dout bl0 blb0 bl1 blb1 vdd vdd 0 column_slice

* bitcell loads, wordlines off, data alternating along each column
rwl wl_off 0 1k
{cells}
* estimated bitline wire loads
cbl0 bl0 0 7f
cblb0 blb0 0 7f
cbl1 bl1 0 7f
cblb1 blb1 0 7f

* controls: column 0 selected for read, no write
vpre pre_src 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
rpre pre_src pre_n 500
rrsel0 rsel_n0 0 500
rrsel1 rsel_n1 vdd 500
rwsel0 wsel0 0 500
rwsel1 wsel1 0 500
rwen wen 0 500
riso iso 0 500
rd d 0 500
vsae sae_src 0 pwl(0 0 {sae_start}n 0 {sae_end}n {{vdd}})
rsae sae_src sae 500

* input difference: bench drivers move column 0 off precharge behind 5 kohm, set by alter per decision
vbl bl_src 0 pwl(0 {{vdd}} 1n {{vdd}})
rbl bl_src bl0 5k
vblb blb_src 0 pwl(0 {{vdd}} 1n {{vdd}})
rblb blb_src blb0 5k

* DOUT load: 20 fF and a next-stage inverter
cdout dout 0 20f
XNEXTP next dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNEXTN next dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ic {initial}

.control
set num_threads=1
save v(dout) v(xslice.sbl) v(xslice.sblb)
.endc
.end
"""


def cell_lines():
    lines = []
    initial = []
    for column in (0, 1):
        for row in range(CELLS_PER_COLUMN):
            name = f"xc{column}_{row}"
            lines.append(f"{name} bl{column} blb{column} wl_off vdd vdd 0 bitcell")
            stored = "{vdd}" if row % 2 else "0"
            other = "0" if row % 2 else "{vdd}"
            initial.append(f"v({name}.q)={stored} v({name}.qb)={other}")
    return "\n".join(lines), " ".join(initial)


def missing_cells(netlist):
    """Includes for the bit cell and the slice's level where the signed netlist lacks them."""
    text = Path(netlist).read_text().lower()
    lines = [f".include {ROOT}/netlist/{cell}.spice\n" for cell in ("bitcell", "column_slice")
             if f".subckt {cell} " not in text]
    return "".join(lines)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise OffsetError(f"{name} is not set; run this bench through signoff")
    return value


def decision_block(vdiff_mv, supply):
    """Control lines for one decision at BL - BLB = vdiff_mv."""
    bitline = supply - DROOP_MV / 1000 + vdiff_mv / 2000
    complement = supply - DROOP_MV / 1000 - vdiff_mv / 2000
    stop = SAE_RISE_NS + SETTLE_NS
    sample = SAE_RISE_NS - 0.05
    return [
        f"alter @vbl[pwl] = [ 0 {supply:.6f} 0.3n {supply:.6f} 0.8n {bitline:.7f} ]",
        f"alter @vblb[pwl] = [ 0 {supply:.6f} 0.3n {supply:.6f} 0.8n {complement:.7f} ]",
        f"tran 20p {stop:.3f}n",
        # read DOUT one step before the end, which a rounded last time point can miss
        f"meas tran dout_end find v(dout) at={stop - 0.02:.3f}n",
        f"meas tran sbl_sae find v(xslice.sbl) at={sample:.3f}n",
        f"meas tran sblb_sae find v(xslice.sblb) at={sample:.3f}n",
        "let split = 1000*(sbl_sae - sblb_sae)",
        'echo "dout_v = $&dout_end"',
        'echo "split_mv = $&split"',
        "destroy all",
    ]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    simulator = os.environ.get("NGSPICE", "ngspice")
    cells, initial = cell_lines()

    # Write the deck once. Every decision alters only the bitline drivers, so all of them see one mismatch draw.
    deck = workdir / "sa_offset.sp"
    deck.write_text(
        DECK.format(
            header=header,
            netlist=netlist,
            includes=missing_cells(netlist),
            cells=cells,
            initial=initial,
            sae_start=f"{SAE_RISE_NS - 0.05:.3f}",
            sae_end=f"{SAE_RISE_NS + 0.05:.3f}",
        )
    )
    session = Session(deck, simulator)
    runs = []

    # run one transient a decision

    def decide(vdiff_mv):
        log = session.send(decision_block(vdiff_mv, supply))
        dout = read_figure(log, "dout_v")
        split = read_figure(log, "split_mv")
        try:
            decision = logic_level(dout, supply)
        except Unresolved:
            report(f"decision {len(runs):2d}: BL-BLB {vdiff_mv:+9.4f} mV, DOUT unresolved at {dout:.3f} V")
            raise
        report(f"decision {len(runs):2d}: BL-BLB {vdiff_mv:+9.4f} mV, at SAE {split:+9.4f} mV, DOUT {int(decision)}")
        runs.append((vdiff_mv, split, decision))
        return decision

    try:
        offset_mv = bisect_offset(decide, -SEARCH_MV, SEARCH_MV, TOLERANCE_MV, UNRESOLVED_SPAN_MV)
    finally:
        session.close()
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"abs_offset_mv = {abs(offset_mv):.4f}")


if __name__ == "__main__":
    try:
        main()
    except OffsetError as failure:
        print(f"sa_offset: {failure}", file=sys.stderr)
        sys.exit(1)
