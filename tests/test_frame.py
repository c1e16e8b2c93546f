"""Frame check on the built cells, and on copies damaged just past each limit."""

import argparse
import csv
import os
import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECKER = ROOT / "tools" / "frame_check.py"
sys.dont_write_bytecode = True
sys.path.insert(0, str(CHECKER.parent))
import frame_check  # noqa: E402

TAP, RING, PUF, LATCH = "grtap_dh", "grrng_ro_x1", "grpuf_sram_x1", "grrng_mlatch_x1"
STEP = 0.005

# case name -> reason it is allowed to misbehave for now
KNOWN_MISSES = {}


class SetupError(Exception):
    pass


class Copy:
    """A flattened copy of a built cell whose layers can be edited and written elsewhere."""

    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(name)
        self.layout.flatten(self.cell.cell_index(), -1, True)
        self.dbu = self.layout.dbu

    def shapes(self, key):
        return self.cell.shapes(self.layout.layer(*frame_check.LAYERS[key]))

    def box(self, x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.dbu))

    def edit(self, key, change, must_change=True):
        shapes = self.shapes(key)
        before = db.Region(shapes).merged()
        after = change(before).merged()
        if must_change and (after ^ before).is_empty():
            raise SetupError(f"the damage left {key} unchanged")
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(after)
        for text in texts:
            shapes.insert(text)

    def write(self, path):
        self.layout.write(str(path))
        return path


# damage to the layout

def vss_rail_narrower(copy, t, cell):
    top = t["rail_vss_low_y_max"]
    copy.edit("metal1", lambda metal: metal - copy.box(0, top - STEP, cell.width, top))


def vdd_rail_moved(copy, t, cell):
    rail = copy.box(0, t["rail_vdd_y_min"], cell.width, t["rail_vdd_y_max"])
    copy.edit("metal1", lambda metal: metal - rail + rail.moved(0, cell.d(STEP)))


def nwell_edge_off(copy, t, cell):
    bottom = t["nwell_y_min"]
    copy.edit("nwell", lambda nwell: nwell - copy.box(cell.xlo, bottom, cell.xhi, bottom + STEP))


def inner_psd_high(copy, t, cell):
    top = t["inner_psd_low_y_max"]
    edge = (cell.psd & cell.rows(top - 0.01, top)).bbox().to_dtype(copy.dbu)
    copy.edit("psd", lambda psd: psd + copy.box(edge.left, top, edge.right, top + STEP))


def ring_segment_removed(copy, t, cell):
    left = t["ring_inset"]
    gap = copy.box(left, t["ptap_low_y_max"], left + t["ring_width"], t["inner_ptap_low_y_min"])
    copy.edit("activ", lambda activ: activ - gap)


def ring_segment_inset(copy, t, cell):
    left = t["ring_inset"]
    sliver = copy.box(left - STEP, t["ptap_low_y_max"], left, t["inner_ptap_low_y_min"])
    copy.edit("activ", lambda activ: activ + sliver)


def ring_contact_removed(copy, t, cell):
    # take out the fewest neighbouring contacts of the lower inner ptap strip that open a gap over the limit
    strip = cell.rows(t["inner_ptap_low_y_min"], t["inner_ptap_low_y_max"])
    contacts = sorted((cell.cont & cell.ptap & strip).each(), key=lambda polygon: polygon.bbox().left)
    first = last = len(contacts) // 2
    limit = cell.d(t["ring_cont_spacing"])
    while 0 < first and last + 1 < len(contacts):
        if contacts[last + 1].bbox().left - contacts[first - 1].bbox().right > limit:
            removed = db.Region()
            for polygon in contacts[first:last + 1]:
                removed.insert(polygon)
            copy.edit("cont", lambda cont: cont - removed)
            return
        last += 1
    raise SetupError(f"no run of contacts on the inner strip opens a gap over {t['ring_cont_spacing']}")


