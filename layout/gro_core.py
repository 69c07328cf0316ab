import sys
from pathlib import Path

import klayout.db as db

# devices: name, type, drain, gate, source, w, l (um)
# stage rows use {p} for the stage's own node, {i} for its input and {h} for the hold gate
logic = [
    ("cmp_inv_p", "p", "cmp_n", "cmp", "vdd", 0.84, 0.25),
    ("cmp_inv_n", "n", "cmp_n", "cmp", "vss", 0.42, 0.15),
    ("mode_inv_p", "p", "test_mode_n", "test_mode", "vdd", 0.84, 0.25),
    ("mode_inv_n", "n", "test_mode_n", "test_mode", "vss", 0.42, 0.15),
    ("run_p1", "p", "run_m", "ramp_run", "vdd", 0.84, 0.25),
    ("run_p2", "p", "run_m", "cmp_n", "vdd", 0.84, 0.25),
    ("run_p3", "p", "run_n", "window_en", "run_m", 0.84, 0.25),
    ("run_n1", "n", "run_n", "ramp_run", "run_s", 0.42, 0.15),
    ("run_n2", "n", "run_s", "cmp_n", "vss", 0.42, 0.15),
    ("run_n3", "n", "run_n", "window_en", "vss", 0.42, 0.15),
    ("run_inv_p", "p", "run", "run_n", "vdd", 0.84, 0.25),
    ("run_inv_n", "n", "run", "run_n", "vss", 0.42, 0.15),
    ("mux_p1", "p", "mux_m", "test_mode", "vdd", 0.84, 0.25),
    ("mux_p2", "p", "mux_m", "test_gate", "vdd", 0.84, 0.25),
    ("mux_p3", "p", "gate_n", "test_mode_n", "mux_m", 0.84, 0.25),
    ("mux_p4", "p", "gate_n", "run", "mux_m", 0.84, 0.25),
    ("mux_n1", "n", "gate_n", "test_mode", "mux_s1", 0.42, 0.15),
    ("mux_n2", "n", "mux_s1", "test_gate", "vss", 0.42, 0.15),
    ("mux_n3", "n", "gate_n", "test_mode_n", "mux_s2", 0.42, 0.15),
    ("mux_n4", "n", "mux_s2", "run", "vss", 0.42, 0.15),
    ("split_inv_p", "p", "gate", "gate_n", "vdd", 0.84, 0.25),
    ("split_inv_n", "n", "gate", "gate_n", "vss", 0.42, 0.15),
    ("en_pre_p", "p", "en_pre", "gate", "vdd", 0.84, 0.25),
    ("en_pre_n", "n", "en_pre", "gate", "vss", 0.42, 0.15),
    ("pass_p", "p", "en_n_pre", "vss", "gate", 0.84, 0.25),
    ("pass_n", "n", "en_n_pre", "vdd", "gate", 0.42, 0.15),
    ("en_drv_p", "p", "en", "en_pre", "vdd", 1.68, 0.25),
    ("en_drv_n", "n", "en", "en_pre", "vss", 0.84, 0.15),
    ("en_n_drv_p", "p", "en_n", "en_n_pre", "vdd", 2.52, 0.25),
    ("en_n_drv_n", "n", "en_n", "en_n_pre", "vss", 1.26, 0.15),
    ("late_1_p", "p", "late_1", "en", "vdd", 0.42, 1.0),
    ("late_1_n", "n", "late_1", "en", "vss", 0.42, 1.0),
    ("late_2_p", "p", "en_late", "late_1", "vdd", 0.42, 1.0),
    ("late_2_n", "n", "en_late", "late_1", "vss", 0.42, 1.0),
    ("open_p1", "p", "open_m", "en", "vdd", 1.68, 0.25),
    ("open_p2", "p", "latch_en_n", "en_late", "open_m", 1.68, 0.25),
    ("open_n1", "n", "latch_en_n", "en", "vss", 0.84, 0.15),
    ("open_n2", "n", "latch_en_n", "en_late", "vss", 0.84, 0.15),
    ("open_drv_p", "p", "latch_en", "latch_en_n", "vdd", 1.68, 0.25),
    ("open_drv_n", "n", "latch_en", "latch_en_n", "vss", 0.84, 0.15),
]
stage = [
    ("{p}_head", "p", "{p}_hd", "en_n", "vdd", 2.0, 0.5),
    ("{p}_up", "p", "{p}", "{i}", "{p}_hd", 0.84, 0.15),
    ("{p}_down", "n", "{p}", "{i}", "{p}_ft", 0.42, 0.15),
    ("{p}_foot", "n", "{p}_ft", "en", "vss", 1.0, 0.5),
    ("{p}_load_n", "n", "vss", "{p}", "vss", 0.6, 0.6),
    ("{p}_load_p", "p", "vdd", "{p}", "vdd", 0.6, 0.6),
    ("{p}_hold", "n", "{p}", "{h}", "vss", 0.42, 0.5),
    ("{p}_in_p", "p", "{p}_lp", "{p}", "vdd", 2.0, 0.25),
    ("{p}_clk_p", "p", "{p}_x", "latch_en_n", "{p}_lp", 2.0, 0.25),
    ("{p}_clk_n", "n", "{p}_x", "latch_en", "{p}_ln", 0.64, 0.15),
    ("{p}_in_n", "n", "{p}_ln", "{p}", "vss", 0.64, 0.15),
    ("{p}_fwd_p", "p", "{p}_y", "{p}_x", "vdd", 0.84, 0.25),
    ("{p}_fwd_n", "n", "{p}_y", "{p}_x", "vss", 0.42, 0.15),
    ("{p}_keep_pr", "p", "{p}_kp", "vss", "vdd", 0.42, 2.0),
    ("{p}_keep_p", "p", "{p}_x", "{p}_y", "{p}_kp", 0.42, 0.25),
    ("{p}_keep_n", "n", "{p}_x", "{p}_y", "{p}_kn", 0.42, 0.15),
    ("{p}_keep_nr", "n", "{p}_kn", "vdd", "vss", 0.42, 4.0),
    ("{p}_sch_p1", "p", "{p}_sp", "{p}_y", "vdd", 1.26, 0.25),
    ("{p}_sch_p2", "p", "{p}_z", "{p}_y", "{p}_sp", 1.26, 0.25),
    ("{p}_sch_n2", "n", "{p}_z", "{p}_y", "{p}_sn", 0.42, 0.15),
    ("{p}_sch_n1", "n", "{p}_sn", "{p}_y", "vss", 0.42, 0.15),
    ("{p}_sch_fp", "p", "vss", "{p}_z", "{p}_sp", 1.26, 0.5),
    ("{p}_sch_fn", "n", "vdd", "{p}_z", "{p}_sn", 0.42, 0.5),
    ("{p}_out_p", "p", "q{p}", "{p}_z", "vdd", 0.84, 0.25),
    ("{p}_out_n", "n", "q{p}", "{p}_z", "vss", 0.42, 0.15),
]

