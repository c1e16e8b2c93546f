"""Checks one cell's GDS and LEF against the cell frame table."""

import argparse
import csv
import math
import os
import re
import sys

import klayout.db as db

WORDS = ("site_name", "site_class", "site_symmetry")
NUMBERS = (
    "site_width", "cell_height", "track_pitch",
    "rail_vss_low_y_min", "rail_vss_low_y_max", "rail_vdd_y_min", "rail_vdd_y_max",
    "rail_vss_high_y_min", "rail_vss_high_y_max",
    "nwell_y_min", "nwell_y_max", "nwell_x_overhang",
    "ptap_low_y_min", "ptap_low_y_max", "ptap_high_y_min", "ptap_high_y_max", "ntap_y_min", "ntap_y_max",
    "cont_size", "cont_x_first", "cont_x_pitch",
    "psd_low_y_min", "psd_low_y_max", "psd_high_y_min", "psd_high_y_max", "psd_x_overhang",
    "inner_ptap_low_y_min", "inner_ptap_low_y_max", "inner_ptap_high_y_min", "inner_ptap_high_y_max",
    "inner_psd_low_y_max", "inner_psd_high_y_min",
    "inner_ntap_low_y_min", "inner_ntap_low_y_max", "inner_ntap_high_y_min", "inner_ntap_high_y_max",
    "ring_width", "ring_inset", "ring_cont_spacing", "finger_nmos_max", "finger_pmos_max",
)
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "pin": (8, 2), "boundary": (189, 4),
}
LABEL_LAYERS = ((8, 25), (8, 2))
POWER = ("VDD", "VSS")
EDGE_BAND = 0.1
TOLERANCE = 1e-6


class InputError(Exception):
    def __init__(self, name, detail):
        super().__init__(detail)
        self.name = name


def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise InputError("table", f"cannot read {path}: {error.strerror}")
    if not rows or rows[0] != ["item", "value", "source"]:
        raise InputError("table", f"{path}: the first row must be item,value,source")

    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3 or not row[2].strip():
            raise InputError("table", f"{path} row {number}: expected item,value,source, got {row}")
        item, value = row[0].strip(), row[1].strip()
        if item in table:
            raise InputError("table", f"{path} row {number}: {item} given twice")
        if item in WORDS:
            table[item] = value
        elif item in NUMBERS:
            try:
                table[item] = float(value)
            except ValueError:
                table[item] = math.nan
            if not math.isfinite(table[item]):
                raise InputError("table", f"{path} row {number}: {item} value {value!r} is no number")
        else:
            raise InputError("table", f"{path} row {number}: unknown item {item!r}")

    missing = [item for item in WORDS + NUMBERS if item not in table]
    if missing:
        raise InputError("table", f"{path}: no row for {', '.join(missing)}")
    return table


def read_lef_block(path, keyword, name, check):
    """Top-level statements of one MACRO or SITE block, keyed by their first word."""
    try:
        with open(path) as handle:
            text = re.sub(r"#.*", "", handle.read())
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(check, f"cannot read {path}: {error}")
    match = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise InputError(check, f"{path} has no {keyword} {name}")

    body = re.sub(r"\bPIN\s+(\S+)\s.*?\bEND\s+\1\b", " ", match.group(1), flags=re.S)
    body = re.sub(r"\bOBS\b.*?\bEND\b", " ", body, flags=re.S)
    statements = {}
    for statement in body.split(";"):
        words = statement.split()
        if words:
            statements.setdefault(words[0], words[1:])
    return statements


def lef_pins(path, name):
    """Names of the PINs of one MACRO."""
    with open(path) as handle:
        text = re.sub(r"#.*", "", handle.read())
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    return set(re.findall(r"^\s*PIN\s+(\S+)", match.group(1), re.M)) if match else set()


