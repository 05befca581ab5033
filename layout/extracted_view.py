#!/usr/bin/env python3
import argparse
import math
import re
import sys
import traceback

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("as", "ad", "ps", "pd")
SUMMED = ("w", "ng") + JUNCTION
REQUIRED = ("w", "l") + JUNCTION

OTHER_ELEMENTS = {"r", "d", "q"}  # kept as they are, like capacitors and other subcircuits

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)
WRITTEN_SCALES = [("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


class ViewError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, model, params, text, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.params = params
        self.text = text
        self.where = where
        self.changed = False
        self.values = {key: value(params[key], f"{where}: {key}") for key in SUMMED + ("l",) if key in params}
        self.values.setdefault("ng", 1.0)

    def line(self):
        if not self.changed:
            return self.text
        settings = dict(self.params)
        for key in SUMMED:
            settings[key] = number_text(self.values[key])
        nodes = " ".join((self.drain, self.gate, self.source, self.bulk))
        settings = " ".join(f"{key}={text}" for key, text in settings.items())
        return f"{self.name} {nodes} {self.model} {settings}"


# VALUES

def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ViewError(f"{where}: cannot read the value {text!r}")
    number = float(match[1]) * SCALES[(match[2] or "").lower()]
    if not math.isfinite(number):
        raise ViewError(f"{where}: value {text!r} is not finite")
    return number


def number_text(number):
    if number == 0:
        return "0"
    for suffix, scale in WRITTEN_SCALES:
        if abs(number) >= 0.1 * scale:
            break
    return f"{number / scale:.9g}{suffix}"


# READING

def logical_lines(raw, path):
    lines = []
    for number, text in enumerate(raw, start=1):
        if text.startswith("+"):
            if not lines or not lines[-1][1].strip() or lines[-1][1].startswith("*"):
                raise ViewError(f"{path}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def parse_instance(tokens, where):
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    head, settings = tokens[:split], tokens[split:]
    if len(head) < 3:
        raise ViewError(f"{where}: instance without nodes or subcircuit")
    params = {}
    for token in settings:
        key, _, text = token.partition("=")
        key = key.lower()
        if not key or not text or "=" in text:
            raise ViewError(f"{where}: cannot read the setting {token!r}")
        if key in params:
            raise ViewError(f"{where}: {key} given twice")
        params[key] = text
    return head[0], head[1:-1], head[-1].lower(), params


def mos(name, nodes, model, params, text, where):
    if len(nodes) != 4:
        raise ViewError(f"{where}: {model} needs 4 nodes, has {len(nodes)}")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ViewError(f"{where}: {name} has no {', '.join(missing)}")
    if "m" in params and value(params["m"], f"{where}: m") != 1:
        raise ViewError(f"{where}: {name} has m={params['m']}, which Magic does not write")
    device = Device(name, nodes, model, params, text, where)
    for key in REQUIRED + ("ng",):
        if device.values[key] < 0 or (key in ("w", "l", "ng") and device.values[key] == 0):
            raise ViewError(f"{where}: {name} has {key}={device.values[key]:g}")
    if device.values["ng"] != round(device.values["ng"]):
        raise ViewError(f"{where}: {name} has ng={params['ng']}")
    return device


def read(path):
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"cannot read {path}: {error}") from None
    return parse(raw, path)


def parse(raw, path):
    """Cell name and its elements in order: Device, ("C", value, text), ("other", text) or ("text", text)."""
    cell = None
    ended = False
    elements = []
    for number, text in logical_lines(raw, path):
        where = f"{path}:{number}"
        tokens = text.split()
        if not tokens or tokens[0].startswith("*"):
            elements.append(("text", text))
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(tokens) < 2:
                raise ViewError(f"{where}: a second or empty .subckt")
            cell = tokens[1]
            elements.append(("text", text))
        elif keyword == ".ends":
            if cell is None or ended:
                raise ViewError(f"{where}: .ends without .subckt")
            ended = True
            elements.append(("text", text))
        elif keyword == ".end":
            elements.append(("text", text))
        elif keyword.startswith("."):
            raise ViewError(f"{where}: unexpected card {tokens[0]}")
        elif cell is None or ended:
            raise ViewError(f"{where}: element outside the subcircuit")
        elif keyword[0] == "c":
            if len(tokens) < 4 or any("=" not in token for token in tokens[4:]):
                raise ViewError(f"{where}: cannot read the capacitor")
            elements.append(("C", value(tokens[3], where), text))
        elif keyword[0] == "x":
            name, nodes, model, params = parse_instance(tokens, where)
            if model in MOS_MODELS:
                elements.append(mos(name, nodes, model, params, text, where))
            else:
                elements.append(("other", text))
        elif keyword[0] in OTHER_ELEMENTS and len(tokens) >= 3:
            elements.append(("other", text))
        else:
            raise ViewError(f"{where}: cannot read {text.strip()!r}")
    if cell is None or not ended:
        raise ViewError(f"{path}: no complete .subckt")
    return cell, elements


# VIEW

def own_junction(device):
    # Magic books the node's whole metal as the source junction of one device whose source and
    # drain are both on that node. Every such device gets zero figures instead, so that the kit's
    # model computes its junction from w and ng, as it does for the schematic.
    if device.drain == device.source and any(device.values[key] for key in JUNCTION):
        for key in JUNCTION:
            device.values[key] = 0.0
        device.changed = True


def merge_key(device):
    # The kit's model uses given junction figures as they stand and computes them from w and ng
    # only where as is zero, so devices of the two kinds are never merged. A merged device with
    # zero figures gets the junction of one multi-finger device with shared diffusion, as in the
    # schematic, which is less than that of its fingers computed apart.
    fixed = tuple(sorted(item for item in device.params.items() if item[0] not in SUMMED + ("l", "m")))
    ends = tuple(sorted((device.drain, device.source)))
    return (device.model, device.values["l"], device.gate, device.bulk, ends, device.values["as"] > 0, fixed)


def merge(devices):
    first = devices[0]
    for other in devices[1:]:
        swapped = other.drain != other.source and other.drain == first.source
        for key in SUMMED:
            partner = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            first.values[key] += other.values[partner]
    if len(devices) > 1:
        first.changed = True
    return first


def view(elements):
    groups = {}
    for element in elements:
        if isinstance(element, Device):
            own_junction(element)
            groups.setdefault(merge_key(element), []).append(element)
    merged = {id(group[0]): merge(group) for group in groups.values()}
    result = []
    for element in elements:
        if isinstance(element, Device):
            if id(element) in merged:
                result.append(merged[id(element)])
        else:
            result.append(element)
    return result


def text_of(element):
    return element.line() if isinstance(element, Device) else element[-1]


# TOTALS

def totals(elements):
    devices = sum(1 for element in elements if isinstance(element, Device) or element[0] == "other")
    capacitance = sum(element[1] for element in elements
                      if not isinstance(element, Device) and element[0] == "C")
    return devices, capacitance


def gate_area(elements):
    area = {}
    for element in elements:
        if isinstance(element, Device):
            area[element.model] = area.get(element.model, 0.0) + element.values["w"] * element.values["l"]
    return area


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a cell's own extracted view from Magic's: own junctions, parallel devices merged.")
    parser.add_argument("extracted", help="Magic's extracted netlist, as signoff writes it")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    try:
        cell, elements = read(args.extracted)
        devices_in, capacitance_in = totals(elements)
        area_in = gate_area(elements)

        body = [text_of(element) for element in view(elements)]
        if body[0].startswith("*"):
            body = body[1:]
        lines = [f"* {cell}, Magic's extraction with own junctions and parallel devices merged"] + body

        # Read the view back before writing it, so the figures printed are those of the file
        _, written = parse(lines, args.output)
        devices_out, capacitance_out = totals(written)
        area_out = gate_area(written)
        for model, area in area_in.items():
            after = area_out.get(model, 0.0)
            if not math.isclose(area, after, rel_tol=1e-9):
                raise ViewError(f"gate area of {model} went from {area:.6g} to {after:.6g} m2")
        if not math.isclose(capacitance_in, capacitance_out, rel_tol=1e-12):
            raise ViewError(f"capacitance went from {capacitance_in:.6g} to {capacitance_out:.6g}")

        try:
            with open(args.output, "w") as handle:
                handle.write("\n".join(lines) + "\n")
        except OSError as error:
            raise ViewError(f"cannot write {args.output}: {error}") from None
    except ViewError as error:
        print(f"extracted_view: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        return 2

    print(f"{cell}: {devices_in} devices in, {devices_out} out; "
          f"{capacitance_in * 1e15:.4f} fF in, {capacitance_out * 1e15:.4f} fF out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
