"""Pass device layout"""

from __future__ import annotations

import math
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from prasize.design.size import load_sizes, pass_device
from prasize.errors import PrasizeError
from prasize.kits import expand, load_kit
from prasize.limits import dropout_row, read_limits
from prasize.layout.gds import kit_layers, read_cell

ROOT = Path(__file__).resolve().parents[2]
TOP_CELL = "ldo_pass"
DEVICE_CELL = "ldo_pass_pfet"
# Printed by the Tcl as its last line; anything else is a failed run.
MAGIC_DONE = "PASS_DEVICE WRITTEN"

# Kit [layers] keys this code draws on or reads.
LAYER_KEYS = [
    "nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "met1_label", "met1_pin", "via",
    "met2", "met2_label", "met2_pin", "via2", "met3", "met3_label", "met3_pin", "nsdm", "psdm", "hvi",
]
# Kit [layout] keys.
LAYOUT_KEYS = ["magicrc", "pass_generator", "pass_script"]

# Manufacturing grid, um.
GRID_UM = 0.005

# Rule figures (SkyWater sky130 periphery rules), um, with the margin chosen here.
VIA1 = 0.15             # via.1a
VIA1_SPACE = 0.17       # via.2
VIA1_M1_ENC = 0.085     # via.5a: 0.055 all round, 0.085 on two opposite sides; 0.085 used all round
VIA1_M2_ENC = 0.085     # m2.4, m2.5
VIA2 = 0.20             # via2.1a
VIA2_SPACE = 0.20       # via2.2
VIA2_M2_ENC = 0.085     # via2.4, via2.4a
VIA2_M3_ENC = 0.065     # m3.4
CONTACT = 0.17          # licon.1, ct.1 (mcon)
LICON_PITCH = 0.50      # licon.2 asks 0.17 of space
MCON_PITCH = 0.50       # ct.2 asks 0.19 of space

# Straps and buses.
COLUMN_M1_W = 0.32      # met1 of a contact column where via1 lands: via1 plus 0.085 each side
STRAP_GAP = 0.20        # between a row's source and drain met2 strips (m2.2 asks 0.14)
BUS_GAP = 1.00          # between the VIN and VOUT met3 buses (m3.2 asks 0.3; wide-metal spacing more)
GATE_BAR_W = 0.80       # met1 bar joining the gate contact rows, with a 2 x 2 via1 array to the GATE wire
GATE_BAR_SPACE = 0.30   # gate bar to the nearest contact column's met1 (m1.2 asks 0.14)
GATE_WIRE_W = 0.80      # met2 from the gate bar out to the GATE pin

# Guard rings.
RING_W = 0.50           # tap, li1 and met1 of each ring
IMPLANT_ENC = 0.13      # nsdm or psdm around its tap (nsd.5a, psd.5a ask 0.125)
NTAP_CLEAR = 0.50       # device (every layer it draws) to the n-tap ring (HV diff to tap 0.27, gate poly 0.055)
NWELL_ENC_NTAP = 0.50   # HV n-well around the n-tap (diff/tap.19 asks 0.33)
PTAP_TO_NWELL = 0.60    # n-well edge to the p-tap; keeps the HV n-tap 1.6 um from the p-tap (0.76 asked)
HVI_ENC = 0.20          # thick-oxide marker beyond the p-tap ring's implant
PIN_LEN = 1.00          # pin shape at a wire's end, along the wire

# Add 10 uA for the divider to the dropout row's load. The layout reads no sizer output but sizes.json, which
# holds the divider as unit counts; the divider draws 4.4 to 5.9 uA over sky130's corners.
DIVIDER_ALLOWANCE_A = 10e-6

# Current on met1, met2 and met3: at most 1 mA per um of width, a bound chosen here for the 0.36 um thick met1
# and met2; met3 (0.845 um thick) is held to it as well. The GDS check of the 2 mA path is still to come.
MA_PER_UM = 1.0


# ---------------------------------------------------------------- inputs