class Cell:
    """The flattened cell, its derived layers and the frame table in database units."""

    def __init__(self, path, name, table):
        if not os.path.isfile(path):
            raise InputError("gds", f"no file {path}")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise InputError("gds", f"cannot read {path}: {str(error).splitlines()[0]}")
        cell = layout.cell(name)
        if cell is None:
            raise InputError("gds", f"{path} has no cell {name}")

        self.t = table
        self.dbu = layout.dbu
        for key, (layer, datatype) in LAYERS.items():
            shapes = cell.begin_shapes_rec(layout.layer(layer, datatype))
            setattr(self, key, db.Region(shapes).merged())
        self.labels = {}
        for layer, datatype in LABEL_LAYERS:
            for text in db.Texts(cell.begin_shapes_rec(layout.layer(layer, datatype))).each():
                self.labels[(text.string, text.x, text.y)] = text

        outline = cell.bbox()
        self.xlo, self.xhi = outline.left * self.dbu - 1, outline.right * self.dbu + 1
        self.ylo, self.yhi = outline.bottom * self.dbu - 1, outline.top * self.dbu + 1

        # width from prBoundary, else from the lower VSS rail
        self.height = table["cell_height"]
        if not self.boundary.is_empty():
            self.width = self.boundary.bbox().width() * self.dbu
            self.width_source = "prBoundary"
        else:
            self.width = (self.metal1 & self.rows(-0.001, 0.001)).bbox().right * self.dbu
            self.width_source = "VSS rail"
        if self.width <= 0:
            raise InputError("gds", f"{path}: no prBoundary and no VSS rail to take the cell width from")
        self.mid = self.d(self.height / 2)

        # ties, gates and full-width strips
        self.ptap = (self.activ & self.psd) - self.nwell
        self.ntap = (self.activ & self.nwell) - self.psd
        self.ties = self.ptap + self.ntap
        self.gates = self.gatpoly & self.activ
        self.nmos = self.gates - self.nwell
        self.pmos = self.gates & self.nwell
        self.strips = {
            "lower ptap": (self.ptap, table["ptap_low_y_min"], table["ptap_low_y_max"]),
            "upper ptap": (self.ptap, table["ptap_high_y_min"], table["ptap_high_y_max"]),
            "ntap": (self.ntap, table["ntap_y_min"], table["ntap_y_max"]),
        }
        strip_boxes = db.Region()
        for _, low, high in self.strips.values():
            strip_boxes += self.box(0, low, self.width, high)
        self.ring = self.ties - strip_boxes

    def d(self, value):
        return round(value / self.dbu)

    def box(self, x1, y1, x2, y2):
        return db.Region(db.Box(self.d(x1), self.d(y1), self.d(x2), self.d(y2)))

    def rows(self, y1, y2):
        return self.box(self.xlo, y1, self.xhi, y2)

    def edge_bands(self):
        yield "left", self.box(0, self.ylo, EDGE_BAND, self.yhi)
        yield "right", self.box(self.width - EDGE_BAND, self.ylo, self.width, self.yhi)

    def um(self, value):
        return f"{value * self.dbu:.3f}".rstrip("0").rstrip(".")

    def where(self, region):
        area = region.bbox()
        return (f"x {self.um(area.left)}..{self.um(area.right)} "
                f"y {self.um(area.bottom)}..{self.um(area.top)}")


def outcome(problems, success):
    return (False, "; ".join(problems)) if problems else (True, success)


def check_rails(c):
    t, problems = c.t, []
    rails = (c.box(0, t["rail_vss_low_y_min"], c.width, t["rail_vss_low_y_max"])
             + c.box(0, t["rail_vdd_y_min"], c.width, t["rail_vdd_y_max"])
             + c.box(0, t["rail_vss_high_y_min"], c.width, t["rail_vss_high_y_max"]))
    gaps = rails - c.metal1
    if not gaps.is_empty():
        problems.append(f"Metal1 misses the rail at {c.where(gaps)}")
    for side, band in c.edge_bands():
        odd = (c.metal1 & band) ^ (rails & band)
        if not odd.is_empty():
            problems.append(f"Metal1 at the {side} edge is not the rails, at {c.where(odd)}")
    return outcome(problems, "VSS, VDD and VSS rails in place and exact at both edges")


def check_nwell(c):
    t = c.t
    low, high, overhang = t["nwell_y_min"], t["nwell_y_max"], t["nwell_x_overhang"]
    odd = c.nwell ^ c.box(-overhang, low, c.width + overhang, high)
    if not odd.is_empty():
        return False, f"NWell is not the single band x -{overhang}..W+{overhang} y {low}..{high}, at {c.where(odd)}"
    return True, f"one band x -{overhang}..W+{overhang} y {low}..{high}"


