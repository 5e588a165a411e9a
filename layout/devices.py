"""Kit devices from Magic's generators, and the few shapes that wire them, for klayout.db."""

import hashlib
import json
import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
LABEL_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut size and the pads that hold it, in um. Each pad encloses its cut by at
# least the larger of the rule's two enclosures on every side, so a pad never
# needs to know which way its wire leaves.
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.0, 0.06),
    "via": ("met1", "met2", 0.15, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

# smallest pad on each layer that meets its minimum area
MIN_PAD = {"li": 0.24, "met1": 0.29, "met2": 0.32, "met3": 0.49, "met4": 0.49}

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def generate(specs, folder):
    """Write one GDS a device with Magic's generators; specs maps a name to (kit device, {parameter: value}).

    Files are named after a hash of their parameters, so a second call with the same
    device reuses the file and a changed size is generated again.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths, wanted = {}, []
    for name, (device, params) in specs.items():
        key = hashlib.sha1(json.dumps([device, params], sort_keys=True).encode()).hexdigest()[:10]
        stem = f"{device.removeprefix('sky130_fd_pr__')}_{key}"
        paths[name] = folder / f"{stem}.gds"
        if not paths[name].is_file():
            wanted.append((stem, device, params))
    if wanted:
        lines = []
        for stem, device, params in wanted:
            words = " ".join(f"{key} {value}" for key, value in params.items())
            lines += [f"load {stem}", "box values 0 0 0 0",
                      f"magic::gencell sky130::{device} {stem}_0 {words}",
                      "select top cell", f"gds write {stem}.gds"]
        lines.append("quit -noprompt")
        script = folder / "generate.tcl"
        script.write_text("\n".join(lines) + "\n")
        log = folder / "generate.log"
        with open(log, "w") as handle:
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                           cwd=folder, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           check=True)
        missing = [stem for stem, _, _ in wanted if not (folder / f"{stem}.gds").is_file()]
        if missing:
            raise RuntimeError(f"Magic wrote no GDS for {', '.join(missing)}, see {log}")
    return paths


def place(layout, path, parent, x=0.0, y=0.0, mirror=False, rotation=0):
    """Copy a generated device into layout (once) and place it in parent; returns the instance."""
    stem = Path(path).stem
    cell = layout.cell(stem)
    if cell is None:
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(stem)
        cell.copy_tree(source.cell(stem))
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(db.DCellInstArray(cell.cell_index(), transform))


def shapes_of(instance, layer):
    """Boxes, in um and parent coordinates, of one layer in a placed cell and its children."""
    layout = instance.cell.layout()
    index = layout.layer(*LAYERS[layer])
    boxes = []
    iterator = instance.cell.begin_shapes_rec(index)
    while not iterator.at_end():
        box = iterator.shape().dbox.transformed(iterator.dtrans())
        boxes.append(box.transformed(instance.dcplx_trans))
        iterator.next()
    return boxes


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, points, width):
    """A Manhattan path with square ends that reach half a width past its end points."""
    layout = cell.layout()
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layout.layer(*LAYERS[layer])).insert(path.polygon())


def via_stack(cell, x, y, bottom, top):
    """Cuts and pads from layer bottom up to layer top, centred on (x, y)."""
    low, high = STACK.index(bottom), STACK.index(top)
    layers = STACK[low:high + 1]
    for index, layer in enumerate(layers):
        size = MIN_PAD[layer]
        if index > 0:
            _, _, cut, _, enclosure = CUTS[CUT_BETWEEN[(layers[index - 1], layer)]]
            size = max(size, cut + 2 * enclosure)
        if index < len(layers) - 1:
            _, _, cut, enclosure, _ = CUTS[CUT_BETWEEN[(layer, layers[index + 1])]]
            size = max(size, cut + 2 * enclosure)
        half = size / 2
        rect(cell, layer, x - half, y - half, x + half, y + half)
    for lower, upper in zip(STACK[low:high], STACK[low + 1:high + 1]):
        cut = CUT_BETWEEN[(lower, upper)]
        half = CUTS[cut][2] / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    """A port or probe name on a metal's label purpose, which Magic and signoff read."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LABEL_LAYERS[layer])).insert(db.DText(text, db.DTrans(x, y)))


def read_subckt(path, name):
    """Devices of one subcircuit in a circuit file, as {instance: (model, nodes, {parameter: value})}.

    The layout takes every size from here, so a change to a circuit file (or a fault
    patched into one) is drawn the next time the layout is built.
    """
    devices, inside = {}, False
    for raw in (ROOT / path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        size = {key: float(value) for key, value in params.items()}
        # w is one finger and m the count of fingers drawn, so a layout that
        # splits a device reads its whole width here and checks its fingers
        # against "finger" and "m".
        size["finger"] = size.get("w", 0.0)
        size["m"] = size.get("m", 1.0)
        if "w" in size:
            size["w"] = round(size["w"] * size["m"], 6)
        devices[words[0]] = (positional[-1], positional[:-1], size)
    if not devices:
        raise ValueError(f"no devices of subcircuit {name} in {path}")
    return devices