def nmos_finger_wider(copy, t, cell):
    sources = cell.activ - cell.gatpoly
    gates = [(frame_check.finger_width(gate, sources), gate.bbox()) for gate in cell.nmos.each()]
    if not gates:
        raise SetupError("no NMOS gate")
    width, gate = max(gates, key=lambda item: item[0])
    extra = cell.d(t["finger_nmos_max"] + STEP) - width
    if width == gate.height():
        bump = db.Region(db.Box(gate.left, gate.top, gate.right, gate.top + extra))
    else:
        bump = db.Region(db.Box(gate.right, gate.bottom, gate.right + extra, gate.top))
    copy.edit("activ", lambda activ: activ + bump)
    copy.edit("gatpoly", lambda poly: poly + bump, must_change=False)


def pin_off_track(copy, t, cell):
    pitch = cell.d(t["track_pitch"])
    for (name, x, y), _ in sorted(cell.labels.items()):
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        pin = cell.pin.interacting(spot)
        area = pin.bbox()
        if name in frame_check.POWER or pin.is_empty() or area.width() >= pitch - cell.d(STEP):
            continue

        # put the left edge just right of the last track the pin covers
        track = area.right // pitch * pitch
        shift = track + cell.d(STEP) - area.left
        moved = cell.pin.interacting(spot)
        copy.edit("pin", lambda pins: pins - moved + moved.moved(shift, 0))
        for layer in frame_check.LABEL_LAYERS:
            for shape in list(copy.cell.shapes(copy.layout.layer(*layer)).each()):
                if shape.is_text() and shape.text_string == name:
                    shape.transform(db.Trans(shift, 0))
        return
    raise SetupError("no signal pin narrower than a track pitch")


def pin_label_removed(copy, t, cell):
    removed = 0
    for layer in frame_check.LABEL_LAYERS:
        shapes = copy.cell.shapes(copy.layout.layer(*layer))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == "Y":
                shapes.erase(shape)
                removed += 1
    if not removed:
        raise SetupError("no label Y to remove")


# damage to the other inputs

def lef_wider(lef, width):
    wider = f"{width + STEP:.3f}"
    text, count = re.subn(r"(\bSIZE\s+)(\S+)", lambda match: match.group(1) + wider, lef.read_text(), count=1)
    if not count:
        raise SetupError("no SIZE statement to widen")
    return text


def lef_without_site(lef, width):
    text, count = re.subn(r"^\s*SITE\s+\S+\s*;\s*\n", "", lef.read_text(), flags=re.M)
    if not count:
        raise SetupError("no SITE statement to remove")
    return text


