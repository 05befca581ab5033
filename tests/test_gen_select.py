import importlib.util
import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
DEVICE = re.compile(r"\{name=(\w+)\nl=0.13u\nw=([\d.]+)u\n")


def generator():
    spec = importlib.util.spec_from_file_location("gen_select", CELLS / "gen_select.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_the_generators_output():
    assert generator().schematic() == (CELLS / "lamina_select.sch").read_text()


def test_every_device_is_placed_once_with_its_width():
    module = generator()
    placed = DEVICE.findall(module.schematic())
    assert [name for name, _ in placed] == [device[0] for device in module.DEVICES]
    assert [float(width) for _, width in placed] == [device[6] for device in module.DEVICES]
    assert len({name for name, _ in placed}) == len(placed)