def _kit_tables(kit: dict) -> tuple[dict[str, tuple[int, int]], dict[str, str]]:
    """The kit's [layers] and [layout] tables, every key this code uses present and well formed."""
    path = kit.get("_path", f"kit '{kit.get('name')}'")
    out = kit_layers(kit, LAYER_KEYS)
    table = kit.get("layout")
    if not isinstance(table, dict):
        raise PrasizeError(f"{path}: missing table 'layout'")
    for key in LAYOUT_KEYS:
        if not isinstance(table.get(key), str) or not table[key]:
            raise PrasizeError(f"{path}: missing key 'layout.{key}'")
    return out, table


def arrangement(fingers: int, w_um: float, l_um: float) -> tuple[int, int]:
    """(fingers per row, rows) with rows dividing fingers, for the block closest to square.

    Estimates of the generator's pitch for pfet_g5v0d10v5, used only to compare arrangements:
    a finger adds l + 0.29 um along the row (at l 0.5: 0.79 um, read from its drawing); a row is w + 1.1 um tall.
    """
    best = None
    for rows in range(1, fingers + 1):
        if fingers % rows:
            continue
        nf = fingers // rows
        width = nf * (l_um + 0.29)
        height = rows * (w_um + 1.1)
        score = abs(math.log(width / height))
        if best is None or score < best[0] - 1e-9:
            best = (score, nf, rows)
    return best[1], best[2]


# ---------------------------------------------------------------- stage 1: Magic


def run_magic(script: Path, magicrc: str, env: dict[str, str], gds: Path, log: Path,
              magic: str = "magic") -> Path:
    """Run the Tcl in Magic in batch; the GDS appears whole at gds only if Magic finished and wrote it."""
    if not script.is_file():
        raise PrasizeError(f"{script}: Magic script not found")
    rc = Path(expand(magicrc))
    if not rc.is_file():
        raise PrasizeError(f"{rc}: Magic start-up file not found (kit key 'layout.magicrc')")
    exe = shutil.which(magic)
    if exe is None:
        raise PrasizeError(f"{magic}: Magic not found on PATH; it draws the device from {script}")
    gds, log = gds.resolve(), log.resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_name(f".{gds.stem}.tmp.gds")
    tmp.unlink(missing_ok=True)
    run_env = dict(os.environ) | env | {"PASS_GDS": str(tmp)}
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)]
    with open(log, "w") as fh:
        fh.write("# " + " ".join(cmd) + "\n")
        fh.write("# " + " ".join(f"{k}={v}" for k, v in sorted(env.items())) + "\n")
        fh.flush()
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              cwd=gds.parent, env=run_env)
    text = log.read_text(errors="replace")
    done = [line for line in text.splitlines() if line.startswith(MAGIC_DONE)]
    if proc.returncode != 0 or not done or not tmp.is_file() or tmp.stat().st_size == 0:
        tmp.unlink(missing_ok=True)
        errors = [line for line in text.splitlines() if "ERROR" in line or "rror" in line][:3]
        why = "; ".join(errors) or f"exit status {proc.returncode}, no '{MAGIC_DONE}' line"
        raise PrasizeError(f"{log}: Magic failed drawing the pass device: {why}")
    os.replace(tmp, gds)
    return gds


# ---------------------------------------------------------------- stage 2: klayout.db


@dataclass
class Row:
    """One row of fingers: its diffusion box and its contact columns' met1 boxes, left to right."""
    diff: kdb.Box
    columns: list[kdb.Box]


@dataclass
class Device:
    layout: kdb.Layout
    cell: kdb.Cell
    bbox: kdb.Box
    rows: list[Row]
    gate_rows: list[kdb.Box]   # bounding box of each row of gate-contact met1 pads


