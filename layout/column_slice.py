# Column slice layout

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "column_slice.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met2.pin": (69, 16), "met2.label": (69, 5),
}

PORTS = ["PRE_N", "RSEL_N0", "RSEL_N1", "WSEL0", "WSEL1", "SAE", "WEN", "ISO", "D", "DOUT",
         "BL0", "BLB0", "BL1", "BLB1", "VDDP", "VDD", "VSS"]
RAILS = ("VDDP", "VDD", "VSS")

# Every device is drawn with its diffusion bottom at y = 0 and its gate contact above the tallest one.
TALLEST = 2.0
GATE_CONTACT_Y = TALLEST + 0.25
TOP_TRACK_Y = 3.3
TRACK_PITCH = 0.46
BOTTOM_TRACKS = {"VDD": -1.0, "VSS": -1.5, "VDDP": -2.0}
COLUMN_PITCH = 1.0
SAME_TYPE_GAP = 1.0
# A change of device type leaves room for the well edge, 0.5 um from either diffusion.
TYPE_CHANGE_GAP = 2.0
# Wells on different rails need 1.27 um between them, so a change of well leaves 2.8 um from the last
# diffusion column to the next tap.
WELL_CHANGE_GAP = 2.8
# A tap is added before any diffusion would end farther than this from the last tap.
TAP_REACH = 12.0

# Paired nets run over one shared span, so each carries the same wire.
PAIRS = [("SBL", "SBLB"), ("DP", "DN"), ("XP", "XN"), ("XPB", "XNB"), ("HOLD", "HOLD_B"),
         ("BL0", "BLB0"), ("BL1", "BLB1"), ("WBL", "WBLB"), ("HPMID", "HBPMID")]
# A grounded shield track (SHIELD) sits on either side of every pair that the decision hangs on, and between
# XP and XN, whose coupling the latch would have to swing twice.
SHIELD = "|"
TRACK_ORDER = [SHIELD, "XP", SHIELD, "XN", SHIELD, "DP", "DN", SHIELD, "XPB", "XNB", SHIELD, "SBL", "SBLB", SHIELD,
               "SAE", "ISO", "TAIL", "HOLD", "HOLD_B", "HPMID", "HBPMID", "DMID", "DOUT", SHIELD,
               "BL0", "BLB0", SHIELD, "BL1", "BLB1", SHIELD,
               "PRE_N", "RSEL_N0", "RSEL_N1", "WSEL0", "WSEL1", "WBL", "WBLB", "WEN", "D", "DB"]