# placement, left to right
logic_rows = {
    "p": ["cmp_inv_p", "run_p1", "run_p2", "run_p3", "run_inv_p", "mode_inv_p", "mux_p1", "mux_p2", "mux_p3",
          "mux_p4", "split_inv_p", "en_pre_p", "pass_p", "en_drv_p", "en_n_drv_p", "late_1_p", "late_2_p",
          "open_p1", "open_p2", "open_drv_p"],
    "n": ["cmp_inv_n", "run_n1", "run_n2", "run_n3", "run_inv_n", "mode_inv_n", "mux_n1", "mux_n2", "mux_n3",
          "mux_n4", "split_inv_n", "en_pre_n", "pass_n", "en_drv_n", "en_n_drv_n", "late_1_n", "late_2_n",
          "open_n1", "open_n2", "open_drv_n"],
}
stage_rows = {"p": ["up", "load_p", "in_p", "head", "clk_p"], "n": ["down", "load_n", "hold", "in_n", "foot", "clk_n"]}
latch_rows = {
    "p": ["keep_pr", "keep_p", "fwd_p", "sch_p1", "sch_p2", "sch_fp", "out_p"],
    "n": ["keep_nr", "keep_n", "fwd_n", "sch_n1", "sch_n2", "sch_fn", "out_n"],
}
stages = [("a", "c", "hold"), ("b", "a", "vss"), ("c", "b", "vss")]
ring = ["a", "b", "c"]
ports = ["ramp_run", "cmp", "window_en", "test_mode", "test_gate", "hold", "qa", "qb", "qc"]