def read_device(gds: Path, layers: dict[str, tuple[int, int]], cell_name: str = DEVICE_CELL) -> Device:
    """Read the device GDS; find its rows, contact columns and gate-contact rows from diff and met1."""
    gds = Path(gds)
    layout, cell = read_cell(gds, cell_name, what="device GDS")

    def region(key: str) -> kdb.Region:
        index = layout.find_layer(*layers[key])
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

    diff, met1 = region("diff"), region("met1")
    if diff.is_empty():
        raise PrasizeError(f"{gds}: cell '{cell_name}' has no diffusion on layer {layers['diff']}")
    rows = []
    for poly in sorted(diff.each(), key=lambda p: p.bbox().bottom):
        box = poly.bbox()
        cols = [p.bbox() for p in met1.each() if p.bbox().bottom >= box.bottom and p.bbox().top <= box.top
                and p.bbox().left >= box.left and p.bbox().right <= box.right]
        if len(cols) < 2:
            raise PrasizeError(f"{gds}: a row of diffusion at {box.to_dtype(layout.dbu)} um has {len(cols)} "
                               f"contact columns on met1, expected source and drain")
        rows.append(Row(box, sorted(cols, key=lambda b: b.left)))
    pads = [p.bbox() for p in met1.each() if not kdb.Region(p).interacting(diff).count()]
    by_y: dict[tuple[int, int], list[kdb.Box]] = {}
    for b in pads:
        by_y.setdefault((b.bottom, b.top), []).append(b)
    if not by_y:
        raise PrasizeError(f"{gds}: cell '{cell_name}' has no gate-contact met1 outside the diffusion")
    gate_rows = []
    for boxes in by_y.values():
        union = kdb.Box()
        for b in boxes:
            union += b
        gate_rows.append(union)
    gate_rows.sort(key=lambda b: b.bottom)
    return Device(layout, cell, cell.bbox(), rows, gate_rows)