def check_psd(c):
    t, problems = c.t, []
    lower = (t["psd_low_y_min"], t["psd_low_y_max"])
    upper = (t["psd_high_y_min"], t["psd_high_y_max"])
    outer = c.box(0, lower[0], c.width, lower[1]) + c.box(0, upper[0], c.width, upper[1])
    for side, band in c.edge_bands():
        odd = (c.psd & band) ^ (outer & band)
        if not odd.is_empty():
            problems.append(f"pSD at the {side} edge is not the outer strips, at {c.where(odd)}")

    overhang = t["psd_x_overhang"]
    reach = (c.box(-overhang, lower[0], c.width + overhang, lower[1])
             + c.box(-overhang, upper[0], c.width + overhang, upper[1]))
    gaps = reach - c.psd
    if not gaps.is_empty():
        problems.append(f"outer pSD does not reach {overhang} past the edges, at {c.where(gaps)}")

    for polygon in c.psd.interacting(c.ptap).each():
        area = polygon.bbox()
        if area.center().y < c.mid and area.top > c.d(t["inner_psd_low_y_max"]):
            problems.append(f"ptap pSD top at {c.um(area.top)} is above {t['inner_psd_low_y_max']}")
        if area.center().y >= c.mid and area.bottom < c.d(t["inner_psd_high_y_min"]):
            problems.append(f"ptap pSD bottom at {c.um(area.bottom)} is below {t['inner_psd_high_y_min']}")
    return outcome(problems, "outer strips exact at both edges, inner ptap pSD within its rows")


def check_ties(c):
    t, problems = c.t, []
    size, first, pitch = t["cont_size"], t["cont_x_first"], t["cont_x_pitch"]
    count = int((c.width - first - size) / pitch + TOLERANCE) + 1
    for name, (region, low, high) in c.strips.items():
        strip = c.box(0, low, c.width, high)
        gaps = strip - region
        if not gaps.is_empty():
            problems.append(f"{name} Activ misses {c.where(gaps)}")
        centre = (low + high) / 2
        expected = db.Region()
        for k in range(count):
            x = first + k * pitch
            expected += c.box(x, centre - size / 2, x + size, centre + size / 2)
        odd = (c.cont & strip) ^ expected
        if not odd.is_empty():
            problems.append(f"{name} contacts are not at x = {first} + {pitch}k, at {c.where(odd)}")
    return outcome(problems, f"ptap and ntap strips full width, {count} contacts each")


def holes(region):
    found = db.Region()
    for polygon in region.each():
        found += db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
    return found


def check_ring_closure(c):
    if c.gates.is_empty():
        return True, "no gates, so no ring is needed (tap cell)"
    problems = []
    for kind, gates, ties in (("NMOS", c.nmos, c.ptap), ("PMOS", c.pmos, c.ntap)):
        open_gates = gates.not_inside(holes(ties))
        if not open_gates.is_empty():
            problems.append(f"{open_gates.count()} {kind} gate(s) outside every closed ring, "
                            f"at {c.where(open_gates)}")
    return outcome(problems, f"{c.nmos.count()} NMOS and {c.pmos.count()} PMOS gates inside closed rings")


def check_ring_inset(c):
    inset = c.t["ring_inset"]
    sides = c.box(c.xlo, c.ylo, inset, c.yhi) + c.box(c.width - inset, c.ylo, c.xhi, c.yhi)
    near = c.ring & sides
    if not near.is_empty():
        return False, f"ring Activ closer than {inset} to an edge, at {c.where(near)}"
    return True, f"ring Activ at least {inset} from both edges"


