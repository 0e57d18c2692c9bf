#!/usr/bin/env python3
# ==============================================================================
# lt_core.py  common-centroid layout of the threshold core
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

# Magic's internal grid is 5 nm; every figure below is in that unit.
UM = 200
VIA1, VIA2, VIA3 = 52, 56, 64
M2_WIDTH = 32
M3_WIDTH, M4_WIDTH = 60, 60
TRACK_PITCH = 140
SPINE_PITCH = 140
ROW_GAP = 200
WELL_GAP = 300
FINGER_MAX = 10 * UM

PORTS = ["VDD", "VSS", "VG", "VCN", "VBP", "D0", "D1", "D2", "D3", "D4", "D5",
         "X1", "XG", "VTH", "RA", "RG"]


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_subcircuits(path, cells):
    text = path.read_text()
    for name in re.findall(r"^\.include\s+(\S+)", text, re.M):
        read_subcircuits(path.parent / name, cells)
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1], {"ports": words[2:], "devices": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.split("=") for word in words[1:] if "=" in word)
            current["devices"].append((words[0].lower(), nets[:-1], nets[-1], sizes))
    return cells


def chain(cell):
    """Length of a cell that is one series stack from its first port to its
    third, every device alike and on one gate and body, or None."""
    devices = cell["devices"]
    ports = cell["ports"]
    if len(ports) != 4 or not devices or any(len(pins) != 4 for _, pins, _, _ in devices):
        return None
    first = devices[0]
    if any(model != first[2] or sizes.get("w") != first[3].get("w") or sizes.get("l") != first[3].get("l")
           or pins[1] != ports[1] or pins[3] != ports[3] for _, pins, model, sizes in devices):
        return None
    net = ports[0]
    for _, (drain, _, source, _), _, _ in devices:
        if drain != net or source in ports[:2] + ports[3:]:
            return None
        net = source
    return len(devices) if net == ports[2] else None


def flatten(cells, name, nets, prefix=""):
    devices = {}
    mapping = dict(zip(cells[name]["ports"], nets))
    for instance, pins, model, sizes in cells[name]["devices"]:
        local = [mapping.get(pin, f"{prefix}{pin}") for pin in pins]
        if model in cells and chain(cells[model]):
            _, _, first, first_sizes = cells[model]["devices"][0]
            drain, gate, source, body = local
            devices[prefix + instance] = dict(model=first, d=drain, g=gate, s=source, b=body,
                                              w=float(first_sizes["w"]), l=float(first_sizes["l"]),
                                              stack=chain(cells[model]))
        elif model in cells:
            devices.update(flatten(cells, model, local, f"{prefix}{instance}."))
        elif model.startswith("sky130_fd_pr__"):
            drain, gate, source, body = local
            devices[prefix + instance] = dict(model=model, d=drain, g=gate, s=source, b=body,
                                              w=float(sizes["w"]), l=float(sizes["l"]), stack=1)
        else:
            sys.exit(f"lt_core.py: {instance} uses unknown model {model}")
    return devices


# ------------------------------------------------------------------------------
# Device cells from Magic's generators
# ------------------------------------------------------------------------------

def cell_name(model, width, length, fingers):
    short = model.replace("sky130_fd_pr__", "")
    return f"lt_{short}_w{round(width * 1000)}_l{round(length * 1000)}_f{fingers}"


def strip_inner(path):
    """Make a drawn multi-finger device a series stack: the inner source and
    drain stripes lose their contacts and keep bare diffusion."""
    text = path.read_text().splitlines()
    layer = None
    boxes = []
    for line in text:
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect "):
            boxes.append((layer, tuple(int(v) for v in line.split()[1:5])))
    stripes = sorted(box for layer, box in boxes if layer in ("ndiffc", "pdiffc"))
    inner = stripes[1:-1]
    diffusion = {"ndiffc": "ndiff", "pdiffc": "pdiff"}

    def inside(box):
        return any(box[0] >= x1 - 12 and box[2] <= x2 + 12 and box[1] >= y1 - 20 and box[3] <= y2 + 20
                   for x1, y1, x2, y2 in inner)

    kept = {}
    for layer, box in boxes:
        if layer in diffusion and box in inner:
            layer = diffusion[layer]
        elif layer in ("locali", "viali", "metal1") and inside(box):
            continue
        kept.setdefault(layer, []).append(box)
    head = [line for line in text[:4]]
    body = []
    for layer, layer_boxes in kept.items():
        body.append(f"<< {layer} >>")
        body += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in layer_boxes]
    tail = text[text.index("<< properties >>"):] if "<< properties >>" in text else ["<< end >>"]
    path.write_text("\n".join(head + body + tail) + "\n")