class Drawing:
    """The top cell and its layers, coordinates in database units."""

    def __init__(self, layout: kdb.Layout, top: kdb.Cell, layers: dict[str, tuple[int, int]]):
        self.layout, self.top = layout, top
        self.index = {key: layout.layer(*ld) for key, ld in layers.items()}
        self.dbu = layout.dbu
        self.grid = round(GRID_UM / self.dbu)

    def d(self, um: float) -> int:
        """um to database units, on the manufacturing grid."""
        return round(um / GRID_UM) * self.grid

    def box(self, key: str, box: kdb.Box) -> kdb.Box:
        self.top.shapes(self.index[key]).insert(box)
        return box

    def ring(self, key: str, outer: kdb.Box, width: int) -> None:
        """A closed rectangular ring of the given width inside outer, as four overlapping boxes."""
        inner = outer.enlarged(-width, -width)
        self.box(key, kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        self.box(key, kdb.Box(outer.left, inner.top, outer.right, outer.top))
        self.box(key, kdb.Box(outer.left, outer.bottom, inner.left, outer.top))
        self.box(key, kdb.Box(inner.right, outer.bottom, outer.right, outer.top))

    def cuts(self, key: str, area: kdb.Box, size: float, pitch: float, enc_x: float, enc_y: float) -> int:
        """An array of square cuts inside area, enc_x and enc_y from its edges, centred; returns the count."""
        s, p = self.d(size), self.d(pitch)
        ex, ey = self.d(enc_x), self.d(enc_y)
        room_x = area.width() - 2 * ex
        room_y = area.height() - 2 * ey
        if room_x < s or room_y < s:
            return 0
        nx, ny = (room_x - s) // p + 1, (room_y - s) // p + 1
        x0 = area.left + ex + self._snap_half(room_x - (s + (nx - 1) * p))
        y0 = area.bottom + ey + self._snap_half(room_y - (s + (ny - 1) * p))
        for i in range(nx):
            for j in range(ny):
                self.box(key, kdb.Box(x0 + i * p, y0 + j * p, x0 + i * p + s, y0 + j * p + s))
        return nx * ny

    def _snap_half(self, value: int) -> int:
        return (value // 2) // self.grid * self.grid

    def pin(self, metal: str, name: str, box: kdb.Box) -> None:
        """Pin shape on the metal's pin datatype and text on its label datatype, at box's centre."""
        self.box(f"{metal}_pin", box)
        c = box.center()
        self.top.shapes(self.index[f"{metal}_label"]).insert(kdb.Text(name, kdb.Trans(c.x, c.y)))


@dataclass
class Plan:
    """Boxes the build shares between its stages: what lies inside the rings, and the rings."""
    inner: kdb.Box        # everything the device and its straps draw
    ntap: kdb.Box         # outer edge of the n-tap ring
    nwell: kdb.Box
    ptap: kdb.Box         # outer edge of the p-tap ring
    edge: kdb.Box         # the cell's extent (thick-oxide marker)
    vin_bus: kdb.Box      # met3 of VIN over the device
    vout_bus: kdb.Box


def wire_device(dr: Drawing, dev: Device) -> tuple[kdb.Box, kdb.Box, kdb.Box, dict]:
    """Straps source and drain to met3 buses, joins the gate rows on met1; returns (inner box, VIN bus, VOUT bus, figures)."""
    d = dr.d
    inner = kdb.Box(dev.bbox)
    cols_all = [c for row in dev.rows for c in row.columns]
    # met2 strips reach 0.05 um past the outermost widened column, so via1 keeps its 0.085 um of met2.
    left = min(c.center().x for c in cols_all) - d(COLUMN_M1_W / 2 + 0.05)
    right = max(c.center().x for c in cols_all) + d(COLUMN_M1_W / 2 + 0.05)
    mid_x = (left + right) // 2 // dr.grid * dr.grid
    vin_bus_x = (left, mid_x - d(BUS_GAP / 2))
    vout_bus_x = (mid_x + d(BUS_GAP / 2), right)
    figures = {"via1": 0, "via2": 0, "strip_w_um": [], "rows": len(dev.rows)}

    for row in dev.rows:
        ya, yb = row.diff.bottom, row.diff.top
        mid_y = (ya + yb) // 2 // dr.grid * dr.grid
        strips = {
            "VIN": kdb.Box(left, mid_y + d(STRAP_GAP / 2), right, yb),      # upper half: sources
            "VOUT": kdb.Box(left, ya, right, mid_y - d(STRAP_GAP / 2)),     # lower half: drains
        }
        for net, strip in strips.items():
            dr.box("met2", strip)
            figures["strip_w_um"].append(strip.height() * dr.dbu)
        for k, col in enumerate(row.columns):
            # Even columns (both ends when the row's finger count is even) are sources, odd ones drains.
            net = "VIN" if k % 2 == 0 else "VOUT"
            strip = strips[net]
            cx = col.center().x
            half = d(COLUMN_M1_W / 2)
            wide = dr.box("met1", kdb.Box(cx - half, strip.bottom, cx + half, strip.top))
            figures["via1"] += dr.cuts("via", wide, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC, VIA1_M2_ENC)
        # via2 between the columns, under each net's own bus.
        for k in range(len(row.columns) - 1):
            a, b = row.columns[k], row.columns[k + 1]
            gx = (a.center().x + b.center().x) // 2
            for net, (bx0, bx1) in (("VIN", vin_bus_x), ("VOUT", vout_bus_x)):
                strip = strips[net]
                half = d(VIA2 / 2 + VIA2_M3_ENC)
                if gx - half < bx0 or gx + half > bx1:
                    continue
                area = kdb.Box(gx - half, strip.bottom, gx + half, strip.top)
                figures["via2"] += dr.cuts("via2", area, VIA2, VIA2 + VIA2_SPACE, VIA2_M3_ENC, VIA2_M2_ENC)
        inner += kdb.Box(left, ya, right, yb)

    # Gate: one met1 strip over each row of gate-contact pads, all joined by a bar left of the device.
    gx1 = left - d(GATE_BAR_SPACE)
    bar = kdb.Box(gx1 - d(GATE_BAR_W), dev.gate_rows[0].bottom, gx1, dev.gate_rows[-1].top)
    dr.box("met1", bar)
    for g in dev.gate_rows:
        dr.box("met1", kdb.Box(bar.left, g.bottom, g.right, g.top))
    inner += bar
    figures["gate_bar"] = bar
    return inner, vin_bus_x, vout_bus_x, figures


def plan_rings(dr: Drawing, inner: kdb.Box) -> tuple[kdb.Box, kdb.Box, kdb.Box, kdb.Box]:
    """Outer edges of the n-tap ring, the n-well, the p-tap ring and the cell, from the inner box."""
    d = dr.d
    ntap = inner.enlarged(d(NTAP_CLEAR + RING_W), d(NTAP_CLEAR + RING_W))
    nwell = ntap.enlarged(d(NWELL_ENC_NTAP), d(NWELL_ENC_NTAP))
    ptap = nwell.enlarged(d(PTAP_TO_NWELL + RING_W), d(PTAP_TO_NWELL + RING_W))
    edge = ptap.enlarged(d(IMPLANT_ENC + HVI_ENC), d(IMPLANT_ENC + HVI_ENC))
    return ntap, nwell, ptap, edge


def _one_ring(dr: Drawing, outer: kdb.Box, implant: str) -> None:
    """Tap in its implant, licon1, li1, mcon and met1, each a closed ring; contacts along every side."""
    d = dr.d
    w = d(RING_W)
    dr.ring("tap", outer, w)
    e = d(IMPLANT_ENC)
    dr.ring(implant, outer.enlarged(e, e), w + 2 * e)
    dr.ring("li1", outer, w)
    dr.ring("met1", outer, w)
    inner = outer.enlarged(-w, -w)
    # Top and bottom sides run corner to corner; left and right sides stop short of them.
    sides = [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom + w, inner.left, inner.top - w),
        kdb.Box(inner.right, inner.bottom + w, outer.right, inner.top - w),
    ]
    enc = (RING_W - CONTACT) / 2
    for side in sides:
        dr.cuts("licon1", side, CONTACT, LICON_PITCH, enc, enc)
        dr.cuts("mcon", side, CONTACT, MCON_PITCH, enc, enc)


def draw_guard_rings(dr: Drawing, plan: Plan) -> None:
    """The two guard rings: n-tap on VIN inside the device's n-well, p-tap on VSS outside it.

    The n-tap ring joins the VIN met3 bus where the bus crosses its top side (via1, met2, via2).
    """
    d = dr.d
    _one_ring(dr, plan.ntap, "nsdm")
    _one_ring(dr, plan.ptap, "psdm")
    top_side = kdb.Box(plan.vin_bus.left, plan.ntap.top - d(RING_W), plan.vin_bus.right, plan.ntap.top)
    dr.box("met2", top_side)
    dr.cuts("via", top_side, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC, VIA1_M1_ENC)
    dr.cuts("via2", top_side, VIA2, VIA2 + VIA2_SPACE, VIA2_M2_ENC, VIA2_M2_ENC)


def draw_wells_and_pins(dr: Drawing, plan: Plan, gate_bar: kdb.Box) -> None:
    """n-well and thick-oxide marker; buses out to the cell's edge; the four pins labelled on metal."""
    d = dr.d
    dr.box("nwell", plan.nwell)
    dr.box("hvi", plan.edge)
    e = plan.edge
    # VIN leaves at the top, VOUT at the bottom, on met3; GATE at the left on met2; VSS is the p-tap ring.
    vin = dr.box("met3", kdb.Box(plan.vin_bus.left, plan.vin_bus.bottom, plan.vin_bus.right, e.top))
    vout = dr.box("met3", kdb.Box(plan.vout_bus.left, e.bottom, plan.vout_bus.right, plan.vout_bus.top))
    cy = gate_bar.center().y // dr.grid * dr.grid
    half = d(GATE_WIRE_W / 2)
    via_area = kdb.Box(gate_bar.left, cy - half, gate_bar.right, cy + half)
    dr.cuts("via", via_area, VIA1, VIA1 + VIA1_SPACE, VIA1_M1_ENC, VIA1_M2_ENC)
    gate = dr.box("met2", kdb.Box(e.left, cy - half, gate_bar.right, cy + half))
    pl = d(PIN_LEN)
    dr.pin("met3", "VIN", kdb.Box(vin.left, vin.top - pl, vin.right, vin.top))
    dr.pin("met3", "VOUT", kdb.Box(vout.left, vout.bottom, vout.right, vout.bottom + pl))
    dr.pin("met2", "GATE", kdb.Box(gate.left, gate.bottom, gate.left + pl, gate.top))
    w = d(RING_W)
    p = plan.ptap
    cx = (p.left + p.right) // 2 // dr.grid * dr.grid
    # On the ring's bottom side, left of the VOUT bus so no wire lies over it.
    vx = min(cx, plan.vout_bus.left - d(2.0))
    dr.pin("met1", "VSS", kdb.Box(vx - w, p.bottom, vx, p.bottom + w))


def current_densities(current_a: float, fingers: int, rows: int, bus_um: float, strip_um: float,
                      column_um: float) -> dict[str, float]:
    """mA per um of width on each level of the source and drain path, at current_a through the device.

    A met3 bus carries all of it; a row's met2 strip its row's share; a contact column two fingers' share.
    """
    ma = current_a * 1e3
    return {
        "met3 bus": ma / bus_um,
        "met2 strip": ma / rows / strip_um,
        "met1 column": ma * 2 / fingers / column_um,
    }


def check_current(densities: dict[str, float], where: str, limit: float = MA_PER_UM) -> None:
    """Every level at or under limit mA/um; else an error naming where the current and finger count came from."""
    over = [f"{level} {value:.3f} mA/um" for level, value in densities.items() if value > limit]
    if over:
        raise PrasizeError(f"{where}: source and drain metal over {limit:g} mA/um: {', '.join(over)}")


def build_top(device_gds: Path, layers: dict[str, tuple[int, int]], out_gds: Path,
              current_a: float | None = None, where: str = "") -> dict:
    """Place, wire, ring and label the device from device_gds; write the top cell whole to out_gds.

    With current_a, the metal of the source and drain path is held to MA_PER_UM before anything is written.
    """
    dev = read_device(device_gds, layers)
    layout = dev.layout
    top = layout.create_cell(TOP_CELL)
    top.insert(kdb.CellInstArray(dev.cell.cell_index(), kdb.Trans()))
    dr = Drawing(layout, top, layers)
    inner, vin_x, vout_x, figures = wire_device(dr, dev)
    ntap, nwell, ptap, edge = plan_rings(dr, inner)
    rows_y = (dev.rows[0].diff.bottom, dev.rows[-1].diff.top)
    # Buses reach over the n-tap ring's top side (VIN) and bottom side (VOUT) on their way out.
    vin_bus = kdb.Box(vin_x[0], rows_y[0], vin_x[1], rows_y[1])
    vout_bus = kdb.Box(vout_x[0], rows_y[0], vout_x[1], rows_y[1])
    plan = Plan(inner, ntap, nwell, ptap, edge, vin_bus, vout_bus)
    draw_guard_rings(dr, plan)
    draw_wells_and_pins(dr, plan, figures["gate_bar"])
    # The cell's lower-left corner at the origin.
    top.transform(kdb.Trans(-edge.left, -edge.bottom))
    out = {
        "size_um": (edge.width() * dr.dbu, edge.height() * dr.dbu),
        "vin_bus_um": vin_bus.width() * dr.dbu,
        "vout_bus_um": vout_bus.width() * dr.dbu,
        "strip_um": min(figures["strip_w_um"]),
        "column_um": min(c.width() for row in dev.rows for c in row.columns) * dr.dbu,
        "rows": figures["rows"],
        "fingers_drawn": sum(len(row.columns) - 1 for row in dev.rows),
        "via1": figures["via1"],
        "via2": figures["via2"],
    }
    if current_a is not None:
        out["current_a"] = current_a
        out["ma_per_um"] = current_densities(current_a, out["fingers_drawn"], out["rows"],
                                             min(out["vin_bus_um"], out["vout_bus_um"]), out["strip_um"],
                                             out["column_um"])
        check_current(out["ma_per_um"], where)
    write_gds(layout, top, out_gds)
    return out


def write_gds(layout: kdb.Layout, top: kdb.Cell, out_gds: Path) -> None:
    """Write top and the cells below it through a temporary file, renamed into place when whole."""
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out_gds.parent, prefix=f".{out_gds.stem}.", suffix=".gds")
    os.close(fd)
    try:
        opts = kdb.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.select_all_layers()
        opts.clear_cells()
        opts.add_cell(top.cell_index())
        layout.write(tmp, opts)
        os.replace(tmp, out_gds)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