# channel rows from the top; vss rows shield the ring nodes
shared_rows = ["vdd", "en_n", "latch_en_n", "latch_en", "en"]
ring_rows = ["vss", "a", "vss", "b", "vss", "c", "vss"]

layers = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

# rules used below (um)
track_width = 0.30
track_pitch = 0.44
ring_pitch = 0.60
p_column = 0.46
n_column = 0.65
p_gap = 0.30
n_gap = 0.36
block_gap = 1.0
tie_width = 0.41
contact_pitch = 0.36
gate_offset = 0.33

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gro_core")
index = {name: layout.layer(*number) for name, number in layers.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
                                           round(max(x1, x2) * 1000), round(max(y1, y2) * 1000)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(index[layer + "_label"]).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def contacts(y1, y2):
    count = max(1, int((y2 - y1 - 0.12 - 0.17) / contact_pitch) + 1)
    middle = (y1 + y2) / 2
    return [middle + (k - (count - 1) / 2) * contact_pitch for k in range(count)]


def tie(x1, y1, x2, y2, implant, margin=0.15):
    box("tap", x1, y1, x2, y2)
    box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box("li1", x1, y1, x2, y2)
    box("met1", x1, y1, x2, y2)
    along_x = x2 - x1 > y2 - y1
    start, end = (x1, x2) if along_x else (y1, y2)
    count = int((end - start - 2 * margin - 0.17) / 0.5) + 1
    for k in range(count):
        place = start + margin + 0.085 + k * 0.5
        x, y = (place, (y1 + y2) / 2) if along_x else ((x1 + x2) / 2, place)
        square("licon", x, y, 0.085)
        square("mcon", x, y, 0.085)


def mosfet(kind, x, w, l, edge):
    pitch = max(p_column if kind == "p" else n_column, l / 2 + 0.145)
    source, gate, drain = x + 0.145, x + 0.145 + pitch, x + 0.145 + 2 * pitch
    sign = 1 if kind == "p" else -1
    far = edge + sign * w
    box("diff", x, edge, drain + 0.145, far)
    gate_y = edge - sign * gate_offset
    box("poly", gate - l / 2, gate_y - sign * 0.135, gate + l / 2, far + sign * 0.13)
    box("poly", gate - max(l / 2, 0.165), gate_y - 0.135, gate + max(l / 2, 0.165), gate_y + 0.135)
    square("licon", gate, gate_y, 0.085)
    box("li1", gate - 0.1, gate_y - 0.17, gate + 0.1, gate_y + 0.17)
    square("mcon", gate, gate_y, 0.085)
    for column in (source, drain):
        places = contacts(min(edge, far), max(edge, far))
        for y in places:
            square("licon", column, y, 0.085)
            square("mcon", column, y, 0.085)
        box("li1", column - 0.085, places[0] - 0.185, column + 0.085, places[-1] + 0.185)
        box("met1", column - 0.13, places[0] - 0.145, column + 0.13, places[-1] + 0.145)
    return gate_y, far


devices = {name: (kind, drain, gate, source, w, l) for name, kind, drain, gate, source, w, l in logic}
for node, input_node, hold_gate in stages:
    for name, kind, drain, gate, source, w, l in stage:
        fill = {"p": node, "i": input_node, "h": hold_gate}
        devices[name.format(**fill)] = (kind, drain.format(**fill), gate.format(**fill), source.format(**fill), w, l)

# blocks: the logic, the three stages side by side, then the three latches; stages and latches
# share one set of local rows
blocks = [("logic", "logic", logic_rows)]
blocks.append(("ring", "core", {kind: [f"{node}_{name}" for node in ring for name in stage_rows[kind]] for kind in "pn"}))
for node in ring:
    blocks.append((f"latch_{node}", "core", {kind: [f"{node}_{name}" for name in latch_rows[kind]] for kind in "pn"}))
assert len(devices) == len(logic) + 3 * len(stage)

# placement, columns only
first_x = 2.2
placed = []
pins = []
x = first_x
for block, group, rows in blocks:
    right = x
    for kind in "pn":
        cursor = x
        for name in rows[kind]:
            _, drain, gate, source, w, l = devices[name]
            pitch = max(p_column if kind == "p" else n_column, l / 2 + 0.145)
            columns = [cursor + 0.145 + k * pitch for k in range(3)]
            placed.append((name, cursor))
            for net, column, terminal in zip((source, gate, drain), columns, ("s", "g", "d")):
                pins.append((group, name, kind, net, column, terminal))
            cursor = columns[2] + 0.145 + (p_gap if kind == "p" else n_gap)
        right = max(right, cursor)
    x = right + block_gap
inner_right = x - block_gap + 1.2
width = inner_right + 1.0 + tie_width

# local rows
# The stages take fixed rows, so that each sees the same tracks beneath it and its ring drops
# cross the same wires. The latch nodes x keep to their own spans, because a longer x put a runt
# on qc when the freeze bench froze the ring on the c latch's threshold. Other nets share rows
# where their spans do not overlap.
fixed = [[f"{node}_x"] for node in ring] + [[f"{node}_{part}" for node in ring] for part in ("hd", "lp", "ft", "ln")]
local_row = {}
local_count = 0
for group in dict.fromkeys(group for block, group, rows in blocks):
    spans = {}
    for pin_group, name, kind, net, column, terminal in pins:
        if pin_group == group and net not in shared_rows + ring_rows:
            left, right = spans.get(net, (column, column))
            spans[net] = (min(left, column), max(right, column))
    ends = []
    for nets in fixed if group == "core" else []:
        ends.append(max(spans[net][1] for net in nets) + 0.2)
        local_row.update({(group, net): len(ends) - 1 for net in nets})
    for net in sorted(spans, key=lambda net: net == "hold"):
        if (group, net) in local_row:
            continue
        left, right = spans[net]
        row = next((k for k, end in enumerate(ends) if end + 0.6 < left - 0.2), len(ends))
        if row == len(ends):
            ends.append(0)
        ends[row] = right + 0.2
        local_row[group, net] = row
    local_count = max(local_count, len(ends))

# heights
widest = {kind: max(w for kind_of, *_, w, l in devices.values() if kind_of == kind) for kind in "pn"}
guard_bottom = 0.0
n_edge = guard_bottom + tie_width + 0.5 + widest["n"]
track_bottom = n_edge + 0.85
local_y = [track_bottom + k * track_pitch for k in reversed(range(local_count))]
ring_y = [local_y[0] + track_pitch + 0.05 + k * ring_pitch for k in reversed(range(len(ring_rows)))]
shared_y = [ring_y[0] + ring_pitch - 0.05 + k * track_pitch for k in reversed(range(len(shared_rows)))]
p_edge = shared_y[0] + 0.85
rail_bottom = p_edge + widest["p"] + 0.45
well_top = rail_bottom + tie_width + 0.3
guard_top = well_top + 0.5


def row_y(block, kind, net):
    if net == "vss":
        return ring_y[0] if kind == "p" else ring_y[-1]
    if net in shared_rows:
        return shared_y[shared_rows.index(net)]
    if net in ring:
        return ring_y[ring_rows.index(net)]
    return local_y[local_row[block, net]]


# devices, and a drop from each pin to its row or rail
ends = {}
for name, cursor in placed:
    kind, drain, gate, source, w, l = devices[name]
    ends[name] = mosfet(kind, cursor, w, l, p_edge if kind == "p" else n_edge)
tracks = {}
for block, name, kind, net, column, terminal in pins:
    gate_y, far = ends[name]
    edge = p_edge if kind == "p" else n_edge
    middle = (edge + far) / 2
    if net == "vdd" and kind == "p" and terminal != "g":
        box("met1", column - 0.13, middle, column + 0.13, rail_bottom + tie_width)
        continue
    if net == "vss" and kind == "n" and terminal != "g":
        box("met1", column - 0.13, middle, column + 0.13, guard_bottom)
        continue
    target = row_y(block, kind, net)
    # Each node has four pfet and four nfet pins on its row besides the hold drain, so its drop
    # lengths add up to the same for every row. The hold drain runs across all three ring rows.
    if kind == "p":
        end = target
        box("met1", column - 0.13, middle if terminal != "g" else gate_y + 0.15, column + 0.13, end - 0.16)
        square("via", column, target, 0.075)
    else:
        start = n_edge - 0.16 if terminal != "g" else gate_y
        square("via", column, start, 0.075)
        square("met2", column, start, 0.185)
        square("via2", column, start, 0.1)
        end = ring_y[ring_rows.index(ring[0])] if net in ring and name.endswith("_hold") else target
        box("met3", column - 0.165, start - 0.185, column + 0.165, end + 0.185)
        square("via2", column, target, 0.1)
        if terminal != "g":
            box("met1", column - 0.13, start - 0.16, column + 0.13, start + 0.16)
        else:
            square("met1", column, start, 0.16)
    key = net if net in shared_rows + ring_rows else (block, net)
    tracks.setdefault(key, []).append(column)

# rows
ring_left = min(column for block, name, kind, net, column, terminal in pins if net in ring)
ring_right = max(column for block, name, kind, net, column, terminal in pins if net in ring)
for key, columns in tracks.items():
    net = key if isinstance(key, str) else key[1]
    block = None if isinstance(key, str) else key[0]
    if net == "vss":
        continue
    y = row_y(block, "p", net)
    left, right = (ring_left, ring_right) if net in ring else (min(columns), max(columns))
    if net == "vdd":
        left = 1.5
    box("met2", left - 0.2, y - track_width / 2, right + 0.2, y + track_width / 2)
    if net in ring + ports:
        label("met2", net, left, y)
for y in ring_y[::2]:
    box("met2", guard_bottom + tie_width / 2 - 0.2, y - track_width / 2, width - tie_width / 2 + 0.2,
        y + track_width / 2)
    square("via", tie_width / 2, y, 0.075)
    square("via", width - tie_width / 2, y, 0.075)

# supply rail and its link to the vdd row
box("met1", 1.5 - 0.13, shared_y[0] - 0.16, 1.5 + 0.13, rail_bottom)
square("via", 1.5, shared_y[0], 0.075)
tie(1.2, rail_bottom, inner_right, rail_bottom + tie_width, "nsdm")
box("met1", 1.0, rail_bottom, inner_right + 0.2, rail_bottom + tie_width)
box("nwell", 0.91, p_edge - 0.3, width - 0.91, well_top)
label("met1", "vdd", 1.2, rail_bottom + tie_width / 2)

# implants and gate contact layer
box("psdm", first_x - 0.3, p_edge - 0.13, inner_right, rail_bottom - 0.125)
box("nsdm", first_x - 0.3, n_edge - widest["n"] - 0.2, inner_right, n_edge + 0.13)
box("npc", first_x - 0.3, p_edge - gate_offset - 0.185, inner_right, p_edge - gate_offset + 0.185)
box("npc", first_x - 0.3, n_edge + gate_offset - 0.185, inner_right, n_edge + gate_offset + 0.185)

# guard ring
tie(0, guard_bottom, width, guard_bottom + tie_width, "psdm")
tie(0, guard_top, width, guard_top + tie_width, "psdm")
tie(0, guard_bottom, tie_width, guard_top + tie_width, "psdm", 0.7)
tie(width - tie_width, guard_bottom, width, guard_top + tie_width, "psdm", 0.7)
label("met1", "vss", tie_width / 2, guard_bottom + tie_width / 2)

output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gro_core.gds")
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
height = guard_top + tie_width
print(f"gro_core: {width:.2f} um x {height:.2f} um, {width * height:.0f} um2, {len(devices)} devices, "
      f"ring rows {ring_right - ring_left + 0.4:.2f} um")