def nm(value):
    """Micrometres to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Slice:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("column_slice")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.items = []
        self.x = 0.0
        self.well = "VDD"
        self.last_domain = None
        self.last_tap = None
        self.stubs = []
        self.gate_xs = []
        self.straps = []
        self.auto_taps = True
        # Nets with a single diffusion terminal and no gate need no contact.
        self.lone_nets = {"BLMID", "BLBMID"}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # pick the rail that ties a device's body
    def rail(self, kind):
        return self.well if kind == "p" else "VSS"

    # place pfets that follow in a well on this rail
    def use_well(self, rail):
        self.well = rail

    # place the next column position
    def advance(self, kind):
        domain = (kind, self.rail(kind))
        if self.last_domain in (None, domain):
            start = self.x + SAME_TYPE_GAP
        elif self.last_domain[0] == kind:
            start = self.x + WELL_CHANGE_GAP
            self.last_tap = None
        else:
            start = self.x + TYPE_CHANGE_GAP
            self.last_tap = None
        self.last_domain = domain
        return start

    def contact_column(self, x, y1, y2, margin):
        """Licons, li1, mcons and met1 over a diffusion or tap strip from y1 to y2; returns the met1 span."""
        count = max(1, int((y2 - y1 - 2 * margin - 0.17) / 0.34 + 1e-6) + 1)
        span = count * 0.17 + (count - 1) * 0.17
        first = y1 + nm((y2 - y1 - span) / 2) / 1000 + 0.085
        centres = [first + 0.34 * index for index in range(count)]
        for index, y in enumerate(centres):
            self.square("licon", x, y, 0.17)
            # mcons need 0.19 um, more than the licon spacing, so only every other licon gets one
            if index % 2 == 0:
                self.square("mcon", x, y, 0.17)
        bottom, top = centres[0] - 0.085, centres[-1] + 0.085
        self.rect("li1", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
        self.rect("met1", x - 0.13, bottom - 0.06, x + 0.13, top + 0.06)
        return bottom - 0.06, top + 0.06

    def terminal(self, x, net, low, high, upward):
        self.stubs.append((x, net, low, high, upward))

    # draw one diffusion strip: columns of source and drain with a gate between each pair
    def strip(self, kind, width, length, columns, gates, name=""):
        assert len(gates) == len(columns) - 1
        foreign = {net for net in columns if net in RAILS} - {self.rail(kind)}
        if foreign:
            raise SystemExit(f"column_slice: {name} touches {sorted(foreign)} in a {self.rail(kind)} body")
        reach = self.x + COLUMN_PITCH * len(gates) + TYPE_CHANGE_GAP - (self.last_tap or 0)
        domain = (kind, self.rail(kind))
        if self.auto_taps and (domain != self.last_domain or self.last_tap is None or reach > TAP_REACH):
            self.tap(kind)
        x0 = self.advance(kind)
        xs = [x0 + COLUMN_PITCH * index for index in range(len(columns))]
        self.rect("diff", xs[0] - 0.145, 0, xs[-1] + 0.145, width)

        for x, net in zip(xs, columns):
            if net in self.lone_nets:
                continue
            low, high = self.contact_column(x, 0, width, 0.04)
            self.terminal(x, net, low, high, upward=net not in RAILS)

        for index, net in enumerate(gates):
            x = xs[index] + COLUMN_PITCH / 2
            self.gate(x, length, net)

        self.items.append((kind, xs[0] - 0.145, xs[-1] + 0.145, name, self.rail(kind)))
        self.x = xs[-1]

    def gate(self, x, length, net):
        contact = GATE_CONTACT_Y + 0.085
        half = max(length / 2, 0.135)
        self.rect("poly", x - length / 2, -0.13, x + length / 2, contact)
        self.rect("poly", x - half, contact - 0.165, x + half, contact + 0.165)
        self.square("licon", x, contact, 0.17)
        self.square("mcon", x, contact, 0.17)
        self.rect("li1", x - 0.085, contact - 0.185, x + 0.085, contact + 0.185)
        self.rect("met1", x - 0.13, contact - 0.145, x + 0.13, contact + 0.145)
        self.terminal(x, net, contact - 0.145, contact + 0.145, upward=True)
        self.gate_xs.append(x)

    # draw a substrate or well tap and tie it to its rail
    def tap(self, kind):
        x = self.advance(kind)
        self.rect("tap", x - 0.205, 0, x + 0.205, 1.0)
        low, high = self.contact_column(x, 0, 1.0, 0.06)
        self.terminal(x, self.rail(kind), low, high, upward=False)
        self.items.append(("ntap" if kind == "p" else "ptap", x - 0.205, x + 0.205, "tap", self.rail(kind)))
        self.x = x
        self.last_tap = x

    # reserve a VSS strap to the shields
    def strap(self):
        start = self.x + SAME_TYPE_GAP if self.items else self.x
        self.straps.append(start)
        self.x = start

    # draw implants and wells around the placed items
    def wells(self):
        implant = {"n": "nsdm", "ptap": "psdm", "p": "psdm", "ntap": "nsdm"}
        for index, (kind, left, right, _, _) in enumerate(self.items):
            before = (self.items[index - 1][2] + left) / 2 if index else left - 0.3
            after = (right + self.items[index + 1][1]) / 2 if index + 1 < len(self.items) else right + 0.3
            self.rect(implant[kind], before, -0.125, after, TALLEST + 0.125)

        # one well for each run of pfets and N-taps on one rail
        wells = []
        for kind, left, right, _, rail in self.items:
            if kind in ("p", "ntap"):
                if wells and wells[-1][2] and wells[-1][3] == rail and left - wells[-1][1] < TYPE_CHANGE_GAP:
                    wells[-1][1] = right
                else:
                    wells.append([left, right, True, rail])
            elif wells:
                wells[-1][2] = False
        for left, right, _, _ in wells:
            self.rect("nwell", left - 0.5, -0.5, right + 0.5, TALLEST + 0.5)

        self.rect("npc", min(self.gate_xs) - 0.185, GATE_CONTACT_Y - 0.1,
                  max(self.gate_xs) + 0.185, GATE_CONTACT_Y + 0.27)

    # run each terminal on met1 to its net's met2 track
    def route(self):
        upper = {stub[1] for stub in self.stubs if stub[4]}
        unknown = upper - set(TRACK_ORDER)
        if unknown:
            raise SystemExit(f"column_slice: no track for {sorted(unknown)}")
        tracks = {(net, False): y for net, y in BOTTOM_TRACKS.items()}
        shields = []
        y = TOP_TRACK_Y
        for net in TRACK_ORDER:
            if net == SHIELD:
                shields.append(y)
            elif net in upper:
                tracks[(net, True)] = y
            else:
                continue
            y += TRACK_PITCH

        # shields run the whole row and meet the VSS straps at both ends
        rail = BOTTOM_TRACKS["VSS"]
        for x in self.straps:
            self.rect("met1", x - 0.13, rail - 0.16, x + 0.13, max(shields) + 0.16)
            for y in [rail, *shields]:
                self.square("via", x, y, 0.15)
        for y in shields:
            self.rect("met2", min(self.straps) - 0.16, y - 0.13, max(self.straps) + 0.16, y + 0.13)
        self.rect("met2", min(self.straps) - 0.16, rail - 0.13, max(self.straps) + 0.16, rail + 0.13)

        # Stubs of a pair all reach the higher of its two tracks, so each net runs as far beside its neighbours.
        reach = {}
        for first, second in PAIRS:
            if (first, True) in tracks and (second, True) in tracks:
                reach[first] = reach[second] = max(tracks[(first, True)], tracks[(second, True)])

        spans = {}
        for x, net, low, high, upward in self.stubs:
            key = (net, upward)
            y = tracks[key]
            if upward:
                self.rect("met1", x - 0.13, low, x + 0.13, reach.get(net, y) + 0.16)
            else:
                self.rect("met1", x - 0.13, y - 0.16, x + 0.13, high)
            self.square("via", x, y, 0.15)
            left, right = spans.get(key, (x, x))
            spans[key] = (min(left, x), max(right, x))

        # give both nets of a pair the union of their spans
        for first, second in PAIRS:
            a, b = spans.get((first, True)), spans.get((second, True))
            if a and b:
                spans[(first, True)] = spans[(second, True)] = (min(a[0], b[0]), max(a[1], b[1]))

        for (net, upward), (left, right) in spans.items():
            y = tracks[(net, upward)]
            self.rect("met2", left - 0.16, y - 0.13, right + 0.16, y + 0.13)

        self.tracks, self.spans = tracks, spans

    # label each port on its track
    def pins(self):
        for net in PORTS:
            key = (net, net not in RAILS)
            if key not in self.spans:
                raise SystemExit(f"column_slice: port {net} has no track")
            left, _ = self.spans[key]
            y = self.tracks[key]
            self.rect("met2.pin", left - 0.16, y - 0.13, left + 0.34, y + 0.13)
            self.top.shapes(self.layers["met2.label"]).insert(db.Text(net, db.Trans(nm(left + 0.09), nm(y))))


def build(slice_):
    p, n = "p", "n"
    slice_.strap()

    # precharge and equalize, both columns
    for column in ("0", "1"):
        bl, blb = "BL" + column, "BLB" + column
        slice_.strip(p, 1.0, 0.15, [bl, "VDD", blb], ["PRE_N", "PRE_N"], "precharge")
        slice_.strip(p, 0.84, 0.15, [bl, blb], ["PRE_N"], "equalize")

    # read mux
    slice_.strip(p, 1.0, 0.15, ["BL0", "SBL", "BL1"], ["RSEL_N0", "RSEL_N1"], "read mux")
    slice_.strip(p, 1.0, 0.15, ["BLB0", "SBLB", "BLB1"], ["RSEL_N0", "RSEL_N1"], "read mux")

    # write driver pull-ups and data inverter on VDDP
    slice_.use_well("VDDP")
    slice_.strip(p, 0.84, 0.15, ["DB", "VDDP", "WBL", "VDDP", "WBLB", "VDDP"], ["D", "WEN", "DB", "D", "WEN"],
                 "write driver")

    # write mux
    slice_.strip(n, 1.0, 0.15, ["BL0", "WBL", "BL1"], ["WSEL0", "WSEL1"], "write mux")
    slice_.strip(n, 1.0, 0.15, ["BLB0", "WBLB", "BLB1"], ["WSEL0", "WSEL1"], "write mux")

    # write driver pull-downs and data inverter
    slice_.strip(n, 0.42, 0.15, ["DB", "VSS"], ["D"], "write driver")
    slice_.strip(n, 2.0, 0.15, ["WBL", "BLMID", "VSS", "BLBMID", "WBLB"], ["WEN", "DB", "D", "WEN"], "write driver")

    # Sense amplifier, mirrored about the latch pfets. Every device on XP or XN sits in the middle, so both
    # nets stay short, and the input pair is split into mirrored halves outside them.
    slice_.auto_taps = False
    slice_.tap(n)
    slice_.strip(n, 2.0, 0.15, ["VSS", "TAIL"], ["SAE"], "tail")
    # Input pair as AABB here and BBAA in the right half. The end dummies have every terminal on TAIL, so LVS
    # drops them.
    slice_.strip(n, 1.5, 0.5, ["TAIL", "TAIL", "DP", "TAIL", "DN", "TAIL"], ["TAIL", "SBL", "SBL", "SBLB", "SBLB"],
                 "input pair")
    slice_.tap(n)
    slice_.strip(n, 1.26, 0.15, ["VSS", "XPB", "VSS"], ["XP", "XP"], "sense amp")
    slice_.strip(n, 2.0, 0.3, ["DP", "XP", "DP"], ["XN", "XN"], "latch nfets")

    # pfets of both halves share one VDDP well, mirrored about the latch pfets
    slice_.tap(p)
    slice_.strip(p, 0.42, 0.15, ["DP", "VDDP"], ["SAE"], "sense amp")
    slice_.strip(p, 1.26, 0.15, ["XPB", "VDDP"], ["XP"], "sense amp")
    slice_.strip(p, 0.84, 0.15, ["XP", "VDDP"], ["SAE"], "sense amp")
    slice_.strip(p, 1.0, 0.3, ["XP", "VDDP", "XN"], ["XN", "XP"], "latch pfets")
    slice_.strip(p, 0.84, 0.15, ["VDDP", "XN"], ["SAE"], "sense amp")
    slice_.strip(p, 1.26, 0.15, ["VDDP", "XNB"], ["XN"], "sense amp")
    slice_.strip(p, 0.42, 0.15, ["VDDP", "DN"], ["SAE"], "sense amp")
    slice_.tap(p)

    slice_.strip(n, 2.0, 0.3, ["DN", "XN", "DN"], ["XP", "XP"], "latch nfets")
    slice_.strip(n, 1.26, 0.15, ["VSS", "XNB", "VSS"], ["XN", "XN"], "sense amp")
    slice_.tap(n)
    slice_.strip(n, 1.5, 0.5, ["TAIL", "DN", "TAIL", "DP", "TAIL", "TAIL"], ["SBLB", "SBLB", "SBL", "SBL", "TAIL"],
                 "input pair")
    slice_.strip(n, 2.0, 0.15, ["TAIL", "VSS"], ["SAE"], "tail")
    slice_.tap(n)
    slice_.auto_taps = True

    # isolation clamps on the latch inputs
    slice_.strip(n, 0.42, 0.15, ["XPB", "VSS", "XNB"], ["ISO", "ISO"], "isolation")

    # Output latch and pin driver on VDD. The 4 and 6 um pfets are drawn as 2 um fingers, so the stacks'
    # middle nodes get contacts and a track of their own.
    slice_.strip(n, 1.26, 0.25, ["VSS", "HOLD", "VSS", "HOLD_B", "VSS"], ["XNB", "HOLD_B", "XPB", "HOLD"],
                 "output latch")
    slice_.strip(n, 2.0, 0.25, ["VSS", "DOUT", "VSS"], ["HOLD_B", "XNB"], "driver")
    slice_.use_well("VDD")
    slice_.strip(p, 2.0, 0.25, ["HOLD", "HPMID", "VDD", "HPMID", "HOLD"], ["HOLD_B", "XNB", "XNB", "HOLD_B"],
                 "output latch")
    slice_.strip(p, 2.0, 0.25, ["HOLD_B", "HBPMID", "VDD", "HBPMID", "HOLD_B"], ["HOLD", "XPB", "XPB", "HOLD"],
                 "output latch")
    slice_.strip(p, 2.0, 0.25, ["VDD", "DMID", "DOUT", "DMID", "VDD", "DMID", "DOUT"],
                 ["XNB", "HOLD_B", "HOLD_B", "XNB", "XNB", "HOLD_B"], "driver")

    # tie the rails at the far end
    slice_.strap()


def main():
    slice_ = Slice()
    build(slice_)
    slice_.wells()
    slice_.route()
    slice_.pins()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    slice_.layout.write(str(OUTPUT))
    box = slice_.top.dbbox()
    print(f"column_slice: {box.width():.2f} x {box.height():.2f} um, {len(slice_.stubs)} terminals, "
          f"{len(slice_.tracks)} tracks, written to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