def check_ring_strips(c):
    t, problems = c.t, []
    thin = c.ties.width_check(c.d(t["ring_width"]))
    if not thin.is_empty():
        problems.append(f"tie Activ narrower than {t['ring_width']}, at {c.where(thin.polygons())}")

    # each inner strip and the rows beyond it that no ring reaches
    ptap, ntap, half = c.ring & c.ptap, c.ring & c.ntap, c.height / 2
    inner = (
        ("lower ptap", ptap, "inner_ptap_low", (t["inner_ptap_low_y_max"], half)),
        ("upper ptap", ptap, "inner_ptap_high", (half, t["inner_ptap_high_y_min"])),
        ("lower ntap", ntap, "inner_ntap_low", (c.ylo, t["inner_ntap_low_y_min"])),
        ("upper ntap", ntap, "inner_ntap_high", (t["inner_ntap_high_y_max"], c.yhi)),
    )
    for name, ring, item, beyond in inner:
        low, high = t[item + "_y_min"], t[item + "_y_max"]
        outside = ring & c.rows(*beyond)
        if not outside.is_empty():
            problems.append(f"{name} ring Activ past its inner strip, at {c.where(outside)}")
        for polygon in (ring & c.rows(low, high)).each():
            area = polygon.bbox()
            if (area.bottom, area.top) != (c.d(low), c.d(high)):
                problems.append(f"{name} inner strip is not y {low}..{high}, at {c.where(db.Region(polygon))}")
    return outcome(problems, f"ring Activ at least {t['ring_width']} wide, inner strips in place")


def check_ring_contacts(c):
    reach = c.t["ring_cont_spacing"] / 2
    corners = 64

    # The polygon is drawn around the circle, not inside it, so it never falls short of the reach.
    radius = c.d(reach / math.cos(math.pi / corners))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), corners)
    far = c.ties - (c.cont & c.ties).minkowski_sum(circle)
    if not far.is_empty():
        return False, f"tie Activ more than {reach} from any contact, at {c.where(far)}"
    return True, f"all tie Activ within {reach} of a contact"


def finger_width(gate, sources):
    area = gate.bbox()
    beside = (db.Box(area.left - 1, area.bottom, area.left, area.top),
              db.Box(area.right, area.bottom, area.right + 1, area.top))
    if any(not (sources & db.Region(side)).is_empty() for side in beside):
        return area.height()
    return area.width()


def check_finger_width(c):
    if c.gates.is_empty():
        return True, "no gates"
    problems, widest = [], {}
    sources = c.activ - c.gatpoly
    for kind, gates, limit in (("NMOS", c.nmos, c.t["finger_nmos_max"]), ("PMOS", c.pmos, c.t["finger_pmos_max"])):
        widest[kind] = 0
        for gate in gates.each():
            width = finger_width(gate, sources)
            widest[kind] = max(widest[kind], width)
            if width > c.d(limit):
                problems.append(f"{kind} finger {c.um(width)} wide (at most {limit}), at {c.where(db.Region(gate))}")
    return outcome(problems, f"widest NMOS {c.um(widest['NMOS'])}, PMOS {c.um(widest['PMOS'])}")


def covers_track(c, pin, x):
    line = db.Region(db.Box(c.d(x) - 1, c.d(c.ylo), c.d(x) + 1, c.d(c.yhi)))
    return any(piece.bbox().width() == 2 for piece in (pin & line).each())


def check_pins(c, pins):
    pitch, problems, names = c.t["track_pitch"], [], []
    labelled = {name for name, _, _ in c.labels}
    for name in sorted(pins - labelled - set(POWER)):
        problems.append(f"LEF pin {name} has no label in the GDS")
    tracks = [k * pitch for k in range(1, int(c.width / pitch + 1)) if k * pitch < c.width - TOLERANCE]
    for (name, x, y), _ in sorted(c.labels.items()):
        if name in POWER:
            continue
        names.append(name)
        pin = c.pin.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if pin.is_empty():
            problems.append(f"label {name} is on no Metal1 pin shape")
            continue
        if not any(covers_track(c, pin, track) for track in tracks):
            problems.append(f"pin {name} at {c.where(pin)} covers no track x = {pitch}k")
    if not names:
        return True, "no signal pins"
    return outcome(problems, f"{', '.join(sorted(set(names)))} each on a track")


def number(words, index):
    try:
        return float(words[index])
    except (IndexError, ValueError):
        return math.nan