def garble_table(table, out):
    with open(table, newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [[item, value.replace("0", "O", 1) if item == "rail_vdd_y_max" else value, source]
            for item, value, source in rows]
    with open(out, "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    return out


LAYOUT_CASES = (
    ("VSS rail 5 nm narrower", TAP, vss_rail_narrower, "rails"),
    ("VDD rail moved 5 nm", TAP, vdd_rail_moved, "rails"),
    ("NWell edge 5 nm off", TAP, nwell_edge_off, "nwell"),
    ("inner ptap pSD top 5 nm above the limit", RING, inner_psd_high, "psd"),
    ("vertical ring segment removed", RING, ring_segment_removed, "ring_closure"),
    ("ring segment inset 5 nm short", RING, ring_segment_inset, "ring_inset"),
    ("ring contacts more than the limit apart", RING, ring_contact_removed, "ring_contacts"),
    ("NMOS finger 5 nm over the limit", RING, nmos_finger_wider, "finger_width"),
    ("pin 5 nm off its track", RING, pin_off_track, "pins"),
    ("output pin's label removed", RING, pin_label_removed, "pins"),
)


def kit_rows(table):
    """The rows that name a kit cell as their source, measured on that cell in the kit's GDS."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds"
    layout = db.Layout()
    layout.read(str(kit / "sg13g2_stdcell.gds"))
    problems = []

    def region(cell, key):
        layer = layout.layer(*frame_check.LAYERS[key])
        return db.Region(layout.cell(cell).begin_shapes_rec(layer)).merged()

    def um(value):
        return round(value * layout.dbu, 3)

    def expect(what, measured, item, scale=1.0):
        if abs(measured - table[item] * scale) > 1e-6:
            problems.append(f"{what} is {measured}, the table's {item} gives {table[item] * scale}")

    # rails, ties and contacts of the inverter
    inverter = "sg13g2_inv_1"
    width = um(region(inverter, "boundary").bbox().width())
    for item_low, item_high, centre in (("rail_vss_low_y_min", "rail_vss_low_y_max", 0.0),
                                        ("rail_vdd_y_min", "rail_vdd_y_max", 3.78)):
        band = db.Region(db.DBox(0, centre - 0.3, 0.01, centre + 0.3).to_itype(layout.dbu))
        rail = (region(inverter, "metal1") & band).bbox()
        expect(f"{inverter} rail bottom at {centre}", um(rail.bottom), item_low)
        expect(f"{inverter} rail top at {centre}", um(rail.top), item_high)
    activ = region(inverter, "activ")
    strips = [polygon.bbox() for polygon in activ.each() if um(polygon.bbox().width()) == width]
    lows = sorted(strips, key=lambda box: box.bottom)
    if len(lows) != 2:
        problems.append(f"{inverter} has {len(lows)} full-width tie strips, not 2")
    else:
        expect(f"{inverter} ptap bottom", um(lows[0].bottom), "ptap_low_y_min")
        expect(f"{inverter} ptap top", um(lows[0].top), "ptap_low_y_max")
        expect(f"{inverter} ntap bottom", um(lows[1].bottom), "ntap_y_min")
        expect(f"{inverter} ntap top", um(lows[1].top), "ntap_y_max")
    band = db.Region(db.DBox(0, -0.1, width, 0.1).to_itype(layout.dbu))
    contacts = sorted(um(polygon.bbox().left) for polygon in (region(inverter, "cont") & band).each())
    if len(contacts) < 2:
        problems.append(f"{inverter} has {len(contacts)} contacts on its VSS strip")
    else:
        expect(f"{inverter} first strip contact", contacts[0], "cont_x_first")
        expect(f"{inverter} strip contact pitch", round(contacts[1] - contacts[0], 3), "cont_x_pitch")

    # NWell and the PMOS pSD edge that the inner ptap pSD keeps pSD.b (0.31) from
    nwell = region(inverter, "nwell").bbox()
    expect(f"{inverter} NWell bottom", um(nwell.bottom), "nwell_y_min")
    expect(f"{inverter} NWell overhang", um(-nwell.left), "nwell_x_overhang")
    psd = [polygon.bbox() for polygon in region(inverter, "psd").each()]
    lower = min(psd, key=lambda box: box.bottom)
    upper = max(psd, key=lambda box: box.bottom)
    expect(f"{inverter} ptap pSD bottom", um(lower.bottom), "psd_low_y_min")
    expect(f"{inverter} ptap pSD top", um(lower.top), "psd_low_y_max")
    expect(f"{inverter} PMOS pSD bottom less pSD.b", round(um(upper.bottom) - 0.31, 3), "inner_psd_low_y_max")

    # site and row height of the filler
    filler = region("sg13g2_fill_1", "boundary").bbox()
    expect("sg13g2_fill_1 width", um(filler.width()), "site_width")
    expect("sg13g2_fill_1 height", um(filler.height()), "cell_height", 0.5)
    return problems


def run_check(table, gds, lef, cell, site):
    command = [sys.executable, str(CHECKER), "--table", str(table), "--gds", str(gds), "--lef", str(lef),
               "--cell", cell, "--site", str(site)]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    failed = {line.split()[1] for line in lines if line.startswith("FAIL ") and len(line.split()) > 1}
    return result.returncode, failed, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds-dir", default=ROOT / "build" / "gds", type=Path)
    parser.add_argument("--lef-dir", default=ROOT / "lef", type=Path)
    parser.add_argument("--table", default=ROOT / "doc" / "frame.csv", type=Path)
    args = parser.parse_args()
    site = args.lef_dir / "grlib_site.lef"
    try:
        table = frame_check.read_table(args.table)
    except frame_check.InputError as error:
        print(f"FAIL frame table: {error}")
        print("0 passed, 1 failed")
        return 1
    outcomes = []

    def judge(name, expected, run):
        try:
            code, failed, lines = run()
        except (SetupError, frame_check.InputError, OSError, RuntimeError) as error:
            code, failed, lines = None, set(), [f"case could not be set up: {error}"]
        if code is None:
            passed, result = False, lines[0]
        elif expected is None:
            passed, result = code == 0, "passes" if code == 0 else f"fails {', '.join(sorted(failed))}"
        else:
            passed = code != 0 and failed == {expected}
            result = f"fails {', '.join(sorted(failed))}" if code else "passes"
        note = "" if passed or name not in KNOWN_MISSES else f" (known miss: {KNOWN_MISSES[name]})"
        wanted = "pass" if expected is None else f"fail {expected}"
        print(f"{'PASS' if passed else 'FAIL'} {name}: {result}, should {wanted}{note}")
        if not passed and code is not None:
            for line in lines:
                if line.startswith("FAIL"):
                    print(f"    {line}")
        outcomes.append((name, passed))

    def built(cell):
        gds, lef = args.gds_dir / f"{cell}.gds", args.lef_dir / f"{cell}.lef"
        for path in (gds, lef):
            if not path.is_file():
                raise SetupError(f"no built {path.name}")
        return gds, lef

    # table rows taken from the kit's cells, and a table with one of them 5 nm off
    def kit(rows):
        problems = kit_rows(rows)
        return (1 if problems else 0), ({"kit"} if problems else set()), [f"FAIL {p}" for p in problems]
    judge("kit rows match sg13g2_inv_1 and sg13g2_fill_1", None, lambda: kit(table))
    moved = dict(table, rail_vdd_y_min=table["rail_vdd_y_min"] + STEP)
    judge("kit rows with the VDD rail 5 nm off", "kit", lambda: kit(moved))

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)

        # built cells
        for cell in (TAP, RING, PUF, LATCH):
            judge(f"{cell} as built", None, lambda cell=cell: run_check(args.table, *built(cell), cell, site))

        # damaged layouts
        for number, (name, cell, damage, expected) in enumerate(LAYOUT_CASES):
            def damaged(cell=cell, damage=damage, number=number):
                gds, lef = built(cell)
                copy = Copy(gds, cell)
                damage(copy, table, frame_check.Cell(str(gds), cell, table))
                folder = scratch / f"case{number}"
                folder.mkdir()
                return run_check(args.table, copy.write(folder / f"{cell}.gds"), lef, cell, site)
            judge(f"{cell}: {name}", expected, damaged)

        # damaged inputs
        def with_lef(edit):
            gds, lef = built(TAP)
            out = scratch / f"{edit.__name__}.lef"
            out.write_text(edit(lef, frame_check.Cell(str(gds), TAP, table).width))
            return run_check(args.table, gds, out, TAP, site)

        def garbled_gds():
            gds, lef = built(TAP)
            out = scratch / "garbled.gds"
            out.write_bytes(random.Random(1).randbytes(4096))
            return run_check(args.table, out, lef, TAP, site)

        judge(f"{TAP}: LEF SIZE 5 nm too wide", "lef", lambda: with_lef(lef_wider))
        judge(f"{TAP}: LEF without its SITE line", "lef", lambda: with_lef(lef_without_site))
        judge(f"{TAP}: missing GDS", "gds",
              lambda: run_check(args.table, scratch / "none.gds", built(TAP)[1], TAP, site))
        judge(f"{TAP}: garbled GDS", "gds", garbled_gds)
        judge(f"{TAP}: garbled table row", "table",
              lambda: run_check(garble_table(args.table, scratch / "frame.csv"), *built(TAP), TAP, site))

    passed = sum(1 for _, ok in outcomes if ok)
    unexpected = [name for name, ok in outcomes if not ok and name not in KNOWN_MISSES]
    print(f"{passed} passed, {len(outcomes) - passed} failed")
    return 1 if unexpected else 0


if __name__ == "__main__":
    sys.exit(main())