def draw_devices(kinds, folder):
    script = ["proc draw {name type params} {",
              "  load $name -silent", "  box 0 0 0 0",
              "  set p [sky130::${type}_defaults]",
              "  foreach {k v} $params { dict set p $k $v }",
              "  sky130::${type}_draw $p", "  save $name", "}"]
    for name, (model, width, length, fingers, _) in sorted(kinds.items()):
        script.append(f"draw {name} {model} {{w {width} l {length} nf {fingers} "
                      f"botc 0 viagb 100}}")
    run_magic(folder, "devices.tcl", script)
    for name, (*_, stacked) in kinds.items():
        if stacked:
            strip_inner(folder / f"{name}.mag")


def read_device(path):
    layers = {}
    layer = None
    for line in path.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer not in ("checkpaint", "error_p"):
            layers.setdefault(layer, []).append(tuple(int(v) for v in line.split()[1:5]))
    every = [box for boxes in layers.values() for box in boxes]
    stripes = sorted(layers.get("ndiffc", []) + layers.get("pdiffc", []))
    pads = sorted(layers["polycont"])
    ring_bottom = min(box[1] for box in layers["metal1"])
    ring_top = max(box[3] for box in layers["metal1"] if box[1] <= ring_bottom + 50)
    ring_left = min(box[0] for box in layers["metal1"] if box[1] <= ring_bottom + 50)
    return dict(box=(min(b[0] for b in every), min(b[1] for b in every),
                     max(b[2] for b in every), max(b[3] for b in every)),
                stripes=[((b[0] + b[2]) // 2, b[1], b[3]) for b in stripes],
                pads=[(b[0], b[1], b[2], b[3]) for b in pads],
                ring=(ring_bottom, ring_top), ring_left=ring_left)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def halves(device, parts):
    """Split a device into equal parts of equal fingers, for common centroid."""
    width = device["w"] / parts
    fingers = max(1, -(-round(width * UM) // FINGER_MAX))
    return width / fingers, fingers


def dummy_of(device):
    rail = device["b"]
    return dict(device, d=rail, g=rail, s=rail)


def ladder_rows():
    """Two rows of nine unit slots. The two units of each series element sit
    at slots mirrored through the middle of the array, so each element has
    its centroid there. The single-unit legs and the termination, which
    cannot, take the middle columns, the MSB leg in the centre. Dummies close
    both ends of each row and fill the one spare slot."""
    top = ["xs1a", "xs2a", "xs3a", "xl3", "xl5", "xl1", "xs4a", "xs5a", "xl0"]
    bottom = ["dummy", "xs5b", "xs4b", "xl2", "xl4", "xt", "xs3b", "xs2b", "xs1b"]
    end = ("dummy:xlad.xl5", 0)

    def row(names):
        return [end] + [end if name == "dummy" else (f"xlad.{name}", 0) for name in names] + [end]

    return row(top), row(bottom)


def plan_rows(devices):
    switches = [f"xlad.x{side}{bit}" for bit in range(5, -1, -1) for side in "ab"]
    drivers = [f"xlad.xd{bit}.x{kind}" for bit in range(5, -1, -1) for kind in ("nc", "ng", "nh")]
    drivers_p = [f"xlad.xd{bit}.x{kind}" for bit in range(5, -1, -1) for kind in ("pc", "pg", "ph")]
    mirror = {side: sorted(name for name in devices
                           if re.fullmatch(rf"xmir\.xm{side}[a-z]", name)) for side in "123"}
    count = len(mirror["1"])
    if count % 2 or any(len(group) != count for group in mirror.values()):
        sys.exit("lt_core.py: mirror sides need one even number of fingers each")
    fingers = []
    for pair in range(count // 2):
        a, b = 2 * pair, 2 * pair + 1
        fingers += [mirror["1"][a], mirror["2"][a], mirror["3"][a],
                    mirror["3"][b], mirror["2"][b], mirror["1"][b]]
    cascodes = ["xmir.xc1", "xmir.xc2", "xmir.xc3"]

    ladder_a, ladder_b = ladder_rows()
    rows = [
        ("ladder_a", ladder_a),
        ("ladder_b", ladder_b),
        ("steering", [(name, 0) for name in switches] + [("xlad.xk", 0), ("xmir.xs", 0)]
         + [("xcas.xc1", 0), ("xcas.xc2", 0), ("xcas.xc2", 1), ("xcas.xc1", 1)]),
        ("drivers_n", [(name, 0) for name in drivers]),
        ("drivers_p", [(name, 0) for name in drivers_p]),
        ("mirror", [("dummy:" + fingers[0], 0)] + [(name, 0) for name in fingers]
         + [("dummy:" + fingers[0], 0)]),
        ("cascodes_p", [(name, 0) for name in cascodes] + [(name, 1) for name in reversed(cascodes)]),
        ("amplifier_n", [("dummy:xcas.xna", 0), ("xcas.xna", 0), ("xcas.xnb", 0), ("xcas.xnb", 1),
                         ("xcas.xna", 1), ("dummy:xcas.xna", 0), ("xcas.xcm", 0), ("xcas.xcn", 0)]),
        ("amplifier_p", [("xcas.xat", 0), ("xcas.xfs", 0), ("dummy:xcas.xpa", 0), ("xcas.xpa", 0), ("xcas.xpb", 0),
                         ("xcas.xpb", 1), ("xcas.xpa", 1), ("dummy:xcas.xpa", 0)]),
        ("follower", [("xcas.xfo", 0)]),
    ]
    split = {name for _, row in rows for name, part in row if part == 1}
    placed = {name.split(":")[-1] for _, row in rows for name, _ in row if not name.startswith("dummy:")}
    missing = set(devices) - placed
    if missing:
        sys.exit(f"lt_core.py: devices without a place: {', '.join(sorted(missing))}")
    return rows, split


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

class Layout:
    def __init__(self):
        self.paint = {}
        self.uses = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        self.paint.setdefault(layer, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, kind, x, y):
        size = {"via1": VIA1, "via2": VIA2, "via3": VIA3}[kind]
        half = size // 2
        self.rect(kind, x - half, y - half, x + half, y + half)
        if kind == "via1":
            self.rect("metal1", x - half, y - half - 10, x + half, y + half + 10)
            self.rect("metal2", x - half, y - half - 10, x + half, y + half + 10)
        elif kind == "via2":
            self.rect("metal2", x - half, y - half - 10, x + half, y + half + 10)
            self.rect("metal3", x - half - 10, y - half - 5, x + half + 10, y + half + 5)
        else:
            self.rect("metal3", x - half - 10, y - half, x + half + 10, y + half)
            self.rect("metal4", x - half - 1, y - half - 1, x + half + 1, y + half + 1)

    def write(self, path, name):
        lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
        for layer, boxes in sorted(self.paint.items()):
            lines.append(f"<< {layer} >>")
            lines += [f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in boxes]
        for cell, instance, x, y in self.uses:
            lines += [f"use {cell}  {instance}", "timestamp 0", f"transform 1 0 {x} 0 1 {y}",
                      "box 0 0 0 0"]
        lines.append("<< labels >>")
        for text, layer, x1, y1, x2, y2 in self.labels:
            lines += [f"flabel {layer} {x1} {y1} {x2} {y2} 0 FreeSans 200 0 0 0 {text}",
                      f"port {PORTS.index(text) + 1} nsew"]
        lines.append("<< end >>")
        path.write_text("\n".join(lines) + "\n")


def switching(net):
    return re.fullmatch(r"D\d|xlad\.[gh]\d|xlad\.xd\d\.C", net) is not None


def net_rank(net):
    """Analog nets first, then the rails, then the switch drive nets."""
    if switching(net):
        return 2, net
    if net in ("VDD", "VSS"):
        return 1, net
    return 0, net


def track_order(pins):
    """Nets of a channel, each gate net above every source or drain net of its
    device. In a channel with switch drive nets these lie above a rail track,
    away from the legs."""
    nets = sorted({net for _, _, net, _ in pins})
    rank = net_rank if any(switching(net) for net in nets) else None
    below = {net: set() for net in nets}
    for device, kind, net, _ in pins:
        if kind == "g":
            below[net] |= {other for d, k, other, _ in pins if d == device and k != "g" and other != net}
    order = []
    while below:
        ready = sorted((net for net, under in below.items() if not under - set(order)), key=rank)
        if not ready:
            sys.exit("lt_core.py: gate and drain nets of one channel form a loop")
        order.append(ready[0])
        del below[ready[0]]
    return order


def build(folder):
    cells = read_subcircuits(ROOT / "cells" / "lt_core.spice", {})
    devices = flatten(cells, "lt_core", cells["lt_core"]["ports"])
    rows, split = plan_rows(devices)

    # device cells
    kinds = {}
    shape = {}
    dummy_shape = {}
    for name, device in devices.items():
        if device["stack"] > 1:
            if name in split:
                sys.exit(f"lt_core.py: stack {name} cannot be split")
            # a dummy keeps every contact, so all its fingers short to the rail
            plain = cell_name(device["model"], device["w"], device["l"], device["stack"])
            kinds[plain] = (device["model"], device["w"], device["l"], device["stack"], False)
            dummy_shape[name] = plain
            kind = plain + "_stack"
            kinds[kind] = (device["model"], device["w"], device["l"], device["stack"], True)
        else:
            width, fingers = halves(device, 2 if name in split else 1)
            kind = cell_name(device["model"], width, device["l"], fingers)
            kinds[kind] = (device["model"], round(width, 3), device["l"], fingers, False)
        shape[name] = kind
    draw_devices(kinds, folder)
    geometry = {kind: read_device(folder / f"{kind}.mag") for kind in kinds}

    layout = Layout()
    channel_pins = []
    left = 0
    y = 0
    used = {}
    for row_name, row in rows:
        # devices, bottoms of the ring straps aligned
        x = left
        pins = []
        top = y
        strap = None
        # A row whose bodies are not the rails puts every device in its own
        # well, spaced apart, with its ring strapped to its source stripe.
        own_wells = any(devices[name.split(":")[-1]]["b"] not in ("VDD", "VSS") for name, _ in row)
        for name, part in row:
            real = name.split(":")[-1]
            if name.startswith("dummy:"):
                device = dummy_of(devices[real])
                kind = dummy_shape.get(real, shape[real])
            else:
                device = devices[real]
                kind = shape[real]
            shape_box = geometry[kind]
            x1, y1, x2, y2 = shape_box["box"]
            ring_low, ring_high = shape_box["ring"]
            dx, dy = x - x1, y - ring_low
            index = used[kind] = used.get(kind, 0) + 1
            layout.uses.append((kind, f"{kind}_{index}", dx, dy))
            top = max(top, y2 + dy)
            strap = (y, ring_high - ring_low + y)
            tag = f"{name}/{part}"
            for i, (sx, sy1, sy2) in enumerate(shape_box["stripes"]):
                net = device["s"] if i % 2 == 0 else device["d"]
                pins.append((tag, "sd", net, (sx + dx, sy1 + dy, sy2 + dy)))
            pads = shape_box["pads"]
            layout.rect("metal1", pads[0][0] + dx - 12, pads[0][1] + dy - 6,
                        pads[-1][2] + dx + 12, pads[0][3] + dy + 6)
            gate_x = (pads[0][0] + pads[0][2]) // 2 + dx
            pins.append((tag, "g", device["g"], (gate_x, pads[0][3] + dy + 6, None)))
            if own_wells:
                if device["b"] != device["s"]:
                    sys.exit(f"lt_core.py: {real} in its own well needs its body on its source")
                sx, sy1, _ = shape_box["stripes"][0]
                layout.rect("metal1", sx + dx - 16, strap[0], sx + dx + 16, sy1 + dy + 10)
                x += WELL_GAP
            x += x2 - x1
        right = x

        # ring strap and its tap on the left
        if not own_wells:
            rail = "VDD" if row_name in ("drivers_p", "mirror", "cascodes_p", "amplifier_p") else "VSS"
            layout.rect("metal1", left - 200, strap[0], right, strap[1])
            pins.append((f"{row_name}/tap", "sd", rail, (left - 120, strap[0], strap[1])))

        # channel above the row
        order = track_order(pins)
        drive = [i for i, net in enumerate(order) if switching(net)]
        if drive and drive[0] > 0 and order[drive[0] - 1] not in ("VDD", "VSS"):
            # a pinless shield track of the rail that the row lacks
            shield = "VDD" if "VDD" not in order else "VSS"
            order.insert(drive[0], shield)
        base = top + ROW_GAP
        track_y = {net: base + i * TRACK_PITCH for i, net in enumerate(order)}
        for tag, kind, net, (px, py1, py2) in pins:
            ty = track_y[net]
            if kind == "g":
                layout.rect("metal1", px - 16, py1 - 12, px + 16, ty)
                layout.via("via1", px, ty)
            else:
                pad = min(py2 - 40, py2 - 36)
                layout.via("via1", px, pad)
                layout.rect("metal2", px - M2_WIDTH // 2, pad, px + M2_WIDTH // 2, ty)
            layout.via("via2", px, ty)
        # The rail track spans the channel, so it shields the legs from the
        # switch drive tracks above it.
        for net in order:
            xs = [p[3][0] for p in pins if p[2] == net] or [left - 120]
            if net in ("VDD", "VSS") and any(switching(other) for other in order):
                xs.append(right)
            channel_pins.append((net, track_y[net], min(xs), max(xs)))
        y = base + len(order) * TRACK_PITCH + ROW_GAP

    # spines on metal 4 for nets that leave their channel
    count = {}
    for net, *_ in channel_pins:
        count[net] = count.get(net, 0) + 1
    # Switch drive spines lie outermost, beyond the VSS spine, so that their
    # edges couple into neither the legs nor the mirror and amplifier nets.
    spine_rank = {0: 0, 1: 2, 2: 3}
    spined = sorted((net for net in count if count[net] > 1 or net in PORTS),
                    key=lambda net: (1 if net == "VSS" else spine_rank[net_rank(net)[0]], net))
    missing = [port for port in PORTS if port not in count]
    if missing:
        sys.exit(f"lt_core.py: ports with no pin: {', '.join(missing)}")
    spine_x = {net: left - 400 - i * SPINE_PITCH for i, net in enumerate(spined)}
    for net, ty, x1, x2 in channel_pins:
        if net in spine_x:
            sx = spine_x[net]
            layout.rect("metal3", sx - 42, ty - M3_WIDTH // 2, x2 + 38, ty + M3_WIDTH // 2)
            layout.via("via3", sx, ty)
        else:
            layout.rect("metal3", x1 - 38, ty - M3_WIDTH // 2, x2 + 38, ty + M3_WIDTH // 2)
    for net, sx in spine_x.items():
        low = min(ty for n, ty, *_ in channel_pins if n == net)
        layout.rect("metal4", sx - M4_WIDTH // 2, low - 33, sx + M4_WIDTH // 2, y + 200)
        if net in PORTS:
            layout.labels.append((net, "metal4", sx - M4_WIDTH // 2, y, sx + M4_WIDTH // 2, y + 200))
    layout.write(folder / "lt_core.mag", "lt_core")


def run_magic(folder, name, lines):
    (folder / name).write_text("\n".join(lines) + "\nquit -noprompt\n")
    result = subprocess.run(f"magic -dnull -noconsole -rcfile {MAGICRC} {name}", shell=True,
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"lt_core.py: magic failed on {name}, see {folder / (name + '.log')}")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lt_core.gds").unlink(missing_ok=True)
    build(folder)
    run_magic(folder, "gds.tcl", ["load lt_core", "select top cell", "expand",
                                  "gds write lt_core.gds"])
    if not (folder / "lt_core.gds").is_file():
        sys.exit("lt_core.py: no GDS written")
    print(f"lt_core.py: wrote {folder / 'lt_core.gds'}")


if __name__ == "__main__":
    main()