def check_lef(c, macro):
    t, problems = c.t, []
    size = macro.get("SIZE")
    if size is None:
        problems.append("no SIZE statement")
    else:
        width, height = number(size, 0), number(size, 2)
        sites = width / t["site_width"]
        if not abs(sites - round(sites)) < TOLERANCE or round(sites) < 1:
            problems.append(f"SIZE width {size[0]} is no multiple of {t['site_width']}")
        if not abs(height - t["cell_height"]) < TOLERANCE:
            problems.append(f"SIZE height {size[2] if len(size) > 2 else '?'} is not {t['cell_height']}")
        if not abs(width - c.width) < TOLERANCE:
            problems.append(f"SIZE width {size[0]} differs from the GDS width {c.width:.3f} ({c.width_source})")
    if not c.boundary.is_empty() and c.boundary.bbox() != db.Box(0, 0, c.d(c.width), c.d(c.height)):
        problems.append(f"prBoundary is not x 0..W y 0..{t['cell_height']}, at {c.where(c.boundary)}")

    wanted = {"SITE": [t["site_name"]], "CLASS": [t["site_class"]], "SYMMETRY": sorted(t["site_symmetry"].split())}
    for keyword, words in wanted.items():
        found = macro.get(keyword)
        if found is None:
            problems.append(f"no {keyword} statement")
        elif (sorted(found) if keyword == "SYMMETRY" else found) != words:
            problems.append(f"{keyword} {' '.join(found)} (expected {' '.join(words)})")
    origin = macro.get("ORIGIN")
    if origin is None:
        problems.append("no ORIGIN statement")
    elif not (number(origin, 0) == 0 and number(origin, 1) == 0):
        problems.append(f"ORIGIN {' '.join(origin)} (expected 0 0)")
    return outcome(problems, f"SIZE {size[0] if size else '?'} BY {t['cell_height']}, SITE {t['site_name']}")


def check_site(c, site):
    t, problems = c.t, []
    size = site.get("SIZE", [])
    if not (abs(number(size, 0) - t["site_width"]) < TOLERANCE
            and abs(number(size, 2) - t["cell_height"]) < TOLERANCE):
        problems.append(f"SIZE {' '.join(size) or 'missing'} (expected {t['site_width']} BY {t['cell_height']})")
    if site.get("CLASS") != [t["site_class"]]:
        problems.append(f"CLASS {' '.join(site.get('CLASS', ['missing']))} (expected {t['site_class']})")
    if sorted(site.get("SYMMETRY", [])) != sorted(t["site_symmetry"].split()):
        problems.append(f"SYMMETRY {' '.join(site.get('SYMMETRY', ['missing']))} "
                        f"(expected {t['site_symmetry']})")
    return outcome(problems, f"{t['site_name']} {t['site_width']} BY {t['cell_height']}")


GEOMETRY = (
    ("rails", check_rails),
    ("nwell", check_nwell),
    ("psd", check_psd),
    ("ties", check_ties),
    ("ring_closure", check_ring_closure),
    ("ring_inset", check_ring_inset),
    ("ring_strips", check_ring_strips),
    ("ring_contacts", check_ring_contacts),
    ("finger_width", check_finger_width),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--site", help="site LEF (default: grlib_site.lef beside --lef)")
    args = parser.parse_args()
    site_path = args.site or os.path.join(os.path.dirname(args.lef), "grlib_site.lef")

    # inputs
    try:
        table = read_table(args.table)
        cell = Cell(args.gds, args.cell, table)
        macro = read_lef_block(args.lef, "MACRO", args.cell, "lef")
        site = read_lef_block(site_path, "SITE", table["site_name"], "site")
    except InputError as error:
        print(f"FAIL {error.name} {error}")
        print(f"{args.cell}: nothing checked")
        return 2

    # checks
    results = [(name, check(cell)) for name, check in GEOMETRY]
    results += [("pins", check_pins(cell, lef_pins(args.lef, args.cell)))]
    results += [("lef", check_lef(cell, macro)), ("site", check_site(cell, site))]
    failed = 0
    for name, (passed, detail) in results:
        print(f"{'PASS' if passed else 'FAIL'} {name} {detail}")
        failed += not passed
    print(f"{args.cell}: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