# ---------------------------------------------------------------- entry point


def build(kit_name: str, sizes_path: Path | str | None, build_dir: Path | str,
          magic: str = "magic") -> tuple[Path, dict]:
    """Both stages for one kit; returns the top GDS path and its figures."""
    kit = load_kit(kit_name)
    layers, table = _kit_tables(kit)
    sizes_path = Path(sizes_path) if sizes_path is not None else Path("netlist") / kit["name"] / "sizes.json"
    sizes = load_sizes(sizes_path)
    if sizes["kit"] != kit["name"]:
        raise PrasizeError(f"{sizes_path}: key 'kit' is {sizes['kit']!r}, expected '{kit['name']}'")
    dev = pass_device(sizes)
    limits_path = Path(kit["limits"])
    current_a = dropout_row(read_limits(limits_path), limits_path).iload_a + DIVIDER_ALLOWANCE_A

    # Place rows for the squarest block
    nf, rows = arrangement(dev["fingers"], dev["finger_w_um"], dev["l_um"])

    # Draw the device with the kit's generator
    out_dir = Path(build_dir) / "gds" / kit["name"]
    device_gds = out_dir / f"{DEVICE_CELL}.gds"
    env = {
        "PASS_GENERATOR": table["pass_generator"],
        "PASS_W": f"{dev['finger_w_um']:g}",
        "PASS_L": f"{dev['l_um']:g}",
        "PASS_NF": str(nf),
        "PASS_M": str(rows),
        "PASS_CELL": DEVICE_CELL,
    }
    script = ROOT / table["pass_script"]
    run_magic(script, table["magicrc"], env, device_gds, out_dir / f"{DEVICE_CELL}.log", magic=magic)

    # Build the top cell
    out_gds = out_dir / f"{TOP_CELL}.gds"
    where = (f"{sizes_path}: cells.ldo_pass.M1 m = {dev['fingers']}, at {current_a * 1e3:g} mA "
             f"({limits_path}: 'spec.dropout.at.iload' plus {DIVIDER_ALLOWANCE_A * 1e6:g} uA for the divider)")
    figures = build_top(device_gds, layers, out_gds, current_a, where)
    figures |= {"fingers": dev["fingers"], "nf": nf, "m": rows, "w_um": dev["finger_w_um"], "l_um": dev["l_um"]}
    return out_gds, figures


def main_cli(args) -> None:
    out_gds, f = build(args.kit, args.sizes, args.build)
    w, h = f["size_um"]
    print(f"prasize layout: {f['fingers']} fingers of W = {f['w_um']:g} um, L = {f['l_um']:g} um: "
          f"rows = {f['m']}, fingers per row = {f['nf']}")
    print(f"prasize layout: cell {w:.2f} x {h:.2f} um = {w * h:.0f} um2")
    print(f"prasize layout: width on the VIN and VOUT paths: met3 bus {min(f['vin_bus_um'], f['vout_bus_um']):.2f} um, "
          f"met2 strip {f['strip_um']:.2f} um per row, met1 column {f['column_um']:.2f} um; "
          f"{f['via1']} via1, {f['via2']} via2")
    dens = ", ".join(f"{k} {v:.3f}" for k, v in f["ma_per_um"].items())
    print(f"prasize layout: at {f['current_a'] * 1e3:g} mA, mA per um: {dens} (limit {MA_PER_UM:g})")
    print(f"prasize layout: wrote {out_gds}")
